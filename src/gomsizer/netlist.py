import json
import math
import os
import re
from pathlib import Path

import jinja2

from . import logen, postgain
from .kit import GRID_NM
from .postgain import PostgainError
from .pregain import DIVIDERS, DUMMY, UNITS, divider_nets

TEMPLATE_DIR = Path(__file__).resolve().parents[2] / "templates"
PREGAIN_TEMPLATE = "pregain.sp.j2"
GMUNIT_TEMPLATE = "gmunit.sp.j2"
GMUNIT_BENCH_TEMPLATE = "gmunit_bench.sp.j2"
UNIT_ENTRY = re.compile(r"^([A-Z]{2}\d{2})\.(\d+)$")


class NetlistError(ValueError):
    pass


def um(nm):
    """Whole nanometres as a SPICE length in microns, exact to the last digit."""
    whole, fraction = divmod(nm, 1000)
    return f"{whole}.{fraction:03d}".rstrip("0").rstrip(".") + "u"


def to_grid_nm(value, name, source, section="pregain"):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise NetlistError(f"{source}: {section}.{name} must be a positive number of microns, got {value!r}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID_NM:
        raise NetlistError(f"{source}: {section}.{name} = {value} um is off the {GRID_NM} nm grid")
    return nm


# SIZING FILE

def load_pregain(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"sizing file {path} not found; run 'gomsizer pregain --write {path}' first") from None
    except OSError as error:
        raise NetlistError(f"cannot read sizing file {path}: {error.strerror}") from None
    try:
        document = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"sizing file {path} is not valid JSON: {error}") from None
    if not isinstance(document, dict) or not isinstance(document.get("pregain"), dict):
        raise NetlistError(f"sizing file {path} has no 'pregain' section")
    pregain = document["pregain"]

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


# RENDERING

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


def sizing_label(path):
    path = Path(path)
    relative = os.path.relpath(path.resolve(), Path.cwd())
    return path.as_posix() if relative.startswith("..") else Path(relative).as_posix()


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATE_DIR),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )


def template(name):
    try:
        return environment().get_template(name)
    except jinja2.TemplateNotFound:
        raise NetlistError(f"template {TEMPLATE_DIR / name} not found") from None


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

    return template(PREGAIN_TEMPLATE).render(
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
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / "pregain.spice"
    target.write_text(text)
    return target


# POST-GAIN UNIT AND ITS BENCH

def load_postgain(sizing_path):
    try:
        return postgain.load_section(sizing_path)
    except PostgainError as error:
        raise NetlistError(str(error)) from None


def gmunit_values(section, label="sizing/hrm6p.json"):
    sizes = {name: um(round(section[name] * 1000)) for name in postgain.DEFAULT_SIZES}
    return {"sizing": label, "gm_w": sizes["gm_w_um"], "gm_l": sizes["gm_l_um"],
            "switch_w": sizes["switch_w_um"], "switch_l": sizes["switch_l_um"]}


def bench_values(section, design, label="sizing/hrm6p.json"):
    vfs = section["vfs_v"]
    return {
        "sizing": label,
        "iref": f"{section['iref_ua']:g}u",
        "vfs": f"{vfs:g}",
        "drop": f"{section['output_drop_v']:g}",
        "drive": f"{float(max(postgain.pre_gains())) * vfs:.6g}",
        "noise_offset": f"{postgain.NOISE_OFFSET_HZ:g}",
        "white": f"{postgain.WHITE_HZ:g}",
        "units": postgain.active_units(design.rows),
        "factor": f"{postgain.fundamental_factor(design.rows):.6f}",
        "share": f"{postgain.FUNDAMENTAL_SHARE:.6f}",
    }


def render_gmunit(section, label="sizing/hrm6p.json"):
    return template(GMUNIT_TEMPLATE).render(**gmunit_values(section, label))


def render_gmunit_bench(section, design, label="sizing/hrm6p.json"):
    return template(GMUNIT_BENCH_TEMPLATE).render(**bench_values(section, design, label))


def write_gmunit(sizing_path, out_dir, bench_dir):
    section, design = load_postgain(sizing_path)
    label = sizing_label(sizing_path)
    targets = []
    for folder, name, text in ((out_dir, "gmunit.spice", render_gmunit(section, label)),
                               (bench_dir, "gmunit.sp", render_gmunit_bench(section, design, label))):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
        targets.append(folder / name)
    return targets


# CORRECTOR STAGES

PC8_TEMPLATE = "pc8.sp.j2"
PC8_KEYS = ("unit_w_um", "ratio", "length_um")


def load_logen(sizing_path):
    path = Path(sizing_path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise NetlistError(f"sizing file {path} not found") from None
    except json.JSONDecodeError as error:
        raise NetlistError(f"sizing file {path} is not valid JSON: {error}") from None
    logen_section = document.get("logen") if isinstance(document, dict) else None
    if not isinstance(logen_section, dict):
        raise NetlistError(f"sizing file {path} has no 'logen' section")
    return logen_section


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
    widths = logen.type_widths(stage)
    for kind, (wn, wp) in widths.items():
        for width in (wn, wp):
            if width % GRID_NM:
                raise NetlistError(f"{source}: logen.{name} gives a {kind}-type width of {width} nm, "
                                   f"off the {GRID_NM} nm grid")
    to_grid_nm(stage["length_um"], f"{name}.length_um", source)
    return widths


def render_pc8(stage, name, label="sizing/hrm6p.json"):
    widths = check_stage(stage, name, label)
    sets = []
    for set_name, about in logen.SETS:
        members = [inverter for inverter in logen.stage_inverters() if inverter.set == set_name]
        sets.append({"name": set_name, "about": about, "inverters": [
            {"name": inverter.name, "input": inverter.input, "output": inverter.output,
             "wn": um(widths[inverter.type][0]), "wp": um(widths[inverter.type][1])}
            for inverter in members]})
    bank = band_bank(stage, name, label)
    return template(PC8_TEMPLATE).render(sizing=label, name=name, ratio=f"{stage['ratio']:g}",
                                         length=um(round(stage["length_um"] * 1000)), sets=sets,
                                         bank=bank, bank_cap=f"{stage.get('band_cap_ff', 0):g} fF")


BAND_BITS = 2
BAND_SWITCH_L_NM = 130


def band_bank(stage, name, source, kit=None):
    """The switched capacitors of a stage: bit b gives every node 2**b times band_cap_ff through a
    switch 2**b times band_switch_w_um wide. A stage without band_cap_ff has no bank."""
    if "band_cap_ff" not in stage and "band_switch_w_um" not in stage:
        return []
    values = {}
    for key in ("band_cap_ff", "band_switch_w_um"):
        value = stage.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise NetlistError(f"{source}: logen.{name}.{key} must be a positive number, got {value!r}")
        values[key] = value
    from .kit import open_kit
    cmim = (kit or open_kit()).cmim()
    bank = []
    for bit in range(BAND_BITS):
        weight = 2 ** bit
        side_nm = round(cmim.square_side(weight * values["band_cap_ff"] * 1e-15) * 1e9 / GRID_NM) * GRID_NM
        switch_nm = to_grid_nm(weight * values["band_switch_w_um"], f"{name}.band_switch_w_um", source,
                               section="logen")
        for k in range(logen.PHASES):
            bank.append({"name": f"K{k}B{bit}", "switch": f"W{k}B{bit}N", "node": f"Y{k}", "plate": f"K{k}B{bit}",
                         "gate": f"BAND{bit}", "side": um(side_nm), "sw": um(switch_nm),
                         "sl": um(BAND_SWITCH_L_NM)})
    return bank


def write_stages(sizing_path, out_dir):
    section = load_logen(sizing_path)
    label = sizing_label(sizing_path)
    targets = []
    for name in logen.STAGE_CELLS:
        if name not in section:
            continue
        folder = Path(out_dir)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.spice").write_text(render_pc8(section[name], name, label))
        targets.append(folder / f"{name}.spice")
    if "lodrv" in section:
        folder = Path(out_dir)
        (folder / "lodrv.spice").write_text(render_lodrv(section, label))
        targets.append(folder / "lodrv.spice")
    if not targets:
        raise NetlistError(f"{label}: logen section names no corrector stage ({', '.join(logen.STAGE_CELLS)})")
    return targets


# LO GENERATOR

LOG8_TEMPLATE = "log8.sp.j2"


def check_stage_count(section, source):
    stages = section.get("stages")
    if isinstance(stages, bool) or not isinstance(stages, int) or not 1 <= stages <= 8:
        raise NetlistError(f"{source}: logen.stages must be a whole number of core stages from 1 to 8, got {stages!r}")
    return stages


def render_log8(section, label="sizing/hrm6p.json"):
    stages = check_stage_count(section, label)
    for name in logen.STAGE_CELLS:
        check_stage(section.get(name), name, label)
    lodrv_sizes(section, label)
    dummies = [{"instance": "XDUM1", "cell": "pc8"}, {"instance": "XDUM2", "cell": "pc8"}]
    large = large_stages(section, label)
    return template(LOG8_TEMPLATE).render(sizing=label, stages=logen.cascade(stages, invert=logen.inverting(section),
                                                                             large=large),
                                          dummies=dummies)


CORRECTOR_BENCH_TEMPLATE = "corrector_bench.sp.j2"
BENCH_DUTY = 0.48
BENCH_PERIODS = (12, 2)  # settled, measured


def corrector_probes(stages):
    names = ["d0", "d90", "d180", "d270"]
    for n in range(1, stages + 1):
        names += [f"s{n}_{k}" for k in range(logen.PHASES)]
    names += [f"lo{k}" for k in range(logen.PHASES)]
    return names


def large_stages(section, source):
    stages = check_stage_count(section, source)
    large = section.get("large_stages", 1)
    if isinstance(large, bool) or not isinstance(large, int) or not 1 <= large <= stages:
        raise NetlistError(f"{source}: logen.large_stages must be a whole number from 1 to {stages}, got {large!r}")
    return large


def band_sources(section, freq, source, supply="pwl(0 0 1n {vdd})"):
    """The band that the table gives at freq, its bits, and the levels of BAND0 and BAND1."""
    try:
        band = logen.band_for(freq, section.get("bands"), f"{source}: logen.bands")
    except logen.LogenError as error:
        raise NetlistError(str(error)) from None
    bits = logen.band_bits(band)
    return {"band": band, "band_bits": f"{bits[1]} {bits[0]}",
            "band0": supply if bits[0] else "0", "band1": supply if bits[1] else "0"}


def render_corrector_bench(section, freq, data, label="sizing/hrm6p.json", duty=BENCH_DUTY, band=None):
    stages = check_stage_count(section, label)
    large = large_stages(section, label)
    period = 1 / freq
    settled, measured = BENCH_PERIODS
    levels = band_sources(section, freq, label)
    if band is not None:
        bits = logen.band_bits(band)
        levels = {"band": band, "band_bits": f"{bits[1]} {bits[0]}",
                  "band0": "pwl(0 0 1n {vdd})" if bits[0] else "0", "band1": "pwl(0 0 1n {vdd})" if bits[1] else "0"}
    return template(CORRECTOR_BENCH_TEMPLATE).render(
        sizing=label, freq_mhz=f"{freq / 1e6:g}", duty_pct=f"{duty * 100:g}", duty=f"{duty:g}",
        tref=f"{period / 2:.6e}", **levels,
        stages=logen.cascade(stages, prefix="s", outputs="lo", invert=logen.inverting(section), large=large),
        line_load=f"{logen.LINE_LOAD_F * 1e15:g}f", stop=f"{(settled + measured) * period:.6e}",
        start=f"{(settled - 0.5) * period:.6e}", measure_from=f"{settled * period:.6e}", data=data,
        probes=" ".join(f"v({name})" for name in corrector_probes(stages)))


def write_logen(sizing_path, out_dir, bench_dir):
    section = load_logen(sizing_path)
    label = sizing_label(sizing_path)
    outputs = [(out_dir, "log8.spice", render_log8(section, label))]
    outputs.append((bench_dir, "lodrv.sp", render_lodrv_bench(section, label)))
    targets = []
    for folder, name, text in outputs:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
        targets.append(folder / name)
    return targets


# DIVIDE-BY-2

DIV2_TEMPLATE = "div2.sp.j2"
DIV2_BENCH_TEMPLATE = "div2_bench.sp.j2"
DIV2_SIZES = {  # name: least and largest value in um
    "clocked_n_w_um": (0.15, 20.0), "clocked_p_w_um": (0.15, 20.0), "clocked_l_um": (0.13, 10.0),
    "keeper_n_w_um": (0.15, 20.0), "keeper_p_w_um": (0.15, 20.0), "keeper_l_um": (0.13, 10.0),
}
DIV2_CLOAD_FF = (1.0, 1000.0)

# Each half drives one output from the other latch through a clocked inverter, and its keeper
# inverter takes the other output of its own latch.
DIV2_HALVES = (
    {"output": "D0", "input": "D90", "partner": "D180", "clock": "LOP", "clock_bar": "LON"},
    {"output": "D180", "input": "D270", "partner": "D0", "clock": "LOP", "clock_bar": "LON"},
    {"output": "D90", "input": "D180", "partner": "D270", "clock": "LON", "clock_bar": "LOP"},
    {"output": "D270", "input": "D0", "partner": "D90", "clock": "LON", "clock_bar": "LOP"},
)

# BENCH RUNS
# A run without a start ramps the supply from 0 V. A start gives the outputs D0, D90, D180 and D270
# as fractions of VDD: both latches or latch 1 alone hold two equal outputs.
DIV2_BOTH_EQUAL = (1, 0, 1, 0)
DIV2_ONE_EQUAL = (1, 1, 1, 0)
DIV2_RUNS = (
    # name, reference Hz, LOP duty, start, settling reference periods
    ("lo", 864e6, 0.50, None, 3),
    ("lo48", 864e6, 0.48, DIV2_BOTH_EQUAL, 3),
    ("lo52", 864e6, 0.52, DIV2_ONE_EQUAL, 3),
    ("hi", 1728e6, 0.50, None, 4),
    ("hi48", 1728e6, 0.48, DIV2_BOTH_EQUAL, 4),
    ("hi52", 1728e6, 0.52, DIV2_ONE_EQUAL, 4),
)
DIV2_COUNTED = 4  # reference periods in which every edge is counted
DIV2_MEASURED = 4  # the last of those, two output periods, for the phases and the power
DIV2_SAMPLES = 500  # linearised points a reference period
DIV2_RAMP_S = 200e-12
DIV2_EDGE_S = 100e-12  # 0 to 100 %, so 60 ps from 20 to 80 %
DIV2_MAX_STEP_S = 5e-12


def load_div2(sizing_path):
    path = Path(sizing_path)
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


def div2_runs():
    runs = []
    for name, reference, duty, start, settling in DIV2_RUNS:
        period = 1 / reference
        band = "lo" if reference < 1e9 else "hi"
        runs.append({
            "name": name,
            "band": band,
            "reference": f"{reference:g}",
            "reference_mhz": f"{reference / 1e6:g}",
            "duty": f"{duty:g}",
            "up": 1 if start is None else 0,
            "start": [0, 0, 0, 0] if start is None else list(start),
            "step": f"{period / DIV2_SAMPLES:.6g}",
            "stop": f"{DIV2_RAMP_S + (0.5 + settling + DIV2_COUNTED) * period:.6g}",
            "start_text": "SUPPLY RAMP" if start is None else "OUTPUTS " + " ".join(map(str, start)),
            "counted": DIV2_COUNTED * DIV2_SAMPLES,
            "measured": DIV2_MEASURED * DIV2_SAMPLES,
            "edges": [("lop", DIV2_COUNTED)] + [(node, DIV2_COUNTED // 2) for node in ("d0", "d90", "d180", "d270")],
            "omega": f"{math.pi * reference:.9g}",
            "ideal": f"{(duty - 0.5) * 180:g}",
            "figure": f"quad_err_{duty * 100:g}" + ("_lo" if band == "lo" else "") + "_deg",
            "power": band == "hi" and duty == 0.5,
        })
    return runs


def render_div2(section, sizes, label="sizing/hrm6p.json"):
    return template(DIV2_TEMPLATE).render(
        sizing=label, halves=DIV2_HALVES,
        clocked_n_w=um(sizes["clocked_n_w_um"]), clocked_p_w=um(sizes["clocked_p_w_um"]),
        clocked_l=um(sizes["clocked_l_um"]), keeper_n_w=um(sizes["keeper_n_w_um"]),
        keeper_p_w=um(sizes["keeper_p_w_um"]), keeper_l=um(sizes["keeper_l_um"]))


def render_div2_bench(section, label="sizing/hrm6p.json"):
    return template(DIV2_BENCH_TEMPLATE).render(
        sizing=label, cload=f"{section['cload_ff']:g}f", ramp=f"{DIV2_RAMP_S:g}", edge=f"{DIV2_EDGE_S:g}",
        max_step=f"{DIV2_MAX_STEP_S:g}", runs=div2_runs())


def write_div2(sizing_path, out_dir, bench_dir):
    section, sizes = load_div2(sizing_path)
    label = sizing_label(sizing_path)
    targets = []
    for folder, name, text in ((out_dir, "div2.spice", render_div2(section, sizes, label)),
                               (bench_dir, "div2.sp", render_div2_bench(section, label))):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
        targets.append(folder / name)
    return targets

# LINE DRIVERS

LODRV_TEMPLATE = "lodrv.sp.j2"
LODRV_MAX_FINGERS = 32


def lodrv_sizes(section, label="sizing/hrm6p.json"):
    """Gate length and, for each inverter of a line, the finger count and the NMOS and PMOS finger
    widths, all in nm."""
    drivers = section.get("lodrv")
    if not isinstance(drivers, dict):
        raise NetlistError(f"{label}: logen.lodrv is missing or not an object")
    length_nm = to_grid_nm(drivers.get("length_um"), "lodrv.length_um", label, "logen")
    p_to_n = drivers.get("p_to_n", logen.P_TO_N)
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


def lodrv_devices(k, length_nm, sizes):
    """Devices of line k: inverter s, finger f is XL<k>S<s>F<f>N and ...P."""
    devices = []
    node = f"I{k}"
    for stage, (fingers, n_width, p_width) in enumerate(sizes, start=1):
        output = f"O{k}" if stage == len(sizes) else f"M{k}_{stage}"
        for finger in range(fingers):
            for kind, model, rail, width in (("N", "sg13_lv_nmos", "VSS", n_width),
                                             ("P", "sg13_lv_pmos", "VDD", p_width)):
                devices.append({"name": f"L{k}S{stage}F{finger}{kind}", "drain": output, "gate": node,
                                "rail": rail, "model": model, "w": um(width), "l": um(length_nm)})
        node = output
    return devices


LODRV_BENCH_TEMPLATE = "lodrv_bench.sp.j2"
LODRV_BENCH_HZ = 864e6
LODRV_BENCH_PERIODS = 3  # the edges and delays are read in the second and third, the supply in the third
LODRV_BENCH_STEP_S = 5e-12


def render_lodrv_bench(section, label="sizing/hrm6p.json"):
    lodrv_sizes(section, label)
    period = 1 / LODRV_BENCH_HZ
    # a linear ramp reaches 20 to 80 % in 0.6 of its time
    ramp = logen.NODE_EDGE_S / 0.6
    # an inverting chain takes output k from an input half a period away
    shift = 0.5 if logen.inverting(section) else 0.0
    delays = [f"{((k / logen.PHASES + shift) % 1) * period:.6e}" for k in range(logen.PHASES)]
    stop = LODRV_BENCH_PERIODS * period
    return template(LODRV_BENCH_TEMPLATE).render(
        sizing=label, freq_mhz=f"{LODRV_BENCH_HZ / 1e6:g}", period=f"{period:.6e}", ramp=f"{ramp:.6e}",
        node_edge_ps=f"{logen.NODE_EDGE_S * 1e12:g}", line_load=f"{logen.LINE_LOAD_F * 1e15:g}f", delays=delays,
        step=f"{LODRV_BENCH_STEP_S:g}", stop=f"{stop:.6e}", measure_from=f"{stop - period:.6e}")


def render_lodrv(section, label="sizing/hrm6p.json"):
    length_nm, sizes = lodrv_sizes(section, label)
    lines = [{"k": k, "devices": lodrv_devices(k, length_nm, sizes)} for k in range(logen.PHASES)]
    return template(LODRV_TEMPLATE).render(sizing=label, count=len(sizes), lines=lines)
