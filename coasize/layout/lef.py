import klayout.db as db

from coasize.layout.rules import LAYERS

LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2"}
WELL_PINS = {"VPB": ("nwell", "nwell"), "VNB": ("pwell", "pwell")}
USES = {"VDD": "POWER", "VPB": "POWER", "VSS": "GROUND", "VNB": "GROUND"}
DIRECTIONS = {"WL": "INPUT"}


def _um(value, dbu):
    return f"{value * dbu:.3f}"


def _shape_lines(polygon, dbu, indent):
    if polygon.is_box():
        box = polygon.bbox()
        return [f"{indent}RECT {_um(box.left, dbu)} {_um(box.bottom, dbu)} {_um(box.right, dbu)} {_um(box.top, dbu)} ;"]
    points = " ".join(f"{_um(point.x, dbu)} {_um(point.y, dbu)}" for point in polygon.each_point_hull())
    return [f"{indent}POLYGON {points} ;"]


def _labels(layout, cell, name):
    layer, datatype = LAYERS[f"{name}.label"]
    index = layout.layer(layer, datatype)
    return [(shape.text_string, shape.text_pos) for shape in cell.shapes(index).each() if shape.is_text()]


def _region(layout, cell, name):
    layer, datatype = LAYERS[name]
    return db.Region(cell.shapes(layout.layer(layer, datatype))).merged()


def nets(layout, cell):
    """Merged metal of each labelled pin, and the rest as obstructions, per LEF layer."""
    pins, obstructions = {}, {}
    for name, lef_layer in LEF_LAYERS.items():
        labels = [] if name == "li" else _labels(layout, cell, name)
        for polygon in _region(layout, cell, name).each():
            owner = None
            for text, position in labels:
                if polygon.inside(db.Point(position.x, position.y)):
                    owner = text
            if owner is None:
                obstructions.setdefault(lef_layer, []).append(polygon)
            else:
                pins.setdefault(owner, {}).setdefault(lef_layer, []).append(polygon)
    for text, (layer_name, lef_layer) in WELL_PINS.items():
        region = _region(layout, cell, f"{layer_name}.pin")
        if not region.is_empty():
            pins.setdefault(text, {})[lef_layer] = list(region.each())
    return pins, obstructions


def macro(layout, cell, plan, role):
    dbu = layout.dbu
    box = cell.bbox()
    pins, obstructions = nets(layout, cell)
    cell_class = "CORE" if role == "cell" else "CORE WELLTAP"
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        f"  CLASS {cell_class} ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_um(box.width(), dbu)} BY {_um(box.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {plan.sizing.name}_site ;",
    ]
    for name in sorted(pins):
        lines.append(f"  PIN {name}")
        lines.append(f"    DIRECTION {DIRECTIONS.get(name, 'INOUT')} ;")
        lines.append(f"    USE {USES.get(name, 'SIGNAL')} ;")
        if name in USES:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for lef_layer, polygons in pins[name].items():
            lines.append(f"      LAYER {lef_layer} ;")
            for polygon in polygons:
                lines.extend(_shape_lines(polygon, dbu, "        "))
        lines.append("    END")
        lines.append(f"  END {name}")
    if obstructions:
        lines.append("  OBS")
        for lef_layer, polygons in obstructions.items():
            lines.append(f"    LAYER {lef_layer} ;")
            for polygon in polygons:
                lines.extend(_shape_lines(polygon, dbu, "      "))
        lines.append("  END")
    lines.append(f"END {cell.name}")
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def site(name, plan):
    return "\n".join([
        "VERSION 5.8 ;",
        f"SITE {name}_site",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE 0.010 BY {plan.height:.3f} ;",
        f"END {name}_site",
        "END LIBRARY",
    ]) + "\n"
