import argparse
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

from . import logen, lophases, measure
from .measure import MeasureError
from .spice import ERROR_LINE

PHASES = logen.PHASES
STATE_DIR = Path("sizing/lo_states")
EXTRACTED_DIR = Path("build/signoff/hrm6p/netlists")
CASCADE_CELLS = ("div2", "pc8", "pc8last", "lodrv")
BENCH_CORNERS = {"boundaries": ("ss_hot", "ff_cold"), "edges": ("tt", "ss_hot", "ff_cold")}
SAMPLE_POINTS = (("tt", 432e6), ("tt", 864e6))
DUTY = 0.48  # the worse end of the plan; at 52 % the cascade runs gave the same errors with the input turned
STEP_S = 10e-12
PERIODS = (3, 2)  # settled, measured; the state holds the top-level nets only, and one period left 0.2 to 0.35 deg of drift
SAMPLE_PERIODS = (1, 2)  # the mc sample of the plan
STARTUP_PERIODS = 20
STARTUP_STEP_S = 20e-12
STARTUP_RAMP_S = 2e-9
LOCK_LIMIT_DEG = 10.0
LOCK_DRIFT_DEG = 1.0
RUNS = "sizing/bands_runs.json"
RUNS_GENERATOR = "gomsizer bands --states and --sample; do not edit"
TIMEOUT_S = 3600


class BandsError(RuntimeError):
    pass


# POINTS AND FILES

def bench_points(table, kind="boundaries"):
    """(f_LO, band) at every band boundary, in the band below and the band above, or at both ends of the
    LO range in the band that the table gives there."""
    if kind == "edges":
        return [(freq, logen.band_for(freq, table)) for freq in logen.BAND_HZ]
    if kind != "boundaries":
        raise BandsError(f"no bench points called {kind!r}")
    return [(freq, band) for freq, lower, upper in logen.boundaries(table) for band in (lower, upper)]


def tag(freq, band):
    return f"f{freq / 1e6:g}_b{band}".replace(".", "p")


def state_path(corner_name, freq, band, duty=DUTY):
    return STATE_DIR / f"cascade_{corner_name}_{freq / 1e6:g}mhz_band{band}_duty{duty * 100:g}.ic"


def state_lines(text, source):
    lines = [line for line in text.splitlines() if line.startswith(".ic ")]
    if not lines:
        raise BandsError(f"{source} holds no .ic line")
    for line in lines:
        words = line.split()
        if len(words) != 2 or not words[1].startswith("v(") or "=" not in words[1]:
            raise BandsError(f"{source}: '{line}' is not one .ic v(node)=value")
        try:
            float(words[1].split("=", 1)[1])
        except ValueError:
            raise BandsError(f"{source}: '{line}' has no number") from None
    return lines


def read_state(corner_name, freq, band):
    path = state_path(corner_name, freq, band)
    try:
        return state_lines(path.read_text(), path)
    except FileNotFoundError:
        raise BandsError(f"no stored state {path}; make it with 'gomsizer bands --states'") from None


# DECKS

def cascade_body(section, freq, band, duty, stop, start, step, data, ic_lines=(), ramp=None):
    """The divider, the corrector cascade and the line drivers into the line load, top-level nets only."""
    from .netlist import corrector_probes, large_stages
    stages = section["stages"]
    reference = 1 / freq / 2
    bits = logen.band_bits(band)
    supply = f"pwl(0 0 {ramp:g} {{vdd}})" if ramp else "{vdd}"
    lines = [f"VDD vdd 0 {supply}",
             f".param tref={reference:.6e} duty={duty:g} edge=100p",
             "VLOP lop 0 pulse(0 {vdd} 0 {edge} {edge} {duty * tref - edge} {tref})",
             "VLON lon 0 pulse(0 {vdd} {duty * tref} {edge} {edge} {(1 - duty) * tref - edge} {tref})",
             f"* band {band}: BAND1 BAND0 = {bits[1]} {bits[0]}",
             f"VBAND0 band0 0 {supply if bits[0] else 0}", f"VBAND1 band1 0 {supply if bits[1] else 0}",
             "xdiv lop lon d0 d90 d180 d270 vdd 0 div2"]
    for stage in logen.cascade(stages, prefix="s", outputs="lo", invert=logen.inverting(section),
                               large=large_stages(section, "sizing")):
        nets = stage["inputs"] + stage["outputs"] + [net.lower() for net in stage["band"]]
        lines.append(f"{stage['instance'].lower()} {' '.join(net.lower() for net in nets)} vdd 0 {stage['cell']}")
    lines += [f"CLINE{k} lo{k} 0 {logen.LINE_LOAD_F:g}" for k in range(PHASES)]
    lines += list(ic_lines)
    lines += [".options method=gear interp", f".tran {step:g} {stop:.6e} {start:.6e} {step:g}", ".control", "run"]
    if data:
        lines.append(f"wrdata {data} " + " ".join(f"v({name})" for name in corrector_probes(stages)))
        lines += [f"meas tran isupply avg i(vdd) from={stop - PERIODS[1] / freq:.6e} to={stop:.6e}",
                  "let power_uw = -isupply * mean(v(vdd)) * 1e6", 'echo "power_uw = $&power_uw"']
    else:
        lines += ["set filetype=binary", "write tran.raw"]
    return lines + [".endc", ".end", ""]


def bench_deck(section, freq, band, ic_lines, header, netlist, data, duty=DUTY):
    period = 1 / freq
    settled, measured = PERIODS
    stop = (settled + measured) * period
    lines = [f"bands bench: cascade and line drivers at {freq / 1e6:g} MHz in band {band}, duty {duty * 100:g} %",
             f'.include "{header}"', f'.include "{netlist}"']
    lines += cascade_body(section, freq, band, duty, stop, settled * period - 0.5 * period, STEP_S, data, ic_lines)
    return "\n".join(lines)


# RUNS

def ngspice(deck_path, folder, timeout=TIMEOUT_S):
    """One batch run; any error line, a non-zero exit or a time-out fails it."""
    log = folder / (deck_path.stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", "-o", log.name, deck_path.name], cwd=folder, timeout=timeout,
                              env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"},
                              capture_output=True, text=True)
    except subprocess.TimeoutExpired:
        raise BandsError(f"{deck_path}: ngspice ran past {timeout} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace") if log.exists() else ""
    errors = [line.strip() for line in (text + done.stdout + done.stderr).splitlines() if ERROR_LINE.match(line)]
    if not text:
        errors.append("no log")
    if done.returncode or errors:
        raise BandsError(f"{deck_path}: ngspice failed ({done.returncode}): " + "; ".join(errors[:2] or
                                                                                         [done.stderr.strip()[-200:]]))
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def read_power(log_path):
    try:
        text = Path(log_path).read_text(errors="replace")
    except FileNotFoundError:
        raise BandsError(f"{log_path}: no log") from None
    found = [line.split("=", 1)[1].strip() for line in text.splitlines() if line.startswith("power_uw =")]
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise BandsError(f"{log_path}: no power_uw line") from None


def figures(data_path, freq, stages):
    time, waves = lophases.read_wrdata(data_path, lophases.bench_names)
    found = (len(waves) - len(lophases.DIVIDER)) // PHASES - 1
    if found != stages:
        raise MeasureError(f"{data_path}: {found} stages, the sizing has {stages}")
    values = lophases.figures(time, waves, freq, stages)
    values["slip_deg"] = slip(time, waves, freq)
    values["locked"] = 1 if (values["phase_worst_deg"] < LOCK_LIMIT_DEG and values["drift_deg"] < LOCK_DRIFT_DEG
                             and values["slip_deg"] < LOCK_DRIFT_DEG) else 0
    return values


def slip(time, waves, freq):
    """Change of the lines' mean phase against the divider's 0 degree output between the last two periods.

    The drift figure removes the mean of the eight lines, so a cascade that runs at its own frequency with
    its phases in order shows only here."""
    import cmath
    import math
    stop, period = time[-1], 1 / freq
    moves = []
    for start in (stop - 2 * period, stop - period):
        reference = measure.fundamental_phase(time, waves["d0"], freq, start, start + period)
        lags = [measure.fundamental_phase(time, waves[f"lo{k}"], freq, start, start + period) - 45 * k
                for k in range(PHASES)]
        mean = math.degrees(cmath.phase(sum(cmath.exp(1j * math.radians(lag)) for lag in lags)))
        moves.append(measure.wrap(mean - reference))
    return abs(measure.wrap(moves[1] - moves[0]))


BENCH_FIGURES = ("locked", "phase_worst_deg", "drift_deg", "slip_deg", "quad_err_deg", "power_uw")


def run_bench(section, corner_name, header, netlist, folder, kind="boundaries"):
    """Every point of the kind from its stored state; returns printed lines."""
    printed = []
    for freq, band in bench_points(section.get("bands"), kind):
        ic_lines = read_state(corner_name, freq, band)
        name = tag(freq, band)
        deck = folder / f"{name}.sp"
        deck.write_text(bench_deck(section, freq, band, ic_lines, header, netlist, f"{name}.txt"))
        ngspice(deck, folder)
        values = figures(folder / f"{name}.txt", freq, section["stages"])
        values["power_uw"] = read_power(folder / f"{name}.log")
        printed += [f"{name}_{key} = {values[key]:.4f}" if key != "locked" else f"{name}_{key} = {values[key]}"
                    for key in BENCH_FIGURES]
    return printed


def main(argv=None):
    """The bands bench under signoff: one corner a call, from its environment."""
    parser = argparse.ArgumentParser(prog="python -m gomsizer.bands",
                                     description="cascade and line drivers at every band boundary in both bands")
    parser.add_argument("kind", choices=sorted(BENCH_CORNERS), help="band boundaries or the ends of the LO range")
    parser.add_argument("--sizing", default="sizing/hrm6p.json")
    options = parser.parse_args(argv)
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        header, netlist, folder = (Path(os.environ[key]) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                                                     "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"error: {missing} is not set; the bands bench runs under signoff", file=sys.stderr)
        return 2
    from .netlist import load_logen
    try:
        if corner not in BENCH_CORNERS[options.kind]:
            raise BandsError(f"the {options.kind} runs at {', '.join(BENCH_CORNERS[options.kind])}, not {corner}")
        for line in run_bench(load_logen(options.sizing), corner, header, netlist, folder, options.kind):
            print(line, flush=True)
    except (BandsError, MeasureError, logen.LogenError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


# STORED STATES AND THE TIMED SAMPLE ON THE EXTRACTED CELLS

def extracted_cells(folder=EXTRACTED_DIR):
    texts = []
    for cell in CASCADE_CELLS:
        path = Path(folder) / f"{cell}.spice"
        try:
            texts.append(path.read_text())
        except FileNotFoundError:
            raise BandsError(f"no extracted netlist {path}; run signoff's pex first") from None
    return "\n".join(texts)


def top_state(raw_path, at_time):
    """Top-level nets of a run at the time point nearest at_time, as .ic lines."""
    at, state = logen.node_state(raw_path, at_time)
    return at, [f".ic v({node})={value:.6g}" for node, value in sorted(state.items()) if "." not in node
                and not node.startswith(("band", "x"))]


def run_state(job):
    """Start-up of the extracted cascade from a ramped supply, its lock, and the state at its end."""
    corner, freq, band = job["corner"], job["freq_hz"], job["band"]
    folder = Path(job["workdir"]) / f"state-{corner.name}-{tag(freq, band)}"
    folder.mkdir(parents=True, exist_ok=True)
    section = job["section"]
    stop = STARTUP_PERIODS / freq
    lines = logen.corner_header(f"start-up of the extracted cascade at {freq / 1e6:g} MHz, band {band}, "
                                f"{corner.name}", corner)
    lines += [job["cells"]]
    body = cascade_body(section, freq, band, DUTY, stop, 0.0, STARTUP_STEP_S, None, ramp=STARTUP_RAMP_S)
    deck = folder / "startup.sp"
    deck.write_text("\n".join(lines + body))
    (folder / ".spiceinit").write_text(job["spiceinit"])
    cpu = ngspice(deck, folder, job.get("timeout", TIMEOUT_S))
    time, waves = logen.read_waves(folder / "tran.raw", [f"lo{k}" for k in range(PHASES)])
    errors = measure.line_errors(time, waves, freq)
    drift = measure.drift(time, waves, freq)
    is_locked = max(abs(e) for e in errors) < LOCK_LIMIT_DEG and drift < LOCK_DRIFT_DEG
    at, state = top_state(folder / "tran.raw", round(time[-1] * freq * 2) / freq / 2)
    record = {"corner": corner.name, "freq_hz": freq, "band": band, "duty": DUTY, "locked": bool(is_locked),
              "errors_deg": [round(e, 3) for e in errors], "drift_deg": round(drift, 4), "cpu_s": round(cpu, 1),
              "instances": logen.instance_count("\n".join(lines + body), "md"),
              "parasitics": logen.instance_count("\n".join(lines + body), "rc")}
    if job.get("write", True):
        path = state_path(corner.name, freq, band)
        path.parent.mkdir(parents=True, exist_ok=True)
        # a start-up that did not lock still leaves its state, so that the benches measure the miss
        path.write_text(f"* state of the extracted cascade at {freq / 1e6:g} MHz, band {band}, {corner.name}, duty "
                        f"{DUTY:g}, taken at {at * 1e9:.4f} ns of a start-up"
                        + ("" if is_locked else " that did NOT lock") + "\n"
                        "* generated by gomsizer bands --states; do not edit\n" + "\n".join(state) + "\n")
    return record


def run_sample(job):
    """One mismatch sample of the extracted cascade from its stored state, timed on its own."""
    corner, freq, band = job["corner"], job["freq_hz"], job["band"]
    folder = Path(job["workdir"]) / f"sample-{corner.name}-{tag(freq, band)}"
    folder.mkdir(parents=True, exist_ok=True)
    period = 1 / freq
    settled, measured = SAMPLE_PERIODS
    lines = logen.corner_header(f"mismatch sample {job['seed']} of the extracted cascade at {freq / 1e6:g} MHz, "
                                f"band {band}, {corner.name}", corner, job["seed"])
    lines += [job["cells"]]
    lines += cascade_body(job["section"], freq, band, DUTY, (settled + measured) * period, (settled - 0.5) * period,
                          STEP_S, "sample.txt", read_state(corner.name, freq, band))
    deck = folder / "sample.sp"
    deck.write_text("\n".join(lines))
    (folder / ".spiceinit").write_text(job["spiceinit"])
    cpu = ngspice(deck, folder, job.get("timeout", TIMEOUT_S))
    values = figures(folder / "sample.txt", freq, job["section"]["stages"])
    return {"corner": corner.name, "freq_hz": freq, "band": band, "seed": job["seed"], "step_s": STEP_S,
            "cpu_s": round(cpu, 1), "instances": logen.instance_count("\n".join(lines), "md"),
            "parasitics": logen.instance_count("\n".join(lines), "rc"),
            "phase_worst_deg": round(values["phase_worst_deg"], 4), "drift_deg": round(values["drift_deg"], 4)}


def spiceinit():
    from .kit import open_kit
    from .spice import spiceinit_text
    return spiceinit_text(open_kit())


def state_jobs(corners, section, workdir, cells, points=None):
    points = points or [(corners[name], freq, band) for kind, names in BENCH_CORNERS.items() for name in names
                        for freq, band in bench_points(section.get("bands"), kind)]
    text = spiceinit()
    return [{"corner": corner, "freq_hz": freq, "band": band, "section": section, "cells": cells,
             "spiceinit": text, "workdir": str(workdir)} for corner, freq, band in points]


def save_runs(path, state_runs=None, sample_runs=None):
    path = Path(path)
    document = {"generator": RUNS_GENERATOR, "state_runs": [], "sample_runs": []}
    if path.exists():
        stored = json.loads(path.read_text())
        document.update({key: stored[key] for key in ("state_runs", "sample_runs") if key in stored})
    if state_runs is not None:
        document["state_runs"] = state_runs
    if sample_runs is not None:
        document["sample_runs"] = sample_runs
    path.write_text(json.dumps(document, indent=1) + "\n")


def load_runs(path=RUNS):
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except FileNotFoundError:
        raise BandsError(f"run file {path} not found; make it with 'gomsizer bands --states'") from None
    except json.JSONDecodeError as error:
        raise BandsError(f"run file {path} is not valid JSON: {error}") from None
    if not isinstance(document, dict):
        raise BandsError(f"run file {path} is not an object")
    for key, fields in (("state_runs", ("corner", "freq_hz", "band", "locked", "drift_deg", "cpu_s", "instances")),
                        ("sample_runs", ("corner", "freq_hz", "band", "seed", "cpu_s", "instances", "drift_deg"))):
        records = document.get(key)
        if not isinstance(records, list):
            raise BandsError(f"run file {path} has no {key} list")
        for index, record in enumerate(records):
            if not isinstance(record, dict) or any(field not in record for field in fields):
                raise BandsError(f"run file {path}: {key} {index} lacks one of {', '.join(fields)}")
    return document


def report(document, budget_s=logen.SAMPLE_BUDGET_S):
    lines = ["Start-up of the extracted cascade from a ramped supply (the stored states are taken at its end)"]
    for record in document["state_runs"]:
        state = "locked" if record["locked"] else "NOT LOCKED"
        lines.append(f"  {record['corner']:8} {record['freq_hz'] / 1e6:6g} MHz band {record['band']}  {state}, "
                     f"drift {record['drift_deg']:.3f} deg, {record['cpu_s']:.0f} CPU s, "
                     f"{record['instances']} device instances")
    samples = document["sample_runs"]
    if samples:
        average = sum(r["cpu_s"] for r in samples) / len(samples)
        lines += ["", f"One mismatch sample of the extracted cascade from its stored state "
                      f"({SAMPLE_PERIODS[0]} period settled, {SAMPLE_PERIODS[1]} measured, {STEP_S * 1e12:g} ps)"]
        for record in samples:
            lines.append(f"  {record['corner']:8} {record['freq_hz'] / 1e6:6g} MHz band {record['band']}  seed "
                         f"{record['seed']}: {record['cpu_s']:.1f} CPU s, {record['instances']} device instances, "
                         f"drift {record['drift_deg']:.3f} deg")
        lines.append(f"  average over both band edges: {average:.1f} CPU s against {budget_s:g} s")
    return "\n".join(lines)


def run_all(function, jobs, workers):
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, jobs))


if __name__ == "__main__":
    sys.exit(main())
