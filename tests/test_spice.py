import json

import pytest

from gomsizer.pregain import render_pregain, section, size
from gomsizer.spice import SpiceError, batch, check_solver, error_lines, printed, run, spiceinit_text

UNIT_DECK = """\
rppd unit at the sized w and l
.lib cornerRES.lib {corner}
.temp 27
VTEST a 0 1
XR a 0 0 rppd w={w}u l={l}u
.op
.end
"""


# SECOND METHOD

def test_unit_resistance_against_ngspice(kit, tmp_path):
    sizing = size(kit)
    deck = UNIT_DECK.format(corner=sizing.resistor_corner, w=sizing.unit_w_nm / 1000, l=sizing.unit_l_nm / 1000)
    result = run(deck, kit, tmp_path, name="unit")
    simulated = -1 / result.operating_point("i(vtest)")
    print(f"\nrppd w={sizing.unit_w_nm / 1000} um l={sizing.unit_l_nm / 1000} um: "
          f"computed {sizing.unit:.3f} ohm, ngspice {simulated:.3f} ohm, "
          f"difference {(simulated - sizing.unit) / sizing.unit * 100:+.5f} %")
    assert simulated == pytest.approx(sizing.unit, rel=5e-3)


@pytest.mark.parametrize("corner", ["res_wcs", "res_bcs"])
def test_unit_resistance_at_corners(kit, tmp_path, corner):
    deck = UNIT_DECK.format(corner=corner, w=2, l=51.045)
    simulated = -1 / run(deck, kit, tmp_path, name=corner).operating_point("i(vtest)")
    computed = kit.rppd(corner).resistance(2e-6, 51.045e-6)
    print(f"\n{corner}: computed {computed:.3f} ohm, ngspice {simulated:.3f} ohm")
    assert simulated == pytest.approx(computed, rel=5e-3)


def test_pregain_cell_divides(kit, tmp_path):
    sizing_file = tmp_path / "hrm6p.json"
    sizing_file.write_text(json.dumps({"pregain": section(size(kit))}))
    cell = tmp_path / "pregain.spice"
    cell.write_text(render_pregain(sizing_file))
    drive = {"BBIP": 1.0, "BBIN": 0.5, "BBQP": 0.8, "BBQN": 0.2, "CMI": 0.3, "CMQ": 0.6}
    sources = "\n".join(f"V{net} {net} 0 {volts}" for net, volts in drive.items())
    deck = f"""pregain divider ratios
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {cell}
{sources}
XPREGAIN BBIP BBIN BBQP BBQN AIP25 AIP35 AIN25 AIN35 AQP25 AQP35 AQN25 AQN35 CMI CMQ 0 pregain
.op
.end
"""
    result = run(deck, kit, tmp_path, name="pregain")
    for phase, common in (("IP", "CMI"), ("IN", "CMI"), ("QP", "CMQ"), ("QN", "CMQ")):
        source = drive["BB" + phase]
        for divider, gain in (("25", 2 / 5), ("35", 3 / 5)):
            expected = drive[common] + gain * (source - drive[common])
            simulated = result.operating_point(f"v(a{phase.lower()}{divider})")
            assert simulated == pytest.approx(expected, abs=1e-6), f"A{phase}{divider}"


# RUNNER FAILURES

def test_error_in_deck_fails(kit, tmp_path):
    deck = UNIT_DECK.replace("rppd w", "rppdx w").format(corner="res_typ", w=2, l=50)
    with pytest.raises(SpiceError, match="unknown subckt"):
        run(deck, kit, tmp_path, name="bad")


def test_missing_corner_fails(kit, tmp_path):
    deck = UNIT_DECK.format(corner="res_nocorner", w=2, l=50)
    with pytest.raises(SpiceError, match="res_nocorner"):
        run(deck, kit, tmp_path, name="bad")


def test_timeout_fails(kit, tmp_path):
    deck = """slow transient
VIN a 0 SIN(0 1 1G)
R1 a b 1k
C1 b 0 1p
.options klu
.tran 1f 1m
.end
"""
    with pytest.raises(SpiceError, match="timed out"):
        run(deck, kit, tmp_path, name="slow", timeout=2)


def test_missing_ngspice_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice not found"):
        run(UNIT_DECK.format(corner="res_typ", w=2, l=50), kit, tmp_path, name="unit")


def test_missing_pdk_root_fails(kit, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        run(UNIT_DECK.format(corner="res_typ", w=2, l=50), kit, tmp_path, name="unit")


def test_one_folder_per_run(kit, tmp_path):
    deck = UNIT_DECK.format(corner="res_typ", w=2, l=50)
    first = run(deck, kit, tmp_path, name="unit")
    second = run(deck, kit, tmp_path, name="unit")
    assert first.folder != second.folder
    for result in (first, second):
        text = (result.folder / ".spiceinit").read_text()
        assert text.startswith(kit.spiceinit.read_text()) and text.endswith("set num_threads=1\n")
        assert -1 / result.operating_point("i(vtest)") == pytest.approx(6496.25, abs=0.05)


def test_operating_point_without_raw_fails(kit, tmp_path):
    deck = UNIT_DECK.format(corner="res_typ", w=2, l=50)
    result = run(deck, kit, tmp_path, name="unit")
    result.raw.unlink()
    with pytest.raises(SpiceError, match="no raw file"):
        result.operating_point("i(vtest)")


def test_error_line_with_status_zero_fails(kit, tmp_path):
    # ngspice exits 0 after this bad control line, so only the log shows the failure
    deck = """control error
R1 a 0 1k
V1 a 0 1
.control
op
let y = nofunction(v(a))
.endc
.end
"""
    with pytest.raises(SpiceError, match="reported errors"):
        run(deck, kit, tmp_path, name="control")


def test_kit_set_for_ngspice_whatever_the_shell_says(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    deck = UNIT_DECK.format(corner="res_typ", w=2, l=50)
    assert -1 / run(deck, kit, tmp_path, name="unit").operating_point("i(vtest)") == pytest.approx(6496.25, abs=0.05)


def test_missing_trace_fails(kit, tmp_path):
    result = run(UNIT_DECK.format(corner="res_typ", w=2, l=50), kit, tmp_path, name="unit")
    with pytest.raises(SpiceError, match="no trace v\\(nowhere\\)"):
        result.operating_point("v(nowhere)")


# SOLVER AND LOG

RC_TRANSIENT = """rc transient
V1 in 0 pulse(0 1 0 10p 10p 0.49n 1n)
R1 in out 1k
C1 out 0 0.1p
{options}
.tran 1p 4n
.control
{control}
.endc
.end
"""


def test_a_transient_without_klu_is_refused(kit, tmp_path):
    deck = RC_TRANSIENT.format(options=".options method=gear", control="run")
    with pytest.raises(SpiceError, match="without the KLU option"):
        run(deck, kit, tmp_path, name="sparse")
    with pytest.raises(SpiceError, match="without the KLU option"):
        check_solver("title\nR1 a 0 1\n.control\ntran 1p 1n\n.endc\n")
    check_solver("title\nR1 a 0 1\n.options klu\n.control\ntran 1p 1n\n.endc\n")
    check_solver("title\nR1 a 0 1\n.control\nop\n.endc\n")


def test_a_stop_breakpoint_is_no_error_but_an_interrupt_is():
    paused = "1 : condition met: stop  when time > 1e-09\ndoAnalyses: pause requested\n\nrun simulation interrupted\n"
    assert error_lines(paused) == []
    assert error_lines("doAnalyses: something else\nsimulation interrupted\n") == ["simulation interrupted"]
    assert error_lines("Error: no such vector\n") == ["Error: no such vector"]


def test_a_run_halted_period_by_period_gives_the_straight_run(kit, tmp_path):
    control = "\n".join(["let p = 0", "while p < 3", "  let p = p + 1", "  let tend = p * 1n", "  delete all",
                         "  stop when time > $&tend", "  if p = 1", "    run", "  else", "    resume", "  end", "end",
                         "meas tran vavg avg v(out) from=0 to=3n", "rusage all"])
    folders = []
    for name, text in (("halted", control), ("straight", "run\nmeas tran vavg avg v(out) from=0 to=3n")):
        folder = tmp_path / name
        folder.mkdir()
        (folder / ".spiceinit").write_text(spiceinit_text(kit))
        (folder / "rc.sp").write_text(RC_TRANSIENT.format(options=".options method=gear klu", control=text))
        folders.append(batch(folder / "rc.sp", timeout=60))
    (halted, cpu), (straight, _) = folders
    assert cpu >= 0
    assert halted.count("simulation interrupted") == 3
    assert printed(halted, "vavg") == pytest.approx(printed(straight, "vavg"), rel=1e-4)


def test_a_printed_figure_is_read_and_a_missing_one_fails():
    assert printed("power_uw = 12.5\nx = 1\npower_uw = 1.25e3\n", "power_uw") == 1250.0
    with pytest.raises(SpiceError, match="printed no power_uw"):
        printed("power = 12\npower_uw = high\n", "power_uw")


def test_batch_fails_on_an_error_line(kit, tmp_path):
    (tmp_path / ".spiceinit").write_text(spiceinit_text(kit))
    (tmp_path / "bad.sp").write_text(RC_TRANSIENT.format(options=".options klu", control="run\nlet y = nofunction(v(out))"))
    with pytest.raises(SpiceError, match="ngspice failed"):
        batch(tmp_path / "bad.sp", timeout=60)
    (tmp_path / "sparse.sp").write_text(RC_TRANSIENT.format(options="", control="run"))
    with pytest.raises(SpiceError, match="without the KLU option"):
        batch(tmp_path / "sparse.sp", timeout=60)
