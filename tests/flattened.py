import klayout.db as db

from coasize.layout.rules import LAYERS


def flat(layout, cell, name):
    """Merged shapes of a layer through the whole hierarchy under cell."""
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def flat_labels(layout, cell, name):
    """(text, point) of every label of a metal through the whole hierarchy under cell."""
    found = []
    shapes = cell.begin_shapes_rec(layout.layer(*LAYERS[f"{name}.label"]))
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text.transformed(shapes.trans())
            found.append((text.string, db.Point(text.x, text.y)))
        shapes.next()
    return found
