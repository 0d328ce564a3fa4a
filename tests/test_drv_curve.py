import importlib.util
import re
from pathlib import Path

import pytest

from coasize import retention

ROOT = Path(__file__).resolve().parent.parent


def script(name):
    found = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


drv_curve = script("drv_curve")


def steps(holding):
    """Steps on the script's grid that hold at the supplies in volts of holding."""
    return [retention.Step(supply, 3 if supply in holding else 1, (0.01, 0.01) if supply in holding else (0.0, 0.0))
            for supply in drv_curve.supplies()]


def test_grid_runs_from_20_mv_to_600_mv_on_10_mv_steps():
    grid = drv_curve.supplies()
    assert len(grid) == 59 and grid[0] == 0.02 and grid[-1] == 0.6
    assert all(round((high - low) * 1000) == 10 for low, high in zip(grid, grid[1:]))


@pytest.mark.parametrize("drv", [0.392, 0.4, 0.391])
def test_scan_that_agrees_with_the_bisection(drv):
    assert drv_curve.disagreement(steps([s for s in drv_curve.supplies() if s >= 0.4]), drv) == ""


@pytest.mark.parametrize("holding, drv, message", [
    ([], 0.392, "no supply of the grid holds"),
    ([0.4, 0.41, 0.43], 0.392, "holds at 0.400 V and loses its state above it, at 0.420 V"),
    ("from 0.41", 0.392, "the lowest supply that holds is 0.410 V, where the bisection's DRV of 0.392 V puts it at 0.400 V"),
    ("from 0.39", 0.392, "the lowest supply that holds is 0.390 V, where the bisection's DRV of 0.392 V puts it at 0.400 V"),
    ("from 0.6", 0.601, "puts it at no supply of the grid"),
])
def test_scan_that_disagrees_with_the_bisection(holding, drv, message):
    if isinstance(holding, str):
        low = float(holding.split()[1])
        holding = [supply for supply in drv_curve.supplies() if supply >= low]
    assert message in drv_curve.disagreement(steps(holding), drv)


@pytest.mark.parametrize("first, condition", [("* fs temp=125.0", ("fs", 125.0)), ("* ss temp=-40", ("ss", -40.0))])
def test_condition_of_a_nominal_run(tmp_path, first, condition):
    header = tmp_path / "header.spice"
    header.write_text(f"{first}\n.param MC_MM_SWITCH=0\n")
    assert drv_curve.condition_of(header) == condition


@pytest.mark.parametrize("text, message", [
    (None, "file not found"),
    ("* fs temp=125 sample 11\n", "is not '\\* CORNER temp=T' of a run without mismatch"),
    (".param MC_MM_SWITCH=0\n", "the first line '.param MC_MM_SWITCH=0' is not"),
    ("", "the first line '' is not"),
])
def test_condition_of_a_missing_or_garbled_header_fails(tmp_path, text, message):
    header = tmp_path / "header.spice"
    if text is not None:
        header.write_text(text)
    with pytest.raises(drv_curve.CurveError, match=message):
        drv_curve.condition_of(header)


def test_curves_stay_out_of_make_test_and_ci():
    makefile = (ROOT / "Makefile").read_text()
    test_target = re.search(r"^test:(.*)$", makefile, re.MULTILINE)[1].split()
    assert "drv-curve" not in test_target and "drv-curve" not in (ROOT / ".ci" / "run").read_text()
    assert re.search(r"^drv-curve: venv cells$", makefile, re.MULTILINE)
    for target in test_target:
        recipe = re.search(rf"^{target}:.*\n((?:\t.*\n)*)", makefile, re.MULTILINE)[1]
        assert "drv_curve" not in recipe, target
