import json
from pathlib import Path


def update_section(path, name, section, error=ValueError):
    """Write one section of a sizing file and keep the others."""
    path = Path(path)
    document = {}
    if path.exists():
        try:
            document = json.loads(path.read_text())
        except json.JSONDecodeError as problem:
            raise error(f"{path} is not valid JSON ({problem}); not overwriting it") from None
        if not isinstance(document, dict):
            raise error(f"{path} does not hold a JSON object; not overwriting it")
    document[name] = section
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(document, indent=2) + "\n")


def read_json(path, error, what, hint=""):
    """A JSON file of the project; a missing or garbled file raises error, naming the file as what."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{what} {path} not found{hint}") from None
    except json.JSONDecodeError as problem:
        raise error(f"{what} {path} is not valid JSON: {problem}") from None
    except OSError as problem:
        raise error(f"cannot read {what} {path}: {problem.strerror}") from None
