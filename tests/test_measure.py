import math

import numpy as np
import pytest

from gomsizer import lophases, measure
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


# CORRECTOR BENCH POST SCRIPT

def write_run(path, time, waves):
    rows = [" ".join(f"{t:.6e} {wave[i]:.6e}" for wave in waves) for i, t in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def bench_waves(time, quadrature, last_errors, stages=1):
    divider = [square(time, 90 * k + (quadrature if k % 2 else 0)) for k in range(4)]
    cascade = [square(time, 45 * k) for _ in range(stages) for k in range(8)]
    return divider + cascade + lines(time, last_errors)


def test_post_script_prints_every_figure(tmp_path, time, capsys, monkeypatch):
    write_run(tmp_path / "run.txt", time[::5], [w[::5] for w in bench_waves(time, -3.6, [0, 0, 0, 1.5, 0, 0, 0, 0])])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lophases.main(["run.txt", str(FREQ)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["quad_err_deg"]) == pytest.approx(-3.6, abs=0.05)
    assert float(out["phase_worst_deg"]) == pytest.approx(1.5 - 1.5 / 8, abs=0.05)
    assert float(out["stage1_err_deg"]) < 0.05
    assert float(out["drift_deg"]) < 0.05


def test_quadrature_sign_follows_the_late_edge(time):
    names = lophases.DIVIDER
    for quadrature in (3.6, -3.6):
        waves = dict(zip(names, bench_waves(time, quadrature, [0] * 8)[:4]))
        assert lophases.quadrature_error(time, waves, FREQ) == pytest.approx(quadrature, abs=0.05)


def test_a_missing_run_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lophases.main(["absent.txt", str(FREQ)]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_a_garbled_run_file_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert lophases.main(["corrector_garbled.txt", str(FREQ)]) == 1
    assert "not a row of numbers" in capsys.readouterr().err


def test_a_short_row_fails(tmp_path):
    (tmp_path / "run.txt").write_text("0 1 0 1\n1e-12 1 1e-12 1\n")
    with pytest.raises(MeasureError, match="columns"):
        lophases.read_wrdata(tmp_path / "run.txt", ["a", "b", "c"])


def test_a_file_without_whole_stages_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.txt").write_text(" ".join(["0 1"] * 13) + "\n" + " ".join(["1e-12 1"] * 13) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lophases.main(["run.txt", str(FREQ)]) == 1
    assert "whole stages" in capsys.readouterr().err
