import importlib.util
import json
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import REPO, build_layout

CHECKER = REPO / "layout" / "check_pregain.py"
BUILDER = REPO / "layout" / "pregain.py"
SIZING = REPO / "sizing" / "hrm6p.json"
CHECK_TIMEOUT = 120  # s


def load_checker():
    spec = importlib.util.spec_from_file_location("check_pregain", CHECKER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


check_pregain = load_checker()


# LAYOUT BUILDS

@dataclass
class Layout:
    sizing: Path
    gds: Path
    problem: str | None  # why the build failed, None when it worked

    def built(self):
        assert self.problem is None, self.problem
        return self.gds


def swapped(document, first, second):
    pattern = document["pregain"]["pattern"]
    a, b = pattern.index(first), pattern.index(second)
    pattern[a], pattern[b] = pattern[b], pattern[a]
    return document


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pregain_gds")
    centre_swap = swapped(json.loads(SIZING.read_text()), "IP25.2", "QN25.1")
    row_end = json.loads(SIZING.read_text())
    pattern = row_end["pregain"]["pattern"]
    pattern[0], pattern[2] = pattern[2], pattern[0]

    sizings = {"committed": SIZING}
    for name, document in (("centre_swap", centre_swap), ("row_end", row_end)):
        sizings[name] = folder / f"{name}.json"
        sizings[name].write_text(json.dumps(document, indent=2))

    return {name: Layout(sizing, folder / f"{name}.gds",
                         build_layout(BUILDER, sizing, folder / f"{name}.gds", folder / f"tmp_{name}"))
            for name, sizing in sizings.items()}


def run_check(gds, sizing):
    try:
        result = subprocess.run([sys.executable, str(CHECKER), str(gds), "--sizing", str(sizing)],
                                cwd=REPO, capture_output=True, text=True, timeout=CHECK_TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"check_pregain timed out after {CHECK_TIMEOUT} s")
    return result.returncode, result.stdout + result.stderr


def fail_lines(output):
    return [line for line in output.splitlines() if line.startswith("check_pregain: FAIL:")]


# BUILT LAYOUTS

def test_committed_layout_passes(layouts):
    layout = layouts["committed"]
    status, output = run_check(layout.built(), layout.sizing)
    assert status == 0, output
    assert fail_lines(output) == []
    assert f"check_pregain: PASS {layout.gds}" in output
    for name in json.loads(SIZING.read_text())["pregain"]["dividers"]:
        assert any(line.split()[:2] == [name, "5"] for line in output.splitlines()), name
    assert "largest centroid offset 0.700 pitches" in output


def pattern_of(sizing):
    return json.loads(Path(sizing).read_text())["pregain"]["pattern"]


def test_centre_unit_swapped_with_outer_unit_fails(layouts):
    layout = layouts["centre_swap"]
    committed = pattern_of(SIZING)
    middle = (len(committed) - 1) / 2
    assert abs(committed.index("IP25.2") - middle) < 4
    assert committed.index("QN25.1") < 10
    assert pattern_of(layout.sizing).index("IP25.2") == committed.index("QN25.1")

    status, output = run_check(layout.built(), layout.sizing)
    assert status == 1, output
    faults = fail_lines(output)
    assert any(line.startswith("check_pregain: FAIL: IP25: centroid") for line in faults), output
    assert f"check_pregain: FAIL {layout.gds}" in output


def test_active_unit_at_row_end_fails(layouts):
    layout = layouts["row_end"]
    assert pattern_of(layout.sizing)[:3] == ["IP25.1", "dummy", "dummy"]

    status, output = run_check(layout.built(), layout.sizing)
    assert status == 1, output
    faults = fail_lines(output)
    assert len(faults) == 1, output
    assert "IP25 unit at x = " in faults[0]
    assert "has no neighbour on its left" in faults[0]


def test_missing_layout_fails(tmp_path):
    status, output = run_check(tmp_path / "pregain.gds", SIZING)
    assert status == 1
    assert fail_lines(output) == [f"check_pregain: FAIL: layout not found: {tmp_path / 'pregain.gds'}"]


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "pregain.gds"
    gds.write_text("this is not a GDS stream\n")
    status, output = run_check(gds, SIZING)
    assert status == 1
    faults = fail_lines(output)
    assert len(faults) == 1 and "layout unreadable" in faults[0], output


def test_sizing_without_dividers_fails(layouts, tmp_path):
    document = json.loads(SIZING.read_text())
    del document["pregain"]["dividers"]
    sizing = tmp_path / "hrm6p.json"
    sizing.write_text(json.dumps(document))
    status, output = run_check(layouts["committed"].built(), sizing)
    assert status == 1
    faults = fail_lines(output)
    assert len(faults) == 1 and "has no readable pregain dividers" in faults[0], output


# PATTERN RULES ON SYNTHETIC ROWS

PITCH = 3.0
SLOTS = 12
DUMMY_SLOTS = (0, 1, 10, 11)


def synthetic_row(members, nudge=None):
    """Twelve units at PITCH with two shorted dummies at each end; nudge moves slots by x."""
    nudge = nudge or {}
    owner = {slot: name for name, slots in members.items() for slot in slots}
    units = []
    for slot in range(SLOTS):
        if slot in DUMMY_SLOTS:
            nets = ("VSS", "VSS")
        else:
            nets = (f"{owner[slot]}_{slot}", f"{owner[slot]}_{slot + 1}")
        units.append({"x": slot * PITCH + nudge.get(slot, 0.0), "y": 0.0, "nets": nets})
    return units, {name: list(slots) for name, slots in members.items()}, owner


def reported_offsets(report):
    offsets = {}
    for line in report:
        words = line.split()
        if len(words) == 3 and words[1].isdigit():
            offsets[words[0]] = float(words[2])
    return offsets


@pytest.mark.parametrize("members, offsets", [
    ({"A": [4, 5, 6], "B": [2, 3, 7, 8, 9]}, {"A": 0.5, "B": 0.3}),
    ({"A": [2, 3, 4, 8, 9], "B": [5, 6, 7]}, {"A": 0.3, "B": 0.5}),
])
def test_largest_centroid_offset_whichever_divider_holds_it(members, offsets):
    report, faults = check_pregain.check_pattern(*synthetic_row(members))
    assert faults == []
    assert reported_offsets(report) == offsets
    assert report[-1] == "largest centroid offset 0.500 pitches"


def test_centroid_one_pitch_off_passes():
    report, faults = check_pregain.check_pattern(*synthetic_row({"A": [6, 7], "B": [2, 3, 4, 5, 8, 9]}))
    assert faults == []
    assert reported_offsets(report)["A"] == 1.0
    assert report[-1] == "largest centroid offset 1.000 pitches"


def test_centroid_just_past_one_pitch_fails():
    # Moving slot 7 by 0.0024 pitch puts A at 1 + 5/12 * 0.0024 = 1.001 pitches.
    units, members, owner = synthetic_row({"A": [6, 7], "B": [2, 3, 4, 5, 8, 9]}, nudge={7: 0.0024 * PITCH})
    report, faults = check_pregain.check_pattern(units, members, owner)
    assert faults == ["A: centroid 1.001 pitches from the array centre (at most 1)"]
    assert report[-1] == "largest centroid offset 1.001 pitches"
