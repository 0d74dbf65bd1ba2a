import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cellkit import fail, new_cell, read_section, snap  # noqa: E402
from pc8 import (RAIL_HEIGHT, STRAP_WIDTH, Device, check_strips, draw_rails, place_inverter,  # noqa: E402
                 round_up, strap_plan)

ROW_SPACE = 0.35        # tie to device row
LINES = 8
SIZE_KEYS = ("first_w_um", "second_w_um", "length_um", "p_to_n")


# SIZING

def read_sizing(path):
    """Gate length and the (NMOS, PMOS) widths in um of the first and the second inverter."""
    section = read_section(path, "logen", ()).get("lobuf")
    if not isinstance(section, dict):
        fail(f"sizing file {path} has no logen.lobuf section")
    for key in SIZE_KEYS:
        value = section.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            fail(f"sizing file {path} lacks a positive logen.lobuf.{key}")

    # the same nanometre rounding as the netlist
    widths = {}
    for stage in ("first", "second"):
        n_width = round(section[f"{stage}_w_um"] * 1000)
        widths[stage] = (n_width / 1000, round(n_width * section["p_to_n"]) / 1000)
    return section["length_um"], widths


def build(sizing_path, out_path):
    length, widths = read_sizing(sizing_path)
    rules, layers, layout, top, draw = new_cell("lobuf")

    devices = {stage: (Device(layout, layers, "nmos", n_width, length),
                       Device(layout, layers, "pmos", p_width, length))
               for stage, (n_width, p_width) in widths.items()}
    sample = check_strips(devices)

    # HORIZONTAL PLAN
    # the strap plan of the corrector rows
    drain_x, drain_strap, gate_strap, gate_x, head, pitch = strap_plan(sample, rules)
    line_pitch = 2 * pitch

    # one spare inverter position at each row end for the end straps
    previous = -pitch
    following = LINES * line_pitch
    left = snap(previous + drain_strap[0] - ROW_SPACE)
    right = snap(following + drain_strap[1] + ROW_SPACE)

    # VERTICAL PLAN
    # NMOS tops and PMOS bottoms line up on the gap, which holds the gate contacts and the middle node
    n_height = max(pair[0].height for pair in devices.values())
    p_height = max(pair[1].height for pair in devices.values())
    gate_overhang = sample.active.bottom - sample.gate.bottom
    n_bottom = RAIL_HEIGHT + round_up(max(ROW_SPACE, rules["pSD_c1"] + rules["pSD_j"],
                                          gate_overhang + rules["Gat_d"]))
    n_top = n_bottom + n_height
    contact_offset = max(rules["Cnt_e"], rules["M1_b"] + rules["M1_c1"])
    n_contact = n_top + contact_offset
    p_contact = n_contact + rules["Cnt_a"] + 2 * rules["Cnt_d"] + rules["Gat_b"]

    # the PMOS implant and well reach below its active, and the NMOS must clear both
    implant = layout.layer(*layers[0]["pSD"])
    pmos_cells = [pair[1] for pair in devices.values()]
    implant_under = max([pmos.active.bottom - shape.dbox.bottom for pmos in pmos_cells
                         for shape in pmos.cell.shapes(implant).each()] + [0.0])
    p_bottom = round_up(max(p_contact + rules["Cnt_a"] + contact_offset,
                            n_top + rules["NW_c"] + rules["NW_d"],
                            n_top + implant_under + rules["pSD_d"]))
    p_top = p_bottom + p_height
    implant_over = max([shape.dbox.top - pmos.active.top for pmos in pmos_cells
                        for shape in pmos.cell.shapes(implant).each()] + [0.0])
    tie_bottom = p_top + round_up(max(ROW_SPACE, implant_over + rules["pSD_d"],
                                      gate_overhang + rules["Gat_d"]))
    height = tie_bottom + RAIL_HEIGHT
    gate_bottom = n_contact - rules["M1_c1"]
    gate_top = p_contact + rules["Cnt_a"] + rules["M1_c1"]
    middle_y = snap((gate_bottom + gate_top) / 2)

    # TIES AND RAILS
    draw_rails(layout, top, draw, rules, left, right, p_bottom, tie_bottom)

    # LINES
    gate = sample.gate
    labels = []
    for line in range(LINES):
        for index, stage in enumerate(("first", "second")):
            x = snap(line * line_pitch + index * pitch)
            nmos, pmos = devices[stage]
            n_at, p_at = place_inverter(top, draw, rules, (nmos, pmos), x,
                                        (n_top, p_bottom, tie_bottom, n_contact, p_contact), (gate, gate_x, head))

            # gate and drain straps
            draw.box("Metal1", x + gate_strap[0], gate_bottom, x + gate_strap[1], gate_top)
            drain_bottom = nmos.drain.transformed(n_at).bottom
            drain_top = pmos.drain.transformed(p_at).top
            draw.box("Metal1", x + drain_strap[0], drain_bottom, x + drain_strap[1], drain_top)

        # middle node, first drain to second gate across the gap
        x = snap(line * line_pitch)
        draw.box("Metal1", x + drain_strap[0], middle_y - STRAP_WIDTH / 2, x + pitch + gate_strap[1],
                 middle_y + STRAP_WIDTH / 2)
        labels.append((f"I{line}", x + gate_strap[0], x + gate_strap[1]))
        labels.append((f"O{line}", x + pitch + drain_strap[0], x + pitch + drain_strap[1]))

    # ROW ENDS
    # The straps of a second inverter left of line 0 and of a first inverter right of line 7 give the end lines
    # the coupling of the inner ones. Their gate and drain straps are tied to VSS.
    first_n, first_p = devices["first"]
    ends = ((previous, devices["second"][1]), (following, first_p))
    for x, pmos in ends:
        draw.box("Metal1", x + gate_strap[0], gate_bottom, x + gate_strap[1], gate_top)
        draw.box("Metal1", x + gate_strap[1], middle_y - STRAP_WIDTH / 2, x + drain_strap[0],
                 middle_y + STRAP_WIDTH / 2)
        draw.box("Metal1", x + drain_strap[0], RAIL_HEIGHT / 2, x + drain_strap[1], p_bottom + pmos.drain.top)
    draw.box("Metal1", following + sample.source.left, RAIL_HEIGHT / 2, following + sample.source.right,
             n_top - first_n.height + first_n.source.top)
    draw.box("Metal1", following + sample.source.left, p_bottom, following + sample.source.right,
             tie_bottom + RAIL_HEIGHT / 2)

    # PORTS
    for name, strap_left, strap_right in labels:
        draw.label("Metal1", name, strap_left, gate_bottom, strap_right, gate_top)
    draw.label("Metal1", "VSS", left, 0, right, RAIL_HEIGHT)
    draw.label("Metal1", "VDD", left, tie_bottom, right, height)

    layout.write(out_path)
    box = top.dbbox()
    print(f"lobuf layout: {LINES} lines at {line_pitch:g} um, {box.width():g} x {box.height():g} um "
          f"({box.width() * box.height():.1f} um2), written to {out_path}")


if __name__ == "__main__":
    build(globals().get("sizing", "sizing/hrm6p.json"), globals().get("out", "build/gds/lobuf.gds"))
