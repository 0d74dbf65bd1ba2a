import os
import shutil
import subprocess
from pathlib import Path

import pytest

from gomsizer.cli import main
from gomsizer.kit import MODEL_DIR, TECH_JSON, Kit, open_kit

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
KIT_KLAYOUT = Path("ihp-sg13g2") / "libs.tech" / "klayout"
LAYOUT_TIMEOUT = 300  # s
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


def build_layout(builder, sizing, gds, scratch):
    """Runs a layout script in batch KLayout; returns why it failed, or None."""
    klayout = shutil.which("klayout")
    if klayout is None:
        return "klayout not found on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        return "PDK_ROOT is not set"
    kit = Path(pdk_root) / KIT_KLAYOUT
    if not kit.is_dir():
        return f"kit klayout folder missing: {kit}"

    # a temporary folder of its own, because the kit's PCell library writes fixed file names there
    scratch.mkdir(parents=True, exist_ok=True)
    command = [klayout, "-zz", "-rd", f"sizing={sizing}", "-rd", f"out={gds}", "-r", str(builder)]
    try:
        result = subprocess.run(command, cwd=REPO, capture_output=True, text=True, timeout=LAYOUT_TIMEOUT,
                                env={**os.environ, "KLAYOUT_PATH": str(kit), "TMPDIR": str(scratch)})
    except subprocess.TimeoutExpired:
        return f"klayout timed out after {LAYOUT_TIMEOUT} s"
    if result.returncode != 0 or not gds.is_file():
        return f"klayout exited with status {result.returncode}, no {gds.name}:\n{result.stdout}{result.stderr}"
    return None
