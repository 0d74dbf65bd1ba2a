import math
from dataclasses import dataclass

import numpy as np

from .bands import BAND_HZ, band_for, boundaries
from .hrr import TARGET_DB, hrr_from_covariance
from .model import DUTY_ENDS, FIT_SAMPLES, predict, stage_key, stage_point
from .structure import LogenError

RESIDUAL_LIMIT_DEG = 0.15
POWER_BUDGET_UW = 9270.0  # the LO's share of the block's 20 mW at ff_cold, row lo_power
BUDGET_CORNER = "ff_cold"
MODEL_CORNERS = ("tt", "ss_hot", "ff_cold")
BOUNDARY_CORNERS = ("ss_hot", "ff_cold")
GAIN_SIGMA = 0.01  # path gain sigma of the cells' rows
HRR_DRAWS = 10000


@dataclass
class PointFigures:
    corner: str
    freq_hz: float
    band: int
    line_sigma_deg: float
    quad_sigma_deg: float
    hrr3_db: float
    hrr5_db: float
    residual_deg: float
    shares: list


@dataclass
class Choice:
    design: dict
    residual_deg: float  # worst over corners, band edges, boundaries and duty-cycle ends
    hrr_db: float  # worst HRR3 or HRR5 mean - 3 sigma over the six points
    power_uw: float  # at ff_cold and 864 MHz: corrector stages and line drivers
    points: list = None
    refused: str = ""

    @property
    def meets_hrr(self):
        return not self.refused and self.hrr_db >= TARGET_DB and self.residual_deg <= RESIDUAL_LIMIT_DEG

    @property
    def meets(self):
        return self.meets_hrr and self.power_uw <= POWER_BUDGET_UW


def point_figures(model, design, drivers, corner, freq, draws=HRR_DRAWS):
    """HRR at one corner and band edge at the worse duty-cycle end, from the line-error covariance."""
    band = band_for(freq, design["bands"])
    if (corner, float(freq)) not in drivers:
        raise LogenError(f"no driver study at {corner}, {freq / 1e6:g} MHz")
    driver = drivers[(corner, float(freq))]
    worst = None
    for duty in DUTY_ENDS:
        prediction = predict(model, design, corner, freq, duty, band)
        if prediction.samples < FIT_SAMPLES:
            raise LogenError(f"{corner}, {freq / 1e6:g} MHz: a stage sigma rests on {prediction.samples} mismatch "
                             f"samples, not {FIT_SAMPLES} or more")
        covariance = prediction.covariance + driver.covariance
        result = hrr_from_covariance(covariance, residual_deg=prediction.vector, sigma_a=GAIN_SIGMA,
                                           draws=draws)
        quad = [(covariance[k, k] + covariance[k + 4, k + 4] + 2 * covariance[k, k + 4]) / 4 for k in range(4)]
        stage_part = float(np.trace(prediction.covariance)) / float(np.trace(covariance))
        shares = [share * stage_part for share in prediction.shares] + [1 - stage_part]
        figures = PointFigures(corner, freq, band, float(np.sqrt(np.mean(np.diag(covariance)))),
                               float(np.sqrt(np.mean(quad))), result.harmonics[3].floor, result.harmonics[5].floor,
                               prediction.errors[-1], shares)
        if worst is None or min(figures.hrr3_db, figures.hrr5_db) < min(worst.hrr3_db, worst.hrr5_db):
            worst = figures
    return worst


def assess(model, design, drivers, corners=MODEL_CORNERS, draws=HRR_DRAWS):
    try:
        points = [point_figures(model, design, drivers, corner, freq, draws) for corner in corners
                  for freq in BAND_HZ]
        residual = max(point.residual_deg for point in points)
        # every stage must lock at each boundary in both bands; the residual there comes from the cascade runs
        # and the bands bench, since stage 1 has its own runs only at the six points
        for freq, lower, upper in boundaries(design["bands"]):
            for band in (lower, upper):
                for corner in BOUNDARY_CORNERS:
                    for unit in set(design["units"]):
                        stage_point(model, "pc8", corner, stage_key(design, unit), freq, band)
        top = max(BAND_HZ)
        if (BUDGET_CORNER, top) not in drivers:
            raise LogenError(f"no driver study at {BUDGET_CORNER}, {top / 1e6:g} MHz")
        power = predict(model, design, BUDGET_CORNER, top, 0.5).power_uw + drivers[(BUDGET_CORNER, top)].power_uw
    except LogenError as error:
        return Choice(design, math.inf, -math.inf, math.inf, refused=str(error))
    hrr = min(min(point.hrr3_db, point.hrr5_db) for point in points)
    return Choice(design, residual, hrr, power, points)


MAX_STAGES = 4


def unit_lists(units, stage_counts=range(2, MAX_STAGES + 1)):
    """Stage units that never shrink along the cascade and take at most two sizes, since the cells are
    pc8 and the larger pc8last."""
    lists = []
    for stages in stage_counts:
        for small in units:
            for large in units:
                if large < small:
                    continue
                for count in ([stages] if large == small else range(1, stages)):
                    lists.append([small] * (stages - count) + [large] * count)
    return lists


def candidates(model, bands, stage_counts=range(2, MAX_STAGES + 1)):
    seen = sorted({(key[2], key[3]) for key in model if key[0] == "pc8"})
    ratios = sorted({ratio for ratio, _ in seen})
    designs = []
    for ratio in ratios:
        units = sorted(unit for r, unit in seen if r == ratio)
        for stage_units in unit_lists(units, stage_counts):
            designs.append({"stages": len(stage_units), "units": stage_units, "ratio": ratio, "bands": bands})
    return designs


HRR_TIE_DB = 0.25  # well inside the model's own spread: 20 samples leave each stage sigma about 16 % uncertain


def choose(choices):
    """Least power among the designs that meet every limit.

    Where none does, the least power among those that meet the HRR measure and the residual. Where none of
    those either, the nearest: among the designs that meet the residual (or all, if none does), the least
    power of those within HRR_TIE_DB of the highest HRR measure. The report says what is missed."""
    if not choices:
        raise LogenError("no design to choose from")
    for group in ([c for c in choices if c.meets], [c for c in choices if c.meets_hrr]):
        if group:
            return min(group, key=lambda c: (c.power_uw, c.design["stages"]))
    usable = [choice for choice in choices if not choice.refused]
    if not usable:
        raise LogenError("every design was refused: " + choices[0].refused)
    usable = [c for c in usable if c.residual_deg <= RESIDUAL_LIMIT_DEG] or usable
    best = max(c.hrr_db for c in usable)
    return min([c for c in usable if c.hrr_db >= best - HRR_TIE_DB], key=lambda c: (c.power_uw, -c.hrr_db))


def tradeoff(choices):
    """The candidates that no other beats on both the HRR measure and power, least power first."""
    usable = [c for c in choices if not c.refused]
    front = [c for c in usable if not any(o.hrr_db >= c.hrr_db and o.power_uw <= c.power_uw and
                                           (o.hrr_db > c.hrr_db or o.power_uw < c.power_uw) for o in usable)]
    return sorted(front, key=lambda c: c.power_uw)


def design_of(section):
    stages, large = section["stages"], section.get("large_stages", 1)
    units = [section["pc8"]["unit_w_um"]] * (stages - large) + [section["pc8last"]["unit_w_um"]] * large
    return {"stages": stages, "units": units, "ratio": section["pc8"]["ratio"], "bands": section.get("bands")}


def design_name(design):
    return f"N {design['stages']}, L/S {design['ratio']:g}, units " + "/".join(f"{u:g}" for u in design["units"]) + " um"
