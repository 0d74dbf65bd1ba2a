import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .kit import GRID_NM, KIT_NAME, snap_nm
from .netlist import NetlistError, read_section, sizing_label, template, to_grid_nm, um, write_files
from .paths import DIVIDERS, UNITS, divider_nets, r1_units, r2_units
from .sizing import update_section

PAPER_PARALLEL = 7.96e3  # ohm, R1||R2 quoted with eq. (3) of the white-space transmitter paper
RTOL = 1e-9  # relative slack on kit limits, so that 8p typed as 8e-12 still passes
WIRING = 20e-15  # F on each chain node, back-annotated from the extracted layout
UNIT_WIRING = 23.4  # ohm in series with every unit, back-annotated from the R and C extraction
CAP_WIRING = 12.7  # ohm from each output to its cmim top plate, from the same extraction

# COMMON-CENTROID ROW
ACTIVE_SLOTS = 40
DUMMIES_PER_END = 2
CENTRE_SLOTS = (19, 20, 18, 21, 17, 22, 16, 23)  # odd unit of DIVIDERS, in order
LEFT_ORDER = (
    "IP25", "IN25", "QP25", "QN25", "IP35", "IN35", "QP35", "QN35",  # outer pairs
    "IP35", "IN35", "QP35", "QN35", "IP25", "IN25", "QP25", "QN25",  # inner pairs
)
DUMMY = "dummy"


class PregainError(ValueError):
    pass


def common_centroid():
    """The 44-slot row: 'dummy' or 'DIVIDER.K', unit K counted from the input end."""
    outer = {name: [] for name in DIVIDERS}
    inner = {name: [] for name in DIVIDERS}
    for i, name in enumerate(LEFT_ORDER):
        group = outer if i < len(LEFT_ORDER) // 2 else inner
        group[name] += [i, ACTIVE_SLOTS - 1 - i]

    # Chain order keeps the output next to its two units on one side of the row, so the
    # output track stays short and lightly loaded.
    active = [None] * ACTIVE_SLOTS
    for name, centre in zip(DIVIDERS, CENTRE_SLOTS):
        outer_left, outer_right = outer[name]
        inner_left, inner_right = inner[name]
        if r1_units(name) == 3:
            chain = [outer_left, centre, outer_right, inner_right, inner_left]
        else:
            chain = [outer_left, outer_right, inner_right, centre, inner_left]
        for k, i in enumerate(chain, start=1):
            if active[i] is not None:
                raise AssertionError(f"slot {i} taken twice")
            active[i] = f"{name}.{k}"
    if None in active:
        raise AssertionError("empty active slot")

    return [DUMMY] * DUMMIES_PER_END + active + [DUMMY] * DUMMIES_PER_END


def centroid(pattern, divider):
    """Centroid of a divider's units, in unit pitches from the middle of the row."""
    middle = (len(pattern) - 1) / 2
    offsets = [s - middle for s, entry in enumerate(pattern) if entry.split(".")[0] == divider]
    return sum(offsets) / len(offsets)


# DIVIDER RESPONSE

def divider_gain(frequency, unit, end_cap, load, r1, wiring=0.0, unit_wiring=0.0, cap_wiring=0.0):
    """V(output)/V(input) of one five-unit divider with its common-mode node at AC ground.

    Every inner node carries the body capacitance of two unit ends and the wiring; the
    output also carries the load, behind the resistance cap_wiring. unit_wiring adds to
    every unit.
    """
    omega = 2j * math.pi * frequency
    conductance = 1 / (unit + unit_wiring)
    nodes = UNITS - 1
    admittance = np.zeros((nodes, nodes), dtype=complex)
    current = np.zeros(nodes, dtype=complex)
    for k in range(nodes):
        admittance[k, k] = 2 * conductance + omega * (2 * end_cap + wiring)
        if k + 1 == r1:
            admittance[k, k] += 1 / (cap_wiring + 1 / (omega * load))
        if k > 0:
            admittance[k, k - 1] = -conductance
        if k < nodes - 1:
            admittance[k, k + 1] = -conductance
    current[0] = conductance
    return np.linalg.solve(admittance, current)[r1 - 1]


def divider_cutoff(unit, end_cap, load, r1, wiring=0.0, unit_wiring=0.0, cap_wiring=0.0):
    """Frequency where the gain is 3.01 dB below its DC value."""
    if not (unit > 0 and load > 0) or r1 not in range(1, UNITS):
        raise PregainError("divider model needs a positive unit and load, and 1 <= r1 < 5")
    if not (end_cap >= 0 and wiring >= 0):
        raise PregainError("body and wiring capacitance must not be negative")
    check_resistance(unit, unit_wiring, cap_wiring)
    dc = (UNITS - r1) / UNITS
    parallel = unit * r1 * (UNITS - r1) / UNITS
    guess = 1 / (2 * math.pi * parallel * load)

    def excess(log_frequency):
        gain = abs(divider_gain(math.exp(log_frequency), unit, end_cap, load, r1, wiring,
                                unit_wiring, cap_wiring)) / dc
        return gain - 1 / math.sqrt(2)

    low, high = math.log(guess) - 8, math.log(guess) + 1
    if excess(low) <= 0 or excess(high) >= 0:
        raise PregainError(f"no cutoff near {guess / 1e6:g} MHz: the rppd body and wiring capacitance "
                           f"dwarf the {load * 1e15:g} fF load")
    return math.exp(brentq(excess, low, high, xtol=1e-12))


def check_resistance(unit, unit_wiring, cap_wiring):
    for name, value in (("unit", unit_wiring), ("cmim", cap_wiring)):
        if not (math.isfinite(value) and 0 <= value < unit):
            raise PregainError(f"{name} wiring resistance {value:g} ohm must lie between 0 and the "
                               f"{unit:g} ohm unit")


def load_for_cutoff(fc, unit, end_cap, wiring, c1, unit_wiring=0.0, cap_wiring=0.0):
    """cmim value that puts the mean cutoff of the 2/5 and 3/5 dividers on fc."""
    def error(load):
        cutoffs = [divider_cutoff(unit, end_cap, load, r1, wiring, unit_wiring, cap_wiring)
                   for r1 in (3, 2)]
        return sum(cutoffs) / len(cutoffs) - fc

    if error(c1) > 0:
        raise PregainError("the cutoff stays above fc with the whole C1 drawn as cmim")
    if error(c1 * 1e-3) < 0:
        raise PregainError(f"the rppd body and {wiring * 1e15:g} fF of wiring alone put the cutoff "
                           f"below {fc / 1e6:g} MHz")
    return brentq(error, c1 * 1e-3, c1, xtol=c1 * 1e-9)


def pair_sigma(unit_sigma):
    """Relative sigma of a(2/5)/a(3/5) when every unit varies on its own by unit_sigma."""
    variance = 0.0
    for r1 in (3, 2):
        r2 = UNITS - r1
        gain = r2 / UNITS
        variance += (1 - gain) ** 2 * (1 / r1 + 1 / r2)
    return unit_sigma * math.sqrt(variance)


def cmim_square(cmim, limits, load):
    """Side in nm and value of the square cmim nearest to load."""
    side_nm = snap_nm(cmim.square_side(load))
    if below(side_nm * 1e-9, limits.cmim_min_side):
        raise PregainError(f"a {load:g} F cmim has a side of {side_nm / 1000:g} um, "
                           f"below the kit minimum {limits.cmim_min_side * 1e6:g} um")
    cap = cmim.capacitance(side_nm * 1e-9, side_nm * 1e-9)
    if above(cap, limits.cmim_max_c):
        # Rounding to the grid can push a value at the kit maximum just over it, so step down one grid point.
        side_nm -= GRID_NM
        cap = cmim.capacitance(side_nm * 1e-9, side_nm * 1e-9)
    return side_nm, cap


# SIZING

@dataclass(frozen=True)
class Pregain:
    fc: float
    c1: float
    parallel: float  # ohm
    unit_target: float  # ohm
    unit_w_nm: int
    unit_l_nm: int
    unit: float  # ohm, drawn unit at the kit's sheet and head resistance
    cap_side_nm: int
    cap: float  # F, drawn square
    end_cap: float  # F, rppd body at each unit end
    wiring: float  # F, allowance on each chain node
    unit_wiring: float  # ohm, allowance in series with each unit
    cap_wiring: float  # ohm, allowance from each output to its cmim
    cutoff_25: float  # Hz, 2/5 divider as drawn
    cutoff_35: float  # Hz, 3/5 divider as drawn
    unit_sigma: float  # relative, one unit's local variation
    resistor_corner: str
    capacitor_corner: str

    @property
    def paper_difference(self):
        return self.parallel - PAPER_PARALLEL

    @property
    def unit_error(self):
        return self.unit - self.unit_target



def below(value, limit):
    return value < limit * (1 - RTOL)


def above(value, limit):
    return value > limit * (1 + RTOL)


def size(kit, fc=10e6, c1=2e-12, width=2e-6, wiring=WIRING, unit_wiring=UNIT_WIRING,
         cap_wiring=CAP_WIRING, resistor_corner="res_typ", capacitor_corner="cap_typ"):
    limits = kit.limits()
    rppd = kit.rppd(resistor_corner)
    cmim = kit.cmim(capacitor_corner)

    # inputs
    if not math.isfinite(fc) or fc <= 0:
        raise PregainError(f"fc must be a positive frequency, got {fc:g} Hz")
    if not math.isfinite(c1) or below(c1, limits.cmim_min_c) or above(c1, limits.cmim_max_c):
        raise PregainError(f"C1 = {c1:g} F is outside the cmim range "
                           f"{limits.cmim_min_c:g} F to {limits.cmim_max_c:g} F")
    if not math.isfinite(width) or below(width, limits.rppd_min_w):
        raise PregainError(f"rppd width {width:g} m is below the kit minimum {limits.rppd_min_w:g} m")
    if not math.isfinite(wiring) or wiring < 0 or wiring >= c1:
        raise PregainError(f"wiring allowance {wiring:g} F must lie between 0 and C1")
    if above(width, limits.rppd_max_w):
        raise PregainError(f"rppd width {width:g} m is above the kit maximum {limits.rppd_max_w:g} m")

    # resistors
    parallel = 1 / (2 * math.pi * fc * c1)
    unit_target = parallel * UNITS / 6  # 3u || 2u = 1.2u
    unit_w_nm = snap_nm(width)
    unit_l_nm = snap_nm(rppd.length(unit_target, unit_w_nm * 1e-9))
    if below(unit_l_nm * 1e-9, limits.rppd_min_l):
        raise PregainError(f"fc = {fc:g} Hz needs a {unit_target:.1f} ohm unit, whose length "
                           f"{unit_l_nm / 1000:g} um is below the kit minimum "
                           f"{limits.rppd_min_l * 1e6:g} um at w = {unit_w_nm / 1000:g} um")
    if above(unit_l_nm * 1e-9, limits.rppd_max_l):
        raise PregainError(f"fc = {fc:g} Hz needs a {unit_target:.1f} ohm unit, whose length "
                           f"{unit_l_nm / 1000:g} um is above the kit maximum "
                           f"{limits.rppd_max_l * 1e6:g} um at w = {unit_w_nm / 1000:g} um")
    unit = rppd.resistance(unit_w_nm * 1e-9, unit_l_nm * 1e-9)

    # capacitor: C1 is the whole node, so the cmim gives what the body and wiring leave
    end_cap = rppd.end_capacitance(unit_w_nm * 1e-9, unit_l_nm * 1e-9)
    load = load_for_cutoff(fc, unit, end_cap, wiring, c1, unit_wiring, cap_wiring)
    cap_side_nm, cap = cmim_square(cmim, limits, load)

    cutoffs = [divider_cutoff(unit, end_cap, cap, r1, wiring, unit_wiring, cap_wiring) for r1 in (3, 2)]

    return Pregain(fc=fc, c1=c1, parallel=parallel, unit_target=unit_target,
                   unit_w_nm=unit_w_nm, unit_l_nm=unit_l_nm, unit=unit,
                   cap_side_nm=cap_side_nm, cap=cap, end_cap=end_cap, wiring=wiring,
                   unit_wiring=unit_wiring, cap_wiring=cap_wiring,
                   cutoff_25=cutoffs[0], cutoff_35=cutoffs[1],
                   unit_sigma=rppd.mismatch(unit_w_nm * 1e-9, unit_l_nm * 1e-9),
                   resistor_corner=resistor_corner, capacitor_corner=capacitor_corner)


# SIZING FILE

def nm_to_um(nm):
    return nm / 1000


def section(sizing):
    return {
        "kit": KIT_NAME,
        "resistor_corner": sizing.resistor_corner,
        "capacitor_corner": sizing.capacitor_corner,
        "fc_hz": sizing.fc,
        "c1_f": sizing.c1,
        "parallel_ohm": round(sizing.parallel, 4),
        "unit_target_ohm": round(sizing.unit_target, 4),
        "unit_ohm": round(sizing.unit, 4),
        "unit_w_um": nm_to_um(sizing.unit_w_nm),
        "unit_l_um": nm_to_um(sizing.unit_l_nm),
        "cap_w_um": nm_to_um(sizing.cap_side_nm),
        "cap_l_um": nm_to_um(sizing.cap_side_nm),
        "cap_f": float(f"{sizing.cap:.6e}"),
        "end_cap_f": float(f"{sizing.end_cap:.6e}"),
        "wiring_f": sizing.wiring,
        "unit_wiring_ohm": sizing.unit_wiring,
        "cap_wiring_ohm": sizing.cap_wiring,
        "cutoff_25_hz": round(sizing.cutoff_25, 1),
        "cutoff_35_hz": round(sizing.cutoff_35, 1),
        "pair_sigma_pct": round(pair_sigma(sizing.unit_sigma) * 100, 4),
        "dummies_per_end": DUMMIES_PER_END,
        "dividers": {
            name: {**divider_nets(name), "r1_units": r1_units(name), "r2_units": r2_units(name)}
            for name in DIVIDERS
        },
        "pattern": common_centroid(),
    }


def write_section(path, sizing):
    update_section(path, "pregain", section(sizing), PregainError)


# REPORT

def format_pattern(pattern, per_line=11):
    width = max(len(entry) for entry in pattern)
    lines = []
    for start in range(0, len(pattern), per_line):
        row = pattern[start:start + per_line]
        lines.append(f"  {start:2d}-{start + len(row) - 1:2d}  " + " ".join(f"{e:<{width}}" for e in row))
    return lines


def report(sizing):
    pattern = common_centroid()
    difference = sizing.paper_difference
    lines = [
        f"pre-gain sizing, {KIT_NAME} {sizing.resistor_corner} / {sizing.capacitor_corner}",
        "",
        f"  fc                        {sizing.fc / 1e6:10.4f} MHz",
        f"  C1                        {sizing.c1 * 1e12:10.4f} pF",
        f"  R1||R2 = 1/(2 pi fc C1)   {sizing.parallel:10.1f} ohm",
        f"  paper R1||R2              {PAPER_PARALLEL:10.1f} ohm   "
        f"difference {difference:+.1f} ohm ({difference / PAPER_PARALLEL * 100:+.3f} %)",
        f"  unit u = (5/6) R1||R2     {sizing.unit_target:10.1f} ohm",
        "",
        "  divider   gain   R1            R2",
        f"  25        2/5    3u {3 * sizing.unit_target / 1e3:7.2f} kohm  2u {2 * sizing.unit_target / 1e3:7.2f} kohm",
        f"  35        3/5    2u {2 * sizing.unit_target / 1e3:7.2f} kohm  3u {3 * sizing.unit_target / 1e3:7.2f} kohm",
        "",
        f"  rppd unit   w {nm_to_um(sizing.unit_w_nm):8.3f} um   l {nm_to_um(sizing.unit_l_nm):8.3f} um   "
        f"R {sizing.unit:9.2f} ohm   error {sizing.unit_error:+.2f} ohm "
        f"({sizing.unit_error / sizing.unit_target * 100:+.4f} %)",
        f"  rppd body   {sizing.end_cap * 1e15:8.3f} fF at each unit end",
        f"  wiring      {sizing.wiring * 1e15:8.3f} fF on each chain node, "
        f"{sizing.unit_wiring:.1f} ohm on each unit, {sizing.cap_wiring:.1f} ohm to each cmim",
        f"  cmim        w {nm_to_um(sizing.cap_side_nm):8.3f} um   l {nm_to_um(sizing.cap_side_nm):8.3f} um   "
        f"C {sizing.cap * 1e12:9.5f} pF",
        f"  cutoff      2/5 {sizing.cutoff_25 / 1e6:8.4f} MHz   3/5 {sizing.cutoff_35 / 1e6:8.4f} MHz   "
        f"with body, wiring and cmim",
        f"  mismatch    unit {sizing.unit_sigma * 100:.4f} %   pair ratio a(2/5)/a(3/5) "
        f"{pair_sigma(sizing.unit_sigma) * 100:.4f} %   (one sigma, kit local variation)",
        "",
        f"  common-centroid row, {len(pattern)} slots, {DUMMIES_PER_END} dummies per end",
    ]
    lines += format_pattern(pattern)
    lines += ["", "  divider  input  output  common  R1 slots        R2 slots        centroid (pitch)"]
    for name in DIVIDERS:
        nets = divider_nets(name)
        slots = {int(e.split(".")[1]): s for s, e in enumerate(pattern) if e.split(".")[0] == name}
        r1 = ",".join(str(slots[k]) for k in range(1, r1_units(name) + 1))
        r2 = ",".join(str(slots[k]) for k in range(r1_units(name) + 1, UNITS + 1))
        lines.append(f"  {name:7}  {nets['input']:5}  {nets['output']:6}  {nets['common']:6}  "
                     f"{r1:14}  {r2:14}  {centroid(pattern, name):+.2f}")
    return "\n".join(lines)


# NETLIST

TEMPLATE = "pregain.sp.j2"
UNIT_ENTRY = re.compile(r"^([A-Z]{2}\d{2})\.(\d+)$")


def load_pregain(path):
    pregain = read_section(path, "pregain", f"; run 'gomsizer pregain --write {path}' first")

    required = ("unit_w_um", "unit_l_um", "cap_w_um", "cap_l_um", "dummies_per_end", "dividers", "pattern")
    missing = [key for key in required if key not in pregain]
    if missing:
        raise NetlistError(f"{path}: pregain section lacks {', '.join(missing)}")

    # dividers
    dividers = pregain["dividers"]
    if not isinstance(dividers, dict) or list(dividers) != list(DIVIDERS):
        raise NetlistError(f"{path}: pregain.dividers must name {', '.join(DIVIDERS)} in that order")
    for name, divider in dividers.items():
        expected = divider_nets(name)
        if not isinstance(divider, dict):
            raise NetlistError(f"{path}: pregain.dividers.{name} is not an object")
        for key, net in expected.items():
            if divider.get(key) != net:
                raise NetlistError(f"{path}: pregain.dividers.{name}.{key} is {divider.get(key)!r}, "
                                   f"the cell port is {net}")
        r1, r2 = divider.get("r1_units"), divider.get("r2_units")
        if not (isinstance(r1, int) and isinstance(r2, int) and r1 >= 1 and r2 >= 1 and r1 + r2 == UNITS):
            raise NetlistError(f"{path}: pregain.dividers.{name} needs r1_units and r2_units adding to {UNITS}")

    # pattern
    pattern = pregain["pattern"]
    ends = pregain["dummies_per_end"]
    if not isinstance(pattern, list) or not all(isinstance(entry, str) for entry in pattern):
        raise NetlistError(f"{path}: pregain.pattern must be a list of strings")
    if not isinstance(ends, int) or ends < 1 or len(pattern) != len(DIVIDERS) * UNITS + 2 * ends:
        raise NetlistError(f"{path}: pregain.pattern has {len(pattern)} slots, which does not fit "
                           f"{len(DIVIDERS) * UNITS} units and {ends!r} dummies per end")
    if any(entry != DUMMY for entry in pattern[:ends] + pattern[len(pattern) - ends:]):
        raise NetlistError(f"{path}: pregain.pattern must start and end with {ends} dummies")
    seen = set()
    for entry in pattern[ends:len(pattern) - ends]:
        match = UNIT_ENTRY.match(entry)
        if match is None or match.group(1) not in dividers or not 1 <= int(match.group(2)) <= UNITS:
            raise NetlistError(f"{path}: pregain.pattern entry {entry!r} is not a divider unit")
        if entry in seen:
            raise NetlistError(f"{path}: pregain.pattern holds {entry} twice")
        seen.add(entry)

    sizes = {key: to_grid_nm(pregain[key], key, path)
             for key in ("unit_w_um", "unit_l_um", "cap_w_um", "cap_l_um")}
    return pregain, sizes


def divider_chain(name, divider):
    """Units from the input end: input - 1 - N1 - 2 - ... - output - ... - common node."""
    r1 = divider["r1_units"]
    nodes = [divider["input"]]
    for k in range(1, UNITS):
        nodes.append(divider["output"] if k == r1 else f"{name}_N{k}")
    nodes.append(divider["common"])
    return [
        {"instance": f"XR_{name}_{k}", "plus": nodes[k - 1], "minus": nodes[k]}
        for k in range(1, UNITS + 1)
    ]


def render_pregain(sizing_path):
    pregain, sizes = load_pregain(sizing_path)
    dividers = [
        {
            "name": name,
            "gain": f"{divider['r2_units']}/{UNITS}",
            "output": divider["output"],
            "units": divider_chain(name, divider),
        }
        for name, divider in pregain["dividers"].items()
    ]
    dummies = [f"XR_DUMMY{n}" for n in range(1, pregain["pattern"].count(DUMMY) + 1)]

    return template(TEMPLATE).render(
        sizing=sizing_label(sizing_path),
        dividers=dividers,
        dummies=dummies,
        unit_w=um(sizes["unit_w_um"]),
        unit_l=um(sizes["unit_l_um"]),
        cap_w=um(sizes["cap_w_um"]),
        cap_l=um(sizes["cap_l_um"]),
    )


def write_pregain(sizing_path, out_dir):
    text = render_pregain(sizing_path)
    return write_files([(out_dir, "pregain.spice", text)])[0]
