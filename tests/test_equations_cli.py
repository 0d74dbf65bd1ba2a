import sys

import pytest

from conftest import CASES


def test_table1_printed(cli):
    status, out, _ = cli("table1")
    assert status == 0
    assert "sigma phi = 0.020944 rad (1.2000 deg)" in out
    row = next(line for line in out.splitlines() if line.split()[:1] == ["3"])
    assert row.split() == ["3", "45.51", "35.97", "45.60", "36.05"]
    assert "worst harmonic of the 6P at 3 sigma: HRR7 = 16.90 dB" in out


def test_table1_degrees_and_radians_agree(cli):
    _, in_degrees, _ = cli("table1", "--sigma-phi-deg", "1.2")
    _, in_radians, _ = cli("table1", "--sigma-phi", "0.020943951")
    assert in_degrees.splitlines()[4:] == in_radians.splitlines()[4:]


@pytest.mark.parametrize("argv, message", [
    (("table1", "--duty", "0"), "strictly between 0 and 1"),
    (("table1", "--duty", "1"), "strictly between 0 and 1"),
    (("table1", "--sigma-a", "-0.01"), "must lie between 0 and 1"),
    (("table1", "--sigma-a", "1e308"), "must lie between 0 and 1"),
    (("table1", "--sigma-phi-deg", "nan"), "must lie between 0 and"),
    (("composite", "--pre", "1e-400,1,1e-400"), "between 1e-100 and 1e+100"),
    (("composite", "--pre", "2/5,,2/5"), "is not a number"),
    (("composite", "--post", "4,5.6"), "odd count"),
    (("composite", "--up-to", "14"), "odd harmonic"),
    (("composite", "--step", "0"), "between 0 and 180"),
    (("composite", "--alpha", "-1"), "above -1"),
    (("montecarlo", "--samples", "39"), "at least 40"),
    (("montecarlo", "--line-3sigma-deg", "-1"), "must lie between 0 and 540"),
    (("montecarlo", "--seed", "-1"), "seed must be an integer"),
    (("faults", "--sizing", str(CASES / "sizing_unit_width_negative.json")), "outside the kit's rppd range"),
    (("faults", "--sizing", str(CASES / "sizing_unit_length_zero.json")), "outside the kit's rppd range"),
    (("faults", "--sizing", str(CASES / "sizing_truncated.json")), "no readable pregain unit"),
    (("faults", "--sizing", str(CASES / "sizing_no_pregain.json")), "no readable pregain unit"),
    (("faults", "--sizing", str(CASES / "missing.json")), "no readable pregain unit"),
])
def test_bad_input_refused(cli, argv, message):
    status, out, err = cli(*argv)
    assert status == 2
    assert message in err
    assert "Traceback" not in out + err


def test_eq1_printed(cli):
    status, out, _ = cli("eq1")
    assert status == 0
    assert out.count("equal") == 4 and "DIFFERENT" not in out
    for text in ("41 - 29√2", "21 - 14√2", "+1.4644e-02       -1.46e-2   sign", "68.49   rounds",
                 "68.29   differs", "67.94   differs", "-2.5231e-03"):
        assert text in out


def test_eq2_printed(cli):
    status, out, _ = cli("eq2")
    assert status == 0
    for text in ("+3.7826e-04        3.78e-4   rounds", "5.08e-3   truncated", "7.84      truncated",
                 "7.46   rounds", "7.47   differs"):
        assert text in out


def test_composite_14p(cli):
    status, out, _ = cli("composite", "--pre", "1/5,1/2,5/8,3/5,5/8,1/2,1/5", "--post", "4,3,4", "--step", "22.5")
    assert status == 0
    assert "272.0000          2.6154      2.6131" in out
    assert "+3.782600e-04" in out


def test_fig7_printed(cli):
    status, out, _ = cli("fig7")
    assert status == 0
    assert "6P reaches 36 dB at a 3 sigma phase error of 3.587 deg" in out
    assert "14P reaches 43 dB at a 3 sigma phase error of 1.600 deg" in out


def test_fig7_plot_written(cli, tmp_path):
    target = tmp_path / "fig7.png"
    status, _, _ = cli("fig7", "--plot", str(target))
    assert status == 0
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_fig7_plot_without_matplotlib(cli, tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    status, _, err = cli("fig7", "--plot", str(tmp_path / "fig7.png"))
    assert status == 2
    assert "needs matplotlib" in err
    assert not (tmp_path / "fig7.png").exists()


def test_montecarlo_printed(cli):
    status, out, _ = cli("montecarlo", "--samples", "1600", "--seed", "2")
    assert status == 0
    for text in ("14 paths carrying current, 4 dummy quads, 8 LO lines, 1600 samples, seed 2",
                 "mean - 3 sigma of 40 sets of 40 samples", "mean - 3 sigma reaches 36 dB",
                 "2.5 % of 40-sample sets reach 40 dB"):
        assert text in out


def test_montecarlo_too_few_sets_said(cli):
    status, out, _ = cli("montecarlo", "--samples", "400")
    assert status == 0
    assert "sets of 40: not reported, 400 samples make 10 and a 2.5 % point needs 40" in out
    assert "40-sample sets reach" not in out


def test_composite_beyond_ninety_not_called_signal_free(cli):
    status, out, _ = cli("composite", "--post", "1,1,1,1,1")
    assert status == 0
    assert "-135.00      0.4000   at or beyond 90 deg, outside the resultant" in out
    assert "-90.00      1.0000   signal-free: the mirror path at +90.00 cancels it" in out
    status, out, _ = cli("composite", "--pre", "1,2,3")
    assert "at or beyond 90 deg" in out and "signal-free" not in out


def test_montecarlo_repeats_with_its_seed(cli):
    first = cli("montecarlo", "--samples", "80", "--seed", "4")[1]
    second = cli("montecarlo", "--samples", "80", "--seed", "4")[1]
    other = cli("montecarlo", "--samples", "80", "--seed", "5")[1]
    assert first == second
    assert first != other


def test_faults_printed(cli):
    status, out, _ = cli("faults")
    assert status == 0
    lines = out.splitlines()
    assert next(line for line in lines if "I and Q channels" in line).split()[-2:] == ["31.58", "36.02"]
    assert next(line for line in lines if "I channel only" in line).split()[-2:] == ["37.92", "42.36"]
    assert "drawn 10 % long, resistance +9.948 %" in out
    # the pre-gain cell note's hand calculation for the planted fault
    assert "IP25 R1        -2.377" in out
    assert "dummy quads at the signal-free positions   0/4: 24   1/5: 24   2/6: 24   3/7: 24" in out
