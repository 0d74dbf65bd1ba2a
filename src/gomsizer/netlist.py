import os
from pathlib import Path

import jinja2

from .kit import GRID_NM
from .sizing import read_json

TEMPLATE_DIR = Path(__file__).resolve().parents[2] / "templates"
DEFAULT_LABEL = "sizing/hrm6p.json"


class NetlistError(ValueError):
    pass


def um(nm):
    """Whole nanometres as a SPICE length in microns, exact to the last digit."""
    whole, fraction = divmod(nm, 1000)
    return f"{whole}.{fraction:03d}".rstrip("0").rstrip(".") + "u"


def to_grid_nm(value, name, source, section="pregain"):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise NetlistError(f"{source}: {section}.{name} must be a positive number of microns, got {value!r}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID_NM:
        raise NetlistError(f"{source}: {section}.{name} = {value} um is off the {GRID_NM} nm grid")
    return nm


def sizing_label(path):
    path = Path(path)
    relative = os.path.relpath(path.resolve(), Path.cwd())
    return path.as_posix() if relative.startswith("..") else Path(relative).as_posix()


def read_section(path, name, hint=""):
    """One section of the sizing file as a dict."""
    document = read_json(path, NetlistError, "sizing file", hint)
    section = document.get(name) if isinstance(document, dict) else None
    if not isinstance(section, dict):
        raise NetlistError(f"sizing file {path} has no '{name}' section")
    return section


# TEMPLATES

def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATE_DIR),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )


def template(name):
    try:
        return environment().get_template(name)
    except jinja2.TemplateNotFound:
        raise NetlistError(f"template {TEMPLATE_DIR / name} not found") from None


def write_files(outputs):
    """Write (folder, name, text) triples; returns the paths written."""
    targets = []
    for folder, name, text in outputs:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
        targets.append(folder / name)
    return targets
