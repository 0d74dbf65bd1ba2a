import pytest

from gomsizer.corners import read_corners
from gomsizer.lo import bench, decks, drivers, runs
from gomsizer.lo.cells import cascade_cells
from gomsizer.lo.structure import load_logen
from gomsizer.spice import SpiceError, check_solver

SIZING = "sizing/hrm6p.json"


@pytest.fixture(scope="module")
def section():
    return load_logen(SIZING)


@pytest.fixture(scope="module")
def corner():
    return read_corners()["tt"]


def job(section, corner, **extra):
    return dict({"corner": corner, "freq_hz": 864e6, "band": 0, "seed": 1, "section": section,
                 "cells": "* extracted cells", "spiceinit": "", "workdir": "unused"}, **extra)


def every_deck(section, corner, monkeypatch):
    monkeypatch.setattr(runs, "read_state", lambda *point: [".ic v(lo0)=0"])
    cells = cascade_cells(section, SIZING)
    yield "stage", decks.stage_deck("* cells", "pc8", corner, 864e6, [0.0] * 8)
    yield "schematic cascade", runs.schematic_cascade_deck(section, SIZING, corner, 864e6, 0.48, 0)
    yield "power-up", runs.startup_deck(section, SIZING, corner, 864e6, 0.48)
    yield "latched ring", runs.startup_deck(section, SIZING, corner, 864e6, 0.48, runs.LATCHED_PATTERN)
    yield "bench", bench.bench_deck(section, 864e6, 0, [".ic v(lo0)=0"], "header.spice", "cells.spice", "run.txt")
    yield "sample", bench.settled_deck(["title", cells], section, 864e6, 0, [".ic v(lo0)=0"], "sample.txt")
    for solver in runs.SOLVERS:
        if solver != "sparse":
            yield f"solver {solver}", runs.solver_deck(job(section, corner, solver=solver))
    yield "driver study", drivers.study_deck(section, corner, 864e6, 1, [0.0] * 8)
    yield "first inverter", drivers.first_inverter_deck(section, corner, 1, 4, 100e-12)


def test_every_deck_of_the_builder_runs_on_klu(section, corner, monkeypatch):
    names = []
    for name, deck in every_deck(section, corner, monkeypatch):
        assert ".options method=gear klu" in deck, name
        check_solver(deck, name)
        names.append(name)
    assert len(names) == 11


def test_only_the_solver_comparison_runs_the_sparse_solver(section, corner, monkeypatch):
    monkeypatch.setattr(runs, "read_state", lambda *point: [".ic v(lo0)=0"])
    deck = runs.solver_deck(job(section, corner, solver="sparse"))
    assert ".options method=gear\n" in deck and "klu" not in deck
    with pytest.raises(SpiceError, match="without the KLU option"):
        check_solver(deck)
    relaxed = runs.solver_deck(job(section, corner, solver="klu_reltol_1e-2"))
    assert ".options method=gear klu reltol=1e-2\n" in relaxed and "rusage all" in relaxed


def test_the_cascade_is_built_once_for_every_run(section, corner, monkeypatch):
    circuit = "\n".join(decks.cascade_circuit(section, 864e6, 0, 0.48)).split("xdiv", 1)[1]
    for name, deck in every_deck(section, corner, monkeypatch):
        if name in ("schematic cascade", "bench", "sample") or name.startswith("solver"):
            assert circuit in deck, name
