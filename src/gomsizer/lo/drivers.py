import json
import math
import re
import resource
from pathlib import Path

import numpy as np

from .. import measure
from ..kit import open_kit
from ..netlist import um
from ..spice import SpiceError, printed, run
from .bands import band_for
from .cells import bare, render_lodrv, render_pc8
from .decks import band_lines, corner_header, options, pulse_sources
from ..sizing import read_json
from .hrr import hrr_from_samples, line_statistics
from .runs import run_all
from .structure import LINE_LOAD_F, PHASES, LogenError, instance_count, inverting, lodrv_sizes, nets

DEFAULT_RUNS = "sizing/lodrv_runs.json"
RUNS_GENERATOR = "gomsizer lodrv --study; do not edit"

# STUDY OF THE LAST TWO STAGES AND THE LINE DRIVERS

STUDY_SAMPLES = 20
STUDY_STEP_S = 10e-12
STUDY_PERIODS = (6, 2)  # settled, measured
STUDY_DUTY = 0.48
STUDY_CORNERS = ("tt", "ss_hot", "ff_cold")
STUDY_FREQS_HZ = (432e6, 864e6)
FIRST_STAGE_PATTERN = (1, 0, -1, 0, 1, 0, -1, 0)  # the divider's duty-cycle pattern: even pairs apart


def fixed(cell_text):
    """A copy of a cell whose devices draw no mismatch, for the stage that only shapes the input."""
    lines = []
    for line in cell_text.splitlines():
        if line.startswith("X") and (" sg13_lv_" in line or " cap_cmim " in line):
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines)


def study_cells(section):
    shaping = render_pc8(section["pc8"], "pc8fixed")
    text = (fixed(shaping) + render_pc8(section["pc8"], "pc8") + render_pc8(section["pc8last"], "pc8last")
            + render_lodrv(section))
    return bare(text)


def first_stage_error(document, corner, freq, duty=STUDY_DUTY):
    """Largest line error after stage 1 in the committed cascade runs at this point."""
    for record in document.get("cascade_runs", []):
        if (record["corner"], record["freq_hz"], record["duty"]) == (corner, freq, duty):
            return record["stage_err_deg"][1]
    raise LogenError(f"no cascade run at {corner}, {freq / 1e6:g} MHz, duty {duty:g} for the study's input")


def study_deck(section, corner, freq, seed, errors, line_load=LINE_LOAD_F,
               periods=STUDY_PERIODS, step=STUDY_STEP_S):
    """Stage 2 without mismatch, then stage 3, the last stage and the drivers with it, each on its own supply."""
    period = 1 / freq
    stop = sum(periods) * period
    lines = corner_header(f"last two stages and lodrv, {freq / 1e6:g} MHz, {corner.name}, seed {seed}",
                                corner, seed)
    lines += ["VDD vdd 0 {vdd}", "VLAST vlast 0 {vdd}", "VDRV vdrv 0 {vdd}"]
    lines += band_lines(band_for(freq, section.get("bands")))
    lines += [study_cells(section)]
    lines += pulse_sources(freq, errors)
    shift = PHASES // 2 if inverting(section) else 0
    before = "pc8last" if section.get("large_stages", 1) > 1 else "pc8"
    lines += [f"XSH {nets('in')} {nets('a')} band0 band1 vdd 0 pc8fixed",
              f"XPRE {nets('a')} {nets('b')} band0 band1 vdd 0 {before}",
              f"XLAST {nets('b')} {nets('y')} band0 band1 vlast 0 pc8last",
              "XDRV " + " ".join(f"y{(k + shift) % PHASES}" for k in range(PHASES)) + f" {nets('lo')} vdrv 0 lodrv"]
    lines += [f"CLINE{k} lo{k} 0 {line_load:g}" for k in range(PHASES)]
    lines += [".save " + " ".join(f"v(b{k}) v(y{k}) v(lo{k})" for k in range(PHASES)) + " i(vlast) i(vdrv)",
              options(interp=True),
              f".tran {step:g} {stop:.6e} {stop - (periods[1] + 0.5) * period:.6e} {step:g}",
              ".control", "set filetype=binary", "run",
              f"meas tran ilast avg i(vlast) from={stop - periods[1] * period:.6e} to={stop:.6e}",
              f"meas tran idrv avg i(vdrv) from={stop - periods[1] * period:.6e} to={stop:.6e}",
              "write tran.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def edge_time(time, wave, low, high):
    """Mean 20 to 80 % time of the rising and falling edges inside the record."""
    time, wave = np.asarray(time), np.asarray(wave)
    times = []
    for sign in (1, -1):
        v = sign * wave
        start, end = (low, high) if sign > 0 else (-high, -low)
        above_start, above_end = v > start, v > end
        for i in np.flatnonzero(~above_start[:-1] & above_start[1:]):
            later = np.flatnonzero(~above_end[i:-1] & above_end[i + 1:])
            if not later.size:
                continue
            j = i + later[0]
            t0 = time[i] + (start - v[i]) / (v[i + 1] - v[i]) * (time[i + 1] - time[i])
            t1 = time[j] + (end - v[j]) / (v[j + 1] - v[j]) * (time[j + 1] - time[j])
            times.append(t1 - t0)
    if not times:
        raise LogenError("no whole edge in the record")
    return float(np.mean(times))


def run_study(job):
    section, corner, freq = job["section"], job["corner"], job["freq_hz"]
    deck = study_deck(section, corner, freq, job["seed"], job["errors"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = run(deck, open_kit(), job["workdir"], name=f"study-{corner.name}", timeout=job["timeout"])
        last_uw = -printed(result.log, "ilast") * corner.vdd * 1e6
        lodrv_uw = -printed(result.log, "idrv") * corner.vdd * 1e6
    except SpiceError as error:
        raise LogenError(str(error)) from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    names = [f"{stem}{k}" for stem in ("b", "y", "lo") for k in range(PHASES)]
    time, waves = measure.read_waves(result.folder / "tran.raw", names)
    before_last, last, lines = waves[:PHASES], waves[PHASES:2 * PHASES], waves[2 * PHASES:]
    window = time >= time[-1] - 2 / freq
    return {
        "corner": corner.name, "freq_hz": freq, "duty": job["duty"], "seed": job["seed"],
        "input_deg": [round(e, 4) for e in job["errors"]],
        "errors_deg": [round(e, 4) for e in measure.line_errors(time, lines, freq)],
        "before_last_deg": [round(e, 4) for e in measure.line_errors(time, before_last, freq)],
        "last_deg": [round(e, 4) for e in measure.line_errors(time, last, freq)],
        "drift_deg": round(measure.drift(time, lines, freq), 4),
        "node_edge_ps": round(max(edge_time(time[window], wave[window], 0.2 * corner.vdd, 0.8 * corner.vdd)
                                  for wave in last) * 1e12, 2),
        "line_edge_ps": round(max(edge_time(time[window], wave[window], 0.2 * corner.vdd, 0.8 * corner.vdd)
                                  for wave in lines) * 1e12, 2),
        "last_uw": round(last_uw, 1),
        "lodrv_uw": round(lodrv_uw, 1),
        "cpu_s": round((after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), 1),
        "instances": instance_count(deck),
    }


def study_jobs(corners, section, document, workdir, samples=STUDY_SAMPLES, timeout=3000, points=None):
    jobs = []
    for name, freq in points or [(name, freq) for name in STUDY_CORNERS for freq in STUDY_FREQS_HZ]:
        magnitude = first_stage_error(document, name, freq)
        errors = [magnitude * sign for sign in FIRST_STAGE_PATTERN]
        for seed in range(samples + 1):
            jobs.append({"section": section, "corner": corners[name], "freq_hz": freq, "duty": STUDY_DUTY,
                         "seed": seed, "errors": errors, "workdir": str(workdir), "timeout": timeout})
    return jobs


def parse_points(text):
    """Study points from 'corner:MHz,corner:MHz'; None for every corner and band edge."""
    if text is None:
        return None
    points = []
    for field in text.split(","):
        name, _, mhz = field.strip().partition(":")
        try:
            freq = float(mhz) * 1e6
        except ValueError:
            raise LogenError(f"study point '{field}' is not corner:MHz") from None
        if name not in STUDY_CORNERS or freq not in STUDY_FREQS_HZ:
            raise LogenError(f"study point '{field}' is not one of {', '.join(STUDY_CORNERS)} at 432 or 864 MHz")
        points.append((name, freq))
    return points


def study_all(corners, section, document, workdir, workers=2, samples=STUDY_SAMPLES, progress=None, points=None):
    jobs = study_jobs(corners, section, document, workdir, samples, points=points)
    return run_all(run_study, jobs, workers, progress)


def save_runs(path, records, sizes):
    document = {"generator": RUNS_GENERATOR, "lodrv": sizes, "line_load_f": LINE_LOAD_F,
                "study_runs": records}
    Path(path).write_text(json.dumps(document, indent=1) + "\n")


def load_runs(path):
    document = read_json(path, LogenError, "driver run file", "; there are no study runs, run 'gomsizer lodrv --study'")
    records = document.get("study_runs") if isinstance(document, dict) else None
    if not isinstance(records, list) or not records:
        raise LogenError(f"{path}: no study_runs list")
    required = {"corner": str, "freq_hz": (int, float), "seed": int, "errors_deg": list, "before_last_deg": list,
                "last_deg": list, "drift_deg": (int, float), "last_uw": (int, float), "lodrv_uw": (int, float)}
    for index, record in enumerate(records):
        for key, kind in required.items():
            if not isinstance(record, dict) or isinstance(record.get(key), bool) or not isinstance(record.get(key), kind):
                raise LogenError(f"{path}: study run {index} has no usable {key}")
        for key in ("errors_deg", "before_last_deg", "last_deg"):
            values = record[key]
            if len(values) != PHASES or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                                                and math.isfinite(v) for v in values):
                raise LogenError(f"{path}: study run {index} has no {PHASES} finite values in {key}")
    return document


# REPORT

def point_records(records, corner, freq):
    return [r for r in records if r["corner"] == corner and r["freq_hz"] == freq]


def correction(before, after):
    """Least-squares circulant transfer of the last stage and drivers from the errors the stage before
    leaves (samples minus their mean) to the line errors; returns the transfer and the part of the
    line errors it explains."""
    x = before - before.mean(axis=0)
    y = after - after.mean(axis=0)
    shifts = np.stack([np.roll(x, s, axis=1) for s in range(PHASES)], axis=2)  # (S, lines, shift)
    column, *_ = np.linalg.lstsq(shifts.reshape(-1, PHASES), y.reshape(-1), rcond=None)
    passed = shifts @ column
    return column, passed


def point_figures(records, corner, freq, sigma_a=0.01, draws=40000):
    plain = [r for r in records if r["seed"] == 0]
    samples = [r for r in records if r["seed"] != 0]
    if len(plain) != 1:
        raise LogenError(f"{corner}, {freq / 1e6:g} MHz: {len(plain)} runs without mismatch, one expected")
    errors = np.array([r["errors_deg"] for r in samples])
    before = np.array([r["before_last_deg"] for r in samples])
    residual = np.array(plain[0]["errors_deg"])
    statistics = line_statistics(errors, f"{corner}, {freq / 1e6:g} MHz")
    result = hrr_from_samples(errors, residual_deg=list(residual), sigma_a=sigma_a, draws=draws)
    quads = (errors + np.roll(errors, -PHASES // 2, axis=1))[:, :PHASES // 2] / 2
    column, passed = correction(before, errors)
    line_sigma = errors.std(axis=0, ddof=1)
    before_sigma = before.std(axis=0, ddof=1)
    passed_sigma = passed.std(axis=0, ddof=1)
    gain = float(np.sqrt(np.mean(before_sigma ** 2) / max(np.mean(passed_sigma ** 2), 1e-30)))
    pair = np.mean([statistics.circulant[k, (k + PHASES // 2) % PHASES] for k in range(PHASES)]) \
        / statistics.circulant[0, 0]
    return {
        "corner": corner, "freq_hz": freq, "samples": len(samples),
        "line_sigma_deg": float(np.sqrt(np.mean(line_sigma ** 2))), "line_sigma_max_deg": float(line_sigma.max()),
        "quad_sigma_deg": float(np.sqrt(np.mean(quads.std(axis=0, ddof=1) ** 2))),
        "pair_correlation": float(pair),
        "residual_deg": float(np.max(np.abs(residual))),
        "before_sigma_deg": float(np.sqrt(np.mean(before_sigma ** 2))),
        "passed_sigma_deg": float(np.sqrt(np.mean(passed_sigma ** 2))),
        "correction": gain,
        "drift_max_deg": max(r["drift_deg"] for r in records),
        "node_edge_ps": plain[0].get("node_edge_ps"), "line_edge_ps": plain[0].get("line_edge_ps"),
        "last_uw": plain[0]["last_uw"], "lodrv_uw": plain[0]["lodrv_uw"],
        "hrr": {n: result.harmonics[n] for n in (3, 5)}, "covariance": statistics.circulant,
    }


def least_point(figures):
    """The point whose worse harmonic has the least mean - 3 sigma."""
    if not figures:
        raise LogenError("no study point to judge")
    return min(figures, key=lambda f: min(f["hrr"][3].floor, f["hrr"][5].floor))


def study_report(document, sigma_a=0.01, draws=40000):
    records = document["study_runs"]
    points = sorted({(r["corner"], r["freq_hz"]) for r in records},
                    key=lambda p: (STUDY_CORNERS.index(p[0]) if p[0] in STUDY_CORNERS else 9, p[1]))
    sizes = document.get("lodrv", {}).get("inverters", [])
    lines = ["Last two corrector stages and lodrv with mismatch, stage 2 without it, LO reference at 48 % "
             f"({document.get('line_load_f', 0) * 1e15:.1f} fF a line; lodrv "
             + ", then ".join(f"{d['fingers']} x {d['w_um']:g} um" for d in sizes) + " NMOS a line)",
             "",
             "  point              samples  sigma line  quad   k,k+4   residual  before last  passed  correction"
             "  HRR3 m-3s  HRR5 m-3s  HRR3 2.5%  HRR5 2.5%  node edge  line edge"]
    figures = []
    for corner, freq in points:
        f = point_figures(point_records(records, corner, freq), corner, freq, sigma_a, draws)
        figures.append(f)
        lines.append(
            f"  {corner:8} {freq / 1e6:4g} MHz  {f['samples']:7d}  {f['line_sigma_deg']:10.3f}  "
            f"{f['quad_sigma_deg']:5.3f}  {f['pair_correlation']:+6.2f}  {f['residual_deg']:8.3f}  "
            f"{f['before_sigma_deg']:11.3f}  {f['passed_sigma_deg']:6.3f}  {f['correction']:10.2f}  "
            f"{f['hrr'][3].floor:9.2f}  {f['hrr'][5].floor:9.2f}  {f['hrr'][3].set_point:9.2f}  "
            f"{f['hrr'][5].set_point:9.2f}  {f['node_edge_ps']:9.1f}  {f['line_edge_ps']:9.1f}")
    lines += ["", "  sigma in degrees, rms over the lines; quad is the mean of lines k and k + 4; k,k+4 is their "
              "correlation; residual is the largest line error without mismatch; 'before last' is the sigma that "
              "the stage before the last leaves at its output, 'passed' the part of it that reaches the lines, and "
              "correction their ratio; HRR from gomsizer lohrr with the sampled covariance, the residual of the "
              f"run without mismatch and {sigma_a * 100:g} % path gain sigma; edges 20 to 80 % in ps", ""]
    lines.append("  line-error covariance, circulant, lags 0 to 4 (deg^2):")
    for f in figures:
        lines.append(f"    {f['corner']:8} {f['freq_hz'] / 1e6:4g} MHz  "
                     + "  ".join(f"{value:+.4f}" for value in f["covariance"][0, :PHASES // 2 + 1]))
    lines.append("")
    lines.append("  supply without mismatch (mW):  " + "   ".join(
        f"{f['corner']} {f['freq_hz'] / 1e6:g} MHz last stage {f['last_uw'] / 1000:.2f}, lodrv {f['lodrv_uw'] / 1000:.2f}"
        for f in figures if f["freq_hz"] == max(STUDY_FREQS_HZ)))
    worst = least_point(figures)
    lines.append(f"  least HRR mean - 3 sigma: {min(worst['hrr'][3].floor, worst['hrr'][5].floor):.2f} dB at "
                 f"{worst['corner']}, {worst['freq_hz'] / 1e6:g} MHz, against 39 dB")
    return "\n".join(lines), figures


# FIRST INVERTER: THRESHOLD MISMATCH THROUGH THE INPUT SLEW

MISMATCH_LIBRARY = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"


def threshold_coefficients(kit_root):
    """Pelgrom coefficients of delvto in V um for the NMOS and the PMOS, read from the kit."""
    path = Path(kit_root) / MISMATCH_LIBRARY
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LogenError(f"{path}: the kit's mismatch library is missing") from None
    values = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
        if match is None:
            raise LogenError(f"{path}: no delvto coefficient for the {kind.upper()}")
        values[kind] = float(match.group(1))
    return values


def threshold_sigma(coefficients, n_width_um, p_width_um, length_um, fingers):
    """Sigma of an inverter's switching threshold in V: each device's delvto averaged over its fingers,
    and the threshold taken halfway between the NMOS and the PMOS, as for a balanced inverter."""
    if min(n_width_um, p_width_um, length_um) <= 0 or fingers < 1:
        raise LogenError("an inverter needs positive sizes and at least one finger")
    n = coefficients["nmos"] / math.sqrt(n_width_um * length_um) / math.sqrt(fingers)
    p = coefficients["pmos"] / math.sqrt(p_width_um * length_um) / math.sqrt(fingers)
    return 0.5 * math.hypot(n, p)


def edge_sigma(threshold_sigma_v, slew_v_per_s):
    """sigma_t = sigma_Vth / slew"""
    if not slew_v_per_s > 0:
        raise LogenError(f"the input slew must be positive, got {slew_v_per_s!r}")
    return threshold_sigma_v / slew_v_per_s


def first_inverter_deck(section, corner, seed, copies, ramp_s, load_f=20e-15):
    """copies of the first inverter, each with its own fingers and mismatch, read by one ramp."""
    length_nm, sizes = lodrv_sizes(section)
    fingers, n_width, p_width = sizes[0]
    lines = corner_header(f"first inverter of lodrv, {copies} copies, {corner.name}", corner, seed)
    lines += ["VDD vdd 0 {vdd}", f"VIN in 0 pwl(0 0 100p 0 {100e-12 + ramp_s:.6e} {{vdd}})"]
    for copy in range(copies):
        for finger in range(fingers):
            lines.append(f"XN{copy}_{finger} out{copy} in 0 0 sg13_lv_nmos w={um(n_width)} l={um(length_nm)} ng=1")
            lines.append(f"XP{copy}_{finger} out{copy} in vdd vdd sg13_lv_pmos w={um(p_width)} l={um(length_nm)} "
                         "ng=1")
        lines.append(f"CL{copy} out{copy} 0 {load_f:g}")
    lines += [options(), f".tran 0.5p {200e-12 + 2 * ramp_s:.6e}", ".control", "run",
              "let middle = 0.5 * mean(v(vdd))"]
    for copy in range(copies):
        lines.append(f"meas tran delay{copy} trig v(in) val=$&middle rise=1 targ v(out{copy}) val=$&middle fall=1")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
