import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from coasize import sizing
from coasize.layout import bitcell, build, draw, tile
from coasize.layout.bitcell import STRAP_WIDTH
from coasize.layout.draw import to_dbu
from coasize.layout.router import HORIZONTAL, VERTICAL, RouteError, Router, Track, cell_tracks, strap_tracks
from coasize.layout.rules import LAYERS, RULES
from flattened import flat, flat_labels

ROOT = Path(__file__).resolve().parents[1]


def nominal():
    return sizing.load(ROOT / "cells" / "dense6t" / "sizing.toml")


@pytest.fixture(scope="module")
def tile8x8():
    return build.make_cells(nominal())


@pytest.fixture()
def plan():
    return bitcell.Plan(nominal())


@pytest.fixture()
def painter():
    layout = draw.new_layout()
    return draw.Painter(layout, layout.create_cell("scratch"))


def refused(call, *names):
    with pytest.raises(RouteError) as refusal:
        call()
    for name in names:
        assert name in str(refusal.value), f"{name} is not named in: {refusal.value}"


def top_labels(layout, cell, name):
    index = layout.layer(*LAYERS[f"{name}.label"])
    return [(shape.text_string, db.Point(shape.text_pos.x, shape.text_pos.y))
            for shape in cell.shapes(index).each() if shape.is_text()]


def nets_on(layout, cell, name, point):
    """Labels of the hierarchy on the merged metal that holds the point."""
    polygons = [polygon for polygon in flat(layout, cell, name).each() if polygon.inside(point)]
    return {text for text, position in flat_labels(layout, cell, name)
            for polygon in polygons if polygon.inside(position)}


def supply_net(boundary):
    return "VDD" if boundary % 2 else "VSS"


def test_second_net_on_a_wordline_is_refused(plan, painter):
    router = Router(plan, tile.placement(plan, 8, 8))
    refused(lambda: router.pin(painter, "WL3", "met1", "Xbit_0_0", "wordline"), "WL3", "wordline")


def test_second_net_on_a_strap_line_is_refused(plan, painter):
    router = Router(plan, tile.placement(plan, 8, 8))
    refused(lambda: router.pin(painter, "VSS", "met2", "strap_0_0", "strap_vdd"), "VSS", "strap_vdd")


def test_supply_line_over_a_strap_of_another_net_is_refused(plan, painter):
    straps = [dataclasses.replace(track, net="VSS") if track.name == "strap_vdd" else track
              for track in strap_tracks(plan)]
    router = Router(plan, tile.placement(plan, 8, 8), {"cell": cell_tracks(plan), "strap": straps})
    router.supply_line(painter, 2)
    refused(lambda: router.supply_line(painter, 1), "VDD", "supply_1")


def test_line_pin_of_another_net_is_refused(plan, painter):
    router = Router(plan, tile.placement(plan, 8, 8))
    router.supply_line(painter, 1)
    refused(lambda: router.line_pin(painter, "VSS", "met3", "supply_1", "left"), "VSS", "supply_1")
    refused(lambda: router.line_pin(painter, "VDD", "met2", "supply_1", "left"), "VDD", "supply_1")
    refused(lambda: router.line_pin(painter, "VDD", "met3", "supply_9", "left"), "VDD", "supply_9")


def test_pin_on_another_metal_is_refused(plan, painter):
    router = Router(plan, tile.placement(plan, 8, 8))
    refused(lambda: router.pin(painter, "WL0", "met2", "Xbit_0_0", "wordline"), "WL0", "wordline")


def test_unknown_instance_and_track_are_refused(plan, painter):
    router = Router(plan, tile.placement(plan, 8, 8))
    refused(lambda: router.pin(painter, "WL0", "met1", "Xbit_8_0", "wordline"), "Xbit_8_0", "wordline")
    refused(lambda: router.pin(painter, "WL0", "met1", "Xbit_0_0", "spare"), "Xbit_0_0", "spare")


SIDES = ("left", "bottom", "right", "top")
EDGES = [("cell", HORIZONTAL, "top"), ("cell", HORIZONTAL, "bottom"), ("cell", VERTICAL, "right"),
         ("strap", VERTICAL, "right"), ("strap", VERTICAL, "left")]


def spare_tracks(plan, kind, direction, low, high, layer="met3", net="VSS"):
    # met3 by default, since no track of the cells lies on it
    tracks = {"cell": cell_tracks(plan), "strap": strap_tracks(plan)}
    tracks[kind] = tracks[kind] + [Track("spare", net, layer, direction, low, high)]
    return tracks


def edge_tracks(plan, kind, direction, edge, past):
    """A spare track 0.2 um wide along one edge of the cell or strap, reaching past it by the given um."""
    extent = plan.height if direction == HORIZONTAL else plan.width if kind == "cell" else STRAP_WIDTH
    if edge in ("top", "right"):
        return spare_tracks(plan, kind, direction, round(extent - 0.2, 4), round(extent + past, 4))
    return spare_tracks(plan, kind, direction, -past, 0.2)


@pytest.mark.parametrize("kind,direction,edge", EDGES)
def test_track_ending_at_the_edge_is_accepted(plan, kind, direction, edge):
    places = tile.placement(plan, 2, 1)
    router = Router(plan, places, edge_tracks(plan, kind, direction, edge, 0.0))
    place = next(place for place in places if place.kind == kind and place.row == 0)
    box = router.box(place.instance, "spare")
    width = plan.width if kind == "cell" else STRAP_WIDTH
    found = dict(zip(SIDES, (box.left, box.bottom, box.right, box.top)))
    outline = dict(zip(SIDES, (place.x, 0.0, place.x + width, plan.height)))
    assert found[edge] == pytest.approx(outline[edge])


@pytest.mark.parametrize("kind,direction,edge", EDGES)
def test_track_past_the_edge_is_refused(plan, kind, direction, edge):
    tracks = edge_tracks(plan, kind, direction, edge, 0.005)
    refused(lambda: Router(plan, tile.placement(plan, 2, 1), tracks), "VSS", "spare")


def test_reversed_track_is_refused(plan):
    tracks = spare_tracks(plan, "cell", HORIZONTAL, 1.0, -0.5)
    refused(lambda: Router(plan, tile.placement(plan, 2, 1), tracks), "VSS", "spare")


def expected_labels(plan, places):
    """(layer, net, instance under the label) for each pin that the router should make."""
    rows = max(place.row for place in places) + 1
    by_row = {row: sorted((place for place in places if place.row == row), key=lambda place: place.x)
              for row in range(rows)}
    found = []
    for row, row_places in by_row.items():
        found += [("met1", f"WL{row}", row_places[0].instance), ("met1", f"WL{row}", row_places[-1].instance)]
    for place in by_row[0] + by_row[rows - 1]:
        if place.kind == "cell":
            found += [("met2", f"BL{place.column}", place.instance), ("met2", f"BLB{place.column}", place.instance)]
        else:
            found += [("met2", "VDD", place.instance), ("met2", "VSS", place.instance)]
    for boundary in range(1, rows):
        row_places = by_row[boundary]
        found += [("met3", supply_net(boundary), row_places[0].instance),
                  ("met3", supply_net(boundary), row_places[-1].instance)]
    return sorted(found)


def under(plan, places, point):
    for place in places:
        width = plan.width if place.kind == "cell" else STRAP_WIDTH
        if (to_dbu(place.x) <= point.x < to_dbu(place.x + width)
                and to_dbu(place.y) <= point.y < to_dbu(place.y + plan.height)):
            return place.instance
    return None


def test_each_port_is_pinned_on_its_metal(tile8x8):
    plan, layout, cells, places = tile8x8
    top = cells["tile"]
    found = sorted((layer, text, under(plan, places, position))
                   for layer in ("met1", "met2", "met3") for text, position in top_labels(layout, top, layer))
    assert found == expected_labels(plan, places)
    assert {text for _, text, _ in found} == set(tile.ports(8, 8))
    for text, position in top_labels(layout, top, "met3"):
        assert position.y % to_dbu(plan.height) == 0, f"{text} label off the row boundary"


def test_each_label_sits_on_a_pin_shape_on_metal(tile8x8):
    _, layout, cells, _ = tile8x8
    top = cells["tile"]
    for layer in ("met1", "met2", "met3"):
        pins = db.Region(top.shapes(layout.layer(*LAYERS[f"{layer}.pin"])))
        for text, position in top_labels(layout, top, layer):
            assert any(polygon.inside(position) for polygon in pins.each()), f"{text} on {layer} has no pin shape"
        assert (pins - flat(layout, top, layer)).is_empty(), f"pin shape on {layer} off its metal"


def test_via2_at_each_strap_column_under_each_supply_line(tile8x8):
    plan, layout, cells, places = tile8x8
    top = cells["tile"]
    height = to_dbu(plan.height)
    columns = {to_dbu(place.x): place.column for place in places if place.kind == "strap" and place.row == 0}
    found = []
    for via in top.shapes(layout.layer(*LAYERS["via2"])).each():
        box = via.box
        assert box.width() == box.height() == to_dbu(RULES["via2.1a"])
        centre = box.center()
        assert centre.y % height == 0, f"via2 at {box} off the row boundary"
        boundary = centre.y // height
        (column,) = [column for left, column in columns.items() if left < centre.x < left + to_dbu(STRAP_WIDTH)]
        found.append((column, boundary))
        assert nets_on(layout, top, "met2", centre) == {supply_net(boundary)}, f"via2 at {box}"
        assert nets_on(layout, top, "met3", centre) == {supply_net(boundary)}, f"via2 at {box}"
    assert sorted(found) == [(column, boundary) for column in sorted(columns.values()) for boundary in range(1, 8)]


def test_supply_lines_carry_the_rail_beneath(tile8x8):
    plan, layout, cells, places = tile8x8
    top = cells["tile"]
    width, _ = tile.size(plan, places)
    met3 = flat(layout, top, "met3")
    assert met3.count() == 7
    assert met3.width_check(to_dbu(RULES["m3.1"])).is_empty()
    assert met3.space_check(to_dbu(RULES["m3.2"])).is_empty()
    for boundary in range(1, 8):
        point = db.Point(to_dbu(STRAP_WIDTH + plan.width / 2), to_dbu(boundary * plan.height))
        (line,) = [polygon.bbox() for polygon in met3.each() if polygon.inside(point)]
        assert (line.left, line.right) == (0, to_dbu(width))
        assert line.center().y == point.y
        assert nets_on(layout, top, "met3", point) == nets_on(layout, top, "met1", point) == {supply_net(boundary)}


@pytest.mark.parametrize("kind", ["cell", "strap"])
def test_track_over_another_net_is_refused(plan, kind):
    tracks = spare_tracks(plan, kind, HORIZONTAL, round(plan.wl_top - 0.005, 4), round(plan.wl_top + 0.2, 4), "met1")
    with pytest.raises(RouteError, match="VSS on track spare overlaps WL on track wordline"):
        Router(plan, tile.placement(plan, 2, 1), tracks)


@pytest.mark.parametrize("kind", ["cell", "strap"])
def test_track_beside_another_net_is_accepted(plan, kind):
    tracks = spare_tracks(plan, kind, HORIZONTAL, plan.wl_top, round(plan.wl_top + 0.2, 4), "met1")
    Router(plan, tile.placement(plan, 2, 1), tracks)


def test_track_over_its_own_net_is_accepted(plan):
    tracks = spare_tracks(plan, "cell", HORIZONTAL, 0.0, 0.1, "met1", "VSS")
    Router(plan, tile.placement(plan, 2, 1), tracks)


def test_missing_tracks_of_a_kind_are_refused(plan):
    with pytest.raises(RouteError, match="no tracks are given for the strap"):
        Router(plan, tile.placement(plan, 2, 1), {"cell": cell_tracks(plan)})
