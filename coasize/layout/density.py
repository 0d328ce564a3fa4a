import klayout.db as db

from coasize.layout.rules import LAYERS

# Greatest cover of each layer over the boundary, as the PDK's density deck bounds it. The deck
# asks for a least clear area (li1.pd.1d, m1.pd.1d to m5.pd.1d) and sets no least cover, so
# fill could only raise a layer towards its bound, and none is drawn.
BOUNDS = {"li": 0.60, "met1": 0.60, "met2": 0.60, "met3": 0.60, "met4": 0.60, "met5": 0.76}

# the deck counts every datatype of a layer but labels (5), 10 and vias (44)
COUNTED = set(range(0, 5)) | set(range(6, 10)) | set(range(11, 44)) | set(range(45, 256))


class DensityError(ValueError):
    pass


def densities(layout, cell):
    """Cover of each bounded layer over the area of the boundary layer, with the hierarchy flattened."""
    boundary_layer, boundary_type = LAYERS["boundary"]
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(boundary_layer, boundary_type))).merged()
    if boundary.is_empty():
        raise DensityError(f"{cell.name} has no boundary shape on {boundary_layer}/{boundary_type}")
    area = boundary.area()
    found = {}
    for name in BOUNDS:
        number = LAYERS[name][0]
        cover = db.Region()
        for index, info in zip(layout.layer_indexes(), layout.layer_infos()):
            if info.layer == number and info.datatype in COUNTED:
                cover.insert(db.Region(cell.begin_shapes_rec(index)))
        found[name] = cover.merged().area() / area
    return found


def misses(found):
    """Layers whose cover lies over their bound, with cover and bound."""
    missing = sorted(set(BOUNDS) - set(found))
    if missing:
        raise DensityError(f"no density of {', '.join(missing)}")
    return {name: (found[name], bound) for name, bound in BOUNDS.items() if found[name] > bound}
