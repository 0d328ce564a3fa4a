from coasize import kit


class SpecError(ValueError):
    pass


def load(path):
    data = kit.read_toml(path, SpecError, "specification")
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
