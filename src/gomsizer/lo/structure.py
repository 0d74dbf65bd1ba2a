import math
from dataclasses import dataclass

from ..kit import GRID_NM
from ..netlist import NetlistError, read_section, to_grid_nm

PHASES = 8
STAGE_CELLS = ("pc8", "pc8last")
P_TO_N = 2.0
PC8_KEYS = ("unit_w_um", "ratio", "length_um")
DIVIDER = ("d0", "d90", "d180", "d270")
DIVIDER_PHASES = tuple(name.upper() for name in DIVIDER)
BAND_NETS = ("BAND0", "BAND1")

# LINE LOAD
LINE_GATES_F = 243.8e-15  # 24 active units and the dummies at 4 um switches, gomsizer postgain --budget at tt
# An estimate of the LO tracks of hrm6p_core, which is not drawn yet: about 300 um of Metal3 a line at
# 0.2 fF/um over the 14 paths and the dummy quads.
LINE_WIRING_F = 60e-15
LINE_LOAD_F = LINE_GATES_F + LINE_WIRING_F
NODE_EDGE_S = 103.5e-12  # slowest 20 to 80 % edge of a last-stage node at 864 MHz (ss_hot), gomsizer lodrv


class LogenError(ValueError):
    pass


def nets(stem):
    return " ".join(f"{stem}{k}" for k in range(PHASES))


# CORRECTOR STAGE STRUCTURE

@dataclass(frozen=True)
class Inverter:
    name: str
    set: str
    type: str
    input: str
    output: str


SETS = (
    ("A", "interpolation: the forward ring, Y(k) to Y(k+5)"),
    ("B", "natural-frequency suppression: latches to the complement and the backward ring"),
    ("C", "injection and cascade: X(k+4) to Y(k)"),
)


def stage_inverters():
    inverters = []
    for k in range(PHASES):
        inverters.append(Inverter(f"A{k}", "A", "L", f"Y{k}", f"Y{(k + 5) % PHASES}"))
    for k in range(PHASES):
        inverters.append(Inverter(f"BL{k}", "B", "L", f"Y{k}", f"Y{(k + 4) % PHASES}"))
    for k in range(PHASES):
        inverters.append(Inverter(f"BS{k}", "B", "S", f"Y{k}", f"Y{(k + 3) % PHASES}"))
    for k in range(PHASES):
        inverters.append(Inverter(f"C{k}", "C", "S", f"X{(k + 4) % PHASES}", f"Y{k}"))
    return inverters


def type_widths(stage):
    """NMOS and PMOS widths in nm of the S-type and L-type inverters of a stage section."""
    unit = round(stage["unit_w_um"] * 1000)
    large = round(stage["unit_w_um"] * stage["ratio"] * 1000)
    p_to_n = stage.get("p_to_n", P_TO_N)
    return {"S": (unit, round(unit * p_to_n)), "L": (large, round(large * p_to_n))}


# SIZING SECTION

def load_logen(sizing_path):
    return read_section(sizing_path, "logen")


def check_stage(stage, name, source):
    if not isinstance(stage, dict):
        raise NetlistError(f"{source}: logen.{name} is missing or not an object")
    missing = [key for key in PC8_KEYS if key not in stage]
    if missing:
        raise NetlistError(f"{source}: logen.{name} lacks {', '.join(missing)}")
    for key in PC8_KEYS:
        value = stage[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise NetlistError(f"{source}: logen.{name}.{key} must be a positive number, got {value!r}")
    widths = type_widths(stage)
    for kind, (wn, wp) in widths.items():
        for width in (wn, wp):
            if width % GRID_NM:
                raise NetlistError(f"{source}: logen.{name} gives a {kind}-type width of {width} nm, "
                                   f"off the {GRID_NM} nm grid")
    to_grid_nm(stage["length_um"], f"{name}.length_um", source)
    return widths


def check_stage_count(section, source):
    stages = section.get("stages")
    if isinstance(stages, bool) or not isinstance(stages, int) or not 1 <= stages <= 8:
        raise NetlistError(f"{source}: logen.stages must be a whole number of core stages from 1 to 8, got {stages!r}")
    return stages


def large_stages(section, source):
    stages = check_stage_count(section, source)
    large = section.get("large_stages", 1)
    if isinstance(large, bool) or not isinstance(large, int) or not 1 <= large <= stages:
        raise NetlistError(f"{source}: logen.large_stages must be a whole number from 1 to {stages}, got {large!r}")
    return large


LODRV_MAX_FINGERS = 32


def lodrv_sizes(section, label="sizing/hrm6p.json"):
    """Gate length and, for each inverter of a line, the finger count and the NMOS and PMOS finger
    widths, all in nm."""
    drivers = section.get("lodrv")
    if not isinstance(drivers, dict):
        raise NetlistError(f"{label}: logen.lodrv is missing or not an object")
    length_nm = to_grid_nm(drivers.get("length_um"), "lodrv.length_um", label, "logen")
    p_to_n = drivers.get("p_to_n", P_TO_N)
    if isinstance(p_to_n, bool) or not isinstance(p_to_n, (int, float)) or not p_to_n > 0:
        raise NetlistError(f"{label}: logen.lodrv.p_to_n must be a positive number, got {p_to_n!r}")
    inverters = drivers.get("inverters")
    if not isinstance(inverters, list) or not inverters:
        raise NetlistError(f"{label}: logen.lodrv.inverters must be a list of at least one inverter")
    sizes = []
    for index, inverter in enumerate(inverters):
        where = f"logen.lodrv.inverters[{index}]"
        if not isinstance(inverter, dict):
            raise NetlistError(f"{label}: {where} is not an object")
        fingers = inverter.get("fingers")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or not 1 <= fingers <= LODRV_MAX_FINGERS:
            raise NetlistError(f"{label}: {where}.fingers must be a whole number from 1 to {LODRV_MAX_FINGERS}, "
                               f"got {fingers!r}")
        n_width = to_grid_nm(inverter.get("w_um"), f"lodrv.inverters[{index}].w_um", label, "logen")
        p_width = round(n_width * p_to_n)
        if p_width % GRID_NM:
            raise NetlistError(f"{label}: {where} gives a PMOS finger of {p_width} nm, off the {GRID_NM} nm grid")
        sizes.append((fingers, n_width, p_width))
    return length_nm, sizes


DIV2_SIZES = {  # name: least and largest value in um
    "clocked_n_w_um": (0.15, 20.0), "clocked_p_w_um": (0.15, 20.0), "clocked_l_um": (0.13, 10.0),
    "keeper_n_w_um": (0.15, 20.0), "keeper_p_w_um": (0.15, 20.0), "keeper_l_um": (0.13, 10.0),
}
DIV2_CLOAD_FF = (1.0, 1000.0)


def load_div2(path):
    section = load_logen(path).get("div2")
    if not isinstance(section, dict):
        raise NetlistError(f"sizing file {path} has no 'logen.div2' section")

    expected = set(DIV2_SIZES) | {"cload_ff"}
    missing = sorted(expected - set(section))
    if missing:
        raise NetlistError(f"{path}: logen.div2 lacks {', '.join(missing)}")
    unknown = sorted(set(section) - expected)
    if unknown:
        raise NetlistError(f"{path}: logen.div2 holds unknown keys {', '.join(unknown)}")

    sizes = {}
    for name, (low, high) in DIV2_SIZES.items():
        value = section[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NetlistError(f"{path}: logen.div2.{name} must be a number of microns, got {value!r}")
        nm = round(value * 1000)
        if abs(nm - value * 1000) > 1e-6 or nm % GRID_NM:
            raise NetlistError(f"{path}: logen.div2.{name} = {value} um is off the {GRID_NM} nm grid")
        if not low <= value <= high:
            raise NetlistError(f"{path}: logen.div2.{name} = {value} um lies outside {low:g} to {high:g} um")
        sizes[name] = nm
    cload = section["cload_ff"]
    low, high = DIV2_CLOAD_FF
    if isinstance(cload, bool) or not isinstance(cload, (int, float)) or not low <= cload <= high:
        raise NetlistError(f"{path}: logen.div2.cload_ff must lie between {low:g} and {high:g} fF, got {cload!r}")
    return section, sizes


# CASCADE

def first_inputs():
    """Stage 1 inputs X0..X7: each divider phase on its own line and the next one up."""
    return [DIVIDER_PHASES[k // 2] for k in range(PHASES)]


def inverting(section):
    """True when the line drivers have an odd number of inverters, so that line k reads node k + 4."""
    return len(section["lodrv"]["inverters"]) % 2 == 1


def cascade(stages, prefix="S", outputs="LO", invert=True, large=1):
    """Instances of the core stages, the large stages at the end and the line drivers, input nets to output
    nets; every stage takes the band select."""
    instances = []
    previous = first_inputs()
    for n in range(1, stages + 1):
        nets_out = [f"{prefix}{n}_{k}" for k in range(PHASES)]
        cell = "pc8last" if n > stages - large else "pc8"
        instances.append({"instance": f"XS{n}", "cell": cell, "inputs": previous, "outputs": nets_out,
                          "band": list(BAND_NETS)})
        previous = nets_out
    shift = PHASES // 2 if invert else 0
    instances.append({"instance": "XDRV", "cell": "lodrv",
                      "inputs": [previous[(k + shift) % PHASES] for k in range(PHASES)],
                      "outputs": [f"{outputs}{k}" for k in range(PHASES)], "band": []})
    return instances


def instance_count(text, elements="mrcd"):
    """Devices of a deck after flattening its subcircuits; elements names the primitive lines inside
    subcircuits that count ("md" leaves out extracted resistors and capacitors)."""
    bodies, current = {}, None
    top = []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif head == ".ends":
            current = None
        elif head[0] == "x":
            (bodies[current] if current else top).append(("x", words[-1].lower()))
        elif head[0] in elements and current:
            bodies[current].append(("d", None))

    def count(entries):
        total = 0
        for kind, cell in entries:
            if kind == "x":
                total += count(bodies[cell]) if cell in bodies else 1
            else:
                total += 1
        return total
    return count(top)


# PROBES

def stage_names(stages):
    groups = [[f"s{n}_{k}" for k in range(PHASES)] for n in range(1, stages + 1)]
    return groups + [[f"lo{k}" for k in range(PHASES)]]


def probe_names(stages):
    """The divider's outputs, every stage's eight nodes and the eight lines."""
    return list(DIVIDER) + [name for group in stage_names(stages) for name in group]
