import shutil

import pytest

from gomsizer.kit import MODEL_DIR, TECH_JSON, KitError, open_kit, parse_number, snap_nm
from conftest import CASES

KIT_CASES = CASES / "kit"


# KIT VALUES

def test_rppd_corners_read_from_kit(kit):
    assert kit.rppd().sheet == 260.0
    assert kit.rppd("res_wcs").sheet == 286.0
    assert kit.rppd("res_bcs").sheet == 234.0
    unit = kit.rppd()
    assert unit.width_offset == pytest.approx(0.006e-6, rel=1e-6, abs=0)
    assert unit.model_width_offset == pytest.approx(0.006e-6, rel=1e-6, abs=0)
    assert unit.head == pytest.approx(35e-6, rel=1e-6, abs=0)


def test_rppd_formula_matches_ngspice_reference(kit):
    # 6496.25 ohm from an ngspice .op at tt for w=2u l=50u
    assert kit.rppd().resistance(2e-6, 50e-6) == pytest.approx(6496.25, abs=0.05)


def test_rppd_length_inverts_resistance(kit):
    unit = kit.rppd()
    assert unit.resistance(2e-6, unit.length(6631.5, 2e-6)) == pytest.approx(6631.5)


def test_cmim_read_from_kit(kit):
    cmim = kit.cmim()
    assert cmim.area == pytest.approx(1.5e-15, rel=1e-6, abs=0)
    assert cmim.perimeter == pytest.approx(40e-18, rel=1e-6, abs=0)
    assert kit.cmim("cap_wcs").area == pytest.approx(1.1 * 1.5e-15, rel=1e-6, abs=0)
    side = cmim.square_side(2e-12)
    assert cmim.capacitance(side, side) == pytest.approx(2e-12, rel=1e-6, abs=0)


def test_limits_read_from_kit(kit):
    limits = kit.limits()
    assert limits.rppd_min_w == pytest.approx(0.5e-6, rel=1e-6, abs=0)
    assert limits.rppd_min_l == pytest.approx(0.5e-6, rel=1e-6, abs=0)
    assert limits.cmim_min_c == pytest.approx(1e-15, rel=1e-6, abs=0)
    assert limits.cmim_max_c == pytest.approx(8e-12, rel=1e-6, abs=0)


def test_spice_numbers():
    assert parse_number("0.50u") == pytest.approx(0.5e-6, rel=1e-6, abs=0)
    assert parse_number("8p") == pytest.approx(8e-12, rel=1e-6, abs=0)
    assert parse_number("1m") == pytest.approx(1e-3, rel=1e-6, abs=0)
    assert parse_number("10meg") == pytest.approx(10e6)
    assert parse_number("1.5E-15") == pytest.approx(1.5e-15, rel=1e-6, abs=0)
    assert parse_number("0.5x") is None
    assert parse_number("") is None


def test_snap_to_grid():
    assert snap_nm(51.0473e-6) == 51045
    assert snap_nm(51.0476e-6) == 51050
    assert snap_nm(2e-6) == 2000


# KIT SELECTION

def test_wrong_kit_name_refused():
    with pytest.raises(KitError, match="nokit"):
        open_kit("nokit")


def test_kit_name_not_taken_from_environment(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    assert open_kit().root.name == "ihp-sg13g2"


def test_missing_pdk_root_refused(monkeypatch, cli):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        open_kit()
    status, _, err = cli("pregain")
    assert status == 2
    assert "PDK_ROOT is not set" in err


def test_pdk_root_without_kit_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="kit folder missing"):
        open_kit()


# DAMAGED KIT FILES

@pytest.mark.parametrize("case, target, reader, message", [
    ("cornerRES_garbled.lib", MODEL_DIR / "cornerRES.lib", "rppd", "cannot read the value '26O.0'"),
    ("cornerRES_no_rppd.lib", MODEL_DIR / "cornerRES.lib", "rppd", "no parameter rsh_rppd"),
    ("resistors_mod_no_rzspec.lib", MODEL_DIR / "resistors_mod.lib", "rppd", "no rzspec"),
    ("resistors_mod_no_cax.lib", MODEL_DIR / "resistors_mod.lib", "rppd", "no cax"),
    ("resistors_mod_no_smm_rsh.lib", MODEL_DIR / "resistors_mod.lib", "rppd", "no parameter smm_rsh"),
    ("resistors_mod_weff.lib", MODEL_DIR / "resistors_mod.lib", "rppd", "expected w\\+OFFSET"),
    ("resistors_mod_no_ends.lib", MODEL_DIR / "resistors_mod.lib", "rppd", "has no .ends"),
    ("capacitors_mod_no_cjsw.lib", MODEL_DIR / "capacitors_mod.lib", "cmim", "no parameter cjsw"),
    ("sg13g2_tech_garbled.json", TECH_JSON, "limits", "cannot read rppd_minW"),
    ("sg13g2_tech_no_maxc.json", TECH_JSON, "limits", "no parameter cmim_maxC"),
])
def test_damaged_kit_file_fails(kit_copy, case, target, reader, message):
    shutil.copy(KIT_CASES / case, kit_copy.root / target)
    with pytest.raises(KitError, match=message):
        getattr(kit_copy, reader)()


def test_undamaged_copy_reads(kit_copy):
    assert kit_copy.rppd().sheet == 260.0
    assert kit_copy.rppd().end_capacitance(2e-6, 51.01e-6) == pytest.approx(6.01505e-15, rel=1e-5, abs=0)
    assert kit_copy.cmim().area == pytest.approx(1.5e-15, rel=1e-6, abs=0)
    assert kit_copy.limits().cmim_max_c == pytest.approx(8e-12, rel=1e-6, abs=0)


def test_unknown_corner_fails(kit):
    with pytest.raises(KitError, match="no '.lib res_nocorner'"):
        kit.rppd("res_nocorner")


@pytest.mark.parametrize("name, reader", [
    ("cornerRES.lib", "rppd"), ("resistors_mod.lib", "rppd"),
    ("cornerCAP.lib", "cmim"), ("capacitors_mod.lib", "cmim"),
])
def test_missing_kit_file_fails(kit_copy, name, reader):
    (kit_copy.root / MODEL_DIR / name).unlink()
    with pytest.raises(KitError, match=f"cannot read .*{name}"):
        getattr(kit_copy, reader)()


def test_missing_tech_file_fails(kit_copy):
    (kit_copy.root / TECH_JSON).unlink()
    with pytest.raises(KitError, match="sg13g2_tech.json"):
        kit_copy.limits()
