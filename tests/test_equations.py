import math
from fractions import Fraction

import numpy as np
import pytest

from gomsizer.equations import (
    PRE_6P, PRE_14P, POST_6P, POST_14P, SEGMENT_UNITS, SQRT2, EquationError, Surd, agreement, at_printed_precision,
    bilinear_form, check_weights, composite, equation, fig7_phase, hrr_db, larger, line_count, lo_loads,
    parse_weights, residue, resultant, sidebands, table1_db, table1_power, two_stage_paths, worst_harmonic,
)
from gomsizer.montecarlo import (
    Draws, Spread, divider_outputs, first_order_power, larger_magnitude, monte_carlo, phase_for_floor, rppd_fault,
    sample_sidebands, segment_cut_gains, skew_lines, structure_paths,
)


@pytest.fixture(scope="module")
def project():
    return structure_paths("project")


# TABLE I

def test_table1_hand_calculation_6p():
    # 3 sigma form at sigma A = 1 %, 3 sigma phi = 3.6 deg
    by_hand = -10 * math.log10((0.03 / 12) ** 2 + (math.radians(3.6) / 4) ** 2)
    value = table1_db("6P", 3, 0.01, math.radians(1.2), three_sigma=True)
    assert value == pytest.approx(by_hand, abs=1e-9)
    assert round(value, 1) == 36.0


def test_table1_hand_calculation_14p():
    by_hand = -10 * math.log10((0.03 / 25.6) ** 2 + (math.radians(1.6) / 4) ** 2)
    assert table1_db("14P", 3, 0.01, math.radians(1.6) / 3, three_sigma=True) == pytest.approx(by_hand, abs=1e-9)
    assert round(by_hand, 1) == 43.0


def test_table1_one_sigma_form():
    assert table1_db("6P", 5, 0.01, 0.02) == pytest.approx(-10 * math.log10((0.01 / 20) ** 2 + (0.02 / 4) ** 2))
    assert table1_db("14P", 7, 0.01, 0.02) == pytest.approx(
        -10 * math.log10((0.01 / 59.7) ** 2 + (0.02 / (4 * SQRT2)) ** 2))


def test_table1_duty_cycle_shape():
    # d = 0.4 scales HRR3 by sin^2(1.2 pi) / sin^2(0.4 pi)
    shape = math.sin(1.2 * math.pi) ** 2 / math.sin(0.4 * math.pi) ** 2
    assert shape == pytest.approx(0.381966, abs=1e-6)
    half = table1_power("6P", 3, 0.01, 0.02, 0.5)
    assert table1_power("6P", 3, 0.01, 0.02, 0.4) == pytest.approx(shape * half, rel=1e-12)


def test_table1_inherent_decay():
    assert table1_db("6P", 7, 0.5, 0.5) == pytest.approx(20 * math.log10(7))
    assert table1_db("6P", 9, 0, 0) == pytest.approx(20 * math.log10(9))


def test_table1_no_error_rejects_everything():
    assert table1_db("6P", 3, 0, 0) == math.inf


@pytest.mark.parametrize("duty", [0, 1, -0.1, 1.0001, math.nan, math.inf])
def test_duty_outside_refused(duty):
    with pytest.raises(EquationError, match="strictly between 0 and 1"):
        table1_db("6P", 3, 0.01, 0.02, duty)


@pytest.mark.parametrize("duty", [0.001, 0.999])
def test_duty_just_inside_accepted(duty):
    assert table1_db("6P", 3, 0.01, 0.02, duty) > 0


@pytest.mark.parametrize("sigma_a, sigma_phi", [(-1e-12, 0.01), (0.01, -1e-12), (math.nan, 0.01),
                                             (1.000001, 0.01), (0.01, math.pi * 1.000001), (1e308, 0.01)])
def test_sigma_outside_refused(sigma_a, sigma_phi):
    with pytest.raises(EquationError, match="must lie between 0 and"):
        table1_db("6P", 3, sigma_a, sigma_phi)


def test_sigma_at_limits_accepted():
    assert table1_db("6P", 3, 1.0, math.pi, three_sigma=True) < 0


def test_duty_zeroing_a_harmonic():
    # sin(5 pi 0.4) is zero: no fifth harmonic to reject
    assert table1_db("6P", 5, 0.01, 0.02, duty=0.4) == math.inf


@pytest.mark.parametrize("n", [2, 4, 14, 1])
def test_even_or_first_harmonic_refused(n):
    with pytest.raises(EquationError, match="odd harmonic"):
        table1_db("6P", n, 0.01, 0.02)


def test_harmonic_past_table_refused():
    with pytest.raises(EquationError, match="Table I lists"):
        table1_db("14P", 15, 0.01, 0.02)


def test_unknown_mixer_refused():
    with pytest.raises(EquationError, match="mixers 6P, 14P"):
        table1_db("18P", 3, 0.01, 0.02)


def test_worst_harmonic_either_order():
    assert worst_harmonic({3: 40.0, 5: 35.0}) == (5, 35.0)
    assert worst_harmonic({3: 35.0, 5: 40.0}) == (3, 35.0)
    assert worst_harmonic({5: 35.0, 3: 35.0}) == (3, 35.0)
    with pytest.raises(EquationError):
        worst_harmonic({})


# EQ. (1)

def test_eq1_derived_equals_printed():
    eq = equation("eq1")
    assert eq.scale == Fraction(25, 4)
    assert eq.numerator.terms() == eq.printed_numerator
    assert eq.denominator.terms() == eq.printed_denominator
    assert eq.numerator.c0 == Surd(Fraction(41), Fraction(-29))


def test_eq1_series_against_printed():
    eq = equation("eq1")
    assert [agreement(v, p) for v, p in zip(eq.series.terms(), eq.printed_series)] == \
        ["rounds", "rounds", "sign", "rounds"]


def test_eq1_beta_sign_differs_from_paper():
    eq = equation("eq1")
    assert eq.series.cb == pytest.approx((21 - 14 * SQRT2) / (41 + 29 * SQRT2), rel=1e-12)
    assert eq.series.cb > 0


def test_eq1_suppression_and_taylor():
    eq = equation("eq1")
    assert 1 / at_printed_precision(eq.series.cb, "-1.46e-2") == pytest.approx(68.49, abs=0.005)
    assert agreement(1 / eq.series.cb, "68.5") == "differs"
    assert round(1 / eq.series.cb, 1) == 68.3
    assert agreement(eq.taylor.ca, "-2.52e-3") == "rounds"
    assert agreement(eq.taylor.cb, "1.47e-2") == "rounds"
    assert round(1 / eq.taylor.cb, 1) == 67.9


def test_eq1_closed_form_against_vector_sum():
    # the paper's printed eq. (1) against the float vector sum with stage errors
    paths = two_stage_paths(PRE_6P, POST_6P, 45, channels=("I",), signal_free="active")
    for alpha, beta in ((0.0, 0.0), (0.01, -0.02), (-0.03, 0.05)):
        closed = ((41 - 29 * SQRT2 + (21 - 15 * SQRT2) * alpha + (21 - 14 * SQRT2) * beta + 21 * alpha * beta)
                  / (41 + 29 * SQRT2 + (21 + 15 * SQRT2) * alpha + (21 + 14 * SQRT2) * beta + 21 * alpha * beta))
        value = residue(paths, 3, 45, alpha=alpha, beta=beta)
        assert value.real == pytest.approx(closed, rel=1e-9, abs=0)
        assert abs(value.imag) < 1e-15


# EQ. (2)

def test_eq2_against_printed():
    eq = equation("eq2")
    numerator = [agreement(float(v), p) for v, p in zip(eq.numerator.terms(), eq.printed_numerator)]
    denominator = [agreement(float(v), p) for v, p in zip(eq.denominator.terms(), eq.printed_denominator)]
    assert numerator == ["rounds", "rounds", "truncated", "rounds"]
    assert denominator == ["rounds", "rounds", "truncated", "rounds"]
    assert [agreement(v, p) for v, p in zip(eq.series.terms(), eq.printed_series)] == ["rounds"] * 4


def test_eq2_constant_against_rounded_numerator():
    eq = equation("eq2")
    assert agreement(eq.series.c0, "3.78e-4") == "rounds"
    assert agreement(0.010 / 27.17, "3.78e-4") == "differs"
    assert f"{0.010 / 27.17:.3g}" == "0.000368"


def test_eq2_suppression():
    eq = equation("eq2")
    assert 1 / at_printed_precision(eq.series.ca, "0.134") == pytest.approx(7.4627, abs=1e-4)
    assert round(1 / eq.series.ca, 2) == 7.47


def test_eq2_hand_terms():
    # alpha weights the 3/5 pre-gain: 3/5 * 3 at 0 deg and 3/5 * 4 at +-22.5 deg
    eq = equation("eq2")
    assert float(eq.numerator.ca) == pytest.approx(1.8 + 2 * 2.4 * math.cos(math.radians(67.5)), rel=1e-12)
    assert float(eq.denominator.ca) == pytest.approx(1.8 + 2 * 2.4 * math.cos(math.radians(22.5)), rel=1e-12)
    assert float(eq.numerator.cab) == pytest.approx(1.8, rel=1e-12)


def test_unknown_equation_refused():
    with pytest.raises(EquationError):
        equation("eq3")


@pytest.mark.parametrize("value, printed, expected", [
    (-1.4868e-4, "-1.49e-4", "rounds"),
    (1.4644e-2, "-1.46e-2", "sign"),
    (7.8451, "7.84", "truncated"),
    (7.8449, "7.84", "rounds"),
    (7.85, "7.84", "differs"),  # one whole unit in the last place
    (7.83, "7.84", "differs"),  # below a truncated figure
    (0.0103, "0.010", "rounds"),
])
def test_agreement_classes(value, printed, expected):
    assert agreement(value, printed) == expected


# COMPOSITE

def test_resultant_6p():
    integers, scale = resultant(PRE_6P, POST_6P, 45)
    assert integers == {-1: 29, 0: 41, 1: 29}
    assert abs(41 / 29 / SQRT2 - 1) < 3e-4


def test_resultant_14p_against_printed():
    integers, _ = resultant(PRE_14P, POST_14P, 22.5)
    normalised = [integers[m] / integers[3] for m in (2, 1, 0)]
    assert [agreement(v, p) for v, p in zip(normalised, ("1.8462", "2.4134", "2.6154"))] == \
        ["rounds", "truncated", "rounds"]


def test_composite_signal_free_weights():
    weights = composite((Fraction(2), Fraction(3), Fraction(2)), SEGMENT_UNITS)
    assert weights == {-2: 10, -1: 29, 0: 41, 1: 29, 2: 10}


def test_asymmetric_weights_refused_by_exact_form():
    paths = two_stage_paths((Fraction(2, 5), Fraction(3, 5), Fraction(1, 5)), POST_6P, 45, channels=("I",))
    with pytest.raises(EquationError, match="not symmetric"):
        bilinear_form(paths, 3, 45)


@pytest.mark.parametrize("text", ["2/5,,2/5", "a,b,c", "1,2", "0,1,0", "1/0", "1,-1,1", "nan,1,nan",
                                  "1e-400,1,1e-400", "1e101,1,1e101", "1e400,1,1e400"])
def test_garbled_weights_refused(text):
    with pytest.raises(EquationError):
        parse_weights(text, "pre-gain")


@pytest.mark.parametrize("vector", ["2,3,2", (), (True, 1, True), (1, None, 1)])
def test_bad_weight_vectors_refused(vector):
    with pytest.raises(EquationError):
        check_weights(vector, "post-gain")


@pytest.mark.parametrize("step", [40, 60, 0, 180, -45, math.nan])
def test_step_without_quadrature_lines_refused(step):
    with pytest.raises(EquationError):
        two_stage_paths(PRE_6P, POST_6P, step)


def test_line_count():
    assert line_count(45) == 8
    assert line_count(22.5) == 16
    assert line_count(30) == 12


def test_larger_either_order():
    assert larger(1, 2j) == 2j
    assert larger(2j, 1) == 2j
    assert larger(-3, 2) == -3
    assert larger(1, -1) == 1
    assert list(larger_magnitude(np.array([1, -5]), np.array([3j, 2]))) == [3, 5]
    assert list(larger_magnitude(np.array([3j, 2]), np.array([1, -5]))) == [3, 5]


def test_wanted_product_is_upper_sideband(project):
    paths, step = project
    upper, lower = sidebands(paths, 1, step)
    assert abs(upper) > 1e6 * abs(lower)
    upper3, lower3 = sidebands(paths, 3, step)
    assert abs(upper3) < 1e-12 * abs(upper)  # the third lands below 3 f_LO


# PATH STRUCTURE

def test_project_paths(project):
    paths, _ = project
    active = [p for p in paths if p.role == "active"]
    assert len(active) == 14
    assert sum(p.role == "dummy" for p in paths) == 4
    assert {(p.k, p.j) for p in paths if p.role == "dummy"} == {(-1, -1), (1, 1)}
    assert set(lo_loads(paths).values()) == {24}


def test_loads_without_dummies_unequal():
    loads = lo_loads(two_stage_paths(PRE_6P, SEGMENT_UNITS, 45, signal_free="omit"))
    assert loads == {(0, 4): 17, (1, 5): 24, (2, 6): 17, (3, 7): 24}
    loads = lo_loads(two_stage_paths(PRE_6P, SEGMENT_UNITS, 45, signal_free="active"))
    assert loads == {(0, 4): 27, (1, 5): 24, (2, 6): 27, (3, 7): 24}


def test_quad_on_complementary_lines(project):
    paths, _ = project
    for path in paths:
        assert (path.lines[1] - path.lines[0]) % 8 == 4
        assert path.lines[0] == path.steps % 8


# EQUATION MONTE CARLO

def test_monte_carlo_against_exact_composite(project):
    paths, step = project
    draws = Draws.make(paths, 8, 40, seed=7)
    gain, line = 0.01 * draws.gain, math.radians(0.5) * draws.line
    for n in (1, 3, 5):
        upper, lower = sample_sidebands(paths, step, n, gain, line)
        for s in range(3):
            exact = sidebands(paths, n, step, path_gain=list(gain[s]), line_phase=list(line[s]))
            assert upper[s] == pytest.approx(exact[0], rel=1e-12, abs=1e-15)
            assert lower[s] == pytest.approx(exact[1], rel=1e-12, abs=1e-15)


def test_monte_carlo_hrr_against_exact_composite(project):
    paths, step = project
    draws = Draws.make(paths, 8, 40, seed=3)
    spreads, _ = monte_carlo(paths, step, draws, 0.01, math.radians(1.2))
    for s in range(2):
        exact = hrr_db(paths, 3, step, path_gain=list(0.01 * draws.gain[s]),
                       line_phase=list(math.radians(1.2) * draws.line[s]))
        assert spreads[3].hrr_db[s] == pytest.approx(exact, abs=1e-9)


def test_monte_carlo_product_power_against_first_order(project):
    paths, step = project
    draws = Draws.make(paths, 8, 20000, seed=11)
    sigma_line = math.radians(1.2) / 3
    gain, line = 0.01 * draws.gain, sigma_line * draws.line
    wanted, _ = sample_sidebands(paths, step, 1, gain, line)
    upper, lower = sample_sidebands(paths, step, 3, gain, line)
    first = first_order_power(paths, step, 3, 0.01, sigma_line)
    assert np.mean(np.abs(upper / wanted) ** 2) == pytest.approx(first[0], rel=0.04)
    assert np.mean(np.abs(lower / wanted) ** 2) == pytest.approx(first[1], rel=0.04)


def test_paper_path_count_one_product_against_table1():
    # Six paths, each quad with its own errors. One product carries a quarter of
    # sigma_a^2 / n^2 + sigma_phi^2; Table I carries a sixteenth, so 6.02 dB less.
    paths, step = structure_paths("six-path")
    draws = Draws.make(paths, 8, 20000, seed=5)
    sigma_a, sigma_phi = 0.01, math.radians(1.2)
    gain, line, quad = sigma_a * draws.gain, 0 * draws.line, sigma_phi * draws.quad
    wanted, _ = sample_sidebands(paths, step, 1, gain, line, quad)
    upper, _ = sample_sidebands(paths, step, 3, gain, line, quad)
    assert np.mean(np.abs(upper / wanted) ** 2) == pytest.approx(
        4 * table1_power("6P", 3, sigma_a, sigma_phi), rel=0.04)


@pytest.mark.xfail(strict=True, reason="listed miss: Table I reads about 7.9 dB above the power mean of the "
                                        "larger product of the paper's six paths (doc/study/equations.md)")
def test_paper_path_count_power_mean_matches_table1():
    paths, step = structure_paths("six-path")
    draws = Draws.make(paths, 8, 20000, seed=5)
    spreads, _ = monte_carlo(paths, step, draws, 0.01, 0.0, sigma_quad=math.radians(1.2))
    assert spreads[3].power_mean == pytest.approx(table1_db("6P", 3, 0.01, math.radians(1.2)), abs=1.0)


def test_finding5_figures(project):
    # review finding 5: power mean 4.9 dB below Table I at rms inputs, mean - 3 sigma near 28.9 dB
    paths, step = project
    draws = Draws.make(paths, 8, 40000, seed=1)
    spreads, _ = monte_carlo(paths, step, draws, 0.01, math.radians(3.6) / 3)
    gap = table1_db("6P", 3, 0.01, math.radians(1.2)) - spreads[3].power_mean
    assert gap == pytest.approx(4.9, abs=0.2)
    assert spreads[3].sigma == pytest.approx(4.3, abs=0.2)
    assert spreads[3].floor == pytest.approx(28.9, abs=1.0)


def test_phase_for_set_floor_near_finding5(project):
    paths, step = project
    draws = Draws.make(paths, 8, 40000, seed=1)
    angle = phase_for_floor(paths, step, draws, 0.01, 36, 3, "set")
    assert angle == pytest.approx(1.2, abs=0.1)
    spreads, _ = monte_carlo(paths, step, draws, 0.01, math.radians(angle) / 3, harmonics=(3,))
    assert float(np.percentile(spreads[3].set_floors(), 2.5)) == pytest.approx(36, abs=0.01)


def test_phase_for_floor_counts_quad_error(project):
    paths, step = project
    draws = Draws.make(paths, 8, 4000, seed=1)
    quad = math.radians(1.0) / 3
    angle = phase_for_floor(paths, step, draws, 0.01, 36, 3, sigma_quad=quad)
    without = phase_for_floor(paths, step, draws, 0.01, 36, 3)
    assert angle < without - 0.1
    spreads, _ = monte_carlo(paths, step, draws, 0.01, math.radians(angle) / 3, quad, harmonics=(3,))
    assert spreads[3].floor == pytest.approx(36, abs=0.01)
    # with 2 deg of quad error alone mean - 3 sigma stays below 40 dB
    assert phase_for_floor(paths, step, draws, 0.01, 40, 3, sigma_quad=math.radians(2.0) / 3) is None


def test_set_point_needs_forty_sets(project):
    paths, step = project
    few = Draws.make(paths, 8, 1599, seed=1)
    with pytest.raises(EquationError, match="at least 1600 samples"):
        phase_for_floor(paths, step, few, 0.01, 36, 3, "set")
    enough = Draws.make(paths, 8, 1600, seed=1)
    spreads, _ = monte_carlo(paths, step, enough, 0.01, 0.01, harmonics=(3,))
    assert spreads[3].set_point() == pytest.approx(float(np.percentile(spreads[3].set_floors(), 2.5)))


def test_phase_for_floor_unreachable_and_out_of_range(project):
    paths, step = project
    draws = Draws.make(paths, 8, 400, seed=1)
    assert phase_for_floor(paths, step, draws, 0.5, 36, 3) is None
    with pytest.raises(EquationError, match="stays above"):
        phase_for_floor(paths, step, draws, 0.0, 5, 3)
    with pytest.raises(EquationError, match="statistic"):
        phase_for_floor(paths, step, draws, 0.01, 36, 3, "median")


def test_spread_statistics():
    values = np.array([50.0] * 40 + [40.0, 44.0] * 20 + [0.0] * 5)
    spread = Spread(3, values)
    floors = spread.set_floors()
    assert len(floors) == 2
    assert floors[0] == pytest.approx(50.0)
    assert floors[1] == pytest.approx(42 - 3 * math.sqrt(4 * 40 / 39))
    assert Spread(3, np.array([10.0, 20.0])).power_mean == pytest.approx(-10 * math.log10(0.055))
    assert Spread(3, np.array([10.0, 20.0])).sigma == pytest.approx(math.sqrt(50))


@pytest.mark.parametrize("samples", [39, 0, True, 40.0])
def test_too_few_samples_refused(project, samples):
    with pytest.raises(EquationError, match="at least 40"):
        Draws.make(project[0], 8, samples, seed=1)


@pytest.mark.parametrize("seed", [-1, 1.5, True])
def test_bad_seed_refused(project, seed):
    with pytest.raises(EquationError, match="seed"):
        Draws.make(project[0], 8, 40, seed=seed)


def test_step_other_than_built_refused(project):
    paths, _ = project
    draws = Draws.make(paths, 8, 40, seed=1)
    with pytest.raises(EquationError, match="45 degree LO step, not 30"):
        monte_carlo(paths, 30, draws, 0.01, 0.01)
    with pytest.raises(EquationError, match="not 40"):
        hrr_db(paths, 3, 40)


@pytest.mark.parametrize("n", [0, 2, -3, 1.0])
def test_even_order_refused_by_composite(project, n):
    paths, step = project
    with pytest.raises(EquationError, match="odd integer"):
        hrr_db(paths, n, step)


def test_garbled_errors_refused(project):
    paths, step = project
    with pytest.raises(EquationError, match="finite"):
        hrr_db(paths, 3, step, path_gain=[math.nan] * len(paths))
    with pytest.raises(EquationError, match="8 finite"):
        hrr_db(paths, 3, step, line_phase=[0.0] * 7)
    with pytest.raises(EquationError):
        first_order_power(paths, step, 3, -0.01, 0.01)


def test_fig7_target_outside_refused():
    with pytest.raises(EquationError, match="finite"):
        fig7_phase("6P", math.nan)
    with pytest.raises(EquationError, match="stays above"):
        fig7_phase("6P", -50)
    with pytest.raises(EquationError, match="stays below"):
        fig7_phase("6P", 80)


def test_segment_cut_from_nothing_refused(project):
    with pytest.raises(EquationError):
        segment_cut_gains(project[0], 0, 5)


def test_monte_carlo_refuses_negative_sigma(project):
    paths, step = project
    draws = Draws.make(paths, 8, 40, seed=1)
    with pytest.raises(EquationError):
        monte_carlo(paths, step, draws, 0.01, -0.001)
    with pytest.raises(EquationError):
        monte_carlo(paths, step, draws, 0.01, 0.001, harmonics=(4,))


def test_unknown_structure_refused():
    with pytest.raises(EquationError):
        structure_paths("eleven-path")


# FAULT PREDICTIONS

def test_centre_cut_both_channels(project):
    paths, step = project
    gains = segment_cut_gains(paths, 7, 5, ("I", "Q"))
    # composite 28 against 23.2 at 45 deg, LO third at a third
    by_hand = 20 * math.log10(3 * (28 + 23.2 * SQRT2) / abs(28 - 23.2 * SQRT2))
    assert hrr_db(paths, 3, step, path_gain=gains) == pytest.approx(by_hand, abs=1e-9)
    assert round(by_hand, 1) == 31.6


def test_centre_cut_i_channel(project):
    paths, step = project
    gains = segment_cut_gains(paths, 7, 5, ("I",))
    # the Q channel's own residue of the 41/29 approximation lands on the same product
    wanted = (28 + 23.2 * SQRT2 + 32.8 + 23.2 * SQRT2) / 2
    third = abs(28 + 32.8 - 2 * 23.2 * SQRT2) / 2 / 3
    assert hrr_db(paths, 3, step, path_gain=gains) == pytest.approx(20 * math.log10(wanted / third), abs=1e-9)
    assert round(20 * math.log10(wanted / third), 1) == 37.9


def test_rppd_fault_hand_calculation():
    common = (1 / 5.1 + 1 / 5 - 2 / 5) / (1 / 5.1 + 3 / 5)
    a25 = common + (1 - common) * 2 / 5.1
    a35 = common + (1 - common) * 3 / 5
    fault = rppd_fault(0.1, "IP25", "R1")
    assert fault.common == pytest.approx(common, rel=1e-12)
    assert fault.pair_pct == pytest.approx((a25 / a35 * 1.5 - 1) * 100, rel=1e-12)
    assert fault.pair_pct == pytest.approx(-2.389, abs=0.001)


def test_rppd_fault_ranges():
    faults = [rppd_fault(0.1, d, r) for d in ("IP25", "IP35") for r in ("R1", "R2")]
    differential = sorted(abs(f.differential_pct) for f in faults)
    assert differential[0] == pytest.approx(0.653, abs=0.001)
    assert differential[-1] == pytest.approx(1.478, abs=0.001)
    assert max(abs(f.resultant_pct) for f in faults) < 0.0075


def test_balanced_dividers_at_two_fifths():
    outputs, common = divider_outputs()
    assert common == 0
    assert outputs == {"IP25": pytest.approx(0.4), "IP35": pytest.approx(0.6),
                       "IN25": pytest.approx(-0.4), "IN35": pytest.approx(-0.6)}


@pytest.mark.parametrize("error, divider, resistor", [
    (math.nan, "IP25", "R1"), (-1.0, "IP25", "R1"), (0.1, "QP25", "R1"), (0.1, "IP25", "R3")])
def test_rppd_fault_bad_input_refused(error, divider, resistor):
    with pytest.raises(EquationError):
        divider_outputs(error, divider, resistor)


@pytest.mark.parametrize("parity", [0, 1])
def test_even_odd_skew(project, parity):
    paths, step = project
    theta = math.radians(1.82)
    value = hrr_db(paths, 3, step, line_phase=skew_lines(step, theta, parity))
    assert value == pytest.approx(20 * math.log10(2 / theta), abs=0.01)
    assert round(value) == 36


def test_signal_free_paths_cancel():
    built = two_stage_paths(PRE_6P, SEGMENT_UNITS, 45, signal_free="active")
    omitted = two_stage_paths(PRE_6P, SEGMENT_UNITS, 45, signal_free="omit")
    for n in (1, 3, 5):
        assert sidebands(built, n, 45)[0] == pytest.approx(sidebands(omitted, n, 45)[0], abs=1e-12)
