from collections import defaultdict

import pytest

from gomsizer.pregain import DIVIDERS, centroid, common_centroid, r1_units

PATTERN = common_centroid()
MIDDLE = (len(PATTERN) - 1) / 2


def slots_of(divider):
    """Row slot of each unit number of one divider."""
    slots = {}
    for s, entry in enumerate(PATTERN):
        if entry.split(".")[0] == divider:
            slots[int(entry.split(".")[1])] = s
    return slots


def test_row_size_and_dummies():
    assert len(PATTERN) == 44
    assert PATTERN[:2] == ["dummy", "dummy"]
    assert PATTERN[-2:] == ["dummy", "dummy"]
    assert PATTERN.count("dummy") == 4


@pytest.mark.parametrize("divider", DIVIDERS)
def test_five_units_each(divider):
    assert sorted(slots_of(divider)) == [1, 2, 3, 4, 5]


def test_every_active_slot_used_once():
    active = PATTERN[2:-2]
    assert len(active) == len(set(active)) == 40
    assert "dummy" not in active


@pytest.mark.parametrize("divider", DIVIDERS)
def test_resistor_split(divider):
    slots = slots_of(divider)
    offsets = {k: s - MIDDLE for k, s in slots.items()}
    centre = [k for k, offset in offsets.items() if abs(offset) < 4]
    assert len(centre) == 1
    mirrored = [k for k in offsets if k not in centre]
    assert sorted(offsets[k] for k in mirrored) == sorted(-offsets[k] for k in mirrored)

    r1 = [k for k in slots if k <= r1_units(divider)]
    r2 = [k for k in slots if k > r1_units(divider)]
    if divider.endswith("25"):
        assert len(r1) == 3 and len(r2) == 2
        assert centre[0] in r1
    else:
        assert len(r1) == 2 and len(r2) == 3
        assert centre[0] in r2

    # chain order along the row
    by_distance = sorted(mirrored, key=lambda k: abs(offsets[k]))
    inner = sorted(by_distance[:2], key=offsets.get)
    outer = sorted(by_distance[2:], key=offsets.get)
    for pair in (inner, outer):
        assert offsets[pair[0]] == -offsets[pair[1]] < 0
    outer_left, outer_right = (slots[k] for k in outer)
    inner_left, inner_right = (slots[k] for k in inner)
    if divider.endswith("25"):
        expected = [outer_left, slots[centre[0]], outer_right, inner_right, inner_left]
    else:
        expected = [outer_left, outer_right, inner_right, slots[centre[0]], inner_left]
    assert [slots[k] for k in range(1, 6)] == expected

    # The output joins units r1 and r1 + 1, which must sit on one side of the row.
    joined = [offsets[r1_units(divider)], offsets[r1_units(divider) + 1]]
    assert joined[0] * joined[1] > 0


@pytest.mark.parametrize("divider", DIVIDERS)
def test_centroid_within_pitch(divider):
    assert abs(centroid(PATTERN, divider)) <= 0.7 + 1e-12
    assert abs(centroid(PATTERN, divider)) < 1


def test_centroid_worst_case_values():
    values = {name: centroid(PATTERN, name) for name in DIVIDERS}
    assert values["QN25"] == pytest.approx(-0.7)
    assert values["QN35"] == pytest.approx(0.7)
    assert values["IP25"] == pytest.approx(-0.1)


def test_centre_slots_in_order():
    centre = [PATTERN[i + 2] for i in (19, 20, 18, 21, 17, 22, 16, 23)]
    assert [entry.split(".")[0] for entry in centre] == list(DIVIDERS)


def test_mirror_pairs_share_divider():
    active = PATTERN[2:-2]
    for i in range(16):
        assert active[i].split(".")[0] == active[39 - i].split(".")[0]


def test_each_phase_shares_the_row_evenly():
    per_half = defaultdict(int)
    for s, entry in enumerate(PATTERN):
        if entry != "dummy":
            per_half[(entry[:2], s < MIDDLE)] += 1
    assert set(per_half.values()) == {5}
