import math
import tomllib
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

from .paths import RATIO_6P, line_units, plan
from .postgain import (BENCH_CORNERS, BENCH_FIGURES, COMPRESSION_TARGET_DB, DEFAULT_SIZES, GM_MARGIN, VFS_MIN,
                       CurrentError, PostgainError, characterise, check_size, lo_load, section, size, trial_section)

SIGNOFF_CONFIG = "signoff/hrm6p.toml"
SWITCH_WIDTHS_TEXT = "6,4,3,2"
ROW_PREFIX = "gmunit."


@dataclass(frozen=True)
class Row:
    name: str
    figure: str  # bench figure, without the bench name
    low: float | None
    high: float | None
    unit: str
    corners: tuple


def read_spec_tables(path, seen=()):
    """Every [[spec]] table of a signoff configuration and of the files it includes, in order."""
    path = Path(path)
    if path.resolve() in seen:
        raise PostgainError(f"{path} includes itself")
    try:
        document = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise PostgainError(f"signoff configuration {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise PostgainError(f"signoff configuration {path} is not valid TOML ({error})") from None
    included = document.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise PostgainError(f"{path}: include must name files")
    tables = []
    # signoff reads included paths from the project's root, which is where gomsizer runs
    for name in included:
        tables += read_spec_tables(name, seen + (path.resolve(),))
    specs = document.get("spec", [])
    if not isinstance(specs, list) or not all(isinstance(table, dict) for table in specs):
        raise PostgainError(f"{path}: spec must be a list of tables")
    return tables + [(path, table) for table in specs]


def limit_value(path, name, table, key):
    value = table.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise PostgainError(f"{path}: row {name} has a {key} that is no number ({value!r})")
    return float(value)


def read_rows(path=SIGNOFF_CONFIG):
    """The gmunit rows that one bench run at each corner can judge, and the others with the reason."""
    rows, left_out = [], []
    for source, table in read_spec_tables(path):
        figure = table.get("figure")
        if not isinstance(figure, str) or not figure.startswith(ROW_PREFIX):
            continue
        name = table.get("name")
        if not isinstance(name, str) or not name:
            raise PostgainError(f"{source}: a row on {figure} has no name")
        if table.get("stretch") is True:
            left_out.append((name, "stretch"))
            continue
        if "samples" in table:
            left_out.append((name, f"{table['samples']} mismatch samples"))
            continue
        if "at" in table:
            raise PostgainError(f"{source}: row {name} sweeps {table['at']}, which one bench run a corner "
                                f"does not cover")
        bench_figure = figure[len(ROW_PREFIX):]
        if bench_figure not in BENCH_FIGURES:
            raise PostgainError(f"{source}: row {name} judges {figure}, which the gmunit bench does not print")
        low, high = limit_value(source, name, table, "min"), limit_value(source, name, table, "max")
        if low is None and high is None:
            raise PostgainError(f"{source}: row {name} has neither min nor max")
        if low is not None and high is not None and low >= high:
            raise PostgainError(f"{source}: row {name} has min {low:g} at or above max {high:g}")
        corners = table.get("corners", list(BENCH_CORNERS))
        if not isinstance(corners, list) or not corners or any(corner not in BENCH_CORNERS for corner in corners):
            raise PostgainError(f"{source}: row {name} names corners {corners!r}; the bench runs "
                                f"{', '.join(BENCH_CORNERS)}")
        rows.append(Row(name, bench_figure, low, high, str(table.get("unit", "")), tuple(corners)))
    if not rows:
        raise PostgainError(f"{path} holds no gmunit row that the width study can judge")
    return rows, left_out


def limit_text(row):
    if row.low is not None and row.high is not None:
        return f"{row.low:g} to {row.high:g} {row.unit}".rstrip()
    return (f"at least {row.low:g} {row.unit}" if row.low is not None else f"at most {row.high:g} {row.unit}").rstrip()


def row_margin(row, value):
    """Distance inside the nearer limit in the row's unit, and as a share of the room the row gives.

    A two-sided row's share is of half its window. A one-sided row in dB gives the power ratio its
    margin stands for, because the zero of a dB scale says nothing about the room.
    """
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    margin = min(margins)
    if row.low is not None and row.high is not None:
        return margin, margin / ((row.high - row.low) / 2)
    if row.unit.startswith("dB"):
        return margin, 10 ** (margin / 10) - 1
    limit = row.low if row.low is not None else row.high
    return margin, margin / abs(limit) if limit else margin


@dataclass(frozen=True)
class WidthPoint:
    width: float  # um
    load: float  # F on the heaviest LO line
    figures: dict  # bench figures at each corner
    iref: float | None = None
    vfs: float | None = None
    refusal: str = ""  # why the sizing gave no point; the figures are then those where it stopped
    note: str = ""
    sizing: object = None


@dataclass(frozen=True)
class Verdict:
    point: WidthPoint
    failures: tuple
    tightest: tuple | None  # row, corner, margin, share


def judge(point, rows):
    failures = [point.refusal] if point.refusal else []
    if (isinstance(point.width, bool) or not isinstance(point.width, Real) or not math.isfinite(point.width)
            or point.width <= 0):
        failures.append(f"width {point.width!r} is no positive number")
    if (isinstance(point.load, bool) or not isinstance(point.load, Real) or not math.isfinite(point.load)
            or point.load <= 0):
        failures.append(f"no LO line load ({point.load!r})")
    tightest = None
    missing = set()
    for row in rows:
        for corner in row.corners:
            figures = point.figures.get(corner)
            if not isinstance(figures, dict):
                if corner not in missing:
                    failures.append(f"no figures at {corner}")
                    missing.add(corner)
                continue
            value = figures.get(row.figure)
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                failures.append(f"{row.name}: no {row.figure} at {corner}")
                continue
            margin, share = row_margin(row, value)
            if margin < 0:
                failures.append(f"{row.name} at {corner}: {value:.4g} {row.unit}, limit {limit_text(row)}")
            if tightest is None or share < tightest[3]:
                tightest = (row, corner, margin, share)
    return Verdict(point, tuple(failures), tightest)


class WidthError(PostgainError):
    def __init__(self, message, verdicts):
        super().__init__(message)
        self.verdicts = verdicts


def choose_width(points, rows):
    """The least switch width whose figures hold every row at every corner, with the verdict on each."""
    points = list(points)
    if not points:
        raise PostgainError("no switch width to choose from")
    if not rows:
        raise PostgainError("no gmunit row to judge the switch widths by")
    widths = [point.width for point in points]
    if len(set(widths)) != len(widths):
        raise PostgainError(f"switch widths repeat: {widths}")
    verdicts = [judge(point, rows) for point in points]
    passing = [verdict for verdict in verdicts if not verdict.failures]
    if not passing:
        raise WidthError("no switch width holds every gmunit row: " + "; ".join(
            f"{verdict.point.width:g} um: {verdict.failures[0]}" for verdict in verdicts), verdicts)
    return min(passing, key=lambda verdict: (verdict.point.width, verdict.point.load)), verdicts


def parse_widths(text):
    try:
        widths = [float(part) for part in text.split(",")]
    except ValueError:
        raise PostgainError(f"'{text}' is not a list of widths in um such as 6,4,3,2") from None
    if len(set(widths)) != len(widths):
        raise PostgainError(f"switch widths repeat in '{text}'")
    for width in widths:
        check_size("switch_w_um", width, "--switch-widths")
    return widths


def heaviest_line(design, active, dummy):
    totals = {line: counts[0] * active + counts[1] * dummy for line, counts in line_units(design.rows).items()}
    return max(totals.values())


def width_point(kit, corners, workdir, width, ratio=RATIO_6P, margin=GM_MARGIN):
    """One switch width sized as 'gomsizer postgain --write' sizes the unit, and its LO line load at tt."""
    workdir = Path(workdir) / f"switch-{width:g}um"
    sizes = dict(DEFAULT_SIZES, switch_w_um=width)
    try:
        sizing = size(kit, corners, workdir, sizes, ratio, margin)
    except CurrentError as error:
        # the figures where the search stopped show how far the width is from the rows
        design = plan(ratio)
        trial = trial_section(sizes, design, error.iref, VFS_MIN)
        figures = {name: characterise(kit, trial, design, corners[name], workdir) for name in BENCH_CORNERS}
        load = heaviest_line(design, *lo_load(kit, trial, design, corners["tt"], workdir))
        return WidthPoint(width, load, figures, error.iref, VFS_MIN, refusal=f"no sizing: {error}")
    written = section(sizing)
    load = heaviest_line(sizing.design, *lo_load(kit, written, sizing.design, corners["tt"], workdir))
    note = "" if sizing.within_target else (f"V_FS held at {VFS_MIN:g} V outside the "
                                             f"{COMPRESSION_TARGET_DB:g} dB sizing target")
    return WidthPoint(width, load, sizing.figures, sizing.iref, sizing.vfs, note=note, sizing=sizing)


def width_report(verdicts, chosen, rows, left_out, config):
    lines = [
        "switch width study, each width sized as 'gomsizer postgain --write' sizes it (schematic)",
        "",
        f"  rows judged from {config}: " + ", ".join(f"{row.name} ({limit_text(row)})" for row in rows),
        "  rows left out: " + ", ".join(f"{name} ({reason})" for name, reason in left_out),
        "",
        "  width  LO line   IREF   V_FS  corner   comp dB   gm uS  headroom V  floor V",
        "  um     fF        uA     V",
    ]
    for verdict in verdicts:
        point = verdict.point
        for index, corner in enumerate(BENCH_CORNERS):
            load = f"{point.load * 1e15:6.1f}" if isinstance(point.load, Real) else "     -"
            head = (f"  {point.width:<5g}  {load}  "
                    + (f"{point.iref * 1e6:6.1f}" if point.iref is not None else "     -")
                    + (f"  {point.vfs:4.2f}" if point.vfs is not None else "     -"))
            head = head if index == 0 else " " * len(head)
            figures = point.figures.get(corner)
            if isinstance(figures, dict) and all(name in figures for name in
                                                 ("comp_db", "gm_us", "bb_headroom_v", "bb_floor_v")):
                lines.append(f"{head}  {corner:7}  {figures['comp_db']:+7.3f}  {figures['gm_us']:6.1f}  "
                             f"{figures['bb_headroom_v']:10.4f}  {figures['bb_floor_v']:7.4f}")
            else:
                lines.append(f"{head}  {corner:7}  no figures")
        if verdict.tightest is not None:
            row, corner, margin, share = verdict.tightest
            lines.append(f"{'':7}tightest row {row.name} at {corner}, {margin:+.4g} {row.unit} "
                         f"({share * 100:+.1f} % of its room)")
        if point.note:
            lines.append(f"{'':7}{point.note}")
        for failure in verdict.failures:
            lines.append(f"{'':7}refused: {failure}")
        lines.append("")
    if chosen is not None:
        lines.append(f"  chose {chosen.point.width:g} um, the least width that holds every judged row at every "
                     f"corner: {chosen.point.load * 1e15:.1f} fF a line, IREF {chosen.point.iref * 1e6:.1f} uA, "
                     f"V_FS {chosen.point.vfs:g} V")
    else:
        lines.append("  no width holds every judged row")
    return "\n".join(lines)
