import importlib.util
import json
import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from gomsizer.lo.cells import render_lodrv
from gomsizer.lo.structure import lodrv_sizes
from conftest import REPO, build_layout

BUILDER = REPO / "layout" / "lodrv.py"
SIZING = REPO / "sizing" / "hrm6p.json"
LINES = 8
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0)}
TEXT_LAYERS = ((8, 25), (10, 25))
SIZES = {
    "committed": None,
    "larger": [{"w_um": 1.0, "fingers": 4}, {"w_um": 2.0, "fingers": 4}, {"w_um": 3.0, "fingers": 8}],
    "two_stages": [{"w_um": 1.0, "fingers": 2}, {"w_um": 3.0, "fingers": 6}],
    "largest_first": [{"w_um": 3.0, "fingers": 2}, {"w_um": 1.0, "fingers": 3}, {"w_um": 2.0, "fingers": 2}],
}


def load_script():
    spec = importlib.util.spec_from_file_location("lodrv_layout", BUILDER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lodrv = load_script()


def sizing_with(tmp_path, change, name="sizing.json"):
    document = json.loads(SIZING.read_text())
    change(document["logen"]["lodrv"])
    path = tmp_path / name
    path.write_text(json.dumps(document, indent=2))
    return path


def refused(path, capsys):
    with pytest.raises(SystemExit) as stop:
        lodrv.read_sizing(str(path))
    assert stop.value.code == 1
    return capsys.readouterr().err


# SIZING READER

def test_committed_sizing_matches_the_netlist_rounding():
    length, sizes = lodrv.read_sizing(str(SIZING))
    length_nm, expected = lodrv_sizes(json.loads(SIZING.read_text())["logen"])
    assert round(length * 1000) == length_nm
    assert [(fingers, round(n * 1000), round(p * 1000)) for fingers, n, p in sizes] == expected


@pytest.mark.parametrize("width, p_to_n", [(1.005, 2.0), (0.35, 3.0), (2.0, 1.5)])
def test_widths_round_as_the_netlist_does(tmp_path, width, p_to_n):
    def change(section):
        section["p_to_n"] = p_to_n
        section["inverters"][0]["w_um"] = width
    path = sizing_with(tmp_path, change)
    _, sizes = lodrv.read_sizing(str(path))
    _, expected = lodrv_sizes(json.loads(path.read_text())["logen"])
    assert [(fingers, round(n * 1000), round(p * 1000)) for fingers, n, p in sizes] == expected


@pytest.mark.parametrize("fingers", [1, 32])
def test_finger_count_at_its_limits_is_read(tmp_path, fingers):
    path = sizing_with(tmp_path, lambda section: section["inverters"][1].update(fingers=fingers))
    assert lodrv.read_sizing(str(path))[1][1][0] == fingers


@pytest.mark.parametrize("change, message", [
    (lambda section: section["inverters"][1].update(fingers=0), r"inverters\[1\]\.fingers must be a whole number"),
    (lambda section: section["inverters"][1].update(fingers=33), r"inverters\[1\]\.fingers must be a whole number"),
    (lambda section: section["inverters"][1].update(fingers=2.0), r"inverters\[1\]\.fingers must be a whole number"),
    (lambda section: section["inverters"][1].update(fingers=True), r"inverters\[1\]\.fingers must be a whole number"),
    (lambda section: section["inverters"][0].update(w_um=1.001), r"inverters\[0\]\.w_um = 1\.001 um is off the 5 nm"),
    (lambda section: section["inverters"][0].update(w_um=-1.5), r"lacks a positive logen\.lodrv\.inverters\[0\]\.w_um"),
    (lambda section: section["inverters"][2].pop("w_um"), r"lacks a positive logen\.lodrv\.inverters\[2\]\.w_um"),
    (lambda section: section.update(p_to_n=1.5, inverters=[{"w_um": 1.005, "fingers": 1}]),
     r"gives a PMOS finger of 1508 nm, off the 5 nm grid"),
    (lambda section: section.update(p_to_n=0), r"lacks a positive logen\.lodrv\.p_to_n"),
    (lambda section: section.pop("length_um"), r"lacks a positive logen\.lodrv\.length_um"),
    (lambda section: section.update(inverters=[]), r"inverters must list at least one inverter"),
    (lambda section: section["inverters"].append("6u"), r"inverters\[3\] is not an object"),
])
def test_bad_sizing_is_refused(tmp_path, capsys, change, message):
    assert re.search(message, refused(sizing_with(tmp_path, change), capsys))


def test_missing_section_is_refused(tmp_path, capsys):
    document = json.loads(SIZING.read_text())
    del document["logen"]["lodrv"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(document))
    assert "has no logen.lodrv section" in refused(path, capsys)


def test_missing_and_garbled_files_are_refused(tmp_path, capsys):
    assert "sizing file not found" in refused(tmp_path / "none.json", capsys)
    garbled = tmp_path / "garbled.json"
    garbled.write_text(SIZING.read_text()[:-40])
    assert "has no readable logen section" in refused(garbled, capsys)


# LINE PLAN

def test_columns_keep_the_fingers_of_an_inverter_together():
    assert lodrv.line_columns([(2, 1.5, 3.0), (1, 4.0, 8.0), (3, 6.0, 12.0)]) == [0, 0, 1, 2, 2, 2]


def test_each_node_joins_the_drains_before_it_and_the_gates_after_it():
    columns = [0, 0, 1, 2, 2, 2]
    assert lodrv.node_vias(columns, 0, 0.2, 0.6, 1.0) == [0.2, 1.2]
    assert lodrv.node_vias(columns, 1, 0.2, 0.6, 1.0) == [0.6, 1.6, 2.2]
    assert lodrv.node_vias(columns, 3, 0.2, 0.6, 1.0) == [3.6, 4.6, 5.6]


# BUILT LAYOUTS


@dataclass
class Built:
    sizing: Path
    gds: Path
    problem: str | None  # why the build failed, None when it worked

    def read(self):
        assert self.problem is None, self.problem
        layout = db.Layout()
        layout.read(str(self.gds))
        return layout, layout.top_cell()


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lodrv_gds")
    built = {}
    for name, inverters in SIZES.items():
        sizing = SIZING
        if inverters is not None:
            sizing = sizing_with(folder, lambda section: section.update(inverters=inverters), f"{name}.json")
        gds = folder / f"{name}.gds"
        built[name] = Built(sizing, gds, build_layout(BUILDER, sizing, gds, folder / f"tmp_{name}"))
    return built


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name]) if name in LAYERS else name
    assert index is not None, f"no {name} shapes"
    return db.Region(top.begin_shapes_rec(index)).merged()


def netlist_lines(sizing):
    """(model, w in nm, l in nm) of every device of each line of the schematic."""
    text = render_lodrv(json.loads(Path(sizing).read_text())["logen"])
    lines = {}
    for match in re.finditer(r"^XL(\d+)S\d+F\d+[NP] \S+ \S+ \S+ \S+ (\S+) w=([\d.]+)u l=([\d.]+)u ng=1$", text,
                             re.MULTILINE):
        line, model, width, length = match.groups()
        lines.setdefault(int(line), []).append((model, round(float(width) * 1000), round(float(length) * 1000)))
    return lines


def gates(layout, top):
    """Gate regions sorted by x, each as (x centre, model, w in nm, l in nm)."""
    well = region(layout, top, "NWell")
    found = []
    for polygon in (region(layout, top, "GatPoly") & region(layout, top, "Activ")).each():
        box = polygon.bbox()
        model = "sg13_lv_pmos" if well.interacting(db.Region(box)).count() else "sg13_lv_nmos"
        found.append((box.center().x, model, box.height(), box.width()))
    return sorted(found)


def line_pitch(layout, top, columns):
    centres = [x for x, *_ in gates(layout, top)]
    pitch = centres[columns] - centres[0]
    return centres, pitch


@pytest.mark.parametrize("name", SIZES)
def test_every_finger_is_a_gate_of_its_own(layouts, name):
    layout, top = layouts[name].read()
    expected = netlist_lines(layouts[name].sizing)
    assert sorted(expected) == list(range(LINES))
    found = gates(layout, top)
    assert len(found) == sum(len(devices) for devices in expected.values())

    columns = len(expected[0]) // 2
    for line in range(LINES):
        drawn = found[2 * line * columns:2 * (line + 1) * columns]
        assert Counter((model, width, length) for _, model, width, length in drawn) == Counter(expected[line])


@pytest.mark.parametrize("name", SIZES)
def test_lines_are_shifted_copies(layouts, name):
    layout, top = layouts[name].read()
    columns = len(netlist_lines(layouts[name].sizing)[0]) // 2
    centres, pitch = line_pitch(layout, top, 2 * columns)
    assert centres[2 * columns * (LINES - 1)] - centres[0] == (LINES - 1) * pitch
    column = centres[2] - centres[0]
    cut = (centres[2 * columns] - centres[2 * columns - 1]) // 2

    # the tie rows are left out, because the contacts of the ties do not repeat with the lines
    rails = sorted((shape.bbox() for shape in top.shapes(layout.find_layer(8, 2)).each()), key=lambda box: box.bottom)
    low, high = rails[0].top, rails[-1].bottom
    band = region(layout, top, "Metal2").bbox()

    def window(line, margin, bottom, top_edge, names):
        left = centres[2 * columns * line] - cut - margin
        box = db.Box(left, bottom, left + pitch + 2 * margin, top_edge)
        return {name: (region(layout, top, name) & db.Region(box)).moved(-left, 0) for name in names}

    # every drawn layer inside the line, and the wiring one column into each neighbour
    drawn = [index for index in layout.layer_indexes() if not top.bbox_per_layer(index).empty()]
    wiring = ("Metal1", "Via1", "Metal2")
    reference = window(0, 0, low, high, drawn)
    around = window(0, column, band.bottom, band.top, wiring)
    for line in range(1, LINES):
        for index, shapes in window(line, 0, low, high, drawn).items():
            assert (shapes ^ reference[index]).is_empty(), f"line {line}, {layout.get_info(index)}"
        for name, shapes in window(line, column, band.bottom, band.top, wiring).items():
            assert (shapes ^ around[name]).is_empty(), f"line {line}, {name} around the line"


@pytest.mark.parametrize("name", SIZES)
def test_ports_are_labelled_once(layouts, name):
    layout, top = layouts[name].read()
    labels = Counter()
    positions = {}
    for layer in TEXT_LAYERS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            labels[shape.text.string] += 1
            positions[shape.text.string] = shape.text.trans.disp.x
    ports = [f"I{k}" for k in range(LINES)] + [f"O{k}" for k in range(LINES)] + ["VDD", "VSS"]
    assert labels == Counter(ports)
    for prefix in "IO":
        steps = {positions[f"{prefix}{k + 1}"] - positions[f"{prefix}{k}"] for k in range(LINES - 1)}
        assert len(steps) == 1, prefix


def test_broken_sizing_builds_nothing(tmp_path):
    sizing = sizing_with(tmp_path, lambda section: section["inverters"][0].update(fingers=33))
    gds = tmp_path / "lodrv.gds"
    problem = build_layout(BUILDER, sizing, gds, tmp_path / "tmp")
    assert problem is not None and "status 1" in problem
    assert "fingers must be a whole number from 1 to 32" in problem
    assert not gds.exists()
