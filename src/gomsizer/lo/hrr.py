import json
import math
from dataclasses import dataclass, replace
from numbers import Real

import numpy as np

from ..equations import GAIN_SIGMA_MAX, SET_SIZE, SETS, check_sigma, db_text, line_count, power_db, worst_harmonic
from ..montecarlo import Draws, Spread, larger_magnitude, sample_sidebands, structure_paths

LINES = 8
HARMONICS = (3, 5)
TARGET_DB = 39.0  # HRR3 and HRR5 mean - 3 sigma at every corner and band edge
GUIDE_QUAD_SIGMA_DEG = 0.27
MIN_SAMPLES = 20
DRAWS = 40000
SEED = 1
SLACK = 1e-9  # relative slack of the symmetry and eigenvalue checks
FACTOR_DIAGONAL = 2 * SLACK  # added to the covariance before its factor, in parts of its trace
STRUCTURE = "project"


class LohrrError(ValueError):
    pass


# LINE ERRORS AND COVARIANCE

def sample_array(errors, name="line errors"):
    """Rows of eight line errors in degrees, at least MIN_SAMPLES of them."""
    try:
        array = np.array(errors, dtype=float)
    except (TypeError, ValueError):
        raise LohrrError(f"{name}: every sample must be {LINES} numbers in degrees") from None
    if array.ndim != 2 or array.shape[1] != LINES:
        raise LohrrError(f"{name}: every sample must be {LINES} numbers in degrees, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise LohrrError(f"{name}: a sample holds a value that is not finite")
    if len(array) < MIN_SAMPLES:
        raise LohrrError(f"{name}: a covariance needs at least {MIN_SAMPLES} samples, got {len(array)}")
    return array


def circulant(covariance):
    """Average of the covariance over the eight rotations of the lines."""
    lags = [np.mean([covariance[k, (k + lag) % LINES] for k in range(LINES)]) for lag in range(LINES)]
    return np.array([[lags[(j - i) % LINES] for j in range(LINES)] for i in range(LINES)])


@dataclass(frozen=True)
class LineStatistics:
    samples: int
    mean: np.ndarray  # deg
    raw: np.ndarray  # deg^2
    circulant: np.ndarray  # deg^2


def line_statistics(errors, name="line errors"):
    array = sample_array(errors, name)
    raw = np.cov(array, rowvar=False)
    return LineStatistics(len(array), array.mean(axis=0), raw, circulant(raw))


def check_covariance(matrix, name="covariance"):
    """An 8 x 8 symmetric, positive semi-definite matrix in deg^2."""
    try:
        array = np.array(matrix, dtype=float)
    except (TypeError, ValueError):
        raise LohrrError(f"{name} must be an {LINES} x {LINES} matrix of numbers in deg^2") from None
    if array.shape != (LINES, LINES):
        raise LohrrError(f"{name} must be {LINES} x {LINES}, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise LohrrError(f"{name} holds a value that is not finite")
    scale = float(np.max(np.abs(array)))
    asymmetry = float(np.max(np.abs(array - array.T)))
    if asymmetry > SLACK * scale:
        raise LohrrError(f"{name} is not symmetric (largest difference {asymmetry:.3g} deg^2)")
    array = (array + array.T) / 2
    eigenvalues = np.linalg.eigvalsh(array)
    if eigenvalues[0] < -SLACK * max(eigenvalues[-1], 0.0):
        raise LohrrError(f"{name} is not positive semi-definite (least eigenvalue {eigenvalues[0]:.3g} deg^2 "
                         f"against a largest of {eigenvalues[-1]:.3g})")
    return array


def pair_covariance(line_3sigma_deg, correlation=0.0):
    """Lines of equal sigma, each correlated with the line 180 degrees away and with no other."""
    if isinstance(line_3sigma_deg, bool) or not isinstance(line_3sigma_deg, Real) \
            or not math.isfinite(line_3sigma_deg) or line_3sigma_deg < 0:
        raise LohrrError(f"3 sigma line error must be a finite number of 0 or more degrees, got {line_3sigma_deg!r}")
    if isinstance(correlation, bool) or not isinstance(correlation, Real) or not -1 <= correlation <= 1:
        raise LohrrError(f"pair correlation must lie between -1 and 1, got {correlation!r}")
    sigma = line_3sigma_deg / 3
    matrix = np.eye(LINES)
    for k in range(LINES):
        matrix[k, (k + LINES // 2) % LINES] = correlation
    return sigma ** 2 * matrix


def line_sigmas(covariance):
    return np.sqrt(np.clip(np.diag(covariance), 0, None))


def pair_correlations(covariance):
    """Correlation of line k with line k + 4 for k = 0..3, NaN where a line has no spread."""
    values = []
    for k in range(LINES // 2):
        scale = math.sqrt(covariance[k, k] * covariance[k + 4, k + 4]) if covariance[k, k] > 0 \
            and covariance[k + 4, k + 4] > 0 else 0.0
        values.append(covariance[k, k + 4] / scale if scale else math.nan)
    return np.array(values)


def quad_sigmas(covariance):
    """Sigma of each quad's crossing, the mean of lines k and k + 4."""
    return np.array([math.sqrt(max((covariance[k, k] + covariance[k + 4, k + 4] + 2 * covariance[k, k + 4]) / 4, 0))
                     for k in range(LINES // 2)])


def factor(covariance):
    """Lower-triangular F with F F^T = covariance plus FACTOR_DIAGONAL of its trace on the diagonal.

    A sampled covariance is singular, since each sample has its mean removed, and so is the corrector model's.
    Cholesky of a singular matrix succeeds or fails by rounding, and the eigenvectors of the repeated eigenvalues
    of a circulant covariance are the LAPACK kernel's choice, so without the diagonal the same seed drew other
    samples on another processor. With it the matrix is positive definite, where the factor is unique. The
    diagonal exceeds the negative eigenvalue that check_covariance lets through, and adds 1.6e-8 of the mean line
    variance to each line's variance.
    """
    trace = float(np.trace(covariance))
    if trace <= 0:
        return np.zeros_like(covariance)
    return np.linalg.cholesky(covariance + FACTOR_DIAGONAL * trace * np.eye(len(covariance)))


# SYSTEMATIC RESIDUAL

def duty_residual(magnitude_deg):
    """The divider's duty-cycle pattern: even pairs at +-r, odd pairs at 0, line k + 4 with line k."""
    r = float(magnitude_deg)
    return np.array([r, 0.0, -r, 0.0, r, 0.0, -r, 0.0])


def residual_vector(residual_deg, mean=None):
    """None (zero), "mean" (of the samples), a magnitude r for the duty-cycle pattern, or eight values."""
    if residual_deg is None:
        return np.zeros(LINES)
    if isinstance(residual_deg, str):
        if residual_deg != "mean":
            raise LohrrError(f"residual is 'mean', a magnitude or {LINES} values in degrees, not {residual_deg!r}")
        if mean is None:
            raise LohrrError("residual 'mean' needs sampled line errors, not a covariance")
        return np.array(mean, dtype=float)
    if isinstance(residual_deg, Real) and not isinstance(residual_deg, bool):
        if not math.isfinite(residual_deg):
            raise LohrrError(f"residual magnitude must be finite, got {residual_deg!r}")
        return duty_residual(residual_deg)
    try:
        vector = np.array(residual_deg, dtype=float)
    except (TypeError, ValueError):
        vector = None
    if vector is None or vector.shape != (LINES,) or not np.all(np.isfinite(vector)):
        raise LohrrError(f"residual needs {LINES} finite values in degrees, got {residual_deg!r}")
    return vector


def parse_residual(text):
    """Command-line residual: 'mean', one magnitude, or eight comma-separated values."""
    if text is None or text == "mean":
        return text
    fields = [field.strip() for field in text.split(",")]
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise LohrrError(f"residual '{text}' is 'mean', a magnitude or {LINES} comma-separated values") from None
    if len(values) not in (1, LINES) or not all(math.isfinite(v) for v in values):
        raise LohrrError(f"residual '{text}' is 'mean', a magnitude or {LINES} comma-separated finite values")
    return values[0] if len(values) == 1 else values


# HRR FROM THE LINE ERRORS

@dataclass(frozen=True)
class Harmonic:
    n: int
    spread: Spread
    upper_power_db: float  # rejection of the mean power of the product at n f_LO + f_BB
    lower_power_db: float

    @property
    def mean(self):
        return self.spread.mean

    @property
    def sigma(self):
        return self.spread.sigma

    @property
    def floor(self):
        return self.spread.floor

    @property
    def set_point(self):
        return self.spread.set_point()


@dataclass(frozen=True)
class LoHrr:
    covariance: np.ndarray  # deg^2, as drawn from
    residual: np.ndarray  # deg
    sigma_a: float
    draws: int
    seed: int
    harmonics: dict  # n -> Harmonic
    statistics: LineStatistics = None

    def worst(self):
        """(n, mean - 3 sigma) of the worse harmonic; HRR3 wins a tie."""
        return worst_harmonic({n: harmonic.floor for n, harmonic in self.harmonics.items()})

    @property
    def passes(self):
        return self.worst()[1] >= TARGET_DB


def hrr_from_covariance(covariance_deg2, residual_deg=None, sigma_a=0.01, draws=DRAWS, seed=SEED):
    covariance = check_covariance(covariance_deg2)
    residual = residual_vector(residual_deg)
    sigma_a = check_sigma(sigma_a, "sigma A", GAIN_SIGMA_MAX)
    least = SETS * SET_SIZE
    if isinstance(draws, bool) or not isinstance(draws, int) or draws < least:
        raise LohrrError(f"the 2.5 % point of {SET_SIZE}-sample sets needs at least {least} draws, got {draws!r}")
    paths, step = structure_paths(STRUCTURE)
    unit = Draws.make(paths, line_count(step), draws, seed)
    gain = sigma_a * unit.gain
    line = np.radians(residual + unit.line @ factor(covariance).T)

    wanted, _ = sample_sidebands(paths, step, 1, gain, line)
    harmonics = {}
    for n in HARMONICS:
        upper, lower = sample_sidebands(paths, step, n, gain, line)
        spread = Spread(n, 20 * np.log10(np.abs(wanted) / larger_magnitude(upper, lower)))
        harmonics[n] = Harmonic(n, spread, power_db(float(np.mean(np.abs(upper / wanted) ** 2))),
                                power_db(float(np.mean(np.abs(lower / wanted) ** 2))))
    return LoHrr(covariance, residual, sigma_a, draws, seed, harmonics)


def hrr_from_samples(errors, residual_deg=None, sigma_a=0.01, draws=DRAWS, seed=SEED, name="line errors"):
    """HRR from sampled line errors (S x 8, deg) through their circulant covariance."""
    statistics = line_statistics(errors, name)
    residual = residual_vector(residual_deg, statistics.mean)
    result = hrr_from_covariance(statistics.circulant, residual, sigma_a, draws, seed)
    return replace(result, statistics=statistics)


def least_group(results):
    """(label, n, dB) of the group with the least worse harmonic; the first listed wins a tie."""
    if not results:
        raise LohrrError("no group to pick the least from")
    label, result = min(results, key=lambda item: item[1].worst()[1])
    return (label, *result.worst())


# RUN FILES

@dataclass(frozen=True)
class Group:
    corner: str
    freq_hz: float
    errors: np.ndarray

    @property
    def label(self):
        if self.corner is None and self.freq_hz is None:
            return "all samples"
        parts = [self.corner or "no corner"]
        parts.append("no frequency" if self.freq_hz is None else f"{self.freq_hz / 1e6:g} MHz")
        return ", ".join(parts)


def load_json(path):
    def refuse(constant):
        raise LohrrError(f"{path}: holds {constant}, which is not a finite number")

    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise LohrrError(f"{path}: cannot be read ({error})") from None
    try:
        return json.loads(text, parse_constant=refuse)
    except LohrrError:
        raise
    except ValueError as error:
        raise LohrrError(f"{path}: not a JSON file ({error})") from None


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _error_row(value, where):
    if not isinstance(value, list):
        raise LohrrError(f"{where}: needs a list of {LINES} numbers, got {type(value).__name__}")
    if len(value) != LINES:
        raise LohrrError(f"{where}: needs {LINES} numbers, got {len(value)}")
    for entry in value:
        if not _is_number(entry):
            raise LohrrError(f"{where}: {entry!r} is not a finite number")
    return value


def read_run_file(path, key="samples"):
    """Groups of line errors: a list of 8-lists, or records under key grouped by (corner, freq_hz)."""
    document = load_json(path)
    if isinstance(document, list):
        rows = [_error_row(row, f"{path}: sample {index}") for index, row in enumerate(document)]
        groups = {(None, None): rows}
    elif isinstance(document, dict):
        if key not in document:
            raise LohrrError(f"{path}: no key '{key}'")
        records = document[key]
        if not isinstance(records, list):
            raise LohrrError(f"{path}: '{key}' must be a list of records")
        groups = {}
        for index, record in enumerate(records):
            where = f"{path}: record {index} of '{key}'"
            if not isinstance(record, dict) or "errors_deg" not in record:
                raise LohrrError(f"{where}: needs an object with 'errors_deg'")
            corner, freq = record.get("corner"), record.get("freq_hz")
            if corner is not None and not isinstance(corner, str):
                raise LohrrError(f"{where}: corner must be a name, got {corner!r}")
            if freq is not None and (not _is_number(freq) or freq <= 0):
                raise LohrrError(f"{where}: freq_hz must be a positive number, got {freq!r}")
            row = _error_row(record["errors_deg"], f"{where}, errors_deg")
            groups.setdefault((corner, None if freq is None else float(freq)), []).append(row)
    else:
        raise LohrrError(f"{path}: needs a list of samples or an object with key '{key}'")
    if not groups or not any(groups.values()):
        raise LohrrError(f"{path}: holds no samples")
    result = []
    for (corner, freq), rows in groups.items():
        group = Group(corner, freq, None)
        result.append(replace(group, errors=sample_array(rows, f"{path}: {group.label}")))
    return result


def read_covariance(path):
    return check_covariance(_matrix(load_json(path), path), f"{path}: covariance")


def _matrix(document, path):
    if not isinstance(document, list) or len(document) != LINES:
        raise LohrrError(f"{path}: a covariance is a list of {LINES} rows")
    for index, row in enumerate(document):
        _error_row(row, f"{path}: covariance row {index}")
    return document


# REPORT

def _row(label, values, width=8, digits=3):
    cells = "".join(f"{'-':>{width}}" if math.isnan(v) else f"{v:{width}.{digits}f}" for v in values)
    return f"  {label:34}{cells}"


def statistics_lines(label, result):
    covariance, statistics = result.covariance, result.statistics
    lines = [f"  {label}" + (f" ({statistics.samples} samples)" if statistics else "")]
    if statistics is not None:
        lines.append(_row("sample mean (deg)", statistics.mean))
        lines.append(_row("sigma per line, raw (deg)", line_sigmas(statistics.raw)))
        lines.append(_row("sigma per line, circulant", line_sigmas(statistics.circulant)))
        lines.append(_row("correlation k, k + 4, raw", pair_correlations(statistics.raw)))
        lines.append(_row("correlation k, k + 4, circulant", pair_correlations(statistics.circulant)))
    else:
        lines.append(_row("sigma per line (deg)", line_sigmas(covariance)))
        lines.append(_row("correlation k, k + 4", pair_correlations(covariance)))
    lines.append(_row("sigma per quad (k, k + 4) (deg)", quad_sigmas(covariance)))
    lines.append(_row("residual drawn about (deg)", result.residual))
    return lines


def residual_text(residual_deg):
    if residual_deg is None:
        return "none given, taken as zero"
    if isinstance(residual_deg, str):
        return "the sample mean of each group"
    if isinstance(residual_deg, Real):
        return f"duty-cycle pattern, even pairs at +-{residual_deg:g} deg"
    return "lines 0 to 7 at " + ", ".join(f"{v:g}" for v in residual_deg) + " deg"


def report(results, residual_deg=None):
    """results: (label, LoHrr) pairs, every one from the same draws."""
    first = results[0][1]
    lines = [
        f"HRR from the LO line errors, {STRUCTURE} structure, {first.draws} draws, seed {first.seed}, "
        f"sigma A {first.sigma_a * 100:.3f} %",
        f"residual: {residual_text(residual_deg)}",
        f"target: HRR3 and HRR5 mean - 3 sigma of at least {TARGET_DB:g} dB "
        f"(guide {GUIDE_QUAD_SIGMA_DEG:g} deg sigma per quad)",
        "",
        f"  {'line statistics, line k':34}" + "".join(f"{k:8d}" for k in range(LINES)),
    ]
    for label, result in results:
        lines += statistics_lines(label, result)
    lines += [
        "",
        f"  {'':28}{'HRR3 (dB)':^32}{'HRR5 (dB)':^32}".rstrip(),
        f"  {'group':28}" + f"{'mean':>8}{'sigma':>8}{'m-3s':>8}{'set':>8}" * 2 + f"   {'worse (dB)':13}verdict",
    ]
    for label, result in results:
        cells = "".join(f"{db_text(h.mean, 8)}{db_text(h.sigma, 8)}{db_text(h.floor, 8)}{db_text(h.set_point, 8)}"
                        for h in result.harmonics.values())
        n, value = result.worst()
        worse = f"HRR{n} {value:.2f}"
        lines.append(f"  {label:28}{cells}   {worse:13}{'pass' if result.passes else 'miss'}")
    label, n, value = least_group(results)
    lines += [
        "",
        "  m-3s: mean - 3 sigma over every draw; set: 2.5 % point of mean - 3 sigma over sets of "
        f"{SET_SIZE} draws",
        f"  least: {label}, HRR{n} mean - 3 sigma {value:.2f} dB against {TARGET_DB:g} dB: "
        f"{'pass' if value >= TARGET_DB else 'miss'}",
    ]
    return "\n".join(lines)
