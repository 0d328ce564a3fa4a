import math
from pathlib import Path

import numpy as np


class VectorFileError(ValueError):
    pass


def read(path, names=None, least_rows=2, scale=False):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first column is the sweep scale. names lists the vectors expected after it, in order.
    Without names every vector after the scale is returned under its header name.
    """
    path = Path(path)
    if not path.is_file():
        raise VectorFileError(f"{path}: file not found (the deck did not write it)")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise VectorFileError(f"{path}: file is empty")

    header = lines[0].split()
    if names is None:
        names = header[1:]
    if header[1:] != list(names):
        raise VectorFileError(f"{path}: columns are {header}, expected a scale and then {list(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise VectorFileError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise VectorFileError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise VectorFileError(f"{path}:{number}: value is not finite in {line.strip()!r}")
        rows.append(values)
    if len(rows) < least_rows:
        raise VectorFileError(f"{path}: {len(rows)} rows, at least {least_rows} needed")

    table = np.array(rows)
    found = {name: table[:, column + 1] for column, name in enumerate(names)}
    if scale:
        found[header[0]] = table[:, 0]
    return found
