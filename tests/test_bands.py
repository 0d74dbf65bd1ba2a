import json
import math

import pytest

from gomsizer.lo import bench, report, runfiles, runs
from gomsizer.lo.bands import bench_points, tag
from gomsizer.lo.structure import LogenError, probe_names
from gomsizer.measure import MeasureError
from gomsizer.spice import printed

TABLE = [{"band": 2, "low_mhz": 432.0, "high_mhz": 520.0}, {"band": 1, "low_mhz": 520.0, "high_mhz": 700.0},
         {"band": 0, "low_mhz": 700.0, "high_mhz": 864.0}]
SECTION = {"stages": 2, "large_stages": 1, "bands": TABLE, "lodrv": {"inverters": [{}, {}, {}]}}


# POINTS AND STATES

def test_every_boundary_is_run_in_both_bands():
    assert bench_points(TABLE) == [(520e6, 2), (520e6, 1), (700e6, 1), (700e6, 0)]
    assert bench_points(TABLE, "edges") == [(432e6, 2), (864e6, 0)]
    with pytest.raises(LogenError, match="no bench points"):
        bench_points(TABLE, "middle")
    assert tag(520e6, 2) == "f520_b2"
    assert tag(516.5e6, 3) == "f516p5_b3"


def test_the_bench_points_follow_the_committed_table():
    section = json.loads(open("sizing/hrm6p.json").read())["logen"]
    points = bench_points(section["bands"])
    assert len(points) == 2 * (len(section["bands"]) - 1)
    for kind, corners in bench.BENCH_CORNERS.items():
        for freq, band in bench_points(section["bands"], kind):
            for corner in corners:
                assert bench.state_path(corner, freq, band).is_file()


def test_a_state_is_read_as_ic_lines():
    lines = bench.state_lines("* header\n.ic v(lo0)=1.2\n.ic v(s1_3)=-0.001\n", "state")
    assert lines == [".ic v(lo0)=1.2", ".ic v(s1_3)=-0.001"]


@pytest.mark.parametrize("text, words", [
    ("* nothing\n", "no .ic line"),
    (".ic v(lo0)=high\n", "no number"),
    (".ic v(lo0)=1.2 v(lo1)=0\n", "not one .ic"),
    (".ic lo0=1.2\n", "not one .ic"),
])
def test_a_garbled_state_is_refused(text, words):
    with pytest.raises(LogenError, match=words):
        bench.state_lines(text, "state")


def test_a_missing_state_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "STATE_DIR", tmp_path)
    with pytest.raises(LogenError, match="no stored state"):
        bench.read_state("ss_hot", 520e6, 2)


# DECK

def test_the_bench_deck_runs_period_by_period_from_the_state():
    deck = bench.bench_deck(SECTION, 500e6, 2, [".ic v(lo0)=0"], "header.spice", "cells.spice", "run.txt")
    assert '.include "header.spice"' in deck and '.include "cells.spice"' in deck
    assert ".ic v(lo0)=0" in deck
    # twelve settling periods and two measured at most, every solver point kept
    assert ".tran 1e-11 2.800000e-08 0.000000e+00 1e-11" in deck
    assert ".options method=gear klu\n" in deck
    assert "VBAND0 band0 0 0" in deck and "VBAND1 band1 0 {vdd}" in deck
    assert "xs2 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 band0 band1 vdd 0 pc8last" \
        in deck
    assert "while lp_index < 12" in deck and "stop when time > $&lp_end" in deck
    assert "    if lp_moved <= 0.02" in deck
    assert "wrdata run.txt v(d0)" in deck
    assert "  let lp_end = (lp_settled + 2) * lp_period" in deck


def test_the_loop_names_no_vector_like_a_node():
    deck = bench.bench_deck(SECTION, 500e6, 2, [".ic v(lo0)=0"], "header.spice", "cells.spice", "run.txt")
    control = deck[deck.index(".control"):]
    nodes = set(probe_names(2)) | {"vdd", "lop", "lon", "band0", "band1"}
    for line in control.splitlines():
        words = line.split()
        if len(words) > 1 and words[0] == "let":
            assert words[1] not in nodes and words[1].startswith(("lp_", "power_uw")), line


def test_the_power_is_read_from_the_log():
    assert printed("isupply = -1e-3\npower_uw = 1234.5\n", "power_uw") == 1234.5


# FIGURES

def write_run(path, freq, stages, shift_deg=0.0, slip_deg_per_period=0.0, periods=6, start_error=0.0,
              decay=0.5, points=160):
    """Probe waves of a run from time 0: line 3 late by shift_deg and by start_error x decay^period."""
    names = probe_names(stages)
    period = 1 / freq
    rows = []
    for index in range(periods * points + 1):
        time = period * index / points
        row = []
        for name in names:
            k = int(name[-1]) if not name.startswith("d") else {"d0": 0, "d90": 2, "d180": 4, "d270": 6}[name]
            lag = 45 * k
            if name == "lo3":
                lag += shift_deg + start_error * decay ** (time / period)
            if not name.startswith("d"):
                lag += slip_deg_per_period * time / period
            row += [time, 0.6 + 0.6 * math.sin(2 * math.pi * freq * time - math.radians(lag))]
        rows.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(rows) + "\n")


def test_a_settled_run_gives_its_phase_error(tmp_path):
    write_run(tmp_path / "run.txt", 500e6, 2, shift_deg=2.0)
    values = bench.settled_figures(tmp_path / "run.txt", 500e6, 2)
    assert values["settled"] == 1 and values["periods"] == 2 and values["locked"] == 1
    # one line 2 degrees late is 1.75 degrees from the mean of the eight
    assert values["phase_worst_deg"] == pytest.approx(1.75, abs=0.02)
    assert values["drift_deg"] < 0.01


def test_a_run_that_settles_late_reads_the_period_it_settled_at(tmp_path):
    # line 3 starts 4 degrees off and halves each period: its error moves 4 x 0.5^p x 7/8 a period, under
    # 0.02 degrees once 0.5^p < 0.0057, first from period 7 to 8
    write_run(tmp_path / "run.txt", 500e6, 2, start_error=4.0, periods=10)
    values = bench.settled_figures(tmp_path / "run.txt", 500e6, 2)
    assert values["settled"] == 1 and values["periods"] == 8


def test_a_run_without_its_measured_periods_is_unsettled(tmp_path):
    write_run(tmp_path / "run.txt", 500e6, 2, start_error=4.0, periods=9)
    values = bench.settled_figures(tmp_path / "run.txt", 500e6, 2)
    assert values["settled"] == 0 and "phase_worst_deg" not in values
    assert bench.printed_lines("f500_b2", values) == ["f500_b2_settled = 0", "f500_b2_periods = 12"]


def test_a_run_that_never_settles_prints_no_judged_figure(tmp_path):
    write_run(tmp_path / "run.txt", 500e6, 2, start_error=40.0, decay=0.9, periods=14)
    values = bench.settled_figures(tmp_path / "run.txt", 500e6, 2)
    assert values["settled"] == 0
    lines = bench.printed_lines("f500_b2", values)
    assert not any("locked" in line or "phase" in line or "drift" in line for line in lines)


def test_a_line_past_10_degrees_is_not_locked(tmp_path):
    write_run(tmp_path / "run.txt", 500e6, 2, shift_deg=11.5)
    assert bench.settled_figures(tmp_path / "run.txt", 500e6, 2)["locked"] == 0
    write_run(tmp_path / "run.txt", 500e6, 2, shift_deg=11.3)
    assert bench.settled_figures(tmp_path / "run.txt", 500e6, 2)["locked"] == 1


def test_a_run_that_slips_is_not_locked(tmp_path):
    write_run(tmp_path / "run.txt", 500e6, 2, slip_deg_per_period=1.2)
    values = bench.settled_figures(tmp_path / "run.txt", 500e6, 2)
    assert values["slip_deg"] == pytest.approx(1.2, abs=0.05) and values["locked"] == 0
    # the drift figure removes the mean of the lines, so it misses a common slip
    assert values["drift_deg"] < 0.01
    write_run(tmp_path / "run.txt", 500e6, 2, slip_deg_per_period=0.9)
    assert bench.settled_figures(tmp_path / "run.txt", 500e6, 2)["locked"] == 1


def test_a_run_of_another_stage_count_is_refused(tmp_path):
    write_run(tmp_path / "run.txt", 500e6, 3)
    with pytest.raises(MeasureError, match="columns"):
        bench.settled_figures(tmp_path / "run.txt", 500e6, 2)


def test_a_garbled_run_is_refused(tmp_path):
    (tmp_path / "run.txt").write_text("0 1\n1e-12 x\n")
    with pytest.raises(MeasureError):
        bench.settled_figures(tmp_path / "run.txt", 500e6, 2)


# UNDER SIGNOFF

def test_the_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["boundaries"]) == 2
    assert "runs under signoff" in capsys.readouterr().err


def test_the_bench_at_another_corner_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    assert bench.main(["boundaries"]) == 1
    assert "not tt" in capsys.readouterr().err


def test_the_bench_without_its_states_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "STATE_DIR", tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    assert bench.main(["boundaries"]) == 1
    assert "no stored state" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert bench.main(["edges"]) == 1
    assert "no stored state" in capsys.readouterr().err


# RUN FILE

def test_a_run_file_without_its_lists_is_refused(tmp_path):
    path = tmp_path / "runs.json"
    path.write_text(json.dumps({"sample_runs": []}))
    with pytest.raises(LogenError, match="no state_runs list"):
        runfiles.load_bands_runs(path)
    path.write_text(json.dumps({"state_runs": [{"corner": "tt"}], "sample_runs": []}))
    with pytest.raises(LogenError, match="state_runs 0 has no usable freq_hz"):
        runfiles.load_bands_runs(path)
    path.write_text('{"state_runs": [')
    with pytest.raises(LogenError, match="not valid JSON"):
        runfiles.load_bands_runs(path)


def committed():
    return runfiles.load_bands_runs()


@pytest.mark.parametrize("key, change, words", [
    ("sample_runs", lambda r: r.update(settled="yes"), "no usable settled"),
    ("sample_runs", lambda r: r.update(moves_deg=[0.1, "x"]), "not a finite number"),
    ("sample_runs", lambda r: r["errors_deg"].pop(), "8 finite numbers"),
    ("decay_runs", lambda r: r["period_errors_deg"].pop(), "periods of errors"),
    ("decay_runs", lambda r: r["period_errors_deg"][4].append(0.0), "8 finite numbers"),
    ("decay_runs", lambda r: r.update(cpu_s=True), "no usable cpu_s"),
    ("solver_runs", lambda r: r["errors_deg"].__setitem__(2, float("nan")), "8 finite numbers"),
    ("solver_runs", lambda r: r.pop("timepoints"), "no usable timepoints"),
])
def test_a_short_or_garbled_record_is_refused(tmp_path, key, change, words):
    document = json.loads(open(runfiles.BANDS_RUNS).read())
    change(document[key][0])
    path = tmp_path / "runs.json"
    path.write_text(json.dumps(document))
    with pytest.raises(LogenError, match=words):
        runfiles.load_bands_runs(path)


def test_the_committed_runs_time_the_sample_at_both_band_edges():
    document = committed()
    points = sorted((r["corner"], r["freq_hz"]) for r in document["sample_runs"])
    assert points == sorted(runs.SAMPLE_POINTS)
    assert "average over both band edges" in report.bands_report(document)
    assert report.SAMPLE_BUDGET_S == 12.0


def test_the_settled_sample_reads_the_long_run_within_the_limit():
    document = committed()
    for decay in document["decay_runs"]:
        samples = [s for s in document["sample_runs"] if (s["corner"], s["freq_hz"], s["seed"])
                   == (decay["corner"], decay["freq_hz"], decay["seed"])]
        assert len(samples) == 1 and samples[0]["settled"]
        change = max(abs(a - b) for a, b in zip(samples[0]["errors_deg"], decay["errors_deg"]))
        assert change <= 0.02


@pytest.mark.xfail(strict=True, reason="listed miss: the extracted cascade does not lock from power-up at ss_hot and "
                                      "864 MHz in band 0 (the lines slip 23 deg between the last two periods); the "
                                      "other 17 start-ups lock")
def test_every_start_up_of_the_extracted_cascade_locks():
    assert all(r["locked"] for r in committed()["state_runs"])


def decay_record(first, ratio, periods=8):
    rows = [[first * ratio ** index * (1 if k % 2 else -1) for k in range(8)] for index in range(periods)]
    return {"corner": "tt", "freq_hz": 432e6, "band": 3, "seed": 1, "periods": periods, "cpu_s": 1.0,
            "period_errors_deg": rows, "errors_deg": rows[-1]}


def test_the_decay_report_names_the_period_a_run_settled_at_or_says_it_did_not():
    # the change from period p to p + 1 is 0.5^p, so 0.0156 from period 6 to 7 is the first under 0.02
    settled = "\n".join(report.decay_lines([decay_record(1.0, 0.5)]))
    assert "from period 6 to 7" in settled and "median 0.500" in settled
    unsettled = "\n".join(report.decay_lines([decay_record(10.0, 0.9)]))
    assert "every period of the run moves a line by more than 0.02 deg" in unsettled


def test_a_solver_run_without_its_sparse_reference_is_refused():
    record = {"corner": "tt", "freq_hz": 432e6, "band": 3, "seed": 1, "solver": "klu", "cpu_s": 1.0,
              "timepoints": 10, "iterations": 20, "errors_deg": [0.0] * 8}
    with pytest.raises(LogenError, match="no sparse run"):
        report.solver_lines([record])
    sparse = dict(record, solver="sparse", errors_deg=[0.0] * 7 + [0.25])
    text = "\n".join(report.solver_lines([sparse, record]))
    assert "0.2500 deg" in text and "0.0000 deg" in text
