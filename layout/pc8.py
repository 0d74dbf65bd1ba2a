import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cellkit  # noqa: E402
from cellkit import fail, new_cell, read_section, snap, stack_pad  # noqa: E402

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

CAP_MODEL = "cap_cmim"
SI_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def size_um(text, where):
    """A SPICE length such as 3.315u or 2e-6, in um."""
    value = str(text).strip().lower()
    for suffix in sorted(SI_SCALE, key=len, reverse=True):
        if value.endswith(suffix):
            number, scale = value[:-len(suffix)], SI_SCALE[suffix]
            break
    else:
        number, scale = value, 1.0
    try:
        size = float(number) * scale * 1e6
    except ValueError:
        raise StageError(f"{where}: {text!r} is no length") from None
    if not size > 0:
        raise StageError(f"{where}: {text!r} is no positive length")
    return round(size, 4)


def read_devices(path, cell):
    """Ports of the subcircuit and its instances, each name (without the X) with its nodes, model and parameters."""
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
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if not keyword.startswith("x") or len(positional) < 3:
                raise StageError(f"{path}: line not read as a device: {line}")
            if words[0][1:] in devices:
                raise StageError(f"{path}: device {words[0]} appears twice")
            devices[words[0][1:]] = (positional[:-1], positional[-1].lower(), params)
    else:
        raise StageError(f"{path}: no complete .subckt {cell}")
    return ports, devices


def read_stage(path, cell):
    """Ports of the stage, its inverters and its band bank, in netlist order.

    Inverters map each name to its input and output net. The bank is a list of one entry for every
    capacitor: its name, the ring node on its top plate, the plate net to its switch, the switch's name and
    gate net, the capacitor's (w, l) and the switch's (w, l) in um."""
    ports, devices = read_devices(path, cell)

    # the bank: capacitors, then the switch on each capacitor's far plate
    caps, plates = {}, {}
    for name, (nodes, model, params) in devices.items():
        if model != CAP_MODEL:
            continue
        if len(nodes) != 2 or "w" not in params or "l" not in params:
            raise StageError(f"{path}: X{name} is not a band capacitor ({CAP_MODEL} with two nodes, w and l)")
        node, plate = nodes
        if plate in ports:
            raise StageError(f"{path}: band capacitor X{name} has its far plate on the port {plate}, "
                             f"not on an inner net to its switch")
        if plate in plates:
            raise StageError(f"{path}: plate {plate} is on two capacitors, X{plates[plate]} and X{name}")
        caps[name] = (node, plate, (size_um(params["w"], f"X{name} w"), size_um(params["l"], f"X{name} l")))
        plates[plate] = name
    switches = {}
    for name, (nodes, model, params) in devices.items():
        if model == CAP_MODEL or not set(nodes) & set(plates):
            continue
        drain, gate, source, bulk = (nodes + [None] * 4)[:4]
        if (len(nodes) != 4 or "nmos" not in model or drain not in plates or source != "VSS" or bulk != "VSS"
                or gate not in ports or gate in ("VDD", "VSS") or "w" not in params or "l" not in params):
            raise StageError(f"{path}: X{name} is not a band switch (NMOS from a capacitor plate to VSS, source and "
                             f"bulk on VSS, gate on a band port, w and l)")
        if drain in switches:
            raise StageError(f"{path}: plate {drain} has two switches, X{switches[drain][0]} and X{name}")
        switches[drain] = (name, gate, (size_um(params["w"], f"X{name} w"), size_um(params["l"], f"X{name} l")))

    inverters, halves = {}, set()
    for name, (nodes, model, params) in devices.items():
        if name in caps or any(name == switch for switch, _, _ in switches.values()):
            continue
        drain, gate, source, bulk = (nodes + [None] * 4)[:4]
        base, polarity = name[:-1], name[-1:].upper()
        rail, kind = {"N": ("VSS", "nmos"), "P": ("VDD", "pmos")}.get(polarity, (None, None))
        if len(nodes) != 4 or rail is None or kind not in model or source != rail or bulk != rail:
            raise StageError(f"{path}: X{name} is not an inverter half ({kind or 'N or P'} with source "
                             f"and bulk on {rail or 'a rail'})")
        if inverters.setdefault(base, (gate, drain)) != (gate, drain):
            raise StageError(f"{path}: the two halves of inverter {base} differ in input or output")
        halves.add(name)
    for base in inverters:
        if f"{base}N" not in devices or f"{base}P" not in devices:
            raise StageError(f"{path}: inverter {base} lacks its NMOS or PMOS")

    outputs = {output for _, output in inverters.values()}
    bank = []
    for name, (node, plate, size) in caps.items():
        if plate not in switches:
            raise StageError(f"{path}: band capacitor X{name} has no switch on its plate {plate}")
        if node not in outputs or node not in ports:
            raise StageError(f"{path}: band capacitor X{name} has its top plate on {node}, which is no ring node")
        if plate in ports or plate in outputs:
            raise StageError(f"{path}: band capacitor X{name} has its far plate on {plate}, which is no inner net")
        used = [other for other, (nodes, _, _) in devices.items() if plate in nodes]
        if len(used) != 2:
            raise StageError(f"{path}: plate {plate} of X{name} reaches more than its switch")
        switch, gate, switch_size = switches[plate]
        if any(gate in pair for pair in inverters.values()):
            raise StageError(f"{path}: band switch X{switch} has its gate on {gate}, a net of the inverters")
        bank.append({"cap": name, "node": node, "plate": plate, "switch": switch, "gate": gate,
                     "size": size, "switch_size": switch_size})
    return ports, inverters, bank


def plan_bank(ports, outputs, bank):
    """The bits of the bank in port order of their gates, each with its capacitor and switch sizes and its
    entry on every ring node; every node has one capacitor of every bit, all alike."""
    gates = sorted({entry["gate"] for entry in bank}, key=ports.index)
    bits = []
    for gate in gates:
        members = [entry for entry in bank if entry["gate"] == gate]
        nodes = {}
        for entry in members:
            if entry["node"] in nodes:
                raise StageError(f"ring node {entry['node']} has two capacitors switched by {gate}")
            nodes[entry["node"]] = entry
        missing = [node for node in outputs if node not in nodes]
        if missing:
            raise StageError(f"ring node {', '.join(missing)} has no capacitor switched by {gate}")
        if len({(entry["size"], entry["switch_size"]) for entry in members}) != 1:
            raise StageError(f"the capacitors or switches of {gate} differ between the ring nodes")
        bits.append({"gate": gate, "size": members[0]["size"], "switch_size": members[0]["switch_size"],
                     "nodes": nodes})
    return bits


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


# BAND BANK
# One column for each ring node, in track order, all drawn alike: the switches in a row under the VSS rail,
# their capacitors stacked over them and over the NMOS row (MIM sits between Metal5 and TopMetal1, above
# the row's Metal1 to Metal3), the largest next to the switches, and one tap from the node's track up to
# a TopMetal1 strap down over the top plates.

SWITCH_GAP = 0.8        # active to active between the switches of one column
BAND_WIDTH = 0.3        # Metal2 band lines under the switches
BAND_SPACE = 0.6
BAND_OFFSET = 0.4       # lowest gate contact to the first band line
CAP_STRAP = 2.0         # TopMetal1 strap over the top plates, as wide as pregain's
TAP_CUT_WIDTH = 0.3     # Metal3 of the track tap, narrow to pass between two gate risers
K_STRIP_WIDTH = 0.3     # Metal4 from a switch to a capacitor that does not sit over it


def bank_columns(rules, bits, phases, pitch, slot, row_middle):
    """Centres and pitch of the bank columns.

    The pitch is a whole number of inverter pitches and every centre is in the middle of a gap between two gate
    risers (slot, in row coordinates), so the track taps of all columns sit alike among the risers."""
    if not bits:
        return [], 0.0
    plate = max(max(bit["size"]) for bit in bits) + 2 * rules["Mim_c"]
    switches = sum(bit["switch_device"].width for bit in bits) + SWITCH_GAP * len(bits)
    need = max(plate + rules["Mn_e"], CAP_STRAP + rules["TM1_b"], switches)
    column_pitch = round(pitch * math.ceil(round(need / pitch, 6)), 4)
    first = row_middle - (phases - 1) / 2 * column_pitch
    first = slot + round((first - slot) / pitch) * pitch
    return [snap(first + k * column_pitch) for k in range(phases)], column_pitch


def draw_bank(top, draw, rules, bits, plan):
    """Switches, capacitors and their wiring for every ring node; returns the Metal1 pin box of every band gate.

    plan holds x (column centres in ring-node order), nodes (ring nodes in the same order) and track (y of each
    node's track)."""
    xs, nodes, track = plan["x"], plan["nodes"], plan["track"]
    gate_overhang = max(bit["switch_device"].active.bottom - bit["switch_device"].gate.bottom for bit in bits)
    switch_top = -round_up(max(ROW_SPACE, rules["pSD_c1"] + rules["pSD_j"], gate_overhang + rules["Gat_d"]))
    contact_offset = max(rules["Cnt_e"], rules["M1_b"] + rules["M1_c1"])
    via_pad = stack_pad(rules, 1, 5)
    island = stack_pad(rules, 5, 6)
    top_pad = stack_pad(rules, 6, 6)

    # SWITCHES, left to right in bit order, their group centred on the column
    group = sum(bit["switch_device"].width for bit in bits) + SWITCH_GAP * (len(bits) - 1)
    offsets, at = [], -group / 2
    for bit in bits:
        offsets.append(snap(at))
        at += bit["switch_device"].width + SWITCH_GAP
    lowest_contact = min(switch_top - bit["switch_device"].height - contact_offset - rules["Cnt_a"] for bit in bits)
    band_y = [snap(lowest_contact - BAND_OFFSET - BAND_WIDTH / 2 - index * (BAND_WIDTH + BAND_SPACE))
              for index in range(len(bits))]

    # CAPACITORS, top down from under the lowest track tap, the smallest on top
    order = sorted(range(len(bits)), key=lambda index: bits[index]["size"][0] * bits[index]["size"][1])
    plates = {}
    plate_top = min(track.values()) - island / 2 - rules["Mn_e"]
    for index in order:
        height = bits[index]["size"][1] + 2 * rules["Mim_c"]
        plates[index] = (snap(plate_top - height), snap(plate_top))
        plate_top = plates[index][0] - rules["Mn_e"]
    # the largest sits over its own switch, whose tap must land inside it
    bottom = order[-1]
    tap_y = {index: snap(switch_top - bits[index]["switch_device"].height / 2) for index in range(len(bits))}
    shortfall = plates[bottom][0] - (tap_y[bottom] - via_pad / 2 - rules["Mn_e"])
    if shortfall > 0:
        plates = {index: (snap(low - shortfall), snap(high - shortfall)) for index, (low, high) in plates.items()}
    smallest = min(min(bit["size"]) for bit in bits)
    strap = min(CAP_STRAP, snap(smallest - 2 * rules["Mim_c"]))
    if strap < rules["TM1_a"]:
        fail(f"a band capacitor of {smallest:g} um is too narrow for a TopMetal1 strap of {rules['TM1_a']:g} um")
    strap_top = max(track.values()) + top_pad / 2
    mim_bottom_top = plates[bottom][1] - rules["Mim_c"]
    mim_bottom = plates[bottom][0] + rules["Mim_c"]
    strap_bottom = snap(max(mim_bottom_top - CAP_STRAP, (mim_bottom + mim_bottom_top) / 2))

    pins, gates = {}, {}
    for column, (xc, node) in enumerate(zip(xs, nodes)):
        for index, bit in enumerate(bits):
            entry = bit["nodes"][node]
            device = bit["switch_device"]
            x = xc + offsets[index]
            at = pya.DTrans(x, switch_top - device.height)
            top.insert(pya.DCellInstArray(device.cell.cell_index(), at))
            source = device.source.transformed(at)
            drain = device.drain.transformed(at)
            gate = device.gate.transformed(at)
            active_bottom = switch_top - device.height

            # source up to the VSS rail
            draw.box("Metal1", source.left, source.top - rules["Cnt_c"], source.right, RAIL_HEIGHT / 2)

            # gate head under the switch and a strap down to the band line
            gx = snap(gate.center().x)
            gates.setdefault(index, []).append(gx)
            contact_top = active_bottom - contact_offset
            contact_bottom = contact_top - rules["Cnt_a"]
            half = rules["Cnt_a"] / 2 + rules["Cnt_d"]
            draw.box("GatPoly", gx - half, contact_bottom - rules["Cnt_d"], gx + half, contact_top + rules["Cnt_d"])
            draw.box("GatPoly", gate.left, contact_bottom - rules["Cnt_d"], gate.right, gate.bottom + 0.01)
            draw.square("Cont", gx, contact_bottom + rules["Cnt_a"] / 2, rules["Cnt_a"])
            strap_end = band_y[index] - rules["V1_a"] / 2 - rules["M1_c1"]
            draw.box("Metal1", gx - STRAP_WIDTH / 2, strap_end, gx + STRAP_WIDTH / 2,
                     contact_top + rules["M1_c1"])
            draw.square("Via1", gx, band_y[index], rules["V1_a"])
            if column == 0:
                pins[bit["gate"]] = (gx - STRAP_WIDTH / 2, band_y[index] - rules["V1_a"] / 2,
                                     gx + STRAP_WIDTH / 2, band_y[index] + rules["V1_a"] / 2)

            # capacitor, its far plate to the switch drain
            size_w = bit["size"][0]
            low = plates[index][0]
            mim_x, mim_y = snap(xc - size_w / 2), snap(low + rules["Mim_c"])
            top.insert(pya.DCellInstArray(bit["cap_cell"].cell_index(), pya.DTrans(mim_x, mim_y)))
            dx = snap(drain.center().x)
            reach = size_w / 2 + rules["Mim_c"] - via_pad / 2
            if abs(dx - xc) > reach:
                fail(f"the switch of {entry['cap']} falls outside its capacitor plate")
            if index == bottom:
                draw.stack(dx, tap_y[index], 1, 5, rules)
            else:
                # Metal4 under the larger plates, up to a via in the plate's margin outside the MIM
                via_y = snap(low + rules["Mim_c"] / 2)
                draw.stack(dx, tap_y[index], 1, 4, rules)
                draw.box("Metal4", dx - K_STRIP_WIDTH / 2, tap_y[index], dx + K_STRIP_WIDTH / 2, via_y)
                draw.stack(dx, via_y, 4, 5, rules)

        # the ring node: a tap on its track up to TopMetal1, and one strap over every top plate
        y = track[node]
        draw.square("Via2", xc, y, rules["Vn_a"])
        cut_height = max(rules["Vn_a"] + 2 * rules["Mn_c1"], round_up(rules["Mn_d"] / TAP_CUT_WIDTH))
        draw.box("Metal3", xc - TAP_CUT_WIDTH / 2, y - cut_height / 2, xc + TAP_CUT_WIDTH / 2, y + cut_height / 2)
        draw.square("Via3", xc, y, rules["Vn_a"])
        draw.stack(xc, y, 4, 6, rules)
        draw.box("TopMetal1", xc - strap / 2, strap_bottom, xc + strap / 2, strap_top)

    # the band lines run under every column, from the first gate to the last
    for index, y in enumerate(band_y):
        reach = rules["V1_a"] / 2 + rules["Mn_c1"]
        draw.box("Metal2", min(gates[index]) - reach, y - BAND_WIDTH / 2, max(gates[index]) + reach,
                 y + BAND_WIDTH / 2)
    return pins


def build(cell, sizing_path, netlist_path, out_path):
    length, widths = read_sizing(sizing_path, cell)
    try:
        ports, inverters, bank = read_stage(netlist_path, cell)
        outputs, columns = plan_columns(ports, inverters)
        bits = plan_bank(ports, outputs, bank)
    except StageError as error:
        fail(str(error))
    rules, layers, layout, top, draw = new_cell(cell)

    kinds = sorted({inverter_type(name) for name in inverters})
    devices = {kind: (Device(layout, layers, "nmos", widths[kind][0], length),
                      Device(layout, layers, "pmos", widths[kind][1], length)) for kind in kinds}
    sample = check_strips(devices)
    for bit in bits:
        bit["switch_device"] = Device(layout, layers, "nmos", *bit["switch_size"])
        width, length_cap = bit["size"]
        bit["cap_cell"] = layout.create_cell("cmim", "SG13_dev", {"w": f"{width:g}u", "l": f"{length_cap:g}u"})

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

    # the bank columns, wider than the phase columns; the tracks and rails reach over all of them
    slot = gate_x + pitch / 2
    if pitch - TRACK_WIDTH - TAP_CUT_WIDTH < 2 * rules["Mn_b"]:
        fail(f"no room between two gate risers at {pitch:g} um for the Metal3 of a track tap")
    column_x, column_pitch = bank_columns(rules, bits, len(outputs), pitch, slot,
                                          ((count - 1) * pitch + sample.width) / 2)
    if column_x:
        track_ends = (min(track_ends[0], snap(column_x[0] - pitch / 2)),
                      max(track_ends[1], snap(column_x[-1] + pitch / 2)))
        left = min(left, snap(column_x[0] - column_pitch / 2))
        right = max(right, snap(column_x[-1] + column_pitch / 2))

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

    # BAND BANK
    if bits:
        labels_bank = draw_bank(top, draw, rules, bits, {"x": column_x, "nodes": outputs, "track": signal_y})
    else:
        labels_bank = {}

    # PORTS
    # a port that no device uses, as BAND0 and BAND1 of a stage without a bank, gets a pin of its own
    used = set(labels) | set(labels_bank) | {"VDD", "VSS"}
    spare = [net for net in ports if net not in used and not any(
        net in (entry["node"], entry["gate"]) for entry in bank) and net not in
        {node for pair in inverters.values() for node in pair}]
    for index, net in enumerate(spare):
        x = left + TIE_MARGIN + index * 1.0
        draw.box("Metal1", x, -1.0, x + 0.5, -0.5)
        labels_bank[net] = (x, -1.0, x + 0.5, -0.5)
    missing = [net for net in ports if net not in labels and net not in labels_bank and net not in ("VDD", "VSS")]
    if missing:
        fail(f"no pin drawn for {', '.join(missing)}")
    for net in ports:
        if net in labels:
            strap_left, strap_right = labels[net]
            draw.label("Metal1", net, strap_left, pad_y - PAD_HEIGHT / 2, strap_right, pad_y + PAD_HEIGHT / 2)
        elif net in labels_bank:
            draw.label("Metal1", net, *labels_bank[net])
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
