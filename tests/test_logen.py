import json
import math

import numpy as np
import pytest

from gomsizer import measure
from gomsizer.lo import bands, cells, decks, runfiles, runs, structure
from gomsizer.lo import choice as chooser
from gomsizer.lo import model as corrector
from gomsizer.lo.structure import LogenError
from gomsizer.measure import MeasureError

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"
CORE = {"unit_w_um": 1.0, "ratio": 3.0, "length_um": 0.16, "p_to_n": 2.0}
TABLE = [{"band": 1, "low_mhz": 432.0, "high_mhz": 600.0}, {"band": 0, "low_mhz": 600.0, "high_mhz": 864.0}]


def record(dut, stage, corner, freq, inputs, column, seed=0, drift=0.0, power=1000.0, noise=None, pattern="mix1",
           band=0):
    outputs = corrector.centre(corrector.circulant(column) @ corrector.centre(inputs))
    if noise is not None:
        outputs = outputs + noise
    return {"dut": dut, "corner": corner, "freq_hz": freq, "band": band, "ratio": stage["ratio"],
            "unit_w_um": stage["unit_w_um"], "seed": seed, "pattern": pattern, "input_deg": list(map(float, inputs)),
            "output_deg": list(map(float, outputs)), "drift_deg": drift, "power_uw": power}


def shrink(gain):
    """A stage that keeps gain of every error and shares the rest with its neighbours."""
    column = np.zeros(8)
    column[0] = gain
    column[1] = column[7] = (1 - gain) / 2
    return column


def synthetic(core_gain=0.2, core_power=1000.0, points=((432e6, 1), (600e6, 1), (600e6, 0), (864e6, 0)),
              unlocked=(), stage=CORE, sigma=0.0, samples=0):
    records = []
    generator = np.random.default_rng(5)
    for corner in chooser.MODEL_CORNERS:
        for freq, band in points:
            drift = 5.0 if (freq, band) in unlocked else 0.0
            for pattern in runs.FIT_PATTERNS.values():
                records.append(record("pc8", stage, corner, freq, pattern, shrink(core_gain), drift=drift,
                                      power=core_power, band=band))
            records.append(record("pc8", stage, corner, freq, runs.TIE_PATTERN, shrink(core_gain), drift=drift,
                                  power=core_power, pattern="tie", band=band))
            for seed in range(1, samples + 1):
                noise = corrector.centre(generator.normal(0, sigma, 8))
                records.append(record("pc8", stage, corner, freq, runs.FIT_PATTERNS["mix1"], shrink(core_gain),
                                      seed=seed, noise=noise, power=core_power, band=band))
    return records


# BAND TABLE

def test_the_band_table_gives_one_band_a_frequency():
    assert bands.band_for(432e6, TABLE) == 1
    assert bands.band_for(599.9e6, TABLE) == 1
    assert bands.band_for(600e6, TABLE) == 0
    assert bands.band_for(864e6, TABLE) == 0


@pytest.mark.parametrize("freq", [431.9e6, 864.1e6, 0.0, float("nan")])
def test_the_band_table_refuses_a_frequency_outside_the_range(freq):
    with pytest.raises(LogenError, match="outside 432 to 864 MHz"):
        bands.band_for(freq, TABLE)


def test_the_band_table_refuses_a_gap_between_bands():
    table = [{"band": 1, "low_mhz": 432.0, "high_mhz": 599.0}, {"band": 0, "low_mhz": 600.0, "high_mhz": 864.0}]
    with pytest.raises(LogenError, match="a gap from 599 to 600 MHz"):
        bands.check_band_table(table)
    with pytest.raises(LogenError, match="a gap"):
        bands.check_band_table(list(reversed(table)))


def test_the_band_table_refuses_two_bands_at_one_frequency():
    table = [{"band": 1, "low_mhz": 432.0, "high_mhz": 601.0}, {"band": 0, "low_mhz": 600.0, "high_mhz": 864.0}]
    with pytest.raises(LogenError, match="both given from 600 to 601 MHz"):
        bands.check_band_table(table)


@pytest.mark.parametrize("table, words", [
    ([{"band": 0, "low_mhz": 440.0, "high_mhz": 864.0}], "not 432 to 864 MHz"),
    ([{"band": 0, "low_mhz": 432.0, "high_mhz": 860.0}], "not 432 to 864 MHz"),
    ([{"band": 4, "low_mhz": 432.0, "high_mhz": 864.0}], "not 0 to 3"),
    ([{"band": 0, "low_mhz": 432.0, "high_mhz": "864"}], "high_mhz"),
    ([{"band": 0, "low_mhz": 432.0, "high_mhz": 500.0}, {"band": 0, "low_mhz": 500.0, "high_mhz": 864.0}], "twice"),
    ([{"band": n, "low_mhz": 432.0 + 86.4 * n, "high_mhz": 432.0 + 86.4 * (n + 1)} for n in range(5)], "at most 4"),
    ([], "list of bands"),
    (None, "list of bands"),
])
def test_a_garbled_band_table_is_refused(table, words):
    with pytest.raises(LogenError, match=words):
        bands.check_band_table(table)


def test_the_band_bits_are_the_band_in_binary():
    assert [bands.band_bits(n) for n in range(4)] == [(0, 0), (1, 0), (0, 1), (1, 1)]
    with pytest.raises(LogenError):
        bands.band_bits(4)


def test_each_boundary_names_the_band_below_and_above():
    assert bands.boundaries(TABLE) == [(600e6, 1, 0)]


def test_the_committed_band_table_covers_the_range():
    section = json.loads((CASES.parent.parent / "sizing" / "hrm6p.json").read_text())["logen"]
    rows = bands.check_band_table(section["bands"])
    assert len(rows) <= 4
    assert bands.format_band_table(section["bands"]).count("MHz") == len(rows)


# MODEL FIT

def test_fit_recovers_the_transfer_it_was_fitted_on():
    model = corrector.fit(synthetic())
    point = model[("pc8", "tt", 3.0, 1.0, 0, 864e6)]
    inputs = corrector.centre(runs.FIT_PATTERNS["mix1"])
    expected = corrector.centre(corrector.circulant(shrink(0.2)) @ inputs)
    assert np.allclose(corrector.centre(point.transfer() @ inputs), expected, atol=1e-9)
    assert point.fit_residual_deg < 1e-9
    assert point.locked


def test_mismatch_samples_give_the_added_sigma():
    point = corrector.fit(synthetic(sigma=0.3, samples=40))[("pc8", "tt", 3.0, 1.0, 0, 864e6)]
    # centring eight draws leaves 7/8 of the variance
    assert point.sigma_deg == pytest.approx(0.3 * math.sqrt(7 / 8), rel=0.15)
    assert point.samples == 40


def test_a_point_with_too_few_samples_is_refused():
    with pytest.raises(LogenError, match="19 mismatch samples"):
        corrector.fit(synthetic(sigma=0.3, samples=19))
    corrector.fit(synthetic(sigma=0.3, samples=20))


def test_samples_without_a_plain_run_are_refused():
    sample = record("pc8", CORE, "tt", 864e6, runs.FIT_PATTERNS["mix1"], shrink(0.2), seed=1)
    with pytest.raises(LogenError, match="no plain run"):
        corrector.fit([sample])


def test_the_bands_are_fitted_apart():
    records = synthetic(core_gain=0.2, points=((600e6, 0),)) + synthetic(core_gain=0.4, points=((600e6, 1),))
    model = corrector.fit(records)
    inputs = corrector.centre(runs.FIT_PATTERNS["mix2"])
    for band, gain in ((0, 0.2), (1, 0.4)):
        transfer = model[("pc8", "tt", 3.0, 1.0, band, 600e6)].transfer()
        expected = corrector.centre(corrector.circulant(shrink(gain)) @ inputs)
        assert np.allclose(corrector.centre(transfer @ inputs), expected, atol=1e-9)


# LOCKING RANGE

def test_a_point_that_loses_lock_is_refused():
    model = corrector.fit(synthetic(unlocked=((864e6, 0),)))
    corrector.stage_point(model, "pc8", "tt", CORE, 600e6, 0)
    with pytest.raises(LogenError, match="loses lock"):
        corrector.stage_point(model, "pc8", "tt", CORE, 864e6, 0)
    with pytest.raises(LogenError, match="no fitted frequency on both sides"):
        corrector.stage_point(model, "pc8", "tt", CORE, 870e6, 0)


def test_a_frequency_between_fitted_points_of_a_band_is_interpolated():
    model = corrector.fit(synthetic())
    low = model[("pc8", "tt", 3.0, 1.0, 1, 432e6)]
    point = corrector.stage_point(model, "pc8", "tt", CORE, 500e6, 1)
    assert point.column == pytest.approx(low.column)
    with pytest.raises(LogenError, match="no runs"):
        corrector.stage_point(model, "pc8", "tt", CORE, 500e6, 2)


# DIVIDER INPUT

def test_the_duty_cycle_ends_give_opposite_quadrature_errors():
    assert corrector.divider_error(0.48) == pytest.approx(-3.6)
    assert corrector.divider_error(0.52) == pytest.approx(3.6)


def test_stage_one_odd_inputs_start_45_degrees_early():
    errors = corrector.first_stage_input(0.5)
    assert errors[1] - errors[0] == pytest.approx(-45)
    assert errors[2] - errors[0] == pytest.approx(0)


def test_a_duty_cycle_out_of_range_is_refused():
    with pytest.raises(LogenError, match="between 0 and 1"):
        corrector.divider_error(1.2)


# PREDICTION AND CHOICE

def design(units=(1.0, 1.0), bands=TABLE):
    return {"stages": len(units), "units": list(units), "ratio": 3.0, "bands": bands}


def test_each_stage_multiplies_the_error_by_its_gain():
    model = corrector.fit(synthetic(core_gain=0.2))
    prediction = corrector.predict(model, design(), "tt", 864e6, 0.5)
    # the alternating error of the odd inputs is an eigenvector: gain g - (1 - g) = 2 g - 1
    assert prediction.errors[1] == pytest.approx(prediction.errors[0] * abs(2 * 0.2 - 1))
    assert prediction.power_uw == pytest.approx(2 * 1000)


def test_the_stage_shares_of_the_variance_follow_the_downstream_correction():
    model = corrector.fit(synthetic(core_gain=0.2, sigma=0.3, samples=20))
    prediction = corrector.predict(model, design(), "tt", 864e6, 0.5)
    assert sum(prediction.shares) == pytest.approx(1.0)
    # the first stage's error passes through the second stage, which passes less than it takes
    assert prediction.shares[0] < prediction.shares[1]


def test_the_prediction_uses_the_band_of_the_table():
    records = synthetic(core_gain=0.2, points=((432e6, 1), (864e6, 0)))
    model = corrector.fit(records)
    corrector.predict(model, design(), "tt", 432e6, 0.5)
    with pytest.raises(LogenError, match="band 0, 432 MHz"):
        corrector.predict(model, design(), "tt", 432e6, 0.5, band=0)


def choice(power, hrr=40.0, residual=0.1, stages=3):
    return chooser.Choice(design([1.0] * stages), residual, hrr, power)


def test_the_chooser_takes_the_least_power_in_either_order():
    cheap, dear = choice(6000.0, stages=4), choice(7000.0, stages=3)
    assert chooser.choose([cheap, dear]) is cheap
    assert chooser.choose([dear, cheap]) is cheap


def test_the_chooser_takes_the_least_power_of_two_over_the_budget_in_either_order():
    cheap, dear = choice(16000.0, hrr=39.5), choice(20000.0, hrr=45.0)
    assert not cheap.meets and cheap.meets_hrr
    assert chooser.choose([cheap, dear]) is cheap
    assert chooser.choose([dear, cheap]) is cheap


def test_the_chooser_refuses_a_design_just_under_39_db():
    cheap = choice(6000.0, hrr=38.99)
    dear = choice(7000.0, hrr=39.0)
    assert not cheap.meets_hrr and dear.meets
    assert chooser.choose([cheap, dear]) is dear
    assert chooser.choose([dear, cheap]) is dear


def test_the_chooser_passes_over_a_design_just_past_the_residual_or_the_power():
    dear = choice(7000.0)
    assert chooser.choose([choice(6000.0, residual=0.151), dear]) is dear
    assert chooser.choose([dear, choice(6000.0, residual=0.151)]) is dear
    assert chooser.choose([choice(9270.1), choice(9300.0, hrr=41.0), dear]) is dear


def test_without_the_hrr_measure_the_highest_is_taken():
    a = choice(20000.0, hrr=37.0)
    b = choice(10000.0, hrr=36.7)
    assert chooser.choose([a, b]) is a
    assert chooser.choose([b, a]) is a


def test_without_the_hrr_measure_a_quarter_db_less_for_less_power_is_taken():
    a = choice(20000.0, hrr=37.0)
    b = choice(10000.0, hrr=36.76)
    assert chooser.choose([a, b]) is b
    assert chooser.choose([b, a]) is b


def test_without_the_hrr_measure_the_residual_still_counts():
    a = choice(20000.0, hrr=36.0, residual=0.15)
    b = choice(10000.0, hrr=37.0, residual=0.151)
    assert chooser.choose([a, b]) is a
    assert chooser.choose([b, a]) is a


def test_a_refused_design_is_never_chosen():
    refused = chooser.Choice(design(), math.inf, -math.inf, math.inf, refused="no runs")
    usable = choice(50000.0, hrr=30.0)
    assert chooser.choose([refused, usable]) is usable
    with pytest.raises(LogenError, match="every design was refused"):
        chooser.choose([refused])


def test_an_empty_choice_is_refused():
    with pytest.raises(LogenError, match="no design"):
        chooser.choose([])


def test_the_trade_off_keeps_the_designs_that_no_other_beats():
    a, b, c = choice(10000.0, hrr=36.0), choice(20000.0, hrr=38.0), choice(25000.0, hrr=37.0)
    assert chooser.tradeoff([c, b, a]) == [a, b]
    assert chooser.tradeoff([a, b, c]) == [a, b]


def test_the_unit_lists_never_shrink_and_take_two_sizes_at_most():
    lists = chooser.unit_lists([1.0, 2.0], stage_counts=[3])
    assert lists == [[1.0, 1.0, 1.0], [1.0, 1.0, 2.0], [1.0, 2.0, 2.0], [2.0, 2.0, 2.0]]


def test_a_design_is_read_from_the_sizing_section():
    section = {"stages": 3, "large_stages": 2, "pc8": dict(CORE), "pc8last": dict(CORE, unit_w_um=2.0),
               "bands": TABLE}
    assert chooser.design_of(section) == design([1.0, 2.0, 2.0])


# RUN FILE

def test_a_missing_run_file_is_refused(tmp_path):
    with pytest.raises(LogenError, match="not found"):
        runfiles.load_runs(tmp_path / "absent.json")


def test_a_garbled_run_file_is_refused():
    with pytest.raises(LogenError, match="run 1 needs 8 finite numbers in output_deg"):
        runfiles.load_runs(CASES / "logen_runs_garbled.json")


def test_a_run_without_its_band_is_refused(tmp_path):
    run = record("pc8", CORE, "tt", 864e6, runs.FIT_PATTERNS["mix1"], shrink(0.2))
    del run["band"]
    path = tmp_path / "runs.json"
    path.write_text(json.dumps({"stage_runs": [run]}))
    with pytest.raises(LogenError, match="run 0 lacks band"):
        runfiles.load_runs(path)


def test_a_comparison_run_among_the_stage_runs_is_refused(tmp_path):
    run = dict(record("pc8", CORE, "tt", 864e6, runs.FIT_PATTERNS["mix1"], shrink(0.2)), mechanism="strength")
    path = tmp_path / "runs.json"
    path.write_text(json.dumps({"stage_runs": [run]}))
    with pytest.raises(LogenError, match="band comparison"):
        runfiles.load_runs(path)


def test_a_truncated_run_file_is_refused(tmp_path):
    path = tmp_path / "runs.json"
    path.write_text('{"stage_runs": [')
    with pytest.raises(LogenError, match="not valid JSON"):
        runfiles.load_runs(path)


# CASCADE STRUCTURE AND DECKS

def test_stage_one_takes_each_divider_phase_twice():
    assert structure.first_inputs() == ["D0", "D0", "D90", "D90", "D180", "D180", "D270", "D270"]


def test_the_cascade_ends_in_the_large_stages_and_the_line_drivers():
    instances = structure.cascade(3)
    assert [i["cell"] for i in instances] == ["pc8", "pc8", "pc8last", "lodrv"]
    assert instances[1]["inputs"] == instances[0]["outputs"]
    assert instances[-1]["outputs"] == [f"LO{k}" for k in range(8)]
    assert [i["cell"] for i in structure.cascade(3, large=2)] == ["pc8", "pc8last", "pc8last", "lodrv"]
    assert all(i["band"] == ["BAND0", "BAND1"] for i in instances[:-1]) and instances[-1]["band"] == []


@pytest.mark.parametrize("invert, first", [(True, "S3_4"), (False, "S3_0")])
def test_an_inverting_driver_takes_line_k_from_node_k_plus_4(invert, first):
    drivers = structure.cascade(3, invert=invert)[-1]
    assert drivers["inputs"][0] == first
    assert sorted(drivers["inputs"]) == sorted(structure.cascade(3)[-2]["outputs"])


def test_every_stage_has_eight_inverters_of_each_kind():
    inverters = structure.stage_inverters()
    assert len(inverters) == 32
    assert sum(i.type == "L" for i in inverters) == 16
    outputs = [i.output for i in inverters]
    assert all(outputs.count(f"Y{k}") == 4 for k in range(8))


def test_instance_count_flattens_the_subcircuits():
    deck = "\n".join(["title", ".subckt inv a y vdd vss", "XN y a vss vss sg13_lv_nmos w=1u l=0.13u",
                      "XP y a vdd vdd sg13_lv_pmos w=2u l=0.13u", ".ends inv",
                      ".subckt two a y vdd vss", "X1 a m vdd vss inv", "X2 m y vdd vss inv", ".ends two",
                      "X1 in out vdd 0 two", "C1 out 0 1f"])
    assert structure.instance_count(deck) == 4


def test_the_latched_pattern_is_a_state_of_the_ring():
    pattern = runs.LATCHED_PATTERN
    for k in range(8):
        votes = {1: 0.0, 0: 0.0}
        for inverter in structure.stage_inverters():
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
    time, (wave,) = measure.read_waves(path, ["lo0"])
    assert list(time) == [0.0, 1e-12] and list(wave) == [1.0, 0.5]
    at, state = measure.node_state(path, 0.9e-12)
    assert at == 1e-12 and state == {"lo0": 0.5}


def test_a_short_raw_file_is_refused(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_bytes(raw_bytes(["time", "v(lo0)"], [[0.0, 1.0], [1e-12, 0.5]])[:-8])
    with pytest.raises(MeasureError, match="expected"):
        measure.read_raw(path)


def test_a_text_raw_file_is_refused(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(MeasureError, match="not a binary raw file"):
        measure.read_raw(path)


def test_a_missing_vector_is_refused(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_bytes(raw_bytes(["time", "v(lo0)"], [[0.0, 1.0], [1e-12, 0.5]]))
    with pytest.raises(MeasureError, match="no vector for lo1"):
        measure.read_waves(path, ["lo1"])


def test_saving_runs_drops_a_key_that_no_command_writes(tmp_path):
    path = tmp_path / "runs.json"
    path.write_text(json.dumps({"generator": "x", "stage_runs": [], "driver_runs": [{"seed": 1}]}))
    runfiles.save_runs(path, cascade_runs=[])
    document = json.loads(path.read_text())
    assert "driver_runs" not in document
    assert document["generator"] == runfiles.RUNS_GENERATOR
