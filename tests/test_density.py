import re
from pathlib import Path

import klayout.db as db
import pytest

from coasize import sizing
from coasize.layout import build, density, draw
from coasize.layout.rules import LAYERS

ROOT = Path(__file__).resolve().parents[1]
DECK_LOG = ROOT / "tests" / "cases" / "density" / "deck_log.txt"
DECK_NAMES = {"li1": "li", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}


@pytest.fixture(scope="module")
def tile():
    _, layout, cells, _ = build.make_cells(sizing.load(ROOT / "cells" / "dense6t" / "sizing.toml"))
    return layout, cells["tile"]


def square(cover):
    """A 10 um cell with its boundary and a met1 box of the given cover."""
    layout = draw.new_layout()
    cell = layout.create_cell("square")
    painter = draw.Painter(layout, cell)
    painter.box("boundary", 0, 0, 10, 10)
    if cover:
        painter.box("met1", 0, 0, 10, 10 * cover)
    return layout, cell


def test_every_layer_of_the_tile_is_within_its_bound(tile):
    found = density.densities(*tile)
    assert density.misses(found) == {}
    assert found["met1"] == pytest.approx(0.579, abs=0.001)


def test_tile_densities_agree_with_the_deck(tile):
    logged = {}
    for line in DECK_LOG.read_text().splitlines():
        match = re.fullmatch(r"(\w+)_ca_density is ([0-9.]+)", line)
        if match:
            logged[DECK_NAMES[match.group(1)]] = 1 - float(match.group(2))
    assert set(logged) == set(density.BOUNDS)
    found = density.densities(*tile)
    for name, cover in logged.items():
        assert found[name] == pytest.approx(cover, abs=1e-6), name


@pytest.mark.parametrize("cover,missed", [(0.6, False), (0.6005, True)])
def test_cover_at_and_past_the_bound(cover, missed):
    found = density.densities(*square(cover))
    assert found["met1"] == pytest.approx(cover)
    assert ("met1" in density.misses(found)) == missed


def test_pins_count_and_labels_do_not():
    layout, cell = square(0.3)
    painter = draw.Painter(layout, cell)
    painter.box("met1.pin", 0, 5, 10, 6)
    painter.label("met1.label", "VDD", 5, 5.5)
    assert density.densities(layout, cell)["met1"] == pytest.approx(0.4)


def test_cover_of_instances_counts(tile):
    layout, top = tile
    assert top.shapes(layout.layer(*LAYERS["li"])).is_empty()
    assert density.densities(layout, top)["li"] > 0.1


def test_cell_without_boundary_is_refused():
    layout = draw.new_layout()
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(0, 0, 1000, 1000))
    with pytest.raises(density.DensityError, match="no boundary"):
        density.densities(layout, cell)


def test_missing_layer_is_refused():
    found = density.densities(*square(0.3))
    del found["met5"]
    with pytest.raises(density.DensityError, match="met5"):
        density.misses(found)
