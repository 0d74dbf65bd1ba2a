import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from .kit import KIT_NAME

TIMEOUT = 120  # s
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b|.*simulation interrupted|.*no simulations run)", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


class KitNgspice(NGspiceSimulator):
    # spicelib's default compatibility mode (kiltpsa) makes ngspice read the section headers
    # inside the kit's corner libraries as file includes, so the mode is cleared.
    _compatibility_mode = None

    # spicelib passes no environment to the simulator, so env sets it on the command line
    # rather than in os.environ, which parallel workers share.
    spice_exe = ["env", f"PDK={KIT_NAME}", "OMP_NUM_THREADS=1", "ngspice"]


@dataclass
class Run:
    folder: Path
    deck: Path
    log: str

    @property
    def raw(self):
        return self.deck.with_suffix(".raw")

    def operating_point(self, trace):
        if not self.raw.is_file():
            raise SpiceError(f"{self.folder}: ngspice wrote no raw file")
        try:
            wave = RawRead(str(self.raw)).get_trace(trace).get_wave()
        except IndexError:
            raise SpiceError(f"{self.raw}: no trace {trace}") from None
        if len(wave) != 1:
            raise SpiceError(f"{self.folder}: {trace} has {len(wave)} points, an operating point has one")
        return float(wave[0])


def spiceinit_text(kit):
    """The kit's start-up file with one thread a run; ngspice otherwise evaluates the OSDI devices on two."""
    return kit.spiceinit.read_text() + "\nset num_threads=1\n"


def run(deck_text, kit, workdir, name="deck", timeout=TIMEOUT):
    """Run a deck in batch ngspice in a folder of its own under workdir."""
    if shutil.which("ngspice") is None or shutil.which("env") is None:
        raise SpiceError("ngspice not found on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise SpiceError("PDK_ROOT is not set; the kit's .spiceinit needs it")

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{name}-", dir=workdir))
    (folder / ".spiceinit").write_text(spiceinit_text(kit))
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)

    try:
        # spicelib opens the console log relative to this process, so the path must be absolute
        status = KitNgspice.run(deck.resolve(), timeout=timeout, cwd=folder, exe_log=True)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice timed out after {timeout} s") from None

    log_file = deck.with_suffix(".log")
    console_file = deck.with_suffix(".exe.log")
    log = "".join(path.read_text(errors="replace") for path in (console_file, log_file) if path.is_file())
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    if status != 0:
        raise SpiceError(f"{folder}: ngspice exited with status {status}" + "".join(f"\n  {e}" for e in errors))
    if errors:
        raise SpiceError(f"{folder}: ngspice reported errors" + "".join(f"\n  {e}" for e in errors))
    if not log_file.is_file():
        raise SpiceError(f"{folder}: ngspice wrote no log")
    return Run(folder=folder, deck=deck, log=log)
