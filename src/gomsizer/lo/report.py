import numpy as np

from .. import measure
from .bands import band_for, format_band_table
from .choice import (BUDGET_CORNER, HRR_TIE_DB, POWER_BUDGET_UW, RESIDUAL_LIMIT_DEG, assess, candidates, choose,
                     design_name, design_of, tradeoff)
from .hrr import TARGET_DB
from .model import DriverPoint, describe, divider_error, fit_point, predict
from .runfiles import cascade_runs, check_record
from .runs import COMPARE_POINT
from .structure import PHASES, LogenError

SAMPLE_BUDGET_S = 12.0


# CORRECTOR MODEL AND CHOICE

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


def compare_report(model, section, document):
    """The two band mechanisms at the comparison point, in the band that the table gives there."""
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
        lines.append(f"  {name:20} sigma {point.sigma_deg:.3f} deg ({point.samples} samples)  passes "
                     f"{correction_gain(point):.3f} of an input error  power {point.power_uw:7.1f} uW  "
                     f"{devices[name]} devices a stage  {'locked' if point.locked else 'NOT LOCKED'}")
    return "\n".join(lines)


def correction_gain(point):
    """Largest gain of the stage's transfer on a centred input error."""
    projector = np.eye(PHASES) - np.ones((PHASES, PHASES)) / PHASES
    return float(np.linalg.norm(projector @ point.transfer() @ projector, 2))


def report(model, section, document, source, drivers):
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


def startup_report(records):
    lines = ["Start-up of log8 (lock: every line within 10 deg of its place, drift under 1 deg a period)"]
    for record in records:
        state = "locked" if record["locked"] else "NOT LOCKED"
        lines.append(f"  {record['corner']:8} {record['freq_hz'] / 1e6:5g} MHz  from {record['start']:13} "
                     f"{state}, within 10 deg after {record['periods_to_lock']} periods, worst line "
                     f"{max(abs(e) for e in record['errors_deg']):.3f} deg, drift {record['drift_deg']:.3f} deg")
    return "\n".join(lines)


# EXTRACTED CASCADE

def point_name(record):
    return f"{record['corner']:8} {record['freq_hz'] / 1e6:6g} MHz band {record['band']}"


def state_lines(records):
    lines = ["Start-up of the extracted cascade from a ramped supply (the stored states are taken at its end)"]
    for record in records:
        state = "locked" if record["locked"] else "NOT LOCKED"
        lines.append(f"  {point_name(record)}  {state}, drift {record['drift_deg']:.3f} deg, {record['cpu_s']:.0f} CPU s, "
                     f"{record['instances']} device instances")
    return lines


def sample_lines(records, budget_s=SAMPLE_BUDGET_S):
    lines = ["", f"One mismatch sample of the extracted cascade from its stored state, run period by period until no "
                 f"line moves by more than {measure.SETTLE_LIMIT_DEG:g} deg, then two measured periods"]
    for record in records:
        head = f"  {point_name(record)}  seed {record['seed']}: "
        if record["settled"]:
            lines.append(head + f"settled at period {record['periods']} of at most {record['count']}, "
                                f"{record['cpu_s']:.1f} CPU s, {record['instances']} device instances, worst line "
                                f"{record['phase_worst_deg']:.3f} deg, drift {record['drift_deg']:.4f} deg")
        else:
            lines.append(head + f"NOT SETTLED in {record['count']} periods, {record['cpu_s']:.1f} CPU s")
        lines.append("    largest change a period: " + " ".join(f"{move:.4f}" for move in record["moves_deg"]))
    average = sum(r["cpu_s"] for r in records) / len(records)
    lines.append(f"  average over both band edges: {average:.1f} CPU s against {budget_s:g} s")
    return lines


def decay_summary(record):
    """Each line's decay ratio, the periods needed to settle and the largest change in the last period."""
    errors = record["period_errors_deg"]
    ratios = measure.decay_ratios(errors)
    settling = measure.settling(errors, len(errors))
    return ratios, settling


def decay_lines(records, samples=()):
    lines = ["", "Settling of one mismatch sample over a fixed run from its stored state (period 1 holds the start "
                 "from the state)"]
    for record in records:
        ratios, settling = decay_summary(record)
        fitted = sorted(r for r in ratios if r is not None)
        lines.append(f"  {point_name(record)}  seed {record['seed']}, {record['periods']} periods, "
                     f"{record['cpu_s']:.0f} CPU s")
        lines.append("    largest change a period: " + " ".join(f"{move:.4f}" for move in settling.moves))
        lines.append("    decay ratio a period, line 0 to 7: "
                     + " ".join("  -  " if r is None else f"{r:.3f}" for r in ratios)
                     + (f"; median {float(np.median(fitted)):.3f}, largest {fitted[-1]:.3f}" if fitted else ""))
        if settling.settled:
            lines.append(f"    no line moves by more than {measure.SETTLE_LIMIT_DEG:g} deg from period "
                         f"{settling.period - 1} to {settling.period}")
        else:
            lines.append(f"    every period of the run moves a line by more than {measure.SETTLE_LIMIT_DEG:g} deg")
        for sample in samples:
            if (sample["corner"], sample["freq_hz"], sample["seed"]) == (record["corner"], record["freq_hz"],
                                                                         record["seed"]) and sample["settled"]:
                change = max(abs(measure.wrap(a - b)) for a, b in zip(sample["errors_deg"], record["errors_deg"]))
                lines.append(f"    settled sample against the last two periods of this run: largest line change "
                             f"{change:.4f} deg")
    return lines


def solver_lines(records):
    lines = ["", "Solvers on the extracted cascade over a fixed window from the stored state, one run at a time"]
    lines.append(f"  {'point':28} {'run':8} {'solver':16} {'CPU s':>7} {'points':>7} {'iterations':>10} "
                 f"{'change against sparse':>22}")
    for record in records:
        reference = [r for r in records if r["solver"] == "sparse" and (r["corner"], r["freq_hz"], r["seed"])
                     == (record["corner"], record["freq_hz"], record["seed"])]
        if not reference:
            raise LogenError(f"no sparse run at {point_name(record)}, seed {record['seed']}")
        change = max(abs(measure.wrap(a - b)) for a, b in zip(record["errors_deg"], reference[0]["errors_deg"]))
        kind = f"seed {record['seed']}" if record["seed"] else "plain"
        lines.append(f"  {point_name(record):28} {kind:8} {record['solver']:16} {record['cpu_s']:7.1f} "
                     f"{record['timepoints']:7.0f} {record['iterations']:10.0f} {change:18.4f} deg")
    return lines


def bands_report(document):
    lines = state_lines(document["state_runs"])
    if document.get("sample_runs"):
        lines += sample_lines(document["sample_runs"])
    if document.get("decay_runs"):
        lines += decay_lines(document["decay_runs"], document.get("sample_runs", []))
    if document.get("solver_runs"):
        lines += solver_lines(document["solver_runs"])
    return "\n".join(lines)
