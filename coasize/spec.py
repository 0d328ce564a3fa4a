import tomllib
from pathlib import Path


class SpecError(ValueError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"specification file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML: {error}") from None
    rows = {}
    for row in data.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise SpecError(f"{path}: a [[spec]] row has no name or figure")
        rows[row["name"]] = row
    if not rows:
        raise SpecError(f"{path}: no [[spec]] rows")
    return rows


def row(path, name):
    rows = load(path)
    if name not in rows:
        raise SpecError(f"{path}: no row named {name!r}")
    return rows[name]


def judge(value, spec_row):
    """'met', 'under' (below its min) or 'over' (above its max); a row with no bound is an error."""
    if "min" not in spec_row and "max" not in spec_row:
        raise SpecError(f"row {spec_row['name']!r} has no limit")
    if value != value:
        raise SpecError(f"row {spec_row['name']!r}: the figure is not a number")
    if "min" in spec_row and value < spec_row["min"]:
        return "under"
    if "max" in spec_row and value > spec_row["max"]:
        return "over"
    return "met"
