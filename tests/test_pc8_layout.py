import importlib.util
import json
import re

import klayout.db as db
import pytest

from gomsizer.lo import structure
from gomsizer.lo.cells import render_pc8
from conftest import REPO, build_layout

PORTS = [f"X{k}" for k in range(8)] + [f"Y{k}" for k in range(8)] + ["BAND0", "BAND1", "VDD", "VSS"]
BUILDER = REPO / "layout" / "pc8.py"
SIZING = REPO / "sizing" / "hrm6p.json"
BANK_STAGE = {"unit_w_um": 1.0, "ratio": 3.0, "length_um": 0.16, "band_cap_ff": 17.0, "band_switch_w_um": 2.0}
LAYERS = {"MIM": (36, 0), "Metal1.pin": (8, 2), "Metal1.text": (8, 25)}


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


@pytest.fixture
def banked(tmp_path):
    path = tmp_path / "pc8.spice"
    path.write_text(render_pc8(BANK_STAGE, "pc8"))
    return path


def netlist_sizes(text, pattern):
    """w and l in um of every instance whose line matches pattern, from the netlist text itself."""
    sizes = {}
    for line in text.splitlines():
        if re.match(pattern, line):
            w, l = (float(re.search(rf"\b{key}=([0-9.]+)u", line).group(1)) for key in "wl")
            sizes[line.split()[0][1:]] = (w, l)
    return sizes


def damaged(stage, old, new):
    text = stage.read_text()
    assert old in text
    stage.write_text(text.replace(old, new, 1))
    return stage


# NETLIST READER

def test_reads_every_inverter(stage):
    ports, inverters, bank = pc8.read_stage(stage, "pc8")
    assert ports == PORTS
    assert inverters == {inverter.name: (inverter.input, inverter.output) for inverter in structure.stage_inverters()}
    assert bank == []


@pytest.mark.parametrize("cell", ["pc8", "pc8last"])
def test_committed_netlist_reads(cell):
    ports, inverters, bank = pc8.read_stage(REPO / "cells" / f"{cell}.spice", cell)
    assert ports == PORTS
    assert len(inverters) == 32
    assert len(bank) == 16


def test_columns_hold_the_drivers_of_one_phase(stage):
    outputs, columns = pc8.plan_columns(*pc8.read_stage(stage, "pc8")[:2])
    assert outputs == [f"Y{k}" for k in range(8)]
    for k, members in enumerate(columns):
        assert members == [f"C{k}", f"A{(k + 3) % 8}", f"BL{(k + 4) % 8}", f"BS{(k + 5) % 8}"]


def test_types_agree_with_the_schematic():
    for inverter in structure.stage_inverters():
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
        pc8.plan_columns(*pc8.read_stage(stage, "pc8")[:2])


def test_phase_without_its_injection_is_refused(stage):
    damaged(stage, "XC5N Y5 X1 VSS VSS", "XC5N Y6 X1 VSS VSS")
    damaged(stage, "XC5P Y5 X1 VDD VDD", "XC5P Y6 X1 VDD VDD")
    with pytest.raises(pc8.StageError, match="exactly one driver of each set"):
        pc8.plan_columns(*pc8.read_stage(stage, "pc8")[:2])


# BAND BANK

def test_bank_is_read_with_its_sizes(banked):
    text = banked.read_text()
    caps = netlist_sizes(text, r"XK\d+B\d+ ")
    switches = netlist_sizes(text, r"XW\d+B\d+N ")
    ports, inverters, bank = pc8.read_stage(banked, "pc8")
    assert ports == PORTS and len(inverters) == 32
    assert len(bank) == 16
    for entry in bank:
        k, b = re.fullmatch(r"K(\d)B(\d)", entry["cap"]).groups()
        assert entry["node"] == f"Y{k}" and entry["plate"] == f"K{k}B{b}" and entry["gate"] == f"BAND{b}"
        assert entry["switch"] == f"W{k}B{b}N"
        assert entry["size"] == caps[entry["cap"]]
        assert entry["switch_size"] == switches[entry["switch"]]


def test_bank_plan_has_one_capacitor_of_each_bit_on_every_node(banked):
    ports, inverters, bank = pc8.read_stage(banked, "pc8")
    outputs, _ = pc8.plan_columns(ports, inverters)
    bits = pc8.plan_bank(ports, outputs, bank)
    assert [bit["gate"] for bit in bits] == ["BAND0", "BAND1"]
    for bit in bits:
        assert sorted(bit["nodes"]) == sorted(outputs)
    # bit 1 doubles the capacitance and the switch of bit 0
    area = [bit["size"][0] * bit["size"][1] for bit in bits]
    assert area[1] == pytest.approx(2 * area[0], rel=0.01)
    assert bits[1]["switch_size"][0] == pytest.approx(2 * bits[0]["switch_size"][0])


@pytest.mark.parametrize("old, new, message", [
    ("XW3B0N K3B0 BAND0 VSS VSS", "XW3B0N K3B0 BAND0 VDD VSS", "XW3B0N is not a band switch"),
    ("XW3B1N K3B1 BAND1 VSS VSS", "XW3B1N VSS BAND1 K3B1 VSS", "XW3B1N is not a band switch"),
    ("XW5B0N K5B0 BAND0 VSS VSS sg13_lv_nmos", "XW5B0N K5B0 BAND0 VSS VSS sg13_lv_pmos", "XW5B0N is not a band switch"),
    ("XW2B1N K2B1 BAND1 VSS VSS", "XW2B1N K2B1 X3 VSS VSS", "XW2B1N has its gate on X3, a net of the inverters"),
    ("XK5B1 Y5 K5B1", "XK5B1 VSS K5B1", "XK5B1 has its top plate on VSS, which is no ring node"),
    ("XK2B0 Y2 K2B0", "XK2B0 K2B0 Y2", "XK2B0 has its far plate on the port Y2"),
    ("XK1B0 Y1 K1B0 cap_cmim", "XK1B0 Y1 K1B0 VSS cap_cmim", "XK1B0 is not a band capacitor"),
])
def test_damaged_bank_is_refused(banked, old, new, message):
    with pytest.raises(pc8.StageError, match=message):
        pc8.read_stage(damaged(banked, old, new), "pc8")


def test_capacitor_without_its_switch_is_refused(banked):
    lines = [line for line in banked.read_text().splitlines() if not line.startswith("XW4B1N ")]
    banked.write_text("\n".join(lines) + "\n")
    with pytest.raises(pc8.StageError, match="XK4B1 has no switch on its plate K4B1"):
        pc8.read_stage(banked, "pc8")


def test_node_without_a_bit_is_refused(banked):
    lines = [line for line in banked.read_text().splitlines() if not line.startswith(("XK6B1 ", "XW6B1N "))]
    banked.write_text("\n".join(lines) + "\n")
    ports, inverters, bank = pc8.read_stage(banked, "pc8")
    outputs, _ = pc8.plan_columns(ports, inverters)
    with pytest.raises(pc8.StageError, match="ring node Y6 has no capacitor switched by BAND1"):
        pc8.plan_bank(ports, outputs, bank)


def test_unlike_nodes_are_refused(banked):
    text = banked.read_text()
    side = netlist_sizes(text, r"XK4B0 ")["K4B0"][0]
    damaged(banked, f"XK4B0 Y4 K4B0 cap_cmim w={side:g}u", f"XK4B0 Y4 K4B0 cap_cmim w={side + 0.5:g}u")
    ports, inverters, bank = pc8.read_stage(banked, "pc8")
    outputs, _ = pc8.plan_columns(ports, inverters)
    with pytest.raises(pc8.StageError, match="capacitors or switches of BAND0 differ"):
        pc8.plan_bank(ports, outputs, bank)


# BUILT LAYOUT

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pc8_gds")
    gds = folder / "pc8.gds"
    problem = build_layout(BUILDER, SIZING, gds, folder / "tmp")
    if problem is not None:
        pytest.fail(problem)
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def top_shapes(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    assert index is not None, f"no {name} layer"
    return top.shapes(index)


def test_every_port_has_a_metal1_pin(built):
    layout, top = built
    pins = [shape.dbox for shape in top_shapes(layout, top, "Metal1.pin").each()]
    texts = {shape.text.string: shape.text.trans.disp.to_dtype(layout.dbu)
             for shape in top_shapes(layout, top, "Metal1.text").each() if shape.is_text()}
    assert sorted(texts) == sorted(PORTS)
    for net in ("BAND0", "BAND1"):
        assert any(box.contains(texts[net]) for box in pins), net


def test_bank_columns_are_alike_and_sized_from_the_netlist(built):
    layout, top = built
    caps = netlist_sizes((REPO / "cells" / "pc8.spice").read_text(), r"XK\d+B\d+ ")
    mims = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["MIM"]))).merged()
    boxes = sorted((box.to_dtype(layout.dbu) for box in (polygon.bbox() for polygon in mims.each())),
                   key=lambda box: (round(box.width(), 3), box.left))
    assert len(boxes) == len(caps)
    sides = sorted({size for size in caps.values()})
    for index, (w, l) in enumerate(sides):
        row = boxes[index * 8:(index + 1) * 8]
        assert {(round(box.width(), 3), round(box.height(), 3)) for box in row} == {(w, l)}
        # one column per ring node, at one pitch, all at one height
        assert len({round(box.bottom, 3) for box in row}) == 1
        steps = {round(row[k + 1].center().x - row[k].center().x, 3) for k in range(7)}
        assert len(steps) == 1
