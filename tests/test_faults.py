import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_faults_present():
    assert [path.name for path in FAULTS] == ["corrector_l_to_s.patch", "rppd_unit_long.patch"]


@pytest.mark.parametrize("fault", FAULTS, ids=lambda path: path.stem)
def test_fault_says_it_is_deliberate(fault):
    assert fault.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("fault", FAULTS, ids=lambda path: path.stem)
def test_fault_applies_to_a_copy(fault, tmp_path):
    for folder in ("cells", "layout"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(fault)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    if fault.stem == "rppd_unit_long":
        assert "XR_IP25_1 BBIP IP25_N1 VSS rppd w=2u l=56.15u" in (tmp_path / "cells/pregain.spice").read_text()
    else:
        last = (tmp_path / "cells/pc8last.spice").read_text()
        assert "XA3N Y0 Y3 VSS VSS sg13_lv_nmos w=1u" in last
        assert "XA2N Y7 Y2 VSS VSS sg13_lv_nmos w=3u" in last
        assert "w=1u" not in (tmp_path / "cells/pc8.spice").read_text().split("XA3N")[1].splitlines()[0]
        assert 'if cell == "pc8last" and name == "A3"' in (tmp_path / "layout/pc8.py").read_text()


def test_the_swapped_inverter_takes_the_s_type_size():
    last = json.loads((ROOT / "sizing/hrm6p.json").read_text())["logen"]["pc8last"]
    assert last["unit_w_um"] == 1.0 and last["unit_w_um"] * last["ratio"] == 3.0


def test_long_unit_is_ten_percent_long():
    length = json.loads((ROOT / "sizing/hrm6p.json").read_text())["pregain"]["unit_l_um"]
    assert 56.15 == pytest.approx(1.1 * length, abs=0.005)
