import cmath
import json
import math
import re
import tomllib
from dataclasses import dataclass, replace
from fractions import Fraction
from numbers import Real
from pathlib import Path

from .kit import GRID_NM, KIT_NAME
from .pregain import UNITS as PREGAIN_UNITS, r2_units
from .sizing import update_section

RATIO_6P = (Fraction(4), Fraction(28, 5), Fraction(4))  # 4 : 5.6 : 4 of the white-space transmitter paper
MAX_SEGMENT_UNITS = 16
RATIO_TOLERANCE = 1e-3  # a segment's realised ratio against the one asked for
RESULTANT_TOLERANCE = 3e-4  # resultant against 1 : sqrt 2 : 1
LINES = 8
STEP_DEG = 45
CHANNEL_OFFSET = {"I": 0, "Q": -1}  # in quarter turns; Q leads, so I = cos and Q = sin give f_LO + f_BB

# OUTPUT AND FULL SCALE
LOAD_OHM = 50.0  # each output to VDD, 100 ohm differential
POUT_DBM = -10.0
VFS_MIN = 0.75  # V peak differential at BBIP/BBIN
VFS_GRID = tuple(round(0.75 + 0.05 * n, 2) for n in range(6))
COMPRESSION_TARGET_DB = 0.25  # half the row's 0.5 dB, kept for extraction and mismatch
GM_MARGIN = 0.15  # over the ss_hot need, kept for the LO's finite edges and extraction
BB_HEADROOM_V = 0.05  # the DAC's swing about VCM stays this far inside both rails
NOISE_OFFSET_HZ = 10e6
WHITE_HZ = 100e6
FUNDAMENTAL_SHARE = 4 / math.pi ** 2  # power share of a +-1 square wave's first harmonic on one side

DEFAULT_SIZES = {"gm_w_um": 1.5, "gm_l_um": 0.5, "switch_w_um": 4.0, "switch_l_um": 0.13}
SIZE_RANGE = {"gm_w_um": (0.15, 100.0), "gm_l_um": (0.13, 10.0),
              "switch_w_um": (0.15, 100.0), "switch_l_um": (0.13, 10.0)}
DEFAULT_LIMITS = "signoff/hrm6p.limits.toml"
BENCH_CORNERS = ("tt", "ss_hot", "ff_cold")


class PostgainError(ValueError):
    pass


# SEGMENT UNITS

def check_ratio(ratio):
    values = tuple(ratio)
    if len(values) != 3:
        raise PostgainError(f"a post-gain ratio has three segments (outer, centre, outer), got {len(values)}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
            shown = f"{float(value):g}" if isinstance(value, Real) and not isinstance(value, bool) else repr(value)
            raise PostgainError(f"every segment of the ratio must be a positive number; {shown} would need "
                                f"zero or fewer units")
    if values[0] != values[2]:
        raise PostgainError(f"the outer segments must be equal, got {values[0]} and {values[2]}")
    return values


def segment_units(ratio=RATIO_6P, max_units=MAX_SEGMENT_UNITS, tolerance=RATIO_TOLERANCE):
    """Smallest whole unit counts whose ratio lies within tolerance of the one asked for."""
    ratio = check_ratio(ratio)
    least = min(ratio)
    for base in range(1, max_units + 1):
        scale = base / least
        units = tuple(round(value * scale) for value in ratio)
        if max(units) > max_units:
            break
        errors = [abs(units[i] / units[1] / (ratio[i] / ratio[1]) - 1) for i in range(3)]
        if max(errors) <= tolerance:
            return units
    raise PostgainError(f"no whole unit counts of at most {max_units} give "
                        f"{':'.join(f'{float(v):g}' for v in ratio)} within {tolerance * 100:g} %")


def pre_gains():
    """a_j for j = -1, 0, +1 from the pre-gain dividers: 2/5, 3/5, 2/5."""
    return (Fraction(r2_units("IP25"), PREGAIN_UNITS), Fraction(r2_units("IP35"), PREGAIN_UNITS),
            Fraction(r2_units("IP25"), PREGAIN_UNITS))


# PATH TABLE

@dataclass(frozen=True)
class PathRow:
    channel: str
    k: int  # post-gain segment
    j: int  # pre-gain node
    inputs: tuple  # gate nets (plus, minus)
    units: int
    steps: int  # LO phase in 45 degree steps, channel offset included
    lines: tuple  # LO lines (LOA, LOB) of the quad
    role: str  # "active" or "dummy"
    pre: Fraction

    @property
    def weight(self):
        return Fraction(0) if self.role == "dummy" else self.pre * self.units

    @property
    def load(self):
        return self.units

    @property
    def lo(self):
        return tuple(f"LO{line}" for line in self.lines)


def pregain_nodes(channel, j):
    gain = "35" if j == 0 else "25"
    return f"A{channel}P{gain}", f"A{channel}N{gain}"


def path_table(units, pre=None, channels=("I", "Q"), dummies=True):
    """Every path of the block; the two signal-free positions of a channel become dummy quads."""
    units = tuple(units)
    if len(units) != 3 or any(isinstance(u, bool) or not isinstance(u, int) or u < 1 for u in units):
        raise PostgainError(f"segment units must be three whole counts of at least 1, got {units!r}")
    pre = pre_gains() if pre is None else tuple(pre)
    rows = []
    for channel in channels:
        if channel not in CHANNEL_OFFSET:
            raise PostgainError(f"channels are I and Q, not {channel!r}")
        for k in (-1, 0, 1):
            for j in (-1, 0, 1):
                m = k + j
                signal_free = abs(m) == 2 and pre[0] == pre[2] and units[0] == units[2]
                if signal_free and not dummies:
                    continue
                steps = m + 2 * CHANNEL_OFFSET[channel]
                lines = (steps % LINES, (steps + LINES // 2) % LINES)
                role = "dummy" if signal_free else "active"
                inputs = ("VSS", "VSS") if signal_free else pregain_nodes(channel, j)
                rows.append(PathRow(channel, k, j, inputs, units[k + 1], steps, lines, role, pre[j + 1]))
    return balance_dummies(rows)


def split_units(total, count):
    """Whole units for count dummies adding to total, as even as they can be, the larger ones last."""
    base, extra = divmod(total, count)
    return [base] * (count - extra) + [base + 1] * extra


def balance_dummies(rows):
    carried = pair_loads([row for row in rows if row.role == "active"])
    heaviest = max(carried.values())
    positions = {}
    for index, row in enumerate(rows):
        if row.role == "dummy":
            positions.setdefault(tuple(sorted(row.lines)), []).append(index)
    balanced = list(rows)
    for pair, indices in positions.items():
        for index, count in zip(indices, split_units(heaviest - carried.get(pair, 0), len(indices))):
            balanced[index] = replace(rows[index], units=count)
    return [row for row in balanced if row.units > 0]


def pair_loads(rows):
    """Units of switch quads on each LO pair, even line first; a quad loads both of its lines alike."""
    loads = {}
    for row in rows:
        pair = tuple(sorted(row.lines))
        loads[pair] = loads.get(pair, 0) + row.load
    return dict(sorted(loads.items()))


def line_loads(rows):
    """Switch gates on each LO line: a unit's quad puts two on each of its lines."""
    loads = {line: 0 for line in range(LINES)}
    for row in rows:
        for line in row.lines:
            loads[line] += 2 * row.units
    return loads


def line_units(rows):
    """Active and dummy units on each LO line."""
    units = {line: [0, 0] for line in range(LINES)}
    for row in rows:
        for line in row.lines:
            units[line][row.role == "dummy"] += row.units
    return {line: tuple(counts) for line, counts in units.items()}


def check_loads(loads):
    heaviest = max(loads, key=lambda line: (loads[line], -line))
    lightest = min(loads, key=lambda line: (loads[line], line))
    if loads[heaviest] != loads[lightest]:
        raise PostgainError(f"LO lines are loaded unequally: LO{heaviest} carries {loads[heaviest]} switch gates, "
                            f"LO{lightest} {loads[lightest]}")
    return loads[heaviest]


# COMPOSITE AND RESULTANT

def composite(rows, channel="I"):
    """Weight of each LO phase m = k + j over the active paths of one channel."""
    weights = {}
    for row in rows:
        if row.channel == channel and row.role == "active":
            weights[row.k + row.j] = weights.get(row.k + row.j, 0) + row.weight
    return dict(sorted(weights.items()))


def resultant(weights):
    """Smallest whole numbers in the ratio of the composite weights."""
    values = [Fraction(value) for value in weights.values()]
    scale = math.lcm(*(value.denominator for value in values))
    common = math.gcd(*(int(value * scale) for value in values))
    return {m: int(Fraction(value) * scale / common) for m, value in weights.items()}


def resultant_error(weights):
    """Largest relative error of centre over outer against sqrt 2, with its sign."""
    centre = float(weights[0])
    errors = [centre / float(weights[m]) / math.sqrt(2) - 1 for m in (-1, 1)]
    return max(errors, key=abs)


def fundamental_factor(rows, channel="I"):
    """abs of the sum of the active weights at their LO phases, in unit transconductances."""
    total = sum(float(row.weight) * cmath.exp(-1j * math.radians(row.steps * STEP_DEG))
                for row in rows if row.channel == channel and row.role == "active")
    return abs(total)


def active_units(rows):
    return sum(row.units for row in rows if row.role == "active")


def dummy_units(rows):
    return sum(row.units for row in rows if row.role == "dummy")


def gate_counts(rows):
    """Transconductor gates on each pre-gain node, counting both devices of a unit."""
    counts = {}
    for row in rows:
        if row.role == "active":
            for net in row.inputs:
                counts[net] = counts.get(net, 0) + row.units
    return dict(sorted(counts.items()))


@dataclass(frozen=True)
class Plan:
    ratio: tuple
    units: tuple
    rows: list
    weights: dict
    resultant: dict
    error: float
    loads: dict
    load: int


def plan(ratio=RATIO_6P, max_units=MAX_SEGMENT_UNITS, tolerance=RATIO_TOLERANCE,
         resultant_tolerance=RESULTANT_TOLERANCE):
    ratio = check_ratio(ratio)
    units = segment_units(ratio, max_units, tolerance)
    rows = path_table(units)
    weights = composite(rows, "I")
    if composite(rows, "Q") != weights:
        raise PostgainError("the I and Q channels have different composite weights")
    error = resultant_error(weights)
    if abs(error) > resultant_tolerance:
        raise PostgainError(f"units {units} give a resultant {error * 100:+.4f} % from 1 : sqrt 2 : 1, "
                            f"beyond {resultant_tolerance * 100:g} %")
    loads = line_loads(rows)
    return Plan(ratio, units, rows, weights, resultant(weights), error, loads, check_loads(loads))


# FULL SCALE

def full_scale_current(pout_dbm=POUT_DBM, load_ohm=LOAD_OHM):
    """Peak differential output current for the full-scale tone into 2 load_ohm differential."""
    power = 10 ** (pout_dbm / 10) * 1e-3
    return math.sqrt(2 * power * 2 * load_ohm) / load_ohm


def required_gm(vfs, factor, compression_db=0.0, pout_dbm=POUT_DBM):
    """Unit transconductance for the full-scale tone at f_LO + f_BB.

    The I and Q halves add on the wanted sideband, so its amplitude is (4/pi) factor gm V_FS,
    with the fundamental of the +-1 commutation at 4/pi.
    """
    if not (isinstance(vfs, Real) and math.isfinite(vfs) and vfs > 0):
        raise PostgainError(f"V_FS must be a positive voltage, got {vfs!r}")
    if not (math.isfinite(factor) and factor > 0):
        raise PostgainError(f"the fundamental factor must be positive, got {factor!r}")
    return full_scale_current(pout_dbm) / (4 / math.pi * factor * vfs * 10 ** (-compression_db / 20))


def output_drop(rows, unit_current):
    """DC drop across each output's load: half of every active unit's current flows in each."""
    return LOAD_OHM * active_units(rows) * unit_current / 2


def noise_term_dbc(rows, spot, white, carrier=None):
    """Transconductor noise at f_LO + 10 MHz against a carrier of the given peak current, A^2/Hz in.

    The commutation moves a unit's noise at 10 MHz up through the first harmonic only; every other
    harmonic brings white noise, and the +-1 wave keeps the total power. The carrier defaults to
    the -10 dBm tone.
    """
    if spot <= 0 or white <= 0:
        raise PostgainError(f"noise densities must be positive, got {spot!r} and {white!r}")
    density = active_units(rows) * (FUNDAMENTAL_SHARE * spot + (1 - FUNDAMENTAL_SHARE) * white)
    peak = full_scale_current() if carrier is None else carrier
    return 10 * math.log10(density / (peak ** 2 / 2))


def unit_noise_limit(rows, term_dbc, pout_dbm=POUT_DBM):
    """Largest white noise density of one unit, A^2/Hz, that keeps the block's term at term_dbc."""
    carrier = full_scale_current(pout_dbm) ** 2 / 2
    return 10 ** (term_dbc / 10) * carrier / active_units(rows)


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path=DEFAULT_LIMITS):
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise PostgainError(f"limits file {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise PostgainError(f"limits file {path} is not valid TOML ({error})") from None
    corners = {}
    for entry in document.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise PostgainError(f"{path}: a corner lacks a readable {error}") from None
        corners[corner.name] = corner
    missing = [name for name in BENCH_CORNERS if name not in corners]
    if missing:
        raise PostgainError(f"{path} names no corner {', '.join(missing)}")
    return corners


# SIZING FILE

SECTION_KEYS = ("ratio", "segment_units", "gm_w_um", "gm_l_um", "switch_w_um", "switch_l_um",
                "iref_ua", "vfs_v", "output_drop_v")


def check_size(name, value, source):
    low, high = SIZE_RANGE[name]
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise PostgainError(f"{source}: postgain.{name} must be a number of microns, got {value!r}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID_NM:
        raise PostgainError(f"{source}: postgain.{name} = {value} um is off the {GRID_NM} nm grid")
    if not low <= value <= high:
        raise PostgainError(f"{source}: postgain.{name} = {value} um lies outside {low} to {high} um")
    return nm


def load_section(path):
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise PostgainError(f"sizing file {path} not found") from None
    except json.JSONDecodeError as error:
        raise PostgainError(f"sizing file {path} is not valid JSON: {error}") from None
    if not isinstance(document, dict) or not isinstance(document.get("postgain"), dict):
        raise PostgainError(f"sizing file {path} has no 'postgain' section")
    section = document["postgain"]
    missing = [key for key in SECTION_KEYS if key not in section]
    if missing:
        raise PostgainError(f"{path}: postgain section lacks {', '.join(missing)}")

    try:
        ratio = check_ratio(tuple(Fraction(str(value)) for value in section["ratio"]))
    except (TypeError, ValueError):
        raise PostgainError(f"{path}: postgain.ratio must be three numbers") from None
    expected = plan(ratio)
    if list(section["segment_units"]) != list(expected.units):
        raise PostgainError(f"{path}: postgain.segment_units {section['segment_units']} do not follow from the "
                            f"ratio, which gives {list(expected.units)}")
    for name in DEFAULT_SIZES:
        check_size(name, section[name], path)
    for name, low, high in (("iref_ua", 1.0, 1000.0), ("vfs_v", VFS_MIN, 2.0), ("output_drop_v", 0.0, 0.5)):
        value = section[name]
        if isinstance(value, bool) or not isinstance(value, Real) or not low <= value <= high:
            raise PostgainError(f"{path}: postgain.{name} must lie between {low:g} and {high:g}, got {value!r}")
    if "paths" in section and section["paths"] != table_records(expected.rows):
        raise PostgainError(f"{path}: postgain.paths differ from the path table of the ratio; "
                            f"run 'gomsizer postgain --write'")
    return section, expected


def table_records(rows):
    return [{"channel": row.channel, "k": row.k, "j": row.j, "role": row.role, "inputs": list(row.inputs),
             "units": row.units, "lo": list(row.lo)} for row in rows]


def write_section(path, section):
    update_section(path, "postgain", section, PostgainError)


# REPORT

def fraction_text(value):
    return f"{float(value):g}"


def table_report(design):
    lines = [
        "post-gain paths",
        "",
        f"  segment ratio            {' : '.join(fraction_text(v) for v in design.ratio)}",
        f"  segment units            {' : '.join(str(u) for u in design.units)}"
        f"   (within {RATIO_TOLERANCE * 100:g} %, at most {MAX_SEGMENT_UNITS} units)",
        f"  composite at -45/0/+45   {' : '.join(fraction_text(design.weights[m]) for m in (-1, 0, 1))}",
        f"  resultant                {' : '.join(str(design.resultant[m]) for m in (-1, 0, 1))}"
        f"   centre/outer {float(design.weights[0] / design.weights[1]):.6f} against sqrt 2 "
        f"{math.sqrt(2):.6f}, {design.error * 100:+.4f} %",
        f"  fundamental factor       {fundamental_factor(design.rows):.4f} unit transconductances a channel",
        "",
        "  ch  (k, j)   role    gates            units  LO pair     phase",
    ]
    for row in design.rows:
        gates = "/".join(row.inputs)
        lines.append(f"  {row.channel}   ({row.k:+d}, {row.j:+d})  {row.role:6}  {gates:15}  {row.units:5d}  "
                     f"{row.lo[0]}/{row.lo[1]:4}  {(row.steps * STEP_DEG) % 360:5d} deg")
    lines += ["", "  LO pair  units of quads"]
    for pair, load in pair_loads(design.rows).items():
        lines.append(f"  {pair[0]}/{pair[1]}      {load}")
    lines += ["", "  switch gates on each LO line: "
              + "  ".join(f"LO{line} {count}" for line, count in design.loads.items())
              + f"   (equal, {design.load} each)",
              "",
              f"  active units {active_units(design.rows)}, dummy units {dummy_units(design.rows)} "
              f"(gates at VSS, no current)",
              "  transconductor gates on each pre-gain node: "
              + "  ".join(f"{net} {count}" for net, count in gate_counts(design.rows).items())]
    return "\n".join(lines)


def parse_figures(log, names, source="bench"):
    """The last 'name = number' line of each name; a name missing or without a number fails."""
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", log, re.MULTILINE)
        if not found:
            raise PostgainError(f"{source} printed no {name}")
        text = found[-1].strip()
        try:
            value = float(text)
        except ValueError:
            raise PostgainError(f"{source}: {name} has no number ({text!r})") from None
        if not math.isfinite(value):
            raise PostgainError(f"{source}: {name} is {text}")
        figures[name] = value
    return figures


# BENCH RUNS

BENCH_FIGURES = ("vcm_v", "i_unit_ua", "i_err_pct", "bb_headroom_v", "bb_floor_v", "gm_us", "comp_db",
                 "comp_fs_db", "noise_pa", "noise_white_pa", "noise_dbc")
IREF_START = 60e-6
IREF_STEP = 0.1e-6  # IREF is written to 0.1 uA
IREF_RANGE = (5e-6, 500e-6)
SEARCH_RUNS = 8


def corner_deck(bench_text, cell_text, corner):
    """The bench with the models, temperature and supply that signoff would give it at corner."""
    title, _, body = bench_text.partition("\n")
    header = [f"{title}, {corner.name}", f".lib cornerMOSlv.lib mos_{corner.process}",
              f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(header) + "\n" + cell_text + body


def run_bench(kit, section, design, corner, workdir, name, control=None):
    """The gmunit bench on the schematic at corner, with its own control block or another."""
    from .netlist import render_gmunit, render_gmunit_bench
    from .spice import SpiceError, run

    bench = render_gmunit_bench(section, design)
    if control is not None:
        bench = bench.split(".control")[0] + control
    try:
        return run(corner_deck(bench, render_gmunit(section), corner), kit, workdir, name=name).log
    except SpiceError as error:
        raise PostgainError(str(error)) from None


def characterise(kit, section, design, corner, workdir):
    """Every figure of the gmunit bench on the schematic at one corner."""
    log = run_bench(kit, section, design, corner, workdir, f"gmunit-{corner.name}")
    return parse_figures(log, BENCH_FIGURES, source=f"gmunit bench at {corner.name}")


def trial_section(sizes, design, iref, vfs):
    return {"ratio": [float(value) for value in design.ratio], "segment_units": list(design.units),
            **sizes, "iref_ua": round(iref * 1e6, 1), "vfs_v": vfs,
            "output_drop_v": round(output_drop(design.rows, iref), 4)}


class CurrentError(PostgainError):
    def __init__(self, message, iref):
        super().__init__(message)
        self.iref = iref  # the last IREF the search stood on


def solve_iref(kit, sizes, design, corner, vfs, margin, workdir, start=IREF_START):
    """Least IREF, on its 0.1 uA step, whose unit gm at corner meets the need with margin."""
    factor = fundamental_factor(design.rows)
    low, high = (round(limit / IREF_STEP) for limit in IREF_RANGE)
    tried = {}

    def meets(step):
        if step not in tried:
            figures = characterise(kit, trial_section(sizes, design, step * IREF_STEP, vfs), design, corner,
                                   workdir)
            need = required_gm(vfs, factor, max(figures["comp_db"], 0.0)) * (1 + margin)
            tried[step] = (figures["gm_us"] * 1e-6 >= need, figures["gm_us"] * 1e-6, need, figures)
        return tried[step]

    step = min(max(round(start / IREF_STEP), low), high)
    for _ in range(SEARCH_RUNS):
        ok, gm, need, _ = meets(step)
        passing = [k for k, entry in tried.items() if entry[0]]
        failing = [k for k, entry in tried.items() if not entry[0]]
        if passing and failing:
            if min(passing) - max(failing) <= 1:
                break
            step = (min(passing) + max(failing)) // 2
            continue
        # gm grows about as the square root of the current in moderate inversion
        guess = round(step * (need / gm) ** 2)
        step = min(guess, step - 1) if ok else max(guess, step + 1)
        if not low <= step <= high:
            break
    passing = [k for k, entry in tried.items() if entry[0]]
    failing = [k for k, entry in tried.items() if not entry[0]]
    if not passing:
        raise CurrentError(f"no IREF up to {max(tried) * IREF_STEP * 1e6:.1f} uA gives the unit gm needed at "
                           f"{corner.name} for V_FS = {vfs:g} V", max(tried) * IREF_STEP)
    if failing and min(passing) - max(failing) > 1 or not failing and min(passing) > low:
        raise CurrentError(f"the IREF search at {corner.name} did not close in {SEARCH_RUNS} runs",
                           min(passing) * IREF_STEP)
    best = min(passing)
    return best * IREF_STEP, tried[best][3]


class SwingError(PostgainError):
    def __init__(self, message, results):
        super().__init__(message)
        self.results = results


def within_target(figures, target=COMPRESSION_TARGET_DB):
    return (abs(figures["comp_db"]) <= target and figures["bb_headroom_v"] >= BB_HEADROOM_V
            and figures["bb_floor_v"] >= BB_HEADROOM_V)


def choose_vfs(kit, sizes, design, corners, iref, workdir, target=COMPRESSION_TARGET_DB):
    """Largest V_FS on the grid that every corner takes within the compression target and the rails."""
    results = {}
    for vfs in sorted(VFS_GRID, reverse=True):
        section = trial_section(sizes, design, iref, vfs)
        figures = {name: characterise(kit, section, design, corners[name], workdir) for name in BENCH_CORNERS}
        results[vfs] = figures
        if all(within_target(f, target) for f in figures.values()):
            return vfs, results
    raise SwingError(f"no V_FS from {VFS_GRID[0]:g} V keeps the unit within {target:g} dB of compression "
                     f"and the DAC swing inside the rails at every corner", results)


@dataclass(frozen=True)
class Sizing:
    design: Plan
    sizes: dict
    iref: float
    vfs: float
    required_gm: float  # S at ss_hot, with the compression measured there
    figures: dict  # bench figures of each corner at the chosen point
    within_target: bool = True  # False where V_FS sits at its floor outside the compression target or rails


def size(kit, corners, workdir, sizes=None, ratio=RATIO_6P, margin=GM_MARGIN):
    sizes = dict(DEFAULT_SIZES if sizes is None else sizes)
    for name, value in sizes.items():
        check_size(name, value, "sizes")
    design = plan(ratio)
    vfs, iref = VFS_MIN, IREF_START
    for _ in range(4):
        iref, _ = solve_iref(kit, sizes, design, corners["ss_hot"], vfs, margin, workdir, start=iref)
        within = True
        # V_FS has a floor of its own, so a unit that misses the target even there keeps the floor
        # and is left to the gmunit rows, which judge compression and the rails at their own limits.
        try:
            chosen, results = choose_vfs(kit, sizes, design, corners, iref, workdir)
        except SwingError as error:
            chosen, results, within = VFS_MIN, error.results, False
        if chosen == vfs:
            break
        vfs = chosen
    else:
        raise PostgainError("V_FS and IREF did not settle in four rounds")
    figures = results[vfs]
    need = required_gm(vfs, fundamental_factor(design.rows), max(figures["ss_hot"]["comp_db"], 0.0))
    return Sizing(design, sizes, iref, vfs, need, figures, within)


def section(sizing):
    design = sizing.design
    return {
        "kit": KIT_NAME,
        **trial_section(sizing.sizes, design, sizing.iref, sizing.vfs),
        "resultant": [design.resultant[m] for m in (-1, 0, 1)],
        "required_gm_us": math.ceil(sizing.required_gm * 1e6 * 10) / 10,
        "corners": {name: {key: round(value, 4) for key, value in figures.items()}
                    for name, figures in sizing.figures.items()},
        "lo_line_gates": {f"LO{line}": count for line, count in design.loads.items()},
        "paths": table_records(design.rows),
    }


def gate_capacitance(kit, section, design, corner, workdir):
    """Gate capacitance of one transconductor device, overlaps included, at the bench's operating point."""
    names = [f"@n.xdut.xma.nsg13_lv_nmos[{quantity}]" for quantity in ("cgg", "cgsol", "cgdol")]
    log = run_bench(kit, section, design, corner, workdir, f"gate-{corner.name}",
                    f".control\nop\nprint {' '.join(names)}\n.endc\n.end\n")
    return sum(parse_figures(log, names, source="gate capacitance").values())


LO_HZ = 864e6
LO_EDGE_S = 60e-12  # 20-80 % edge of the LO reference, taken for the switch gates too
LO_PERIODS = 3  # one settles, two are measured


def lo_deck(section, design, corner):
    """An active unit and a dummy unit, each with its own LO pair, on the bench's bias and outputs."""
    from .netlist import render_gmunit, render_gmunit_bench

    circuit = render_gmunit_bench(section, design).split("* UNIT, LOA HIGH")[0]
    period = 1 / LO_HZ
    ramp = LO_EDGE_S / 0.6
    start = (LO_PERIODS - 1) * period
    lines = ["* LO PAIRS"]
    for unit in ("active", "dummy"):
        for line, delay in (("a", 0.0), ("b", period / 2)):
            lines.append(f"VLO{line}_{unit} lo{line}_{unit} 0 pulse(0 {corner.vdd:g} {delay:.6g} {ramp:.6g} "
                         f"{ramp:.6g} {period / 2 - ramp:.6g} {period:.6g})")
    lines += ["", "* ACTIVE AND DUMMY UNITS",
              "xactive vcm vcm loa_active lob_active outp outn 0 gmunit",
              "xdummy 0 0 loa_dummy lob_dummy outp outn 0 gmunit",
              "VOP vdd outp {drop}", "VON vdd outn {drop}", "",
              ".control", f"tran {period / 400:.4g} {LO_PERIODS * period:.6g} 0 {period / 400:.4g}"]
    # charge into each line while it rises and stays high, in the last period
    windows = {"a": (start, start + period / 2), "b": (start + period / 2, start + period * 0.99)}
    for unit in ("active", "dummy"):
        for line, (begin, end) in windows.items():
            lines += [f"let q{line} = -integ(i(vlo{line}_{unit}))",
                      f"meas tran q{line}_begin find q{line} at={begin:.6g}",
                      f"meas tran q{line}_end find q{line} at={end:.6g}"]
        lines += [f"let load = (qa_end - qa_begin + qb_end - qb_begin) / 2 / {corner.vdd:g} * 1e15",
                  f'echo "lo_{unit}_ff = $&load"']
    lines += [".endc", ".end", ""]
    return corner_deck(circuit + "\n".join(lines), render_gmunit(section), corner)


def lo_load(kit, section, design, corner, workdir):
    """Capacitance that one unit puts on each of its LO lines, from the energy its LO sources give."""
    from .spice import SpiceError, run

    try:
        log = run(lo_deck(section, design, corner), kit, workdir, name=f"lo-load-{corner.name}").log
    except SpiceError as error:
        raise PostgainError(str(error)) from None
    figures = parse_figures(log, ("lo_active_ff", "lo_dummy_ff"), source=f"LO load at {corner.name}")
    return figures["lo_active_ff"] * 1e-15, figures["lo_dummy_ff"] * 1e-15


# SWITCH WIDTH

SIGNOFF_CONFIG = "signoff/hrm6p.toml"
SWITCH_WIDTHS_TEXT = "6,4,3,2"
ROW_PREFIX = "gmunit."


@dataclass(frozen=True)
class Row:
    name: str
    figure: str  # bench figure, without the bench name
    low: float | None
    high: float | None
    unit: str
    corners: tuple


def read_spec_tables(path, seen=()):
    """Every [[spec]] table of a signoff configuration and of the files it includes, in order."""
    path = Path(path)
    if path.resolve() in seen:
        raise PostgainError(f"{path} includes itself")
    try:
        document = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise PostgainError(f"signoff configuration {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise PostgainError(f"signoff configuration {path} is not valid TOML ({error})") from None
    included = document.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise PostgainError(f"{path}: include must name files")
    tables = []
    # signoff reads included paths from the project's root, which is where gomsizer runs
    for name in included:
        tables += read_spec_tables(name, seen + (path.resolve(),))
    specs = document.get("spec", [])
    if not isinstance(specs, list) or not all(isinstance(table, dict) for table in specs):
        raise PostgainError(f"{path}: spec must be a list of tables")
    return tables + [(path, table) for table in specs]


def limit_value(path, name, table, key):
    value = table.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise PostgainError(f"{path}: row {name} has a {key} that is no number ({value!r})")
    return float(value)


def read_rows(path=SIGNOFF_CONFIG):
    """The gmunit rows that one bench run at each corner can judge, and the others with the reason."""
    rows, left_out = [], []
    for source, table in read_spec_tables(path):
        figure = table.get("figure")
        if not isinstance(figure, str) or not figure.startswith(ROW_PREFIX):
            continue
        name = table.get("name")
        if not isinstance(name, str) or not name:
            raise PostgainError(f"{source}: a row on {figure} has no name")
        if table.get("stretch") is True:
            left_out.append((name, "stretch"))
            continue
        if "samples" in table:
            left_out.append((name, f"{table['samples']} mismatch samples"))
            continue
        if "at" in table:
            raise PostgainError(f"{source}: row {name} sweeps {table['at']}, which one bench run a corner "
                                f"does not cover")
        bench_figure = figure[len(ROW_PREFIX):]
        if bench_figure not in BENCH_FIGURES:
            raise PostgainError(f"{source}: row {name} judges {figure}, which the gmunit bench does not print")
        low, high = limit_value(source, name, table, "min"), limit_value(source, name, table, "max")
        if low is None and high is None:
            raise PostgainError(f"{source}: row {name} has neither min nor max")
        if low is not None and high is not None and low >= high:
            raise PostgainError(f"{source}: row {name} has min {low:g} at or above max {high:g}")
        corners = table.get("corners", list(BENCH_CORNERS))
        if not isinstance(corners, list) or not corners or any(corner not in BENCH_CORNERS for corner in corners):
            raise PostgainError(f"{source}: row {name} names corners {corners!r}; the bench runs "
                                f"{', '.join(BENCH_CORNERS)}")
        rows.append(Row(name, bench_figure, low, high, str(table.get("unit", "")), tuple(corners)))
    if not rows:
        raise PostgainError(f"{path} holds no gmunit row that the width study can judge")
    return rows, left_out


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g} {row.unit}".rstrip()
    return (f"at least {row.low:g} {row.unit}" if row.low is not None else f"at most {row.high:g} {row.unit}").rstrip()


def row_margin(row, value):
    """Distance inside the nearer limit in the row's unit, and as a share of the room the row gives.

    A two-sided row's share is of half its window. A one-sided row in dB gives the power ratio its
    margin stands for, because the zero of a dB scale says nothing about the room.
    """
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    margin = min(margins)
    if row.low is not None and row.high is not None:
        return margin, margin / ((row.high - row.low) / 2)
    if row.unit.startswith("dB"):
        return margin, 10 ** (margin / 10) - 1
    limit = row.low if row.low is not None else row.high
    return margin, margin / abs(limit) if limit else margin


@dataclass(frozen=True)
class WidthPoint:
    width: float  # um
    load: float  # F on the heaviest LO line
    figures: dict  # bench figures at each corner
    iref: float | None = None
    vfs: float | None = None
    refusal: str = ""  # why the sizing gave no point; the figures are then those where it stopped
    note: str = ""
    sizing: object = None


@dataclass(frozen=True)
class Verdict:
    point: WidthPoint
    failures: tuple
    tightest: tuple | None  # row, corner, margin, share


def judge(point, rows):
    failures = [point.refusal] if point.refusal else []
    if (isinstance(point.width, bool) or not isinstance(point.width, Real) or not math.isfinite(point.width)
            or point.width <= 0):
        failures.append(f"width {point.width!r} is no positive number")
    if (isinstance(point.load, bool) or not isinstance(point.load, Real) or not math.isfinite(point.load)
            or point.load <= 0):
        failures.append(f"no LO line load ({point.load!r})")
    tightest = None
    missing = set()
    for row in rows:
        for corner in row.corners:
            figures = point.figures.get(corner)
            if not isinstance(figures, dict):
                if corner not in missing:
                    failures.append(f"no figures at {corner}")
                    missing.add(corner)
                continue
            value = figures.get(row.figure)
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                failures.append(f"{row.name}: no {row.figure} at {corner}")
                continue
            margin, share = row_margin(row, value)
            if margin < 0:
                failures.append(f"{row.name} at {corner}: {value:.4g} {row.unit}, limit {limit_text(row)}")
            if tightest is None or share < tightest[3]:
                tightest = (row, corner, margin, share)
    return Verdict(point, tuple(failures), tightest)


class WidthError(PostgainError):
    def __init__(self, message, verdicts):
        super().__init__(message)
        self.verdicts = verdicts


def choose_width(points, rows):
    """The least switch width whose figures hold every row at every corner, with the verdict on each."""
    points = list(points)
    if not points:
        raise PostgainError("no switch width to choose from")
    if not rows:
        raise PostgainError("no gmunit row to judge the switch widths by")
    widths = [point.width for point in points]
    if len(set(widths)) != len(widths):
        raise PostgainError(f"switch widths repeat: {widths}")
    verdicts = [judge(point, rows) for point in points]
    passing = [verdict for verdict in verdicts if not verdict.failures]
    if not passing:
        raise WidthError("no switch width holds every gmunit row: " + "; ".join(
            f"{verdict.point.width:g} um: {verdict.failures[0]}" for verdict in verdicts), verdicts)
    return min(passing, key=lambda verdict: (verdict.point.width, verdict.point.load)), verdicts


def parse_widths(text):
    try:
        widths = [float(part) for part in text.split(",")]
    except ValueError:
        raise PostgainError(f"'{text}' is not a list of widths in um such as 6,4,3,2") from None
    if len(set(widths)) != len(widths):
        raise PostgainError(f"switch widths repeat in '{text}'")
    for width in widths:
        check_size("switch_w_um", width, "--switch-widths")
    return widths


def heaviest_line(design, active, dummy):
    totals = {line: counts[0] * active + counts[1] * dummy for line, counts in line_units(design.rows).items()}
    return max(totals.values())


def width_point(kit, corners, workdir, width, ratio=RATIO_6P, margin=GM_MARGIN):
    """One switch width sized as 'gomsizer postgain --write' sizes the unit, and its LO line load at tt."""
    workdir = Path(workdir) / f"switch-{width:g}um"
    sizes = dict(DEFAULT_SIZES, switch_w_um=width)
    try:
        sizing = size(kit, corners, workdir, sizes, ratio, margin)
    except CurrentError as error:
        # the figures where the search stopped show how far the width is from the rows
        design = plan(ratio)
        trial = trial_section(sizes, design, error.iref, VFS_MIN)
        figures = {name: characterise(kit, trial, design, corners[name], workdir) for name in BENCH_CORNERS}
        load = heaviest_line(design, *lo_load(kit, trial, design, corners["tt"], workdir))
        return WidthPoint(width, load, figures, error.iref, VFS_MIN, refusal=f"no sizing: {error}")
    written = section(sizing)
    load = heaviest_line(sizing.design, *lo_load(kit, written, sizing.design, corners["tt"], workdir))
    note = "" if sizing.within_target else (f"V_FS held at {VFS_MIN:g} V outside the "
                                             f"{COMPRESSION_TARGET_DB:g} dB sizing target")
    return WidthPoint(width, load, sizing.figures, sizing.iref, sizing.vfs, note=note, sizing=sizing)


def width_report(verdicts, chosen, rows, left_out, config):
    lines = [
        "switch width study, each width sized as 'gomsizer postgain --write' sizes it (schematic)",
        "",
        f"  rows judged from {config}: " + ", ".join(f"{row.name} ({limit_text(row)})" for row in rows),
        "  rows left out: " + ", ".join(f"{name} ({reason})" for name, reason in left_out),
        "",
        "  width  LO line   IREF   V_FS  corner   comp dB   gm uS  headroom V  floor V",
        "  um     fF        uA     V",
    ]
    for verdict in verdicts:
        point = verdict.point
        for index, corner in enumerate(BENCH_CORNERS):
            load = f"{point.load * 1e15:6.1f}" if isinstance(point.load, Real) else "     -"
            head = (f"  {point.width:<5g}  {load}  "
                    + (f"{point.iref * 1e6:6.1f}" if point.iref is not None else "     -")
                    + (f"  {point.vfs:4.2f}" if point.vfs is not None else "     -"))
            head = head if index == 0 else " " * len(head)
            figures = point.figures.get(corner)
            if isinstance(figures, dict) and all(name in figures for name in
                                                 ("comp_db", "gm_us", "bb_headroom_v", "bb_floor_v")):
                lines.append(f"{head}  {corner:7}  {figures['comp_db']:+7.3f}  {figures['gm_us']:6.1f}  "
                             f"{figures['bb_headroom_v']:10.4f}  {figures['bb_floor_v']:7.4f}")
            else:
                lines.append(f"{head}  {corner:7}  no figures")
        if verdict.tightest is not None:
            row, corner, margin, share = verdict.tightest
            lines.append(f"{'':7}tightest row {row.name} at {corner}, {margin:+.4g} {row.unit} "
                         f"({share * 100:+.1f} % of its room)")
        if point.note:
            lines.append(f"{'':7}{point.note}")
        for failure in verdict.failures:
            lines.append(f"{'':7}refused: {failure}")
        lines.append("")
    if chosen is not None:
        lines.append(f"  chose {chosen.point.width:g} um, the least width that holds every judged row at every "
                     f"corner: {chosen.point.load * 1e15:.1f} fF a line, IREF {chosen.point.iref * 1e6:.1f} uA, "
                     f"V_FS {chosen.point.vfs:g} V")
    else:
        lines.append("  no width holds every judged row")
    return "\n".join(lines)


# BUDGET

PLAN_PATH_POWER_MW = 10.0  # paths at ff_cold, the architecture's budget table


def budget_noise_dbc(vfs):
    """The architecture's transconductor term, -157.7 - 10 log(V_FS) dBc/Hz."""
    return -157.7 - 10 * math.log10(vfs)


def budget(kit, corners, section, design, workdir):
    """Path current for the full-scale tone at ss_hot, path power at ff_cold and the noise term."""
    sizes = {name: section[name] for name in DEFAULT_SIZES}
    vfs, iref = section["vfs_v"], section["iref_ua"] * 1e-6
    figures = {name: characterise(kit, section, design, corners[name], workdir) for name in BENCH_CORNERS}
    needed_iref, needed = solve_iref(kit, sizes, design, corners["ss_hot"], vfs, 0.0, workdir, start=iref)
    units = active_units(design.rows)
    ff = corners["ff_cold"]
    return {
        "vfs": vfs, "iref": iref, "units": units, "factor": fundamental_factor(design.rows),
        "figures": figures,
        "required_gm": required_gm(vfs, fundamental_factor(design.rows), max(figures["ss_hot"]["comp_db"], 0)),
        "needed_iref": needed_iref,
        "needed_path_current": units * needed["i_unit_ua"] * 1e-6,
        "path_current": {name: units * f["i_unit_ua"] * 1e-6 for name, f in figures.items()},
        "path_power_ff": ff.vdd * (units * figures["ff_cold"]["i_unit_ua"] * 1e-6 + iref),
        "noise_dbc": figures["ss_hot"]["noise_dbc"],
        "plan_noise_dbc": budget_noise_dbc(vfs),
        "gate": gate_capacitance(kit, section, design, corners["tt"], workdir),
        "gates": gate_counts(design.rows),
        "lo_unit": lo_load(kit, section, design, corners["tt"], workdir),
        "lo_lines": line_units(design.rows),
    }


def budget_report(result):
    figures = result["figures"]
    lines = [
        f"post-gain budget, V_FS {result['vfs']:g} V peak differential, IREF {result['iref'] * 1e6:.1f} uA",
        "",
        f"  full-scale tone           {POUT_DBM:g} dBm into {2 * LOAD_OHM:g} ohm, "
        f"{full_scale_current() * 1e3:.3f} mA peak differential",
        f"  fundamental factor        {result['factor']:.4f} unit gm a channel, {result['units']} active units",
        f"  unit gm needed at ss_hot  {result['required_gm'] * 1e6:.1f} uS (compression there included)",
        "",
        "  corner    VCM V   unit uA  vs IREF %  gm uS   comp dB  comp V_FS dB  noise pA/rtHz  term dBc/Hz",
    ]
    for name, f in figures.items():
        lines.append(f"  {name:8}  {f['vcm_v']:6.3f}  {f['i_unit_ua']:7.2f}  {f['i_err_pct']:+9.2f}  "
                     f"{f['gm_us']:6.1f}  {f['comp_db']:+7.3f}  {f['comp_fs_db']:+12.3f}  "
                     f"{f['noise_pa']:13.3f}  {f['noise_dbc']:11.2f}")
    power = result["path_power_ff"] * 1e3
    lines += [
        "",
        f"  path current needed at ss_hot   {result['needed_path_current'] * 1e3:.3f} mA "
        f"(IREF {result['needed_iref'] * 1e6:.1f} uA, no margin)",
        f"  path current as sized           " + "   ".join(
            f"{name} {current * 1e3:.3f} mA" for name, current in result["path_current"].items()),
        f"  path power at ff_cold           {power:.3f} mW, replica included, against the plan's "
        f"{PLAN_PATH_POWER_MW:g} mW ({power - PLAN_PATH_POWER_MW:+.3f} mW)",
        f"  transconductor noise at ss_hot  {result['noise_dbc']:.2f} dBc/Hz against the plan's "
        f"{result['plan_noise_dbc']:.2f} ({result['noise_dbc'] - result['plan_noise_dbc']:+.2f} dB)",
        "",
        f"  gate load at tt, {result['gate'] * 1e15:.2f} fF a device with overlaps: "
        + "   ".join(f"{count} gates {count * result['gate'] * 1e15:.0f} fF"
                     for count in sorted(set(result["gates"].values()), reverse=True))
        + " on the 2/5 and 3/5 nodes",
    ]
    active, dummy = result["lo_unit"]
    totals = {line: counts[0] * active + counts[1] * dummy for line, counts in result["lo_lines"].items()}
    heaviest, lightest = max(totals.values()), min(totals.values())
    lines += [
        f"  LO load at tt, {LO_HZ / 1e6:g} MHz, {LO_EDGE_S * 1e12:g} ps edges: {active * 1e15:.2f} fF a line from an "
        f"active unit, {dummy * 1e15:.2f} fF from a dummy ({(dummy / active - 1) * 100:+.2f} %)",
        "  LO line load " + "  ".join(f"LO{line} {total * 1e15:.1f}" for line, total in totals.items())
        + f" fF, lines {(heaviest / lightest - 1) * 100:.2f} % apart",
    ]
    return "\n".join(lines)
