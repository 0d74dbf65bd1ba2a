import math
import re
from dataclasses import dataclass
from fractions import Fraction
from numbers import Real

from .corners import NAMES
from .kit import GRID_NM, KIT_NAME
from .netlist import NetlistError, sizing_label, template, um, write_files
from .paths import (RATIO_6P, STEP_DEG, PathError, Plan, active_units, check_ratio, dummy_units, fundamental_factor,
                    gate_counts, line_units, pair_loads, plan, pre_gains, MAX_SEGMENT_UNITS, RATIO_TOLERANCE)
from .sizing import read_json, update_section
from .spice import SpiceError, run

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
BENCH_CORNERS = NAMES


class PostgainError(PathError):
    pass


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
    document = read_json(path, PostgainError, "sizing file")
    if not isinstance(document, dict) or not isinstance(document.get("postgain"), dict):
        raise PostgainError(f"sizing file {path} has no 'postgain' section")
    section = document["postgain"]
    missing = [key for key in SECTION_KEYS if key not in section]
    if missing:
        raise PostgainError(f"{path}: postgain section lacks {', '.join(missing)}")

    try:
        ratio = check_ratio(tuple(Fraction(str(value)) for value in section["ratio"]))
    except PathError as error:
        raise PostgainError(f"{path}: {error}") from None
    except (TypeError, ValueError):
        raise PostgainError(f"{path}: postgain.ratio must be three numbers") from None
    try:
        expected = plan(ratio)
    except PathError as error:
        raise PostgainError(f"{path}: {error}") from None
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


# NETLISTS

GMUNIT_TEMPLATE = "gmunit.sp.j2"
GMUNIT_BENCH_TEMPLATE = "gmunit_bench.sp.j2"


def load_postgain(sizing_path):
    try:
        return load_section(sizing_path)
    except PathError as error:
        raise NetlistError(str(error)) from None


def gmunit_values(section, label="sizing/hrm6p.json"):
    sizes = {name: um(round(section[name] * 1000)) for name in DEFAULT_SIZES}
    return {"sizing": label, "gm_w": sizes["gm_w_um"], "gm_l": sizes["gm_l_um"],
            "switch_w": sizes["switch_w_um"], "switch_l": sizes["switch_l_um"]}


def bench_values(section, design, label="sizing/hrm6p.json"):
    vfs = section["vfs_v"]
    return {
        "sizing": label,
        "iref": f"{section['iref_ua']:g}u",
        "vfs": f"{vfs:g}",
        "drop": f"{section['output_drop_v']:g}",
        "drive": f"{float(max(pre_gains())) * vfs:.6g}",
        "noise_offset": f"{NOISE_OFFSET_HZ:g}",
        "white": f"{WHITE_HZ:g}",
        "units": active_units(design.rows),
        "factor": f"{fundamental_factor(design.rows):.6f}",
        "share": f"{FUNDAMENTAL_SHARE:.6f}",
    }


def render_gmunit(section, label="sizing/hrm6p.json"):
    return template(GMUNIT_TEMPLATE).render(**gmunit_values(section, label))


def render_gmunit_bench(section, design, label="sizing/hrm6p.json"):
    return template(GMUNIT_BENCH_TEMPLATE).render(**bench_values(section, design, label))


def write_gmunit(sizing_path, out_dir, bench_dir):
    section, design = load_postgain(sizing_path)
    label = sizing_label(sizing_path)
    return write_files([(out_dir, "gmunit.spice", render_gmunit(section, label)),
                        (bench_dir, "gmunit.sp", render_gmunit_bench(section, design, label))])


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
              ".options klu", ".control", f"tran {period / 400:.4g} {LO_PERIODS * period:.6g} 0 {period / 400:.4g}"]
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
    try:
        log = run(lo_deck(section, design, corner), kit, workdir, name=f"lo-load-{corner.name}").log
    except SpiceError as error:
        raise PostgainError(str(error)) from None
    figures = parse_figures(log, ("lo_active_ff", "lo_dummy_ff"), source=f"LO load at {corner.name}")
    return figures["lo_active_ff"] * 1e-15, figures["lo_dummy_ff"] * 1e-15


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
