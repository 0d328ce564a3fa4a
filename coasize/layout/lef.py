import klayout.db as db

from coasize.layout.rules import LAYERS

LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3"}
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


def _recursive(layout, cell, name):
    layer, datatype = LAYERS[name]
    return db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()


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


def _text(layout, cell, cell_class, site, pins, obstructions, abutment):
    dbu = layout.dbu
    box = cell.bbox()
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
    ]
    if site:
        lines.append(f"  SITE {site} ;")
    for name in sorted(pins, key=_port_order):
        stem = name.rstrip("0123456789")
        lines.append(f"  PIN {name}")
        lines.append(f"    DIRECTION {DIRECTIONS.get(stem, 'INOUT')} ;")
        lines.append(f"    USE {USES.get(name, 'SIGNAL')} ;")
        if abutment and name in USES:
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


def macro(layout, cell, plan, role):
    pins, obstructions = nets(layout, cell)
    cell_class = "CORE" if role == "cell" else "CORE WELLTAP"
    return _text(layout, cell, cell_class, f"{plan.sizing.name}_site", pins, obstructions, abutment=True)


def block_nets(layout, cell):
    """Pin boxes of the top cell by their labels, and all other metal of the hierarchy as obstructions."""
    pins, obstructions = {}, {}
    for name, lef_layer in LEF_LAYERS.items():
        pin_shapes = db.Region()
        if name != "li":
            labels = _labels(layout, cell, name)
            placed = set()
            for polygon in _region(layout, cell, f"{name}.pin").each():
                owners = {text for text, position in labels if polygon.inside(db.Point(position.x, position.y))}
                if len(owners) != 1:
                    raise ValueError(f"{cell.name}: pin shape {polygon} on {name} carries "
                                     f"{len(owners)} labels {sorted(owners)}")
                placed |= {(text, position.x, position.y) for text, position in labels
                           if polygon.inside(db.Point(position.x, position.y))}
                pins.setdefault(owners.pop(), {}).setdefault(lef_layer, []).append(polygon)
                pin_shapes.insert(polygon)
            for text, position in labels:
                if (text, position.x, position.y) not in placed:
                    raise ValueError(f"{cell.name}: label {text} on {name} at {position} lies on no pin shape")
        rest = _recursive(layout, cell, name) - pin_shapes
        if not rest.is_empty():
            obstructions[lef_layer] = list(rest.each())
    return pins, obstructions


def block(layout, cell):
    pins, obstructions = block_nets(layout, cell)
    return _text(layout, cell, "BLOCK", None, pins, obstructions, abutment=False)


def _port_order(name):
    stem = name.rstrip("0123456789")
    return (stem, int(name[len(stem):]) if name != stem else -1)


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
