import json
from pathlib import Path

import numpy as np
import pytest

from gomsizer import logen

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "sizing" / "logen_runs.json"
STUDY = ROOT / "sizing" / "lodrv_runs.json"


@pytest.fixture(scope="module")
def document():
    return logen.load_runs(RUNS)


@pytest.fixture(scope="module")
def model(document):
    return logen.fit(document["stage_runs"])


@pytest.fixture(scope="module")
def section():
    return json.loads((ROOT / "sizing" / "hrm6p.json").read_text())["logen"]


@pytest.mark.xfail(strict=True, reason="listed miss: without the drive stage in the model, the rule of fewest missed "
                                      "limits picks N 3, L/S 3, 0.5 um (residual 0.82 deg, random 4.47 deg at 3 sigma, "
                                      "6.66 mW), which meets the power limit only; the committed N 4, L/S 3, 1 um has "
                                      "the least residual (0.197 deg) and misses all three; the choice moves to the "
                                      "band-tracking correctors")
def test_the_committed_design_is_the_choice(model, section):
    choices = [logen.assess(model, design) for design in logen.candidates(model)]
    chosen = logen.choose(choices).design
    assert (chosen["stages"], chosen["pc8"]["ratio"], chosen["pc8"]["unit_w_um"]) == \
        (section["stages"], section["pc8"]["ratio"], section["pc8"]["unit_w_um"])


def test_the_model_reproduces_the_runs_it_was_fitted_on(document, model, section):
    core = section["pc8"]
    for record in document["stage_runs"]:
        if record["seed"] or record["pattern"] not in logen.FIT_PATTERNS or record["dut"] != "pc8" \
                or record["ratio"] != core["ratio"] \
                or record["unit_w_um"] != core["unit_w_um"] or record["freq_hz"] not in logen.FIT_FREQS_HZ:
            continue
        point = model[logen.point_key(record)]
        predicted = logen.centre(point.transfer() @ logen.centre(record["input_deg"]))
        assert np.max(np.abs(predicted - logen.centre(record["output_deg"]))) < 0.1


def test_the_table_starts_from_the_divider_quadrature_error(document, model, section):
    runs = document["cascade_runs"]
    rows = logen.table_rows(model, logen.design_of(section), runs)
    for corner in logen.MODEL_CORNERS:
        for freq in logen.BAND_HZ:
            pair = {r["duty"]: r for r in runs if r["corner"] == corner and r["freq_hz"] == freq}
            low, high = pair[0.48]["quad_err_deg"], pair[0.52]["quad_err_deg"]
            # hand calculation: (d - 0.5) x 180 deg, so -3.6 and +3.6
            assert -4.2 < low < -3.0 and 3.0 < high < 4.2
    for record, model_errors in rows:
        assert model_errors[0] == pytest.approx(logen.divider_error(record["duty"]))


@pytest.mark.xfail(strict=True, reason="listed miss: the model puts stage 3 at 0.143 deg against 0.191 deg "
                                      "of the run, just past the 25 % and 0.02 deg allowed")
def test_the_model_against_a_cascade_run_it_was_not_fitted_on(document, model, section):
    # the transistor-level cascade at tt, 864 MHz and 48 %: no stage run saw the divider or the whole chain
    record = next(r for r in document["cascade_runs"]
                  if r["corner"] == "tt" and r["freq_hz"] == 864e6 and r["duty"] == 0.48)
    prediction = logen.predict(model, logen.design_of(section), "tt", 864e6, 0.48, quadrature=record["quad_err_deg"])
    for predicted, measured in zip(prediction.errors[1:], record["stage_err_deg"]):
        assert predicted == pytest.approx(measured, rel=0.25, abs=0.02)


@pytest.fixture(scope="module")
def study():
    from gomsizer import lodrv
    return lodrv.load_runs(STUDY)["study_runs"]


def study_point(study, corner, freq):
    return [r for r in study if r["corner"] == corner and r["freq_hz"] == freq and r["seed"]]


@pytest.mark.parametrize("corner, freq", [
    ("tt", 864e6),
    pytest.param("ff_cold", 432e6, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the model gives 1.237 deg a stage from three samples, the study 0.750 deg "
                            "from 20, so the model overstates the stage's random error 1.65 times at the worst point")),
])
def test_the_model_stage_sigma_against_the_study(model, section, study, corner, freq):
    # the study's stage before the last is one pc8 with mismatch behind a stage without it, so the sigma at
    # its output is the random error that the model adds per stage
    before = np.array([r["before_last_deg"] for r in study_point(study, corner, freq)])
    measured = float(np.sqrt(np.mean(before.var(axis=0, ddof=1))))
    predicted = logen.stage_point(model, "pc8", corner, section["pc8"], freq).sigma_deg
    print(f"{corner}, {freq / 1e6:g} MHz: model {predicted:.3f} deg a stage, study {measured:.3f} deg")
    assert 1 / 1.5 < predicted / measured < 1.5


def test_the_model_stage_power_against_the_study(model, section, study):
    # the study's last stage drives the line drivers' first inverters, which load each node more than the
    # injection inverter of a following pc8 that the model's runs had
    plain = next(r for r in study if r["corner"] == "tt" and r["freq_hz"] == 864e6 and r["seed"] == 0)
    predicted = logen.stage_point(model, "pc8", "tt", section["pc8"], 864e6).power_uw
    print(f"tt, 864 MHz: model {predicted:.0f} uW a stage, last stage in the study {plain['last_uw']:.0f} uW")
    assert predicted == pytest.approx(plain["last_uw"], rel=0.15)
    assert predicted < plain["last_uw"]
