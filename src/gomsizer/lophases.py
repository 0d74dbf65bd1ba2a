import argparse
import os
import sys
from pathlib import Path

from . import measure
from .measure import MeasureError, PHASES

DIVIDER = ("d0", "d90", "d180", "d270")


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: each vector comes as a (time, value) pair.

    names may be a function of the column count, for a file whose width sets its contents."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no waveform file; the run wrote nothing") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a row of numbers") from None
        rows.append(values)
        if callable(names):
            names = names(len(values))
        if len(values) != 2 * len(names):
            raise MeasureError(f"{path}, line {number}: {len(values)} columns, {2 * len(names)} expected")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    time = [row[0] for row in rows]
    return time, {name: [row[2 * i + 1] for row in rows] for i, name in enumerate(names)}


def quadrature_error(time, waves, freq, periods=2):
    """Phase of 90 after 0 and of 270 after 180, less 90 degrees, averaged."""
    stop = time[-1]
    start = stop - periods / freq
    lag = {name: measure.fundamental_phase(time, waves[name], freq, start, stop) for name in DIVIDER}
    first = measure.wrap(lag["d90"] - lag["d0"] - 90)
    second = measure.wrap(lag["d270"] - lag["d180"] - 90)
    return (first + second) / 2


def bench_names(columns):
    """Probe names of a corrector bench file: the divider, then eight lines per stage."""
    lines, rest = divmod(columns // 2 - len(DIVIDER), PHASES)
    if columns % 2 or rest or lines < 1:
        raise MeasureError(f"{columns} columns do not hold the divider and whole stages of {PHASES} lines")
    return list(DIVIDER) + [name for group in stage_names(lines - 1) for name in group]


def stage_names(stages):
    groups = [[f"s{n}_{k}" for k in range(PHASES)] for n in range(1, stages + 1)]
    return groups + [[f"lo{k}" for k in range(PHASES)]]


def figures(time, waves, freq, stages):
    result = {"quad_err_deg": quadrature_error(time, waves, freq)}
    groups = stage_names(stages)
    for n, group in enumerate(groups, 1):
        errors = measure.line_errors(time, [waves[name] for name in group], freq)
        result[f"stage{n}_err_deg"] = max(abs(e) for e in errors)
    last = errors  # the lines out of the drivers
    for k, error in enumerate(last):
        result[f"phase_err{k}_deg"] = error
    result["phase_worst_deg"] = max(abs(e) for e in last)
    result["drift_deg"] = measure.drift(time, [waves[name] for name in groups[-1]], freq)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gomsizer.lophases",
                                     description="phase figures of a corrector bench run")
    parser.add_argument("data", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("freq", type=float, help="LO frequency in Hz")
    options = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / options.data
    try:
        time, waves = read_wrdata(path, bench_names)
        stages = (len(waves) - len(DIVIDER)) // PHASES - 1
        values = figures(time, waves, options.freq, stages)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
