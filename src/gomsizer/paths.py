import cmath
import math
from dataclasses import dataclass, replace
from fractions import Fraction
from numbers import Real

RATIO_6P = (Fraction(4), Fraction(28, 5), Fraction(4))  # 4 : 5.6 : 4 of the white-space transmitter paper
MAX_SEGMENT_UNITS = 16
RATIO_TOLERANCE = 1e-3  # a segment's realised ratio against the one asked for
RESULTANT_TOLERANCE = 3e-4  # resultant against 1 : sqrt 2 : 1
LINES = 8
STEP_DEG = 45
CHANNEL_OFFSET = {"I": 0, "Q": -1}  # in quarter turns; Q leads, so I = cos and Q = sin give f_LO + f_BB

# PRE-GAIN DIVIDERS
UNITS = 5  # rppd units a divider
DIVIDERS = ("IP25", "IP35", "IN25", "IN35", "QP25", "QP35", "QN25", "QN35")
PHASES = {
    "IP": ("BBIP", "CMI"),
    "IN": ("BBIN", "CMI"),
    "QP": ("BBQP", "CMQ"),
    "QN": ("BBQN", "CMQ"),
}


class PathError(ValueError):
    pass


def r1_units(divider):
    return 3 if divider.endswith("25") else 2


def r2_units(divider):
    return UNITS - r1_units(divider)


def divider_nets(divider):
    source, common = PHASES[divider[:2]]
    return {"input": source, "output": "A" + divider, "common": common}


# SEGMENT UNITS

def check_ratio(ratio):
    values = tuple(ratio)
    if len(values) != 3:
        raise PathError(f"a post-gain ratio has three segments (outer, centre, outer), got {len(values)}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
            shown = f"{float(value):g}" if isinstance(value, Real) and not isinstance(value, bool) else repr(value)
            raise PathError(f"every segment of the ratio must be a positive number; {shown} would need "
                                f"zero or fewer units")
    if values[0] != values[2]:
        raise PathError(f"the outer segments must be equal, got {values[0]} and {values[2]}")
    return values


def segment_units(ratio=RATIO_6P, max_units=MAX_SEGMENT_UNITS, tolerance=RATIO_TOLERANCE):
    """Smallest whole unit counts whose ratio lies within tolerance of the one asked for."""
    ratio = check_ratio(ratio)
    least = min(ratio)
    for base in range(1, max_units + 1):
        scale = base / least
        units = tuple(round(value * scale) for value in ratio)
        if max(units) > max_units:
            break
        errors = [abs(units[i] / units[1] / (ratio[i] / ratio[1]) - 1) for i in range(3)]
        if max(errors) <= tolerance:
            return units
    raise PathError(f"no whole unit counts of at most {max_units} give "
                        f"{':'.join(f'{float(v):g}' for v in ratio)} within {tolerance * 100:g} %")


def pre_gains():
    """a_j for j = -1, 0, +1 from the pre-gain dividers: 2/5, 3/5, 2/5."""
    return (Fraction(r2_units("IP25"), UNITS), Fraction(r2_units("IP35"), UNITS),
            Fraction(r2_units("IP25"), UNITS))


# PATH TABLE

@dataclass(frozen=True)
class PathRow:
    channel: str
    k: int  # post-gain segment
    j: int  # pre-gain node
    inputs: tuple  # gate nets (plus, minus)
    units: int
    steps: int  # LO phase in 45 degree steps, channel offset included
    lines: tuple  # LO lines (LOA, LOB) of the quad
    role: str  # "active" or "dummy"
    pre: Fraction

    @property
    def weight(self):
        return Fraction(0) if self.role == "dummy" else self.pre * self.units

    @property
    def load(self):
        return self.units

    @property
    def lo(self):
        return tuple(f"LO{line}" for line in self.lines)


def pregain_nodes(channel, j):
    gain = "35" if j == 0 else "25"
    return f"A{channel}P{gain}", f"A{channel}N{gain}"


def path_table(units, pre=None, channels=("I", "Q"), dummies=True):
    """Every path of the block; the two signal-free positions of a channel become dummy quads."""
    units = tuple(units)
    if len(units) != 3 or any(isinstance(u, bool) or not isinstance(u, int) or u < 1 for u in units):
        raise PathError(f"segment units must be three whole counts of at least 1, got {units!r}")
    pre = pre_gains() if pre is None else tuple(pre)
    rows = []
    for channel in channels:
        if channel not in CHANNEL_OFFSET:
            raise PathError(f"channels are I and Q, not {channel!r}")
        for k in (-1, 0, 1):
            for j in (-1, 0, 1):
                m = k + j
                signal_free = abs(m) == 2 and pre[0] == pre[2] and units[0] == units[2]
                if signal_free and not dummies:
                    continue
                steps = m + 2 * CHANNEL_OFFSET[channel]
                lines = (steps % LINES, (steps + LINES // 2) % LINES)
                role = "dummy" if signal_free else "active"
                inputs = ("VSS", "VSS") if signal_free else pregain_nodes(channel, j)
                rows.append(PathRow(channel, k, j, inputs, units[k + 1], steps, lines, role, pre[j + 1]))
    return balance_dummies(rows)


def split_units(total, count):
    """Whole units for count dummies adding to total, as even as they can be, the larger ones last."""
    base, extra = divmod(total, count)
    return [base] * (count - extra) + [base + 1] * extra


def balance_dummies(rows):
    carried = pair_loads([row for row in rows if row.role == "active"])
    heaviest = max(carried.values())
    positions = {}
    for index, row in enumerate(rows):
        if row.role == "dummy":
            positions.setdefault(tuple(sorted(row.lines)), []).append(index)
    balanced = list(rows)
    for pair, indices in positions.items():
        for index, count in zip(indices, split_units(heaviest - carried.get(pair, 0), len(indices))):
            balanced[index] = replace(rows[index], units=count)
    return [row for row in balanced if row.units > 0]


def pair_loads(rows):
    """Units of switch quads on each LO pair, even line first; a quad loads both of its lines alike."""
    loads = {}
    for row in rows:
        pair = tuple(sorted(row.lines))
        loads[pair] = loads.get(pair, 0) + row.load
    return dict(sorted(loads.items()))


def line_loads(rows):
    """Switch gates on each LO line: a unit's quad puts two on each of its lines."""
    loads = {line: 0 for line in range(LINES)}
    for row in rows:
        for line in row.lines:
            loads[line] += 2 * row.units
    return loads


def line_units(rows):
    """Active and dummy units on each LO line."""
    units = {line: [0, 0] for line in range(LINES)}
    for row in rows:
        for line in row.lines:
            units[line][row.role == "dummy"] += row.units
    return {line: tuple(counts) for line, counts in units.items()}


def check_loads(loads):
    heaviest = max(loads, key=lambda line: (loads[line], -line))
    lightest = min(loads, key=lambda line: (loads[line], line))
    if loads[heaviest] != loads[lightest]:
        raise PathError(f"LO lines are loaded unequally: LO{heaviest} carries {loads[heaviest]} switch gates, "
                            f"LO{lightest} {loads[lightest]}")
    return loads[heaviest]


# COMPOSITE AND RESULTANT

def composite(rows, channel="I"):
    """Weight of each LO phase m = k + j over the active paths of one channel."""
    weights = {}
    for row in rows:
        if row.channel == channel and row.role == "active":
            weights[row.k + row.j] = weights.get(row.k + row.j, 0) + row.weight
    return dict(sorted(weights.items()))


def resultant(weights):
    """Smallest whole numbers in the ratio of the composite weights."""
    values = [Fraction(value) for value in weights.values()]
    scale = math.lcm(*(value.denominator for value in values))
    common = math.gcd(*(int(value * scale) for value in values))
    return {m: int(Fraction(value) * scale / common) for m, value in weights.items()}


def resultant_error(weights):
    """Largest relative error of centre over outer against sqrt 2, with its sign."""
    centre = float(weights[0])
    errors = [centre / float(weights[m]) / math.sqrt(2) - 1 for m in (-1, 1)]
    return max(errors, key=abs)


def fundamental_factor(rows, channel="I"):
    """abs of the sum of the active weights at their LO phases, in unit transconductances."""
    total = sum(float(row.weight) * cmath.exp(-1j * math.radians(row.steps * STEP_DEG))
                for row in rows if row.channel == channel and row.role == "active")
    return abs(total)


def active_units(rows):
    return sum(row.units for row in rows if row.role == "active")


def dummy_units(rows):
    return sum(row.units for row in rows if row.role == "dummy")


def gate_counts(rows):
    """Transconductor gates on each pre-gain node, counting both devices of a unit."""
    counts = {}
    for row in rows:
        if row.role == "active":
            for net in row.inputs:
                counts[net] = counts.get(net, 0) + row.units
    return dict(sorted(counts.items()))


@dataclass(frozen=True)
class Plan:
    ratio: tuple
    units: tuple
    rows: list
    weights: dict
    resultant: dict
    error: float
    loads: dict
    load: int


def plan(ratio=RATIO_6P, max_units=MAX_SEGMENT_UNITS, tolerance=RATIO_TOLERANCE,
         resultant_tolerance=RESULTANT_TOLERANCE):
    ratio = check_ratio(ratio)
    units = segment_units(ratio, max_units, tolerance)
    rows = path_table(units)
    weights = composite(rows, "I")
    if composite(rows, "Q") != weights:
        raise PathError("the I and Q channels have different composite weights")
    error = resultant_error(weights)
    if abs(error) > resultant_tolerance:
        raise PathError(f"units {units} give a resultant {error * 100:+.4f} % from 1 : sqrt 2 : 1, "
                            f"beyond {resultant_tolerance * 100:g} %")
    loads = line_loads(rows)
    return Plan(ratio, units, rows, weights, resultant(weights), error, loads, check_loads(loads))

