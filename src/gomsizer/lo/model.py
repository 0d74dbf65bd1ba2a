import math
from dataclasses import dataclass

import numpy as np

from .bands import band_for
from .hrr import MIN_SAMPLES, line_statistics
from .structure import PHASES, LogenError

FIT_SAMPLES = 20  # mismatch samples behind a fitted sigma
DUTY_ENDS = (0.48, 0.52)


# CORRECTOR MODEL

LOCK_DRIFT_DEG = 0.2
LOCK_ERROR_DEG = 10.0


def circulant(column):
    column = np.asarray(column, dtype=float)
    return np.array([[column[(i - j) % PHASES] for j in range(PHASES)] for i in range(PHASES)])


def centre(vector):
    vector = np.asarray(vector, dtype=float)
    return vector - vector.mean()


def locked(record):
    return record["drift_deg"] <= LOCK_DRIFT_DEG and max(abs(e) for e in record["output_deg"]) < LOCK_ERROR_DEG


@dataclass
class StagePoint:
    """The fitted transfer of one stage at one corner and frequency."""
    column: list
    sigma_deg: float
    power_uw: float
    locked: bool
    fit_residual_deg: float
    samples: int = 0

    def transfer(self):
        return circulant(self.column)


def point_key(record):
    return (record["dut"], record["corner"], float(record["ratio"]), float(record["unit_w_um"]), record["band"],
            float(record["freq_hz"]))


def fit_point(plain, samples):
    rows, values = [], []
    for record in plain:
        inputs = centre(record["input_deg"])
        outputs = centre(record["output_deg"])
        for i in range(PHASES):
            rows.append([inputs[(i - j) % PHASES] for j in range(PHASES)])
            values.append(outputs[i])
    column = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)[0]
    transfer = circulant(column)
    residual = max(float(np.max(np.abs(centre(transfer @ centre(r["input_deg"]) - centre(r["output_deg"])))))
                   for r in plain)
    sigma = 0.0
    if len(samples) >= 2:
        added = np.array([centre(centre(r["output_deg"]) - transfer @ centre(r["input_deg"])) for r in samples])
        sigma = float(np.sqrt(np.mean(np.var(added, axis=0, ddof=1))))
    is_locked = all(locked(r) for r in plain + samples)
    power = float(np.mean([r["power_uw"] for r in plain]))
    return StagePoint(list(map(float, column)), sigma, power, is_locked, residual, len(samples))


def fit(records):
    """Stage points from the runs: each needs two or more plain runs, samples are optional."""
    groups, ties = {}, {}
    for record in records:
        if record.get("pattern") == "tie":
            ties[point_key(record)] = record
            continue
        groups.setdefault(point_key(record), ([], []))[1 if record["seed"] else 0].append(record)
    model = {("tie",) + key: centre(record["output_deg"]) for key, record in ties.items()}
    for key, (plain, samples) in groups.items():
        if not plain:
            raise LogenError(f"no plain run at {describe(key)}; mismatch samples alone cannot be fitted")
        if 0 < len(samples) < FIT_SAMPLES:
            raise LogenError(f"{describe(key)} has {len(samples)} mismatch samples; a fitted sigma needs "
                             f"{FIT_SAMPLES} or more")
        if len(plain) < 2:
            model[key] = StagePoint([0.0] * PHASES, 0.0, plain[0]["power_uw"], all(locked(r) for r in plain),
                                    float("nan"), len(samples))
            continue
        model[key] = fit_point(plain, samples)
    return model


def describe(key):
    dut, corner, ratio, unit, band, freq = key[-6:]
    return f"{dut} L/S {ratio:g}, unit {unit:g} um, {corner}, band {band}, {freq / 1e6:g} MHz"


# PREDICTION

def divider_error(duty):
    """Lag of the 90 and 270 degree divider outputs: LON rises (duty - 0.5) reference periods late."""
    if not 0 < duty < 1:
        raise LogenError(f"duty cycle {duty!r} is not between 0 and 1")
    return (duty - 0.5) * 180.0


def first_stage_input(duty, quadrature=None):
    """Errors of stage 1's inputs X0..X7: each odd input carries the even phase below it."""
    delta = divider_error(duty) if quadrature is None else quadrature
    even = [0.0, delta, 0.0, delta]
    return list(centre([even[k // 2] - (45.0 if k % 2 else 0.0) for k in range(PHASES)]))


def stage_point(model, dut, corner, stage, freq, band):
    """The fitted point at freq in one band, interpolated between measured frequencies of that band."""
    key_base = (dut, corner, float(stage["ratio"]), float(stage["unit_w_um"]), band)
    measured = sorted(key[5] for key in model if len(key) == 6 and key[:5] == key_base)
    if not measured:
        raise LogenError(f"no runs of {describe(key_base + (freq,))}")
    name = describe(key_base + (freq,))
    fitted = [f for f in measured if not math.isnan(model[key_base + (f,)].fit_residual_deg)]
    below = [f for f in fitted if f <= freq]
    above = [f for f in fitted if f >= freq]
    if not below or not above:
        raise LogenError(f"{name}: no fitted frequency on both sides")
    low, high = max(below), min(above)
    if not all(model[key_base + (f,)].locked for f in measured if low <= f <= high):
        raise LogenError(f"{name}: the stage loses lock between {low / 1e6:g} and {high / 1e6:g} MHz")
    if low == high:
        return model[key_base + (low,)]
    weight = (freq - low) / (high - low)
    a, b = model[key_base + (low,)], model[key_base + (high,)]
    mix = lambda x, y: (1 - weight) * x + weight * y
    return StagePoint([mix(x, y) for x, y in zip(a.column, b.column)], mix(a.sigma_deg, b.sigma_deg),
                      mix(a.power_uw, b.power_uw), True, max(a.fit_residual_deg, b.fit_residual_deg),
                      min(a.samples, b.samples))


def stage_key(design, unit):
    return {"ratio": design["ratio"], "unit_w_um": unit}


@dataclass
class Prediction:
    errors: list  # largest systematic error after each stage, stage 1 input first
    sigma: list  # random sigma per line after each stage
    power_uw: float
    vector: list  # systematic error of each line after the last stage
    covariance: object  # of the last stage's outputs, deg^2
    shares: list  # each stage's part of the output variance
    samples: int  # fewest mismatch samples behind a stage's sigma


def predict(model, design, corner, freq, duty, band=None, quadrature=None):
    if band is None:
        band = band_for(freq, design["bands"])
    units = design["units"]
    points = [stage_point(model, "pc8", corner, stage_key(design, unit), freq, band) for unit in units]
    projector = np.eye(PHASES) - np.ones((PHASES, PHASES)) / PHASES
    vector = np.array(first_stage_input(duty, quadrature))
    covariance = np.zeros((PHASES, PHASES))
    own = []
    errors, sigma = [float(np.max(np.abs(vector)))], [0.0]
    tie_key = ("tie", "pc8", corner, float(design["ratio"]), float(units[0]), band, float(freq))
    if tie_key not in model:
        raise LogenError(f"no stage-1 run of {describe(tie_key)}")
    for index, point in enumerate(points):
        transfer = point.transfer()
        if index == 0:
            # the 45 degree step is far outside the linear range, so stage 1 takes its own run
            # and only the duty-cycle part goes through the fitted transfer
            step = vector - np.array(first_stage_input(0.5, 0.0))
            vector = centre(model[tie_key] + transfer @ step)
        else:
            vector = centre(transfer @ vector)
        added = point.sigma_deg ** 2 * np.eye(PHASES)
        own = [projector @ transfer @ c @ transfer.T @ projector for c in own] + [projector @ added @ projector]
        covariance = projector @ (transfer @ covariance @ transfer.T + added) @ projector
        errors.append(float(np.max(np.abs(vector))))
        sigma.append(float(np.sqrt(np.max(np.diag(covariance)))))
    total = float(np.trace(covariance)) or 1.0
    shares = [float(np.trace(c)) / total for c in own]
    return Prediction(errors, sigma, sum(point.power_uw for point in points), list(map(float, vector)),
                      covariance, shares, min(point.samples for point in points))


# LINE DRIVERS

@dataclass
class DriverPoint:
    covariance: object  # deg^2 that the drivers add to the lines
    power_uw: float
    samples: int


def driver_points(document, source="driver runs"):
    """The drivers' own covariance and power at each corner and band edge of the line-driver study, which
    ran them behind the corrector stages; line k reads ring node k + 4."""
    records = document.get("study_runs") if isinstance(document, dict) else None
    if not isinstance(records, list) or not records:
        raise LogenError(f"{source}: no study_runs")
    points = {}
    keys = sorted({(r["corner"], float(r["freq_hz"])) for r in records})
    for corner, freq in keys:
        group = [r for r in records if r["corner"] == corner and float(r["freq_hz"]) == freq]
        samples = [r for r in group if r["seed"]]
        plain = [r for r in group if not r["seed"]]
        if len(plain) != 1 or len(samples) < MIN_SAMPLES:
            raise LogenError(f"{source}: {corner}, {freq / 1e6:g} MHz has {len(plain)} plain runs and "
                             f"{len(samples)} samples, not one and at least {MIN_SAMPLES}")
        added = np.array([np.array(r["errors_deg"]) - np.roll(np.array(r["last_deg"]), -PHASES // 2)
                          for r in samples])
        statistics = line_statistics(added, f"{source}: drivers at {corner}, {freq / 1e6:g} MHz")
        points[(corner, freq)] = DriverPoint(statistics.circulant, float(plain[0]["lodrv_uw"]), len(samples))
    return points
