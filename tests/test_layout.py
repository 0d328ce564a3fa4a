import dataclasses
import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from coasize import netlist, sizing, spec
from coasize.layout import bitcell, build, rules
from coasize.layout.rules import LAYERS

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "cells" / "dense6t" / "sizing.toml"
LIMITS = ROOT / "signoff" / "dense6t.limits.toml"
CELL_PORTS = {"BL": "met2", "BLB": "met2", "WL": "met1", "VDD": "met1", "VSS": "met1"}


def nominal():
    return sizing.load(SIZING)


def labels(layout, cell, layer_name):
    index = layout.layer(*LAYERS[layer_name])
    return {shape.text_string: shape.text_pos for shape in cell.shapes(index).each() if shape.is_text()}


def shapes_at(layout, cell, layer_name, point):
    index = layout.layer(*LAYERS[layer_name])
    return [shape for shape in cell.shapes(index).each() if shape.polygon.inside(point)]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    build.write_cells(nominal(), out / "gds", out / "lef")
    return out


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def test_storage_node_labels_in_gds(built):
    layout, cell = read(built / "gds" / "dense6t_cell.gds")
    found = labels(layout, cell, "li.label")
    assert {"q", "qb"} <= set(found)
    for name in ("q", "qb"):
        assert shapes_at(layout, cell, "li", found[name]), f"label {name} is not on li"


def test_port_labels_on_metal(built):
    layout, cell = read(built / "gds" / "dense6t_cell.gds")
    for port, layer in CELL_PORTS.items():
        found = labels(layout, cell, f"{layer}.label")
        assert port in found, f"{port} has no label on {layer}"
        assert shapes_at(layout, cell, layer, found[port]), f"{port} label is not on {layer} metal"
    assert "VPB" in labels(layout, cell, "nwell.label")
    assert "VNB" in labels(layout, cell, "pwell.label")


def test_strap_labels(built):
    layout, cell = read(built / "gds" / "dense6t_strap.gds")
    assert set(labels(layout, cell, "met1.label")) == {"VDD", "VSS", "WL"}


@pytest.mark.parametrize("key,value", [("pullup_width", 0.4225), ("access_width", 0.563), ("pulldown_width", 1.1201)])
def test_width_off_grid_is_refused(key, value):
    with pytest.raises(sizing.SizingError, match=key):
        sizing.check(dataclasses.replace(nominal(), **{key: value}))


@pytest.mark.parametrize("key", ["pullup_width", "access_width", "pulldown_width"])
def test_width_under_least_is_refused(key):
    with pytest.raises(sizing.SizingError, match=f"{key}.*least width"):
        sizing.check(dataclasses.replace(nominal(), **{key: 0.415}))


def test_pulldown_under_access_is_refused():
    narrow = dataclasses.replace(nominal(), pulldown_width=round(nominal().access_width - 0.005, 3))
    with pytest.raises(bitcell.LayoutError, match="cell ratios of 1"):
        bitcell.Plan(narrow)
    bitcell.Plan(dataclasses.replace(nominal(), pulldown_width=nominal().access_width))


@pytest.mark.parametrize("pulldown,access", [("svt", "svt"), ("lvt", "lvt"), ("lvt", "svt"), ("svt", "lvt")])
def test_every_flavour_draws(tmp_path, pulldown, access):
    mixed = dataclasses.replace(nominal(), pulldown_flavour=pulldown, access_flavour=access)
    written = build.write_cells(mixed, tmp_path / "gds", tmp_path / "lef")
    layout, cell = read(tmp_path / "gds" / "dense6t_cell.gds")
    lvtn = layout.layer(*LAYERS["lvtn"])
    assert cell.shapes(lvtn).is_empty() == (pulldown == access == "svt")
    assert len(written) == 7


@pytest.mark.parametrize("pulldown,access", [("lvt", "svt"), ("svt", "lvt")])
def test_mixed_flavours_widen_the_cell(pulldown, access):
    plain = bitcell.Plan(dataclasses.replace(nominal(), pulldown_flavour="svt", access_flavour="svt"))
    mixed = bitcell.Plan(dataclasses.replace(nominal(), pulldown_flavour=pulldown, access_flavour=access))
    assert mixed.width > plain.width


def test_bounding_box_is_the_plan(built):
    layout, cell = read(built / "gds" / "dense6t_cell.gds")
    box = cell.dbbox()
    plan = bitcell.Plan(nominal())
    assert (box.width(), box.height()) == pytest.approx((plan.width, plan.height), abs=1e-6)


def first_over_limit():
    row = spec.row(LIMITS, "cell_area")
    width = nominal().pulldown_width
    while True:
        candidate = dataclasses.replace(nominal(), pulldown_width=round(width, 3))
        if bitcell.Plan(candidate).area > row["max"]:
            return candidate, dataclasses.replace(nominal(), pulldown_width=round(width - 0.005, 3))
        width += 0.005


def test_area_just_over_limit_is_over():
    row = spec.row(LIMITS, "cell_area")
    over, under = first_over_limit()
    assert spec.judge(bitcell.Plan(over).area, row) == "over"
    assert spec.judge(bitcell.Plan(under).area, row) == "met"
    assert spec.judge(bitcell.Plan(nominal()).area, row) == "met"


def test_area_agrees_with_signoff(tmp_path):
    """The generator's bounding box against signoff's dense6t_cell.area_um2, a second method."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    project = tmp_path / "project"
    shutil.copytree(ROOT / "signoff", project / "signoff")
    shutil.copytree(ROOT / "cells", project / "cells")
    build.write_cells(nominal(), project / "build" / "gds", project / "build" / "lef")
    netlist.write_cells(nominal(), project / "cells" / "dense6t", source="cells/dense6t/sizing.toml")
    result = subprocess.run([signoff, "run", "signoff/dense6t.toml", "--only", "lvs"], cwd=project,
                            capture_output=True, text=True)
    report = json.loads((project / "build" / "signoff" / "dense6t" / "report.json").read_text())
    figures = report["figures"]
    assert "dense6t_cell.area_um2" in figures, result.stdout + result.stderr
    assert figures["dense6t_cell.area_um2"] == pytest.approx(bitcell.Plan(nominal()).area, rel=1e-6)


@pytest.mark.parametrize("pulldown,access", [("svt", "svt"), ("lvt", "lvt"), ("lvt", "svt"), ("svt", "lvt")])
def test_gate_pads_keep_poly_spacing(pulldown, access):
    # a mixed flavour once put the upper pad 0.19 um from the PD1 gate (signoff drc, poly.2)
    plan = bitcell.Plan(dataclasses.replace(nominal(), pulldown_flavour=pulldown, access_flavour=access))
    spacing = rules.RULES["poly.2"]
    upper_pad_right = plan.pd_x + bitcell.POLY_PAD_WIDE
    pd1_gate_left = plan.pd1_x - plan.gate / 2
    assert pd1_gate_left - upper_pad_right >= spacing - 1e-9
    lower_pad_left = plan.lower_x - bitcell.POLY_PAD_NARROW
    assert lower_pad_left - plan.pd_right >= spacing - 1e-9

