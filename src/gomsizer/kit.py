import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "ihp-sg13g2"
GRID_NM = 5  # layout grid

NGSPICE_DIR = Path("libs.tech/ngspice")
MODEL_DIR = NGSPICE_DIR / "models"
TECH_JSON = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
NUMBER_WITH_SUFFIX = re.compile(rf"^({NUMBER})(meg|mil|[tgkmunpfa])?$", re.IGNORECASE)


class KitError(Exception):
    pass


# NUMBERS

def parse_number(text):
    """SPICE number such as 2p, 0.50u, 1.5E-15 or 10meg, else None."""
    match = NUMBER_WITH_SUFFIX.match(text.strip())
    if match is None:
        return None
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix:
        value *= SUFFIXES[suffix.lower()]
    return value


def parse_expression(text, source):
    """A kit parameter value: a number or a product of numbers, as the corner files write them."""
    value = 1.0
    for factor in text.strip().strip("{}'").split("*"):
        number = parse_number(factor)
        if number is None:
            raise KitError(f"{source}: cannot read the value '{text.strip()}'")
        value *= number
    return value


def snap_nm(value):
    """Nearest layout grid point to a size in metres, as whole nanometres."""
    return int(round(value * 1e9 / GRID_NM)) * GRID_NM


# SPICE FILE READING

def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None


def logical_lines(path):
    """Statements of a SPICE file with '+' continuations joined and comments dropped."""
    lines = []
    for raw in read_text(path).splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise KitError(f"{path}: continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def block(path, opener, name, closer):
    """Statements between '.lib NAME' and '.endl', or '.subckt NAME ...' and '.ends'."""
    body = None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if body is None:
            if keyword == opener and len(words) > 1 and words[1].lower() == name.lower():
                body = []
        elif keyword == closer:
            return body
        else:
            body.append(line)
    if body is None:
        raise KitError(f"{path}: no '{opener} {name}'")
    raise KitError(f"{path}: '{opener} {name}' has no {closer}")


def library_section(path, section):
    return block(path, ".lib", section, ".endl")


def subcircuit_body(path, name):
    return block(path, ".subckt", name, ".ends")


def assignments(line):
    """name=value pairs of a .param or .model line, names in lower case."""
    pairs = re.findall(r"([A-Za-z_]\w*)\s*=\s*([^\s=]+(?:\s*[*+]\s*[^\s=]+)*)", line)
    return {name.lower(): value for name, value in pairs}


def section_parameter(path, section, name):
    for line in library_section(path, section):
        if line.split()[0].lower() == ".param":
            values = assignments(line)
            if name.lower() in values:
                return parse_expression(values[name.lower()], f"{path} [{section}] {name}")
    raise KitError(f"{path}: section '{section}' has no parameter {name}")


def model_parameter(path, model, name, within=None):
    lines = subcircuit_body(path, within) if within else logical_lines(path)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".model" and len(words) > 1 and words[1].lower() == model.lower():
            values = assignments(line.replace("(", " ").replace(")", " "))
            if name.lower() not in values:
                raise KitError(f"{path}: model {model} has no parameter {name}")
            return parse_expression(values[name.lower()], f"{path} model {model} {name}")
    raise KitError(f"{path}: no '.model {model}'")


# DEVICES

@dataclass(frozen=True)
class Rppd:
    corner: str
    sheet: float  # ohm per square
    width_offset: float  # metres, weff = w + width_offset in the subcircuit
    model_width_offset: float  # metres, the r3_cmc model card's xw
    head: float  # ohm * metre, rzspec
    area_cap: float = 0.0  # F/um^2 of body to substrate, cax
    edge_cap: float = 0.0  # F/um of body edge, cpx
    head_length: float = 0.0  # metres, lhead
    mismatch_sheet: float = 0.0  # % um, smm_rsh
    mismatch_width: float = 0.0  # um^1.5, smm_w
    mismatch_length: float = 0.0  # um^1.5, smm_l

    def mismatch(self, width, length):
        """Relative sigma of one unit's resistance from the model's local variation terms."""
        width_um = (width + self.width_offset + self.model_width_offset) * 1e6
        length_um = length * 1e6
        sheet = self.mismatch_sheet / 100 / math.sqrt(width_um * length_um)
        narrow = self.mismatch_width / math.sqrt(length_um) / width_um
        short = self.mismatch_length / math.sqrt(width_um) / length_um
        return (math.sqrt(sheet ** 2 + narrow ** 2 + short ** 2)
                * self.body_resistance(width, length) / self.resistance(width, length))

    def end_capacitance(self, width, length):
        """Body capacitance that the model puts at each end of a straight unit."""
        length_um = (length + self.head_length) * 1e6
        width_um = width * 1e6
        return self.area_cap * 0.5 * length_um * width_um + self.edge_cap * (length_um + width_um)

    def body_resistance(self, width, length):
        return self.sheet * length / (width + self.width_offset + self.model_width_offset)

    def resistance(self, width, length):
        return self.body_resistance(width, length) + 2 * self.head / width

    def length(self, resistance, width):
        return ((resistance - 2 * self.head / width)
                * (width + self.width_offset + self.model_width_offset) / self.sheet)


@dataclass(frozen=True)
class Cmim:
    corner: str
    area: float  # F/um^2
    perimeter: float  # F/um

    def capacitance(self, width, length):
        w_um, l_um = width * 1e6, length * 1e6
        return self.area * w_um * l_um + self.perimeter * 2 * (w_um + l_um)

    def square_side(self, capacitance):
        a, b = self.area, 4 * self.perimeter
        side_um = (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)
        return side_um * 1e-6


@dataclass(frozen=True)
class Limits:
    rppd_min_w: float
    rppd_max_w: float
    rppd_min_l: float
    rppd_max_l: float
    cmim_min_c: float
    cmim_max_c: float
    cmim_min_side: float


# KIT

class Kit:
    def __init__(self, root):
        self.root = Path(root)

    @property
    def models(self):
        return self.root / MODEL_DIR

    @property
    def spiceinit(self):
        path = self.root / NGSPICE_DIR / ".spiceinit"
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path

    def rppd(self, corner="res_typ"):
        corner_file = self.models / "cornerRES.lib"
        model_file = self.models / "resistors_mod.lib"
        sheet = section_parameter(corner_file, corner, "rsh_rppd")

        body = subcircuit_body(model_file, "rppd")
        width_offset = head = None
        shape = {}
        for line in body:
            if line.split()[0].lower() != ".param":
                continue
            values = assignments(line)
            weff = values.get("weff")
            if weff is not None:
                match = re.fullmatch(rf"w\s*\+\s*({NUMBER})", weff.replace(" ", ""), re.IGNORECASE)
                if match is None:
                    raise KitError(f"{model_file}: rppd weff is '{weff}', expected w+OFFSET")
                width_offset = float(match.group(1))
            if "rzspec" in values:
                head = parse_expression(values["rzspec"], f"{model_file} rppd rzspec")
            for name in ("cax", "cpx", "lhead"):
                if name in values:
                    shape[name] = parse_expression(values[name], f"{model_file} rppd {name}")
        if width_offset is None:
            raise KitError(f"{model_file}: rppd has no weff parameter")
        if head is None:
            raise KitError(f"{model_file}: rppd has no rzspec parameter")
        for name in ("cax", "cpx", "lhead"):
            if name not in shape:
                raise KitError(f"{model_file}: rppd has no {name} parameter")

        cards = [line.split() for line in body if line.split()[0].lower() == ".model"]
        cards = [words[1] for words in cards if len(words) > 2 and words[2].lower() == "r3_cmc"]
        if len(cards) != 1:
            raise KitError(f"{model_file}: rppd should hold exactly one r3_cmc model card, found {len(cards)}")

        # r3_cmc takes xw in microns, while the subcircuit's own width offset is in metres.
        xw_um = model_parameter(model_file, cards[0], "xw", within="rppd")
        spread = {name: model_parameter(model_file, cards[0], name, within="rppd")
                  for name in ("smm_rsh", "smm_w", "smm_l")}

        return Rppd(corner=corner, sheet=sheet, width_offset=width_offset,
                    model_width_offset=xw_um * 1e-6, head=head,
                    area_cap=shape["cax"], edge_cap=shape["cpx"], head_length=shape["lhead"],
                    mismatch_sheet=spread["smm_rsh"], mismatch_width=spread["smm_w"],
                    mismatch_length=spread["smm_l"])

    def cmim(self, corner="cap_typ"):
        area = section_parameter(self.models / "cornerCAP.lib", corner, "cap_carea")
        perimeter = model_parameter(self.models / "capacitors_mod.lib", "cmim_core", "cjsw")
        return Cmim(corner=corner, area=area, perimeter=perimeter)

    def limits(self):
        path = self.root / TECH_JSON
        try:
            params = json.loads(read_text(path))["techParams"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise KitError(f"{path}: not a technology file with techParams") from None

        def value(name):
            if name not in params:
                raise KitError(f"{path}: no parameter {name}")
            number = parse_number(str(params[name]))
            if number is None:
                raise KitError(f"{path}: cannot read {name} = '{params[name]}'")
            return number

        return Limits(
            rppd_min_w=value("rppd_minW"), rppd_max_w=value("rppd_maxW"),
            rppd_min_l=value("rppd_minL"), rppd_max_l=value("rppd_maxL"),
            cmim_min_c=value("cmim_minC"), cmim_max_c=value("cmim_maxC"),
            cmim_min_side=value("cmim_minLW"),
        )


def open_kit(name=KIT_NAME):
    # The name is never taken from $PDK, which a shell may have set for another kit.
    if name != KIT_NAME:
        raise KitError(f"kit '{name}' is not supported; gomsizer sizes for {KIT_NAME} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit folder missing: {root}")
    return Kit(root)
