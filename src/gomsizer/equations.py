import math
from dataclasses import dataclass, replace
from fractions import Fraction
from numbers import Real

from scipy.optimize import brentq

from .paths import CHANNEL_OFFSET, RATIO_6P, pair_loads, segment_units, split_units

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

SEGMENT_UNITS = segment_units(RATIO_6P)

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


def db_text(value, width=7):
    return f"{'inf':>{width}}" if math.isinf(value) else f"{value:{width}.2f}"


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
    return pair_loads(paths)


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
