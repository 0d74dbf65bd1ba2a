import json
import math

import pytest

from gomsizer.pregain import PAPER_PARALLEL, PregainError, cmim_square, pair_sigma, section, size, write_section
from conftest import CASES, REPO


def fc_for_length(kit, length, width=2e-6, c1=2e-12):
    """The cutoff whose unit comes out exactly this long."""
    unit = kit.rppd().resistance(width, length)
    return 1 / (2 * math.pi * 1.2 * unit * c1)


# DEFAULT FIGURES

def test_parallel_resistance_against_paper(kit):
    sizing = size(kit)
    assert sizing.parallel == pytest.approx(7957.7, abs=1.0)
    assert abs(sizing.parallel - PAPER_PARALLEL) / PAPER_PARALLEL < 1e-3
    assert round(sizing.parallel) == 7958


def test_divider_resistances(kit):
    sizing = size(kit)
    assert f"{sizing.unit_target:.3g}" == "6.63e+03"
    assert f"{3 * sizing.unit_target:.4g}" == "1.989e+04"
    assert f"{2 * sizing.unit_target:.4g}" == "1.326e+04"
    r1, r2 = 3 * sizing.unit_target, 2 * sizing.unit_target
    assert r1 * r2 / (r1 + r2) == pytest.approx(sizing.parallel)
    assert r2 / (r1 + r2) == pytest.approx(2 / 5)


def test_unit_drawn_on_grid(kit):
    sizing = size(kit)
    assert sizing.unit_w_nm == 2000
    assert sizing.unit_l_nm % 5 == 0
    assert abs(sizing.unit_error) < 0.5 * 260 * 5e-9 / 2.012e-6 + 1e-9  # half a grid step of length
    assert sizing.cap_side_nm % 5 == 0
    assert sizing.cap == pytest.approx(kit.cmim().capacitance(35.83e-6, 35.83e-6), rel=1e-9, abs=0)
    assert 1.9e-12 < sizing.cap < 2e-12


def test_report_printed(cli):
    status, out, _ = cli("pregain")
    assert status == 0
    for text in ("7957.7 ohm", "7960.0 ohm", "difference -2.3 ohm", "6631.5 ohm",
                 "19.89 kohm", "13.26 kohm", "l   51.045 um", "dummy", "IP25.3"):
        assert text in out


def test_si_suffixes_accepted(cli):
    status, out, _ = cli("pregain", "--fc", "10M", "--c1", "2p", "--width", "2u")
    assert status == 0
    assert "7957.7 ohm" in out


# LIMITS

@pytest.mark.parametrize("fc", ["0", "-10M"])
def test_fc_not_positive_refused(cli, fc):
    status, _, err = cli("pregain", f"--fc={fc}")
    assert status == 2
    assert "positive frequency" in err


def test_fc_at_minimum_length_accepted(kit, cli):
    fc = fc_for_length(kit, 0.5e-6)
    sizing = size(kit, fc=fc)
    assert sizing.unit_l_nm == 500
    status, _, _ = cli("pregain", "--fc", repr(fc))
    assert status == 0


def test_fc_just_past_minimum_length_refused(kit, cli):
    fc = fc_for_length(kit, 0.495e-6)
    with pytest.raises(PregainError, match="below the kit minimum 0.5 um"):
        size(kit, fc=fc)
    status, _, err = cli("pregain", "--fc", repr(fc))
    assert status == 2
    assert "length 0.495 um is below the kit minimum" in err


def test_fc_at_maximum_length_accepted(kit):
    assert size(kit, fc=fc_for_length(kit, 1e-3)).unit_l_nm == 1_000_000


def test_fc_just_past_maximum_length_refused(kit):
    with pytest.raises(PregainError, match="above the kit maximum"):
        size(kit, fc=fc_for_length(kit, 1.000005e-3))


def test_c1_at_maximum_accepted(kit, cli):
    sizing = size(kit, c1=8e-12)
    assert sizing.cap <= 8e-12 * (1 + 1e-9)
    status, _, _ = cli("pregain", "--c1", "8p")
    assert status == 0


def test_c1_just_past_maximum_refused(cli):
    status, _, err = cli("pregain", "--c1", "8.001p")
    assert status == 2
    assert "outside the cmim range" in err


def test_c1_just_under_minimum_refused(kit):
    with pytest.raises(PregainError, match="outside the cmim range"):
        size(kit, c1=0.999e-15)


def test_cmim_at_minimum_side_accepted(kit):
    cmim = kit.cmim()
    load = cmim.capacitance(1.14e-6, 1.14e-6)
    assert cmim_square(cmim, kit.limits(), load)[0] == 1140


def test_cmim_just_past_minimum_side_refused(kit):
    cmim = kit.cmim()
    load = cmim.capacitance(1.135e-6, 1.135e-6)
    with pytest.raises(PregainError, match="side of 1.135 um"):
        cmim_square(cmim, kit.limits(), load)


def test_cmim_at_maximum_steps_down(kit):
    side_nm, cap = cmim_square(kit.cmim(), kit.limits(), 8e-12)
    assert cap <= 8e-12 * (1 + 1e-9)
    assert kit.cmim().capacitance((side_nm + 5) * 1e-9, (side_nm + 5) * 1e-9) > 8e-12


def test_width_at_minimum_accepted(cli):
    status, out, _ = cli("pregain", "--width", "0.5u")
    assert status == 0
    assert "w    0.500 um" in out


def test_width_just_past_minimum_refused(cli):
    status, _, err = cli("pregain", "--width", "0.495u")
    assert status == 2
    assert "below the kit minimum" in err


def test_width_at_maximum_passes_the_width_limit(kit):
    # A 1 mm wide unit carries tens of pF of body capacitance, so sizing stops later, at the cutoff.
    with pytest.raises(PregainError, match="dwarf"):
        size(kit, fc=300e6, width=1e-3)


def test_width_just_past_maximum_refused(kit):
    with pytest.raises(PregainError, match="above the kit maximum"):
        size(kit, fc=300e6, width=1.000005e-3)


@pytest.mark.parametrize("option, value", [
    ("--fc", "10X"), ("--fc", "ten"), ("--c1", "2pp"), ("--width", ""), ("--fc", "nan"), ("--c1", "inf"),
])
def test_garbled_number_refused(cli, option, value):
    status, _, err = cli("pregain", option, value)
    assert status == 2
    assert "is not a number" in err


def test_prefix_case_matters(kit, cli):
    status, out, _ = cli("pregain", "--fc", "10000k")
    assert status == 0 and "7957.7 ohm" in out
    status, _, err = cli("pregain", "--fc", "10m")  # millihertz: the unit would be kilometres long
    assert status == 2
    assert "above the kit maximum" in err


# SIZING FILE

def test_write_creates_file(tmp_path, cli):
    target = tmp_path / "sizing" / "hrm6p.json"
    status, _, _ = cli("pregain", "--write", str(target))
    assert status == 0
    document = json.loads(target.read_text())
    pregain = document["pregain"]
    assert pregain["unit_w_um"] == 2.0
    assert pregain["unit_l_um"] == 51.045
    assert pregain["cap_w_um"] == pregain["cap_l_um"] == 35.83
    assert pregain["dummies_per_end"] == 2
    assert len(pregain["pattern"]) == 44
    assert pregain["dividers"]["QN35"] == {
        "input": "BBQN", "output": "AQN35", "common": "CMQ", "r1_units": 2, "r2_units": 3}


def test_write_keeps_other_sections(tmp_path, cli):
    target = tmp_path / "hrm6p.json"
    target.write_text((CASES / "sizing_no_pregain.json").read_text())
    status, _, _ = cli("pregain", "--write", str(target))
    assert status == 0
    document = json.loads(target.read_text())
    assert document["optimiser"] == {"trials": 10}
    assert "pregain" in document


def test_write_refuses_garbled_file(tmp_path, cli):
    target = tmp_path / "hrm6p.json"
    garbled = (CASES / "sizing_truncated.json").read_text()
    target.write_text(garbled)
    status, _, err = cli("pregain", "--write", str(target))
    assert status == 2
    assert "not valid JSON" in err
    assert target.read_text() == garbled


def test_committed_sizing_matches_defaults(kit):
    committed = json.loads((REPO / "sizing" / "hrm6p.json").read_text())
    assert committed["pregain"] == json.loads(json.dumps(section(size(kit))))


# MISMATCH

def test_unit_mismatch_against_hand_calculation(kit):
    # 1.5 %um / sqrt(2.012 um x 51.045 um), 0.01 um^1.5 / sqrt(51.045 um) on 2.012 um,
    # 0.01 um^1.5 / sqrt(2.012 um) on 51.045 um, scaled by the body's share of the unit
    sheet = 1.5e-2 / math.sqrt(2.012 * 51.045)
    narrow = 0.01 / math.sqrt(51.045) / 2.012
    short = 0.01 / math.sqrt(2.012) / 51.045
    body = 260 * 51.045 / 2.012
    expected = math.sqrt(sheet ** 2 + narrow ** 2 + short ** 2) * body / (body + 35)
    assert kit.rppd().mismatch(2e-6, 51.045e-6) == pytest.approx(expected, rel=1e-6, abs=0)
    assert expected == pytest.approx(1.633e-3, rel=1e-3, abs=0)


def test_pair_sigma_against_hand_calculation():
    # a(2/5) moves by 0.6 (e2 - e1) and a(3/5) by 0.4 (e2 - e1), each mean over 2 and 3 units
    expected = math.sqrt(0.36 * (1 / 3 + 1 / 2) + 0.16 * (1 / 2 + 1 / 3))
    assert pair_sigma(1.0) == pytest.approx(expected, rel=1e-12, abs=0)
    assert pair_sigma(0.01) == pytest.approx(0.006583, rel=1e-3, abs=0)


def test_wider_unit_matches_better(kit):
    assert size(kit, width=4e-6).unit_sigma < size(kit, width=2e-6).unit_sigma
