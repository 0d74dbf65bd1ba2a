import argparse
import json
import os
import statistics
import sys

import klayout.db as db

# GDS layer numbers of the kit
POLY = (5, 0)
POLY_RES = (128, 0)
CONDUCTORS = [(6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
              (66, 0), (67, 0), (125, 0), (126, 0)]     # Cont up to TopMetal1
LABELS = {(8, 0): (8, 25), (10, 0): (10, 25), (30, 0): (30, 25), (50, 0): (50, 25),
          (67, 0): (67, 25), (126, 0): (126, 25)}


class CheckError(Exception):
    pass


# UNITS AND THEIR NETS

def read_units(gds_path):
    if not os.path.isfile(gds_path):
        raise CheckError(f"layout not found: {gds_path}")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise CheckError(f"layout unreadable: {gds_path} ({error})") from error
    tops = [cell for cell in layout.top_cells()]
    if len(tops) != 1:
        raise CheckError(f"layout must have one top cell, found {len(tops)}")
    top = tops[0]

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    poly = extractor.make_layer(layout.layer(*POLY), "poly")
    body = extractor.make_layer(layout.layer(*POLY_RES), "body")
    terminal = poly - body
    extractor.register(terminal, "terminal")
    stack = [terminal] + [extractor.make_layer(layout.layer(*spec), f"l{spec[0]}") for spec in CONDUCTORS]
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(stack[-1])
    for conductor, text in LABELS.items():
        labels = extractor.make_text_layer(layout.layer(*text), f"t{text[0]}")
        extractor.connect(stack[CONDUCTORS.index(conductor) + 1], labels)
    extractor.extract_netlist()

    dbu = layout.dbu
    units = []
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLY_RES))).merged()
    for polygon in bodies.each():
        box = polygon.bbox()
        centre_x = box.center().x
        ends = []
        for y in (box.top + 50, box.bottom - 50):
            net = extractor.probe_net(terminal, db.Point(centre_x, y))
            if net is None:
                raise CheckError(f"resistor at x = {centre_x * dbu:.3f} um has an open end")
            ends.append(net.expanded_name())
        units.append({"x": centre_x * dbu, "y": box.center().y * dbu, "nets": tuple(ends)})
    if not units:
        raise CheckError(f"no rppd body (PolyRes) in {gds_path}")
    return units


# DIVIDER MEMBERSHIP

def trace_dividers(units, dividers):
    """Walk each divider chain out from its output; a chain net joins exactly two units."""
    by_net = {}
    for index, unit in enumerate(units):
        for net in unit["nets"]:
            by_net.setdefault(net, []).append(index)

    members = {}
    owner = {}
    for name, divider in dividers.items():
        output = divider["output"]
        starts = by_net.get(output, [])
        if len(starts) != 2:
            raise CheckError(f"{name}: output {output} joins {len(starts)} units, not 2")
        ends = {}
        for start in starts:
            chain, net, index = [], output, start
            while True:
                if index in owner or index in chain:
                    raise CheckError(f"{name}: unit at x = {units[index]['x']:.3f} um is on two chains")
                chain.append(index)
                net = [other for other in units[index]["nets"] if other != net][0] \
                    if units[index]["nets"][0] != units[index]["nets"][1] else net
                if net in (divider["input"], divider["common"]):
                    break
                onward = [other for other in by_net.get(net, []) if other != index]
                if len(onward) != 1:
                    raise CheckError(f"{name}: chain net {net} joins {len(onward) + 1} units")
                index = onward[0]
            ends[net] = chain
        if set(ends) != {divider["input"], divider["common"]}:
            raise CheckError(f"{name}: chain ends on {sorted(ends)}, expected "
                             f"{divider['input']} and {divider['common']}")
        r1, r2 = len(ends[divider["input"]]), len(ends[divider["common"]])
        if (r1, r2) != (divider["r1_units"], divider["r2_units"]):
            raise CheckError(f"{name}: R1 and R2 have {r1} and {r2} units, expected "
                             f"{divider['r1_units']} and {divider['r2_units']}")
        members[name] = ends[divider["input"]] + ends[divider["common"]]
        for index in members[name]:
            owner[index] = name
    return members, owner


# PATTERN RULES

def check_pattern(units, members, owner):
    """Returns (report lines, faults)."""
    faults = []
    rows = {}
    for index, unit in enumerate(units):
        rows.setdefault(round(unit["y"], 2), []).append(index)

    spacings = []
    for row in rows.values():
        row.sort(key=lambda index: units[index]["x"])
        spacings += [units[b]["x"] - units[a]["x"] for a, b in zip(row, row[1:])]
    if not spacings:
        raise CheckError("the array has a single unit")
    pitch = statistics.median(spacings)

    for index, unit in enumerate(units):
        if index not in owner and unit["nets"][0] != unit["nets"][1]:
            faults.append(f"unit at x = {unit['x']:.3f} um is neither in a divider nor a shorted dummy")

    # neighbours on both sides
    for row in rows.values():
        for position, index in enumerate(row):
            if index not in owner:
                continue
            for side, step in (("left", -1), ("right", 1)):
                other = position + step
                if other < 0 or other >= len(row) or \
                        abs(units[row[other]]["x"] - units[index]["x"]) > 1.5 * pitch:
                    faults.append(f"{owner[index]} unit at x = {units[index]['x']:.3f} um "
                                  f"has no neighbour on its {side}")

    # centroids
    centre_x = statistics.fmean(unit["x"] for unit in units)
    centre_y = statistics.fmean(unit["y"] for unit in units)
    report = [f"unit pitch {pitch:.3f} um, array centre ({centre_x:.3f}, {centre_y:.3f}) um",
              "divider  units  centroid offset (pitches)"]
    worst = 0.0
    for name in sorted(members):
        indexes = members[name]
        offset_x = statistics.fmean(units[i]["x"] for i in indexes) - centre_x
        offset_y = statistics.fmean(units[i]["y"] for i in indexes) - centre_y
        offset = (offset_x ** 2 + offset_y ** 2) ** 0.5 / pitch
        worst = max(worst, offset)
        report.append(f"{name:8} {len(indexes):5}  {offset:7.3f}")
        if offset > 1.0:
            faults.append(f"{name}: centroid {offset:.3f} pitches from the array centre (at most 1)")
    report.append(f"largest centroid offset {worst:.3f} pitches")
    return report, faults


def check(gds_path, sizing_path):
    try:
        with open(sizing_path) as handle:
            dividers = json.load(handle)["pregain"]["dividers"]
    except (OSError, json.JSONDecodeError, KeyError) as error:
        raise CheckError(f"sizing file {sizing_path} has no readable pregain dividers ({error})") from error
    units = read_units(gds_path)
    members, owner = trace_dividers(units, dividers)
    return check_pattern(units, members, owner)


def main(argv=None):
    parser = argparse.ArgumentParser(description="common-centroid check of the pregain resistor array")
    parser.add_argument("gds")
    parser.add_argument("--sizing", default="sizing/hrm6p.json")
    args = parser.parse_args(argv)
    try:
        report, faults = check(args.gds, args.sizing)
    except CheckError as error:
        print(f"check_pregain: FAIL: {error}")
        return 1
    print("\n".join(report))
    for fault in faults:
        print(f"check_pregain: FAIL: {fault}")
    print("check_pregain: " + ("FAIL" if faults else "PASS") + f" {args.gds}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
