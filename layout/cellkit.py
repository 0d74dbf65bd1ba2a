import json
import os
import sys
import xml.etree.ElementTree as ElementTree

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")
TECH_JSON = os.path.join(KIT, "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")
LAYER_MAP = os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.map")
LAYER_PROPERTIES = os.path.join(KIT, "libs.tech/klayout/tech/sg13g2.lyp")


def fail(message):
    print(f"layout: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


# KIT TABLES

def read_rules():
    if not os.path.isfile(TECH_JSON):
        fail(f"kit rules table not found under $PDK_ROOT ({TECH_JSON})")
    with open(TECH_JSON) as handle:
        table = json.load(handle)["techParams"]
    return {key: float(value) for key, value in table.items()
            if isinstance(value, (int, float)) or _is_number(value)}


def _is_number(text):
    try:
        float(text)
    except (TypeError, ValueError):
        return False
    return True


def read_layers():
    for path in (LAYER_MAP, LAYER_PROPERTIES):
        if not os.path.isfile(path):
            fail(f"kit layer table not found under $PDK_ROOT ({path})")
    drawing, pin, text = {}, {}, {}
    with open(LAYER_MAP) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 4 or line.startswith("#"):
                continue
            name, purpose, number, datatype = fields
            number, datatype = int(number), int(datatype)
            if name == "NAME" and purpose.endswith("/PIN"):
                text[purpose.split("/")[0]] = (number, datatype)
            elif purpose.startswith("NET") or purpose.startswith("VIA"):
                drawing.setdefault(name, (number, datatype))
            elif purpose == "PIN" and datatype == 0:
                drawing.setdefault(name, (number, datatype))
            elif purpose == "PIN,LEFPIN":
                pin[name] = (number, datatype)

    # the map holds only the metal stack, so front-end layers come from the layer properties
    for entry in ElementTree.parse(LAYER_PROPERTIES).getroot().iter("properties"):
        name, source = entry.findtext("name", ""), entry.findtext("source", "")
        if name.endswith(".drawing") and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            drawing.setdefault(name[:-len(".drawing")], (int(number), int(datatype)))
    return drawing, pin, text


# DRAWING

class Drawer:
    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.drawing, self.pin, self.text = layers

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*self.drawing[layer])
        self.cell.shapes(index).insert(pya.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def square(self, layer, x, y, size):
        x, y, half = snap(x), snap(y), snap(size / 2)
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, name, left, bottom, right, top):
        pin = self.layout.layer(*self.pin[layer])
        self.cell.shapes(pin).insert(pya.DBox(snap(left), snap(bottom), snap(right), snap(top)))
        text = self.layout.layer(*self.text[layer])
        self.cell.shapes(text).insert(pya.DText(name, pya.DTrans((left + right) / 2, (bottom + top) / 2)))

    def stack(self, x, y, low, high, rules, cuts=1):
        """Via stack from metal index low to high (1 = Metal1, 6 = TopMetal1).

        Via1 to Via4 are arrays of cuts x cuts; TopVia1 is a single cut.
        """
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        vias = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
        pitch = rules["Vn_a"] + rules["Vn_b"]
        for level in range(low, high + 1):
            self.square(metals[level - 1], x, y, stack_pad(rules, level, high, cuts))
        offsets = [(k - (cuts - 1) / 2) * pitch for k in range(cuts)]
        for level in range(low, high):
            via = vias[level - 1]
            if via == "TopVia1":
                self.square(via, x, y, rules["TV1_a"])
                continue
            for dx in offsets:
                for dy in offsets:
                    self.square(via, x + dx, y + dy, rules["Vn_a"])


def stack_pad(rules, level, high, cuts=1):
    """Side of the square pad that Drawer.stack draws on metal index level of a stack up to high."""
    pitch = rules["Vn_a"] + rules["Vn_b"]
    array = rules["Vn_a"] + (cuts - 1) * pitch
    pad = snap(max(array + 2 * rules["Mn_c1"], rules["Mn_d"] ** 0.5) + 0.1)
    if level == 6:
        return max(rules["TM1_a"], rules["TV1_a"] + 2 * rules["TV1_d"])
    if level == 5 and high == 6:
        return max(pad, snap(rules["TV1_a"] + 2 * rules["TV1_c"] + 0.2))
    return pad


class Device:
    """One-finger MOS PCell, with its geometry read back in cell coordinates."""

    def __init__(self, layout, layers, kind, width, length):
        self.cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "1"})
        if self.cell is None:
            fail(f"SG13_dev {kind} PCell not found; set KLAYOUT_PATH to the kit's klayout folder")
        drawing = layers[0]

        def boxes(name):
            index = layout.layer(*drawing[name])
            return [shape.dbox for shape in self.cell.shapes(index).each() if shape.is_box()]

        self.active = pya.DBox()
        for box in boxes("Activ"):
            self.active += box
        self.gate = boxes("GatPoly")[0]
        strips = sorted({(box.left, box.bottom, box.right, box.top) for box in boxes("Metal1")})
        if len(strips) != 2 or not boxes("Cont"):
            fail(f"{kind} w={width:g}u l={length:g}u came out without contacted source and drain")
        self.left, self.right = (pya.DBox(*strip) for strip in strips)
        self.width = self.active.width()
        self.height = self.active.height()


def new_cell(name):
    """Rules, layers, an sg13g2 layout with one top cell, and a drawer for it."""
    rules = read_rules()
    layers = read_layers()
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    return rules, layers, layout, top, Drawer(layout, top, layers)


def read_section(path, name, keys):
    """One section of the sizing file, which must hold every key named."""
    if not path or not os.path.isfile(path):
        fail(f"sizing file not found: {path!r}")
    with open(path) as handle:
        try:
            section = json.load(handle)[name]
        except (json.JSONDecodeError, KeyError) as error:
            fail(f"sizing file {path} has no readable {name} section ({error})")
    for key in keys:
        if key not in section:
            fail(f"sizing file {path} lacks {name}.{key}")
    return section
