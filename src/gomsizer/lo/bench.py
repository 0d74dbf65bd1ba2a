import argparse
import cmath
import math
import os
import sys
from pathlib import Path

from .. import measure
from ..measure import MeasureError
from ..spice import SpiceError, batch, printed
from .bands import bench_points, tag
from .decks import cascade_deck, probes_saved, settled_control
from .structure import DIVIDER, PHASES, LogenError, load_logen, probe_names, stage_names

STATE_DIR = Path("sizing/lo_states")
BENCH_CORNERS = {"boundaries": ("ss_hot", "ff_cold"), "edges": ("tt", "ss_hot", "ff_cold")}
DUTY = 0.48  # the worse end of the plan; at 52 % the cascade runs gave the same errors with the input turned
STEP_S = 10e-12
SETTLE_COUNT = 12  # periods from the stored state before a run counts as unsettled
MEASURED_PERIODS = 2
LOCK_LIMIT_DEG = 10.0
LOCK_DRIFT_DEG = 1.0
TIMEOUT_S = 3600
FIGURES = ("locked", "phase_worst_deg", "drift_deg", "slip_deg", "quad_err_deg", "power_uw")


# STORED STATES

def state_path(corner_name, freq, band, duty=DUTY):
    return STATE_DIR / f"cascade_{corner_name}_{freq / 1e6:g}mhz_band{band}_duty{duty * 100:g}.ic"


def state_lines(text, source):
    lines = [line for line in text.splitlines() if line.startswith(".ic ")]
    if not lines:
        raise LogenError(f"{source} holds no .ic line")
    for line in lines:
        words = line.split()
        if len(words) != 2 or not words[1].startswith("v(") or "=" not in words[1]:
            raise LogenError(f"{source}: '{line}' is not one .ic v(node)=value")
        try:
            float(words[1].split("=", 1)[1])
        except ValueError:
            raise LogenError(f"{source}: '{line}' has no number") from None
    return lines


def read_state(corner_name, freq, band):
    path = state_path(corner_name, freq, band)
    try:
        return state_lines(path.read_text(), path)
    except FileNotFoundError:
        raise LogenError(f"no stored state {path}; make it with 'gomsizer bands --states'") from None


# DECK

def settled_deck(head, section, freq, band, ic_lines, data, count=SETTLE_COUNT, duty=DUTY):
    """From the stored state, period by period until settled, then two measured periods."""
    control = settled_control(freq, count, MEASURED_PERIODS, data, probe_names(section["stages"]),
                              measure.SETTLE_LIMIT_DEG)
    return cascade_deck(head, section, freq, band, duty, (count + MEASURED_PERIODS) / freq, STEP_S, control,
                        ic_lines, save=probes_saved(section))


def bench_deck(section, freq, band, ic_lines, header, netlist, data, count=SETTLE_COUNT, duty=DUTY):
    head = [f"corrector bench: cascade and line drivers at {freq / 1e6:g} MHz in band {band}, duty {duty * 100:g} %",
            f'.include "{header}"', f'.include "{netlist}"']
    return settled_deck(head, section, freq, band, ic_lines, data, count, duty)


# FIGURES

def quadrature_error(time, waves, freq, periods=2):
    """Phase of 90 after 0 and of 270 after 180, less 90 degrees, averaged."""
    stop = time[-1]
    start = stop - periods / freq
    lag = {name: measure.fundamental_phase(time, waves[name], freq, start, stop) for name in DIVIDER}
    first = measure.wrap(lag["d90"] - lag["d0"] - 90)
    second = measure.wrap(lag["d270"] - lag["d180"] - 90)
    return (first + second) / 2


def slip(time, waves, freq):
    """Change of the lines' mean phase against the divider's 0 degree output between the last two periods.

    The drift figure removes the mean of the eight lines, so a cascade that runs at its own frequency with
    its phases in order shows only here."""
    stop, period = time[-1], 1 / freq
    moves = []
    for start in (stop - 2 * period, stop - period):
        reference = measure.fundamental_phase(time, waves["d0"], freq, start, start + period)
        lags = [measure.fundamental_phase(time, waves[f"lo{k}"], freq, start, start + period) - 45 * k
                for k in range(PHASES)]
        mean = math.degrees(cmath.phase(sum(cmath.exp(1j * math.radians(lag)) for lag in lags)))
        moves.append(measure.wrap(mean - reference))
    return abs(measure.wrap(moves[1] - moves[0]))


def window_figures(time, waves, freq, stages):
    """The divider's quadrature error, each stage's largest error and the lines' errors and drift over the
    last two periods."""
    result = {"quad_err_deg": quadrature_error(time, waves, freq)}
    for n, group in enumerate(stage_names(stages), 1):
        errors = measure.line_errors(time, [waves[name] for name in group], freq)
        result[f"stage{n}_err_deg"] = max(abs(e) for e in errors)
    for k, error in enumerate(errors):
        result[f"phase_err{k}_deg"] = error
    result["phase_worst_deg"] = max(abs(e) for e in errors)
    result["drift_deg"] = measure.drift(time, [waves[f"lo{k}"] for k in range(PHASES)], freq)
    return result


def settled_figures(data_path, freq, stages, count=SETTLE_COUNT):
    """Figures of a settled run over its last two periods, with the period it settled at; only the settling
    where the run did not settle within its count."""
    time, waves = measure.read_wrdata(data_path, probe_names(stages))
    errors = measure.period_errors(time, [waves[f"lo{k}"] for k in range(PHASES)], freq)
    settling = measure.settling(errors, count)
    # the deck decides where to stop from its own sums, so a run it stopped at its count can still read as
    # settled here one period short of the measured ones; it counts as unsettled
    settled = settling.settled and len(errors) >= settling.period + MEASURED_PERIODS
    values = {"settled": 1 if settled else 0, "periods": settling.period if settled else count,
              "period_errors": errors, "moves": settling.moves}
    if not settled:
        return values
    values.update(window_figures(time, waves, freq, stages))
    values["slip_deg"] = slip(time, waves, freq)
    values["locked"] = 1 if (values["phase_worst_deg"] < LOCK_LIMIT_DEG and values["drift_deg"] < LOCK_DRIFT_DEG
                             and values["slip_deg"] < LOCK_DRIFT_DEG) else 0
    return values


def printed_lines(name, values):
    """The bench's lines of one point; a run that did not settle prints its settling alone, so that every
    row of the point fails for want of its figure."""
    lines = [f"{name}_settled = {values['settled']}", f"{name}_periods = {values['periods']}"]
    if values["settled"]:
        lines += [f"{name}_{key} = {values[key]}" if key == "locked" else f"{name}_{key} = {values[key]:.4f}"
                  for key in FIGURES]
    return lines


# UNDER SIGNOFF

def run_bench(section, corner_name, header, netlist, folder, kind="boundaries"):
    """Every point of the kind from its stored state; returns printed lines."""
    lines = []
    for freq, band in bench_points(section.get("bands"), kind):
        ic_lines = read_state(corner_name, freq, band)
        name = tag(freq, band)
        deck = Path(folder) / f"{name}.sp"
        deck.write_text(bench_deck(section, freq, band, ic_lines, header, netlist, f"{name}.txt"))
        log, _ = batch(deck, TIMEOUT_S)
        values = settled_figures(Path(folder) / f"{name}.txt", freq, section["stages"])
        if values["settled"]:
            values["power_uw"] = printed(log, "power_uw")
        lines += printed_lines(name, values)
    return lines


def main(argv=None):
    """The corrector and bands benches under signoff: one corner a call, from its environment."""
    parser = argparse.ArgumentParser(prog="python -m gomsizer.lo.bench",
                                     description="cascade and line drivers at the ends of the LO range or at "
                                                 "every band boundary in both bands")
    parser.add_argument("kind", choices=sorted(BENCH_CORNERS), help="band boundaries or the ends of the LO range")
    parser.add_argument("--sizing", default="sizing/hrm6p.json")
    options = parser.parse_args(argv)
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        header, netlist, folder = (Path(os.environ[key]) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                                                     "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"error: {missing} is not set; the bench runs under signoff", file=sys.stderr)
        return 2
    try:
        if corner not in BENCH_CORNERS[options.kind]:
            raise LogenError(f"the {options.kind} runs at {', '.join(BENCH_CORNERS[options.kind])}, not {corner}")
        for line in run_bench(load_logen(options.sizing), corner, header, netlist, folder, options.kind):
            print(line, flush=True)
    except (LogenError, MeasureError, SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
