import os
import shutil
from pathlib import Path

import pytest

from gomsizer.cli import main
from gomsizer.kit import MODEL_DIR, TECH_JSON, Kit, open_kit

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
KIT_FILES = [MODEL_DIR / name for name in
             ("cornerRES.lib", "resistors_mod.lib", "cornerCAP.lib", "capacitors_mod.lib")] + [TECH_JSON]


@pytest.fixture
def kit():
    return open_kit()


@pytest.fixture
def kit_copy(tmp_path):
    """A copy of the kit files that gomsizer reads, for tests that damage one of them."""
    source = open_kit().root
    root = tmp_path / "ihp-sg13g2"
    for relative in KIT_FILES:
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / relative, root / relative)
    return Kit(root)


@pytest.fixture
def cli(capsys):
    def run(*argv):
        status = main(list(argv))
        captured = capsys.readouterr()
        return status, captured.out, captured.err
    return run
