import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES
from gomsizer.lo import hrr as lohrr
from gomsizer.equations import EquationError, power_db, sidebands
from gomsizer.montecarlo import Spread, first_order_power, structure_paths
from gomsizer.lo.hrr import (Harmonic, LoHrr, LohrrError, check_covariance, circulant, duty_residual,
                            hrr_from_covariance, hrr_from_samples, least_group, line_statistics, pair_covariance,
                            parse_residual, read_run_file)


@pytest.fixture(scope="module")
def project():
    return structure_paths("project")


def pair_samples(count, sigma, rho, seed=16):
    rng = np.random.default_rng(seed)
    return rng.multivariate_normal(np.zeros(8), pair_covariance(3 * sigma, rho), size=count)


# AGAINST THE EQUATION MONTE CARLO

def test_diagonal_agrees_with_montecarlo(cli):
    status, out, _ = cli("montecarlo", "--line-3sigma-deg", "1.15", "--samples", "4000", "--seed", "1")
    assert status == 0
    row = next(line for line in out.splitlines() if line.strip().startswith("mean - 3 sigma"))
    expected = [float(v) for v in row.split()[-2:]]
    result = hrr_from_covariance(np.eye(8) * (1.15 / 3) ** 2, sigma_a=0.01, draws=4000, seed=1)
    for n, value in zip((3, 5), expected):
        assert result.harmonics[n].floor == pytest.approx(value, abs=0.2)


def test_paired_lines_cost_three_db():
    # review finding 17: 39.1 dB for independent lines, 36.3 dB with lines k and k + 4 together
    independent = hrr_from_covariance(pair_covariance(1.15, 0.0), 0.15, sigma_a=0.01)
    paired = hrr_from_covariance(pair_covariance(1.15, 1.0), 0.15, sigma_a=0.01)
    print(f"HRR3 mean - 3 sigma: independent {independent.harmonics[3].floor:.2f} dB, "
          f"paired {paired.harmonics[3].floor:.2f} dB")
    fall = independent.harmonics[3].floor - paired.harmonics[3].floor
    assert 2 < fall < 4
    assert independent.harmonics[3].floor == pytest.approx(39.1, abs=1.0)
    assert paired.harmonics[3].floor == pytest.approx(36.3, abs=1.0)
    assert not paired.passes


# FIRST ORDER

def test_product_power_against_first_order_diagonal(project):
    paths, step = project
    sigma = math.radians(0.3) / 3
    result = hrr_from_covariance(np.eye(8) * (0.3 / 3) ** 2, sigma_a=0.01, draws=20000, seed=11)
    for n in (3, 5):
        upper, lower = first_order_power(paths, step, n, 0.01, sigma)
        assert result.harmonics[n].upper_power_db == pytest.approx(power_db(upper), abs=0.3)
        assert result.harmonics[n].lower_power_db == pytest.approx(power_db(lower), abs=0.3)


def line_sensitivities(paths, step, n, h=1e-7):
    """d product / d line phase of (upper, lower), central differences of the exact composite."""
    rows = []
    for line in range(8):
        plus, minus = np.zeros(8), np.zeros(8)
        plus[line], minus[line] = h, -h
        high = sidebands(paths, n, step, line_phase=list(plus))
        low = sidebands(paths, n, step, line_phase=list(minus))
        rows.append([(a - b) / (2 * h) for a, b in zip(high, low)])
    return np.array(rows).T  # (upper, lower) x lines


def first_order_with_covariance(paths, step, n, sigma_a, covariance_deg2):
    """Gain and nominal terms of first_order_power plus the quadratic form s^H C s of the lines."""
    wanted = abs(sidebands(paths, 1, step)[0])
    base = first_order_power(paths, step, n, sigma_a, 0.0)
    covariance = np.radians(np.radians(covariance_deg2))
    lines = line_sensitivities(paths, step, n)
    return [b + float(np.real(s.conj() @ covariance @ s)) / wanted ** 2 for b, s in zip(base, lines)]


def test_quadratic_form_reduces_to_first_order(project):
    paths, step = project
    for n in (3, 5):
        diagonal = first_order_with_covariance(paths, step, n, 0.01, np.eye(8) * 0.1 ** 2)
        direct = first_order_power(paths, step, n, 0.01, math.radians(0.1))
        assert diagonal == pytest.approx(direct, rel=1e-6)


def test_product_power_against_first_order_correlated(project):
    paths, step = project
    covariance = pair_covariance(0.6, 0.8)
    covariance[0, 1] = covariance[1, 0] = -0.3 * 0.2 ** 2  # one unpaired term as well
    result = hrr_from_covariance(covariance, sigma_a=0.005, draws=20000, seed=11)
    for n in (3, 5):
        upper, lower = first_order_with_covariance(paths, step, n, 0.005, covariance)
        print(f"HRR{n} product powers: {result.harmonics[n].upper_power_db:.2f} and "
              f"{result.harmonics[n].lower_power_db:.2f} dB, first order {power_db(upper):.2f} and "
              f"{power_db(lower):.2f} dB")
        assert result.harmonics[n].upper_power_db == pytest.approx(power_db(upper), abs=0.3)
        assert result.harmonics[n].lower_power_db == pytest.approx(power_db(lower), abs=0.3)
        independent = first_order_power(paths, step, n, 0.005, math.radians(0.2))
        assert power_db(independent[0]) - power_db(upper) > 1.5


# COVARIANCE AND RESIDUAL

def test_circulant_of_samples():
    statistics = line_statistics(pair_samples(24, 0.3, 0.9))
    raw, averaged = statistics.raw, statistics.circulant
    rotations = [np.roll(np.roll(raw, s, axis=0), s, axis=1) for s in range(8)]
    assert averaged == pytest.approx(np.mean(rotations, axis=0), rel=1e-12)
    assert circulant(averaged) == pytest.approx(averaged, rel=1e-12)
    assert lohrr.line_sigmas(averaged)[0] == pytest.approx(math.sqrt(np.mean(np.diag(raw))), rel=1e-12)
    correlation = lohrr.pair_correlations(averaged)
    assert np.all(correlation == correlation[0]) and correlation[0] > 0.8


def test_pair_covariance_and_quads():
    paired = pair_covariance(0.81, 1.0)
    assert lohrr.quad_sigmas(paired) == pytest.approx([0.27] * 4, rel=1e-12)
    independent = pair_covariance(0.81 * math.sqrt(2), 0.0)
    assert lohrr.quad_sigmas(independent) == pytest.approx([0.27] * 4, rel=1e-12)
    assert np.all(np.isnan(lohrr.pair_correlations(np.zeros((8, 8)))))


def test_residual_forms():
    assert list(duty_residual(0.15)) == [0.15, 0, -0.15, 0, 0.15, 0, -0.15, 0]
    assert parse_residual(None) is None
    assert parse_residual("mean") == "mean"
    assert parse_residual("0.15") == 0.15
    assert parse_residual("1,2,3,4,5,6,7,8") == [1, 2, 3, 4, 5, 6, 7, 8]
    errors = pair_samples(20, 0.3, 0.0) + 0.05
    assert hrr_from_samples(errors, draws=1600).residual == pytest.approx(np.zeros(8), abs=0)
    assert hrr_from_samples(errors, "mean", draws=1600).residual == pytest.approx(errors.mean(axis=0), rel=1e-12)
    assert hrr_from_covariance(np.zeros((8, 8)), 0.15, draws=1600).residual == pytest.approx(duty_residual(0.15))


def test_residual_alone_against_skew():
    # even pairs at +-r and no random error: every draw gives the same HRR
    result = hrr_from_covariance(np.zeros((8, 8)), 1.8, sigma_a=0.0, draws=1600)
    assert result.harmonics[3].sigma == pytest.approx(0, abs=1e-9)
    assert result.harmonics[3].mean == pytest.approx(20 * math.log10(2 / math.radians(1.8)), abs=0.1)


def test_semi_definite_sample_covariance_drawn():
    # each sample has its eight-line mean removed, so the covariance is singular
    errors = pair_samples(30, 0.3, 0.5)
    errors -= errors.mean(axis=1, keepdims=True)
    result = hrr_from_samples(errors, draws=1600)
    assert np.linalg.eigvalsh(result.covariance)[0] == pytest.approx(0, abs=1e-12)
    assert math.isfinite(result.harmonics[3].floor)


def centred_circulant():
    """The corrector model's kind of covariance: circulant, repeated eigenvalue pairs, common mode removed."""
    first = np.array([0.09, -0.012, -0.004, 0.001, 0.002, 0.001, -0.004, -0.012])
    matrix = np.array([np.roll(first, k) for k in range(8)])
    centre = np.eye(8) - np.ones((8, 8)) / 8
    return centre @ matrix @ centre


def test_factor_of_a_singular_covariance_is_the_same_a_rounding_error_away():
    # the same singular covariance with its null eigenvalue a rounding error above and below 0: Cholesky alone
    # takes the first and refuses the second, and the eigenvectors of a repeated pair are any basis of their plane
    matrix = centred_circulant()
    values = np.linalg.eigvalsh(matrix)
    assert values[0] == pytest.approx(0, abs=1e-15) and values[1] == pytest.approx(values[2], rel=1e-12)
    base = lohrr.factor(matrix)
    assert np.allclose(base, np.tril(base), rtol=0, atol=0)
    assert np.allclose(base @ base.T, matrix, rtol=0, atol=1e-8 * np.trace(matrix))
    common = np.ones((8, 8)) / 8  # the common mode, the null space
    for sign in (1, -1):
        assert np.max(np.abs(lohrr.factor(matrix + sign * 1e-15 * common) - base)) < 1e-6


def test_factor_takes_the_negative_eigenvalue_that_the_check_lets_through():
    paired = pair_covariance(3.0, 1.0)
    inside = check_covariance(paired - np.diag([0] * 7 + [1e-9]))  # least eigenvalue about -5e-10
    assert np.all(np.isfinite(lohrr.factor(inside)))
    assert not lohrr.factor(np.zeros((8, 8))).any()


DRAW_SCRIPT = """
import sys
import numpy as np
from gomsizer.lo.hrr import hrr_from_covariance
matrix = np.array([float(v) for v in sys.argv[1].split(",")]).reshape(8, 8)
result = hrr_from_covariance(matrix, residual_deg=0.1, sigma_a=0.01, draws=1600)
print(repr(result.harmonics[3].floor), repr(result.harmonics[5].floor))
"""


@pytest.mark.parametrize("kernel", ["Prescott", "Sandybridge"])
def test_the_same_seed_draws_the_same_hrr_on_another_blas_kernel(kernel):
    # OpenBLAS picks its kernel by processor; OPENBLAS_CORETYPE forces an older one. Where numpy carries
    # another BLAS, or this processor's own kernel is the one named, the two runs are alike by construction.
    matrix = centred_circulant() - 1e-15 * np.ones((8, 8)) / 8  # least eigenvalue a rounding error under 0
    argument = ",".join(repr(float(v)) for v in matrix.ravel())
    here = hrr_from_covariance(matrix, residual_deg=0.1, sigma_a=0.01, draws=1600)
    done = subprocess.run([sys.executable, "-c", DRAW_SCRIPT, argument], capture_output=True, text=True,
                          env={**os.environ, "OPENBLAS_CORETYPE": kernel}, timeout=120)
    assert done.returncode == 0, done.stderr
    floors = [float(v) for v in done.stdout.split()]
    assert floors == pytest.approx([here.harmonics[3].floor, here.harmonics[5].floor], rel=0, abs=1e-6)


# REFUSALS

@pytest.mark.parametrize("matrix, message", [
    (pair_covariance(1.0, 1.0) + np.diag([0, 0, 0, 0, 0, 0, 0, -1e-6]), "not positive semi-definite"),
    (np.eye(8) + 1.5 * np.roll(np.eye(8), 4, axis=1), "not positive semi-definite"),
    (np.eye(8) + np.triu(0.1 * np.ones((8, 8)), 1), "not symmetric"),
    (np.eye(7), "must be 8 x 8"),
    (np.diag([1, 1, 1, math.nan, 1, 1, 1, 1]), "not finite"),
])
def test_bad_covariance_refused(matrix, message):
    with pytest.raises(LohrrError, match=message):
        check_covariance(matrix)


def test_semi_definite_slack_edge():
    paired = pair_covariance(3.0, 1.0)  # largest eigenvalue 2
    inside = paired - np.diag([0] * 7 + [1e-9])  # least eigenvalue about -5e-10
    assert check_covariance(inside).shape == (8, 8)
    with pytest.raises(LohrrError, match="not positive semi-definite"):
        check_covariance(paired - np.diag([0] * 7 + [1e-8]))


def test_sample_count_edge():
    errors = pair_samples(20, 0.3, 0.0)
    assert line_statistics(errors).samples == 20
    with pytest.raises(LohrrError, match="at least 20 samples, got 19"):
        line_statistics(errors[:19])


@pytest.mark.parametrize("errors, message", [
    ([[0.1] * 7] * 20, "8 numbers"),
    ([[0.1] * 8] * 19 + [[0.1] * 7], "8 numbers"),
    ([[0.1] * 8] * 19 + [[0.1] * 7 + [math.nan]], "not finite"),
    ([[0.1] * 8] * 19 + [[0.1] * 7 + ["x"]], "8 numbers"),
])
def test_bad_samples_refused(errors, message):
    with pytest.raises(LohrrError, match=message):
        hrr_from_samples(errors, draws=1600)


@pytest.mark.parametrize("call, error, message", [
    (lambda: pair_covariance(1.15, 1.0001), LohrrError, "between -1 and 1"),
    (lambda: pair_covariance(-0.1, 0.0), LohrrError, "0 or more"),
    (lambda: hrr_from_covariance(np.eye(8), "mean", draws=1600), LohrrError, "needs sampled line errors"),
    (lambda: hrr_from_covariance(np.eye(8), [0.1] * 7, draws=1600), LohrrError, "8 finite values"),
    (lambda: hrr_from_covariance(np.eye(8), draws=1599), LohrrError, "at least 1600 draws"),
    (lambda: hrr_from_covariance(np.eye(8), sigma_a=-0.01, draws=1600), EquationError, "sigma A"),
    (lambda: parse_residual("0.1,0.2"), LohrrError, "comma-separated"),
    (lambda: parse_residual("half"), LohrrError, "comma-separated"),
])
def test_bad_settings_refused(call, error, message):
    with pytest.raises(error, match=message):
        call()


@pytest.mark.parametrize("name, message", [
    ("lohrr_garbled.json", "not a JSON file"),
    ("lohrr_nan.json", "NaN, which is not a finite number"),
    ("lohrr_short_row.json", "record 5 of 'samples', errors_deg: needs 8 numbers, got 7"),
    ("lohrr_few.json", "all samples: a covariance needs at least 20 samples, got 19"),
    ("lohrr_missing_key.json", "no key 'samples'"),
    ("lohrr_wrong_type.json", "'samples' must be a list of records"),
    ("missing.json", "cannot be read"),
])
def test_bad_run_file_refused(name, message):
    with pytest.raises(LohrrError, match=message):
        read_run_file(CASES / name)


def test_run_file_groups():
    groups = read_run_file(CASES / "lohrr_runs.json")
    assert [(g.label, len(g.errors)) for g in groups] == [("tt, 864 MHz", 24), ("ff_cold, 432 MHz", 24)]
    assert len(read_run_file(CASES / "lohrr_missing_key.json", key="sample_runs")) == 1


# SELECTION

def fixed(floor3, floor5):
    harmonics = {n: Harmonic(n, Spread(n, np.full(40, value)), 0.0, 0.0) for n, value in ((3, floor3), (5, floor5))}
    return LoHrr(np.zeros((8, 8)), np.zeros(8), 0.01, 40, 1, harmonics)


def test_worse_harmonic_either_order():
    assert fixed(38.0, 40.0).worst() == (3, 38.0)
    assert fixed(40.0, 38.0).worst() == (5, 38.0)
    assert fixed(39.0, 39.0).worst() == (3, 39.0)
    assert fixed(39.0, 40.0).passes
    assert not fixed(40.0, 38.99).passes


def test_least_group_either_order():
    high, low = ("tt", fixed(42.0, 41.0)), ("ff_cold", fixed(40.0, 37.5))
    assert least_group([high, low]) == ("ff_cold", 5, 37.5)
    assert least_group([low, high]) == ("ff_cold", 5, 37.5)
    assert least_group([("a", fixed(38.0, 45.0)), ("b", fixed(45.0, 38.5))]) == ("a", 3, 38.0)
    assert least_group([("b", fixed(45.0, 38.5)), ("a", fixed(38.0, 45.0))]) == ("a", 3, 38.0)
    with pytest.raises(LohrrError, match="no group"):
        least_group([])


# COMMAND

def test_command_on_run_file(cli):
    status, out, err = cli("lohrr", "--runs", str(CASES / "lohrr_runs.json"), "--residual", "0.15", "--draws", "1600")
    assert status == 0, err
    lines = out.splitlines()
    assert "residual: duty-cycle pattern, even pairs at +-0.15 deg" in lines
    rows = [line for line in lines if line.split()[-1:] in (["pass"], ["miss"]) and "least" not in line]
    assert [row.split(",")[0].strip() for row in rows] == ["tt", "ff_cold"]
    assert len(rows) == 2 and rows[0].split()[-1] == "pass" and rows[1].split()[-1] == "miss"
    assert lines[-1].startswith("  least: ff_cold, 432 MHz, HRR") and lines[-1].endswith("against 39 dB: miss")


def test_command_zero_residual_said(cli):
    status, out, _ = cli("lohrr", "--runs", str(CASES / "lohrr_runs.json"), "--draws", "1600")
    assert status == 0
    assert "residual: none given, taken as zero" in out


def test_command_covariance_file_matches_synthetic(cli):
    _, from_file, _ = cli("lohrr", "--covariance", str(CASES / "lohrr_covariance_pair.json"), "--draws", "1600")
    _, synthetic, _ = cli("lohrr", "--line-3sigma-deg", "0.81", "--pair-correlation", "1", "--draws", "1600")
    table = [line.split()[-10:] for line in (from_file, synthetic) for line in [line.splitlines()[-4]]]
    assert table[0] == table[1]


@pytest.mark.parametrize("argv, message", [
    (("--runs", str(CASES / "lohrr_garbled.json")), "not a JSON file"),
    (("--runs", str(CASES / "lohrr_short_row.json")), "needs 8 numbers, got 7"),
    (("--covariance", str(CASES / "lohrr_covariance_not_psd.json")), "not positive semi-definite"),
    (("--covariance", str(CASES / "lohrr_runs.json")), "covariance is a list of 8 rows"),
    (("--covariance", str(CASES / "lohrr_covariance_pair.json"), "--residual", "mean"), "needs sampled line errors"),
    (("--covariance", str(CASES / "lohrr_covariance_pair.json"), "--pair-correlation", "0.5"),
     "goes with --line-3sigma-deg"),
    (("--line-3sigma-deg", "1.15", "--residual", "0.1,0.2"), "comma-separated"),
])
def test_command_refusals(cli, argv, message):
    status, out, err = cli("lohrr", *argv)
    assert status == 2
    assert message in err
    assert "Traceback" not in out + err
