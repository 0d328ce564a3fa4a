from pathlib import Path

import klayout.db as db

from coasize.layout import bitcell, draw, lef, router, tile
from coasize.layout.draw import to_dbu

TILE_ROWS = 8
TILE_COLUMNS = 8


def cell_names(sizing):
    return {"cell": f"{sizing.name}_cell", "strap": f"{sizing.name}_strap",
            "tile": tile.tile_name(sizing.name, TILE_ROWS, TILE_COLUMNS)}


def make_tile(layout, cells, plan, name, rows, columns):
    places = tile.placement(plan, rows, columns)
    top = layout.create_cell(name)
    for place in places:
        # mirrored at the x axis, then lifted by a row so that it stays in its row
        y = place.y + plan.height if place.mirror else place.y
        top.insert(db.CellInstArray(cells[place.kind].cell_index(),
                                    db.Trans(0, place.mirror, to_dbu(place.x), to_dbu(y))))
    painter = draw.Painter(layout, top)
    router.route(painter, plan, places)
    width, height = tile.size(plan, places)
    painter.box("boundary", 0, 0, width, height)
    return top, places


def make_bitcell(sizing):
    """The bitcell alone, whose bounding box is the drawn area of a sweep candidate."""
    plan = bitcell.Plan(sizing)
    layout = draw.new_layout()
    cell = layout.create_cell(cell_names(sizing)["cell"])
    bitcell.draw_cell(draw.Painter(layout, cell), plan)
    return layout, cell


def make_cells(sizing, rows=TILE_ROWS, columns=TILE_COLUMNS):
    """The bitcell, the strap and the tile, all in one layout."""
    plan = bitcell.Plan(sizing)
    names = cell_names(sizing)
    layout = draw.new_layout()
    cells = {}
    for role, drawer in (("cell", bitcell.draw_cell), ("strap", bitcell.draw_strap)):
        cells[role] = layout.create_cell(names[role])
        drawer(draw.Painter(layout, cells[role]), plan)
    name = tile.tile_name(sizing.name, rows, columns)
    cells["tile"], places = make_tile(layout, cells, plan, name, rows, columns)
    return plan, layout, cells, places


def write_cells(sizing, gds_dir, lef_dir):
    gds_dir, lef_dir = Path(gds_dir), Path(lef_dir)
    gds_dir.mkdir(parents=True, exist_ok=True)
    lef_dir.mkdir(parents=True, exist_ok=True)
    plan, layout, cells, _ = make_cells(sizing)
    written = []
    for role, cell in cells.items():
        path = gds_dir / f"{cell.name}.gds"
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(str(path), options)
        written.append(path)
        path = lef_dir / f"{cell.name}.lef"
        if role == "tile":
            path.write_text(lef.block(layout, cell))
        else:
            path.write_text(lef.macro(layout, cell, plan, role))
        written.append(path)
    path = lef_dir / f"{sizing.name}_site.lef"
    path.write_text(lef.site(sizing.name, plan))
    written.append(path)
    return written
