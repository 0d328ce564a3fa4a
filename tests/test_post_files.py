import importlib
import re
import shutil
from pathlib import Path

import pytest

from coasize.measure import wrdata

CASES = Path(__file__).resolve().parent / "cases"
FILES = [
    ("butterfly", "butterfly_tt", name) for name in ("read_q.txt", "read_qb.txt", "hold_q.txt", "hold_qb.txt")
] + [
    ("write", "write_tt27", "write_sweep.txt"),
    ("write_butterfly", "write_butterfly_tt27", "write_forced_q.txt"),
    ("write_butterfly", "write_butterfly_tt27", "write_forced_qb.txt"),
    ("ncurve", "ncurve_tt27", "ncurve.txt"),
]


def missing(lines):
    return None


def empty(lines):
    return []


def header_only(lines):
    return lines[:1]


def garbled_number(lines):
    lines[100] = lines[100].replace("e-", "x-", 1)
    return lines


def short_row(lines):
    return lines + [" ".join(lines[-1].split()[:-1])]


def nan_value(lines):
    fields = lines[50].split()
    lines[50] = " ".join(fields[:-1] + ["nan"])
    return lines


def swapped_columns(lines):
    fields = lines[0].split()
    lines[0] = " ".join([fields[0], fields[2], fields[1], *fields[3:]])
    return lines


DAMAGE = {
    missing: "file not found",
    empty: "file is empty",
    header_only: "0 rows, at least",
    garbled_number: ":101: not a number",
    short_row: "fields where the header has",
    nan_value: ":51: value is not finite",
    swapped_columns: "columns are",
}


@pytest.mark.parametrize("damage", DAMAGE, ids=lambda damage: damage.__name__)
@pytest.mark.parametrize("kind, case, name", FILES, ids=[f"{kind}-{name}" for kind, _, name in FILES])
def test_damaged_file_fails_the_post(tmp_path, kind, case, name, damage):
    run = Path(shutil.copytree(CASES / case, tmp_path / case))
    path = run / name
    lines = damage(path.read_text().splitlines())
    if lines is None:
        path.unlink()
    else:
        path.write_text("".join(f"{line}\n" for line in lines))

    with pytest.raises(wrdata.VectorFileError, match=f"{re.escape(name)}.*{re.escape(DAMAGE[damage])}"):
        importlib.import_module(f"coasize.measure.{kind}").post(run)
