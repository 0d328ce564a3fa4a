from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from coasize import kit

# arrays of tables that included files add up
LISTS = ("corner", "spec", "bench", "cell")


class SpecError(ValueError):
    pass


class Condition(NamedTuple):
    corner: str
    temp: float


@dataclass(frozen=True)
class Specification:
    """A signoff configuration with its includes: corners and rows in the files' order."""

    path: Path
    corners: dict
    rows: dict
    files: dict
    benches: tuple
    cells: tuple

    def corners_of(self, name):
        """The corners of a row, in the specification's order."""
        named = self.rows[name].get("corners")
        if named is None:
            return list(self.corners)
        unknown = [corner for corner in named if corner not in self.corners]
        if unknown:
            raise SpecError(f"{self.files[name]}: row {name} names the corner {unknown[0]!r}, "
                            f"which {self.path} does not define")
        return [corner for corner in self.corners if corner in named]

    def conditions(self, name):
        """(corner, temp) of every run of a row: its own temperatures, else each corner's."""
        at = self.rows[name].get("at", {})
        others = sorted(set(at) - {"temp"})
        if others:
            raise SpecError(f"{self.files[name]}: row {name} varies {', '.join(others)}, "
                            f"and only temp is read here")
        temps = at.get("temp")
        if temps is not None and not isinstance(temps, list):
            temps = [temps]
        return [Condition(corner, float(temp))
                for corner in self.corners_of(name)
                for temp in (temps if temps is not None else [self.corners[corner]["temp"]])]

    def source(self, name):
        """('bench', NAME) or ('cell', NAME) that gives a row's figure, or None when neither is defined."""
        prefix = self.rows[name]["figure"].split(".")[0]
        if prefix in self.benches:
            return "bench", prefix
        if prefix in self.cells:
            return "cell", prefix
        return None


def _gather(path, root, files, chain):
    if path in chain:
        raise SpecError(f"{chain[-1]}: includes {path}, which includes it again")
    data = kit.read_toml(path, SpecError, "specification")
    files.append((path, data))

    include = data.get("include", [])
    if isinstance(include, str):
        include = [include]
    if not isinstance(include, list) or not all(isinstance(name, str) for name in include):
        raise SpecError(f"{path}: include is neither a path nor a list of paths")
    for name in include:
        included = root / name
        if not included.is_file():
            raise SpecError(f"{path}: includes {name}, which is not found under {root.resolve()}")
        _gather(included, root, files, chain + [path])


def read(path, root=None):
    """The configuration at path with the files it includes, whose paths are relative to root.

    root is the project's root, the current folder unless given, as for signoff.
    """
    path = Path(path)
    root = Path(root) if root is not None else Path()
    files = []
    _gather(path, root, files, [])

    lists = {key: [] for key in LISTS}
    settings = {}
    for file, data in files:
        for key, value in data.items():
            if key == "include":
                continue
            if key in LISTS:
                if not isinstance(value, list) or not all(isinstance(table, dict) for table in value):
                    raise SpecError(f"{file}: {key} is not a list of [[{key}]] tables")
                lists[key] += [(file, table) for table in value]
            elif key in settings and settings[key][1] != value:
                raise SpecError(f"{file}: sets {key}, which {settings[key][0]} sets otherwise")
            else:
                settings.setdefault(key, (file, value))

    corners = {}
    for file, corner in lists["corner"]:
        if "name" not in corner or "temp" not in corner:
            raise SpecError(f"{file}: a [[corner]] has no {'name' if 'name' not in corner else 'temp'}")
        if corner["name"] in corners:
            raise SpecError(f"{file}: corner {corner['name']} is defined twice")
        corners[corner["name"]] = corner
    if not corners:
        raise SpecError(f"{path}: no [[corner]] in it or its includes")

    rows, row_files = {}, {}
    for file, row in lists["spec"]:
        if "name" not in row:
            raise SpecError(f"{file}: a [[spec]] row has no name")
        if "figure" not in row:
            raise SpecError(f"{file}: row {row['name']} has no figure")
        if row["name"] in rows:
            raise SpecError(f"{file}: row {row['name']}, which {row_files[row['name']]} holds already")
        rows[row["name"]] = row
        row_files[row["name"]] = file
    if not rows:
        raise SpecError(f"{path}: no [[spec]] rows in it or its includes")

    benches = tuple(bench["name"] for _, bench in lists["bench"] if "name" in bench)
    library = settings.get("library", (None, {}))[1]
    cells = tuple(dict.fromkeys(list(library.get("cells", [])) +
                                [cell["name"] for _, cell in lists["cell"] if "name" in cell]))
    return Specification(path, corners, rows, row_files, benches, cells)


def load(path):
    return read(path).rows


def row(path, name):
    rows = load(path)
    if name not in rows:
        raise SpecError(f"{path}: no row named {name!r}")
    return rows[name]


def judge(value, spec_row):
    """'met', 'under' (below its min) or 'over' (above its max). A row with no bound is an error."""
    if "min" not in spec_row and "max" not in spec_row:
        raise SpecError(f"row {spec_row['name']!r} has no limit")
    if value != value:
        raise SpecError(f"row {spec_row['name']!r}: the figure is not a number")
    if "min" in spec_row and value < spec_row["min"]:
        return "under"
    if "max" in spec_row and value > spec_row["max"]:
        return "over"
    return "met"
