import json
from pathlib import Path

import numpy as np
import pytest

from gomsizer.lo import bands, choice, drivers as lodrv, hrr as lohrr, report, runfiles, runs
from gomsizer.lo import model as corrector

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "sizing" / "logen_runs.json"
CHAIN = ROOT / "sizing" / "chain_runs.json"
CHECK_POINT = ("ff_cold", 432e6)


@pytest.fixture(scope="module")
def document():
    return runfiles.load_runs(RUNS)


@pytest.fixture(scope="module")
def model(document):
    return corrector.fit(document["stage_runs"])


@pytest.fixture(scope="module")
def section():
    return json.loads((ROOT / "sizing" / "hrm6p.json").read_text())["logen"]


@pytest.fixture(scope="module")
def drivers():
    path = ROOT / lodrv.DEFAULT_RUNS
    return corrector.driver_points(lodrv.load_runs(path), path)


@pytest.fixture(scope="module")
def choices(model, section, drivers):
    return [choice.assess(model, design, drivers) for design in choice.candidates(model, section["bands"])]


def test_the_committed_design_is_the_choice(choices, section):
    assert choice.choose(choices).design == choice.design_of(section)


def test_every_fitted_sigma_rests_on_20_samples(model):
    sampled = [point for key, point in model.items() if key[0] == "pc8" and point.samples]
    assert len(sampled) == 2 * 6  # two units at the six points
    assert all(point.samples >= corrector.FIT_SAMPLES for point in sampled)


def test_every_stage_locks_at_every_fitted_point(model):
    assert all(point.locked for key, point in model.items() if key[0] == "pc8")


def test_the_model_reproduces_the_runs_it_was_fitted_on(document, model):
    for record in document["stage_runs"]:
        if record["seed"] or record["pattern"] not in runs.FIT_PATTERNS:
            continue
        point = model[corrector.point_key(record)]
        predicted = corrector.centre(point.transfer() @ corrector.centre(record["input_deg"]))
        assert np.max(np.abs(predicted - corrector.centre(record["output_deg"]))) < 0.1


def test_the_table_starts_from_the_divider_quadrature_error(document, model, section):
    runs = document["cascade_runs"]
    rows = report.table_rows(model, choice.design_of(section), runs)
    for corner in choice.MODEL_CORNERS:
        for freq in bands.BAND_HZ:
            pair = {r["duty"]: r for r in runs if r["corner"] == corner and r["freq_hz"] == freq}
            low, high = pair[0.48]["quad_err_deg"], pair[0.52]["quad_err_deg"]
            # hand calculation: (d - 0.5) x 180 deg, so -3.6 and +3.6
            assert -4.2 < low < -3.0 and 3.0 < high < 4.2
    for record, model_errors in rows:
        if record["freq_hz"] in bands.BAND_HZ:
            assert model_errors[0] == pytest.approx(corrector.divider_error(record["duty"]))
        else:
            assert model_errors is None  # no stage-1 run at a boundary


def test_every_boundary_has_its_cascade_runs_in_both_bands(document, section):
    runs = {(r["corner"], r["freq_hz"], r["band"]) for r in document["cascade_runs"]}
    for freq, lower, upper in bands.boundaries(section["bands"]):
        for corner in choice.BOUNDARY_CORNERS:
            assert {(corner, freq, lower), (corner, freq, upper)} <= runs


def test_the_model_against_a_cascade_run_it_was_not_fitted_on(document, model, section):
    # the transistor-level cascade at tt, 864 MHz and 48 %: no stage run saw the divider or the whole chain
    record = next(r for r in document["cascade_runs"]
                  if r["corner"] == "tt" and r["freq_hz"] == 864e6 and r["duty"] == 0.48)
    prediction = corrector.predict(model, choice.design_of(section), "tt", 864e6, 0.48, quadrature=record["quad_err_deg"])
    for predicted, measured in zip(prediction.errors[1:], record["stage_err_deg"]):
        assert predicted == pytest.approx(measured, rel=0.25, abs=0.02)


# ONE POINT OF THE WHOLE CHAIN WITH MISMATCH
# The chain study runs the last two stages and the line drivers with mismatch behind a stage without it, 20
# samples at ff_cold and 432 MHz, a run that no stage fit and no driver term saw.

@pytest.fixture(scope="module")
def chain():
    records = lodrv.load_runs(CHAIN)["study_runs"]
    corner, freq = CHECK_POINT
    samples = [r for r in records if r["corner"] == corner and r["freq_hz"] == freq and r["seed"]]
    plain = next(r for r in records if r["corner"] == corner and r["freq_hz"] == freq and not r["seed"])
    assert len(samples) >= lohrr.MIN_SAMPLES
    return samples, plain


def chain_covariance(model, section, drivers, plain):
    """The model's line covariance behind the study's input: two stages of the design and the drivers."""
    corner, freq = CHECK_POINT
    band = bands.band_for(freq, section["bands"])
    design = choice.design_of(section)
    points = [corrector.stage_point(model, "pc8", corner, corrector.stage_key(design, unit), freq, band)
              for unit in design["units"][-2:]]
    projector = np.eye(8) - np.ones((8, 8)) / 8
    covariance = np.zeros((8, 8))
    for point in points:
        transfer = point.transfer()
        covariance = projector @ (transfer @ covariance @ transfer.T + point.sigma_deg ** 2 * np.eye(8)) @ projector
    return covariance + drivers[(corner, freq)].covariance


def test_the_model_line_sigma_against_the_chain(model, section, drivers, chain):
    samples, plain = chain
    errors = np.array([r["errors_deg"] for r in samples])
    measured = float(np.sqrt(np.mean(errors.var(axis=0, ddof=1))))
    predicted = float(np.sqrt(np.mean(np.diag(chain_covariance(model, section, drivers, plain)))))
    print(f"ff_cold, 432 MHz: model {predicted:.3f} deg a line, chain {measured:.3f} deg")
    assert 1 / 1.3 < predicted / measured < 1.3


def test_the_hrr_measure_against_the_equation_layer_on_the_chain_samples(model, section, drivers, chain):
    samples, plain = chain
    errors = np.array([r["errors_deg"] for r in samples])
    residual = plain["errors_deg"]
    from_samples = lohrr.hrr_from_samples(errors, residual_deg=residual, sigma_a=choice.GAIN_SIGMA,
                                          draws=choice.HRR_DRAWS).worst()[1]
    from_model = lohrr.hrr_from_covariance(chain_covariance(model, section, drivers, plain), residual_deg=residual,
                                           sigma_a=choice.GAIN_SIGMA, draws=choice.HRR_DRAWS).worst()[1]
    print(f"ff_cold, 432 MHz: HRR measure {from_model:.2f} dB from the model, {from_samples:.2f} dB from the samples")
    assert from_model == pytest.approx(from_samples, abs=2.0)


def test_the_model_stage_power_against_the_chain(model, section, chain):
    # the chain's last stage drives the line drivers' first inverters, which load each node more than the
    # injection inverters of a following pc8 that the model's runs had
    samples, plain = chain
    corner, freq = CHECK_POINT
    design = choice.design_of(section)
    predicted = corrector.stage_point(model, "pc8", corner, corrector.stage_key(design, design["units"][-1]), freq,
                                  bands.band_for(freq, section["bands"])).power_uw
    print(f"{corner}, {freq / 1e6:g} MHz: model {predicted:.0f} uW a stage, last stage in the chain {plain['last_uw']:.0f} uW")
    assert predicted == pytest.approx(plain["last_uw"], rel=0.15)
