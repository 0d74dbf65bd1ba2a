import math
from dataclasses import dataclass, replace
from fractions import Fraction
from numbers import Real

import numpy as np
from scipy.optimize import brentq

from . import postgain
from .postgain import CHANNEL_OFFSET, split_units
from .pregain import UNITS, r1_units

SQRT2 = math.sqrt(2)
HARMONICS = (3, 5, 7, 9, 11, 13)
SET_SIZE = 40  # samples a corner in the signoff mismatch rows
SETS = 40  # least number of sets for a 2.5 % point
GAIN_SIGMA_MAX = 1.0
PHASE_SIGMA_MAX = math.pi
WEIGHT_RANGE = (1e-100, 1e100)  # keeps a product of two weights inside a float

# PAPER WEIGHTS
PRE_6P = (Fraction(2, 5), Fraction(3, 5), Fraction(2, 5))
POST_6P = (Fraction(4), Fraction(28, 5), Fraction(4))
STEP_6P = 45
PRE_14P = tuple(Fraction(x) for x in ("1/5", "1/2", "5/8", "3/5", "5/8", "1/2", "1/5"))
POST_14P = (Fraction(4), Fraction(3), Fraction(4))
STEP_14P = 22.5

SEGMENT_UNITS = postgain.segment_units(postgain.RATIO_6P)

# TABLE I: (gain divisor, phase divisor) of each harmonic, None where the 6P leaves it unrejected
TABLE1 = {
    "6P": {3: (12, 4), 5: (20, 4), 7: None, 9: None, 11: (44, 4), 13: (52, 4)},
    "14P": {3: (25.6, 4), 5: (42.7, 4), 7: (59.7, 4 * SQRT2), 9: (76.8, 4 * SQRT2),
            11: (93.9, 4), 13: (110.9, 4)},
}


class EquationError(ValueError):
    pass


# INPUT CHECKS

def check_duty(duty):
    if not isinstance(duty, Real) or not math.isfinite(duty) or not 0 < duty < 1:
        raise EquationError(f"duty cycle d must lie strictly between 0 and 1, got {duty!r}")
    return float(duty)


def check_sigma(value, name, upper):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or not 0 <= value <= upper:
        raise EquationError(f"{name} must lie between 0 and {upper:g}, got {value!r}")
    return float(value)


def check_order(n):
    """Odd harmonic order of 1 or more, the fundamental included."""
    if isinstance(n, bool) or not isinstance(n, int) or n < 1 or n % 2 == 0:
        raise EquationError(f"harmonic order must be an odd integer of 1 or more, got {n!r}")
    return n


def check_harmonic(n, allowed=None):
    if isinstance(n, bool) or not isinstance(n, int):
        raise EquationError(f"harmonic must be an integer, got {n!r}")
    if n < 3 or n % 2 == 0:
        raise EquationError(f"harmonic {n} is not an odd harmonic of 3 or more; "
                            f"a differential mixer leaves no even harmonic to reject")
    if allowed is not None and n not in allowed:
        raise EquationError(f"Table I lists the harmonics {', '.join(map(str, allowed))}, not {n}")
    return n


def check_weights(vector, name):
    """A weight vector of odd length, centre in the middle, every entry positive."""
    if isinstance(vector, (str, bytes)) or not hasattr(vector, "__len__"):
        raise EquationError(f"{name} weights must be a sequence of numbers, got {vector!r}")
    if len(vector) == 0 or len(vector) % 2 == 0:
        raise EquationError(f"{name} weights need an odd count with the centre in the middle, "
                            f"got {len(vector)}")
    for value in vector:
        if isinstance(value, bool) or not isinstance(value, Real):
            raise EquationError(f"{name} weight {value!r} is not a positive number")
        try:
            number = float(value)
        except OverflowError:
            number = math.inf
        if not math.isfinite(number) or not WEIGHT_RANGE[0] <= number <= WEIGHT_RANGE[1]:
            text = str(value) if len(str(value)) <= 24 else str(value)[:20] + "..."
            raise EquationError(f"{name} weight {text} is not a positive number between "
                                f"{WEIGHT_RANGE[0]:g} and {WEIGHT_RANGE[1]:g}")
    return tuple(vector)


def check_step(step):
    if isinstance(step, bool) or not isinstance(step, Real) or not math.isfinite(step) or not 0 < step < 180:
        raise EquationError(f"LO phase step must lie between 0 and 180 degrees, got {step!r}")
    return step


def parse_weights(text, name):
    """'2/5,3/5,2/5' or '4,5.6,4' from the command line."""
    values = []
    for field in text.split(","):
        field = field.strip()
        try:
            values.append(Fraction(field))
        except (ValueError, ZeroDivisionError):
            raise EquationError(f"{name} weight '{field}' in '{text}' is not a number or fraction") from None
    return check_weights(values, name)


def line_count(step):
    lines = 360 / step
    if abs(lines - round(lines)) > 1e-9 or round(lines) % 4:
        raise EquationError(f"a {step:g} degree step gives {lines:g} LO lines; I and Q need a count divisible by 4")
    return round(lines)


# TABLE I

def sine(x):
    """sin(x) with the rounding residue at whole multiples of pi taken as zero."""
    value = math.sin(x)
    return 0.0 if abs(value) < 1e-12 else value


def lo_harmonic(n, duty=0.5):
    """Amplitude of LO harmonic n against the fundamental, for a pulse of duty cycle d."""
    check_order(n)
    duty = check_duty(duty)
    return sine(n * math.pi * duty) / (n * sine(math.pi * duty))


def table1_power(mixer, n, sigma_a, sigma_phi, duty=0.5):
    """Harmonic-to-fundamental power of Table I; sigma_a relative, sigma_phi in radians."""
    if mixer not in TABLE1:
        raise EquationError(f"Table I has the mixers {', '.join(TABLE1)}, not {mixer!r}")
    check_harmonic(n, tuple(TABLE1[mixer]))
    # the 3-sigma form passes three times the largest sigma
    sigma_a = check_sigma(sigma_a, "sigma A", 3 * GAIN_SIGMA_MAX)
    sigma_phi = check_sigma(sigma_phi, "sigma phi", 3 * PHASE_SIGMA_MAX)
    duty = check_duty(duty)
    entry = TABLE1[mixer][n]
    if entry is None:
        return lo_harmonic(n, duty) ** 2
    gain, phase = entry
    shape = sine(n * math.pi * duty) ** 2 / sine(math.pi * duty) ** 2
    return shape * ((sigma_a / gain) ** 2 + (sigma_phi / phase) ** 2)


def power_db(power):
    """Rejection in dB of a harmonic-to-fundamental power ratio."""
    return math.inf if power <= 0 else -10 * math.log10(power) + 0.0  # no "-0.00" at unity


def table1_db(mixer, n, sigma_a, sigma_phi, duty=0.5, three_sigma=False):
    """Table I in dB; the 3-sigma form feeds it 3 sigma_a and 3 sigma_phi, as Fig. 7 does."""
    check_sigma(sigma_a, "sigma A", GAIN_SIGMA_MAX)
    check_sigma(sigma_phi, "sigma phi", PHASE_SIGMA_MAX)
    scale = 3 if three_sigma else 1
    return power_db(table1_power(mixer, n, scale * sigma_a, scale * sigma_phi, duty))


def worst_harmonic(rejections):
    """(n, dB) of the least rejection; the lower harmonic wins a tie."""
    if not rejections:
        raise EquationError("no harmonic to pick the worst from")
    return min(sorted(rejections.items()), key=lambda item: item[1])


def fig7_phase(mixer, target_db, sigma_a=0.01, duty=0.5):
    """3 sigma phase error in degrees at which the 3-sigma form of HRR3 reaches target_db."""
    def excess(three_sigma_deg):
        return table1_db(mixer, 3, sigma_a, math.radians(three_sigma_deg) / 3, duty, three_sigma=True) - target_db

    if not isinstance(target_db, Real) or not math.isfinite(target_db):
        raise EquationError(f"target must be a finite HRR in dB, got {target_db!r}")
    if excess(1e-6) < 0:
        raise EquationError(f"{mixer} HRR3 stays below {target_db:g} dB from the gain error alone")
    if excess(180) > 0:
        raise EquationError(f"{mixer} HRR3 stays above {target_db:g} dB up to a 3 sigma phase error of 180 degrees")
    return brentq(excess, 1e-6, 180, xtol=1e-12)


# PATH STRUCTURE

@dataclass(frozen=True)
class Path:
    channel: str  # "I" or "Q"
    k: int  # post-gain index
    j: int  # pre-gain index
    pre: Real
    post: Real
    steps: int  # LO phase in steps, the channel offset included
    lines: tuple  # LO line pair switching the quad
    role: str  # "active", "signal-free" or "dummy"
    load: Real  # switch units that the quad puts on each of its lines
    step: Real  # LO phase step in degrees

    @property
    def weight(self):
        return 0 if self.role == "dummy" else self.pre * self.post


def two_stage_paths(pre, post, step, channels=("I", "Q"), signal_free="dummy"):
    """Every (k, j) path of a two-stage mixer, on LO phase step (k + j).

    signal_free says how the paths at +-90 degrees are built: "active" as ordinary paths, "dummy"
    as current-free quads, or "omit". Dummy quads share out what their LO pair lacks against the
    most heavily loaded pair, in whole units where the lack is whole, so that every pair carries
    the same switch load.
    """
    pre = check_weights(pre, "pre-gain")
    post = check_weights(post, "post-gain")
    check_step(step)
    if signal_free not in ("active", "dummy", "omit"):
        raise EquationError(f"signal-free paths are 'active', 'dummy' or 'omit', not {signal_free!r}")
    lines = line_count(step)
    quarter = lines // 4
    outer_pre, outer_post = len(pre) // 2, len(post) // 2

    paths = []
    for channel in channels:
        if channel not in CHANNEL_OFFSET:
            raise EquationError(f"channels are I and Q, not {channel!r}")
        for k in range(-outer_post, outer_post + 1):
            for j in range(-outer_pre, outer_pre + 1):
                m = k + j
                mirror = pre[outer_pre - j] == pre[outer_pre + j] and post[outer_post - k] == post[outer_post + k]
                role = "active"
                if abs(m) == quarter and mirror:
                    if signal_free == "omit":
                        continue
                    role = "signal-free" if signal_free == "active" else "dummy"
                steps = m + CHANNEL_OFFSET[channel] * quarter
                pair = (steps % lines, (steps + lines // 2) % lines)
                paths.append(Path(channel, k, j, pre[outer_pre + j], post[outer_post + k], steps, pair, role,
                                  post[outer_post + k], step))
    if signal_free == "dummy":
        paths = balance_dummies(paths)
    return paths


def balance_dummies(paths):
    carried = lo_loads([p for p in paths if p.role != "dummy"])
    positions = {}
    for index, path in enumerate(paths):
        if path.role == "dummy":
            positions.setdefault(tuple(sorted(path.lines)), []).append(index)
    heaviest = max(carried.values())
    balanced = list(paths)
    for pair, indices in positions.items():
        lack = heaviest - carried.get(pair, 0)
        if lack == int(lack):
            shares = split_units(int(lack), len(indices))
        else:
            shares = [lack / len(indices)] * len(indices)
        for index, share in zip(indices, shares):
            balanced[index] = replace(paths[index], post=share, load=share)
    return balanced


def table_paths(rows, step=STEP_6P):
    """Paths of the post-gain path table, which the netlists are built from."""
    return [Path(row.channel, row.k, row.j, row.pre, row.units, row.steps, row.lines, row.role, row.units, step)
            for row in rows]


def lo_loads(paths):
    """Switch units on each LO pair (even line first)."""
    return postgain.pair_loads(paths)


def composite(pre, post):
    """Composite weight of each LO phase m = k + j."""
    pre = check_weights(pre, "pre-gain")
    post = check_weights(post, "post-gain")
    outer_pre, outer_post = len(pre) // 2, len(post) // 2
    weights = {}
    for k in range(-outer_post, outer_post + 1):
        for j in range(-outer_pre, outer_pre + 1):
            weights[k + j] = weights.get(k + j, 0) + pre[outer_pre + j] * post[outer_post + k]
    return dict(sorted(weights.items()))


def resultant(pre, post, step):
    """Composite weights inside +-90 degrees; smallest integers when the weights are fractions."""
    quarter_steps = 90 / check_step(step)
    weights = {m: w for m, w in composite(pre, post).items() if abs(m) < quarter_steps - 1e-9}
    if all(isinstance(w, (int, Fraction)) for w in weights.values()):
        fractions = [Fraction(w) for w in weights.values()]
        scale = math.lcm(*(f.denominator for f in fractions))
        common = math.gcd(*(int(f * scale) for f in fractions))
        return {m: int(Fraction(w) * scale / common) for m, w in weights.items()}, Fraction(scale, common)
    return weights, 1


# EXACT COMPOSITE

def check_paths(paths, step):
    if not paths:
        raise EquationError("no paths")
    if any(not math.isclose(path.step, step) for path in paths):
        raise EquationError(f"the paths were built on a {paths[0].step:g} degree LO step, not {step:g}")


def check_errors(values, count, name):
    if values is None:
        return
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise EquationError(f"{name} needs {count} finite values")


def _path_phase(index, path, path_phase, line_phase):
    phase = 0.0
    if path_phase is not None:
        phase += path_phase[index]
    if line_phase is not None:
        # the quad commutes where its two complementary lines cross
        phase += (line_phase[path.lines[0]] + line_phase[path.lines[1]]) / 2
    return phase


def vector_sum(paths, n, step, channel="I", alpha=0.0, beta=0.0, path_gain=None, path_phase=None,
               line_phase=None):
    """Sum of w e^(-j n theta) over one channel, with the stage and per-path errors.

    alpha is the relative error of the centre pre-gain, beta that of the centre post-gain, which is
    how eq. (1) and (2) of the white-space transmitter paper place them. path_gain and path_phase
    (radians) hold one entry for each path of the list, line_phase one for each LO line.
    """
    check_paths(paths, step)
    check_order(n)
    check_errors(path_gain, len(paths), "path_gain")
    check_errors(path_phase, len(paths), "path_phase")
    check_errors(line_phase, line_count(step), "line_phase")
    total = 0j
    for index, path in enumerate(paths):
        if path.channel != channel or path.role == "dummy":
            continue
        weight = path.weight * (1 + (alpha if path.j == 0 else 0)) * (1 + (beta if path.k == 0 else 0))
        if path_gain is not None:
            weight *= 1 + path_gain[index]
        theta = math.radians(path.steps * step) + _path_phase(index, path, path_phase, line_phase)
        total += float(weight) * complex(math.cos(n * theta), -math.sin(n * theta))
    return total


def residue(paths, n, step, **errors):
    """H_n/F of one channel: the vector sum at harmonic n over that at the fundamental."""
    fundamental = vector_sum(paths, 1, step, **errors)
    if fundamental == 0:
        raise EquationError("the paths cancel at the fundamental")
    return vector_sum(paths, n, step, **errors) / fundamental


def sidebands(paths, n, step, duty=0.5, **errors):
    """Products of an I/Q tone at n f_LO + f_BB and n f_LO - f_BB, LO harmonic included."""
    level = lo_harmonic(n, duty)
    gain_i = level * vector_sum(paths, n, step, channel="I", **errors)
    gain_q = level * vector_sum(paths, n, step, channel="Q", **errors)
    return (gain_i - 1j * gain_q) / 2, (gain_i + 1j * gain_q) / 2


def larger(first, second):
    """The product of larger magnitude; the first wins a tie."""
    return second if abs(second) > abs(first) else first


def hrr_db(paths, n, step, duty=0.5, **errors):
    """Wanted product at f_LO + f_BB over the larger product at n f_LO +- f_BB, in dB."""
    wanted, _ = sidebands(paths, 1, step, duty, **errors)
    if wanted == 0:
        raise EquationError("the paths give no wanted product")
    product = larger(*sidebands(paths, n, step, duty, **errors))
    return math.inf if product == 0 else 20 * math.log10(abs(wanted) / abs(product))


# STAGE-ERROR FORM OF EQ. (1) AND (2)

@dataclass(frozen=True)
class Bilinear:
    """c0 + ca alpha + cb beta + cab alpha beta."""
    c0: object
    ca: object
    cb: object
    cab: object

    def terms(self):
        return (self.c0, self.ca, self.cb, self.cab)

    def scaled(self, factor):
        return Bilinear(*(term * factor for term in self.terms()))


@dataclass(frozen=True)
class Surd:
    """p + q sqrt(2) with rational p and q, for the exact 45 degree sums."""
    p: Fraction
    q: Fraction

    def __add__(self, other):
        return Surd(self.p + other.p, self.q + other.q)

    def __sub__(self, other):
        return Surd(self.p - other.p, self.q - other.q)

    def __mul__(self, factor):
        return Surd(self.p * factor, self.q * factor)

    def __float__(self):
        return float(self.p) + float(self.q) * SQRT2

    def text(self):
        sign = "+" if self.q >= 0 else "-"
        return f"{self.p} {sign} {abs(self.q)}√2" if self.q else f"{self.p}"


ZERO = Surd(Fraction(0), Fraction(0))
COS_45 = [Surd(Fraction(p), Fraction(q)) for p, q in
          ((1, 0), (0, "1/2"), (0, 0), (0, "-1/2"), (-1, 0), (0, "-1/2"), (0, 0), (0, "1/2"))]
SIN_45 = [Surd(Fraction(p), Fraction(q)) for p, q in
          ((0, 0), (0, "1/2"), (1, 0), (0, "1/2"), (0, 0), (0, "-1/2"), (-1, 0), (0, "-1/2"))]


def exact_sum_45(paths, n, alpha, beta):
    """The I-channel vector sum on a 45 degree LO in exact arithmetic; it must come out real."""
    real, imaginary = ZERO, ZERO
    for path in paths:
        if path.channel != "I" or path.role == "dummy":
            continue
        weight = Fraction(path.pre) * Fraction(path.post)
        weight *= (1 + alpha) if path.j == 0 else 1
        weight *= (1 + beta) if path.k == 0 else 1
        turn = (n * path.steps) % 8
        real = real + COS_45[turn] * weight
        imaginary = imaginary - SIN_45[turn] * weight
    if imaginary != ZERO:
        raise EquationError("the weights are not symmetric, so the 45 degree sum has an imaginary part")
    return real


def bilinear_form(paths, n, step):
    """Numerator (harmonic n) and denominator (fundamental) of the residue as bilinear forms in alpha, beta.

    Both sums are bilinear in the stage errors, so four corners fix them. At a 45 degree step the
    arithmetic is exact and the terms come out as p + q sqrt(2).
    """
    def corners(evaluate):
        f00, f10, f01, f11 = (evaluate(a, b) for a, b in ((0, 0), (1, 0), (0, 1), (1, 1)))
        return Bilinear(f00, f10 - f00, f01 - f00, f11 - f10 - f01 + f00)

    if step == 45 and all(isinstance(x, (int, Fraction)) for p in paths for x in (p.pre, p.post)):
        return (corners(lambda a, b: exact_sum_45(paths, n, a, b)),
                corners(lambda a, b: exact_sum_45(paths, 1, a, b)))

    def real_sum(harmonic):
        def evaluate(a, b):
            value = vector_sum(paths, harmonic, step, alpha=a, beta=b)
            if abs(value.imag) > 1e-12 * max(1.0, abs(value.real)):
                raise EquationError("the weights are not symmetric, so the vector sum has an imaginary part")
            return value.real
        return evaluate

    return corners(real_sum(n)), corners(real_sum(1))


def series(numerator, denominator):
    """Numerator over the constant denominator, term by term."""
    base = float(denominator.c0)
    return Bilinear(*(float(term) / base for term in numerator.terms()))


def taylor(numerator, denominator):
    """Exact Taylor coefficients of N/D at alpha = beta = 0, up to the alpha beta term."""
    n0, na, nb, nab = (float(t) for t in numerator.terms())
    d0, da, db, dab = (float(t) for t in denominator.terms())
    first_a = na / d0 - n0 * da / d0 ** 2
    first_b = nb / d0 - n0 * db / d0 ** 2
    mixed = (nab / d0 - (na * db + nb * da + n0 * dab) / d0 ** 2 + 2 * n0 * da * db / d0 ** 3)
    return Bilinear(n0 / d0, first_a, first_b, mixed)


# PRINTED FIGURES

def printed_place(text):
    """Value and unit in the last place of a figure as printed, '-1.49e-4' or '27.17'."""
    mantissa, _, exponent = text.lower().partition("e")
    decimals = len(mantissa.partition(".")[2])
    return float(text), 10.0 ** (int(exponent or 0) - decimals)


def agreement(value, printed):
    """How a computed value stands against a printed figure.

    "rounds" when it rounds to the figure, "truncated" when the figure is the value cut off at
    its last place, "sign" when only the sign differs, otherwise "differs".
    """
    figure, place = printed_place(printed)
    slack = 1e-9 * place
    if abs(value - figure) <= place / 2 + slack:
        return "rounds"
    if figure != 0 and math.copysign(1, value) == math.copysign(1, figure) and 0 <= abs(value) - abs(figure) < place - slack:
        return "truncated"
    if abs(-value - figure) <= place / 2 + slack:
        return "sign"
    return "differs"


@dataclass(frozen=True)
class Equation:
    name: str
    paths: list
    scale: object
    numerator: Bilinear
    denominator: Bilinear
    series: Bilinear
    taylor: Bilinear
    printed_numerator: tuple
    printed_denominator: tuple
    printed_series: tuple
    printed_suppression: str
    suppressed: int  # which series term the paper calls suppressed: 1 alpha, 2 beta


def equation(name):
    """Eq. (1) (6P) or eq. (2) (14P) derived from the paper's weights."""
    if name == "eq1":
        paths = two_stage_paths(PRE_6P, POST_6P, STEP_6P, channels=("I",), signal_free="active")
        _, scale = resultant(PRE_6P, POST_6P, STEP_6P)  # the paper writes eq. (1) in resultant units, 41 : 29
        numerator, denominator = (form.scaled(scale) for form in bilinear_form(paths, 3, STEP_6P))
        return Equation(
            name, paths, scale, numerator, denominator, series(numerator, denominator),
            taylor(numerator, denominator),
            printed_numerator=(Surd(Fraction(41), Fraction(-29)), Surd(Fraction(21), Fraction(-15)),
                               Surd(Fraction(21), Fraction(-14)), Surd(Fraction(21), Fraction(0))),
            printed_denominator=(Surd(Fraction(41), Fraction(29)), Surd(Fraction(21), Fraction(15)),
                                 Surd(Fraction(21), Fraction(14)), Surd(Fraction(21), Fraction(0))),
            printed_series=("-1.49e-4", "-2.60e-3", "-1.46e-2", "0.256"),
            printed_suppression="68.5", suppressed=2)
    if name == "eq2":
        paths = two_stage_paths(PRE_14P, POST_14P, STEP_14P, channels=("I",), signal_free="active")
        numerator, denominator = bilinear_form(paths, 3, STEP_14P)
        return Equation(
            name, paths, 1, numerator, denominator, series(numerator, denominator),
            taylor(numerator, denominator),
            printed_numerator=("0.010", "3.64", "5.08e-3", "1.8"),
            printed_denominator=("27.17", "6.23", "7.84", "1.8"),
            printed_series=("3.78e-4", "0.134", "1.87e-4", "6.62e-2"),
            printed_suppression="7.46", suppressed=1)
    raise EquationError(f"the equations are eq1 and eq2, not {name!r}")


def at_printed_precision(value, printed):
    """value rounded to the significant figures of a printed figure."""
    digits = len(printed.lower().partition("e")[0].replace("-", "").replace(".", "").lstrip("0"))
    return float(f"{value:.{max(digits, 1) - 1}e}")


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
        return table_paths(postgain.plan().rows), STEP_6P
    if name == "nine-path":
        return two_stage_paths(PRE_6P, SEGMENT_UNITS, STEP_6P, signal_free="active"), STEP_6P
    if name == "six-path":
        return two_stage_paths((1,), (1 / SQRT2, 1, 1 / SQRT2), STEP_6P), STEP_6P
    raise EquationError(f"structures are {', '.join(STRUCTURES)}, not {name!r}")


# REPORTS

def db_text(value, width=7):
    return f"{'inf':>{width}}" if math.isinf(value) else f"{value:{width}.2f}"


def table1_report(sigma_a, sigma_phi, duty=0.5):
    check_sigma(sigma_a, "sigma A", GAIN_SIGMA_MAX)
    check_sigma(sigma_phi, "sigma phi", PHASE_SIGMA_MAX)
    check_duty(duty)
    lines = [
        "Table I of the white-space transmitter paper, HRR in dB",
        f"d = {duty:.3f}   sigma A = {sigma_a * 100:.3f} %   "
        f"sigma phi = {sigma_phi:.6f} rad ({math.degrees(sigma_phi):.4f} deg)",
        "",
        "  harmonic     6P at sigma  6P at 3 sigma   14P at sigma  14P at 3 sigma",
    ]
    worst = {mixer: {} for mixer in TABLE1}
    for n in HARMONICS:
        row = f"  {n:8d}"
        for mixer in TABLE1:
            plain = table1_db(mixer, n, sigma_a, sigma_phi, duty)
            three = table1_db(mixer, n, sigma_a, sigma_phi, duty, three_sigma=True)
            worst[mixer][n] = three
            mark = "*" if TABLE1[mixer][n] is None else " "
            row += f"     {db_text(plain, 8)}{mark}     {db_text(three, 8)}{mark}"
        lines.append(row)
    lines.append("")
    for mixer in TABLE1:
        n, value = worst_harmonic(worst[mixer])
        lines.append(f"  worst harmonic of the {mixer} at 3 sigma: HRR{n} = {db_text(value).strip()} dB")
    lines.append("  * not rejected by the 6P, so Table I gives the LO harmonic's own decay")
    return "\n".join(lines)


def composite_report(pre, post, step, alpha=0.0, beta=0.0, up_to=13, duty=0.5):
    pre = check_weights(pre, "pre-gain")
    post = check_weights(post, "post-gain")
    check_step(step)
    check_duty(duty)
    for value, name in ((alpha, "alpha"), (beta, "beta")):
        if not isinstance(value, Real) or not math.isfinite(value) or value <= -1:
            raise EquationError(f"{name} must be a finite relative error above -1, got {value!r}")
    check_harmonic(up_to)
    weights = composite(pre, post)
    integers, scale = resultant(pre, post, step)
    outer = max(integers)
    ideal = {m: math.cos(math.radians(m * step)) / math.cos(math.radians(outer * step)) for m in integers}
    lines = [
        f"composite of pre-gain {' : '.join(str(x) for x in pre)} and post-gain "
        f"{' : '.join(str(x) for x in post)}, LO step {step:g} deg",
        "",
        "  phase (deg)   composite   resultant   against outer   cos ratio   error (%)",
    ]
    for m, weight in weights.items():
        angle = m * step
        if m in integers:
            relative = integers[m] / integers[outer]
            lines.append(f"  {angle:+11.2f}   {float(weight):9.4f}   {float(integers[m]):9.4f}   "
                         f"{float(relative):13.4f}   {ideal[m]:9.4f}   {(float(relative) / ideal[m] - 1) * 100:+9.4f}")
        elif abs(abs(angle) - 90) < 1e-9 and weights.get(-m) == weight:
            lines.append(f"  {angle:+11.2f}   {float(weight):9.4f}   signal-free: the mirror path at "
                         f"{-angle:+.2f} cancels it")
        else:
            lines.append(f"  {angle:+11.2f}   {float(weight):9.4f}   at or beyond 90 deg, outside the resultant")
    paths = two_stage_paths(pre, post, step, channels=("I",), signal_free="active")
    lines += [
        "",
        f"  resultant scale {scale}, stage errors alpha = {alpha:g}, beta = {beta:g}",
        "",
        "  harmonic   H_n/F (real)    H_n/F (imag)   residue (dB)   with LO harmonic at d (dB)",
    ]
    for n in range(3, up_to + 1, 2):
        value = residue(paths, n, step, alpha=alpha, beta=beta)
        size = abs(value)
        with_lo = size * abs(lo_harmonic(n, duty))
        lines.append(f"  {n:8d}   {value.real:+.6e}   {value.imag:+.6e}   {db_text(power_db(size ** 2), 12)}"
                     f"   {db_text(power_db(with_lo ** 2), 12)}")
    return "\n".join(lines)


def equation_report(name):
    eq = equation(name)
    mixer = "6P" if name == "eq1" else "14P"
    terms = ("1", "alpha", "beta", "alpha beta")
    lines = [f"{name}: third-harmonic residue of the two-stage {mixer}, derived from the paper's weights", ""]
    if name == "eq1":
        lines.append(f"  written in resultant units (composite times {eq.scale}), exact in Q(sqrt 2)")
        lines.append("")
        lines.append("  term          numerator derived   printed          denominator derived   printed")
        for term, num, num_p, den, den_p in zip(terms, eq.numerator.terms(), eq.printed_numerator,
                                                eq.denominator.terms(), eq.printed_denominator):
            lines.append(f"  {term:12}  {num.text():18}  {num_p.text():15}  {den.text():20}  {den_p.text():12}"
                         f"  {'equal' if (num, den) == (num_p, den_p) else 'DIFFERENT'}")
    else:
        lines.append("  written in the stated weights, as the paper prints it")
        lines.append("")
        lines.append("  term          numerator   printed   agreement    denominator   printed   agreement")
        for term, num, num_p, den, den_p in zip(terms, eq.numerator.terms(), eq.printed_numerator,
                                                eq.denominator.terms(), eq.printed_denominator):
            lines.append(f"  {term:12}  {float(num):9.6f}   {num_p:7}   {agreement(float(num), num_p):9}    "
                         f"{float(den):11.6f}   {den_p:7}   {agreement(float(den), den_p)}")
    lines += ["", "  term          series form     printed      agreement   exact Taylor"]
    for term, value, printed, exact in zip(terms, eq.series.terms(), eq.printed_series, eq.taylor.terms()):
        lines.append(f"  {term:12}  {value:+.4e}     {printed:>10}   {agreement(value, printed):9}   {exact:+.4e}")
    suppressed = eq.series.terms()[eq.suppressed]
    rounded = at_printed_precision(suppressed, eq.printed_series[eq.suppressed])
    exact = eq.taylor.terms()[eq.suppressed]
    stage = "first" if eq.suppressed == 1 else "second"
    lines += [
        "",
        f"  suppression of the {stage}-stage error (1 / coefficient), printed {eq.printed_suppression}",
        f"    {'series form, coefficient at printed precision':50}{1 / abs(rounded):8.2f}   "
        f"{agreement(1 / abs(rounded), eq.printed_suppression)}",
        f"    {'series form, full coefficient':50}{1 / abs(suppressed):8.2f}   "
        f"{agreement(1 / abs(suppressed), eq.printed_suppression)}",
        f"    {'exact Taylor coefficient':50}{1 / abs(exact):8.2f}   "
        f"{agreement(1 / abs(exact), eq.printed_suppression)}",
    ]
    return "\n".join(lines)


FIG7_PHASES = tuple(x / 2 for x in range(1, 13))  # 3 sigma phase in degrees


def fig7_rows(sigma_a=0.01, duty=0.5, phases=FIG7_PHASES):
    return [(phase, *(table1_db(mixer, 3, sigma_a, math.radians(phase) / 3, duty, three_sigma=True)
                      for mixer in ("6P", "14P"))) for phase in phases]


def fig7_report(sigma_a=0.01, duty=0.5):
    check_sigma(sigma_a, "sigma A", GAIN_SIGMA_MAX)
    lines = [
        f"Fig. 7: HRR3 at 3 sigma against the 3 sigma LO phase error, sigma A = {sigma_a * 100:g} %, d = {duty:g}",
        "",
        "  3 sigma phase (deg)   6P HRR3 (dB)   14P HRR3 (dB)",
    ]
    for phase, six, fourteen in fig7_rows(sigma_a, duty):
        lines.append(f"  {phase:19.2f}   {six:12.2f}   {fourteen:13.2f}")
    lines += [
        "",
        f"  6P reaches 36 dB at a 3 sigma phase error of {fig7_phase('6P', 36, sigma_a, duty):.3f} deg (paper 3.6)",
        f"  14P reaches 43 dB at a 3 sigma phase error of {fig7_phase('14P', 43, sigma_a, duty):.3f} deg (paper 1.6)",
    ]
    return "\n".join(lines)


def fig7_plot(path, sigma_a=0.01, duty=0.5):
    try:
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
    except ImportError:
        raise EquationError("the plot needs matplotlib, the project's 'plot' extra "
                            "(pip install -e '.[plot]')") from None
    phases = np.linspace(0.25, 6, 116)
    figure, axes = pyplot.subplots(figsize=(6, 4))
    for mixer, target in (("6P", 36), ("14P", 43)):
        values = [table1_db(mixer, 3, sigma_a, math.radians(x) / 3, duty, three_sigma=True) for x in phases]
        axes.plot(phases, values, label=f"{mixer}-HRM")
        crossing = fig7_phase(mixer, target, sigma_a, duty)
        axes.plot([crossing], [target], "o", color=axes.lines[-1].get_color())
        axes.annotate(f"{target} dB at {crossing:.2f} deg", (crossing, target), textcoords="offset points",
                      xytext=(8, 6))
    axes.set_xlabel("3 sigma LO phase error (deg)")
    axes.set_ylabel("HRR3 (dB)")
    axes.set_title(f"Table I HRR3 at 3 sigma, sigma A = {sigma_a * 100:g} %")
    axes.grid(True, alpha=0.4)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def montecarlo_report(structure="project", sigma_a=0.01, line_3sigma_deg=3.6, quad_3sigma_deg=0.0,
                      samples=40000, seed=1, targets=(36.0, 40.0), duty=0.5):
    paths, step = structure_paths(structure)
    draws = Draws.make(paths, line_count(step), samples, seed)
    limit = 3 * math.degrees(PHASE_SIGMA_MAX)
    sigma_line = math.radians(check_sigma(line_3sigma_deg, "3 sigma line phase error in degrees", limit)) / 3
    sigma_quad = math.radians(check_sigma(quad_3sigma_deg, "3 sigma quad phase error in degrees", limit)) / 3
    spreads, image = monte_carlo(paths, step, draws, sigma_a, sigma_line, sigma_quad, duty=duty)
    # Table I takes the phase error of a quad, which is the mean of its two independent lines
    sigma_phi = math.sqrt(sigma_line ** 2 / 2 + sigma_quad ** 2)
    active = sum(1 for p in paths if p.role != "dummy")
    lines = [
        f"equation Monte Carlo, {structure}: {STRUCTURES[structure]}",
        f"{active} paths carrying current, {len(paths) - active} dummy quads, {line_count(step)} LO lines, "
        f"{samples} samples, seed {seed}, d = {duty:g}",
        f"sigma A per path {sigma_a * 100:.3f} %, 3 sigma phase per line {line_3sigma_deg:.3f} deg, "
        f"per quad of its own {quad_3sigma_deg:.3f} deg, so sigma phi of a quad {math.degrees(sigma_phi):.4f} deg",
        "",
        "  HRR (dB)                                  HRR3      HRR5",
    ]

    def row(label, values):
        lines.append(f"  {label:40}" + "".join(f"{db_text(v, 8)}  " for v in values))

    order = sorted(spreads)
    row("mean of dB", [spreads[n].mean for n in order])
    row("sigma of dB", [spreads[n].sigma for n in order])
    row("mean - 3 sigma", [spreads[n].floor for n in order])
    row("power mean", [spreads[n].power_mean for n in order])
    row("Table I at sigma A, sigma phi of a quad", [table1_db("6P", n, sigma_a, sigma_phi, duty) for n in order])
    row("Table I at sigma A, sigma phi of a line", [table1_db("6P", n, sigma_a, sigma_line, duty) for n in order])
    row("first order, the larger mean of the two",
        [power_db(max(first_order_power(paths, step, n, sigma_a, sigma_line, sigma_quad, duty))) for n in order])
    row("Table I 3 sigma form, quad", [table1_db("6P", n, sigma_a, sigma_phi, duty, True) for n in order])
    row("Table I 3 sigma form, line", [table1_db("6P", n, sigma_a, sigma_line, duty, True) for n in order])
    lines.append("")
    sets = len(spreads[order[0]].set_floors())
    enough = sets >= SETS
    if enough:
        lines.append(f"  mean - 3 sigma of {sets} sets of {SET_SIZE} samples")
        for label, q in (("least", 0), ("2.5 %", 2.5), ("median", 50), ("97.5 %", 97.5), ("greatest", 100)):
            row(label, [float(np.percentile(spreads[n].set_floors(), q)) for n in order])
    else:
        lines.append(f"  sets of {SET_SIZE}: not reported, {samples} samples make {sets} "
                     f"and a 2.5 % point needs {SETS}")
    lines += ["", f"  image rejection: mean {image.mean:.2f} dB, least {float(np.min(image.hrr_db)):.2f} dB", ""]
    lines.append("  3 sigma phase error per line (deg) at which          HRR3      HRR5")
    unreached = False
    for target in targets:
        statistics = [("floor", f"mean - 3 sigma reaches {target:g} dB")]
        if enough:
            statistics.append(("set", f"2.5 % of 40-sample sets reach {target:g} dB"))
        for statistic, label in statistics:
            values = [phase_for_floor(paths, step, draws, sigma_a, target, n, statistic, duty, sigma_quad)
                      for n in order]
            unreached = unreached or None in values
            lines.append(f"  {label:48}" + "".join(
                f"{'none':>8}  " if v is None else f"{v:8.3f}  " for v in values))
    if unreached:
        lines.append("  none: the other errors alone keep the statistic below the target")
    return "\n".join(lines)


def faults_report(unit_error=0.10, drawn_unit_error=None, sigma_a=0.01, line_3sigma_deg=3.6,
                  samples=40000, seed=1):
    paths, step = structure_paths("project")
    lines = ["fault predictions, exact composite of the project's paths, no random error", ""]

    # centre-path segment cut
    lines.append("  centre path (0, 0) cut from 7 to 5 segment units      HRR3 (dB)   HRR5 (dB)")
    cases = (("none", ()), ("I and Q channels", ("I", "Q")), ("I channel only", ("I",)))
    for label, channels in cases:
        gains = segment_cut_gains(paths, 7, 5, channels)
        lines.append(f"    {label:50}{db_text(hrr_db(paths, 3, step, path_gain=gains), 9)}   "
                     f"{db_text(hrr_db(paths, 5, step, path_gain=gains), 9)}")

    # rppd unit
    errors = [("unit resistance +%g %%" % (unit_error * 100), unit_error)]
    if drawn_unit_error is not None:
        errors.append((f"drawn 10 % long, resistance {drawn_unit_error * 100:+.3f} %", drawn_unit_error))
    for label, error in errors:
        lines += ["", f"  one rppd unit of an I+ divider, {label}",
                  "    unit in     I+ pair (%)   differential pair (%)   resultant (%)   CMI / input"]
        for divider in ("IP25", "IP35"):
            for resistor in ("R1", "R2"):
                fault = rppd_fault(error, divider, resistor)
                lines.append(f"    {divider} {resistor}   {fault.pair_pct:+11.3f}   {fault.differential_pct:+21.3f}   "
                             f"{fault.resultant_pct:+13.5f}   {fault.common:+.5f}")

    # signal-free paths and LO load
    lines += ["", "  switch units on each LO pair"]
    variants = (("active", "signal-free paths built active"), ("omit", "signal-free paths left out"),
                ("dummy", "dummy quads at the signal-free positions"))
    for variant, label in variants:
        loads = lo_loads(two_stage_paths(PRE_6P, SEGMENT_UNITS, STEP_6P, signal_free=variant))
        text = "   ".join(f"{a}/{b}: {float(units):g}" for (a, b), units in loads.items())
        lines.append(f"    {label:42} {text}")
    built = two_stage_paths(PRE_6P, SEGMENT_UNITS, STEP_6P, signal_free="active")
    lines.append(f"    HRR3 with no error: built active {db_text(hrr_db(built, 3, step)).strip()} dB, "
                 f"project {db_text(hrr_db(paths, 3, step)).strip()} dB")
    sigma_line = math.radians(line_3sigma_deg) / 3
    for label, structure in (("project", paths), ("built active", built)):
        draws = Draws.make(structure, line_count(step), samples, seed)
        spreads, _ = monte_carlo(structure, step, draws, sigma_a, sigma_line)
        lines.append(f"    {label:13} sigma A {sigma_a * 100:g} %, 3 sigma line {line_3sigma_deg:g} deg: "
                     f"HRR3 power mean {spreads[3].power_mean:.2f} dB, mean - 3 sigma {spreads[3].floor:.2f} dB")

    lines += ["", "  even LO lines late by theta against the odd ones",
              "    theta (deg)   HRR3 exact (dB)   20 log(2/theta) (dB)"]
    for theta in (0.27, 0.54, 1.0, 1.82, 3.6):
        exact = hrr_db(paths, 3, step, line_phase=skew_lines(step, math.radians(theta)))
        lines.append(f"    {theta:11.2f}   {exact:15.2f}   {20 * math.log10(2 / math.radians(theta)):20.2f}")
    return "\n".join(lines)
