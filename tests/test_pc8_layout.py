import importlib.util

import pytest

from gomsizer import logen
from gomsizer.netlist import render_pc8
from conftest import REPO

PORTS = [f"X{k}" for k in range(8)] + [f"Y{k}" for k in range(8)] + ["VDD", "VSS"]


def load_script():
    spec = importlib.util.spec_from_file_location("pc8_layout", REPO / "layout" / "pc8.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pc8 = load_script()


@pytest.fixture
def stage(tmp_path):
    path = tmp_path / "pc8.spice"
    path.write_text(render_pc8({"unit_w_um": 1.0, "ratio": 3.0, "length_um": 0.16}, "pc8"))
    return path


def damaged(stage, old, new):
    text = stage.read_text()
    assert old in text
    stage.write_text(text.replace(old, new, 1))
    return stage


# NETLIST READER

def test_reads_every_inverter(stage):
    ports, inverters = pc8.read_stage(stage, "pc8")
    assert ports == PORTS
    assert inverters == {inverter.name: (inverter.input, inverter.output) for inverter in logen.stage_inverters()}


def test_committed_netlist_reads():
    ports, inverters = pc8.read_stage(REPO / "cells" / "pc8.spice", "pc8")
    assert ports == PORTS
    assert len(inverters) == 32


def test_columns_hold_the_drivers_of_one_phase(stage):
    outputs, columns = pc8.plan_columns(*pc8.read_stage(stage, "pc8"))
    assert outputs == [f"Y{k}" for k in range(8)]
    for k, members in enumerate(columns):
        assert members == [f"C{k}", f"A{(k + 3) % 8}", f"BL{(k + 4) % 8}", f"BS{(k + 5) % 8}"]


def test_types_agree_with_the_schematic():
    for inverter in logen.stage_inverters():
        assert pc8.inverter_type(inverter.name) == inverter.type, inverter.name


@pytest.mark.parametrize("old, new, message", [
    ("XA3P Y0 Y3 VDD VDD", "XA3P Y0 Y2 VDD VDD", "two halves of inverter A3 differ"),
    ("XC5N Y5 X1 VSS VSS", "XC5N Y5 X1 VDD VSS", "XC5N is not an inverter half"),
    ("XBS2P Y5 Y2 VDD VDD sg13_lv_pmos", "XBS2P Y5 Y2 VDD VDD sg13_lv_nmos", "XBS2P is not an inverter half"),
    (".ends pc8", "", "no complete .subckt pc8"),
])
def test_damaged_netlist_is_refused(stage, old, new, message):
    with pytest.raises(pc8.StageError, match=message):
        pc8.read_stage(damaged(stage, old, new), "pc8")


def test_missing_half_is_refused(stage):
    lines = [line for line in stage.read_text().splitlines() if not line.startswith("XBL6N ")]
    stage.write_text("\n".join(lines) + "\n")
    with pytest.raises(pc8.StageError, match="inverter BL6 lacks its NMOS or PMOS"):
        pc8.read_stage(stage, "pc8")


def test_input_port_on_two_gates_is_refused(stage):
    damaged(stage, "XC5N Y5 X1 VSS VSS", "XC5N Y5 X2 VSS VSS")
    damaged(stage, "XC5P Y5 X1 VDD VDD", "XC5P Y5 X2 VDD VDD")
    with pytest.raises(pc8.StageError, match="input port X2 feeds more than one gate"):
        pc8.plan_columns(*pc8.read_stage(stage, "pc8"))


def test_phase_without_its_injection_is_refused(stage):
    damaged(stage, "XC5N Y5 X1 VSS VSS", "XC5N Y6 X1 VSS VSS")
    damaged(stage, "XC5P Y5 X1 VDD VDD", "XC5P Y6 X1 VDD VDD")
    with pytest.raises(pc8.StageError, match="exactly one driver of each set"):
        pc8.plan_columns(*pc8.read_stage(stage, "pc8"))
