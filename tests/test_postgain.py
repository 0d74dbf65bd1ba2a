import json
import math
from fractions import Fraction

import numpy as np
import pytest
from spicelib import RawRead

from gomsizer import equations, montecarlo, paths, postgain, switches
from gomsizer.kit import open_kit
from gomsizer.corners import Corner, CornerError, read_corners
from gomsizer.netlist import NetlistError
from gomsizer.paths import PathError
from gomsizer.postgain import PostgainError, load_postgain, render_gmunit, render_gmunit_bench
from gomsizer.spice import run

from conftest import CASES, REPO

SIZING = REPO / "sizing" / "hrm6p.json"
LIMITS = REPO / "signoff" / "hrm6p.limits.toml"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def design():
    return paths.plan()


@pytest.fixture(scope="module")
def corners():
    return read_corners(LIMITS)


@pytest.fixture(scope="module")
def committed():
    return load_postgain(SIZING)


# SEGMENT UNITS

def test_units_of_the_paper_ratio():
    # 4 : 5.6 : 4 times 5/4
    assert paths.segment_units((4, 5.6, 4)) == (5, 7, 5)
    assert paths.segment_units(paths.RATIO_6P) == (5, 7, 5)


def test_ratio_just_inside_the_unit_tolerance_rounds():
    assert paths.segment_units((4, 5.6 * 1.00099, 4)) == (5, 7, 5)


def test_ratio_just_past_the_unit_tolerance_refused():
    with pytest.raises(PathError, match="no whole unit counts"):
        paths.segment_units((4, 5.6 * 1.00101, 4))


def test_unit_count_just_past_the_largest_refused():
    assert paths.segment_units((15, 16, 15)) == (15, 16, 15)
    with pytest.raises(PathError, match="at most 16"):
        paths.segment_units((16, 17, 16))


@pytest.mark.parametrize("ratio", [(4, 0, 4), (0, 5.6, 0), (4, -5.6, 4), (4, float("nan"), 4), (4, "5.6", 4)])
def test_segment_of_zero_units_refused(ratio):
    with pytest.raises(PathError):
        paths.segment_units(ratio)


@pytest.mark.parametrize("units", [(5, 0, 5), (0, 7, 0), (5, 7), (5, 7.0, 5)])
def test_path_table_refuses_bad_units(units):
    with pytest.raises(PathError, match="whole counts"):
        paths.path_table(units)


def test_unequal_outer_segments_refused():
    with pytest.raises(PathError, match="outer segments"):
        paths.segment_units((4, 5.6, 5))


# COMPOSITE AND RESULTANT

def test_composite_and_resultant_by_hand(design):
    # -45: 5 x 3/5 + 7 x 2/5 = 5.8, 0: 2 x 5 x 2/5 + 7 x 3/5 = 8.2
    assert design.weights == {-1: Fraction(29, 5), 0: Fraction(41, 5), 1: Fraction(29, 5)}
    assert design.resultant == {-1: 29, 0: 41, 1: 29}
    assert design.error == pytest.approx(41 / 29 / math.sqrt(2) - 1, rel=1e-12)
    assert design.error == pytest.approx(-2.97e-4, abs=5e-7)
    assert abs(design.error) <= 3e-4


def test_resultant_just_past_its_tolerance_refused():
    with pytest.raises(PathError, match="from 1 : sqrt 2 : 1"):
        paths.plan(resultant_tolerance=2.96e-4)
    assert paths.plan(resultant_tolerance=2.98e-4).units == (5, 7, 5)


def test_table_composite_matches_the_equation_layer(design):
    weights = equations.composite(equations.PRE_6P, design.units)
    assert {m: weights[m] for m in (-1, 0, 1)} == design.weights
    assert paths.composite(design.rows, "Q") == design.weights


def test_fundamental_factor_by_hand(design):
    assert paths.fundamental_factor(design.rows, "I") == pytest.approx(8.2 + 2 * 5.8 * math.cos(math.pi / 4))
    assert paths.fundamental_factor(design.rows, "Q") == pytest.approx(16.40244, rel=1e-6)


# PATH TABLE

def test_seven_active_paths_and_two_dummies_a_channel(design):
    for channel in "IQ":
        rows = [row for row in design.rows if row.channel == channel]
        active = [row for row in rows if row.role == "active"]
        dummies = [row for row in rows if row.role == "dummy"]
        assert len(active) == 7
        assert {(row.k, row.j) for row in dummies} == {(-1, -1), (1, 1)}
        assert sorted(row.units for row in dummies) == [3, 4]
        assert all(row.inputs == ("VSS", "VSS") and row.weight == 0 for row in dummies)
        assert sum(row.units for row in active) == 41


def test_active_path_gates_and_lo_pairs(design):
    for row in design.rows:
        if row.role != "active":
            continue
        gain = "35" if row.j == 0 else "25"
        assert row.inputs == (f"A{row.channel}P{gain}", f"A{row.channel}N{gain}")
        assert row.units == (7 if row.k == 0 else 5)
        offset = 0 if row.channel == "I" else -2
        assert row.lines == ((row.k + row.j + offset) % 8, (row.k + row.j + offset + 4) % 8)


def test_every_lo_line_equally_loaded(design):
    assert design.loads == {line: 48 for line in range(8)}
    assert design.load == 48
    assert paths.pair_loads(design.rows) == {(0, 4): 24, (1, 5): 24, (2, 6): 24, (3, 7): 24}


def test_one_dummy_removed_is_flagged(design):
    rows = [row for row in design.rows if not (row.channel == "I" and row.role == "dummy" and row.k == 1)]
    loads = paths.line_loads(rows)
    assert loads[2] == loads[6] == 40
    with pytest.raises(PathError, match="LO0 carries 48 switch gates, LO2 40"):
        paths.check_loads(loads)


def test_no_dummies_leaves_the_even_pairs_light():
    rows = paths.path_table((5, 7, 5), dummies=False)
    assert paths.pair_loads(rows) == {(0, 4): 17, (1, 5): 24, (2, 6): 17, (3, 7): 24}


@pytest.mark.parametrize("loads, heavy, light", [
    ({0: 50, 1: 48, 2: 48, 3: 48, 4: 48, 5: 48, 6: 48, 7: 46}, "LO0 carries 50", "LO7 46"),
    ({0: 46, 1: 48, 2: 48, 3: 48, 4: 48, 5: 48, 6: 48, 7: 50}, "LO7 carries 50", "LO0 46"),
])
def test_unequal_loads_named_in_both_orders(loads, heavy, light):
    with pytest.raises(PathError, match=f"{heavy} switch gates, {light}"):
        paths.check_loads(loads)


def test_dummy_split_is_whole_units():
    assert paths.split_units(7, 2) == [3, 4]
    assert paths.split_units(8, 2) == [4, 4]
    assert paths.split_units(7, 3) == [2, 2, 3]


def test_equation_layer_reads_the_table(design):
    from_table = equations.table_paths(design.rows)
    assert montecarlo.structure_paths("project") == (from_table, equations.STEP_6P)
    built = equations.two_stage_paths(equations.PRE_6P, design.units, 45, signal_free="dummy")
    assert built == from_table
    assert set(equations.lo_loads(built).values()) == {24}


def test_gate_count_of_each_pregain_node(design):
    counts = paths.gate_counts(design.rows)
    assert counts["AIP25"] == counts["AQN25"] == 24
    assert counts["AIP35"] == counts["AQN35"] == 17


# FULL SCALE AND BUDGET ARITHMETIC

def test_full_scale_current_by_hand():
    # -10 dBm into 100 ohm: 141.4 mV peak, across 50 ohm from each output to VDD
    assert postgain.full_scale_current() == pytest.approx(2.8284e-3, rel=1e-4)


def test_required_gm_by_hand(design):
    factor = paths.fundamental_factor(design.rows)
    need = postgain.required_gm(0.75, factor)
    assert need == pytest.approx(2.8284e-3 / (4 / math.pi * 16.40244 * 0.75), rel=1e-4)
    assert need == pytest.approx(180.58e-6, rel=1e-3)
    assert postgain.required_gm(0.75, factor, 0.5) == pytest.approx(need * 10 ** (0.5 / 20))


@pytest.mark.parametrize("vfs", [0, -0.75, float("inf"), "0.75"])
def test_required_gm_refuses_bad_swing(design, vfs):
    with pytest.raises(PostgainError, match="V_FS"):
        postgain.required_gm(vfs, 16.4)


def test_noise_term_by_hand(design):
    density = 1e-23
    carrier = 2.8284e-3 ** 2 / 2
    expected = 10 * math.log10(82 * density / carrier)
    assert postgain.noise_term_dbc(design.rows, density, density) == pytest.approx(expected, abs=1e-3)
    # the spot density reaches the sideband through the first harmonic only
    spot = postgain.noise_term_dbc(design.rows, 2 * density, density)
    assert spot == pytest.approx(10 * math.log10(82 * density * (1 + 4 / math.pi ** 2) / carrier), abs=1e-3)


def test_unit_noise_limit_inverts_the_term(design):
    limit = postgain.unit_noise_limit(design.rows, -156.45)
    assert postgain.noise_term_dbc(design.rows, limit, limit) == pytest.approx(-156.45, abs=1e-9)
    assert math.sqrt(limit) * 1e12 == pytest.approx(3.32, abs=0.01)


def test_plan_noise_budget_of_the_architecture():
    assert postgain.budget_noise_dbc(1.0) == pytest.approx(-157.7)
    assert postgain.budget_noise_dbc(0.75) == pytest.approx(-156.45, abs=0.01)


# BENCH OUTPUT

def test_figures_read_from_a_log():
    log = "Doing analysis at TEMP = 27\ngm_us = 12.5\nnoise_pa = 3\ngm_us = 13\n"
    assert postgain.parse_figures(log, ("gm_us", "noise_pa")) == {"gm_us": 13.0, "noise_pa": 3.0}


@pytest.mark.parametrize("log, message", [
    ("gm_us = 12.5\n", "printed no noise_pa"),
    ("gm_us = 12.5\nnoise_pa = \n", "noise_pa has no number"),
    ("gm_us = 12.5\nnoise_pa = nan\n", "noise_pa is nan"),
    ("gm_us = 12.5\nnoise_pa = 3.0e\n", "noise_pa has no number"),
])
def test_missing_or_garbled_figure_fails(log, message):
    with pytest.raises(PostgainError, match=message):
        postgain.parse_figures(log, ("gm_us", "noise_pa"))


def test_corners_read_from_the_limits():
    corners = read_corners(LIMITS)
    assert corners["ss_hot"] == Corner("ss_hot", "ss", 1.08, 85.0)
    assert corners["ff_cold"].vdd == 1.32


def test_limits_without_a_corner_refused(tmp_path):
    text = LIMITS.read_text().replace('name = "ff_cold"', 'name = "cold"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(CornerError, match="no corner ff_cold"):
        read_corners(tmp_path / "limits.toml")


@pytest.mark.parametrize("text, message", [(None, "not found"), ("kind = \n", "not valid TOML")])
def test_missing_or_garbled_limits_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CornerError, match=message):
        read_corners(path)


# SIZING FILE

def damaged(tmp_path, change):
    document = json.loads(SIZING.read_text())
    change(document["postgain"])
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(document))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda p: p.pop("iref_ua"), "lacks iref_ua"),
    (lambda p: p.update(ratio="4:5.6:4"), "three numbers|three segments"),
    (lambda p: p.update(ratio=[4, 5.7, 4]), "no whole unit counts"),
    (lambda p: p.update(segment_units=[5, 6, 5]), "do not follow from the ratio"),
    (lambda p: p.update(gm_w_um=1.502), "off the 5 nm grid"),
    (lambda p: p.update(switch_l_um=0.1), "outside"),
    (lambda p: p.update(gm_l_um="0.5u"), "number of microns"),
    (lambda p: p.update(vfs_v=0.7), "vfs_v must lie between 0.75"),
    (lambda p: p.update(iref_ua=-80), "iref_ua must lie"),
    (lambda p: p["paths"][3].update(units=6), "postgain.paths differ"),
])
def test_damaged_sizing_refused(tmp_path, change, message):
    with pytest.raises(PostgainError, match=message):
        postgain.load_section(damaged(tmp_path, change))


def test_garbled_sizing_case_refused():
    with pytest.raises(NetlistError, match="not valid JSON"):
        load_postgain(CASES / "sizing_postgain_garbled.json")


def test_sizing_without_postgain_refused():
    with pytest.raises(PostgainError, match="no 'postgain' section"):
        postgain.load_section(CASES / "sizing_no_pregain.json")


def test_committed_sizing_holds_the_table(committed):
    section, design = committed
    assert section["paths"] == postgain.table_records(design.rows)
    assert section["resultant"] == [29, 41, 29]
    assert section["lo_line_gates"] == {f"LO{line}": 48 for line in range(8)}
    assert section["vfs_v"] >= postgain.VFS_MIN


# NETLISTS

def test_committed_cell_and_bench_are_fresh(committed, monkeypatch):
    section, design = committed
    monkeypatch.chdir(REPO)
    assert (REPO / "cells" / "gmunit.spice").read_text() == render_gmunit(section)
    assert (REPO / "benches" / "gmunit.sp").read_text() == render_gmunit_bench(section, design)


def test_cell_has_the_six_devices(committed):
    section, _ = committed
    lines = [line.split() for line in render_gmunit(section).splitlines() if line.startswith("X")]
    assert [words[0] for words in lines] == ["XMA", "XMB", "XS1", "XS2", "XS3", "XS4"]
    assert all(words[5] == "sg13_lv_nmos" and words[-1] == "ng=1" for words in lines)
    assert [words[1:4] for words in lines] == [["DP", "INP", "VSS"], ["DN", "INN", "VSS"],
                                               ["OUTP", "LOA", "DP"], ["OUTN", "LOB", "DP"],
                                               ["OUTN", "LOA", "DN"], ["OUTP", "LOB", "DN"]]


def test_bench_drives_the_three_fifths_node(committed):
    section, design = committed
    bench = render_gmunit_bench(section, design)
    assert f"VAMP amp 0 {0.6 * section['vfs_v']:.6g}" in bench
    assert f"alter vamp dc = {section['vfs_v']:g}" in bench
    assert f".param iref={section['iref_ua']:g}u" in bench


# SIMULATION AGAINST HAND AND SECOND SIMULATION

@pytest.fixture(scope="module")
def tt_figures(committed, corners, tmp_path_factory):
    section, design = committed
    return postgain.characterise(open_kit(), section, design, corners["tt"], tmp_path_factory.mktemp("tt"))


def test_bench_noise_term_matches_the_tool(committed, tt_figures):
    section, design = committed
    carrier = (4 / math.pi * paths.fundamental_factor(design.rows) * tt_figures["gm_us"] * 1e-6
               * section["vfs_v"] * 10 ** (-tt_figures["comp_db"] / 20))
    term = postgain.noise_term_dbc(design.rows, (tt_figures["noise_pa"] * 1e-12) ** 2,
                                   (tt_figures["noise_white_pa"] * 1e-12) ** 2, carrier)
    assert term == pytest.approx(tt_figures["noise_dbc"], abs=0.01)


def test_committed_corner_figures_repeat(committed, tt_figures):
    section, _ = committed
    for name, value in section["corners"]["tt"].items():
        assert tt_figures[name] == pytest.approx(value, rel=1e-3, abs=1e-4), name


def test_unit_noise_against_4ktgm(committed, corners, tmp_path, tt_figures):
    section, design = committed
    corner = corners["tt"]
    bench = render_gmunit_bench(section, design)
    probes = " ".join(f"@n.xdut.{device}.nsg13_lv_nmos[{quantity}]"
                      for device in ("xma", "xmb") for quantity in ("gm", "sid", "sfl"))
    deck = postgain.corner_deck(bench.split(".control")[0] + f".control\nop\nprint {probes}\n.endc\n.end\n",
                                render_gmunit(section), corner)
    log = run(deck, open_kit(), tmp_path, name="operating-point").log
    values = {}
    for device in ("xma", "xmb"):
        for quantity in ("gm", "sid", "sfl"):
            values[device, quantity] = postgain.parse_figures(
                log, [f"@n.xdut.{device}.nsg13_lv_nmos[{quantity}]"])[f"@n.xdut.{device}.nsg13_lv_nmos[{quantity}]"]

    thermal = 4 * BOLTZMANN * (corner.temp + 273.15)
    gamma = values["xma", "sid"] / (thermal * values["xma", "gm"])
    assert 0.5 < gamma < 1.5
    frequency = postgain.WHITE_HZ
    hand = sum(thermal * gamma * values[device, "gm"] + values[device, "sfl"] / frequency
               for device in ("xma", "xmb"))
    simulated = (tt_figures["noise_white_pa"] * 1e-12) ** 2
    print(f"\nunit noise at 100 MHz: 4kT gamma gm {hand:.4e} A^2/Hz (gamma {gamma:.3f}), "
          f".noise {simulated:.4e} A^2/Hz, {10 * math.log10(simulated / hand):+.3f} dB")
    assert simulated == pytest.approx(hand, rel=0.05)


def tone_deck(bench, cell, corner, frequency, periods):
    """The bench with theta ramped in time, so the quasi-static cosine becomes a real tone."""
    circuit = bench.split(".control")[0]
    ramp = f"VTHETA theta 0 pwl(0 0 {periods / frequency:g} {2 * math.pi * periods:.9f})"
    circuit = circuit.replace("VTHETA theta 0 1.5707963", ramp)
    step = 1 / frequency / 2000  # the tone converges on the quasi-static curve only below about 1/1000 of a period
    control = f".save v(diff)\n.options klu\n.tran {step:g} {periods / frequency:g} 0 {step:g}\n.end\n"
    return postgain.corner_deck(circuit + control, cell, corner)


@pytest.mark.parametrize("corner_name", ["ss_hot", "ff_cold"])
def test_compression_against_a_transient_tone(committed, corners, tmp_path, corner_name):
    section, design = committed
    corner = corners[corner_name]
    kit = open_kit()
    figures = postgain.characterise(kit, section, design, corner, tmp_path)
    frequency, periods = 1e6, 2
    result = run(tone_deck(render_gmunit_bench(section, design), render_gmunit(section), corner, frequency,
                           periods), kit, tmp_path, name="tone")
    raw = RawRead(str(result.raw))
    time = np.real(raw.get_trace("time").get_wave())
    current = np.real(raw.get_trace("v(diff)").get_wave())
    last = time >= (periods - 1) / frequency
    t, i = time[last], current[last]
    fundamental = 2 * frequency * np.trapezoid(i * np.cos(2 * np.pi * frequency * t), t)
    drive = 0.6 * section["vfs_v"]
    compression = -20 * math.log10(fundamental / (figures["gm_us"] * 1e-6 * drive))
    print(f"\n{corner_name}: compression from the bench {figures['comp_db']:+.4f} dB, "
          f"from a {frequency / 1e6:g} MHz tone {compression:+.4f} dB")
    assert compression == pytest.approx(figures["comp_db"], abs=0.01)
    assert abs(figures["comp_db"]) > 0.04  # large enough that a factor of 2 or a sign shows


def test_iref_is_the_least_that_meets_the_need(committed, corners, tmp_path):
    section, design = committed
    kit = open_kit()
    sizes = {name: section[name] for name in postgain.DEFAULT_SIZES}
    factor = paths.fundamental_factor(design.rows)
    corner = corners["ss_hot"]
    for iref, meets in ((section["iref_ua"], True), (section["iref_ua"] - 0.1, False)):
        trial = postgain.trial_section(sizes, design, iref * 1e-6, section["vfs_v"])
        figures = postgain.characterise(kit, trial, design, corner, tmp_path)
        need = postgain.required_gm(section["vfs_v"], factor, figures["comp_db"]) * (1 + postgain.GM_MARGIN)
        assert (figures["gm_us"] * 1e-6 >= need) is meets, iref


def within_target(figures):
    return (abs(figures["comp_db"]) <= postgain.COMPRESSION_TARGET_DB
            and min(figures["bb_headroom_v"], figures["bb_floor_v"]) >= postgain.BB_HEADROOM_V)


def test_chosen_swing_is_the_largest_within_target(committed, corners, tmp_path):
    # 6 um switches at 80.2 uA, the sizing before the switch width study
    _, design = committed
    sizes = dict(postgain.DEFAULT_SIZES, switch_w_um=6.0)
    vfs, results = postgain.choose_vfs(open_kit(), sizes, design, corners, 80.2e-6, tmp_path)
    assert vfs == 0.75
    assert all(within_target(results[0.75][name]) for name in postgain.BENCH_CORNERS)
    assert not all(within_target(results[0.8][name]) for name in postgain.BENCH_CORNERS)


def test_committed_swing_held_at_its_floor(committed, corners, tmp_path):
    section, design = committed
    assert section["vfs_v"] == postgain.VFS_MIN
    assert section["corners"]["ss_hot"]["comp_db"] > postgain.COMPRESSION_TARGET_DB
    sizes = {name: section[name] for name in postgain.DEFAULT_SIZES}
    with pytest.raises(postgain.SwingError, match="no V_FS from 0.75 V") as error:
        postgain.choose_vfs(open_kit(), sizes, design, corners, section["iref_ua"] * 1e-6, tmp_path)
    assert not within_target(error.value.results[postgain.VFS_MIN]["ss_hot"])


# COMMAND

def test_postgain_command_prints_the_table(cli):
    status, out, _ = cli("postgain")
    assert status == 0
    assert "segment units            5 : 7 : 5" in out
    assert "resultant                29 : 41 : 29" in out
    assert "-0.0297 %" in out
    assert "(equal, 48 each)" in out
    assert out.count(" dummy   VSS/VSS") == 4


@pytest.mark.parametrize("ratio, message", [("4,5.61,4", "no whole unit counts"), ("4,x,4", "not a ratio"),
                                            ("4,0,4", "positive number"), ("4,5.6", "three segments")])
def test_postgain_command_refuses_a_bad_ratio(cli, ratio, message):
    status, out, err = cli("postgain", "--ratio", ratio)
    assert status == 2
    assert message in err


def test_postgain_budget_printed(cli, tmp_path):
    status, out, _ = cli("postgain", "--budget", "--sizing", str(SIZING), "--limits", str(LIMITS),
                         "--workdir", str(tmp_path))
    assert status == 0
    assert "path current needed at ss_hot" in out
    assert "path power at ff_cold" in out
    assert "against the plan's 10 mW" in out
    assert "transconductor noise at ss_hot" in out


# GATE AND LO LOADS

def test_gate_capacitance_against_an_ac_run(committed, corners, tmp_path):
    section, design = committed
    corner = corners["tt"]
    kit = open_kit()
    operating_point = postgain.gate_capacitance(kit, section, design, corner, tmp_path)
    circuit = render_gmunit_bench(section, design).split(".control")[0]
    circuit = circuit.replace("xdut inp inn", "VX inp inp_gate 0\nxdut inp_gate inn")
    frequency = 1e6
    control = (f".control\nac lin 1 {frequency:g} {frequency:g}\n"
               f"let cap = imag(i(vx)) / (2 * pi * {frequency:g} * 0.5) * 1e15\n"
               f"echo \"gate_ff = $&cap\"\n.endc\n.end\n")
    log = run(postgain.corner_deck(circuit + control, render_gmunit(section), corner), kit, tmp_path,
              name="gate-ac").log
    simulated = postgain.parse_figures(log, ["gate_ff"])["gate_ff"] * 1e-15
    print(f"\ngate of MA: operating point {operating_point * 1e15:.3f} fF, ac {simulated * 1e15:.3f} fF")
    assert simulated == pytest.approx(operating_point, rel=0.10)


def test_lo_load_method_on_known_capacitors(committed, corners, tmp_path):
    section, design = committed
    corner = corners["tt"]
    deck = postgain.lo_deck(section, design, corner)
    deck = deck.replace("xactive vcm vcm loa_active lob_active outp outn 0 gmunit",
                        "CAA loa_active 0 15f\nCAB lob_active 0 15f")
    deck = deck.replace("xdummy 0 0 loa_dummy lob_dummy outp outn 0 gmunit",
                        "CDA loa_dummy 0 10f\nCDB lob_dummy 0 10f")
    log = run(deck, open_kit(), tmp_path, name="lo-known").log
    figures = postgain.parse_figures(log, ("lo_active_ff", "lo_dummy_ff"))
    assert figures["lo_active_ff"] == pytest.approx(15.0, rel=0.01)
    assert figures["lo_dummy_ff"] == pytest.approx(10.0, rel=0.01)


def test_dummy_unit_loads_the_lo_within_three_percent(committed, corners, tmp_path):
    section, design = committed
    active, dummy = postgain.lo_load(open_kit(), section, design, corners["tt"], tmp_path)
    assert 10e-15 < active < 25e-15
    assert dummy == pytest.approx(active, rel=0.03)


def test_line_units_count_active_and_dummy(design):
    units = paths.line_units(design.rows)
    assert units[0] == units[4] == (17, 7)
    assert units[2] == units[6] == (17, 7)
    assert units[1] == units[3] == (24, 0)


# SWITCH WIDTH

CONFIG = REPO / "signoff" / "hrm6p.toml"
PASSING = {"vcm_v": 0.6, "i_unit_ua": 84.0, "i_err_pct": 0.0, "bb_headroom_v": 0.2, "bb_floor_v": 0.2,
           "gm_us": 250.0, "comp_db": 0.2, "comp_fs_db": 0.4, "noise_pa": 3.3, "noise_white_pa": 2.7,
           "noise_dbc": -160.0}


@pytest.fixture
def rows(monkeypatch):
    monkeypatch.chdir(REPO)
    return switches.read_rows(CONFIG)[0]


def point(width, load_ff, **changes):
    """Figures that hold every row at every corner, with changes given as figure=(corner, value)."""
    figures = {corner: dict(PASSING) for corner in postgain.BENCH_CORNERS}
    for name, (corner, value) in changes.items():
        figures[corner][name] = value
    return switches.WidthPoint(width, load_ff * 1e-15, figures, 84e-6, 0.75)


def test_rows_read_from_the_signoff_configuration(monkeypatch):
    monkeypatch.chdir(REPO)
    rows, left_out = switches.read_rows(CONFIG)
    assert [row.name for row in rows] == ["gmunit_gm", "gmunit_current", "gmunit_comp", "gmunit_noise",
                                          "gmunit_bb_headroom", "gmunit_bb_floor"]
    comp = rows[2]
    assert (comp.figure, comp.low, comp.high, comp.unit) == ("comp_db", -0.5, 0.5, "dB")
    assert comp.corners == postgain.BENCH_CORNERS
    assert dict(left_out) == {"gmunit_comp_fs": "stretch", "gmunit_gm_sigma": "40 mismatch samples",
                              "gmunit_noise_current": "stretch"}


@pytest.mark.parametrize("first, second", [((3.0, 184.4), (4.0, 243.8)), ((4.0, 243.8), (3.0, 184.4))])
def test_least_passing_width_chosen_in_either_order(rows, first, second):
    chosen, verdicts = switches.choose_width([point(*first), point(*second)], rows)
    assert chosen.point.width == 3.0
    assert chosen.point.load == pytest.approx(184.4e-15, rel=1e-9, abs=0)
    assert all(not verdict.failures for verdict in verdicts)


@pytest.mark.parametrize("comp, holds", [(0.499, True), (0.501, False), (-0.501, False)])
def test_compression_row_edge(rows, comp, holds):
    chosen, verdicts = switches.choose_width([point(3.0, 184.4, comp_db=("ss_hot", comp)), point(6.0, 362.5)],
                                             rows)
    assert (chosen.point.width == 3.0) is holds
    if not holds:
        assert verdicts[0].failures == (f"gmunit_comp at ss_hot: {comp:.4g} dB, limit -0.5 to 0.5 dB",)


def test_width_failing_gm_refused(rows):
    chosen, verdicts = switches.choose_width([point(3.0, 184.4, gm_us=("ff_cold", 188.2)), point(6.0, 362.5)],
                                             rows)
    assert chosen.point.width == 6.0
    assert verdicts[0].failures == ("gmunit_gm at ff_cold: 188.2 uS, limit at least 188.3 uS",)


def test_every_width_refused_names_each_row(rows):
    with pytest.raises(switches.WidthError, match="2 um: gmunit_bb_headroom at ss_hot.*3 um: gmunit_comp") as error:
        switches.choose_width([point(2.0, 123.0, bb_headroom_v=("ss_hot", 0.049)),
                               point(3.0, 184.4, comp_db=("tt", 0.6))], rows)
    assert len(error.value.verdicts) == 2


def test_missing_corner_refused(rows):
    incomplete = point(3.0, 184.4)
    del incomplete.figures["ff_cold"]
    chosen, verdicts = switches.choose_width([incomplete, point(6.0, 362.5)], rows)
    assert chosen.point.width == 6.0
    assert verdicts[0].failures == ("no figures at ff_cold",)


@pytest.mark.parametrize("value", [None, float("nan"), "0.2", True])
def test_missing_or_garbled_figure_refused(rows, value):
    damaged = point(3.0, 184.4)
    if value is None:
        del damaged.figures["tt"]["comp_db"]
    else:
        damaged.figures["tt"]["comp_db"] = value
    chosen, verdicts = switches.choose_width([damaged, point(6.0, 362.5)], rows)
    assert chosen.point.width == 6.0
    assert verdicts[0].failures == ("gmunit_comp: no comp_db at tt",)


@pytest.mark.parametrize("load", [0.0, -1.0, float("nan"), None])
def test_width_without_a_load_refused(rows, load):
    unloaded = switches.WidthPoint(3.0, load, point(3.0, 1.0).figures)
    chosen, verdicts = switches.choose_width([unloaded, point(6.0, 362.5)], rows)
    assert chosen.point.width == 6.0
    assert verdicts[0].failures[0].startswith("no LO line load")


def test_width_without_a_sizing_refused(rows):
    stopped = switches.WidthPoint(2.5, 154.7e-15, point(2.5, 1.0).figures, 95e-6, 0.75,
                                  refusal="no sizing: no IREF up to 95.0 uA")
    chosen, verdicts = switches.choose_width([stopped, point(6.0, 362.5)], rows)
    assert chosen.point.width == 6.0
    assert verdicts[0].failures == ("no sizing: no IREF up to 95.0 uA",)


def test_repeated_width_refused(rows):
    with pytest.raises(PostgainError, match="repeat"):
        switches.choose_width([point(3.0, 184.4), point(3.0, 183.0)], rows)


def test_no_width_or_no_row_refused(rows):
    with pytest.raises(PostgainError, match="no switch width"):
        switches.choose_width([], rows)
    with pytest.raises(PostgainError, match="no gmunit row"):
        switches.choose_width([point(3.0, 184.4)], [])


@pytest.mark.parametrize("headroom, floor, tightest", [(0.055, 0.06, "gmunit_bb_headroom"),
                                                        (0.06, 0.055, "gmunit_bb_floor")])
def test_tightest_row_in_either_order(rows, headroom, floor, tightest):
    verdict = switches.judge(point(3.0, 184.4, bb_headroom_v=("ss_hot", headroom), bb_floor_v=("tt", floor)),
                             rows)
    row, corner, margin, share = verdict.tightest
    assert row.name == tightest
    assert margin == pytest.approx(0.005, abs=1e-12)
    assert share == pytest.approx(0.1, rel=1e-9)


def test_row_margin_shares_by_hand(rows):
    by_name = {row.name: row for row in rows}
    # two-sided: of half the window; one-sided in dB: the power ratio; otherwise: of the limit
    assert switches.row_margin(by_name["gmunit_comp"], 0.4) == pytest.approx((0.1, 0.2))
    assert switches.row_margin(by_name["gmunit_noise"], -159.45) == pytest.approx((3.0, 10 ** 0.3 - 1))
    assert switches.row_margin(by_name["gmunit_gm"], 207.13) == pytest.approx((18.83, 0.1))


@pytest.mark.parametrize("text, message", [(None, "not found"), ("[[spec]\nname = 1\n", "not valid TOML")])
def test_missing_or_garbled_signoff_configuration_refused(tmp_path, text, message):
    path = tmp_path / "hrm6p.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PostgainError, match=message):
        switches.read_rows(path)


def test_garbled_signoff_case_refused():
    with pytest.raises(PostgainError, match="not valid TOML"):
        switches.read_rows(CASES / "signoff_gmunit_garbled.toml")


def changed_config(tmp_path, old, new):
    text = CONFIG.read_text()
    assert old in text
    path = tmp_path / "hrm6p.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('figure = "gmunit.comp_db"', 'figure = "gmunit.compression_db"', "does not print"),
    ('min = 188.3', 'min = "188.3"', "no number"),
    ('name = "gmunit_current"\nfigure = "gmunit.i_err_pct"\nmin = -10',
     'name = "gmunit_current"\nfigure = "gmunit.i_err_pct"\nmin = 10', "at or above max"),
    ('min = 188.3\n', 'min = 188.3\nat = {vdd = [1.0, 1.2]}\n', "sweeps"),
    ('min = 188.3\n', 'min = 188.3\ncorners = ["slow"]\n', "names corners"),
    ('min = 188.3\nunit = "uS"', 'unit = "uS"', "neither min nor max"),
    ('include = "signoff/hrm6p.limits.toml"', 'include = "signoff/nothing.toml"', "nothing.toml not found"),
])
def test_damaged_row_refused(tmp_path, monkeypatch, old, new, message):
    monkeypatch.chdir(REPO)
    with pytest.raises(PostgainError, match=message):
        switches.read_rows(changed_config(tmp_path, old, new))


def test_configuration_without_gmunit_rows_refused(tmp_path):
    path = tmp_path / "hrm6p.toml"
    path.write_text('[[spec]]\nname = "pregain_pair_ip"\nfigure = "pregain.pair_dev_ip_pct"\nmax = 0.5\n')
    with pytest.raises(PostgainError, match="no gmunit row"):
        switches.read_rows(path)


def test_row_limited_to_fewer_corners_judged_there_only(tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    path = changed_config(tmp_path, 'min = 188.3\n', 'min = 188.3\ncorners = ["ss_hot"]\n')
    rows, _ = switches.read_rows(path)
    assert rows[0].corners == ("ss_hot",)
    verdict = switches.judge(point(3.0, 184.4, gm_us=("tt", 100.0)), rows)
    assert verdict.failures == ()


@pytest.mark.parametrize("text, message", [("6,4,x", "not a list"), ("6,4,4", "repeat"),
                                           ("6,4,3.002", "off the 5 nm grid"), ("6,0.1", "outside")])
def test_bad_width_list_refused(text, message):
    with pytest.raises(PostgainError, match=message):
        switches.parse_widths(text)


def test_width_list_of_the_command(cli, tmp_path):
    status, _, err = cli("postgain", "--switch-widths", "6,x")
    assert status == 2 and "not a list of widths" in err
    status, _, err = cli("postgain", "--switch-widths", "--spec", str(tmp_path / "none.toml"))
    assert status == 2 and "none.toml not found" in err


def test_committed_width_repeats_its_sizing(committed, corners, tmp_path):
    section, design = committed
    width = section["switch_w_um"]
    assert postgain.DEFAULT_SIZES["switch_w_um"] == width
    result = switches.width_point(open_kit(), corners, tmp_path, width)
    assert result.refusal == ""
    assert (round(result.iref * 1e6, 1), result.vfs) == (section["iref_ua"], section["vfs_v"])
    written = postgain.section(result.sizing)
    assert {key: value for key, value in written.items() if key != "corners"} == \
        {key: value for key, value in section.items() if key != "corners"}
    for corner, figures in section["corners"].items():
        for name, value in figures.items():
            assert result.figures[corner][name] == pytest.approx(value, rel=1e-3, abs=1e-4), (corner, name)
    active, dummy = postgain.lo_load(open_kit(), section, design, corners["tt"], tmp_path)
    assert result.load == pytest.approx(24 * active, rel=1e-6, abs=0)
