import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cellkit import fail, new_cell, read_section, snap  # noqa: E402
from pc8 import (RAIL_HEIGHT, STRAP_WIDTH, TIE_MARGIN, Device, check_strips, draw_rails,  # noqa: E402
                 place_inverter, round_up, strap_plan)

ROW_SPACE = 0.35        # tie to device row
LINES = 8
GRID_NM = 5
MAX_FINGERS = 32        # as the netlist writer allows
P_TO_N = 2.0
TRACK_WIDTH = 0.2       # Metal2 tracks of the inner nodes
TRACK_SPACE = 0.4
OUTPUT_WIDTH = 1.0      # Metal2 output track, about 1.9 mA rms into 300 fF with 60 ps edges at 864 MHz
SHIELD_WIDTH = 0.16     # VSS strap between neighbour lines


# SIZING

def to_nm(value, where, path):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        fail(f"sizing file {path} lacks a positive logen.lodrv.{where}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID_NM:
        fail(f"sizing file {path}: logen.lodrv.{where} = {value} um is off the {GRID_NM} nm grid")
    return nm


def read_sizing(path):
    """Gate length and, for each inverter of a line, the finger count and the NMOS and PMOS finger widths in um."""
    section = read_section(path, "logen", ()).get("lodrv")
    if not isinstance(section, dict):
        fail(f"sizing file {path} has no logen.lodrv section")
    length = to_nm(section.get("length_um"), "length_um", path)
    p_to_n = section.get("p_to_n", P_TO_N)
    if isinstance(p_to_n, bool) or not isinstance(p_to_n, (int, float)) or not p_to_n > 0:
        fail(f"sizing file {path} lacks a positive logen.lodrv.p_to_n")
    inverters = section.get("inverters")
    if not isinstance(inverters, list) or not inverters:
        fail(f"sizing file {path}: logen.lodrv.inverters must list at least one inverter")

    # the same nanometre rounding as the netlist
    sizes = []
    for index, inverter in enumerate(inverters):
        where = f"inverters[{index}]"
        if not isinstance(inverter, dict):
            fail(f"sizing file {path}: logen.lodrv.{where} is not an object")
        fingers = inverter.get("fingers")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or not 1 <= fingers <= MAX_FINGERS:
            fail(f"sizing file {path}: logen.lodrv.{where}.fingers must be a whole number from 1 to {MAX_FINGERS}")
        n_width = to_nm(inverter.get("w_um"), f"{where}.w_um", path)
        p_width = round(n_width * p_to_n)
        if p_width % GRID_NM:
            fail(f"sizing file {path}: logen.lodrv.{where} gives a PMOS finger of {p_width} nm, "
                 f"off the {GRID_NM} nm grid")
        sizes.append((fingers, n_width / 1000, p_width / 1000))
    return length / 1000, sizes


# LINE PLAN

def line_columns(sizes):
    """Inverter index of each column of a line, fingers of one inverter side by side."""
    return [stage for stage, (fingers, _, _) in enumerate(sizes) for _ in range(fingers)]


def node_vias(columns, node, gate_x, drain_x, pitch):
    """x of the Via1 cuts of node j of a line: the drains of inverter j - 1 and the gates of inverter j.

    Node 0 is the input and the last node the output."""
    return [snap(column * pitch + (drain_x if stage == node - 1 else gate_x))
            for column, stage in enumerate(columns) if stage in (node - 1, node)]


def track_span(xs, rules, minimum):
    left = min(xs) - rules["V1_a"] / 2 - rules["Mn_c1"]
    right = max(xs) + rules["V1_a"] / 2 + rules["Mn_c1"]
    grow = max(0.0, minimum - (right - left)) / 2
    return snap(left - grow), snap(right + grow)


def via_column(width, rules):
    """Offsets of the Via1 cuts stacked on a strap under a track of the given width."""
    count = max(1, math.floor((width - 2 * rules["Mn_c1"] - rules["V1_a"]) / (rules["V1_a"] + rules["V1_b"]) + 1e-9)
                + 1)
    pitch = rules["V1_a"] + rules["V1_b"]
    return [snap((index - (count - 1) / 2) * pitch) for index in range(count)]


def draw_vias(draw, rules, x, y, width):
    for offset in via_column(width, rules):
        draw.square("Via1", x, y + offset, rules["V1_a"])


def build(sizing_path, out_path):
    length, sizes = read_sizing(sizing_path)
    rules, layers, layout, top, draw = new_cell("lodrv")

    stages = len(sizes)
    devices = {stage: (Device(layout, layers, "nmos", n_width, length),
                       Device(layout, layers, "pmos", p_width, length))
               for stage, (_, n_width, p_width) in enumerate(sizes)}
    sample = check_strips(devices)

    # HORIZONTAL PLAN
    drain_x, drain_strap, gate_strap, gate_x, head, pitch = strap_plan(sample, rules)
    columns = line_columns(sizes)

    # room for the shield between two lines
    shield_room = 2 * rules["M1_b"] + SHIELD_WIDTH
    free = pitch - drain_strap[1] + min(sample.source.left, gate_strap[0])
    spacing = round_up(max(0.0, shield_room - free))
    line_pitch = snap(len(columns) * pitch + spacing)
    shield_x = snap((drain_strap[1] - pitch - spacing + min(sample.source.left, gate_strap[0])) / 2)

    # VERTICAL PLAN
    # NMOS tops and PMOS bottoms line up on the gap, which holds the gate contacts and the tracks
    n_height = max(pair[0].height for pair in devices.values())
    p_height = max(pair[1].height for pair in devices.values())
    gate_overhang = sample.active.bottom - sample.gate.bottom
    n_bottom = RAIL_HEIGHT + round_up(max(ROW_SPACE, rules["pSD_c1"] + rules["pSD_j"],
                                          gate_overhang + rules["Gat_d"]))
    n_top = n_bottom + n_height
    contact_offset = max(rules["Cnt_e"], rules["M1_b"] + rules["M1_c1"])
    n_contact = n_top + contact_offset
    gate_bottom = n_contact - rules["M1_c1"]

    # inner nodes alternate between two tracks, the output has a wide one of its own
    first_track = snap(n_contact + rules["Cnt_a"] + rules["Mn_b"] + TRACK_WIDTH / 2)
    inner_y = (first_track, snap(first_track + TRACK_WIDTH + TRACK_SPACE))
    output_y = snap(inner_y[1] + TRACK_WIDTH / 2 + TRACK_SPACE + OUTPUT_WIDTH / 2)
    track_y = [inner_y[node % 2] for node in range(stages)] + [output_y]
    track_width = [TRACK_WIDTH] * stages + [OUTPUT_WIDTH]
    p_contact = snap(output_y + OUTPUT_WIDTH / 2 + rules["Mn_b"])
    gate_top = p_contact + rules["Cnt_a"] + rules["M1_c1"]

    # the PMOS implant and well reach below its active, and the NMOS must clear both
    implant = layout.layer(*layers[0]["pSD"])
    implants = {}
    for stage, (_, pmos) in devices.items():
        implants[stage] = pya.DBox()
        for shape in pmos.cell.shapes(implant).each():
            implants[stage] += shape.dbox
        if implants[stage].empty():
            fail("the PMOS PCell came out without its pSD implant")
    implant_under = max(pmos.active.bottom - implants[stage].bottom for stage, (_, pmos) in devices.items())
    p_bottom = round_up(max(p_contact + rules["Cnt_a"] + contact_offset,
                            n_top + rules["NW_c"] + rules["NW_d"],
                            n_top + implant_under + rules["pSD_d"]))
    p_top = p_bottom + p_height
    implant_over = max(implants[stage].top - pmos.active.top for stage, (_, pmos) in devices.items())
    tie_bottom = p_top + round_up(max(ROW_SPACE, implant_over + rules["pSD_d"],
                                      gate_overhang + rules["Gat_d"]))
    height = tie_bottom + RAIL_HEIGHT

    # TRACKS
    # The dummy column at each row end carries the part of a neighbour line's tracks that falls inside the
    # cell, so the end lines see the track ends that the inner lines see.
    minimum = rules["Mn_d"] / TRACK_WIDTH
    spans = [track_span(node_vias(columns, node, gate_x, drain_x, pitch), rules, minimum)
             for node in range(stages + 1)]
    previous, following = snap(-pitch - spacing), LINES * line_pitch
    left = snap(previous + gate_strap[0] - TIE_MARGIN)
    right = snap(following + drain_strap[1] + TIE_MARGIN)
    ends = [(node, spans[node][0] + origin, spans[node][1] + origin)
            for origin in (-line_pitch, following) for node in range(stages + 1)]
    ends = [(node, start, end) for node, start, end in ends if end > left and start < right]
    for node, start, end in ends:
        if start < left and end - left < minimum:
            left = snap(end - minimum)
        if end > right and right - start < minimum:
            right = snap(start + minimum)

    # TIES AND RAILS
    draw_rails(layout, top, draw, rules, left, right, p_bottom, tie_bottom)

    # LINES
    gate = sample.gate
    for line in range(LINES):
        origin = snap(line * line_pitch)
        for column, stage in enumerate(columns):
            x = snap(origin + column * pitch)
            nmos, pmos = devices[stage]
            n_at, p_at = place_inverter(top, draw, rules, (nmos, pmos), x,
                                        (n_top, p_bottom, tie_bottom, n_contact, p_contact), (gate, gate_x, head))
            draw.box("Metal1", x + gate_strap[0], gate_bottom, x + gate_strap[1], gate_top)
            draw.box("Metal1", x + drain_strap[0], nmos.drain.transformed(n_at).bottom, x + drain_strap[1],
                     pmos.drain.transformed(p_at).top)
            draw_vias(draw, rules, x + gate_x, track_y[stage], TRACK_WIDTH)
            draw_vias(draw, rules, x + drain_x, track_y[stage + 1], track_width[stage + 1])
        for node, (start, end) in enumerate(spans):
            draw.box("Metal2", origin + start, track_y[node] - track_width[node] / 2, origin + end,
                     track_y[node] + track_width[node] / 2)

        # the ports are the input and output tracks, so the level above joins the wide output track
        for name, node in ((f"I{line}", 0), (f"O{line}", stages)):
            start, end = spans[node]
            draw.label("Metal2", name, origin + start, track_y[node] - track_width[node] / 2, origin + end,
                       track_y[node] + track_width[node] / 2)

    # ROW ENDS
    # The straps of the last column of a line left of line 0 and of the first column of a line right of
    # line 7, tied to VSS, give the end lines the neighbours of the inner ones.
    for x, stage in ((previous, columns[-1]), (following, columns[0])):
        pmos = devices[stage][1]
        draw.box("Metal1", x + gate_strap[0], gate_bottom, x + gate_strap[1], gate_top)
        draw.box("Metal1", x + gate_strap[1], gate_bottom, x + drain_strap[0], gate_bottom + STRAP_WIDTH)
        draw.box("Metal1", x + drain_strap[0], RAIL_HEIGHT / 2, x + drain_strap[1], p_bottom + pmos.drain.top)
        draw_vias(draw, rules, x + gate_x, track_y[stage], TRACK_WIDTH)
        draw_vias(draw, rules, x + drain_x, track_y[stage + 1], track_width[stage + 1])
    for node, start, end in ends:
        draw.box("Metal2", max(start, left), track_y[node] - track_width[node] / 2, min(end, right),
                 track_y[node] + track_width[node] / 2)
    first_n = devices[columns[0]][0]
    draw.box("Metal1", following + sample.source.left, RAIL_HEIGHT / 2, following + sample.source.right,
             n_top - first_n.height + first_n.source.top)
    draw.box("Metal1", following + sample.source.left, p_bottom, following + sample.source.right,
             tie_bottom + RAIL_HEIGHT / 2)

    # SHIELDS
    # A VSS strap stands between neighbour lines, so that no input couples to the output of the line before.
    # Without it every input but that of line 0, beside the dummy, would.
    last, first = implants[columns[-1]], implants[columns[0]]
    gap = (first.left + line_pitch) - (last.right + (len(columns) - 1) * pitch)
    for line in range(LINES + 1):
        x = line * line_pitch
        draw.box("Metal1", x + shield_x - SHIELD_WIDTH / 2, RAIL_HEIGHT / 2, x + shield_x + SHIELD_WIDTH / 2,
                 gate_top)

        # the implants of neighbour lines are joined where the shield leaves them too close, and the row ends
        # get the same piece so that every line is drawn alike
        if 0 < gap < rules["pSD_b"]:
            draw.box("pSD", x - gap + first.left, p_bottom + max(last.bottom, first.bottom), x + first.left,
                     p_bottom + min(last.top, first.top))

    # SUPPLY PINS
    draw.label("Metal1", "VSS", left, 0, right, RAIL_HEIGHT)
    draw.label("Metal1", "VDD", left, tie_bottom, right, height)

    layout.write(out_path)
    box = top.dbbox()
    print(f"lodrv layout: {LINES} lines of {len(columns)} columns at {pitch:g} um, line pitch {line_pitch:g} um, "
          f"{box.width():g} x {box.height():g} um ({box.width() * box.height():.1f} um2), written to {out_path}")


if __name__ == "__main__":
    build(globals().get("sizing", "sizing/hrm6p.json"), globals().get("out", "build/gds/lodrv.gds"))
