import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cellkit import fail, new_cell, read_section, snap  # noqa: E402

TRACK_PITCH = 0.8       # Metal2 channel tracks
TRACK_WIDTH = 0.4
OUTPUT_WIDTH = 1.0      # output tracks, wide for the series resistance to the cmim
STACK_CUTS = 2          # via arrays of the cmim plate stacks
OUTPUT_SPACE = 1.6       # extra room each side of an output track
UNIT_GAP = 1.0          # poly to poly between units
STUB_WIDTH = 1.0
CAP_GAP = 6.0           # Metal5 plate to plate, wide to keep the outputs apart
STRAP_WIDTH = 2.0       # TopMetal1 to the top plate
TAP_HEIGHT = 1.0


# SIZING

def read_sizing(path):
    return read_section(path, "pregain", ("unit_w_um", "unit_l_um", "cap_w_um", "cap_l_um", "dividers", "pattern"))


def unit_nets(sizing):
    """Net at the top and bottom end of every slot, following each divider chain."""
    nets = []
    for slot in sizing["pattern"]:
        if slot == "dummy":
            nets.append(("VSS", "VSS"))
            continue
        name, index = slot.split(".")
        divider = sizing["dividers"][name]
        index = int(index)
        units = divider["r1_units"] + divider["r2_units"]
        chain = [divider["input"]] + [f"{name}_N{k}" for k in range(1, units)] + [divider["common"]]
        chain[divider["r1_units"]] = divider["output"]
        first, second = chain[index - 1], chain[index]
        # inputs sit on the top channel, so odd units run top to bottom
        nets.append((first, second) if index % 2 else (second, first))
    return nets


def build(sizing_path, out_path):
    sizing = read_sizing(sizing_path)
    rules, layers, layout, top, draw = new_cell("pregain")

    width, length = sizing["unit_w_um"], sizing["unit_l_um"]
    unit = layout.create_cell("rppd", "SG13_dev", {
        "w": f"{width}u", "l": f"{length}u", "b": "0", "ps": f"{rules['Rppd_b']}u"})
    if unit is None:
        fail("SG13_dev rppd PCell not found; set KLAYOUT_PATH to the kit's klayout folder")
    cap_w, cap_l = sizing["cap_w_um"], sizing["cap_l_um"]
    cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{cap_w}u", "l": f"{cap_l}u"})

    metal1 = layout.layer(*layers[0]["Metal1"])
    heads = sorted((shape.dbox for shape in unit.shapes(metal1).each()), key=lambda box: box.bottom)
    head_low, head_high = heads[0], heads[-1]

    pattern = sizing["pattern"]
    nets = unit_nets(sizing)
    pitch = snap(width + UNIT_GAP)
    centres = [index * pitch + width / 2 for index in range(len(pattern))]
    array_left, array_right = -UNIT_GAP, len(pattern) * pitch

    # UNITS
    for index in range(len(pattern)):
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(index * pitch, 0)))

    # CHANNEL TRACKS
    sides = {"top": {}, "bottom": {}}
    for index, (upper, lower) in enumerate(nets):
        for side, net in (("top", upper), ("bottom", lower)):
            if net != "VSS":
                sides[side].setdefault(net, []).append(centres[index])

    outputs = {"bottom": [], "top": []}
    for name, divider in sizing["dividers"].items():
        side = "bottom" if divider["output"] in sides["bottom"] else "top"
        outputs[side].append(divider["output"])

    # neighbouring capacitors carry quadrature phases, never the two halves of one pair
    order = {"IP": 0, "QP": 1, "IN": 2, "QN": 3}
    for side in outputs:
        outputs[side].sort(key=lambda net: order[net[1:3]])

    cap_pitch = cap_w + 2 * rules["Mim_c"] + CAP_GAP
    row_width = 4 * cap_pitch - CAP_GAP
    row_left = (array_left + array_right) / 2 - row_width / 2
    cap_x = [snap(row_left + rules["Mim_c"] + k * cap_pitch) for k in range(4)]

    tap_left = min(array_left, row_left) - 2.0
    tap_right = max(array_right, row_left + row_width) + 2.0
    extent = {}
    for side, sign, head in (("bottom", -1, head_low), ("top", 1, head_high)):
        edge = head.bottom if sign < 0 else head.top
        tracks = sorted(sides[side], key=lambda net: min(sides[side][net]))
        track_y, depth = {}, 1.2
        for net in tracks:
            # outputs get wide spacing, because coupling between the pairs moves the cutoff
            wide = net in outputs[side]
            depth += OUTPUT_SPACE if wide else 0.0
            track_y[net] = snap(edge + sign * depth)
            depth += (OUTPUT_SPACE if wide else 0.0) + TRACK_PITCH
        tap_inner = snap(edge + sign * (depth + 0.6))
        tap_outer = tap_inner + sign * TAP_HEIGHT
        extent[side] = (track_y, tap_inner, tap_outer)

        vias = {net: list(xs) for net, xs in sides[side].items()}
        for slot, net in enumerate(outputs[side]):
            vias[net].append(cap_x[slot] + cap_w / 2)

        for net, y in track_y.items():
            xs = vias[net]
            half = (OUTPUT_WIDTH if net in outputs[side] else TRACK_WIDTH) / 2
            draw.box("Metal2", min(xs) - 0.5, y - half, max(xs) + 0.5, y + half)

        # stubs
        for index, pair in enumerate(nets):
            net = pair[0] if side == "top" else pair[1]
            x = centres[index]
            start = edge - sign * 0.1
            stop = tap_outer if net == "VSS" else track_y[net] + sign * 0.3
            draw.box("Metal1", x - STUB_WIDTH / 2, min(start, stop), x + STUB_WIDTH / 2, max(start, stop))
            if net != "VSS":
                # two cuts, because a single Via1 adds about 9 ohm to every unit end
                pitch = rules["Vn_a"] + rules["Vn_b"]
                for dx in (-pitch / 2, pitch / 2):
                    draw.square("Via1", x + dx, track_y[net], rules["Vn_a"])

        # substrate tie
        tap = layout.create_cell("ptap1", "SG13_dev", {
            "w": f"{snap(tap_right - tap_left)}u", "l": f"{TAP_HEIGHT}u"})
        top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(tap_left, min(tap_inner, tap_outer))))
        draw.box("Metal1", tap_left, min(tap_inner, tap_outer), tap_right, max(tap_inner, tap_outer))

        # capacitors
        plate_edge = tap_outer + sign * 3.0
        for slot, net in enumerate(outputs[side]):
            x0 = cap_x[slot]
            y0 = plate_edge + rules["Mim_c"] if sign > 0 else plate_edge - rules["Mim_c"] - cap_l
            top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(x0, y0)))

            # top plate strap from the track
            xc = snap(x0 + cap_w / 2)
            draw.stack(xc, track_y[net], 2, 6, rules, cuts=STACK_CUTS)
            plate_near = y0 if sign > 0 else y0 + cap_l
            draw.box("TopMetal1", xc - STRAP_WIDTH / 2, min(track_y[net], plate_near + sign * 2.0),
                     xc + STRAP_WIDTH / 2, max(track_y[net], plate_near + sign * 2.0))

            # bottom plate tab to the substrate tie
            tab_x = x0 + 1.5
            tab_y = (tap_inner + tap_outer) / 2
            plate_y = y0 - rules["Mim_c"] if sign > 0 else y0 + cap_l + rules["Mim_c"]
            draw.box("Metal5", tab_x - 1.0, min(tab_y - 0.5, plate_y), tab_x + 1.0, max(tab_y + 0.5, plate_y))
            draw.stack(tab_x, tab_y, 1, 5, rules, cuts=STACK_CUTS)

    # VSS rails joining both ties
    for x in (tap_left + 0.5, tap_right - 0.5):
        draw.box("Metal1", x - 0.5, min(extent["bottom"][1:]), x + 0.5, max(extent["top"][1:]))

    # PORTS
    labelled = set()
    for index, (upper, lower) in enumerate(nets):
        for side, net, head in (("top", upper, head_high), ("bottom", lower, head_low)):
            if net in labelled or net == "VSS" or "_N" in net:
                continue
            x = centres[index]
            track = extent[side][0][net]
            y0 = head.top + 0.1 if side == "top" else head.bottom - 0.1
            y1 = track - 0.3 if side == "top" else track + 0.3
            draw.label("Metal1", net, x - STUB_WIDTH / 2, min(y0, y1), x + STUB_WIDTH / 2, max(y0, y1))
            labelled.add(net)
    tap_y = extent["bottom"][1:]
    draw.label("Metal1", "VSS", tap_left + 2.0, min(tap_y), tap_left + 4.0, max(tap_y))

    layout.write(out_path)
    print(f"pregain layout: {len(pattern)} units, {layout.dbu} um grid, written to {out_path}")


if __name__ == "__main__":
    build(globals().get("sizing", "sizing/hrm6p.json"), globals().get("out", "build/gds/pregain.gds"))
