import cmath
import math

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
