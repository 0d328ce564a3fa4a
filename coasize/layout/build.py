from pathlib import Path

from coasize.layout import bitcell, draw, lef


def cell_names(sizing):
    return {"cell": f"{sizing.name}_cell", "strap": f"{sizing.name}_strap"}


def make_cells(sizing):
    plan = bitcell.Plan(sizing)
    names = cell_names(sizing)
    layouts = {}
    for role, drawer in (("cell", bitcell.draw_cell), ("strap", bitcell.draw_strap)):
        layout = draw.new_layout()
        cell = layout.create_cell(names[role])
        drawer(draw.Painter(layout, cell), plan)
        layouts[role] = (layout, cell)
    return plan, layouts


def write_cells(sizing, gds_dir, lef_dir):
    gds_dir, lef_dir = Path(gds_dir), Path(lef_dir)
    gds_dir.mkdir(parents=True, exist_ok=True)
    lef_dir.mkdir(parents=True, exist_ok=True)
    plan, layouts = make_cells(sizing)
    written = []
    for role, (layout, cell) in layouts.items():
        path = gds_dir / f"{cell.name}.gds"
        layout.write(str(path))
        written.append(path)
        path = lef_dir / f"{cell.name}.lef"
        path.write_text(lef.macro(layout, cell, plan, role))
        written.append(path)
    path = lef_dir / f"{sizing.name}_site.lef"
    path.write_text(lef.site(sizing.name, plan))
    written.append(path)
    return written
