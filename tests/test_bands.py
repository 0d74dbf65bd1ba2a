import json
import math

import pytest

from gomsizer import bands, logen
from gomsizer.bands import BandsError
from gomsizer.measure import MeasureError

TABLE = [{"band": 2, "low_mhz": 432.0, "high_mhz": 520.0}, {"band": 1, "low_mhz": 520.0, "high_mhz": 700.0},
         {"band": 0, "low_mhz": 700.0, "high_mhz": 864.0}]
SECTION = {"stages": 2, "large_stages": 1, "bands": TABLE, "lodrv": {"inverters": [{}, {}, {}]}}


# POINTS AND STATES

def test_every_boundary_is_run_in_both_bands():
    assert bands.bench_points(TABLE) == [(520e6, 2), (520e6, 1), (700e6, 1), (700e6, 0)]
    assert bands.bench_points(TABLE, "edges") == [(432e6, 2), (864e6, 0)]
    with pytest.raises(BandsError, match="no bench points"):
        bands.bench_points(TABLE, "middle")
    assert bands.tag(520e6, 2) == "f520_b2"
    assert bands.tag(516.5e6, 3) == "f516p5_b3"


def test_the_bench_points_follow_the_committed_table():
    section = json.loads(open("sizing/hrm6p.json").read())["logen"]
    points = bands.bench_points(section["bands"])
    assert len(points) == 2 * (len(section["bands"]) - 1)
    for kind, corners in bands.BENCH_CORNERS.items():
        for freq, band in bands.bench_points(section["bands"], kind):
            for corner in corners:
                assert bands.state_path(corner, freq, band).is_file()


def test_a_state_is_read_as_ic_lines():
    lines = bands.state_lines("* header\n.ic v(lo0)=1.2\n.ic v(s1_3)=-0.001\n", "state")
    assert lines == [".ic v(lo0)=1.2", ".ic v(s1_3)=-0.001"]


@pytest.mark.parametrize("text, words", [
    ("* nothing\n", "no .ic line"),
    (".ic v(lo0)=high\n", "no number"),
    (".ic v(lo0)=1.2 v(lo1)=0\n", "not one .ic"),
    (".ic lo0=1.2\n", "not one .ic"),
])
def test_a_garbled_state_is_refused(text, words):
    with pytest.raises(BandsError, match=words):
        bands.state_lines(text, "state")


def test_a_missing_state_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(bands, "STATE_DIR", tmp_path)
    with pytest.raises(BandsError, match="no stored state"):
        bands.read_state("ss_hot", 520e6, 2)


# DECK

def test_the_bench_deck_runs_three_settled_and_two_measured_periods(monkeypatch):
    deck = bands.bench_deck(SECTION, 500e6, 2, [".ic v(lo0)=0"], "header.spice", "cells.spice", "run.txt")
    assert '.include "header.spice"' in deck and '.include "cells.spice"' in deck
    assert ".ic v(lo0)=0" in deck
    assert ".tran 1e-11 1.000000e-08 5.000000e-09 1e-11" in deck
    assert "VBAND0 band0 0 0" in deck and "VBAND1 band1 0 {vdd}" in deck
    assert "xs2 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 band0 band1 vdd 0 pc8last" \
        in deck
    assert "wrdata run.txt v(d0)" in deck
    assert "meas tran isupply avg i(vdd) from=6.000000e-09 to=1.000000e-08" in deck


def test_the_power_is_read_from_the_log(tmp_path):
    (tmp_path / "run.log").write_text("isupply = -1e-3\npower_uw = 1234.5\n")
    assert bands.read_power(tmp_path / "run.log") == 1234.5
    (tmp_path / "run.log").write_text("power_uw = nan-ish\n")
    with pytest.raises(BandsError, match="no power_uw"):
        bands.read_power(tmp_path / "run.log")


# FIGURES

def write_run(path, freq, stages, shift_deg=0.0, slip_deg_per_period=0.0, points=400):
    names = list(bands.lophases.DIVIDER) + [f"s{n}_{k}" for n in range(1, stages + 1) for k in range(8)] \
        + [f"lo{k}" for k in range(8)]
    period = 1 / freq
    rows = []
    for index in range(points):
        time = 2.5 * period * index / points + period
        row = []
        for name in names:
            k = int(name[-1]) if not name.startswith("d") else {"d0": 0, "d90": 2, "d180": 4, "d270": 6}[name]
            lag = 45 * k + (shift_deg if name == "lo3" else 0.0)
            if not name.startswith("d"):
                lag += slip_deg_per_period * time / period
            row += [time, 0.6 + 0.6 * math.sin(2 * math.pi * freq * time - math.radians(lag))]
        rows.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(rows) + "\n")


def test_a_locked_run_gives_its_phase_error(tmp_path):
    write_run(tmp_path / "run.txt", 500e6, 2, shift_deg=2.0)
    values = bands.figures(tmp_path / "run.txt", 500e6, 2)
    assert values["locked"] == 1
    # one line 2 degrees late is 1.75 degrees from the mean of the eight
    assert values["phase_worst_deg"] == pytest.approx(1.75, abs=0.02)
    assert values["drift_deg"] < 0.01


def test_a_line_past_10_degrees_is_not_locked(tmp_path):
    write_run(tmp_path / "run.txt", 500e6, 2, shift_deg=11.5)
    assert bands.figures(tmp_path / "run.txt", 500e6, 2)["locked"] == 0
    write_run(tmp_path / "run.txt", 500e6, 2, shift_deg=11.3)
    assert bands.figures(tmp_path / "run.txt", 500e6, 2)["locked"] == 1


def test_a_run_that_slips_is_not_locked(tmp_path):
    write_run(tmp_path / "run.txt", 500e6, 2, slip_deg_per_period=1.2)
    values = bands.figures(tmp_path / "run.txt", 500e6, 2)
    assert values["slip_deg"] == pytest.approx(1.2, abs=0.05) and values["locked"] == 0
    # the drift figure removes the mean of the lines, so it misses a common slip
    assert values["drift_deg"] < 0.01
    write_run(tmp_path / "run.txt", 500e6, 2, slip_deg_per_period=0.9)
    assert bands.figures(tmp_path / "run.txt", 500e6, 2)["locked"] == 1


def test_a_run_of_another_stage_count_is_refused(tmp_path):
    write_run(tmp_path / "run.txt", 500e6, 3)
    with pytest.raises(MeasureError, match="3 stages, the sizing has 2"):
        bands.figures(tmp_path / "run.txt", 500e6, 2)


def test_a_garbled_run_is_refused(tmp_path):
    (tmp_path / "run.txt").write_text("0 1\n1e-12 x\n")
    with pytest.raises(MeasureError):
        bands.figures(tmp_path / "run.txt", 500e6, 2)


# UNDER SIGNOFF

def test_the_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bands.main(["boundaries"]) == 2
    assert "runs under signoff" in capsys.readouterr().err


def test_the_bench_at_another_corner_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    assert bands.main(["boundaries"]) == 1
    assert "not tt" in capsys.readouterr().err


def test_the_bench_without_its_states_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bands, "STATE_DIR", tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    assert bands.main(["boundaries"]) == 1
    assert "no stored state" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert bands.main(["edges"]) == 1
    assert "no stored state" in capsys.readouterr().err


# RUN FILE

def test_a_run_file_without_its_lists_is_refused(tmp_path):
    path = tmp_path / "runs.json"
    path.write_text(json.dumps({"state_runs": []}))
    with pytest.raises(BandsError, match="no sample_runs list"):
        bands.load_runs(path)
    path.write_text(json.dumps({"state_runs": [{"corner": "tt"}], "sample_runs": []}))
    with pytest.raises(BandsError, match="state_runs 0 lacks"):
        bands.load_runs(path)
    path.write_text('{"state_runs": [')
    with pytest.raises(BandsError, match="not valid JSON"):
        bands.load_runs(path)


def test_the_committed_runs_time_the_sample_at_both_band_edges():
    document = bands.load_runs()
    points = sorted((r["corner"], r["freq_hz"]) for r in document["sample_runs"])
    assert points == sorted(bands.SAMPLE_POINTS)
    assert "average over both band edges" in bands.report(document)
    assert logen.SAMPLE_BUDGET_S == 12.0


@pytest.mark.xfail(strict=True, reason="listed miss: the extracted cascade does not lock from power-up at ss_hot and "
                                      "864 MHz in band 0 (the lines slip 23 deg between the last two periods); the "
                                      "other 17 start-ups lock")
def test_every_start_up_of_the_extracted_cascade_locks():
    assert all(r["locked"] for r in bands.load_runs()["state_runs"])
