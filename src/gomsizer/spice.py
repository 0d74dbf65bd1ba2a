import os
import re
import resource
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
PAUSE_LINE = re.compile(r"pause requested", re.IGNORECASE)
TRAN_LINE = re.compile(r"^\s*\.?tran\s", re.IGNORECASE | re.MULTILINE)
OPTIONS_LINE = re.compile(r"^\s*\.options?\b.*\bklu\b", re.IGNORECASE | re.MULTILINE)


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


def error_lines(text):
    """Error lines of an ngspice log; a transient halted by its own stop breakpoint is no error."""
    errors, previous = [], ""
    for line in text.splitlines():
        if ERROR_LINE.match(line) and not ("interrupted" in line.lower() and PAUSE_LINE.search(previous)):
            errors.append(line.strip())
        if line.strip():
            previous = line
    return errors


def check_solver(deck_text, name="deck"):
    """Every transient of the project runs on KLU, which gives the sparse solver's time points at a third of
    the cost on the extracted cascade."""
    if TRAN_LINE.search(deck_text) and not OPTIONS_LINE.search(deck_text):
        raise SpiceError(f"{name} runs a transient without the KLU option")


def printed(log, name):
    """The last 'name = number' that a run printed."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)(?=\s|$)", log, re.MULTILINE)
    if not found:
        raise SpiceError(f"the run printed no {name}")
    return float(found[-1])


def spiceinit_text(kit):
    """The kit's start-up file with one thread a run; ngspice otherwise evaluates the OSDI devices on two."""
    return kit.spiceinit.read_text() + "\nset num_threads=1\n"


def run(deck_text, kit, workdir, name="deck", timeout=TIMEOUT):
    """Run a deck in batch ngspice in a folder of its own under workdir."""
    if shutil.which("ngspice") is None or shutil.which("env") is None:
        raise SpiceError("ngspice not found on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise SpiceError("PDK_ROOT is not set; the kit's .spiceinit needs it")

    check_solver(deck_text, name)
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
    errors = error_lines(log)
    if status != 0:
        raise SpiceError(f"{folder}: ngspice exited with status {status}" + "".join(f"\n  {e}" for e in errors))
    if errors:
        raise SpiceError(f"{folder}: ngspice reported errors" + "".join(f"\n  {e}" for e in errors))
    if not log_file.is_file():
        raise SpiceError(f"{folder}: ngspice wrote no log")
    return Run(folder=folder, deck=deck, log=log)


def batch(deck_path, timeout=TIMEOUT, solver_check=True):
    """ngspice -b on a deck written in its run folder, beside its .spiceinit; returns the log and the CPU
    seconds of the run. Any error line, a non-zero exit or a time-out fails it. Only the solver comparison
    leaves solver_check off, to run the sparse solver."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice not found on PATH")
    deck_path = Path(deck_path)
    if solver_check:
        check_solver(deck_path.read_text(), deck_path.name)
    folder = deck_path.parent
    log = folder / (deck_path.stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", "-o", log.name, deck_path.name], cwd=folder, timeout=timeout,
                              env={**os.environ, "PDK": KIT_NAME, "OMP_NUM_THREADS": "1"},
                              capture_output=True, text=True)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck_path}: ngspice ran past {timeout} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace") if log.exists() else ""
    errors = error_lines(text + "\n" + done.stdout + "\n" + done.stderr)
    if not text:
        errors.append("no log")
    if done.returncode or errors:
        raise SpiceError(f"{deck_path}: ngspice failed ({done.returncode}): "
                         + "; ".join(errors[:2] or [done.stderr.strip()[-200:]]))
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return text, cpu
