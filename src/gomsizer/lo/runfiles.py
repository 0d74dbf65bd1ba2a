import json
import math
from pathlib import Path

from ..sizing import read_json
from .bands import MAX_BANDS
from .structure import PHASES, LogenError

# CORRECTOR RUNS

DEFAULT_RUNS = "sizing/logen_runs.json"
RUNS_GENERATOR = "gomsizer logen --characterise, --compare-bands, --cascade and --startup; do not edit"


def save_runs(path, stage_runs=None, cascade_runs=None, startup_runs=None, compare_runs=None):
    path = Path(path)
    document = {"generator": RUNS_GENERATOR, "stage_runs": [], "compare_runs": [], "cascade_runs": [],
                "startup_runs": []}
    if path.exists():
        # keys that no command writes any more are dropped
        stored = load_runs(path)
        document.update({key: stored[key] for key in document if key in stored})
    if stage_runs is not None:
        document["stage_runs"] = stage_runs
    if cascade_runs is not None:
        document["cascade_runs"] = cascade_runs
    if startup_runs is not None:
        document["startup_runs"] = startup_runs
    if compare_runs is not None:
        document["compare_runs"] = compare_runs
    document["generator"] = RUNS_GENERATOR
    path.write_text(json.dumps(document, indent=1) + "\n")


def load_runs(path=DEFAULT_RUNS):
    document = read_json(path, LogenError, "run file", "; make it with 'gomsizer logen --characterise'")
    if not isinstance(document, dict) or not isinstance(document.get("stage_runs"), list):
        raise LogenError(f"run file {path} has no stage_runs list")
    for index, record in enumerate(document["stage_runs"]):
        check_record(record, index, path)
    for key in ("compare_runs", "cascade_runs", "startup_runs"):
        if not isinstance(document.get(key, []), list):
            raise LogenError(f"run file {path}: {key} is not a list")
    cascade_runs(document, path)
    return document


def check_record(record, index, source):
    required = {"dut": str, "corner": str, "freq_hz": (int, float), "band": int, "ratio": (int, float),
                "unit_w_um": (int, float), "seed": int, "input_deg": list, "output_deg": list,
                "drift_deg": (int, float), "power_uw": (int, float)}
    if not isinstance(record, dict):
        raise LogenError(f"{source}: run {index} is not an object")
    if "mechanism" in record:
        raise LogenError(f"{source}: run {index} is a run of the band comparison, which has a list of its own")
    for key, kind in required.items():
        if key not in record:
            raise LogenError(f"{source}: run {index} lacks {key}")
        value = record[key]
        if isinstance(value, bool) or not isinstance(value, kind):
            raise LogenError(f"{source}: run {index} has {key} = {value!r}")
    if not 0 <= record["band"] < MAX_BANDS:
        raise LogenError(f"{source}: run {index} has band {record['band']}")
    for key in ("input_deg", "output_deg"):
        values = record[key]
        if len(values) != PHASES or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                                            and math.isfinite(v) for v in values):
            raise LogenError(f"{source}: run {index} needs {PHASES} finite numbers in {key}")


def check_cascade_record(record, index, source):
    required = {"corner": str, "freq_hz": (int, float), "band": int, "duty": (int, float),
                "quad_err_deg": (int, float), "stage_err_deg": list, "drift_deg": (int, float), "stages": int}
    if not isinstance(record, dict):
        raise LogenError(f"{source}: cascade run {index} is not an object")
    for key, kind in required.items():
        if key not in record or isinstance(record[key], bool) or not isinstance(record[key], kind):
            raise LogenError(f"{source}: cascade run {index} has no usable {key}")
    if len(record["stage_err_deg"]) != record["stages"] + 1:
        raise LogenError(f"{source}: cascade run {index} lists {len(record['stage_err_deg'])} stages, "
                         f"not {record['stages']} and the lines")


def cascade_runs(document, source):
    records = document.get("cascade_runs", [])
    if not isinstance(records, list):
        raise LogenError(f"{source}: cascade_runs is not a list")
    for index, record in enumerate(records):
        check_cascade_record(record, index, source)
    return records


# EXTRACTED CASCADE RUNS

BANDS_RUNS = "sizing/bands_runs.json"
BANDS_GENERATOR = "gomsizer bands --states, --sample, --decay and --solvers; do not edit"
NUMBER = (int, float)
BANDS_FIELDS = {
    "state_runs": {"corner": str, "freq_hz": NUMBER, "band": int, "locked": bool, "drift_deg": NUMBER,
                   "cpu_s": NUMBER, "instances": int},
    "sample_runs": {"corner": str, "freq_hz": NUMBER, "band": int, "seed": int, "count": int, "settled": bool,
                    "periods": int, "moves_deg": list, "cpu_s": NUMBER, "instances": int},
    "decay_runs": {"corner": str, "freq_hz": NUMBER, "band": int, "seed": int, "periods": int,
                   "period_errors_deg": list, "errors_deg": list, "cpu_s": NUMBER},
    "solver_runs": {"corner": str, "freq_hz": NUMBER, "band": int, "seed": int, "solver": str, "periods": int,
                    "cpu_s": NUMBER, "timepoints": NUMBER, "iterations": NUMBER, "errors_deg": list},
}
SETTLED_FIELDS = {"errors_deg": list, "phase_worst_deg": NUMBER, "drift_deg": NUMBER}


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_fields(record, fields, where):
    if not isinstance(record, dict):
        raise LogenError(f"{where} is not an object")
    for key, kind in fields.items():
        value = record.get(key)
        if key not in record or (isinstance(value, bool) and kind is not bool) or not isinstance(value, kind) \
                or (kind is NUMBER and not math.isfinite(value)):
            raise LogenError(f"{where} has no usable {key}")


def check_lines(values, where, key="errors_deg"):
    if len(values) != PHASES or not all(is_number(value) for value in values):
        raise LogenError(f"{where} needs {PHASES} finite numbers in {key}")


def check_bands_record(key, record, where):
    check_fields(record, BANDS_FIELDS[key], where)
    if key == "sample_runs":
        if not all(is_number(move) for move in record["moves_deg"]):
            raise LogenError(f"{where} has a move that is not a finite number")
        if record["settled"]:
            check_fields(record, SETTLED_FIELDS, where)
            check_lines(record["errors_deg"], where)
    elif key == "decay_runs":
        rows = record["period_errors_deg"]
        if len(rows) != record["periods"] or len(rows) < 3:
            raise LogenError(f"{where} holds {len(rows)} periods of errors, not its {record['periods']}")
        for row in rows:
            check_lines(row, where, "period_errors_deg")
        check_lines(record["errors_deg"], where)
    elif key == "solver_runs":
        check_lines(record["errors_deg"], where)


def load_bands_runs(path=BANDS_RUNS):
    document = read_json(path, LogenError, "run file", "; make it with 'gomsizer bands --states'")
    if not isinstance(document, dict):
        raise LogenError(f"run file {path} is not an object")
    for key in BANDS_FIELDS:
        records = document.get(key, [])
        if not isinstance(records, list):
            raise LogenError(f"run file {path}: {key} is not a list")
        for index, record in enumerate(records):
            check_bands_record(key, record, f"run file {path}: {key} {index}")
    if "state_runs" not in document:
        raise LogenError(f"run file {path} has no state_runs list")
    return document


def save_bands_runs(path, **lists):
    """Write the lists given and keep the others."""
    path = Path(path)
    document = {"generator": BANDS_GENERATOR, **{key: [] for key in BANDS_FIELDS}}
    if path.exists():
        stored = load_bands_runs(path)
        document.update({key: stored[key] for key in BANDS_FIELDS if key in stored})
    for key, records in lists.items():
        if key not in BANDS_FIELDS:
            raise LogenError(f"no run list called {key}")
        if records is not None:
            document[key] = records
    path.write_text(json.dumps(document, indent=1) + "\n")
