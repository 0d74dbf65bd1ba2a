import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cellkit  # noqa: E402
from cellkit import fail, new_cell, read_section, snap  # noqa: E402

TAP_HEIGHT = 0.6        # substrate tie and VSS rail
WELL_TAP_HEIGHT = 0.6   # n-well tie and VDD rail; its buried layer then meets NBL.a
TRACK_WIDTH = 0.22      # Metal2 tracks of the channel
TRACK_SPACE = 0.3
OUTPUT_WIDTH = 0.22     # Metal1 line from the n drains to the p drains
RUN_WIDTH = 0.3         # poly of the input and keeper gates across the channel
PAD = 0.31              # Metal1 under a gate contact and its Via1, square for M1.d
STRAP_WIDTH = 0.3       # Metal1 clock straps at the cell edges
SHIELD_WIDTH = 0.22     # Metal1 VSS lines between the halves
BRIDGE_HEIGHT = 0.4     # Metal1 between the two devices of a stack
SLACK = 0.02            # added to spacings that the drawing meets exactly
SIZES = ("clocked_n_w_um", "clocked_p_w_um", "clocked_l_um", "keeper_n_w_um", "keeper_p_w_um", "keeper_l_um")

# Channel tracks from the NMOS row up. Every output lies between two VSS tracks, because the edges
# of neighbouring phases overlap at 1728 MHz and coupling between them would skew the quadrature.
# The n clock gates reach down to the lower clock pair and the p clock gates up to the upper one.
# Each latch takes the near track at one end and the far track at the other, so that both have
# the same gate poly, and LOP and LON see the same neighbours, so that both load the LO alike.
TRACKS = ("VSS", "LOP", "LON", "VSS", "D0", "VSS", "D90", "VSS", "D180", "VSS", "D270", "VSS", "LON", "LOP", "VSS")
N_CLOCK_TRACK = {"LOP": 1, "LON": 2}
P_CLOCK_TRACK = {"LON": 12, "LOP": 13}

# halves from left to right: output, input, keeper partner, n clock, p clock
HALVES = (
    ("D0", "D90", "D180", "LOP", "LON"),
    ("D90", "D180", "D270", "LON", "LOP"),
    ("D180", "D270", "D0", "LOP", "LON"),
    ("D270", "D0", "D90", "LON", "LOP"),
)


def round_up(value, grid=0.01):
    return round(math.ceil(round(value / grid, 6)) * grid, 4)


# SIZING

def read_sizing(path):
    sizing = read_section(path, "logen", ())
    if not isinstance(sizing.get("div2"), dict):
        fail(f"sizing file {path} has no logen.div2 section")
    sizing = sizing["div2"]
    for key in SIZES:
        if not isinstance(sizing.get(key), (int, float)) or sizing[key] <= 0:
            fail(f"sizing file {path} lacks a positive logen.div2.{key}")
    return {key: sizing[key] for key in SIZES}


# DEVICES

class Device(cellkit.Device):
    def place(self, top, x, y):
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(x, y)))
        return Placed(self, pya.DTrans(x, y))


class Placed:
    def __init__(self, device, at):
        self.active = device.active.transformed(at)
        self.gate = device.gate.transformed(at)
        self.left = device.left.transformed(at)
        self.right = device.right.transformed(at)


def via(draw, rules, x, y):
    draw.square("Via1", x, y, rules["V1_a"])


def gate_pad(draw, rules, x, y):
    """Contact on poly, its Metal1 pad and a Via1 up to the track at y."""
    half = rules["Cnt_a"] / 2
    draw.box("GatPoly", x - half - rules["Cnt_d"], y - half - rules["Cnt_d"],
             x + half + rules["Cnt_d"], y + half + rules["Cnt_d"])
    draw.square("Cont", x, y, rules["Cnt_a"])
    draw.square("Metal1", x, y, PAD)
    via(draw, rules, x, y)


def build(sizing_path, out_path):
    sizing = read_sizing(sizing_path)
    rules, layers, layout, top, draw = new_cell("div2")

    clocked_n = Device(layout, layers, "nmos", sizing["clocked_n_w_um"], sizing["clocked_l_um"])
    clocked_p = Device(layout, layers, "pmos", sizing["clocked_p_w_um"], sizing["clocked_l_um"])
    keeper_n = Device(layout, layers, "nmos", sizing["keeper_n_w_um"], sizing["keeper_l_um"])
    keeper_p = Device(layout, layers, "pmos", sizing["keeper_p_w_um"], sizing["keeper_l_um"])
    for keeper, clocked in ((keeper_n, clocked_n), (keeper_p, clocked_p)):
        if keeper.height > clocked.height + 1e-6:
            fail("logen.div2 keeper widths must not exceed the clocked ones, whose rows they share")

    # HORIZONTAL PLAN
    # input, clock and keeper columns make a half, with the same margin to the straps at both ends
    pitch = round_up(max(clocked_n.width, clocked_p.width) + rules["Act_b"])
    space = rules["M1_b"] + SLACK
    gate_x = clocked_n.gate.center().x
    x0 = snap(STRAP_WIDTH + space + SHIELD_WIDTH / 2 + pitch / 2 - gate_x)
    columns = [x0 + index * pitch for index in range(3 * len(HALVES))]
    shields = [x0 + 3 * pitch * index - pitch / 2 + gate_x for index in range(len(HALVES) + 1)]
    cell_right = snap(shields[-1] + SHIELD_WIDTH / 2 + space + STRAP_WIDTH)

    # VERTICAL PLAN
    n_bottom = TAP_HEIGHT + max(rules["Act_b"], rules["pSD_c1"] + rules["pSD_d"], rules["pSD_c1"] + rules["pSD_j"],
                                clocked_n.active.bottom - clocked_n.gate.bottom + rules["Gat_d"])
    n_bottom = round_up(max(n_bottom, TAP_HEIGHT + space))
    n_top = n_bottom + clocked_n.height
    track_pitch = TRACK_WIDTH + TRACK_SPACE
    first_track = snap(n_top + space + PAD / 2)
    track_y = [snap(first_track + index * track_pitch) for index in range(len(TRACKS))]
    p_bottom = round_up(track_y[-1] + PAD / 2 + space)
    p_top = p_bottom + clocked_p.height
    well_tap = round_up(p_top + rules["pSD_e"] + rules["pSD_d"] + 2 * SLACK)
    height = well_tap + WELL_TAP_HEIGHT

    # RAILS AND TIES
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{snap(cell_right):g}u", "l": f"{TAP_HEIGHT:g}u"})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(0, 0)))
    draw.box("Metal1", 0, 0, cell_right, TAP_HEIGHT)
    well = layout.create_cell("ntap1", "SG13_dev", {"w": f"{snap(cell_right):g}u", "l": f"{WELL_TAP_HEIGHT:g}u"})
    if tap is None or well is None:
        fail("SG13_dev ptap1 or ntap1 PCell not found")
    top.insert(pya.DCellInstArray(well.cell_index(), pya.DTrans(0, well_tap)))
    draw.box("Metal1", 0, well_tap, cell_right, height)
    draw.box("NWell", 0, p_bottom - rules["NW_c"], cell_right, height + rules["NW_e"])

    # HALVES
    # every half is drawn alike; only the tracks its vias land on differ
    labels = {}
    rails = []  # per half: the VSS strips (input, keeper) and the VDD strips (input, keeper)
    run_bottom, run_top = n_top + 0.1, p_bottom - 0.1
    for number, (output, source, partner, n_clock, p_clock) in enumerate(HALVES):
        x = columns[3 * number]
        input_n = clocked_n.place(top, x, n_bottom)
        clock_n = clocked_n.place(top, x + pitch, n_bottom)
        keep_n = keeper_n.place(top, x + 2 * pitch, n_bottom)
        input_p = clocked_p.place(top, x, p_bottom)
        clock_p = clocked_p.place(top, x + pitch, p_bottom)
        keep_p = keeper_p.place(top, x + 2 * pitch, p_top - keeper_p.height)

        # rails
        rails.append(((input_n.left, keep_n.right), (input_p.left, keep_p.right)))
        for strip in (input_n.left, keep_n.right):
            draw.box("Metal1", strip.left, TAP_HEIGHT / 2, strip.right, strip.bottom + rules["Cnt_c"])
        for strip in (input_p.left, keep_p.right):
            draw.box("Metal1", strip.left, strip.top - rules["Cnt_c"], strip.right, well_tap + WELL_TAP_HEIGHT / 2)

        # stack nodes
        for lower, upper in ((input_n, clock_n), (input_p, clock_p)):
            middle = (lower.right.bottom + lower.right.top) / 2
            draw.box("Metal1", lower.right.left, middle - BRIDGE_HEIGHT / 2, upper.left.right,
                     middle + BRIDGE_HEIGHT / 2)

        # output line on the n clock drain up to the p clock drain, joined to the keeper drains in
        # each row and by a Via1 to its own track
        centre = snap(clock_n.right.center().x)
        line = pya.DBox(centre - OUTPUT_WIDTH / 2, n_bottom, centre + OUTPUT_WIDTH / 2, p_top)
        draw.box("Metal1", line.left, line.bottom, line.right, line.top)
        for keeper in (keep_n, keep_p):
            draw.box("Metal1", line.left, keeper.left.bottom, keeper.left.right, keeper.left.top)
        own = track_y[TRACKS.index(output)]
        via(draw, rules, centre, own)
        labels[output] = pya.DBox(line.left, own - PAD / 2, line.right, own + PAD / 2)

        # input gates: one poly line from the n gate to the p gate
        centre = input_n.gate.center().x
        draw.box("GatPoly", input_n.gate.left, input_n.gate.top - 0.05, input_n.gate.right,
                 input_p.gate.bottom + 0.05)
        draw.box("GatPoly", centre - RUN_WIDTH / 2, run_bottom, centre + RUN_WIDTH / 2, run_top)
        gate_pad(draw, rules, centre, track_y[TRACKS.index(source)])

        # keeper gates
        centre = keep_n.gate.center().x
        draw.box("GatPoly", keep_n.gate.left, keep_n.gate.top - 0.05, keep_n.gate.right, keep_p.gate.bottom + 0.05)
        draw.box("GatPoly", centre - RUN_WIDTH / 2, run_bottom, centre + RUN_WIDTH / 2, run_top)
        gate_pad(draw, rules, centre, track_y[TRACKS.index(partner)])

        # clock gates, the pads left of the output line
        pad_x = snap(line.left - space - PAD / 2)
        for device, y in ((clock_n, track_y[N_CLOCK_TRACK[n_clock]]), (clock_p, track_y[P_CLOCK_TRACK[p_clock]])):
            gate = device.gate
            low, high = sorted((gate.bottom if device is clock_p else gate.top, y))
            draw.box("GatPoly", gate.left, low - 0.05, gate.right, high + 0.05)
            draw.box("GatPoly", pad_x, y - rules["Cnt_a"] / 2 - rules["Cnt_d"], gate.right,
                     y + rules["Cnt_a"] / 2 + rules["Cnt_d"])
            gate_pad(draw, rules, pad_x, y)

    # TRACKS
    for y in track_y:
        draw.box("Metal2", 0, y - TRACK_WIDTH / 2, cell_right, y + TRACK_WIDTH / 2)

    # SHIELDS
    # A VSS line in Metal1 and poly between the halves and at both ends gives every gate line and
    # pad of the channel the same neighbours, so that the four outputs extract alike. In the rows it
    # merges with the rail strips on either side, VSS below and VDD above.
    for index, x in enumerate(shields):
        left, right = x - SHIELD_WIDTH / 2, x + SHIELD_WIDTH / 2
        draw.box("GatPoly", x - RUN_WIDTH / 2, run_bottom, x + RUN_WIDTH / 2, run_top)
        draw.square("Cont", x, run_bottom + RUN_WIDTH / 2, rules["Cnt_a"])
        rows = ((TAP_HEIGHT / 2, n_top, 0), (p_bottom, well_tap + WELL_TAP_HEIGHT / 2, 1))
        for row_bottom, row_top, side in rows:
            low = left if index == 0 else rails[index - 1][side][1].left
            high = right if index == len(HALVES) else rails[index][side][0].right
            draw.box("Metal1", low, row_bottom, high, row_top)
        draw.box("Metal1", left, n_top - 0.05, right, p_bottom - space)
        for row, name in enumerate(TRACKS):
            if name == "VSS":
                via(draw, rules, x, track_y[row])

    # CLOCK STRAPS
    for net, x in (("LOP", STRAP_WIDTH / 2), ("LON", cell_right - STRAP_WIDTH / 2)):
        rows = [index for index, name in enumerate(TRACKS) if name == net]
        box = pya.DBox(x - STRAP_WIDTH / 2, track_y[rows[0]] - PAD / 2,
                       x + STRAP_WIDTH / 2, track_y[rows[-1]] + PAD / 2)
        draw.box("Metal1", box.left, box.bottom, box.right, box.top)
        for index in rows:
            via(draw, rules, x, track_y[index])
        labels[net] = box

    # PORTS
    centre = snap(cell_right / 2)
    labels["VSS"] = pya.DBox(centre - 1, 0, centre + 1, TAP_HEIGHT)
    labels["VDD"] = pya.DBox(centre - 1, well_tap, centre + 1, height)
    for net in ("LOP", "LON", "D0", "D90", "D180", "D270", "VDD", "VSS"):
        box = labels[net]
        draw.label("Metal1", net, box.left, box.bottom, box.right, box.top)

    layout.write(out_path)
    print(f"div2 layout: {cell_right:g} um wide, {height:g} um high, written to {out_path}")


if __name__ == "__main__":
    build(globals().get("sizing", "sizing/hrm6p.json"), globals().get("out", "build/gds/div2.gds"))
