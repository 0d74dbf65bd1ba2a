import json
import math

import numpy as np
import pytest

from gomsizer import logen
from gomsizer.logen import LogenError

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"
CORE = {"unit_w_um": 0.5, "ratio": 3.0, "length_um": 0.16, "p_to_n": 2.0}


def record(dut, stage, corner, freq, inputs, column, seed=0, drift=0.0, power=1000.0, noise=None, pattern="mix1"):
    outputs = logen.centre(logen.circulant(column) @ logen.centre(inputs))
    if noise is not None:
        outputs = outputs + noise
    return {"dut": dut, "corner": corner, "freq_hz": freq, "ratio": stage["ratio"], "unit_w_um": stage["unit_w_um"],
            "seed": seed, "pattern": pattern, "input_deg": list(map(float, inputs)),
            "output_deg": list(map(float, outputs)), "drift_deg": drift, "power_uw": power}


def shrink(gain):
    """A stage that keeps gain of every error and shares the rest with its neighbours."""
    column = np.zeros(8)
    column[0] = gain
    column[1] = column[7] = (1 - gain) / 2
    return column


def synthetic(core_gain=0.2, core_power=1000.0, freqs=(324e6, 432e6, 864e6, 1080e6), unlocked=(1080e6,),
              stage=CORE):
    records = []
    for corner in logen.MODEL_CORNERS:
        for freq in freqs:
            drift = 5.0 if freq in unlocked else 0.0
            for pattern in logen.FIT_PATTERNS.values():
                records.append(record("pc8", stage, corner, freq, pattern, shrink(core_gain), drift=drift,
                                      power=core_power))
            records.append(record("pc8", stage, corner, freq, logen.TIE_PATTERN, shrink(core_gain), drift=drift,
                                  power=core_power, pattern="tie"))
    return records


# MODEL FIT

def test_fit_recovers_the_transfer_it_was_fitted_on():
    model = logen.fit(synthetic())
    point = model[("pc8", "tt", 3.0, 0.5, 864e6)]
    inputs = logen.centre(logen.FIT_PATTERNS["mix1"])
    expected = logen.centre(logen.circulant(shrink(0.2)) @ inputs)
    assert np.allclose(logen.centre(point.transfer() @ inputs), expected, atol=1e-9)
    assert point.fit_residual_deg < 1e-9
    assert point.locked


def test_mismatch_samples_give_the_added_sigma():
    records = synthetic()
    generator = np.random.default_rng(3)
    for seed in range(1, 41):
        noise = logen.centre(generator.normal(0, 0.3, 8))
        records.append(record("pc8", CORE, "tt", 864e6, logen.FIT_PATTERNS["mix2"], shrink(0.2), seed=seed,
                              noise=noise))
    point = logen.fit(records)[("pc8", "tt", 3.0, 0.5, 864e6)]
    # centring eight draws leaves 7/8 of the variance
    assert point.sigma_deg == pytest.approx(0.3 * math.sqrt(7 / 8), rel=0.15)


def test_samples_without_a_plain_run_are_refused():
    sample = record("pc8", CORE, "tt", 864e6, logen.FIT_PATTERNS["mix1"], shrink(0.2), seed=1)
    with pytest.raises(LogenError, match="no plain run"):
        logen.fit([sample])


# LOCKING RANGE

def test_a_frequency_just_outside_the_locking_range_is_refused():
    model = logen.fit(synthetic(freqs=(432e6, 864e6, 900e6), unlocked=(900e6,)))
    logen.stage_point(model, "pc8", "tt", CORE, 864e6)
    with pytest.raises(LogenError, match="outside the locking range"):
        logen.stage_point(model, "pc8", "tt", CORE, 870e6)


def test_a_frequency_between_fitted_points_is_interpolated():
    model = logen.fit(synthetic())
    low = model[("pc8", "tt", 3.0, 0.5, 432e6)]
    point = logen.stage_point(model, "pc8", "tt", CORE, 648e6)
    assert point.column == pytest.approx(low.column)


# DIVIDER INPUT

def test_the_duty_cycle_ends_give_opposite_quadrature_errors():
    assert logen.divider_error(0.48) == pytest.approx(-3.6)
    assert logen.divider_error(0.52) == pytest.approx(3.6)


def test_stage_one_odd_inputs_start_45_degrees_early():
    errors = logen.first_stage_input(0.5)
    assert errors[1] - errors[0] == pytest.approx(-45)
    assert errors[2] - errors[0] == pytest.approx(0)


def test_a_duty_cycle_out_of_range_is_refused():
    with pytest.raises(LogenError, match="between 0 and 1"):
        logen.divider_error(1.2)


# PREDICTION AND CHOICE

def test_each_stage_multiplies_the_error_by_its_gain():
    model = logen.fit(synthetic(core_gain=0.2))
    design = {"pc8": CORE, "stages": 2}
    prediction = logen.predict(model, design, "tt", 864e6, 0.5)
    # the alternating error of the odd inputs is an eigenvector: gain g - (1 - g) = 2 g - 1
    assert prediction.errors[1] == pytest.approx(prediction.errors[0] * abs(2 * 0.2 - 1))
    assert prediction.power_uw == pytest.approx(2 * 1000)


def choice(power, residual=0.1, random=1.0, stages=3):
    return logen.Choice({"pc8": CORE, "stages": stages}, residual, random, power)


def test_the_chooser_takes_the_least_power_in_either_order():
    cheap, dear = choice(6000.0, stages=4), choice(7000.0, stages=3)
    assert logen.choose([cheap, dear]) is cheap
    assert logen.choose([dear, cheap]) is cheap


def test_the_chooser_passes_over_a_design_just_past_a_limit():
    cheap = choice(6000.0, residual=0.151)
    dear = choice(7000.0)
    assert logen.choose([cheap, dear]) is dear
    assert logen.choose([choice(6000.0, random=1.201), dear]) is dear
    assert logen.choose([choice(8000.1), dear]) is dear


def test_without_a_design_that_meets_the_limits_the_nearest_is_taken():
    a = choice(20000.0, residual=0.30, random=2.0)  # worst: power 2.5 times the budget
    b = choice(10000.0, residual=0.60, random=1.5)  # worst: residual 4 times the limit
    assert not a.meets and not b.meets
    assert logen.choose([a, b]) is a
    assert logen.choose([b, a]) is a


def test_a_design_that_meets_more_limits_comes_first():
    a = choice(40000.0, residual=0.14, random=2.6)  # misses random and power
    b = choice(30000.0, residual=0.50, random=3.0)  # misses all three, worst ratio lower
    assert logen.choose([a, b]) is a
    assert logen.choose([b, a]) is a


def test_an_empty_choice_is_refused():
    with pytest.raises(LogenError, match="no design"):
        logen.choose([])


# RUN FILE

def test_a_missing_run_file_is_refused(tmp_path):
    with pytest.raises(LogenError, match="not found"):
        logen.load_runs(tmp_path / "absent.json")


def test_a_garbled_run_file_is_refused():
    with pytest.raises(LogenError, match="run 1 needs 8 finite numbers in output_deg"):
        logen.load_runs(CASES / "logen_runs_garbled.json")


def test_a_truncated_run_file_is_refused(tmp_path):
    path = tmp_path / "runs.json"
    path.write_text('{"stage_runs": [')
    with pytest.raises(LogenError, match="not valid JSON"):
        logen.load_runs(path)


# CASCADE STRUCTURE AND DECKS

def test_stage_one_takes_each_divider_phase_twice():
    assert logen.first_inputs() == ["D0", "D0", "D90", "D90", "D180", "D180", "D270", "D270"]


def test_the_cascade_ends_in_the_last_stage_and_the_line_drivers():
    instances = logen.cascade(3)
    assert [i["cell"] for i in instances] == ["pc8", "pc8", "pc8last", "lodrv"]
    assert instances[1]["inputs"] == instances[0]["outputs"]
    assert instances[-1]["outputs"] == [f"LO{k}" for k in range(8)]


@pytest.mark.parametrize("invert, first", [(True, "S3_4"), (False, "S3_0")])
def test_an_inverting_driver_takes_line_k_from_node_k_plus_4(invert, first):
    drivers = logen.cascade(3, invert=invert)[-1]
    assert drivers["inputs"][0] == first
    assert sorted(drivers["inputs"]) == sorted(logen.cascade(3)[-2]["outputs"])


def test_every_stage_has_eight_inverters_of_each_kind():
    inverters = logen.stage_inverters()
    assert len(inverters) == 32
    assert sum(i.type == "L" for i in inverters) == 16
    outputs = [i.output for i in inverters]
    assert all(outputs.count(f"Y{k}") == 4 for k in range(8))


def test_instance_count_flattens_the_subcircuits():
    deck = "\n".join(["title", ".subckt inv a y vdd vss", "XN y a vss vss sg13_lv_nmos w=1u l=0.13u",
                      "XP y a vdd vdd sg13_lv_pmos w=2u l=0.13u", ".ends inv",
                      ".subckt two a y vdd vss", "X1 a m vdd vss inv", "X2 m y vdd vss inv", ".ends two",
                      "X1 in out vdd 0 two", "C1 out 0 1f"])
    assert logen.instance_count(deck) == 4


def test_the_latched_pattern_is_a_state_of_the_ring():
    pattern = logen.LATCHED_PATTERN
    for k in range(8):
        votes = {1: 0.0, 0: 0.0}
        for inverter in logen.stage_inverters():
            if inverter.output == f"Y{k}" and inverter.set != "C":
                weight = 3.0 if inverter.type == "L" else 1.0
                votes[1 - pattern[int(inverter.input[1])]] += weight
        assert max(votes, key=votes.get) == pattern[k]


# RAW FILES

def raw_bytes(names, rows):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()


def test_a_raw_file_is_read_by_name(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_bytes(raw_bytes(["time", "v(lo0)", "v(n.x1#gp)"], [[0.0, 1.0, 9.0], [1e-12, 0.5, 9.0]]))
    time, (wave,) = logen.read_waves(path, ["lo0"])
    assert list(time) == [0.0, 1e-12] and list(wave) == [1.0, 0.5]
    at, state = logen.node_state(path, 0.9e-12)
    assert at == 1e-12 and state == {"lo0": 0.5}


def test_a_short_raw_file_is_refused(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_bytes(raw_bytes(["time", "v(lo0)"], [[0.0, 1.0], [1e-12, 0.5]])[:-8])
    with pytest.raises(LogenError, match="expected"):
        logen.read_raw(path)


def test_a_text_raw_file_is_refused(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(LogenError, match="not a binary raw file"):
        logen.read_raw(path)


def test_a_missing_vector_is_refused(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_bytes(raw_bytes(["time", "v(lo0)"], [[0.0, 1.0], [1e-12, 0.5]]))
    with pytest.raises(LogenError, match="no vector for lo1"):
        logen.read_waves(path, ["lo1"])


def test_saving_runs_drops_a_key_that_no_command_writes(tmp_path):
    path = tmp_path / "runs.json"
    path.write_text(json.dumps({"generator": "x", "stage_runs": [], "driver_runs": [{"seed": 1}]}))
    logen.save_runs(path, cascade_runs=[])
    document = json.loads(path.read_text())
    assert "driver_runs" not in document
    assert document["generator"] == logen.RUNS_GENERATOR
