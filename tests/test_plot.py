import shutil
import struct
from pathlib import Path

import pytest

from coasize import cli

CASES = Path(__file__).resolve().parent / "cases"
RUNS = {"butterfly": "butterfly_tt", "write": "write_tt27", "write_butterfly": "write_butterfly_tt27", "ncurve": "ncurve_tt27"}


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", data[16:24])


@pytest.mark.parametrize("kind", RUNS)
def test_each_kind_writes_a_png(tmp_path, capsys, kind):
    png = tmp_path / f"{kind}.png"

    assert cli.main(["plot", kind, str(CASES / RUNS[kind]), str(png), "--title", f"{kind} at tt and 27 C"]) == 0
    assert png_size(png) == (900, 450)
    assert capsys.readouterr().out == f"wrote {png}\n"
    assert [path.name for path in tmp_path.iterdir()] == [png.name]


@pytest.mark.parametrize("kind, name", [
    ("butterfly", "hold_qb.txt"),
    ("write", "write_sweep.txt"),
    ("write_butterfly", "write_forced_qb.txt"),
    ("ncurve", "ncurve.txt"),
])
def test_missing_file_fails(tmp_path, capsys, kind, name):
    run = Path(shutil.copytree(CASES / RUNS[kind], tmp_path / "run"))
    (run / name).unlink()
    png = tmp_path / "plot.png"

    assert cli.main(["plot", kind, str(run), str(png)]) == 2
    assert capsys.readouterr().err == f"coasize: {run / name}: file not found (the deck did not write it)\n"
    assert not png.exists()


def test_garbled_file_leaves_the_old_png(tmp_path, capsys):
    run = Path(shutil.copytree(CASES / RUNS["ncurve"], tmp_path / "run"))
    lines = (run / "ncurve.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    (run / "ncurve.txt").write_text("\n".join(lines) + "\n")
    png = tmp_path / "plot.png"
    png.write_bytes(b"old")

    assert cli.main(["plot", "ncurve", str(run), str(png)]) == 2
    assert capsys.readouterr().err.startswith(f"coasize: {run / 'ncurve.txt'}:101: not a number")
    assert png.read_bytes() == b"old"


@pytest.mark.parametrize("kind", RUNS)
def test_empty_folder_fails(tmp_path, capsys, kind):
    png = tmp_path / "plot.png"

    assert cli.main(["plot", kind, str(tmp_path), str(png)]) == 2
    assert capsys.readouterr().err.startswith(f"coasize: {tmp_path}/")
    assert list(tmp_path.iterdir()) == []


def test_curves_the_measurement_refuses_fail(tmp_path, capsys):
    run = Path(shutil.copytree(CASES / RUNS["butterfly"], tmp_path / "run"))
    shutil.copy(run / "read_q.txt", run / "read_qb.txt")
    png = tmp_path / "plot.png"

    assert cli.main(["plot", "butterfly", str(run), str(png)]) == 2
    assert capsys.readouterr().err.startswith("coasize: read_q.txt and read_qb.txt: ")
    assert not png.exists()


@pytest.mark.parametrize("kind, case, message", [
    ("write", "write_sweep_second_point", "write_sweep.txt: the cell flips at BL = 1.799 V"),
    ("write_butterfly", "write_butterfly_apart", "write_forced_q.txt and write_forced_qb.txt: the write butterfly curves never cross"),
])
def test_write_curves_the_measurement_refuses_fail(tmp_path, capsys, kind, case, message):
    png = tmp_path / "plot.png"

    assert cli.main(["plot", kind, str(CASES / "defects" / case), str(png)]) == 2
    assert capsys.readouterr().err.startswith(f"coasize: {message}")
    assert not png.exists()
