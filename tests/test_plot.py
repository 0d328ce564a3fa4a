import re
import shutil
import struct
from pathlib import Path

import pytest
from matplotlib import pyplot

from coasize import cli, datasheet, plot, spec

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


ROOT = CASES.parent.parent
VALUES = CASES / "datasheet" / "full.csv"
CURVES = CASES / "datasheet" / "drv_curve.csv"
CONFIG = "signoff/dense6t.toml"


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_histogram_writes_a_png(tmp_path, capsys, at_root):
    png = tmp_path / "drv.png"

    assert plot.main(["histogram", str(VALUES), "drv", str(png), "--spec", CONFIG]) == 0
    assert png_size(png) == (900, 450)
    assert capsys.readouterr().out == f"wrote {png}\n"
    assert [path.name for path in tmp_path.iterdir()] == [png.name]


def test_histogram_draws_the_worst_condition_and_the_limit(at_root):
    row = datasheet.measured_row(VALUES, spec.read(CONFIG), "drv")
    figure = plot.histogram_figure(row)
    try:
        axes = figure.axes[0]
        assert axes.get_title() == "drv at fs and 125 C"
        labels = axes.get_legend_handles_labels()[1]
        assert labels == ["40 samples", "worst, sample 16, 0.421 V", "limit, at most 0.45 V"]
        assert sum(patch.get_height() for patch in axes.patches) == 40
    finally:
        pyplot.close(figure)


@pytest.mark.parametrize("change, message", [
    (None, "values file not found: .*absent.csv"),
    (("drv,fs temp=125 sample 16,0.421", "drv,fs temp=125 sample 16,0.4x1"), "value '0.4x1' of drv at fs temp=125"),
    (("drv,fs temp=125 sample 16,0.421,V,layout\n", ""), "has no drv at 'fs temp=125 sample 16'"),
    (("row,where,value", "row,where,figure"), "no column 'value'"),
])
def test_histogram_of_a_missing_or_garbled_file_fails(tmp_path, capsys, at_root, change, message):
    values = tmp_path / "absent.csv"
    if change:
        values = tmp_path / "values.csv"
        text = VALUES.read_text()
        assert change[0] in text
        values.write_text(text.replace(change[0], change[1], 1))
    png = tmp_path / "drv.png"
    png.write_bytes(b"old")

    assert plot.main(["histogram", str(values), "drv", str(png), "--spec", CONFIG]) == 2
    error = capsys.readouterr().err
    assert error.startswith("coasize.plot: ") and re.search(message, error), error
    assert png.read_bytes() == b"old"


@pytest.mark.parametrize("row, message", [
    ("read_snm", "row read_snm has no samples"),
    ("critical_charge", "holds no critical_charge"),
    ("nokit", "name no row 'nokit'"),
])
def test_histogram_of_a_row_without_samples_fails(tmp_path, capsys, at_root, row, message):
    png = tmp_path / "plot.png"

    assert plot.main(["histogram", str(VALUES), row, str(png), "--spec", CONFIG]) == 2
    assert message in capsys.readouterr().err
    assert not png.exists()


def test_lobe_curves_write_a_png(tmp_path):
    png = tmp_path / "curve.png"

    assert plot.lobe_png(CURVES, png, 0.45, "lobe curves") == png
    assert png_size(png) == (900, 450)
    assert [path.name for path in tmp_path.iterdir()] == [png.name]


def test_lobe_curves_read_the_smaller_lobe():
    curves = plot.read_lobe_curves(CURVES)
    assert list(curves) == [("sf", 125.0), ("fs", 125.0)]
    drv, supplies, lobes = curves["sf", 125.0]
    assert drv == 0.083 and supplies[0] == 0.06 and len(supplies) == 6
    assert lobes[:4] == [0.0, 0.0, 0.0, 0.00164414]


def bold_label(curves):
    figure = plot.lobe_figure(curves, 0.45)
    try:
        return [line.get_label() for line in figure.axes[0].lines if line.get_linewidth() == 2.5]
    finally:
        pyplot.close(figure)


@pytest.mark.parametrize("drvs", [(0.30, 0.31), (0.31, 0.30)])
def test_lobe_curves_mark_the_greatest_drv_in_both_orders(drvs):
    curves = plot.read_lobe_curves(CURVES)
    curves = {key: (drv, supplies, lobes) for (key, (_, supplies, lobes)), drv in zip(curves.items(), drvs)}
    worst = "sf, 125 C, DRV 0.310 V, worst" if drvs[0] == 0.31 else "fs, 125 C, DRV 0.310 V, worst"
    assert bold_label(curves) == [worst]


def test_lobe_curves_tie_marks_the_first():
    curves = {key: (0.3, supplies, lobes) for key, (_, supplies, lobes) in plot.read_lobe_curves(CURVES).items()}
    assert bold_label(curves) == ["sf, 125 C, DRV 0.300 V, worst"]


@pytest.mark.parametrize("old, new, message", [
    ("corner,temp,supply", "corner,temperature,supply", "the header is corner,temperature,supply"),
    ("sf,125,0.070,1,0,0,0.083", "sf,125,0.070,1,0,0", "drv_curve.csv:4: 6 fields where the header has 7"),
    ("sf,125,0.070,1,0,0,0.083", "sf,125,0.07O,1,0,0,0.083", "drv_curve.csv:4: not a number"),
    ("sf,125,0.070,1,0,0,0.083", "sf,125,0.070,1,0,nan,0.083", "drv_curve.csv:4: not a number"),
    ("sf,125,0.070,1,0,0,0.083", "sf,125,0.070,2,0,0,0.083", "drv_curve.csv:4: 2 crossings"),
    ("sf,125,0.090,3,0.00164414,0.00164418", "sf,125,0.090,3,0,0.00164418", "3 crossings with lobes 0 V"),
    ("sf,125,0.070,1,0,0,0.083", "sf,125,0.050,1,0,0,0.083", "supply 0.05 V does not rise from 0.06 V"),
    ("sf,125,0.070,1,0,0,0.083", "sf,125,0.070,1,0,0,0.084", "DRV 0.084 V at sf and 125 C, which has 0.083 V"),
])
def test_garbled_lobe_curves_fail(tmp_path, old, new, message):
    text = CURVES.read_text()
    assert old in text
    path = tmp_path / "drv_curve.csv"
    path.write_text(text.replace(old, new, 1))
    png = tmp_path / "curve.png"

    with pytest.raises(plot.PlotError, match=message):
        plot.lobe_png(path, png)
    assert not png.exists()


@pytest.mark.parametrize("text, message", [
    (None, "file not found"),
    ("", "the header is missing"),
    ("# a note\ncorner,temp,supply,crossings,lobe_q0,lobe_q1,drv\n", "no curves"),
])
def test_missing_or_empty_lobe_curves_fail(tmp_path, text, message):
    path = tmp_path / "drv_curve.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(plot.PlotError, match=message):
        plot.read_lobe_curves(path)
