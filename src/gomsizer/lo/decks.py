import math

from .bands import band_bits
from .structure import LINE_LOAD_F, PHASES, LogenError, cascade, inverting, large_stages, nets, probe_names

EDGE_S = 100e-12  # 0-100 %, so 60 ps between 20 and 80 %
FIT_STEP_S = 10e-12  # stage runs; 5 ps moved no fitted output by more than a few thousandths of a degree
SETTLE_PERIODS = 4
MEASURE_PERIODS = 2
CASCADE_STEP_S = 10e-12
CAP_CORNERS = {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs"}


def options(interp=False):
    """The options line of every LO deck: gear integration on KLU, which gives the sparse solver's time
    points at a third of its cost on the extracted cascade."""
    return ".options method=gear klu" + (" interp" if interp else "")


def corner_header(title, corner, seed=None):
    suffix = "_mismatch" if seed else ""
    lines = [title, f".lib cornerMOSlv.lib mos_{corner.process}{suffix}",
             f".lib cornerCAP.lib {CAP_CORNERS[corner.process]}{suffix}"]
    if seed:
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return lines


def band_lines(band, vdd="{vdd}"):
    bits = band_bits(band)
    return [f"* band {band}: BAND1 BAND0 = {bits[1]} {bits[0]}",
            f"VBAND0 band0 0 {vdd if bits[0] else 0}", f"VBAND1 band1 0 {vdd if bits[1] else 0}"]


# STAGE RUNS

def pulse_sources(freq, errors, vdd="{vdd}", prefix="VIN", net="in"):
    """Eight rail-to-rail square waves at freq, line k lagging 45 k degrees plus its error."""
    period = 1 / freq
    lines = []
    for k, error in enumerate(errors):
        delay = (k / PHASES + error / 360.0) * period % period
        width = period / 2 - EDGE_S
        lines.append(f"{prefix}{k} {net}{k} 0 pulse(0 {vdd} {delay:.6e} {EDGE_S:g} {EDGE_S:g} "
                     f"{width:.6e} {period:.6e})")
    return lines


def stage_deck(cells, dut, corner, freq, errors, seed=None, tie=False, band=0):
    """One corrector stage between a shaping pc8 and its real load, on a supply of its own, all in one band."""
    period = 1 / freq
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) * period
    start = SETTLE_PERIODS * period - 2 * FIT_STEP_S
    lines = corner_header(f"{dut} stage at {freq / 1e6:g} MHz, {corner.name}, band {band}", corner, seed)
    lines += ["VDD vdd 0 {vdd}", "VDUT vdut 0 {vdd}"] + band_lines(band) + [cells]
    lines += pulse_sources(freq, errors)
    if tie:
        # stage 1 takes the divider's sharp edges straight, two inputs on each phase
        lines += [f"RTIE{k} in{k} x{k} 1" for k in range(PHASES)]
    else:
        lines.append(f"XSHAPE {nets('in')} {nets('x')} band0 band1 vdd 0 pc8")
    lines.append(f"XDUT {nets('x')} {nets('y')} band0 band1 vdut 0 {dut}")
    lines.append(f"XLOAD {nets('y')} {nets('z')} band0 band1 vdd 0 pc8")
    lines += [".save " + " ".join(f"v(x{k}) v(y{k})" for k in range(PHASES)) + " i(vdut)",
              options(),
              f".tran {FIT_STEP_S:g} {stop:.6e} {start:.6e} {FIT_STEP_S:g}",
              ".control", "set filetype=binary", "run",
              f"meas tran idut avg i(vdut) from={stop - MEASURE_PERIODS * period:.6e} to={stop:.6e}",
              "write tran.raw", ".endc", ".end", ""]
    return "\n".join(lines)


# SWITCHED-STRENGTH ALTERNATIVE
# The band comparison's second mechanism: the ring sets A and B take their supply through a header and a
# footer, and each band bit turns on more of them. It is drawn only as a netlist for the comparison.

RING_SETS = ("A", "BL", "BS")


def strength_variant(cell_text, header_w_um, footer_w_um, length_um=0.13):
    """A rendered stage with the bank removed and the ring on switched supplies.

    The base header and footer are always on; bit b adds 2**b more of each, on while its BAND bit is low,
    so band 3 leaves only the base and runs slowest."""
    lines, body = [], []
    for line in cell_text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith(("XK", "XW")):
            continue
        if words and words[0].startswith("X") and any(words[0][1:].startswith(name) and words[0][1 + len(name):-1].isdigit()
                                                      for name in RING_SETS):
            rail = {"VSS": "VSSR", "VDD": "VDDR"}
            words[3] = rail.get(words[3], words[3])
            line = " ".join(words)
        if words and words[0].lower() == ".ends":
            body = bank_strength(header_w_um, footer_w_um, length_um)
            lines += body
        lines.append(line)
    if not body:
        raise LogenError("no .ends in the stage text")
    return "\n".join(lines)


def bank_strength(header_w_um, footer_w_um, length_um):
    lines = ["* SWITCHED SUPPLY OF THE RING",
             f"XHB VDDR VSS VDD VDD sg13_lv_pmos w={header_w_um:g}u l={length_um:g}u ng=1",
             f"XFB VSSR VDD VSS VSS sg13_lv_nmos w={footer_w_um:g}u l={length_um:g}u ng=1"]
    for bit in range(2):
        weight = 2 ** bit
        lines += [f"XBI{bit}N BANDN{bit} BAND{bit} VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1",
                  f"XBI{bit}P BANDN{bit} BAND{bit} VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1",
                  f"XH{bit} VDDR BAND{bit} VDD VDD sg13_lv_pmos w={weight * header_w_um:g}u l={length_um:g}u ng=1",
                  f"XF{bit} VSSR BANDN{bit} VSS VSS sg13_lv_nmos w={weight * footer_w_um:g}u l={length_um:g}u ng=1"]
    return lines


# CASCADE
# One builder for every run of the divider, the corrector cascade and the line drivers into the line load:
# the schematic cascade runs, the start-ups, the extracted samples and the corrector and bands benches.

def cascade_circuit(section, freq, band, duty, ramp=None):
    """Sources, the divider, the stages and the drivers on top-level nets, with the line load on each line."""
    reference = 1 / freq / 2
    bits = band_bits(band)
    supply = f"pwl(0 0 {ramp:g} {{vdd}})" if ramp else "{vdd}"
    lines = [f"VDD vdd 0 {supply}",
             f".param tref={reference:.6e} duty={duty:g} edge=100p",
             "VLOP lop 0 pulse(0 {vdd} 0 {edge} {edge} {duty * tref - edge} {tref})",
             "VLON lon 0 pulse(0 {vdd} {duty * tref} {edge} {edge} {(1 - duty) * tref - edge} {tref})",
             f"* band {band}: BAND1 BAND0 = {bits[1]} {bits[0]}",
             f"VBAND0 band0 0 {supply if bits[0] else 0}", f"VBAND1 band1 0 {supply if bits[1] else 0}",
             "xdiv lop lon d0 d90 d180 d270 vdd 0 div2"]
    for stage in cascade(section["stages"], prefix="s", outputs="lo", invert=inverting(section),
                         large=large_stages(section, "sizing")):
        pins = stage["inputs"] + stage["outputs"] + [net.lower() for net in stage["band"]]
        lines.append(f"{stage['instance'].lower()} {' '.join(net.lower() for net in pins)} vdd 0 {stage['cell']}")
    lines += [f"CLINE{k} lo{k} 0 {LINE_LOAD_F:g}" for k in range(PHASES)]
    return lines


def fixed_control(freq, stop, data=None, probes=(), power_periods=0):
    """A run of fixed length: the probes into a wrdata file and the mean supply power over the last
    periods, or, without data, every vector into tran.raw."""
    lines = [".control"]
    if data is None:
        return lines + ["set filetype=binary", "run", "write tran.raw", ".endc"]
    lines += ["run", f"wrdata {data} " + " ".join(f"v({name})" for name in probes)]
    if power_periods:
        lines += [f"meas tran isupply avg i(vdd) from={stop - power_periods / freq:.6e} to={stop:.6e}",
                  "let power_uw = -isupply * mean(v(vdd)) * 1e6", 'echo "power_uw = $&power_uw"']
    return lines + [".endc"]


def settled_control(freq, count, measured, data, probes, limit):
    """Period by period from the stored state until no line's error moves by more than limit from one
    period to the next, up to count periods, then measured periods more; the probes go to data.

    ngspice halts at each period's end on a stop breakpoint and resumes from there, so the run is one
    transient. The eight line phases come from the fundamental over each period, as the post script
    takes them, and the post script judges the settling again from the written waves. Every variable of
    the loop starts with lp_, because a vector named like a node (d0, say) would overwrite its wave."""
    omega = 2 * math.pi * freq
    lines = [".control", f"let lp_period = {1 / freq:.9e}", "let lp_settled = 0", "let lp_index = 0"]
    lines += [f"let lp_last{k} = 0" for k in range(PHASES)]
    lines += [f"while lp_index < {count}", "  let lp_index = lp_index + 1", "  let lp_end = lp_index * lp_period",
              "  let lp_begin = lp_end - lp_period", "  delete all", "  stop when time > $&lp_end",
              "  if lp_index = 1", "    run", "  else", "    resume", "  end"]
    for k in range(PHASES):
        lines += [f"  let lp_cos = v(lo{k}) * cos({omega:.9e} * time)",
                  f"  let lp_sin = v(lo{k}) * sin({omega:.9e} * time)",
                  "  meas tran lp_c integ lp_cos from=$&lp_begin to=$&lp_end",
                  "  meas tran lp_s integ lp_sin from=$&lp_begin to=$&lp_end",
                  f"  let lp_raw{k} = ph(lp_c + j(lp_s)) * 180 / pi - {45 * k}",
                  f"  let lp_raw{k} = lp_raw{k} - 360 * floor((lp_raw{k} + 180) / 360)"]
    lines.append("  let lp_centre = (" + " + ".join(f"lp_raw{k}" for k in range(PHASES)) + f") / {PHASES}")
    lines.append("  let lp_moved = 0")
    for k in range(PHASES):
        lines += [f"  let lp_error{k} = lp_raw{k} - lp_centre", f"  let lp_move{k} = lp_error{k} - lp_last{k}",
                  f"  let lp_move{k} = abs(lp_move{k} - 360 * floor((lp_move{k} + 180) / 360))",
                  f"  if lp_move{k} > lp_moved", f"    let lp_moved = lp_move{k}", "  end",
                  f"  let lp_last{k} = lp_error{k}"]
    lines += ['  echo "period $&lp_index moved $&lp_moved"',
              "  if lp_index > 1", f"    if lp_moved <= {limit:g}", "      let lp_settled = lp_index", "      break",
              "    end", "  end",
              "end",
              'echo "settled_period = $&lp_settled"',
              "let lp_end = lp_index * lp_period",
              "if lp_settled > 0",
              f"  let lp_end = (lp_settled + {measured}) * lp_period",
              "  delete all", "  stop when time > $&lp_end", "  resume",
              "end",
              f"let lp_begin = lp_end - {measured} * lp_period",
              "meas tran isupply avg i(vdd) from=$&lp_begin to=$&lp_end",
              "let power_uw = -isupply * mean(v(vdd)) * 1e6", 'echo "power_uw = $&power_uw"',
              f"wrdata {data} " + " ".join(f"v({name})" for name in probes),
              ".endc"]
    return lines


def cascade_deck(head, section, freq, band, duty, stop, step, control, ic_lines=(), ramp=None, start=0.0,
                 interp=False, save=None):
    """head (title, models or includes, cells), the cascade, its start and the control block.

    Only the long start-ups take interp: its 10 ps output grid does not divide the period and moves a
    period's phases by up to 0.04 deg, which the settled runs cannot take."""
    lines = list(head) + cascade_circuit(section, freq, band, duty, ramp) + list(ic_lines)
    if save is not None:
        lines.append(".save " + " ".join(save))
    lines += [options(interp), f".tran {step:g} {stop:.6e} {start:.6e} {step:g}"]
    return "\n".join(lines + list(control) + [".end", ""])


def probes_saved(section):
    return [f"v({name})" for name in probe_names(section["stages"])] + ["i(vdd)"]
