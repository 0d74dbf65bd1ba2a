import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from gomsizer.corners import read_corners
from gomsizer.kit import open_kit
from gomsizer.lo import cells, decks, drivers as lodrv, structure
from gomsizer.lo import model as corrector
from gomsizer.lo.cells import render_log8, render_lodrv, render_lodrv_bench
from gomsizer.lo.structure import LogenError, lodrv_sizes
from gomsizer.netlist import NetlistError
from gomsizer.spice import printed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SECTION = json.loads((ROOT / "sizing" / "hrm6p.json").read_text())["logen"]


def section_with(**drivers):
    section = json.loads(json.dumps(SECTION))
    section["lodrv"].update(drivers)
    return section


# NETLIST

def test_every_finger_is_an_instance_of_its_own():
    text = render_lodrv(SECTION)
    fingers = sum(inverter["fingers"] for inverter in SECTION["lodrv"]["inverters"])
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 8 * fingers * 2
    assert len({line.split()[0] for line in devices}) == len(devices)
    assert all(line.endswith("ng=1") for line in devices)


def test_each_line_is_a_chain_from_its_input_to_its_output():
    text = render_lodrv(section_with(inverters=[{"w_um": 1.0, "fingers": 2}, {"w_um": 2.0, "fingers": 1}]))
    line = [l.split() for l in text.splitlines() if l.startswith("XL3")]
    assert [(d[1], d[2]) for d in line] == [("M3_1", "I3")] * 4 + [("O3", "M3_1")] * 2
    assert [d[6] for d in line[:2]] == ["w=1u", "w=2u"]


@pytest.mark.parametrize("drivers, message", [
    ({"inverters": []}, "at least one inverter"),
    ({"inverters": [{"w_um": 1.0, "fingers": 0}]}, "whole number"),
    ({"inverters": [{"w_um": 1.0, "fingers": True}]}, "whole number"),
    ({"inverters": [{"w_um": 1.0001, "fingers": 2}]}, "grid"),
    ({"inverters": [{"w_um": -1.0, "fingers": 2}]}, "positive"),
    ({"length_um": 0}, "positive"),
    ({"p_to_n": "2"}, "positive number"),
])
def test_a_bad_driver_size_is_refused(drivers, message):
    with pytest.raises(NetlistError, match=message):
        render_lodrv(section_with(**drivers))


def test_a_missing_driver_section_is_refused():
    section = dict(SECTION)
    del section["lodrv"]
    with pytest.raises(NetlistError, match="logen.lodrv is missing"):
        lodrv_sizes(section)


def test_log8_takes_each_line_from_the_node_half_a_turn_away():
    drivers = next(line for line in render_log8(SECTION).splitlines() if line.startswith("XDRV"))
    stages = SECTION["stages"]
    assert drivers.split()[1:3] == [f"S{stages}_4", f"S{stages}_5"]
    assert drivers.split()[-1] == "lodrv"


def test_the_bench_drives_input_k_half_a_period_from_output_k():
    bench = render_lodrv_bench(SECTION)
    period = 1 / 864e6
    delays = {line.split()[0]: float(line.split()[5]) for line in bench.splitlines() if line.startswith("VIN")}
    assert delays["VIN4"] == pytest.approx(0.0, abs=1e-15)
    assert delays["VIN0"] == pytest.approx(period / 2, rel=1e-6)
    assert delays["VIN1"] - delays["VIN0"] == pytest.approx(period / 8, rel=1e-5)
    assert f"cline={structure.LINE_LOAD_F * 1e15:g}f" in bench


# STUDY FIGURES

def test_the_correction_fit_finds_the_transfer_of_a_known_stage():
    generator = np.random.default_rng(3)
    before = generator.normal(0, 0.5, (40, 8))
    column = np.zeros(8)
    column[0], column[1], column[7] = 0.3, 0.1, 0.1
    after = np.array([corrector.circulant(column) @ row for row in before]) + generator.normal(0, 0.01, (40, 8))
    found, passed = lodrv.correction(before, after)
    assert np.allclose(found, column, atol=0.01)
    assert passed.std() == pytest.approx((after - after.mean(axis=0)).std(), rel=0.05)


def figures(floor3, floor5, name):
    return {"corner": name, "hrr": {3: SimpleNamespace(floor=floor3), 5: SimpleNamespace(floor=floor5)}}


def test_the_least_point_is_found_in_either_order():
    low, high = figures(40.0, 37.5, "low"), figures(38.0, 41.0, "high")
    assert lodrv.least_point([low, high])["corner"] == "low"
    assert lodrv.least_point([high, low])["corner"] == "low"
    with pytest.raises(LogenError, match="no study point"):
        lodrv.least_point([])


@pytest.mark.parametrize("name, message", [("lodrv_runs_garbled.json", "not valid JSON"),
                                           ("lodrv_runs_short_row.json", "8 finite values in errors_deg"),
                                           ("lodrv_runs_bool.json", "8 finite values in errors_deg"),
                                           ("no_such_file.json", "no study runs")])
def test_a_bad_run_file_is_refused(name, message):
    with pytest.raises(LogenError, match=message):
        lodrv.load_runs(CASES / name)


def test_a_point_needs_exactly_one_plain_run():
    record = {"corner": "tt", "freq_hz": 864e6, "seed": 1, "errors_deg": [0.0] * 8, "before_last_deg": [0.0] * 8}
    with pytest.raises(LogenError, match="0 runs without mismatch"):
        lodrv.point_figures([record] * 20, "tt", 864e6)


# FIRST INVERTER: SIGMA_T = SIGMA_VTH / SLEW

def test_threshold_sigma_by_hand():
    coefficients = {"nmos": 0.0039, "pmos": 0.0022}
    # hand calculation: 3.9 mV um / sqrt(1 x 0.13) / 2 = 5.41 mV, 2.2 / sqrt(2 x 0.13) / 2 = 2.16 mV
    assert lodrv.threshold_sigma(coefficients, 1.0, 2.0, 0.13, 4) == pytest.approx(
        0.5 * math.hypot(0.005408, 0.002157), rel=1e-3)
    assert lodrv.edge_sigma(0.003, 6e9) == pytest.approx(0.5e-12)
    with pytest.raises(LogenError, match="slew"):
        lodrv.edge_sigma(0.003, 0.0)
    with pytest.raises(LogenError, match="finger"):
        lodrv.threshold_sigma(coefficients, 1.0, 2.0, 0.13, 0)


def test_the_kit_coefficients_are_read():
    import os
    values = lodrv.threshold_coefficients(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2")
    assert values == {"nmos": 0.0039, "pmos": 0.0022}
    with pytest.raises(LogenError, match="missing"):
        lodrv.threshold_coefficients(ROOT / "tests" / "cases" / "nokit")


def run_log(deck, tmp_path, name):
    from gomsizer.spice import run
    return run(deck, open_kit(), tmp_path, name=name, timeout=600).log


SLOW_RAMP_S = 1e-9  # slow enough that the threshold term dominates the edge


def first_inverter_sigma(tmp_path, ramp):
    """sigma of the switching delay of 40 copies of the first inverter against sigma_Vth / slew"""
    import os
    corner = read_corners(ROOT / "signoff" / "hrm6p.limits.toml")["tt"]
    copies = 40
    log = run_log(lodrv.first_inverter_deck(SECTION, corner, 1, copies, ramp), tmp_path, "first")
    delays = np.array([printed(log, f"delay{copy}") for copy in range(copies)])
    fingers, n_width, p_width = lodrv_sizes(SECTION)[1][0]
    coefficients = lodrv.threshold_coefficients(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2")
    sigma_v = lodrv.threshold_sigma(coefficients, n_width / 1000, p_width / 1000, SECTION["lodrv"]["length_um"],
                                    fingers)
    predicted = lodrv.edge_sigma(sigma_v, corner.vdd / ramp)
    measured = float(delays.std(ddof=1))
    print(f"first inverter, {ramp * 1e12:g} ps ramp: sigma_t {measured * 1e12:.3f} ps from {copies} copies, "
          f"{predicted * 1e12:.3f} ps from sigma_Vth / slew")
    return measured, predicted


@pytest.fixture(scope="module")
def slow_ramp(tmp_path_factory):
    return first_inverter_sigma(tmp_path_factory.mktemp("slow"), SLOW_RAMP_S)


def test_first_inverter_sigma_against_forty_copies(slow_ramp):
    # the threshold term is a floor, and a factor of 2 either way fails
    measured, predicted = slow_ramp
    assert predicted <= measured < 2 * predicted


@pytest.mark.xfail(strict=True, reason="listed miss: with a 1 ns ramp the 40 copies give 1.83 times sigma_Vth / slew "
                                      "at tt; the current factor (dl, dw, mobility) of each device moves the switching "
                                      "threshold as well, and the formula takes the threshold voltage alone")
def test_first_inverter_sigma_within_the_threshold_term(slow_ramp):
    measured, predicted = slow_ramp
    assert 1 / 1.4 < measured / predicted < 1.4


@pytest.mark.xfail(strict=True, reason="listed miss: at the ramp of the last stage's node (172.5 ps) the 40 copies "
                                      "give 2.13 times sigma_Vth / slew at tt; the current factor of the two 1 um "
                                      "fingers also moves the output edge")
def test_first_inverter_sigma_at_the_node_slew(tmp_path):
    measured, predicted = first_inverter_sigma(tmp_path, structure.NODE_EDGE_S / 0.6)
    assert 1 / 1.5 < measured / predicted < 1.5


# SUPPLY AGAINST C V^2 F

def bench_deck(corner, line_load):
    bench = render_lodrv_bench(SECTION).replace(f"cline={structure.LINE_LOAD_F * 1e15:g}f", f"cline={line_load:g}")
    title, _, body = bench.partition("\n")
    header = decks.corner_header(title, corner)
    cell = cells.bare(render_lodrv(SECTION))
    return "\n".join(header) + "\n" + cell + "\n" + body


def test_the_supply_grows_by_c_v2_f_of_the_line_load(tmp_path):
    corner = read_corners(ROOT / "signoff" / "hrm6p.limits.toml")["tt"]
    extra = 100e-15
    powers = []
    for load in (structure.LINE_LOAD_F, structure.LINE_LOAD_F + extra):
        log = run_log(bench_deck(corner, load), tmp_path, "supply")
        powers.append(printed(log, "power_uw") * 1e-6)
    # hand calculation: eight lines, each charged from VDD once a period
    expected = 8 * extra * corner.vdd ** 2 * 864e6
    print(f"lodrv supply {powers[0] * 1e3:.3f} mW, {powers[1] * 1e3:.3f} mW with 100 fF more a line: "
          f"{(powers[1] - powers[0]) * 1e3:.4f} mW against {expected * 1e3:.4f} mW")
    assert powers[1] - powers[0] == pytest.approx(expected, rel=0.05)
    # the lines alone draw C V^2 f; the chain's own gates and drains come on top
    assert 8 * structure.LINE_LOAD_F * corner.vdd ** 2 * 864e6 < powers[0]


# STUDY DECK

def test_only_the_shaping_stage_is_free_of_mismatch():
    corner = read_corners(ROOT / "signoff" / "hrm6p.limits.toml")["tt"]
    deck = lodrv.study_deck(SECTION, corner, 864e6, 3, [0.0] * 8)
    bodies = {}
    name = None
    for line in deck.splitlines():
        if line.startswith(".subckt"):
            name = line.split()[1]
            bodies[name] = []
        elif line.startswith("X") and name:
            bodies[name].append(line)
        elif line.startswith(".ends"):
            name = None
    assert bodies["pc8fixed"] and all(line.endswith("mm_ok=0") for line in bodies["pc8fixed"])
    for cell in ("pc8", "pc8last", "lodrv"):
        assert bodies[cell] and not any("mm_ok" in line for line in bodies[cell])
    assert ".option seed=3" in deck
    drivers = next(line for line in deck.splitlines() if line.startswith("XDRV"))
    assert drivers.split()[1:3] == ["y4", "y5"]


def test_the_study_input_comes_from_stage_one_of_the_cascade_runs():
    document = {"cascade_runs": [{"corner": "tt", "freq_hz": 864e6, "duty": 0.48, "stage_err_deg": [-3.6, 1.25]}]}
    assert lodrv.first_stage_error(document, "tt", 864e6) == 1.25
    with pytest.raises(LogenError, match="no cascade run at ss_hot"):
        lodrv.first_stage_error(document, "ss_hot", 864e6)
