from pathlib import Path

import klayout.db as db
import pytest

from coasize import sizing
from coasize.layout import build, connectivity
from coasize.layout.rules import LAYERS

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture()
def strap():
    _, layout, cells, _ = build.make_cells(sizing.load(ROOT / "cells" / "dense6t" / "sizing.toml"))
    return layout, cells["strap"]


def test_strap_is_clean(strap):
    assert connectivity.strap_report(*strap) == []


def label_height(layout, cell, name):
    """The height of a pin's label in the strap, in database units."""
    found = [shape.text.y for index in layout.layer_indexes() for shape in cell.shapes(index).each()
             if shape.is_text() and shape.text.string == name]
    assert len(found) == 1, f"{len(found)} labels {name}"
    return found[0]


def test_wordline_shorted_to_supply_is_found(strap):
    layout, cell = strap
    wordline, supply = label_height(layout, cell, "WL"), label_height(layout, cell, "VDD")
    cell.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(0, wordline, 100, supply))
    problems = connectivity.strap_report(layout, cell)
    assert any("VDD and WL are shorted" in problem for problem in problems)


def test_tap_without_contact_is_found(strap):
    layout, cell = strap
    cell.shapes(layout.layer(*LAYERS["mcon"])).clear()
    problems = connectivity.strap_report(layout, cell)
    assert sum("is on no net" in problem for problem in problems) == 2


def test_strap_without_via_floats(strap):
    layout, cell = strap
    cell.shapes(layout.layer(*LAYERS["via"])).clear()
    assert any("floats" in problem for problem in connectivity.strap_report(layout, cell))


def test_strap_without_taps_is_found(strap):
    layout, cell = strap
    cell.shapes(layout.layer(*LAYERS["tap"])).clear()
    assert any("no tap" in problem for problem in connectivity.strap_report(layout, cell))


def test_built_strap_from_gds(tmp_path):
    build.write_cells(sizing.load(ROOT / "cells" / "dense6t" / "sizing.toml"), tmp_path / "gds", tmp_path / "lef")
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "dense6t_strap.gds"))
    assert connectivity.strap_report(layout, layout.top_cell()) == []
