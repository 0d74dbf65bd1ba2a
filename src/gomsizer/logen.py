import json
import math
from dataclasses import dataclass
from pathlib import Path

PHASES = 8
STAGE_CELLS = ("pc8", "pc8last")
P_TO_N = 2.0


class LogenError(ValueError):
    pass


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


# CHARACTERISATION DECKS

EDGE_S = 100e-12  # 0-100 %, so 60 ps between 20 and 80 %
STEP_S = 5e-12
FIT_STEP_S = 10e-12  # stage runs; 5 ps moved no fitted output by more than a few thousandths of a degree
SETTLE_PERIODS = 4
MEASURE_PERIODS = 2
LINE_GATES_F = 243.8e-15  # 24 active units and the dummies at 4 um switches, gomsizer postgain --budget at tt
# An estimate of the LO tracks of hrm6p_core, which is not drawn yet: about 300 um of Metal3 a line at
# 0.2 fF/um over the 14 paths and the dummy quads.
LINE_WIRING_F = 60e-15
LINE_LOAD_F = LINE_GATES_F + LINE_WIRING_F
NODE_EDGE_S = 103.5e-12  # slowest 20 to 80 % edge of a last-stage node at 864 MHz (ss_hot), gomsizer lodrv
FIT_PATTERNS = {
    "mix1": (4.0, -3.0, 1.5, 5.0, -4.5, 0.5, 2.5, -6.0),
    "mix2": (-5.0, 2.0, 4.5, -1.5, 3.0, -4.0, -2.5, 3.5),
}
TIE_PATTERN = (0.0, -45.0) * 4  # stage 1: each divider phase on two inputs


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


def nets(stem):
    return " ".join(f"{stem}{k}" for k in range(PHASES))


CAP_CORNERS = {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs"}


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
              ".options method=gear",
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


# RUNS

def read_raw(raw_path):
    """Names and values of an ngspice binary raw file of real vectors, one row a point."""
    import numpy as np
    path = Path(raw_path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise LogenError(f"{path}: the run wrote no waveforms") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise LogenError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise LogenError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("Flags", ""):
        raise LogenError(f"{path}: complex vectors, a transient was expected")
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    if start is None:
        raise LogenError(f"{path}: no variable list")
    names = [line.split()[1].lower() for line in header[start:start + count]]
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size < count * points:
        raise LogenError(f"{path}: {values.size} values, {count * points} expected")
    return names, values[:count * points].reshape(points, count)


def read_waves(raw_path, names):
    names_in_file, values = read_raw(raw_path)
    index = {name: i for i, name in enumerate(names_in_file)}
    missing = [name for name in names if f"v({name})" not in index]
    if missing or "time" not in index:
        raise LogenError(f"{raw_path}: no vector for {', '.join(missing) or 'time'}")
    return abs(values[:, index["time"]]), [values[:, index[f"v({name})"]] for name in names]


def read_measure(log, name):
    import re
    match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if match is None:
        raise LogenError(f"the run printed no {name}")
    return float(match.group(1))


def bare(text):
    """Rendered cells without their generated-file headers, for a deck that holds several."""
    return "\n".join(line for line in text.splitlines() if not line.startswith("* generated"))


def stage_cells(core, dut_name=None, dut=None):
    from .netlist import render_pc8
    text = render_pc8(core, "pc8")
    if dut_name and dut_name != "pc8":
        text += render_pc8(dut, dut_name)
    return bare(text)


def run_stage(job):
    """One characterisation run; job is a plain dict so that it pickles to a worker."""
    from . import measure
    from .kit import open_kit
    from .spice import SpiceError, run

    corner = job["corner"]
    cells = stage_cells(job["core"], job["dut"], job["stage"])
    if job.get("mechanism") == "strength":
        cells = strength_variant(cells, job["header_w_um"], job["footer_w_um"])
    deck = stage_deck(cells, job["dut"], corner, job["freq_hz"], job["errors"], job.get("seed"),
                      tie=job.get("pattern") == "tie", band=job.get("band", 0))
    try:
        result = run(deck, open_kit(), job["workdir"], name=f"{job['dut']}-{corner.name}", timeout=job["timeout"])
    except SpiceError as error:
        raise LogenError(str(error)) from None
    time, waves = read_waves(result.folder / "tran.raw", [f"x{k}" for k in range(PHASES)]
                             + [f"y{k}" for k in range(PHASES)])
    freq = job["freq_hz"]
    record = {key: job[key] for key in ("dut", "freq_hz", "pattern", "band", "mechanism", "header_w_um",
                                        "footer_w_um") if key in job}
    record.update({
        "corner": corner.name, "seed": job.get("seed") or 0,
        "ratio": job["stage"]["ratio"], "unit_w_um": job["stage"]["unit_w_um"],
        "input_deg": [round(e, 4) for e in measure.line_errors(time, waves[:PHASES], freq)],
        "output_deg": [round(e, 4) for e in measure.line_errors(time, waves[PHASES:], freq)],
        "drift_deg": round(measure.drift(time, waves[PHASES:], freq), 4),
        "power_uw": round(-read_measure(result.log, "idut") * corner.vdd * 1e6, 2),
    })
    return record


# CHARACTERISATION PLAN

BAND_HZ = (432e6, 864e6)
DUTY_ENDS = (0.48, 0.52)
RATIO = 3.0
UNIT_CANDIDATES_UM = (1.0, 2.0)  # S-type NMOS width of a stage at L/S 3
CORE_LENGTH_UM = 0.16
FIT_SAMPLES = 20
BOUNDARY_CORNERS = ("ss_hot", "ff_cold")


def scaled_stage(stage, unit):
    """A stage section at another unit width, its band bank scaled with it so that every band keeps its
    frequency."""
    scale = unit / stage["unit_w_um"]
    scaled = dict(stage, unit_w_um=unit)
    for key in ("band_cap_ff", "band_switch_w_um"):
        if key in stage:
            scaled[key] = round(stage[key] * scale, 4)
    return scaled


def unit_candidates(section, units=UNIT_CANDIDATES_UM):
    return [scaled_stage(section["pc8"], unit) for unit in units]


def fit_points(corners, table):
    """(corner, f_LO, band) of the six points, which get mismatch samples, and of every band boundary in
    both bands at ss_hot and ff_cold, which get plain runs for lock and the residual."""
    main = [(corner, freq, band_for(freq, table)) for corner in corners for freq in BAND_HZ]
    edges = [(corner, freq, band) for freq, lower, upper in boundaries(table) for band in (lower, upper)
             for corner in corners if corner.name in BOUNDARY_CORNERS]
    return main, edges


def plan_jobs(corners, section, workdir, samples=FIT_SAMPLES, units=UNIT_CANDIDATES_UM, timeout=900):
    """Every stage run of the characterisation: plain runs first, so that a shortened run still fits the
    model, then the mismatch samples."""
    table = section.get("bands")
    main, edges = fit_points(corners, table)
    jobs = []

    def add(stage, corner, freq, band, pattern, seed=None):
        jobs.append({"dut": "pc8", "stage": stage, "core": stage, "corner": corner, "freq_hz": freq, "band": band,
                     "pattern": pattern, "errors": TIE_PATTERN if pattern == "tie" else FIT_PATTERNS[pattern],
                     "seed": seed, "workdir": str(workdir), "timeout": timeout})

    stages = unit_candidates(section, units)
    for stage in stages:
        for corner, freq, band in main + edges:
            for pattern in FIT_PATTERNS:
                add(stage, corner, freq, band, pattern)
        for corner, freq, band in main:
            add(stage, corner, freq, band, "tie")
    for seed in range(1, samples + 1):
        for stage in stages:
            for corner, freq, band in main:
                add(stage, corner, freq, band, "mix1", seed)
    return jobs


COMPARE_POINT = ("ff_cold", 432e6)  # the ring runs furthest from the injected frequency there
STRENGTH_HEADER_UM = (9.0, 4.5)  # base header and footer: band 3 free-runs at 480 MHz at tt like the bank's


def compare_jobs(corners, section, workdir, samples=FIT_SAMPLES, timeout=900):
    """The switched-strength alternative at the comparison point, plain runs and mismatch samples; the
    bank's own runs at that point come from the characterisation."""
    corner = next(c for c in corners if c.name == COMPARE_POINT[0])
    freq = COMPARE_POINT[1]
    stage = section["pc8"]
    band = band_for(freq, section.get("bands"))
    base = {"dut": "pc8", "stage": stage, "core": stage, "corner": corner, "freq_hz": freq, "band": band,
            "mechanism": "strength", "header_w_um": STRENGTH_HEADER_UM[0], "footer_w_um": STRENGTH_HEADER_UM[1],
            "workdir": str(workdir), "timeout": timeout}
    jobs = [dict(base, pattern=pattern, errors=FIT_PATTERNS[pattern], seed=None) for pattern in FIT_PATTERNS]
    jobs += [dict(base, pattern="mix1", errors=FIT_PATTERNS["mix1"], seed=seed) for seed in range(1, samples + 1)]
    return jobs


def characterise(corners, section, workdir, workers=4, samples=FIT_SAMPLES, units=UNIT_CANDIDATES_UM,
                 progress=None):
    from concurrent.futures import ProcessPoolExecutor
    jobs = plan_jobs(corners, section, workdir, samples, units)
    records = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for record in pool.map(run_stage, jobs):
            records.append(record)
            if progress:
                progress(len(records), len(jobs), record)
    return records


# CORRECTOR MODEL

LOCK_DRIFT_DEG = 0.2
LOCK_ERROR_DEG = 10.0


def circulant(column):
    import numpy as np
    column = np.asarray(column, dtype=float)
    return np.array([[column[(i - j) % PHASES] for j in range(PHASES)] for i in range(PHASES)])


def centre(vector):
    import numpy as np
    vector = np.asarray(vector, dtype=float)
    return vector - vector.mean()


def locked(record):
    return record["drift_deg"] <= LOCK_DRIFT_DEG and max(abs(e) for e in record["output_deg"]) < LOCK_ERROR_DEG


@dataclass
class StagePoint:
    """The fitted transfer of one stage at one corner and frequency."""
    column: list
    sigma_deg: float
    power_uw: float
    locked: bool
    fit_residual_deg: float
    samples: int = 0

    def transfer(self):
        return circulant(self.column)


def check_record(record, index, source):
    required = {"dut": str, "corner": str, "freq_hz": (int, float), "band": int, "ratio": (int, float),
                "unit_w_um": (int, float), "seed": int, "input_deg": list, "output_deg": list,
                "drift_deg": (int, float), "power_uw": (int, float)}
    if not isinstance(record, dict):
        raise LogenError(f"{source}: run {index} is not an object")
    if "mechanism" in record:
        raise LogenError(f"{source}: run {index} is a run of the band comparison, which has a list of its own")
    for key, kind in required.items():
        if key not in record:
            raise LogenError(f"{source}: run {index} lacks {key}")
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, kind):
            raise LogenError(f"{source}: run {index} has {key} = {value!r}")
    if not 0 <= record["band"] < MAX_BANDS:
        raise LogenError(f"{source}: run {index} has band {record['band']}")
    for key in ("input_deg", "output_deg"):
        values = record[key]
        if len(values) != PHASES or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                                            and math.isfinite(v) for v in values):
            raise LogenError(f"{source}: run {index} needs {PHASES} finite numbers in {key}")


def load_runs(path):
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise LogenError(f"run file {path} not found; make it with 'gomsizer logen --characterise'") from None
    except json.JSONDecodeError as error:
        raise LogenError(f"run file {path} is not valid JSON: {error}") from None
    if not isinstance(document, dict) or not isinstance(document.get("stage_runs"), list):
        raise LogenError(f"run file {path} has no stage_runs list")
    for index, record in enumerate(document["stage_runs"]):
        check_record(record, index, path)
    for key in ("compare_runs", "cascade_runs", "startup_runs"):
        if not isinstance(document.get(key, []), list):
            raise LogenError(f"run file {path}: {key} is not a list")
    cascade_runs(document, path)
    return document


def point_key(record):
    return (record["dut"], record["corner"], float(record["ratio"]), float(record["unit_w_um"]), record["band"],
            float(record["freq_hz"]))


def fit_point(plain, samples):
    import numpy as np
    rows, values = [], []
    for record in plain:
        inputs = centre(record["input_deg"])
        outputs = centre(record["output_deg"])
        for i in range(PHASES):
            rows.append([inputs[(i - j) % PHASES] for j in range(PHASES)])
            values.append(outputs[i])
    column = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)[0]
    transfer = circulant(column)
    residual = max(float(np.max(np.abs(centre(transfer @ centre(r["input_deg"]) - centre(r["output_deg"])))))
                   for r in plain)
    sigma = 0.0
    if len(samples) >= 2:
        added = np.array([centre(centre(r["output_deg"]) - transfer @ centre(r["input_deg"])) for r in samples])
        sigma = float(np.sqrt(np.mean(np.var(added, axis=0, ddof=1))))
    is_locked = all(locked(r) for r in plain + samples)
    power = float(np.mean([r["power_uw"] for r in plain]))
    return StagePoint(list(map(float, column)), sigma, power, is_locked, residual, len(samples))


def fit(records):
    """Stage points from the runs: each needs two or more plain runs, samples are optional."""
    groups, ties = {}, {}
    for record in records:
        if record.get("pattern") == "tie":
            ties[point_key(record)] = record
            continue
        groups.setdefault(point_key(record), ([], []))[1 if record["seed"] else 0].append(record)
    model = {("tie",) + key: centre(record["output_deg"]) for key, record in ties.items()}
    for key, (plain, samples) in groups.items():
        if not plain:
            raise LogenError(f"no plain run at {describe(key)}; mismatch samples alone cannot be fitted")
        if 0 < len(samples) < FIT_SAMPLES:
            raise LogenError(f"{describe(key)} has {len(samples)} mismatch samples; a fitted sigma needs "
                             f"{FIT_SAMPLES} or more")
        if len(plain) < 2:
            model[key] = StagePoint([0.0] * PHASES, 0.0, plain[0]["power_uw"], all(locked(r) for r in plain),
                                    float("nan"), len(samples))
            continue
        model[key] = fit_point(plain, samples)
    return model


def describe(key):
    dut, corner, ratio, unit, band, freq = key[-6:]
    return f"{dut} L/S {ratio:g}, unit {unit:g} um, {corner}, band {band}, {freq / 1e6:g} MHz"


# CASCADE

DIVIDER_PHASES = ("D0", "D90", "D180", "D270")


def first_inputs():
    """Stage 1 inputs X0..X7: each divider phase on its own line and the next one up."""
    return [DIVIDER_PHASES[k // 2] for k in range(PHASES)]


def inverting(section):
    """True when the line drivers have an odd number of inverters, so that line k reads node k + 4."""
    return len(section["lodrv"]["inverters"]) % 2 == 1


BAND_NETS = ("BAND0", "BAND1")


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


# BAND TABLE

LO_LOW_HZ, LO_HIGH_HZ = 432e6, 864e6
MAX_BANDS = 4  # two select bits
TABLE_SLACK_HZ = 1.0


def check_band_table(table, source="band table"):
    """The band table as (band, low Hz, high Hz), lowest frequency first.

    Each band's range is where the table uses it; the ranges must join without a gap or an overlap
    and cover 432 to 864 MHz, so that every f_LO gets exactly one band."""
    if not isinstance(table, list) or not table:
        raise LogenError(f"{source}: the band table must be a list of bands")
    if len(table) > MAX_BANDS:
        raise LogenError(f"{source}: {len(table)} bands, but BAND0 and BAND1 select at most {MAX_BANDS}")
    rows = []
    for index, entry in enumerate(table):
        if not isinstance(entry, dict):
            raise LogenError(f"{source}: band entry {index} is not an object")
        band = entry.get("band")
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < MAX_BANDS:
            raise LogenError(f"{source}: band entry {index} has band = {band!r}, not 0 to {MAX_BANDS - 1}")
        edges = []
        for key in ("low_mhz", "high_mhz"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LogenError(f"{source}: band {band} has {key} = {value!r}")
            edges.append(value * 1e6)
        if not edges[0] < edges[1]:
            raise LogenError(f"{source}: band {band} runs from {edges[0] / 1e6:g} to {edges[1] / 1e6:g} MHz")
        rows.append((band, edges[0], edges[1]))
    if len({band for band, _, _ in rows}) != len(rows):
        raise LogenError(f"{source}: a band appears twice")
    rows.sort(key=lambda row: row[1])
    if abs(rows[0][1] - LO_LOW_HZ) > TABLE_SLACK_HZ or abs(rows[-1][2] - LO_HIGH_HZ) > TABLE_SLACK_HZ:
        raise LogenError(f"{source}: the bands run from {rows[0][1] / 1e6:g} to {rows[-1][2] / 1e6:g} MHz, "
                         f"not {LO_LOW_HZ / 1e6:g} to {LO_HIGH_HZ / 1e6:g} MHz")
    for below, above in zip(rows, rows[1:]):
        if above[1] - below[2] > TABLE_SLACK_HZ:
            raise LogenError(f"{source}: a gap from {below[2] / 1e6:g} to {above[1] / 1e6:g} MHz between "
                             f"bands {below[0]} and {above[0]}")
        if below[2] - above[1] > TABLE_SLACK_HZ:
            raise LogenError(f"{source}: bands {below[0]} and {above[0]} are both given from "
                             f"{above[1] / 1e6:g} to {below[2] / 1e6:g} MHz")
    return rows


def band_for(freq, table, source="band table"):
    """The band that the table gives at f_LO; the top band keeps its upper edge."""
    rows = check_band_table(table, source)
    if isinstance(freq, bool) or not isinstance(freq, (int, float)) or not math.isfinite(freq) \
            or not LO_LOW_HZ - TABLE_SLACK_HZ <= freq <= LO_HIGH_HZ + TABLE_SLACK_HZ:
        raise LogenError(f"f_LO = {freq!r} Hz is outside {LO_LOW_HZ / 1e6:g} to {LO_HIGH_HZ / 1e6:g} MHz")
    for index, (band, low, high) in enumerate(rows):
        if freq < high - TABLE_SLACK_HZ or index == len(rows) - 1:
            return band
    raise LogenError(f"no band at {freq / 1e6:g} MHz")  # unreachable after the checks above


def band_bits(band):
    """BAND0 and BAND1 levels (0 or 1) of a band."""
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < MAX_BANDS:
        raise LogenError(f"band {band!r} is not 0 to {MAX_BANDS - 1}")
    return band & 1, band >> 1 & 1


def boundaries(table, source="band table"):
    """Each frequency where the table changes band, with the band below and the band above."""
    rows = check_band_table(table, source)
    return [(below[2], below[0], above[0]) for below, above in zip(rows, rows[1:])]


def format_band_table(table, source="band table"):
    lines = ["band  BAND1 BAND0  f_LO from    to", "----  ----------- ------------------"]
    for band, low, high in check_band_table(table, source):
        bit0, bit1 = band_bits(band)
        lines.append(f"{band:4d}  {bit1:5d} {bit0:5d}  {low / 1e6:7.1f} {high / 1e6:7.1f} MHz")
    return "\n".join(lines)


# PREDICTION

RESIDUAL_LIMIT_DEG = 0.15
POWER_BUDGET_UW = 9270.0  # the LO's share of the block's 20 mW at ff_cold, row lo_power
BUDGET_CORNER = "ff_cold"
MODEL_CORNERS = ("tt", "ss_hot", "ff_cold")
GAIN_SIGMA = 0.01  # path gain sigma of the cells' rows
HRR_DRAWS = 10000


def divider_error(duty):
    """Lag of the 90 and 270 degree divider outputs: LON rises (duty - 0.5) reference periods late."""
    if not 0 < duty < 1:
        raise LogenError(f"duty cycle {duty!r} is not between 0 and 1")
    return (duty - 0.5) * 180.0


def first_stage_input(duty, quadrature=None):
    """Errors of stage 1's inputs X0..X7: each odd input carries the even phase below it."""
    delta = divider_error(duty) if quadrature is None else quadrature
    even = [0.0, delta, 0.0, delta]
    return list(centre([even[k // 2] - (45.0 if k % 2 else 0.0) for k in range(PHASES)]))


def stage_point(model, dut, corner, stage, freq, band):
    """The fitted point at freq in one band, interpolated between measured frequencies of that band."""
    key_base = (dut, corner, float(stage["ratio"]), float(stage["unit_w_um"]), band)
    measured = sorted(key[5] for key in model if len(key) == 6 and key[:5] == key_base)
    if not measured:
        raise LogenError(f"no runs of {describe(key_base + (freq,))}")
    name = describe(key_base + (freq,))
    fitted = [f for f in measured if not math.isnan(model[key_base + (f,)].fit_residual_deg)]
    below = [f for f in fitted if f <= freq]
    above = [f for f in fitted if f >= freq]
    if not below or not above:
        raise LogenError(f"{name}: no fitted frequency on both sides")
    low, high = max(below), min(above)
    if not all(model[key_base + (f,)].locked for f in measured if low <= f <= high):
        raise LogenError(f"{name}: the stage loses lock between {low / 1e6:g} and {high / 1e6:g} MHz")
    if low == high:
        return model[key_base + (low,)]
    weight = (freq - low) / (high - low)
    a, b = model[key_base + (low,)], model[key_base + (high,)]
    mix = lambda x, y: (1 - weight) * x + weight * y
    return StagePoint([mix(x, y) for x, y in zip(a.column, b.column)], mix(a.sigma_deg, b.sigma_deg),
                      mix(a.power_uw, b.power_uw), True, max(a.fit_residual_deg, b.fit_residual_deg),
                      min(a.samples, b.samples))


def stage_key(design, unit):
    return {"ratio": design["ratio"], "unit_w_um": unit}


@dataclass
class Prediction:
    errors: list  # largest systematic error after each stage, stage 1 input first
    sigma: list  # random sigma per line after each stage
    power_uw: float
    vector: list  # systematic error of each line after the last stage
    covariance: object  # of the last stage's outputs, deg^2
    shares: list  # each stage's part of the output variance
    samples: int  # fewest mismatch samples behind a stage's sigma


def predict(model, design, corner, freq, duty, band=None, quadrature=None):
    import numpy as np
    if band is None:
        band = band_for(freq, design["bands"])
    units = design["units"]
    points = [stage_point(model, "pc8", corner, stage_key(design, unit), freq, band) for unit in units]
    projector = np.eye(PHASES) - np.ones((PHASES, PHASES)) / PHASES
    vector = np.array(first_stage_input(duty, quadrature))
    covariance = np.zeros((PHASES, PHASES))
    own = []
    errors, sigma = [float(np.max(np.abs(vector)))], [0.0]
    tie_key = ("tie", "pc8", corner, float(design["ratio"]), float(units[0]), band, float(freq))
    if tie_key not in model:
        raise LogenError(f"no stage-1 run of {describe(tie_key)}")
    for index, point in enumerate(points):
        transfer = point.transfer()
        if index == 0:
            # the 45 degree step is far outside the linear range, so stage 1 takes its own run
            # and only the duty-cycle part goes through the fitted transfer
            step = vector - np.array(first_stage_input(0.5, 0.0))
            vector = centre(model[tie_key] + transfer @ step)
        else:
            vector = centre(transfer @ vector)
        added = point.sigma_deg ** 2 * np.eye(PHASES)
        own = [projector @ transfer @ c @ transfer.T @ projector for c in own] + [projector @ added @ projector]
        covariance = projector @ (transfer @ covariance @ transfer.T + added) @ projector
        errors.append(float(np.max(np.abs(vector))))
        sigma.append(float(np.sqrt(np.max(np.diag(covariance)))))
    total = float(np.trace(covariance)) or 1.0
    shares = [float(np.trace(c)) / total for c in own]
    return Prediction(errors, sigma, sum(point.power_uw for point in points), list(map(float, vector)),
                      covariance, shares, min(point.samples for point in points))


# LINE DRIVERS IN THE MODEL
# The drivers' own error and power come from the line-driver study (gomsizer lodrv --study), which ran the
# drivers behind the corrector stages of the first design; line k reads ring node k + 4.

DRIVER_RUNS = "sizing/lodrv_runs.json"


@dataclass
class DriverPoint:
    covariance: object  # deg^2 that the drivers add to the lines
    power_uw: float
    samples: int


def driver_points(document, source=DRIVER_RUNS):
    import numpy as np
    from . import lohrr
    records = document.get("study_runs") if isinstance(document, dict) else None
    if not isinstance(records, list) or not records:
        raise LogenError(f"{source}: no study_runs")
    points = {}
    keys = sorted({(r["corner"], float(r["freq_hz"])) for r in records})
    for corner, freq in keys:
        group = [r for r in records if r["corner"] == corner and float(r["freq_hz"]) == freq]
        samples = [r for r in group if r["seed"]]
        plain = [r for r in group if not r["seed"]]
        if len(plain) != 1 or len(samples) < lohrr.MIN_SAMPLES:
            raise LogenError(f"{source}: {corner}, {freq / 1e6:g} MHz has {len(plain)} plain runs and "
                             f"{len(samples)} samples, not one and at least {lohrr.MIN_SAMPLES}")
        added = np.array([np.array(r["errors_deg"]) - np.roll(np.array(r["last_deg"]), -PHASES // 2)
                          for r in samples])
        statistics = lohrr.line_statistics(added, f"{source}: drivers at {corner}, {freq / 1e6:g} MHz")
        points[(corner, freq)] = DriverPoint(statistics.circulant, float(plain[0]["lodrv_uw"]), len(samples))
    return points


def load_drivers(path=DRIVER_RUNS):
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise LogenError(f"driver run file {path} not found; make it with 'gomsizer lodrv --study'") from None
    except json.JSONDecodeError as error:
        raise LogenError(f"driver run file {path} is not valid JSON: {error}") from None
    return driver_points(document, path)


# CHOICE OF N, L/S, STAGE UNITS AND BANDS

@dataclass
class PointFigures:
    corner: str
    freq_hz: float
    band: int
    line_sigma_deg: float
    quad_sigma_deg: float
    hrr3_db: float
    hrr5_db: float
    residual_deg: float
    shares: list


@dataclass
class Choice:
    design: dict
    residual_deg: float  # worst over corners, band edges, boundaries and duty-cycle ends
    hrr_db: float  # worst HRR3 or HRR5 mean - 3 sigma over the six points
    power_uw: float  # at ff_cold and 864 MHz: corrector stages and line drivers
    points: list = None
    refused: str = ""

    @property
    def meets_hrr(self):
        from .lohrr import TARGET_DB
        return not self.refused and self.hrr_db >= TARGET_DB and self.residual_deg <= RESIDUAL_LIMIT_DEG

    @property
    def meets(self):
        return self.meets_hrr and self.power_uw <= POWER_BUDGET_UW


def point_figures(model, design, drivers, corner, freq, draws=HRR_DRAWS):
    """HRR at one corner and band edge at the worse duty-cycle end, from the line-error covariance."""
    import numpy as np
    from . import lohrr
    band = band_for(freq, design["bands"])
    if (corner, float(freq)) not in drivers:
        raise LogenError(f"no driver study at {corner}, {freq / 1e6:g} MHz")
    driver = drivers[(corner, float(freq))]
    worst = None
    for duty in DUTY_ENDS:
        prediction = predict(model, design, corner, freq, duty, band)
        if prediction.samples < FIT_SAMPLES:
            raise LogenError(f"{corner}, {freq / 1e6:g} MHz: a stage sigma rests on {prediction.samples} mismatch "
                             f"samples, not {FIT_SAMPLES} or more")
        covariance = prediction.covariance + driver.covariance
        result = lohrr.hrr_from_covariance(covariance, residual_deg=prediction.vector, sigma_a=GAIN_SIGMA,
                                           draws=draws)
        quad = [(covariance[k, k] + covariance[k + 4, k + 4] + 2 * covariance[k, k + 4]) / 4 for k in range(4)]
        stage_part = float(np.trace(prediction.covariance)) / float(np.trace(covariance))
        shares = [share * stage_part for share in prediction.shares] + [1 - stage_part]
        figures = PointFigures(corner, freq, band, float(np.sqrt(np.mean(np.diag(covariance)))),
                               float(np.sqrt(np.mean(quad))), result.harmonics[3].floor, result.harmonics[5].floor,
                               prediction.errors[-1], shares)
        if worst is None or min(figures.hrr3_db, figures.hrr5_db) < min(worst.hrr3_db, worst.hrr5_db):
            worst = figures
    return worst


def assess(model, design, drivers, corners=MODEL_CORNERS, draws=HRR_DRAWS):
    try:
        points = [point_figures(model, design, drivers, corner, freq, draws) for corner in corners
                  for freq in BAND_HZ]
        residual = max(point.residual_deg for point in points)
        # every stage must lock at each boundary in both bands; the residual there comes from the cascade runs
        # and the bands bench, since stage 1 has its own runs only at the six points
        for freq, lower, upper in boundaries(design["bands"]):
            for band in (lower, upper):
                for corner in BOUNDARY_CORNERS:
                    for unit in set(design["units"]):
                        stage_point(model, "pc8", corner, stage_key(design, unit), freq, band)
        top = max(BAND_HZ)
        if (BUDGET_CORNER, top) not in drivers:
            raise LogenError(f"no driver study at {BUDGET_CORNER}, {top / 1e6:g} MHz")
        power = predict(model, design, BUDGET_CORNER, top, 0.5).power_uw + drivers[(BUDGET_CORNER, top)].power_uw
    except LogenError as error:
        return Choice(design, math.inf, -math.inf, math.inf, refused=str(error))
    hrr = min(min(point.hrr3_db, point.hrr5_db) for point in points)
    return Choice(design, residual, hrr, power, points)


MAX_STAGES = 4


def unit_lists(units, stage_counts=range(2, MAX_STAGES + 1)):
    """Stage units that never shrink along the cascade and take at most two sizes, since the cells are
    pc8 and the larger pc8last."""
    lists = []
    for stages in stage_counts:
        for small in units:
            for large in units:
                if large < small:
                    continue
                for count in ([stages] if large == small else range(1, stages)):
                    lists.append([small] * (stages - count) + [large] * count)
    return lists


def candidates(model, bands, stage_counts=range(2, MAX_STAGES + 1)):
    seen = sorted({(key[2], key[3]) for key in model if key[0] == "pc8"})
    ratios = sorted({ratio for ratio, _ in seen})
    designs = []
    for ratio in ratios:
        units = sorted(unit for r, unit in seen if r == ratio)
        for stage_units in unit_lists(units, stage_counts):
            designs.append({"stages": len(stage_units), "units": stage_units, "ratio": ratio, "bands": bands})
    return designs


HRR_TIE_DB = 0.25  # well inside the model's own spread: 20 samples leave each stage sigma about 16 % uncertain


def choose(choices):
    """Least power among the designs that meet every limit.

    Where none does, the least power among those that meet the HRR measure and the residual. Where none of
    those either, the nearest: among the designs that meet the residual (or all, if none does), the least
    power of those within HRR_TIE_DB of the highest HRR measure. The report says what is missed."""
    if not choices:
        raise LogenError("no design to choose from")
    for group in ([c for c in choices if c.meets], [c for c in choices if c.meets_hrr]):
        if group:
            return min(group, key=lambda c: (c.power_uw, c.design["stages"]))
    usable = [choice for choice in choices if not choice.refused]
    if not usable:
        raise LogenError("every design was refused: " + choices[0].refused)
    usable = [c for c in usable if c.residual_deg <= RESIDUAL_LIMIT_DEG] or usable
    best = max(c.hrr_db for c in usable)
    return min([c for c in usable if c.hrr_db >= best - HRR_TIE_DB], key=lambda c: (c.power_uw, -c.hrr_db))


# START-UP AND ONE TIMED MISMATCH SAMPLE

STARTUP_PERIODS = 30
STARTUP_STEP_S = 20e-12
LATCHED_PATTERN = (1, 1, 1, 1, 0, 0, 0, 0)  # a DC state of the ring alone: every node agrees with its vote
LOCK_LIMIT_DEG = 10.0
STARTUP_DRIFT_DEG = 1.0


def log8_cells(section, sizing):
    from .netlist import render_log8
    text = cascade_cells(section, sizing) + "\n" + render_log8(section)
    return bare(text)


def log8_body(freq, duty, stop, step, start=0.0, ramp=None, ic_lines=(), save_all=False, band=0):
    reference = 1 / freq / 2
    supply = f"VDD vdd 0 pwl(0 0 {ramp:g} {{vdd}})" if ramp else "VDD vdd 0 {vdd}"
    bits = band_bits(band)
    lines = [supply, f"* band {band}: BAND1 BAND0 = {bits[1]} {bits[0]}",
             f"VBAND0 band0 0 {'{vdd}' if bits[0] else '0'}", f"VBAND1 band1 0 {'{vdd}' if bits[1] else '0'}",
             f".param tref={reference:.6e} duty={duty:g} edge=100p",
             "VLOP lop 0 pulse(0 {vdd} 0 {edge} {edge} {duty * tref - edge} {tref})",
             "VLON lon 0 pulse(0 {vdd} {duty * tref} {edge} {edge} {(1 - duty) * tref - edge} {tref})",
             f"xlo lop lon band0 band1 {nets('lo')} vdd 0 log8"]
    lines += [f"CLINE{k} lo{k} 0 {LINE_LOAD_F:g}" for k in range(PHASES)]
    lines += list(ic_lines)
    if not save_all:
        lines.append(".save " + " ".join(f"v(lo{k})" for k in range(PHASES)))
    # interp writes one point a step; every solver point of a start-up would not fit in memory
    lines += [".options method=gear interp", f".tran {step:g} {stop:.6e} {start:.6e} {step:g}",
              ".control", "set filetype=binary", "run", "write tran.raw", ".endc", ".end", ""]
    return lines


def startup_deck(section, sizing, corner, freq, duty, pattern=None):
    """log8 from power-up (supply ramped, no .ic), or from a latched ring pattern on every stage."""
    stop = STARTUP_PERIODS / freq
    ic_lines = []
    if pattern is not None:
        for n in range(1, section["stages"] + 1):
            ic_lines.append(".ic " + " ".join(f"v(xlo.s{n}_{k})={corner.vdd * level:g}"
                                              for k, level in enumerate(pattern)))
    title = f"log8 start-up at {freq / 1e6:g} MHz, {corner.name}, " + ("latched ring" if pattern else "power-up")
    lines = corner_header(title, corner) + [log8_cells(section, sizing)]
    lines += log8_body(freq, duty, stop, STARTUP_STEP_S, ramp=None if pattern else 2e-9, ic_lines=ic_lines,
                       band=band_for(freq, section.get("bands")),
                       save_all=True)
    return "\n".join(lines)


def node_state(raw_path, at_time):
    """Every node voltage of a run at the time point nearest at_time, as .ic assignments."""
    names, values = read_raw(raw_path)
    time = abs(values[:, names.index("time")])
    row = int(abs(time - at_time).argmin())
    state = {}
    for column, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            node = name[2:-1]
            # the model's own internal nodes (name#gp and the like) take no .ic
            if "#" not in node and node not in ("vdd", "lop", "lon"):
                state[node] = float(values[row, column])
    return float(time[row]), state


def run_startup(job):
    from . import measure
    from .kit import open_kit
    from .spice import SpiceError, run
    section, corner, freq, duty = job["section"], job["corner"], job["freq_hz"], job["duty"]
    deck = startup_deck(section, job["sizing"], corner, freq, duty, job.get("pattern"))
    try:
        result = run(deck, open_kit(), job["workdir"], name=f"startup-{corner.name}", timeout=job["timeout"])
    except SpiceError as error:
        raise LogenError(str(error)) from None
    time, waves = read_waves(result.folder / "tran.raw", [f"lo{k}" for k in range(PHASES)])
    errors = measure.line_errors(time, waves, freq)
    drift = measure.drift(time, waves, freq)
    # phase order: every line must sit within the lock limit of its own 45 k degrees
    is_locked = max(abs(e) for e in errors) < LOCK_LIMIT_DEG and drift < STARTUP_DRIFT_DEG
    periods_to_lock = None
    for periods in range(2, STARTUP_PERIODS - 1):
        stop = periods / freq
        try:
            window = [measure.fundamental_phase(time, wave, freq, stop - 1 / freq, stop) for wave in waves]
        except measure.MeasureError:
            continue
        if max(abs(e) for e in measure.phase_errors(window)) < LOCK_LIMIT_DEG:
            periods_to_lock = periods
            break
    record = {"corner": corner.name, "freq_hz": freq, "duty": duty,
              "start": "latched ring" if job.get("pattern") else "power-up",
              "locked": is_locked, "periods_to_lock": periods_to_lock,
              "errors_deg": [round(e, 3) for e in errors], "drift_deg": round(drift, 4)}
    return record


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


# CASCADE RUNS AND THE PHASE-CORRECTION TABLE

def cascade_cells(section, sizing):
    from .netlist import load_div2, render_div2, render_lodrv, render_pc8
    text = (render_div2(*load_div2(sizing)) + render_pc8(section["pc8"], "pc8")
            + render_pc8(section["pc8last"], "pc8last") + render_lodrv(section))
    return bare(text)


def cascade_deck(section, sizing, corner, freq, duty, data="cascade.txt", band=None):
    from .netlist import render_corrector_bench
    bench = render_corrector_bench(section, freq, data, duty=duty, band=band)
    title, _, body = bench.partition("\n")
    header = corner_header(f"{title}, {corner.name}", corner)
    return "\n".join(header) + "\n" + cascade_cells(section, sizing) + "\n" + body


def run_cascade(job):
    """The divider and cascade on the schematic at one corner, band edge and duty-cycle end."""
    from . import lophases
    from .kit import open_kit
    from .spice import SpiceError, run

    section, corner, freq, duty = job["section"], job["corner"], job["freq_hz"], job["duty"]
    band = job.get("band")
    if band is None:
        band = band_for(freq, section.get("bands"))
    deck = cascade_deck(section, job["sizing"], corner, freq, duty, band=band)
    try:
        result = run(deck, open_kit(), job["workdir"], name=f"cascade-{corner.name}", timeout=job["timeout"])
    except SpiceError as error:
        raise LogenError(str(error)) from None
    names = list(lophases.DIVIDER) + [name for group in lophases.stage_names(section["stages"]) for name in group]
    try:
        time, waves = lophases.read_wrdata(result.folder / "cascade.txt", names)
        figures = lophases.figures(time, waves, freq, section["stages"])
    except ValueError as error:
        raise LogenError(f"{result.folder}: {error}") from None
    stages = [figures[f"stage{n}_err_deg"] for n in range(1, section["stages"] + 2)]
    return {"corner": corner.name, "freq_hz": freq, "band": band, "duty": duty,
            "quad_err_deg": round(figures["quad_err_deg"], 4),
            "stage_err_deg": [round(e, 4) for e in stages], "drift_deg": round(figures["drift_deg"], 4),
            "stages": section["stages"], "power_uw": round(read_measure(result.log, "power_uw"), 1)}


def cascade_all(corners, section, sizing, workdir, workers=2, timeout=1800):
    from concurrent.futures import ProcessPoolExecutor
    base = {"section": section, "sizing": str(sizing), "workdir": str(workdir), "timeout": timeout}
    jobs = [dict(base, corner=corner, freq_hz=freq, duty=duty, band=band_for(freq, section.get("bands")))
            for corner in corners for freq in BAND_HZ for duty in DUTY_ENDS]
    # the boundaries run at the worse end only, like the bands bench
    jobs += [dict(base, corner=corner, freq_hz=freq, duty=WORST_DUTY, band=band)
             for freq, lower, upper in boundaries(section.get("bands")) for band in (lower, upper)
             for corner in corners if corner.name in BOUNDARY_CORNERS]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_cascade, jobs))


def table_rows(model, design, cascade_runs):
    """Run and model side by side: the divider's quadrature error, then the largest error after each stage."""
    rows = []
    for record in cascade_runs:
        if record["stages"] != design["stages"]:
            raise LogenError(f"a cascade run has {record['stages']} stages, the design {design['stages']}")
        tie_key = ("tie", "pc8", record["corner"], float(design["ratio"]), float(design["units"][0]), record["band"],
                   float(record["freq_hz"]))
        if tie_key not in model:
            # stage 1 has its own runs only at the six points, so the boundaries have no model row
            rows.append((record, None))
            continue
        prediction = predict(model, design, record["corner"], record["freq_hz"], record["duty"], record["band"],
                             quadrature=record["quad_err_deg"])
        # the line drivers correct nothing, so the model carries the last stage's error to the lines
        rows.append((record, [divider_error(record["duty"])] + prediction.errors[1:] + prediction.errors[-1:]))
    return rows


def format_table(rows):
    lines = []
    for record, model_errors in rows:
        stages = len(record["stage_err_deg"])
        heads = ["input"] + [f"stage {n}" for n in range(1, stages)] + ["lines"]
        lines.append(f"{record['freq_hz'] / 1e6:g} MHz in band {record['band']}, LO reference duty "
                     f"{record['duty'] * 100:g} %, {record['corner']}")
        lines.append(f"  {'':8}" + "".join(f"{head:>9}" for head in heads))
        lines.append(f"  {'run':8}" + "".join(f"{value:9.2f}" for value in [record["quad_err_deg"]]
                                                 + record["stage_err_deg"]))
        if model_errors is not None:
            lines.append(f"  {'model':8}" + "".join(f"{value:9.2f}" for value in model_errors))
        lines.append("")
    return "\n".join(lines)


# RUN FILE AND REPORT

DEFAULT_RUNS = "sizing/logen_runs.json"
RUNS_GENERATOR = "gomsizer logen --characterise, --compare-bands, --cascade and --startup; do not edit"


def save_runs(path, stage_runs=None, cascade_runs=None, startup_runs=None, compare_runs=None):
    path = Path(path)
    document = {"generator": RUNS_GENERATOR, "stage_runs": [], "compare_runs": [], "cascade_runs": [],
                "startup_runs": []}
    if path.exists():
        # keys that no command writes any more are dropped
        stored = load_runs(path)
        document.update({key: stored[key] for key in document if key in stored})
    if stage_runs is not None:
        document["stage_runs"] = stage_runs
    if cascade_runs is not None:
        document["cascade_runs"] = cascade_runs
    if startup_runs is not None:
        document["startup_runs"] = startup_runs
    if compare_runs is not None:
        document["compare_runs"] = compare_runs
    document["generator"] = RUNS_GENERATOR
    path.write_text(json.dumps(document, indent=1) + "\n")


def check_cascade_record(record, index, source):
    required = {"corner": str, "freq_hz": (int, float), "band": int, "duty": (int, float),
                "quad_err_deg": (int, float), "stage_err_deg": list, "drift_deg": (int, float), "stages": int}
    if not isinstance(record, dict):
        raise LogenError(f"{source}: cascade run {index} is not an object")
    for key, kind in required.items():
        if key not in record or isinstance(record[key], bool) or not isinstance(record[key], kind):
            raise LogenError(f"{source}: cascade run {index} has no usable {key}")
    if len(record["stage_err_deg"]) != record["stages"] + 1:
        raise LogenError(f"{source}: cascade run {index} lists {len(record['stage_err_deg'])} stages, "
                         f"not {record['stages']} and the lines")


def cascade_runs(document, source):
    records = document.get("cascade_runs", [])
    if not isinstance(records, list):
        raise LogenError(f"{source}: cascade_runs is not a list")
    for index, record in enumerate(records):
        check_cascade_record(record, index, source)
    return records


def design_of(section):
    stages, large = section["stages"], section.get("large_stages", 1)
    units = [section["pc8"]["unit_w_um"]] * (stages - large) + [section["pc8last"]["unit_w_um"]] * large
    return {"stages": stages, "units": units, "ratio": section["pc8"]["ratio"], "bands": section.get("bands")}


def design_name(design):
    return f"N {design['stages']}, L/S {design['ratio']:g}, units " + "/".join(f"{u:g}" for u in design["units"]) + " um"


def choice_line(choice):
    head = design_name(choice.design)
    if choice.refused:
        return f"  {head:34} refused: {choice.refused}"
    flag = "meets" if choice.meets else ("meets HRR, misses power" if choice.meets_hrr else "misses")
    return (f"  {head:34} HRR {choice.hrr_db:6.2f} dB  residual {choice.residual_deg:6.3f} deg"
            f"  power {choice.power_uw / 1000:6.2f} mW  {flag}")


def point_lines(choice):
    lines = [f"  {'corner':8} {'f_LO':>8} band {'line':>6} {'quad':>6} {'HRR3':>6} {'HRR5':>6} {'resid':>6}  "
             "shares of the line variance: each stage, then the drivers"]
    for point in choice.points:
        lines.append(f"  {point.corner:8} {point.freq_hz / 1e6:5g} MHz {point.band:4d} {point.line_sigma_deg:6.3f} "
                     f"{point.quad_sigma_deg:6.3f} {point.hrr3_db:6.2f} {point.hrr5_db:6.2f} "
                     f"{point.residual_deg:6.3f}  " + " ".join(f"{share:.2f}" for share in point.shares))
    return lines


def tradeoff(choices):
    """The candidates that no other beats on both the HRR measure and power, least power first."""
    usable = [c for c in choices if not c.refused]
    front = [c for c in usable if not any(o.hrr_db >= c.hrr_db and o.power_uw <= c.power_uw and
                                           (o.hrr_db > c.hrr_db or o.power_uw < c.power_uw) for o in usable)]
    return sorted(front, key=lambda c: c.power_uw)


def compare_report(model, section, document):
    """The two band mechanisms at the comparison point, in the band that the table gives there."""
    import numpy as np
    records = document.get("compare_runs") or []
    corner, freq = COMPARE_POINT
    band = band_for(freq, section.get("bands"))
    stage = section["pc8"]
    lines = [f"Band mechanisms at {corner}, {freq / 1e6:g} MHz, band {band}, unit {stage['unit_w_um']:g} um "
             "(stage runs, mismatch samples)"]
    if not records:
        return "\n".join(lines + ["  no comparison runs: run 'gomsizer logen --compare-bands'"])
    for record in records:
        check_record({k: v for k, v in record.items() if k not in ("mechanism", "header_w_um", "footer_w_um")},
                     0, "compare_runs")
    plain = [r for r in records if not r["seed"]]
    samples = [r for r in records if r["seed"]]
    strength = fit_point(plain, samples)
    key = ("pc8", corner, float(stage["ratio"]), float(stage["unit_w_um"]), band, float(freq))
    if key not in model:
        raise LogenError(f"no runs of {describe(key)} for the comparison")
    bank = model[key]
    devices = {"switched capacitors": 2 * PHASES * 2, "switched strength": 2 + 2 * 4}
    for name, point in (("switched capacitors", bank), ("switched strength", strength)):
        gain = float(np.max(np.abs(np.linalg.eigvals(point.transfer() - np.ones((PHASES, PHASES)) * point.column[0]
                                                     * 0))))
        lines.append(f"  {name:20} sigma {point.sigma_deg:.3f} deg ({point.samples} samples)  passes "
                     f"{correction_gain(point):.3f} of an input error  power {point.power_uw:7.1f} uW  "
                     f"{devices[name]} devices a stage  {'locked' if point.locked else 'NOT LOCKED'}")
    return "\n".join(lines)


def correction_gain(point):
    """Largest gain of the stage's transfer on a centred input error."""
    import numpy as np
    projector = np.eye(PHASES) - np.ones((PHASES, PHASES)) / PHASES
    return float(np.linalg.norm(projector @ point.transfer() @ projector, 2))


def report(model, section, document, source, drivers=None):
    from .lohrr import TARGET_DB
    drivers = load_drivers() if drivers is None else drivers
    bands = section.get("bands")
    lines = ["Band table (BAND1 BAND0 from f_LO; every boundary is run in both bands)", format_band_table(bands), ""]
    choices = [assess(model, design, drivers) for design in candidates(model, bands)]
    chosen = choose(choices)
    lines += ["Corrector model: every candidate at tt, ss_hot and ff_cold, 432 and 864 MHz, both duty-cycle ends,",
              f"with lock at every band boundary in both bands at ss_hot and ff_cold (limits: HRR3 and HRR5 mean - "
              f"3 sigma {TARGET_DB:g} dB,", f"residual {RESIDUAL_LIMIT_DEG} deg, {POWER_BUDGET_UW / 1000:g} mW for "
              f"the correctors and drivers at {BUDGET_CORNER} and 864 MHz)"]
    lines += [choice_line(choice) for choice in choices]
    lines.append("")
    if chosen.meets:
        verdict = "meets every limit"
    elif chosen.meets_hrr:
        verdict = "no design meets the power; the least power that meets the HRR measure and the residual"
    else:
        verdict = (f"no design meets the HRR measure; the nearest, the least power within {HRR_TIE_DB:g} dB of the "
                   "highest HRR measure among the designs that meet the residual")
    lines += [f"Choice ({verdict}):", choice_line(chosen)]
    if not chosen.refused:
        lines += point_lines(chosen)
    if not chosen.meets:
        lines += ["", "Trade-off between the HRR measure and power (no candidate beats these on both):"]
        lines += [choice_line(choice) for choice in tradeoff(choices)]
        import numpy as np
        quiet = {key: DriverPoint(np.zeros((PHASES, PHASES)), point.power_uw, point.samples)
                 for key, point in drivers.items()}
        lines += ["", "The same candidates with the drivers' own random error left out (the correctors alone):"]
        lines += [choice_line(assess(model, choice.design, quiet)) for choice in choices
                  if not choice.refused and choice.residual_deg <= RESIDUAL_LIMIT_DEG]
    committed = design_of(section)
    if committed != chosen.design:
        lines += ["", "The sizing file holds another design:", choice_line(assess(model, committed, drivers))]
    lines += ["", compare_report(model, section, document)]
    runs = cascade_runs(document, source)
    lines.append("")
    if runs:
        lines.append("Phase-correction table of the committed design, transistor-level runs of the schematic "
                     "(largest error of the eight lines in degrees; input is the divider's quadrature error)")
        lines.append("")
        lines.append(format_table(table_rows(model, committed, runs)))
    else:
        lines.append("No cascade runs in the run file: run 'gomsizer logen --cascade' for the table.")
    if document.get("startup_runs"):
        lines += ["", startup_report(document["startup_runs"])]
    return "\n".join(lines), chosen


# START-UP AND SAMPLE CAMPAIGNS

WEAKEST = ("ss_hot", 864e6)  # the last stage carries the drivers nearest the top of its locking range
SAMPLE_BUDGET_S = 12.0
WORST_DUTY = 0.48


def startup_all(corners, section, sizing, workdir, workers=2, timeout=3000):
    """Lock from power-up and from a latched ring at the weakest point."""
    from concurrent.futures import ProcessPoolExecutor
    corner, freq = corners[WEAKEST[0]], WEAKEST[1]
    base = {"section": section, "sizing": str(sizing), "duty": WORST_DUTY, "workdir": str(workdir),
            "timeout": timeout}
    jobs = [dict(base, corner=corner, freq_hz=freq),
            dict(base, corner=corner, freq_hz=freq, pattern=LATCHED_PATTERN)]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(run_startup, jobs))


def startup_report(records):
    lines = ["Start-up of log8 (lock: every line within 10 deg of its place, drift under 1 deg a period)"]
    for record in records:
        state = "locked" if record["locked"] else "NOT LOCKED"
        lines.append(f"  {record['corner']:8} {record['freq_hz'] / 1e6:5g} MHz  from {record['start']:13} "
                     f"{state}, within 10 deg after {record['periods_to_lock']} periods, worst line "
                     f"{max(abs(e) for e in record['errors_deg']):.3f} deg, drift {record['drift_deg']:.3f} deg")
    return "\n".join(lines)
