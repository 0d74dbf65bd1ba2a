import math

import numpy as np
import pytest

from gomsizer import measure
from gomsizer.lo import bench
from gomsizer.lo.structure import DIVIDER, probe_names
from gomsizer.measure import MeasureError

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"
FREQ = 864e6


def square(time, lag_deg, freq=FREQ, edge=60e-12):
    """Rail-to-rail wave with finite edges, lagging lag_deg behind phase 0."""
    period = 1 / freq
    position = ((time - lag_deg / 360 * period) / period) % 1.0
    ramp = edge / period
    wave = np.clip(np.minimum(position / ramp, (0.5 - position) / ramp + 1) , 0, 1)
    wave = np.where(position < 0.5 + ramp, np.clip(position / ramp, 0, 1), 0)
    wave = np.where((position >= 0.5) & (position < 0.5 + ramp), 1 - (position - 0.5) / ramp, wave)
    return 1.2 * wave


def lines(time, errors, freq=FREQ):
    return [square(time, 45 * k + error, freq) for k, error in enumerate(errors)]


@pytest.fixture
def time():
    return np.arange(0, 6 / FREQ, 1e-12)


# PHASE OF THE FUNDAMENTAL

def test_a_delay_reads_as_its_lag(time):
    # hand calculation: 10 ps at 864 MHz is 360 x 10e-12 x 864e6 = 3.1104 degrees
    wave = square(time - 10e-12, 0)
    reference = square(time, 0)
    stop = time[-1]
    start = stop - 2 / FREQ
    lag = measure.fundamental_phase(time, wave, FREQ, start, stop)
    base = measure.fundamental_phase(time, reference, FREQ, start, stop)
    assert measure.wrap(lag - base) == pytest.approx(3.1104, abs=0.01)


def test_line_errors_keep_the_sign_of_a_late_line(time):
    errors = measure.line_errors(time, lines(time, [0, 0, 2.0, 0, 0, 0, 0, 0]), FREQ)
    assert errors[2] == pytest.approx(2.0 - 0.25, abs=0.02)
    assert errors[0] == pytest.approx(-0.25, abs=0.02)


def test_a_steady_run_has_no_drift(time):
    assert measure.drift(time, lines(time, [0.5] * 8), FREQ) < 0.01


def test_a_window_outside_the_run_fails(time):
    with pytest.raises(MeasureError, match="not the window"):
        measure.fundamental_phase(time, square(time, 0), FREQ, -1e-9, time[-1])


def test_a_flat_wave_has_no_phase(time):
    with pytest.raises(MeasureError, match="no fundamental"):
        measure.fundamental_phase(time, np.zeros_like(time), FREQ, 0, 2 / FREQ)


def test_a_nan_fails(time):
    wave = square(time, 0)
    wave[100] = math.nan
    with pytest.raises(MeasureError, match="not a number"):
        measure.fundamental_phase(time, wave, FREQ, 0, 2 / FREQ)


def test_seven_lines_fail():
    with pytest.raises(MeasureError, match="has 8"):
        measure.phase_errors([0] * 7)


# CORRECTOR BENCH FIGURES

def write_run(path, time, waves):
    rows = [" ".join(f"{t:.6e} {wave[i]:.6e}" for wave in waves) for i, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def bench_waves(time, quadrature, last_errors, stages=1):
    divider = [square(time, 90 * k + (quadrature if k % 2 else 0)) for k in range(4)]
    cascade = [square(time, 45 * k) for _ in range(stages) for k in range(8)]
    return divider + cascade + lines(time, last_errors)


def test_the_window_gives_every_figure(tmp_path, time):
    write_run(tmp_path / "run.txt", time[::5], [w[::5] for w in bench_waves(time, -3.6, [0, 0, 0, 1.5, 0, 0, 0, 0])])
    run_time, waves = measure.read_wrdata(tmp_path / "run.txt", probe_names(1))
    values = bench.window_figures(run_time, waves, FREQ, 1)
    assert values["quad_err_deg"] == pytest.approx(-3.6, abs=0.05)
    assert values["phase_worst_deg"] == pytest.approx(1.5 - 1.5 / 8, abs=0.05)
    assert values["stage1_err_deg"] < 0.05
    assert values["drift_deg"] < 0.05


def test_quadrature_sign_follows_the_late_edge(time):
    for quadrature in (3.6, -3.6):
        waves = dict(zip(DIVIDER, bench_waves(time, quadrature, [0] * 8)[:4]))
        assert bench.quadrature_error(time, waves, FREQ) == pytest.approx(quadrature, abs=0.05)


def test_a_missing_run_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        measure.read_wrdata(tmp_path / "absent.txt", probe_names(1))


def test_a_garbled_run_file_fails():
    with pytest.raises(MeasureError, match="not a row of numbers"):
        measure.read_wrdata(CASES / "corrector_garbled.txt", probe_names(3))


def test_a_short_row_fails(tmp_path):
    (tmp_path / "run.txt").write_text("0 1 0 1\n1e-12 1 1e-12 1\n")
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(tmp_path / "run.txt", ["a", "b", "c"])


def test_a_file_of_another_stage_count_fails(tmp_path):
    (tmp_path / "run.txt").write_text(" ".join(["0 1"] * 13) + "\n" + " ".join(["1e-12 1"] * 13) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(tmp_path / "run.txt", probe_names(1))


# SETTLING

def geometric(first, ratios, periods=12, settled=None):
    """Period errors whose line k approaches its settled error by ratios[k] a period."""
    settled = settled or [0.3, -0.2, 0.1, 0.0, -0.1, 0.2, -0.3, 0.0]
    return [[settled[k] + first * ratios[k] ** index for k in range(8)] for index in range(periods)]


@pytest.mark.parametrize("ratios", [[0.7] + [0.3] * 7, [0.3] * 7 + [0.7]])
def test_a_geometric_run_settles_where_its_slowest_line_moves_under_the_limit(ratios):
    errors = geometric(1.0, ratios)
    # hand calculation: the slowest line moves 1.0 x 0.7^(p-2) x 0.3 from period p-1 to p, which is
    # 0.0247 at p = 9 and 0.0173 at p = 10
    settling = measure.settling(errors, 12)
    assert settling.period == 10
    assert settling.moves[8] == pytest.approx(0.3 * 0.7 ** 8, abs=1e-12)
    assert measure.decay_ratios(errors) == pytest.approx(ratios, abs=1e-9)


@pytest.mark.parametrize("move, period", [(0.021, None), (0.019, 2)])
def test_a_move_just_past_the_limit_is_refused(move, period):
    errors = [[0.0] * 8, [move] + [0.0] * 7, [2 * move] + [0.0] * 7]
    assert measure.settling(errors, 3).period == period
    errors = [[0.0] * 8, [0.0] * 7 + [-move], [0.0] * 7 + [-2 * move]]
    assert measure.settling(errors, 3).period == period


def test_a_run_that_reaches_its_count_is_unsettled():
    errors = geometric(1.0, [0.7] * 8, periods=20)
    assert not measure.settling(errors, 9).settled
    assert measure.settling(errors, 10).period == 10
    assert measure.settling(errors, 20).period == 10


def test_a_move_across_the_wrap_is_read_short():
    errors = [[179.99] + [0.0] * 7, [-179.995] + [0.0] * 7]
    assert measure.moves(errors)[0] == pytest.approx(0.015, abs=1e-9)


@pytest.mark.parametrize("errors, words", [
    ([[0.0] * 8], "at least 2"),
    ([[0.0] * 7, [0.0] * 7], "8 lines"),
    ([[0.0] * 8, [0.0] * 7 + [math.nan]], "not a number"),
    ([[0.0] * 8, ["x"] * 8], "rows of numbers"),
])
def test_garbled_period_errors_are_refused(errors, words):
    with pytest.raises(MeasureError, match=words):
        measure.settling(errors, 5)


def test_a_settling_count_under_two_is_refused():
    with pytest.raises(MeasureError, match="at least 2"):
        measure.settling(geometric(1.0, [0.5] * 8), 1)


def test_a_line_under_the_floor_has_no_decay_ratio():
    errors = geometric(1.0, [0.5] * 7 + [0.0])
    ratios = measure.decay_ratios(errors)
    assert ratios[7] is None and ratios[0] == pytest.approx(0.5, abs=1e-9)


def test_period_errors_follow_a_line_that_moves_each_period():
    # line 3 lags 1 degree more in every period; each period reads its own error
    period = 1 / FREQ
    run_time = np.arange(0, 4 * period + 1e-13, 1e-12)
    waves = [square(run_time, 45 * k) for k in range(8)]
    stepped = np.zeros_like(run_time)
    for index in range(4):
        inside = (run_time >= index * period) & (run_time < (index + 1) * period + 1e-13)
        stepped = np.where(inside, square(run_time, 135 + index), stepped)
    waves[3] = stepped
    errors = measure.period_errors(run_time, waves, FREQ)
    assert len(errors) == 4
    for index, row in enumerate(errors):
        assert row[3] == pytest.approx(index * 7 / 8, abs=0.03)
        assert row[0] == pytest.approx(-index / 8, abs=0.03)


def test_a_run_halted_just_short_of_a_period_end_holds_that_period():
    period = 1 / FREQ
    run_time = np.arange(0, 3 * period - 2e-15, 1e-12)
    run_time = np.append(run_time, 3 * period - 2e-15)
    waves = [square(run_time, 45 * k) for k in range(8)]
    assert len(measure.period_errors(run_time, waves, FREQ)) == 3
