import math
from pathlib import Path

from ..kit import GRID_NM, open_kit
from ..netlist import DEFAULT_LABEL, NetlistError, sizing_label, template, to_grid_nm, um, write_files
from .structure import (LINE_LOAD_F, NODE_EDGE_S, PHASES, SETS, STAGE_CELLS, cascade, check_stage,
                        check_stage_count, inverting, large_stages, load_div2, load_logen, lodrv_sizes,
                        stage_inverters)

# CORRECTOR STAGES

PC8_TEMPLATE = "pc8.sp.j2"
def render_pc8(stage, name, label=DEFAULT_LABEL):
    widths = check_stage(stage, name, label)
    sets = []
    for set_name, about in SETS:
        members = [inverter for inverter in stage_inverters() if inverter.set == set_name]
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
    cmim = (kit or open_kit()).cmim()
    bank = []
    for bit in range(BAND_BITS):
        weight = 2 ** bit
        side_nm = round(cmim.square_side(weight * values["band_cap_ff"] * 1e-15) * 1e9 / GRID_NM) * GRID_NM
        switch_nm = to_grid_nm(weight * values["band_switch_w_um"], f"{name}.band_switch_w_um", source,
                               section="logen")
        for k in range(PHASES):
            bank.append({"name": f"K{k}B{bit}", "switch": f"W{k}B{bit}N", "node": f"Y{k}", "plate": f"K{k}B{bit}",
                         "gate": f"BAND{bit}", "side": um(side_nm), "sw": um(switch_nm),
                         "sl": um(BAND_SWITCH_L_NM)})
    return bank


def write_stages(sizing_path, out_dir):
    section = load_logen(sizing_path)
    label = sizing_label(sizing_path)
    targets = []
    for name in STAGE_CELLS:
        if name not in section:
            continue
        folder = Path(out_dir)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.spice").write_text(render_pc8(section[name], name, label))
        targets.append(folder / f"{name}.spice")
    if "lodrv" in section:
        folder = Path(out_dir)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "lodrv.spice").write_text(render_lodrv(section, label))
        targets.append(folder / "lodrv.spice")
    if not targets:
        raise NetlistError(f"{label}: logen section names no corrector stage ({', '.join(STAGE_CELLS)})")
    return targets


# LO GENERATOR

LOG8_TEMPLATE = "log8.sp.j2"


def render_log8(section, label=DEFAULT_LABEL):
    stages = check_stage_count(section, label)
    for name in STAGE_CELLS:
        check_stage(section.get(name), name, label)
    lodrv_sizes(section, label)
    dummies = [{"instance": "XDUM1", "cell": "pc8"}, {"instance": "XDUM2", "cell": "pc8"}]
    large = large_stages(section, label)
    return template(LOG8_TEMPLATE).render(sizing=label, stages=cascade(stages, invert=inverting(section),
                                                                             large=large),
                                          dummies=dummies)


def write_logen(sizing_path, out_dir, bench_dir):
    section = load_logen(sizing_path)
    label = sizing_label(sizing_path)
    outputs = [(out_dir, "log8.spice", render_log8(section, label))]
    outputs.append((bench_dir, "lodrv.sp", render_lodrv_bench(section, label)))
    return write_files(outputs)


# DIVIDE-BY-2

DIV2_TEMPLATE = "div2.sp.j2"
DIV2_BENCH_TEMPLATE = "div2_bench.sp.j2"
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


def render_div2(section, sizes, label=DEFAULT_LABEL):
    return template(DIV2_TEMPLATE).render(
        sizing=label, halves=DIV2_HALVES,
        clocked_n_w=um(sizes["clocked_n_w_um"]), clocked_p_w=um(sizes["clocked_p_w_um"]),
        clocked_l=um(sizes["clocked_l_um"]), keeper_n_w=um(sizes["keeper_n_w_um"]),
        keeper_p_w=um(sizes["keeper_p_w_um"]), keeper_l=um(sizes["keeper_l_um"]))


def render_div2_bench(section, label=DEFAULT_LABEL):
    return template(DIV2_BENCH_TEMPLATE).render(
        sizing=label, cload=f"{section['cload_ff']:g}f", ramp=f"{DIV2_RAMP_S:g}", edge=f"{DIV2_EDGE_S:g}",
        max_step=f"{DIV2_MAX_STEP_S:g}", runs=div2_runs())


def write_div2(sizing_path, out_dir, bench_dir):
    section, sizes = load_div2(sizing_path)
    label = sizing_label(sizing_path)
    return write_files([(out_dir, "div2.spice", render_div2(section, sizes, label)),
                        (bench_dir, "div2.sp", render_div2_bench(section, label))])


# LINE DRIVERS

LODRV_TEMPLATE = "lodrv.sp.j2"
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


def render_lodrv_bench(section, label=DEFAULT_LABEL):
    lodrv_sizes(section, label)
    period = 1 / LODRV_BENCH_HZ
    # a linear ramp reaches 20 to 80 % in 0.6 of its time
    ramp = NODE_EDGE_S / 0.6
    # an inverting chain takes output k from an input half a period away
    shift = 0.5 if inverting(section) else 0.0
    delays = [f"{((k / PHASES + shift) % 1) * period:.6e}" for k in range(PHASES)]
    stop = LODRV_BENCH_PERIODS * period
    return template(LODRV_BENCH_TEMPLATE).render(
        sizing=label, freq_mhz=f"{LODRV_BENCH_HZ / 1e6:g}", period=f"{period:.6e}", ramp=f"{ramp:.6e}",
        node_edge_ps=f"{NODE_EDGE_S * 1e12:g}", line_load=f"{LINE_LOAD_F * 1e15:g}f", delays=delays,
        step=f"{LODRV_BENCH_STEP_S:g}", stop=f"{stop:.6e}", measure_from=f"{stop - period:.6e}")


def render_lodrv(section, label=DEFAULT_LABEL):
    length_nm, sizes = lodrv_sizes(section, label)
    lines = [{"k": k, "devices": lodrv_devices(k, length_nm, sizes)} for k in range(PHASES)]
    return template(LODRV_TEMPLATE).render(sizing=label, count=len(sizes), lines=lines)


# CELLS OF A DECK

def bare(text):
    """Rendered cells without their generated-file headers, for a deck that holds several."""
    return "\n".join(line for line in text.splitlines() if not line.startswith("* generated"))


def stage_cells(core, dut_name=None, dut=None):
    text = render_pc8(core, "pc8")
    if dut_name and dut_name != "pc8":
        text += render_pc8(dut, dut_name)
    return bare(text)


def cascade_cells(section, sizing):
    text = (render_div2(*load_div2(sizing)) + render_pc8(section["pc8"], "pc8")
            + render_pc8(section["pc8last"], "pc8last") + render_lodrv(section))
    return bare(text)
