import math

from .structure import LogenError

BAND_HZ = (432e6, 864e6)  # the ends of the LO range, where the rows run
LO_LOW_HZ, LO_HIGH_HZ = 432e6, 864e6
MAX_BANDS = 4  # two select bits
TABLE_SLACK_HZ = 1.0


def check_band_table(table, source="band table"):
    """The band table as (band, low Hz, high Hz), lowest frequency first.

    Each band's range is where the table uses it; the ranges must join without a gap or an overlap
    and cover 432 to 864 MHz, so that every f_LO gets exactly one band."""
    if not isinstance(table, list) or not table:
        raise LogenError(f"{source}: the band table must be a list of bands")
    if len(table) > MAX_BANDS:
        raise LogenError(f"{source}: {len(table)} bands, but BAND0 and BAND1 select at most {MAX_BANDS}")
    rows = []
    for index, entry in enumerate(table):
        if not isinstance(entry, dict):
            raise LogenError(f"{source}: band entry {index} is not an object")
        band = entry.get("band")
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < MAX_BANDS:
            raise LogenError(f"{source}: band entry {index} has band = {band!r}, not 0 to {MAX_BANDS - 1}")
        edges = []
        for key in ("low_mhz", "high_mhz"):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LogenError(f"{source}: band {band} has {key} = {value!r}")
            edges.append(value * 1e6)
        if not edges[0] < edges[1]:
            raise LogenError(f"{source}: band {band} runs from {edges[0] / 1e6:g} to {edges[1] / 1e6:g} MHz")
        rows.append((band, edges[0], edges[1]))
    if len({band for band, _, _ in rows}) != len(rows):
        raise LogenError(f"{source}: a band appears twice")
    rows.sort(key=lambda row: row[1])
    if abs(rows[0][1] - LO_LOW_HZ) > TABLE_SLACK_HZ or abs(rows[-1][2] - LO_HIGH_HZ) > TABLE_SLACK_HZ:
        raise LogenError(f"{source}: the bands run from {rows[0][1] / 1e6:g} to {rows[-1][2] / 1e6:g} MHz, "
                         f"not {LO_LOW_HZ / 1e6:g} to {LO_HIGH_HZ / 1e6:g} MHz")
    for below, above in zip(rows, rows[1:]):
        if above[1] - below[2] > TABLE_SLACK_HZ:
            raise LogenError(f"{source}: a gap from {below[2] / 1e6:g} to {above[1] / 1e6:g} MHz between "
                             f"bands {below[0]} and {above[0]}")
        if below[2] - above[1] > TABLE_SLACK_HZ:
            raise LogenError(f"{source}: bands {below[0]} and {above[0]} are both given from "
                             f"{above[1] / 1e6:g} to {below[2] / 1e6:g} MHz")
    return rows


def band_for(freq, table, source="band table"):
    """The band that the table gives at f_LO; the top band keeps its upper edge."""
    rows = check_band_table(table, source)
    if isinstance(freq, bool) or not isinstance(freq, (int, float)) or not math.isfinite(freq) \
            or not LO_LOW_HZ - TABLE_SLACK_HZ <= freq <= LO_HIGH_HZ + TABLE_SLACK_HZ:
        raise LogenError(f"f_LO = {freq!r} Hz is outside {LO_LOW_HZ / 1e6:g} to {LO_HIGH_HZ / 1e6:g} MHz")
    for index, (band, low, high) in enumerate(rows):
        if freq < high - TABLE_SLACK_HZ or index == len(rows) - 1:
            return band
    raise LogenError(f"no band at {freq / 1e6:g} MHz")  # unreachable after the checks above


def band_bits(band):
    """BAND0 and BAND1 levels (0 or 1) of a band."""
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < MAX_BANDS:
        raise LogenError(f"band {band!r} is not 0 to {MAX_BANDS - 1}")
    return band & 1, band >> 1 & 1


def boundaries(table, source="band table"):
    """Each frequency where the table changes band, with the band below and the band above."""
    rows = check_band_table(table, source)
    return [(below[2], below[0], above[0]) for below, above in zip(rows, rows[1:])]


def format_band_table(table, source="band table"):
    lines = ["band  BAND1 BAND0  f_LO from    to", "----  ----------- ------------------"]
    for band, low, high in check_band_table(table, source):
        bit0, bit1 = band_bits(band)
        lines.append(f"{band:4d}  {bit1:5d} {bit0:5d}  {low / 1e6:7.1f} {high / 1e6:7.1f} MHz")
    return "\n".join(lines)


# POINTS

def bench_points(table, kind="boundaries"):
    """(f_LO, band) at every band boundary, in the band below and the band above, or at both ends of the
    LO range in the band that the table gives there."""
    if kind == "edges":
        return [(freq, band_for(freq, table)) for freq in BAND_HZ]
    if kind != "boundaries":
        raise LogenError(f"no bench points called {kind!r}")
    return [(freq, band) for freq, lower, upper in boundaries(table) for band in (lower, upper)]


def tag(freq, band):
    return f"f{freq / 1e6:g}_b{band}".replace(".", "p")
