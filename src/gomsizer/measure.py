import cmath
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PHASES = 8
STEP_DEG = 360 / PHASES


class MeasureError(ValueError):
    pass


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def fundamental_phase(time, wave, freq, start, stop, points=4096):
    """Lag in degrees of the fundamental at freq over [start, stop), on a uniform resampling."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise MeasureError("a waveform needs matching time and value vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("a waveform holds a value that is not a number")
    if not (freq > 0 and stop > start):
        raise MeasureError(f"no window to measure: freq {freq}, window {start} to {stop}")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"the waveform covers {time[0]:.4g} to {time[-1]:.4g} s, not the window "
                           f"{start:.4g} to {stop:.4g} s")
    grid = np.linspace(start, stop, points, endpoint=False)
    total = np.sum(np.interp(grid, time, wave) * np.exp(-2j * np.pi * freq * grid))
    if abs(total) < 1e-12 * points:
        raise MeasureError("the waveform has no fundamental in the window")
    return -math.degrees(cmath.phase(total))


def phase_errors(lags):
    """Lag of each line minus 45 k degrees, less the circular mean of the eight."""
    if len(lags) != PHASES:
        raise MeasureError(f"{len(lags)} lines given, the LO has {PHASES}")
    raw = [wrap(lag - STEP_DEG * k) for k, lag in enumerate(lags)]
    mean = math.degrees(cmath.phase(sum(cmath.exp(1j * math.radians(e)) for e in raw)))
    return [wrap(e - mean) for e in raw]


def line_errors(time, waves, freq, periods=2):
    """Phase errors of the eight lines over the last whole periods of a run."""
    stop = time[-1]
    start = stop - periods / freq
    return phase_errors([fundamental_phase(time, wave, freq, start, stop) for wave in waves])


def drift(time, waves, freq):
    """Largest change of a line's phase error between the last two periods."""
    stop = time[-1]
    period = 1 / freq
    late = phase_errors([fundamental_phase(time, wave, freq, stop - period, stop) for wave in waves])
    early = phase_errors([fundamental_phase(time, wave, freq, stop - 2 * period, stop - period)
                          for wave in waves])
    return max(abs(wrap(a - b)) for a, b in zip(late, early))


# SETTLING

SETTLE_LIMIT_DEG = 0.02  # largest change of a line's error from one period to the next


PERIOD_SLACK = 1e-3  # a run halted this close to a period's end holds that period


def period_errors(time, waves, freq, start=0.0):
    """Line errors over each whole period of the record from start, one list of eight a period.

    A run halted at a period's end can stop a few femtoseconds short of it, so the last window then ends
    at the record's end."""
    end = time[-1]
    count = int((end - start) * freq + PERIOD_SLACK)
    if count < 1:
        raise MeasureError(f"the record holds no whole period of {freq / 1e6:g} MHz after {start:.4g} s")
    errors = []
    for index in range(count):
        stop = min(start + (index + 1) / freq, end)
        errors.append(phase_errors([fundamental_phase(time, wave, freq, stop - 1 / freq, stop) for wave in waves]))
    return errors


def check_periods(errors, least=2):
    """Period errors as a (periods, lines) array: finite, eight a period, at least least periods."""
    try:
        array = np.array(errors, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("period errors must be rows of numbers") from None
    if array.ndim != 2 or array.shape[1] != PHASES:
        raise MeasureError(f"period errors must hold {PHASES} lines a period")
    if array.shape[0] < least:
        raise MeasureError(f"{array.shape[0]} periods given, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError("period errors hold a value that is not a number")
    return array


def moves(errors):
    """Largest change of any line's error from each period to the next."""
    array = check_periods(errors)
    change = (array[1:] - array[:-1] + 180.0) % 360.0 - 180.0
    return [float(value) for value in np.max(np.abs(change), axis=1)]


@dataclass(frozen=True)
class Settling:
    period: int | None  # first period, counted from 1, that moved no more than the limit from the one before
    moves: list
    count: int  # the run's fixed count of settling periods

    @property
    def settled(self):
        return self.period is not None


def settling(errors, count, limit=SETTLE_LIMIT_DEG):
    """Where a run from a stored state settles within its count of periods; None where it does not."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise MeasureError(f"a settling count must be a whole number of at least 2 periods, got {count!r}")
    steps = moves(errors)
    for index, move in enumerate(steps[:count - 1]):
        if move <= limit:
            return Settling(index + 2, steps, count)
    return Settling(None, steps, count)


def decay_ratios(errors, floor=SETTLE_LIMIT_DEG / 4):
    """Each line's ratio of successive changes from period to period, fitted on a log scale over the changes
    above floor; None for a line with fewer than three such changes."""
    array = check_periods(errors, least=3)
    change = np.abs((array[1:] - array[:-1] + 180.0) % 360.0 - 180.0)
    ratios = []
    for line in range(PHASES):
        values = change[:, line]
        # the fit stops at the first change under the floor, where the decay meets the step noise
        above = 0
        while above < len(values) and values[above] > floor:
            above += 1
        if above < 3:
            ratios.append(None)
            continue
        slope = np.polyfit(np.arange(above, dtype=float), np.log(values[:above]), 1)[0]
        ratios.append(float(np.exp(slope)))
    return ratios


# WAVEFORM FILES

def read_raw(raw_path):
    """Names and values of an ngspice binary raw file of real vectors, one row a point."""
    path = Path(raw_path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise MeasureError(f"{path}: the run wrote no waveforms") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in header if ":" in line}
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: complex vectors, a transient was expected")
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    if start is None:
        raise MeasureError(f"{path}: no variable list")
    names = [line.split()[1].lower() for line in header[start:start + count]]
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size < count * points:
        raise MeasureError(f"{path}: {values.size} values, {count * points} expected")
    return names, values[:count * points].reshape(points, count)


def read_waves(raw_path, names):
    names_in_file, values = read_raw(raw_path)
    index = {name: i for i, name in enumerate(names_in_file)}
    missing = [name for name in names if f"v({name})" not in index]
    if missing or "time" not in index:
        raise MeasureError(f"{raw_path}: no vector for {', '.join(missing) or 'time'}")
    return abs(values[:, index["time"]]), [values[:, index[f"v({name})"]] for name in names]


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
