import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cellkit  # noqa: E402
from cellkit import fail, new_cell, read_section, snap  # noqa: E402

RAIL_HEIGHT = 1.0       # supply rails over the substrate and well ties
ROW_SPACE = 0.35        # tie to device row
TRACK_WIDTH = 0.2       # Metal2 phase tracks
TRACK_SPACE = 0.6       # wider only lengthens the drain straps for no net gain
STRAP_WIDTH = 0.21      # Metal1 gate and drain straps, wide enough for Via1
DRAIN_OVERLAP = 0.3     # drain strap over the PCell drain strip
PAD_WIDTH = 0.5         # Metal2 pads under and over the tracks, one pair on every gate
PAD_HEIGHT = 0.3
TIE_MARGIN = 0.4        # end strap to the end of the ties
STAGE_KEYS = ("unit_w_um", "ratio", "length_um")
P_TO_N = 2.0
COLUMN_ORDER = ("C", "A", "BL", "BS")   # inverters of one output, left to right
LARGE_SETS = ("A", "BL")


class StageError(ValueError):
    pass


def round_up(value, grid=0.01):
    return round(math.ceil(round(value / grid, 6)) * grid, 4)


# INVERTER TYPE

def inverter_type(name):
    return "L" if set_of(name) in LARGE_SETS else "S"


def set_of(name):
    return name.rstrip("0123456789")


# SIZING

def read_sizing(path, cell):
    """Gate length and the (NMOS, PMOS) widths in um of each inverter type of one stage."""
    stage = read_section(path, "logen", ()).get(cell)
    if not isinstance(stage, dict):
        fail(f"sizing file {path} has no logen.{cell} section")
    values = {"p_to_n": P_TO_N, **stage}
    for key in STAGE_KEYS + ("p_to_n",):
        value = values.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            fail(f"sizing file {path} lacks a positive logen.{cell}.{key}")

    # the same nanometre rounding as the netlist, so the two never differ by a grid step
    unit = round(values["unit_w_um"] * 1000)
    large = round(values["unit_w_um"] * values["ratio"] * 1000)
    p_to_n = values["p_to_n"]
    widths = {"S": (unit / 1000, round(unit * p_to_n) / 1000),
              "L": (large / 1000, round(large * p_to_n) / 1000)}
    return values["length_um"], widths


# NETLIST

def read_stage(path, cell):
    """Ports of the stage and its inverters, each name with its input and output net, in netlist order."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StageError(f"cannot read {path}: {error.strerror}") from None

    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            break
        elif inside:
            if not keyword.startswith("x") or len(words) < 6:
                raise StageError(f"{path}: line not read as a device: {line}")
            name, drain, gate, source, bulk, model = words[:6]
            devices[name[1:]] = (drain, gate, source, bulk, model.lower())
    else:
        raise StageError(f"{path}: no complete .subckt {cell}")

    inverters = {}
    for name, (drain, gate, source, bulk, model) in devices.items():
        base, polarity = name[:-1], name[-1:].upper()
        rail, kind = {"N": ("VSS", "nmos"), "P": ("VDD", "pmos")}.get(polarity, (None, None))
        if rail is None or kind not in model or source != rail or bulk != rail:
            raise StageError(f"{path}: X{name} is not an inverter half ({kind or 'N or P'} with source "
                             f"and bulk on {rail or 'a rail'})")
        if inverters.setdefault(base, (gate, drain)) != (gate, drain):
            raise StageError(f"{path}: the two halves of inverter {base} differ in input or output")
    for base in inverters:
        if f"{base}N" not in devices or f"{base}P" not in devices:
            raise StageError(f"{path}: inverter {base} lacks its NMOS or PMOS")
    return ports, inverters


def plan_columns(ports, inverters):
    """One column for each output net, in port order, with its drivers in COLUMN_ORDER."""
    columns = []
    outputs = [port for port in ports if any(output == port for _, output in inverters.values())]
    for net in outputs:
        members = [name for name, (_, output) in inverters.items() if output == net]
        if any(set_of(name) not in COLUMN_ORDER for name in members):
            raise StageError(f"driver of {net} outside the sets {', '.join(COLUMN_ORDER)}")
        members.sort(key=lambda name: COLUMN_ORDER.index(set_of(name)))
        columns.append(members)
    if not columns or any([set_of(name) for name in members] != list(COLUMN_ORDER) for members in columns):
        raise StageError(f"every output must have exactly one driver of each set {', '.join(COLUMN_ORDER)}")

    for name, (input_net, output) in inverters.items():
        if output not in ports:
            raise StageError(f"inverter {name} drives {output}, which is no port")
        if input_net not in outputs:
            if input_net not in ports:
                raise StageError(f"inverter {name} takes {input_net}, which is neither a port nor an output")
            if sum(1 for other, _ in inverters.values() if other == input_net) != 1:
                raise StageError(f"input port {input_net} feeds more than one gate")
    return outputs, columns


# DEVICES

class Device(cellkit.Device):
    """A device whose left strip is its source and right strip its drain."""

    @property
    def source(self):
        return self.left

    @property
    def drain(self):
        return self.right


# SHARED WITH THE LINE BUFFERS

def check_strips(devices):
    """Every device's source, drain and gate strips sit where the sample's do, so one strap plan serves all."""
    sample = next(iter(devices.values()))[0]
    strips = [(box.left, box.right) for box in (sample.source, sample.drain, sample.gate)]
    if any([(box.left, box.right) for box in (device.source, device.drain, device.gate)] != strips
           for pair in devices.values() for device in pair):
        fail("the NMOS and PMOS PCells place their strips differently, so one strap plan cannot serve both")
    return sample


def strap_plan(sample, rules):
    """Drain strap, gate strap one Metal1 space to its left, gate head and inverter pitch, in device coordinates."""
    drain_x = snap(sample.drain.center().x)
    drain_strap = (drain_x - STRAP_WIDTH / 2, drain_x + STRAP_WIDTH / 2)
    gate_strap = (drain_strap[0] - rules["M1_b"] - STRAP_WIDTH, drain_strap[0] - rules["M1_b"])
    gate_x = snap((gate_strap[0] + gate_strap[1]) / 2)
    head = (min(sample.gate.left, gate_x - rules["Cnt_a"] / 2 - rules["Cnt_d"]),
            max(sample.gate.right, gate_x + rules["Cnt_a"] / 2 + rules["Cnt_d"]))
    pitch = round_up(max(sample.width + rules["Act_b"],
                         drain_strap[1] + rules["M1_b"] - sample.source.left,
                         head[1] - head[0] + rules["Gat_b"]))
    return drain_x, drain_strap, gate_strap, gate_x, head, pitch


def draw_rails(layout, top, draw, rules, left, right, p_bottom, tie_bottom):
    """Substrate and well ties under Metal1 rails, and the well over the PMOS row."""
    height = tie_bottom + RAIL_HEIGHT
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{snap(right - left):g}u", "l": f"{RAIL_HEIGHT:g}u"})
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{snap(right - left):g}u", "l": f"{RAIL_HEIGHT:g}u"})
    top.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(left, 0)))
    top.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(left, tie_bottom)))
    draw.box("Metal1", left, 0, right, RAIL_HEIGHT)
    draw.box("Metal1", left, tie_bottom, right, height)
    draw.box("NWell", left - rules["NW_e"], p_bottom - rules["NW_c"], right + rules["NW_e"], height + rules["NW_e"])


def place_inverter(top, draw, rules, pair, x, rows, plan):
    """One NMOS and PMOS at x with their sources on the rails and their gate heads and contacts.

    rows is (n_top, p_bottom, tie_bottom, n_contact, p_contact); plan is (gate, gate_x, head).
    Returns the placements of the two devices."""
    nmos, pmos = pair
    n_top, p_bottom, tie_bottom, n_contact, p_contact = rows
    gate, gate_x, head = plan
    n_at = pya.DTrans(x, n_top - nmos.height)
    p_at = pya.DTrans(x, p_bottom)
    top.insert(pya.DCellInstArray(nmos.cell.cell_index(), n_at))
    top.insert(pya.DCellInstArray(pmos.cell.cell_index(), p_at))

    # sources to the rails
    source = nmos.source.transformed(n_at)
    draw.box("Metal1", source.left, RAIL_HEIGHT / 2, source.right, source.bottom + rules["Cnt_c"])
    source = pmos.source.transformed(p_at)
    draw.box("Metal1", source.left, source.top - rules["Cnt_c"], source.right, tie_bottom + RAIL_HEIGHT / 2)

    # gate heads and contacts, one above the NMOS and one below the PMOS
    for contact_bottom, channel_edge in ((n_contact, n_top), (p_contact, p_bottom)):
        head_bottom = contact_bottom - rules["Cnt_d"]
        head_top = contact_bottom + rules["Cnt_a"] + rules["Cnt_d"]
        draw.box("GatPoly", x + head[0], head_bottom, x + head[1], head_top)
        draw.box("GatPoly", x + gate.left, min(channel_edge, head_bottom), x + gate.right,
                 max(channel_edge, head_top))
        draw.square("Cont", x + gate_x, contact_bottom + rules["Cnt_a"] / 2, rules["Cnt_a"])
    return n_at, p_at


def build(cell, sizing_path, netlist_path, out_path):
    length, widths = read_sizing(sizing_path, cell)
    try:
        ports, inverters = read_stage(netlist_path, cell)
        outputs, columns = plan_columns(ports, inverters)
    except StageError as error:
        fail(str(error))
    rules, layers, layout, top, draw = new_cell(cell)

    kinds = sorted({inverter_type(name) for name in inverters})
    devices = {kind: (Device(layout, layers, "nmos", widths[kind][0], length),
                      Device(layout, layers, "pmos", widths[kind][1], length)) for kind in kinds}
    sample = check_strips(devices)

    # HORIZONTAL PLAN
    drain_x, drain_strap, gate_strap, gate_x, head, pitch = strap_plan(sample, rules)
    count = sum(len(members) for members in columns)

    # the row ends get the straps of a neighbour inverter, so the end inverters couple as the others do
    previous, previous_type = -pitch, inverter_type(columns[-1][-1])
    following = count * pitch
    track_ends = (snap(previous + drain_x - rules["V1_a"] / 2 - rules["Mn_c1"]),
                  snap(following + gate_x + rules["V1_a"] / 2 + rules["Mn_c1"]))
    left = snap(previous + drain_strap[0] - TIE_MARGIN)
    right = snap(following + gate_strap[1] + TIE_MARGIN)

    # VERTICAL PLAN
    # NMOS tops and PMOS bottoms line up on the gap, where the tracks run
    n_height = max(devices[kind][0].height for kind in kinds)
    p_height = max(devices[kind][1].height for kind in kinds)
    gate_overhang = sample.active.bottom - sample.gate.bottom
    n_bottom = RAIL_HEIGHT + round_up(max(ROW_SPACE, rules["pSD_c1"] + rules["pSD_j"],
                                          gate_overhang + rules["Gat_d"]))
    n_top = n_bottom + n_height
    contact_offset = max(rules["Cnt_e"], rules["M1_b"] + rules["M1_c1"])
    n_contact = n_top + contact_offset
    track_pitch = TRACK_WIDTH + TRACK_SPACE
    phases = len(outputs)
    pad_y = snap(n_contact + rules["Cnt_a"] + rules["M1_c1"] + PAD_HEIGHT / 2)
    first_track = snap(pad_y + PAD_HEIGHT / 2 + TRACK_SPACE + TRACK_WIDTH / 2)
    track_y = [snap(first_track + index * track_pitch) for index in range(phases + 2)]
    shield_y, signal_y = track_y[0::phases + 1], dict(zip(outputs, track_y[1:-1]))
    top_pad_y = snap(track_y[-1] + TRACK_WIDTH / 2 + rules["Mn_b"] + PAD_HEIGHT / 2)
    p_contact = snap(top_pad_y + PAD_HEIGHT / 2 + rules["M1_c1"])
    p_bottom = snap(p_contact + rules["Cnt_a"] + contact_offset)
    p_top = p_bottom + p_height

    # the PMOS implant reaches past its active, and the well tie must clear it
    implant = layout.layer(*layers[0]["pSD"])
    implant_overhang = max([shape.dbox.top - pmos.active.top for pmos in (devices[kind][1] for kind in kinds)
                            for shape in pmos.cell.shapes(implant).each()] + [0.0])
    tie_bottom = p_top + round_up(max(ROW_SPACE, implant_overhang + rules["pSD_d"],
                                      gate_overhang + rules["Gat_d"]))
    height = tie_bottom + RAIL_HEIGHT

    # TIES AND RAILS
    draw_rails(layout, top, draw, rules, left, right, p_bottom, tie_bottom)

    # INVERTERS
    gate_bottom = n_contact - rules["M1_c1"]
    gate_top = p_contact + rules["Cnt_a"] + rules["M1_c1"]
    gate = sample.gate
    labels = {}
    x = 0.0
    for members in columns:
        for name in members:
            input_net, output = inverters[name]
            nmos, pmos = devices[inverter_type(name)]
            n_at, p_at = place_inverter(top, draw, rules, (nmos, pmos), x,
                                        (n_top, p_bottom, tie_bottom, n_contact, p_contact), (gate, gate_x, head))

            # gate riser on Metal3 between the two pads
            # A Metal1 gate strap would run 0.18 um beside the drain strap across the whole gap and couple
            # input to output, so the gate crosses the gap on Metal3 and Metal1 stays at the contacts.
            draw.box("Metal1", x + gate_strap[0], gate_bottom, x + gate_strap[1], pad_y + PAD_HEIGHT / 2)
            draw.box("Metal1", x + gate_strap[0], top_pad_y - PAD_HEIGHT / 2, x + gate_strap[1], gate_top)
            for y in (pad_y, top_pad_y):
                draw.box("Metal2", x + gate_x - PAD_WIDTH / 2, y - PAD_HEIGHT / 2, x + gate_x + PAD_WIDTH / 2,
                         y + PAD_HEIGHT / 2)
                draw.square("Via1", x + gate_x, y, rules["V1_a"])
                draw.square("Via2", x + gate_x, y, rules["Vn_a"])
            riser_end = rules["Vn_a"] / 2 + rules["Mn_c1"]
            draw.box("Metal3", x + gate_x - TRACK_WIDTH / 2, pad_y - riser_end, x + gate_x + TRACK_WIDTH / 2,
                     top_pad_y + riser_end)

            # drain strap across the gap
            # The strap stops just inside both devices, because over the channel it would only narrow the
            # space to the next source strip.
            drain_bottom = nmos.drain.transformed(n_at).top - DRAIN_OVERLAP
            drain_top = pmos.drain.transformed(p_at).bottom + DRAIN_OVERLAP
            draw.box("Metal1", x + drain_strap[0], drain_bottom, x + drain_strap[1], drain_top)

            draw.square("Via1", x + drain_x, signal_y[output], rules["V1_a"])
            if input_net in signal_y:
                draw.square("Via2", x + gate_x, signal_y[input_net], rules["Vn_a"])
            else:
                labels[input_net] = (x + gate_strap[0], x + gate_strap[1])
            labels.setdefault(output, (x + drain_strap[0], x + drain_strap[1]))
            x = snap(x + pitch)

    # ROW ENDS
    # the two outer tracks reach VSS through the end strap on the left
    pmos = devices[previous_type][1]
    draw.box("Metal1", previous + drain_strap[0], RAIL_HEIGHT / 2, previous + drain_strap[1],
             p_bottom + pmos.drain.top)
    draw.box("Metal1", following + sample.source.left, RAIL_HEIGHT / 2, following + sample.source.right, n_top)
    draw.box("Metal1", following + sample.source.left, p_bottom, following + sample.source.right,
             tie_bottom + RAIL_HEIGHT / 2)

    # TRACKS
    # a VSS track outside each end phase gives the end phases the same two neighbours as the others
    for y in track_y:
        draw.box("Metal2", track_ends[0], y - TRACK_WIDTH / 2, track_ends[1], y + TRACK_WIDTH / 2)
    for y in shield_y:
        draw.square("Via1", previous + drain_x, y, rules["V1_a"])

    # PORTS
    missing = [net for net in ports if net not in labels and net not in ("VDD", "VSS")]
    if missing:
        fail(f"no pin drawn for {', '.join(missing)}")
    for net in ports:
        if net in labels:
            strap_left, strap_right = labels[net]
            draw.label("Metal1", net, strap_left, pad_y - PAD_HEIGHT / 2, strap_right, pad_y + PAD_HEIGHT / 2)
    middle = snap((left + right) / 2)
    draw.label("Metal1", "VSS", middle - 0.5, 0, middle + 0.5, RAIL_HEIGHT)
    draw.label("Metal1", "VDD", middle - 0.5, tie_bottom, middle + 0.5, height)

    layout.write(out_path)
    box = top.dbbox()
    print(f"{cell} layout: {count} inverters at {pitch:g} um, {box.width():g} x {box.height():g} um "
          f"({box.width() * box.height():.1f} um2), written to {out_path}")


if __name__ == "__main__":
    name = globals().get("cell", "pc8")
    build(name, globals().get("sizing", "sizing/hrm6p.json"),
          globals().get("netlist", f"cells/{name}.spice"),
          globals().get("out", f"build/gds/{name}.gds"))
