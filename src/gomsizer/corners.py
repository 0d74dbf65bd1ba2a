import tomllib
from dataclasses import dataclass
from pathlib import Path

DEFAULT_LIMITS = "signoff/hrm6p.limits.toml"
NAMES = ("tt", "ss_hot", "ff_cold")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def read_corners(path=DEFAULT_LIMITS):
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"limits file {path} not found") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"limits file {path} is not valid TOML ({error})") from None
    corners = {}
    for entry in document.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: a corner lacks a readable {error}") from None
        corners[corner.name] = corner
    missing = [name for name in NAMES if name not in corners]
    if missing:
        raise CornerError(f"{path} names no corner {', '.join(missing)}")
    return corners
