from pathlib import Path

import pytest

from conftest import CASES

PRINTOUTS = CASES / "printouts"
INPUTS = "tests/cases/printouts"
COMMANDS = {
    "logen": ["logen", "--runs", f"{INPUTS}/logen_runs.json", "--sizing", f"{INPUTS}/hrm6p.json",
              "--driver-runs", f"{INPUTS}/lodrv_runs.json"],
    "lodrv": ["lodrv", "--runs", f"{INPUTS}/lodrv_runs.json", "--sizing", f"{INPUTS}/hrm6p.json"],
    "lodrv_chain": ["lodrv", "--runs", f"{INPUTS}/chain_runs.json", "--sizing", f"{INPUTS}/hrm6p.json"],
    "bands": ["bands", "--runs", f"{INPUTS}/bands_runs.json"],
    "postgain": ["postgain"],
    "lohrr_runs": ["lohrr", "--runs", f"{INPUTS}/lohrr_runs.json", "--residual", "mean"],
    "lohrr_study": ["lohrr", "--runs", f"{INPUTS}/lodrv_runs.json", "--key", "study_runs", "--residual", "0.15"],
    "lohrr_pair": ["lohrr", "--line-3sigma-deg", "1.2", "--pair-correlation", "0.5", "--residual", "0.15"],
    "table1": ["table1"],
    "eq1": ["eq1"],
    "eq2": ["eq2"],
    "fig7": ["fig7"],
    "montecarlo": ["montecarlo"],
    "faults": ["faults"],
    "composite": ["composite"],
}


@pytest.mark.parametrize("name", sorted(COMMANDS))
def test_the_printout_is_the_one_from_before_the_lo_package(cli, name, monkeypatch):
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    status, out, err = cli(*COMMANDS[name])
    assert status == 0, err
    expected = (PRINTOUTS / f"{name}.txt").read_text().split("\n", 1)[1]
    assert out == expected


def test_every_printout_is_checked():
    assert {path.stem for path in PRINTOUTS.glob("*.txt")} == set(COMMANDS)
