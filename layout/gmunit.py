import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cellkit import Device, fail, new_cell, read_section, snap  # noqa: E402

TAP_HEIGHT = 0.6        # substrate tie and VSS rail
BAR_WIDTH = 0.4         # Metal1 bar joining a tail to its two switches
TRACK_WIDTH = 0.4       # Metal2 LO tracks
OUTPUT_VIAS = 2         # Via1 cuts from each switch drain to its output track
SIZES = ("gm_w_um", "gm_l_um", "switch_w_um", "switch_l_um")


def round_up(value, grid=0.01):
    return round(math.ceil(round(value / grid, 6)) * grid, 4)


# SIZING

def read_sizing(path):
    sizing = read_section(path, "postgain", SIZES)
    for key in SIZES:
        if not isinstance(sizing[key], (int, float)) or sizing[key] <= 0:
            fail(f"sizing file {path} lacks a positive postgain.{key}")
    return {key: sizing[key] for key in SIZES}


# DEVICES

def place(top, device, x, y):
    top.insert(pya.DCellInstArray(device.cell.cell_index(), pya.DTrans(x, y)))
    return pya.DTrans(x, y)


def contact_bottom(rules, channel_top, below):
    """Lowest gate contact whose Metal1, reaching below it by the given margin, clears the channel strips."""
    return snap(channel_top + max(rules["Cnt_e"], rules["M1_b"] + below))


def gate_contact(draw, rules, device, at, centre, below):
    """Contact on a poly head above the channel; returns the contact."""
    gate = device.gate.transformed(at)
    channel_top = device.active.transformed(at).top
    bottom = contact_bottom(rules, channel_top, below)
    contact = pya.DBox(centre - rules["Cnt_a"] / 2, bottom, centre + rules["Cnt_a"] / 2, bottom + rules["Cnt_a"])

    head_bottom = bottom - rules["Cnt_d"]
    draw.box("GatPoly", min(gate.left, contact.left - rules["Cnt_d"]), head_bottom,
             max(gate.right, contact.right + rules["Cnt_d"]), contact.top + rules["Cnt_d"])
    draw.box("GatPoly", gate.left, channel_top + rules["Gat_d"], gate.right, head_bottom)
    draw.box("Cont", contact.left, contact.bottom, contact.right, contact.top)
    return contact


def via(draw, rules, x, y, count=1):
    """Column of Via1 cuts centred on (x, y)."""
    step = rules["V1_a"] + rules["V1_b"]
    for index in range(count):
        draw.square("Via1", x, y + (index - (count - 1) / 2) * step, rules["V1_a"])


def build(sizing_path, out_path):
    sizing = read_sizing(sizing_path)
    rules, layers, layout, top, draw = new_cell("gmunit")

    gm = Device(layout, layers, "nmos", sizing["gm_w_um"], sizing["gm_l_um"])
    switch = Device(layout, layers, "nmos", sizing["switch_w_um"], sizing["switch_l_um"])

    # landings: a square one under the input pins, narrow risers and via pads on the switches
    landing = round_up(max(rules["Cnt_a"] + 2 * rules["M1_c1"], rules["V1_a"] + 2 * rules["V1_c1"],
                           math.sqrt(rules["M1_d"])))
    riser = max(rules["M1_a"], rules["Cnt_a"] + 2 * rules["M1_c"], rules["V1_a"] + 2 * rules["V1_c"])
    cuts = OUTPUT_VIAS * rules["V1_a"] + (OUTPUT_VIAS - 1) * rules["V1_b"]
    drain_pad = (riser, cuts + 2 * rules["V1_c1"])
    head = rules["Cnt_a"] + 2 * rules["Cnt_d"]
    track_space = rules["Mn_e"] if TRACK_WIDTH > rules["Mn_e_w"] else rules["Mn_b"]
    track_pitch = TRACK_WIDTH + track_space
    output_width = cuts + 2 * rules["Mn_c1"]
    output_pitch = output_width + (rules["Mn_e"] if output_width > rules["Mn_e_w"] else rules["Mn_b"])
    wide_space = rules["M1_e"]

    # HORIZONTAL PLAN
    # switch pitch, then one half (tail device under a switch pair) repeated once
    pitch = round_up(max(switch.width + rules["Act_b"],
                   switch.right.center().x + drain_pad[0] / 2 + rules["M1_b"] - switch.left.left,
                   riser + rules["M1_b"], max(head, switch.gate.width()) + rules["Gat_b"]))
    tail_x = snap(pitch / 2 + switch.left.center().x - gm.left.center().x)
    content_left = min(0.0, tail_x)
    content_right = max(pitch + switch.width, tail_x + gm.width)
    half = round_up(max(2 * pitch, content_right - content_left + rules["Act_b"]))
    margin = snap((half - (content_right - content_left)) / 2)
    first = margin - content_left
    width = 2 * half

    # VERTICAL PLAN
    tail_y = TAP_HEIGHT + max(rules["Act_b"], rules["pSD_c1"] + rules["pSD_d"], rules["pSD_c1"] + rules["pSD_j"],
                              gm.active.bottom - gm.gate.bottom + rules["Gat_d"])
    tail_top = tail_y + gm.height
    input_margin = (landing - rules["Cnt_a"]) / 2
    input_contact_y = contact_bottom(rules, tail_top, input_margin)
    input_top = input_contact_y + rules["Cnt_a"] + input_margin
    input_head_top = input_contact_y + rules["Cnt_a"] + rules["Cnt_d"]
    bar_bottom = input_top + wide_space
    bar_top = bar_bottom + BAR_WIDTH
    switch_y = round_up(max(bar_top + wide_space,
                      input_head_top + rules["Gat_b"] + switch.active.bottom - switch.gate.bottom), 0.005)
    switch_top = switch_y + switch.height
    middle = snap(switch_y + switch.height / 2)
    output_y = {"OUTP": snap(middle - output_pitch / 2), "OUTN": snap(middle + output_pitch / 2)}
    if output_pitch + drain_pad[1] > switch.height:
        fail(f"postgain.switch_w_um {switch.height:g} leaves no room for both output tracks over the switches")

    # DEVICES
    # MA on the DP tail under S1 and S2, MB on the DN tail under S3 and S4
    inputs = ["INP", "INN"]
    switches = [("LOA", "OUTP"), ("LOB", "OUTN"), ("LOA", "OUTN"), ("LOB", "OUTP")]
    labels = {}

    tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{width:g}u", "l": f"{TAP_HEIGHT:g}u"})
    top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(0, 0)))
    draw.box("Metal1", 0, 0, width, TAP_HEIGHT)

    switch_at, sources = [], []
    for index in range(len(switches)):
        x = first + (index // 2) * half + (index % 2) * pitch
        switch_at.append(place(top, switch, x, switch_y))

    for number, input_net in enumerate(inputs):
        x = first + number * half + tail_x
        at = place(top, gm, x, tail_y)

        # input gate, kept clear of the tail strip beside it
        centre = gm.gate.transformed(at).center().x
        centre = snap(max(centre, gm.left.transformed(at).right + rules["M1_b"] + landing / 2))
        contact = gate_contact(draw, rules, gm, at, centre, input_margin)
        pad = contact.enlarged(input_margin, input_margin)
        draw.box("Metal1", pad.left, pad.bottom, pad.right, pad.top)
        labels[input_net] = pad

        # right strip is the source, down to the rail
        source = gm.right.transformed(at)
        draw.box("Metal1", source.left, TAP_HEIGHT / 2, source.right, source.bottom + rules["Cnt_c"])
        sources.append(source.center().x)

        # left strip is the tail, up to a bar under the switch pair
        pair = switch_at[2 * number:2 * number + 2]
        left = switch.left.transformed(pair[0]).left
        right = switch.left.transformed(pair[1]).right
        draw.box("Metal1", left, bar_bottom, right, bar_top)
        strip = gm.left.transformed(at)
        draw.box("Metal1", strip.left, strip.top - rules["Cnt_c"], strip.right, bar_bottom + BAR_WIDTH / 2)
        for placed in pair:
            strip = switch.left.transformed(placed)
            draw.box("Metal1", strip.left, bar_top - BAR_WIDTH / 2, strip.right, strip.bottom + rules["Cnt_c"])

    # LO tracks sit above the gate contacts, every riser crossing both
    contact_top = contact_bottom(rules, switch_top, rules["M1_c1"]) + rules["Cnt_a"]
    lo_a = snap(contact_top + rules["V1_a"] / 2)
    lo_y = {"LOA": lo_a, "LOB": snap(lo_a + track_pitch)}
    riser_top = lo_y["LOB"] + rules["V1_a"] / 2 + rules["V1_c1"]

    for index, (gate_net, drain_net) in enumerate(switches):
        at = switch_at[index]
        centre = snap(switch.gate.transformed(at).center().x)
        contact = gate_contact(draw, rules, switch, at, centre, rules["M1_c1"])
        rise = pya.DBox(centre - riser / 2, contact.bottom - rules["M1_c1"], centre + riser / 2, riser_top)
        draw.box("Metal1", rise.left, rise.bottom, rise.right, rise.top)
        via(draw, rules, centre, lo_y[gate_net])
        labels.setdefault(gate_net, rise)

        # drain to its output track
        drain_x = snap(switch.right.transformed(at).center().x)
        y = output_y[drain_net]
        pad = pya.DBox(drain_x, y, drain_x, y).enlarged(drain_pad[0] / 2, drain_pad[1] / 2)
        draw.box("Metal1", pad.left, pad.bottom, pad.right, pad.top)
        via(draw, rules, drain_x, y, OUTPUT_VIAS)
        labels.setdefault(drain_net, pad)

    # TRACKS
    for y in output_y.values():
        draw.box("Metal2", 0, y - output_width / 2, width, y + output_width / 2)
    for y in lo_y.values():
        draw.box("Metal2", 0, y - TRACK_WIDTH / 2, width, y + TRACK_WIDTH / 2)

    # PORTS
    # the extracted netlist takes each port where its text is, so VSS sits midway between the two sources
    centre = snap(sum(sources) / 2)
    labels["VSS"] = pya.DBox(centre - TAP_HEIGHT / 2, 0, centre + TAP_HEIGHT / 2, TAP_HEIGHT)
    for net in ("INP", "INN", "LOA", "LOB", "OUTP", "OUTN", "VSS"):
        box = labels[net]
        draw.label("Metal1", net, box.left, box.bottom, box.right, box.top)

    layout.write(out_path)
    print(f"gmunit layout: {width:g} um pitch, {top.dbbox().height():g} um high, written to {out_path}")


if __name__ == "__main__":
    build(globals().get("sizing", "sizing/hrm6p.json"), globals().get("out", "build/gds/gmunit.gds"))
