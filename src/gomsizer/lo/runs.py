import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import measure
from ..kit import open_kit
from ..spice import SpiceError, batch, printed, run, spiceinit_text
from .bands import BAND_HZ, band_for, bench_points, boundaries, tag
from .bench import (BENCH_CORNERS, DUTY, LOCK_DRIFT_DEG, LOCK_LIMIT_DEG, STEP_S, read_state, settled_deck,
                    settled_figures, state_path, window_figures)
from .cells import cascade_cells, stage_cells
from .choice import BOUNDARY_CORNERS
from .decks import cascade_deck, corner_header, fixed_control, options, stage_deck, strength_variant
from .model import DUTY_ENDS, FIT_SAMPLES
from .structure import PHASES, LogenError, instance_count, probe_names, stage_names

EXTRACTED_DIR = Path("build/signoff/hrm6p/netlists")
CASCADE_CELLS = ("div2", "pc8", "pc8last", "lodrv")
TIMEOUT_S = 3600


def run_all(function, jobs, workers, progress=None):
    records = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for record in pool.map(function, jobs):
            records.append(record)
            if progress:
                progress(len(records), len(jobs), record)
    return records


# STAGE RUNS

FIT_PATTERNS = {
    "mix1": (4.0, -3.0, 1.5, 5.0, -4.5, 0.5, 2.5, -6.0),
    "mix2": (-5.0, 2.0, 4.5, -1.5, 3.0, -4.0, -2.5, 3.5),
}
TIE_PATTERN = (0.0, -45.0) * 4  # stage 1: each divider phase on two inputs
UNIT_CANDIDATES_UM = (1.0, 2.0)  # S-type NMOS width of a stage at L/S 3
COMPARE_POINT = ("ff_cold", 432e6)  # the ring runs furthest from the injected frequency there
STRENGTH_HEADER_UM = (9.0, 4.5)  # base header and footer: band 3 free-runs at 480 MHz at tt like the bank's


def run_stage(job):
    """One characterisation run; job is a plain dict so that it pickles to a worker."""
    corner = job["corner"]
    cells = stage_cells(job["core"], job["dut"], job["stage"])
    if job.get("mechanism") == "strength":
        cells = strength_variant(cells, job["header_w_um"], job["footer_w_um"])
    deck = stage_deck(cells, job["dut"], corner, job["freq_hz"], job["errors"], job.get("seed"),
                      tie=job.get("pattern") == "tie", band=job.get("band", 0))
    try:
        result = run(deck, open_kit(), job["workdir"], name=f"{job['dut']}-{corner.name}", timeout=job["timeout"])
        power = -printed(result.log, "idut") * corner.vdd * 1e6
    except SpiceError as error:
        raise LogenError(str(error)) from None
    time, waves = measure.read_waves(result.folder / "tran.raw", [f"x{k}" for k in range(PHASES)]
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
        "power_uw": round(power, 2),
    })
    return record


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


# CASCADE ON THE SCHEMATIC

CASCADE_PERIODS = (12, 2)  # settled, measured
CASCADE_STEP_S = 5e-12
SUPPLY_RAMP_S = 1e-9
WORST_DUTY = 0.48


def schematic_cascade_deck(section, sizing, corner, freq, duty, band, data="cascade.txt"):
    """The divider, the cascade and the drivers on the schematic from a ramped supply."""
    period = 1 / freq
    settled, measured = CASCADE_PERIODS
    stop = (settled + measured) * period
    head = corner_header(f"corrector cascade at {freq / 1e6:g} MHz in band {band}, LO reference duty cycle "
                         f"{duty * 100:g} %, {corner.name}", corner) + [cascade_cells(section, sizing)]
    control = fixed_control(freq, stop, data, probe_names(section["stages"]), power_periods=measured)
    return cascade_deck(head, section, freq, band, duty, stop, CASCADE_STEP_S, control, ramp=SUPPLY_RAMP_S,
                        start=(settled - 0.5) * period)


def run_cascade(job):
    """The divider and cascade on the schematic at one corner, band edge and duty-cycle end."""
    section, corner, freq, duty = job["section"], job["corner"], job["freq_hz"], job["duty"]
    band = job.get("band")
    if band is None:
        band = band_for(freq, section.get("bands"))
    deck = schematic_cascade_deck(section, job["sizing"], corner, freq, duty, band)
    try:
        result = run(deck, open_kit(), job["workdir"], name=f"cascade-{corner.name}", timeout=job["timeout"])
        power = printed(result.log, "power_uw")
        time, waves = measure.read_wrdata(result.folder / "cascade.txt", probe_names(section["stages"]))
        figures = window_figures(time, waves, freq, section["stages"])
    except (SpiceError, ValueError) as error:
        raise LogenError(f"{corner.name}, {freq / 1e6:g} MHz: {error}") from None
    stages = [figures[f"stage{n}_err_deg"] for n in range(1, len(stage_names(section["stages"])) + 1)]
    return {"corner": corner.name, "freq_hz": freq, "band": band, "duty": duty,
            "quad_err_deg": round(figures["quad_err_deg"], 4),
            "stage_err_deg": [round(e, 4) for e in stages], "drift_deg": round(figures["drift_deg"], 4),
            "stages": section["stages"], "power_uw": round(power, 1)}


def cascade_all(corners, section, sizing, workdir, workers=2, timeout=1800):
    base = {"section": section, "sizing": str(sizing), "workdir": str(workdir), "timeout": timeout}
    jobs = [dict(base, corner=corner, freq_hz=freq, duty=duty, band=band_for(freq, section.get("bands")))
            for corner in corners for freq in BAND_HZ for duty in DUTY_ENDS]
    # the boundaries run at the worse end only, like the bands bench
    jobs += [dict(base, corner=corner, freq_hz=freq, duty=WORST_DUTY, band=band)
             for freq, lower, upper in boundaries(section.get("bands")) for band in (lower, upper)
             for corner in corners if corner.name in BOUNDARY_CORNERS]
    return run_all(run_cascade, jobs, workers)


# START-UP ON THE SCHEMATIC

WEAKEST = ("ss_hot", 864e6)  # the last stage carries the drivers nearest the top of its locking range
STARTUP_PERIODS = 30
STARTUP_STEP_S = 20e-12
STARTUP_RAMP_S = 2e-9
LATCHED_PATTERN = (1, 1, 1, 1, 0, 0, 0, 0)  # a DC state of the ring alone: every node agrees with its vote


def startup_deck(section, sizing, corner, freq, duty, pattern=None):
    """The cascade from power-up (supply ramped, no .ic), or from a latched ring pattern on every stage."""
    stop = STARTUP_PERIODS / freq
    ic_lines = []
    if pattern is not None:
        for n in range(1, section["stages"] + 1):
            ic_lines.append(".ic " + " ".join(f"v(s{n}_{k})={corner.vdd * level:g}"
                                              for k, level in enumerate(pattern)))
    title = f"cascade start-up at {freq / 1e6:g} MHz, {corner.name}, " + ("latched ring" if pattern else "power-up")
    head = corner_header(title, corner) + [cascade_cells(section, sizing)]
    return cascade_deck(head, section, freq, band_for(freq, section.get("bands")), duty, stop, STARTUP_STEP_S,
                        fixed_control(freq, stop), ic_lines, ramp=None if pattern else STARTUP_RAMP_S, interp=True,
                        save=[f"v(lo{k})" for k in range(PHASES)])


def periods_to_lock(time, waves, freq, periods):
    for count in range(2, periods - 1):
        stop = count / freq
        try:
            window = [measure.fundamental_phase(time, wave, freq, stop - 1 / freq, stop) for wave in waves]
        except measure.MeasureError:
            continue
        if max(abs(e) for e in measure.phase_errors(window)) < LOCK_LIMIT_DEG:
            return count
    return None


def run_startup(job):
    section, corner, freq, duty = job["section"], job["corner"], job["freq_hz"], job["duty"]
    deck = startup_deck(section, job["sizing"], corner, freq, duty, job.get("pattern"))
    try:
        result = run(deck, open_kit(), job["workdir"], name=f"startup-{corner.name}", timeout=job["timeout"])
        time, waves = measure.read_waves(result.folder / "tran.raw", [f"lo{k}" for k in range(PHASES)])
    except (SpiceError, ValueError) as error:
        raise LogenError(str(error)) from None
    errors = measure.line_errors(time, waves, freq)
    drift = measure.drift(time, waves, freq)
    # phase order: every line must sit within the lock limit of its own 45 k degrees
    is_locked = max(abs(e) for e in errors) < LOCK_LIMIT_DEG and drift < LOCK_DRIFT_DEG
    return {"corner": corner.name, "freq_hz": freq, "duty": duty,
            "start": "latched ring" if job.get("pattern") else "power-up",
            "locked": is_locked, "periods_to_lock": periods_to_lock(time, waves, freq, STARTUP_PERIODS),
            "errors_deg": [round(e, 3) for e in errors], "drift_deg": round(drift, 4)}


def startup_all(corners, section, sizing, workdir, workers=2, timeout=3000):
    """Lock from power-up and from a latched ring at the weakest point."""
    corner, freq = corners[WEAKEST[0]], WEAKEST[1]
    base = {"section": section, "sizing": str(sizing), "duty": WORST_DUTY, "workdir": str(workdir),
            "timeout": timeout}
    jobs = [dict(base, corner=corner, freq_hz=freq),
            dict(base, corner=corner, freq_hz=freq, pattern=LATCHED_PATTERN)]
    return run_all(run_startup, jobs, workers)


# EXTRACTED CASCADE

SAMPLE_POINTS = (("tt", 432e6), ("tt", 864e6))
SAMPLE_SEED = 1
SAMPLE_COUNT = 12
DECAY_PERIODS = 20
EXTRACTED_STARTUP_PERIODS = 20
SOLVER_PERIODS = 6  # a fixed window from the stored state, the same for every solver
SOLVERS = {"sparse": ".options method=gear", "klu": ".options method=gear klu",
           "klu_reltol_3e-3": ".options method=gear klu reltol=3e-3",
           "klu_reltol_1e-2": ".options method=gear klu reltol=1e-2"}
USAGE = {"timepoints": "Transient timepoints", "iterations": "Transient iterations",
         "analysis_s": "Total analysis time (seconds)"}


def extracted_cells(folder=EXTRACTED_DIR):
    texts = []
    for cell in CASCADE_CELLS:
        path = Path(folder) / f"{cell}.spice"
        try:
            texts.append(path.read_text())
        except FileNotFoundError:
            raise LogenError(f"no extracted netlist {path}; run signoff's pex first") from None
    return "\n".join(texts)


def spiceinit():
    return spiceinit_text(open_kit())


def run_folder(job, kind):
    folder = Path(job["workdir"]) / f"{kind}-{job['corner'].name}-{tag(job['freq_hz'], job['band'])}"
    if job.get("seed"):
        folder = folder.with_name(folder.name + f"-seed{job['seed']}")
    if job.get("solver"):
        folder = folder.with_name(folder.name + f"-{job['solver']}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(job["spiceinit"])
    return folder


def usage(log):
    """Time points, iterations and analysis time that ngspice's rusage printed."""
    values = {}
    for key, label in USAGE.items():
        found = re.findall(rf"^{re.escape(label)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
        if not found:
            raise LogenError(f"the run printed no '{label}'")
        values[key] = float(found[-1])
    return values


def top_state(raw_path, at_time):
    """Top-level nets of a run at the time point nearest at_time, as .ic lines."""
    at, state = measure.node_state(raw_path, at_time)
    return at, [f".ic v({node})={value:.6g}" for node, value in sorted(state.items()) if "." not in node
                and not node.startswith(("band", "x"))]


def run_state(job):
    """Start-up of the extracted cascade from a ramped supply, its lock, and the state at its end."""
    corner, freq, band = job["corner"], job["freq_hz"], job["band"]
    folder = run_folder(job, "state")
    stop = EXTRACTED_STARTUP_PERIODS / freq
    head = corner_header(f"start-up of the extracted cascade at {freq / 1e6:g} MHz, band {band}, {corner.name}",
                         corner) + [job["cells"]]
    # every solver point of a 20-period start-up with every node saved would not fit in memory
    text = cascade_deck(head, job["section"], freq, band, DUTY, stop, STARTUP_STEP_S, fixed_control(freq, stop),
                        ramp=STARTUP_RAMP_S, interp=True)
    deck = folder / "startup.sp"
    deck.write_text(text)
    _, cpu = batch(deck, job.get("timeout", TIMEOUT_S))
    time, waves = measure.read_waves(folder / "tran.raw", [f"lo{k}" for k in range(PHASES)])
    errors = measure.line_errors(time, waves, freq)
    drift = measure.drift(time, waves, freq)
    is_locked = max(abs(e) for e in errors) < LOCK_LIMIT_DEG and drift < LOCK_DRIFT_DEG
    at, state = top_state(folder / "tran.raw", round(time[-1] * freq * 2) / freq / 2)
    record = {"corner": corner.name, "freq_hz": freq, "band": band, "duty": DUTY, "locked": bool(is_locked),
              "errors_deg": [round(e, 3) for e in errors], "drift_deg": round(drift, 4), "cpu_s": round(cpu, 1),
              "instances": instance_count(text, "md"), "parasitics": instance_count(text, "rc")}
    if job.get("write", True):
        path = state_path(corner.name, freq, band)
        path.parent.mkdir(parents=True, exist_ok=True)
        # a start-up that did not lock still leaves its state, so that the benches measure the miss
        path.write_text(f"* state of the extracted cascade at {freq / 1e6:g} MHz, band {band}, {corner.name}, duty "
                        f"{DUTY:g}, taken at {at * 1e9:.4f} ns of a start-up"
                        + ("" if is_locked else " that did NOT lock") + "\n"
                        "* generated by gomsizer bands --states; do not edit\n" + "\n".join(state) + "\n")
    return record


def sample_head(job, title):
    corner = job["corner"]
    return corner_header(f"{title} at {job['freq_hz'] / 1e6:g} MHz, band {job['band']}, {corner.name}"
                         + (f", mismatch seed {job['seed']}" if job.get("seed") else ""),
                         corner, job.get("seed")) + [job["cells"]]


def run_sample(job):
    """One mismatch sample of the extracted cascade from its stored state, settled, timed on its own."""
    corner, freq, band = job["corner"], job["freq_hz"], job["band"]
    folder = run_folder(job, "sample")
    count = job.get("count", SAMPLE_COUNT)
    text = settled_deck(sample_head(job, "mismatch sample of the extracted cascade"), job["section"], freq, band,
                        read_state(corner.name, freq, band), "sample.txt", count)
    deck = folder / "sample.sp"
    deck.write_text(text)
    log, cpu = batch(deck, job.get("timeout", TIMEOUT_S))
    values = settled_figures(folder / "sample.txt", freq, job["section"]["stages"], count)
    record = {"corner": corner.name, "freq_hz": freq, "band": band, "seed": job["seed"], "step_s": STEP_S,
              "count": count, "settled": bool(values["settled"]), "periods": values["periods"],
              "moves_deg": [round(m, 4) for m in values["moves"]], "cpu_s": round(cpu, 1),
              "instances": instance_count(text, "md"), "parasitics": instance_count(text, "rc")}
    if values["settled"]:
        record.update({"errors_deg": [round(values[f"phase_err{k}_deg"], 4) for k in range(PHASES)],
                       "phase_worst_deg": round(values["phase_worst_deg"], 4),
                       "drift_deg": round(values["drift_deg"], 4)})
    return record


def run_decay(job):
    """One mismatch sample run for a fixed count of periods from its stored state, every period's errors."""
    corner, freq, band = job["corner"], job["freq_hz"], job["band"]
    folder = run_folder(job, "decay")
    periods = job.get("periods", DECAY_PERIODS)
    stop = periods / freq
    probes = probe_names(job["section"]["stages"])
    head = sample_head(job, f"{periods} periods of the extracted cascade")
    text = cascade_deck(head, job["section"], freq, band, DUTY, stop, STEP_S,
                        fixed_control(freq, stop, "decay.txt", probes), read_state(corner.name, freq, band),
                        save=[f"v({name})" for name in probes])
    deck = folder / "decay.sp"
    deck.write_text(text)
    _, cpu = batch(deck, job.get("timeout", TIMEOUT_S))
    time, waves = measure.read_wrdata(folder / "decay.txt", probes)
    errors = measure.period_errors(time, [waves[f"lo{k}"] for k in range(PHASES)], freq)
    return {"corner": corner.name, "freq_hz": freq, "band": band, "seed": job["seed"], "step_s": STEP_S,
            "periods": periods, "cpu_s": round(cpu, 1),
            "period_errors_deg": [[round(e, 4) for e in row] for row in errors],
            "errors_deg": [round(e, 4) for e in measure.line_errors(time, [waves[f"lo{k}"] for k in range(PHASES)],
                                                                    freq)]}


def solver_deck(job):
    """A fixed window from the stored state with one solver's options, for the comparison."""
    freq = job["freq_hz"]
    stop = SOLVER_PERIODS / freq
    probes = probe_names(job["section"]["stages"])
    title = "mismatch sample" if job.get("seed") else "corrector bench run"
    head = sample_head(job, f"{title} of the extracted cascade with the {job['solver']} solver")
    control = fixed_control(freq, stop, "solver.txt", probes)
    control = control[:-1] + ["rusage all", ".endc"]
    text = cascade_deck(head, job["section"], freq, job["band"], DUTY, stop, STEP_S, control,
                        read_state(job["corner"].name, freq, job["band"]),
                        save=[f"v({name})" for name in probes])
    return text.replace(options(), SOLVERS[job["solver"]])


def run_solver(job):
    folder = run_folder(job, "solver")
    deck = folder / "solver.sp"
    deck.write_text(solver_deck(job))
    log, cpu = batch(deck, job.get("timeout", TIMEOUT_S), solver_check=job["solver"] != "sparse")
    if job["solver"] != "sparse" and "Using KLU as Direct Linear Solver" not in log:
        raise LogenError(f"{deck}: the log does not say that KLU ran")
    freq = job["freq_hz"]
    time, waves = measure.read_wrdata(folder / "solver.txt", probe_names(job["section"]["stages"]))
    errors = measure.line_errors(time, [waves[f"lo{k}"] for k in range(PHASES)], freq)
    return {"corner": job["corner"].name, "freq_hz": freq, "band": job["band"], "seed": job.get("seed") or 0,
            "solver": job["solver"], "periods": SOLVER_PERIODS, "cpu_s": round(cpu, 1), **usage(log),
            "errors_deg": [round(e, 5) for e in errors]}


def extracted_jobs(corners, section, workdir, cells, points, seed=0, **extra):
    text = spiceinit()
    return [dict({"corner": corners[name], "freq_hz": freq, "band": band_for(freq, section.get("bands")),
                  "seed": seed, "section": section, "cells": cells, "spiceinit": text, "workdir": str(workdir)},
                 **extra) for name, freq in points]


def state_jobs(corners, section, workdir, cells):
    text = spiceinit()
    return [{"corner": corners[name], "freq_hz": freq, "band": band, "section": section, "cells": cells,
             "spiceinit": text, "workdir": str(workdir)}
            for kind, names in BENCH_CORNERS.items() for name in names
            for freq, band in bench_points(section.get("bands"), kind)]
