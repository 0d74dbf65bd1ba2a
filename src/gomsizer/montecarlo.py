import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .equations import (GAIN_SIGMA_MAX, PHASE_SIGMA_MAX, PRE_6P, SEGMENT_UNITS, SET_SIZE, SETS, SQRT2, STEP_6P,
                        EquationError, check_harmonic, check_paths, check_sigma, composite, line_count, lo_harmonic,
                        power_db, sidebands, table_paths, two_stage_paths)
from .paths import UNITS, plan, r1_units


# EQUATION MONTE CARLO

def _arrays(paths, step, channel):
    chosen = [i for i, p in enumerate(paths) if p.channel == channel and p.role != "dummy"]
    weights = np.array([float(paths[i].weight) for i in chosen])
    theta = np.radians([paths[i].steps * step for i in chosen])
    pairs = np.array([paths[i].lines for i in chosen], dtype=int).reshape(-1, 2)
    return np.array(chosen, dtype=int), weights, theta, pairs


def sample_gains(paths, step, n, gain, line, quad=None, duty=0.5):
    """G_n of I and Q for every sample: gain (S, paths) relative, line (S, lines) and quad (S, paths) in radians."""
    check_paths(paths, step)
    for values, width in ((gain, len(paths)), (line, line_count(step)), (quad, len(paths))):
        if values is not None and (values.ndim != 2 or values.shape[1] != width or not np.all(np.isfinite(values))):
            raise EquationError(f"error draws must be finite, {width} a sample")
    level = lo_harmonic(n, duty)
    result = []
    for channel in ("I", "Q"):
        chosen, weights, theta, pairs = _arrays(paths, step, channel)
        phase = (line[:, pairs[:, 0]] + line[:, pairs[:, 1]]) / 2
        if quad is not None:
            phase = phase + quad[:, chosen]
        terms = weights * (1 + gain[:, chosen]) * np.exp(-1j * n * (theta + phase))
        result.append(level * terms.sum(axis=1))
    return result


def sample_sidebands(paths, step, n, gain, line, quad=None, duty=0.5):
    gain_i, gain_q = sample_gains(paths, step, n, gain, line, quad, duty)
    return (gain_i - 1j * gain_q) / 2, (gain_i + 1j * gain_q) / 2


def larger_magnitude(first, second):
    """Elementwise magnitude of the larger of two products."""
    return np.maximum(np.abs(first), np.abs(second))


@dataclass(frozen=True)
class Draws:
    """Unit normal draws, scaled by each sigma, so that a search over sigma sees one fixed sample set."""
    gain: np.ndarray
    line: np.ndarray
    quad: np.ndarray

    @classmethod
    def make(cls, paths, lines, samples, seed):
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < SET_SIZE:
            raise EquationError(f"the Monte Carlo needs at least {SET_SIZE} samples, got {samples!r}")
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
            raise EquationError(f"seed must be an integer of 0 or more, got {seed!r}")
        generator = np.random.default_rng(seed)
        return cls(generator.standard_normal((samples, len(paths))),
                   generator.standard_normal((samples, lines)),
                   generator.standard_normal((samples, len(paths))))


@dataclass(frozen=True)
class Spread:
    n: int
    hrr_db: np.ndarray  # one value a sample

    @property
    def mean(self):
        return float(np.mean(self.hrr_db))

    @property
    def sigma(self):
        return float(np.std(self.hrr_db, ddof=1))

    @property
    def floor(self):
        """mean - 3 sigma of the distribution in dB, the statistic of the HRR rows."""
        return self.mean - 3 * self.sigma

    @property
    def power_mean(self):
        """Rejection of the mean harmonic-to-fundamental power."""
        return power_db(float(np.mean(10 ** (-self.hrr_db / 10))))

    def set_floors(self, size=SET_SIZE):
        """mean - 3 sigma of each whole set of size samples."""
        count = len(self.hrr_db) // size
        sets = self.hrr_db[:count * size].reshape(count, size)
        return sets.mean(axis=1) - 3 * sets.std(axis=1, ddof=1)

    def set_point(self, percent=2.5):
        """A percentile of the set floors, which needs SETS whole sets to mean anything."""
        floors = self.set_floors()
        if len(floors) < SETS:
            raise EquationError(f"a percentile of sets of {SET_SIZE} needs at least {SETS * SET_SIZE} samples, "
                                f"got {len(self.hrr_db)}")
        return float(np.percentile(floors, percent))


def monte_carlo(paths, step, draws, sigma_a, sigma_line, sigma_quad=0.0, harmonics=(3, 5), duty=0.5):
    """HRR of each harmonic over the draws; sigma_line and sigma_quad in radians."""
    sigma_a = check_sigma(sigma_a, "sigma A", GAIN_SIGMA_MAX)
    sigma_line = check_sigma(sigma_line, "line phase sigma", PHASE_SIGMA_MAX)
    sigma_quad = check_sigma(sigma_quad, "quad phase sigma", PHASE_SIGMA_MAX)
    for n in harmonics:
        check_harmonic(n)
        if lo_harmonic(n, duty) == 0:
            raise EquationError(f"an LO of duty cycle {duty:g} has no harmonic {n}")
    gain, line, quad = sigma_a * draws.gain, sigma_line * draws.line, sigma_quad * draws.quad
    wanted, image = sample_sidebands(paths, step, 1, gain, line, quad, duty)
    spreads = {}
    for n in harmonics:
        product = larger_magnitude(*sample_sidebands(paths, step, n, gain, line, quad, duty))
        spreads[n] = Spread(n, 20 * np.log10(np.abs(wanted) / product))
    return spreads, Spread(1, 20 * np.log10(np.abs(wanted) / np.abs(image)))


def first_order_power(paths, step, n, sigma_a, sigma_line, sigma_quad=0.0, duty=0.5):
    """Mean power of each product (upper, lower) against the wanted one, to first order in the errors.

    Every error enters the products linearly, so each adds abs(d product / d error)^2 sigma^2; the
    residue of the error-free weights adds its own power.
    """
    check_sigma(sigma_a, "sigma A", GAIN_SIGMA_MAX)
    check_sigma(sigma_line, "line phase sigma", PHASE_SIGMA_MAX)
    check_sigma(sigma_quad, "quad phase sigma", PHASE_SIGMA_MAX)
    level = lo_harmonic(n, duty)
    lines = line_count(step)
    wanted = abs(sidebands(paths, 1, step, duty)[0])
    result = []
    for side in (-1, 1):  # upper, lower
        nominal = sidebands(paths, n, step, duty)[0 if side == -1 else 1]
        power = abs(nominal) ** 2
        line_terms = np.zeros(lines, dtype=complex)
        for path in paths:
            if path.role == "dummy":
                continue
            factor = 0.5 if path.channel == "I" else side * 0.5j
            term = factor * level * float(path.weight) * np.exp(-1j * n * math.radians(path.steps * step))
            power += abs(term) ** 2 * sigma_a ** 2
            power += abs(n * term) ** 2 * sigma_quad ** 2
            for line in path.lines:
                line_terms[line] += -1j * n * term / 2
        power += float(np.sum(np.abs(line_terms) ** 2)) * sigma_line ** 2
        result.append(power / wanted ** 2)
    return tuple(result)


def phase_for_floor(paths, step, draws, sigma_a, target_db, n, statistic="floor", duty=0.5, sigma_quad=0.0):
    """3 sigma line phase error in degrees at which a statistic of HRR_n reaches target_db.

    statistic "floor" is mean - 3 sigma over all draws; "set" is the 2.5th percentile of the
    mean - 3 sigma of sets of 40, which one 40-sample run beats with 97.5 % confidence.
    Returns None when the gain and quad errors alone keep the statistic below the target.
    """
    def value(three_sigma_deg):
        spreads, _ = monte_carlo(paths, step, draws, sigma_a, math.radians(three_sigma_deg) / 3, sigma_quad,
                                 harmonics=(n,), duty=duty)
        spread = spreads[n]
        return spread.floor if statistic == "floor" else spread.set_point()

    if statistic not in ("floor", "set"):
        raise EquationError(f"statistic is 'floor' or 'set', not {statistic!r}")

    low, high = 1e-3, 20.0
    if value(low) < target_db:
        return None
    if value(high) > target_db:
        raise EquationError(f"HRR{n} stays above {target_db:g} dB at a 3 sigma line error of {high:g} degrees")
    return brentq(lambda x: value(x) - target_db, low, high, xtol=1e-4)


# FAULT PREDICTIONS

def divider_outputs(unit_error=0.0, divider="IP25", resistor="R1"):
    """DC outputs of the four I dividers with BBIP = +1, BBIN = -1 and CMI left floating.

    One unit of divider (in R1 or R2) is unit_error too long. CMI is the common return of all four
    R2 strings, so an unbalanced string moves it and every output with it.
    """
    names = ("IP25", "IP35", "IN25", "IN35")
    if divider not in names or resistor not in ("R1", "R2"):
        raise EquationError(f"the faulty unit sits in R1 or R2 of {', '.join(names)}")
    if not math.isfinite(unit_error) or unit_error <= -1:
        raise EquationError(f"unit error {unit_error!r} must be finite and above -100 %")
    strings = {}
    for name in names:
        r1, r2 = float(r1_units(name)), float(UNITS - r1_units(name))
        if name == divider:
            if resistor == "R1":
                r1 += unit_error
            else:
                r2 += unit_error
        strings[name] = (1.0 if name.startswith("IP") else -1.0, r1, r2)
    common = (sum(v / (r1 + r2) for v, r1, r2 in strings.values())
              / sum(1 / (r1 + r2) for _, r1, r2 in strings.values()))
    outputs = {name: common + (v - common) * r2 / (r1 + r2) for name, (v, r1, r2) in strings.items()}
    return outputs, common


@dataclass(frozen=True)
class RppdFault:
    divider: str
    resistor: str
    pair_pct: float  # I+ a(2/5)/a(3/5) against 2/3
    differential_pct: float  # differential I pair against 2/3
    resultant_pct: float  # w(45)/w(0) of the I channel against 29/41
    common: float  # CMI against the input


def rppd_fault(unit_error, divider, resistor, post=SEGMENT_UNITS):
    outputs, common = divider_outputs(unit_error, divider, resistor)
    pair = outputs["IP25"] / outputs["IP35"]
    outer = (outputs["IP25"] - outputs["IN25"]) / 2
    centre = (outputs["IP35"] - outputs["IN35"]) / 2
    weights = composite((outer, centre, outer), tuple(float(b) for b in post))
    nominal = composite((0.4, 0.6, 0.4), tuple(float(b) for b in post))
    ratio, ratio_nominal = weights[1] / weights[0], nominal[1] / nominal[0]
    return RppdFault(divider, resistor, (pair / (2 / 3) - 1) * 100, (outer / centre / (2 / 3) - 1) * 100,
                     (ratio / ratio_nominal - 1) * 100, common)


def segment_cut_gains(paths, units_from, units_to, channels=("I", "Q")):
    """Per-path gain errors that cut the centre path (0, 0) from units_from to units_to."""
    if not (units_from > 0 and units_to >= 0):
        raise EquationError(f"a cut from {units_from!r} to {units_to!r} units needs a positive start and no negative end")
    errors = [0.0] * len(paths)
    for index, path in enumerate(paths):
        if path.k == 0 and path.j == 0 and path.channel in channels:
            errors[index] = units_to / units_from - 1
    return errors


def skew_lines(step, theta, parity=0):
    """Line phases that delay every even (parity 0) or odd line by theta radians."""
    return [theta if line % 2 == parity else 0.0 for line in range(line_count(step))]


# STRUCTURES OF THE MONTE CARLO

STRUCTURES = {
    "project": "two-stage, seven active paths a channel, dummy quads at the two signal-free positions",
    "nine-path": "two-stage, the two signal-free paths of each channel built as active paths",
    "six-path": "single-stage 6P of Table I, three paths a channel weighted cos 45 : 1 : cos 45",
}


def structure_paths(name):
    """Paths and LO step of a named structure."""
    if name == "project":
        return table_paths(plan().rows), STEP_6P
    if name == "nine-path":
        return two_stage_paths(PRE_6P, SEGMENT_UNITS, STEP_6P, signal_free="active"), STEP_6P
    if name == "six-path":
        return two_stage_paths((1,), (1 / SQRT2, 1, 1 / SQRT2), STEP_6P), STEP_6P
    raise EquationError(f"structures are {', '.join(STRUCTURES)}, not {name!r}")
