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
