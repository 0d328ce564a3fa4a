from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from coasize import netlist, sizing, sweep
from coasize.layout import bitcell, build, draw, lef, tile
from coasize.layout.bitcell import STRAP_WIDTH, LayoutError
from coasize.layout.draw import to_dbu
from coasize.layout.rules import LAYERS, RULES
from flattened import flat, flat_labels

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "cells" / "dense6t" / "sizing.toml"
SOURCE = "cells/dense6t/sizing.toml"
NAMES = {value: key for key, value in LAYERS.items()}
ROUTER_LAYERS = {"met2", "via2", "met3", "boundary", "met1.pin", "met1.label", "met2.pin", "met2.label",
                 "met3.pin", "met3.label"}
PIN_LAYERS = {"WL": {"met1"}, "BL": {"met2"}, "BLB": {"met2"}, "VDD": {"met2", "met3"}, "VSS": {"met2", "met3"}}


def nominal():
    return sizing.load(SIZING)


@pytest.fixture(scope="module")
def tile8x8():
    return build.make_cells(nominal())


def reach(contacts, nwell, distance, step, inside):
    grown, left = contacts, to_dbu(distance)
    while left > 0:
        size = min(to_dbu(step), left)
        grown = grown.sized(size)
        grown = grown & nwell if inside else grown - nwell
        left -= size
    return grown


def latchup_problems(layout, cell):
    """Diffusion beyond LU.2 or LU.3 of every tap contact in its well, one line per uncovered piece."""
    diff, tap, licon, nwell = (flat(layout, cell, name) for name in ("diff", "tap", "licon", "nwell"))
    if diff.is_empty():
        return [f"{cell.name} holds no diffusion"]
    contacts = licon & tap

    # ptap_reach and ntap_reach of sky130A.tech grow the contacts in steps of 0.84 um cut back to
    # outside the n-well (p-taps) and 1.27 um cut back to the n-well (n-taps), so no step jumps a well.
    problems = []
    for rule, diffusion, taps, step, inside in (("lu.2", diff - nwell, contacts - nwell, 0.84, False),
                                                ("lu.3", diff & nwell, contacts & nwell, 1.27, True)):
        covered = reach(taps, nwell, RULES[rule] - RULES["licon.1"] / 2, step, inside)
        for piece in (diffusion - covered).each():
            problems.append(f"{rule}: diffusion at {piece.bbox().to_dtype(layout.dbu)} is beyond the taps")
    return problems


def strap_columns(places):
    return sorted({place.x for place in places if place.kind == "strap" and place.row == 0})


def test_tile_holds_instances_not_shapes(tile8x8):
    plan, layout, cells, _ = tile8x8
    top = cells["tile"]
    drawn = {NAMES[(info.layer, info.datatype)] for index, info in zip(layout.layer_indexes(), layout.layer_infos())
             if not top.shapes(index).is_empty()}
    assert drawn == ROUTER_LAYERS

    assert tile.segments(plan, 8) == [8]
    found = Counter(instance.cell.name for instance in top.each_inst())
    assert found == {"dense6t_cell": 64, "dense6t_strap": 8 * 2}
    assert {cell.name for cell in layout.each_cell()} == {"dense6t_cell", "dense6t_strap", "dense6t_tile8x8"}


def test_odd_rows_are_mirrored(tile8x8):
    plan, _, cells, _ = tile8x8
    height = to_dbu(plan.height)
    for instance in cells["tile"].each_inst():
        box = instance.bbox()
        row = box.bottom // height
        assert (box.bottom, box.top) == (row * height, (row + 1) * height)
        assert instance.trans.is_mirror() == (row % 2 == 1), f"{instance.cell.name} in row {row}"


def test_rows_share_wells_in_pairs(tile8x8):
    plan, layout, cells, places = tile8x8
    top = cells["tile"]
    width, _ = tile.size(plan, places)
    nwell = flat(layout, top, "nwell")
    assert nwell.count() == 4
    for boundary in range(1, 8):
        y = boundary * plan.height
        if boundary % 2:
            shared = db.Box(0, to_dbu(y - plan.height + plan.nwell_bottom), to_dbu(width),
                            to_dbu(y + plan.height - plan.nwell_bottom))
            assert shared in [polygon.bbox() for polygon in nwell.each()], f"no n-well across row boundary {boundary}"
        else:
            band = db.Box(0, to_dbu(y - plan.nwell_bottom), to_dbu(width), to_dbu(y + plan.nwell_bottom))
            assert (nwell & db.Region(band)).is_empty(), f"n-well in the p-well at row boundary {boundary}"


def test_rows_meet_at_one_rail(tile8x8):
    plan, layout, cells, _ = tile8x8
    top = cells["tile"]
    met1 = flat(layout, top, "met1")
    labels = flat_labels(layout, top, "met1")
    for boundary in range(1, 8):
        point = db.Point(to_dbu(STRAP_WIDTH + plan.width / 2), to_dbu(boundary * plan.height))
        (rail,) = [polygon for polygon in met1.each() if polygon.inside(point)]
        nets = {text for text, position in labels if rail.inside(position)}
        assert nets == {"VDD" if boundary % 2 else "VSS"}, f"row boundary {boundary}"


def test_most_columns_of_todays_cell():
    plan = bitcell.Plan(nominal())
    assert tile.most_columns(plan) == 11
    assert tile.segments(plan, 11) == [11]
    assert tile.segments(plan, 12) == [6, 6]
    assert tile.segments(plan, 16) == [8, 8]


@pytest.mark.parametrize("lu2,lu3", [(15.0, 10.0), (10.0, 15.0)])
def test_nearer_latchup_rule_sets_the_columns(monkeypatch, lu2, lu3):
    monkeypatch.setitem(RULES, "lu.2", lu2)
    monkeypatch.setitem(RULES, "lu.3", lu3)
    assert tile.most_columns(bitcell.Plan(nominal())) == 7


def test_cell_too_wide_for_the_reach_is_refused(monkeypatch):
    plan = bitcell.Plan(nominal())
    # a strap and one cell span 3.3 um, so their tap contacts lie 1.65 um from the middle
    for rule in ("lu.2", "lu.3"):
        monkeypatch.setitem(RULES, rule, 1.655)
    assert tile.most_columns(plan) == 1
    for rule in ("lu.2", "lu.3"):
        monkeypatch.setitem(RULES, rule, 1.65)
    with pytest.raises(LayoutError, match="strap columns"):
        tile.most_columns(plan)


@pytest.mark.parametrize("columns,straps", [(8, 2), (11, 2), (12, 3), (16, 3)])
def test_strap_columns_keep_diffusion_near_taps(columns, straps):
    plan, layout, cells, places = build.make_cells(nominal(), 8, columns)
    found = strap_columns(places)
    width, _ = tile.size(plan, places)
    assert len(found) == straps
    assert (found[0], found[-1]) == (0.0, round(width - STRAP_WIDTH, 4))
    assert latchup_problems(layout, cells["tile"]) == []


# the pull-ups sit nearer the middle of the cell than the n-diffusion does, so twelve columns
# break LU.2 only
@pytest.mark.parametrize("columns,broken", [(12, {"lu.2"}), (16, {"lu.2", "lu.3"})])
def test_one_segment_past_the_limit_fails_latchup(monkeypatch, columns, broken):
    monkeypatch.setattr(tile, "segments", lambda plan, count: [count])
    _, layout, cells, places = build.make_cells(nominal(), 8, columns)
    assert len(strap_columns(places)) == 2
    problems = latchup_problems(layout, cells["tile"])
    assert {problem.split(":")[0] for problem in problems} == broken


def test_sixteen_columns_get_a_middle_strap():
    plan, _, _, places = build.make_cells(nominal(), 8, 16)
    left, middle, right = strap_columns(places)
    assert middle == round(STRAP_WIDTH + 8 * plan.width, 4)
    assert right == round(middle + STRAP_WIDTH + 8 * plan.width, 4)


@pytest.mark.parametrize("layer", ["licon", "tap"])
def test_latchup_check_fails_without_tap_contacts(layer):
    _, layout, cells, _ = build.make_cells(nominal())
    cells["strap"].shapes(layout.layer(*LAYERS[layer])).clear()
    problems = latchup_problems(layout, cells["tile"])
    assert any(problem.startswith("lu.2") for problem in problems)
    assert any(problem.startswith("lu.3") for problem in problems)


def test_latchup_check_fails_without_diffusion():
    _, layout, cells, _ = build.make_cells(nominal())
    cells["cell"].shapes(layout.layer(*LAYERS["diff"])).clear()
    assert latchup_problems(layout, cells["tile"]) == ["dense6t_tile8x8 holds no diffusion"]


@pytest.mark.parametrize("rows,columns", [(0, 8), (8, 0), (-1, 8), (8, -1)])
def test_empty_tile_is_refused(rows, columns):
    with pytest.raises(LayoutError, match="at least one"):
        build.make_cells(nominal(), rows, columns)


def test_one_by_one_tile_builds():
    _, layout, cells, places = build.make_cells(nominal(), 1, 1)
    assert [(place.kind, place.column) for place in places] == [("strap", 0), ("cell", 0), ("strap", 1)]
    assert latchup_problems(layout, cells["tile"]) == []


def test_schematic_instances_come_from_the_placement():
    text = netlist.tile_text(nominal(), SOURCE)
    lines = text.splitlines()
    assert lines[0].startswith("* generated")
    assert lines[1].split() == [".subckt", "dense6t_tile8x8", *tile.ports(8, 8)]
    assert netlist.cell_text(nominal(), SOURCE).splitlines()[1].split()[2:] == "BL BLB WL VDD VSS VPB VNB".split()
    assert "m=" not in text
    assert "strap" not in text

    instances = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("X")}
    places = {place.instance: place for place in tile.placement(bitcell.Plan(nominal()), 8, 8)}
    assert len(instances) == 64
    assert set(instances) == {name for name, place in places.items() if place.kind == "cell"}
    for name, words in instances.items():
        row, column = places[name].row, places[name].column
        assert words == [f"BL{column}", f"BLB{column}", f"WL{row}", "VDD", "VSS", "VDD", "VSS", "dense6t_cell"]


def test_committed_tile_schematic_is_current():
    committed = (ROOT / "cells" / "dense6t" / "dense6t_tile8x8.spice").read_text()
    assert committed == netlist.tile_text(nominal(), SOURCE)


def test_layout_instances_follow_the_placement(tile8x8):
    plan, _, cells, places = tile8x8
    assert places == tile.placement(plan, 8, 8)
    expected = sorted((cells[place.kind].name, to_dbu(place.x), to_dbu(place.y), place.mirror) for place in places)
    found = sorted((instance.cell.name, instance.bbox().left, instance.bbox().bottom, instance.trans.is_mirror())
                   for instance in cells["tile"].each_inst())
    assert found == expected


def pin_layers(text):
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            name = words[1]
            assert name not in found, f"two PINs {name}"
            found[name] = set()
        elif words == ["END", name]:
            name = None
        elif words[:1] == ["LAYER"] and name:
            found[name].add(words[1])
    return found


def test_tile_lef(tmp_path):
    build.write_cells(nominal(), tmp_path / "gds", tmp_path / "lef")
    text = (tmp_path / "lef" / "dense6t_tile8x8.lef").read_text()
    plan = bitcell.Plan(nominal())
    width, height = tile.size(plan, tile.placement(plan, 8, 8))
    lines = [line.strip() for line in text.splitlines()]
    assert "CLASS BLOCK ;" in lines
    assert f"SIZE {width:.3f} BY {height:.3f} ;" in lines
    assert "OBS" in lines
    assert not any(line.startswith("SITE") for line in lines)

    found = pin_layers(text)
    assert sorted(found) == sorted(tile.ports(8, 8))
    for name, layers in found.items():
        assert layers == PIN_LAYERS[name.rstrip("0123456789")], name

    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "dense6t_tile8x8.gds"))
    assert {cell.name for cell in layout.each_cell()} == {"dense6t_cell", "dense6t_strap", "dense6t_tile8x8"}


def test_pin_shape_without_a_label_is_refused():
    _, layout, cells, _ = build.make_cells(nominal())
    draw.Painter(layout, cells["tile"]).box("met1.pin", 10.0, 10.0, 10.2, 10.2)
    with pytest.raises(ValueError, match="carries 0 labels"):
        lef.block_nets(layout, cells["tile"])


def test_pin_shape_with_two_labels_is_refused():
    _, layout, cells, _ = build.make_cells(nominal())
    top = cells["tile"]
    shapes = top.shapes(layout.layer(*LAYERS["met2.label"]))
    position = next(shape.text_pos for shape in shapes.each() if shape.text_string == "BL0")
    shapes.insert(db.Text("BL1", db.Trans(position.x, position.y)))
    with pytest.raises(ValueError, match=r"carries 2 labels \['BL0', 'BL1'\]"):
        lef.block_nets(layout, top)


def test_label_without_a_pin_shape_is_refused():
    _, layout, cells, _ = build.make_cells(nominal())
    draw.Painter(layout, cells["tile"]).label("met1.label", "WL9", 10.0, 10.0)
    with pytest.raises(ValueError, match="WL9"):
        lef.block_nets(layout, cells["tile"])


def test_sweep_area_is_the_bitcell_box():
    cell_sizing = nominal()
    candidate = sweep.Candidate(cell_sizing, cell_sizing.cell_ratio, cell_sizing.pullup_ratio)
    assert sweep.area(candidate) == (6.2853, "")
    assert bitcell.Plan(cell_sizing).area == 6.2853
    layout, _ = build.make_bitcell(cell_sizing)
    assert [cell.name for cell in layout.each_cell()] == ["dense6t_cell"]
