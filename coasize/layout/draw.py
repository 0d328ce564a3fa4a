import klayout.db as db

from coasize.layout.rules import LAYERS

DBU = 0.001


def to_dbu(value):
    return int(round(value / DBU))


class Painter:
    """Draws boxes and labels into one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._indices = {}

    def index(self, name):
        if name not in self._indices:
            layer, datatype = LAYERS[name]
            self._indices[name] = self.layout.layer(layer, datatype)
        return self._indices[name]

    def box(self, name, x1, y1, x2, y2):
        left, right = sorted((to_dbu(x1), to_dbu(x2)))
        bottom, top = sorted((to_dbu(y1), to_dbu(y2)))
        if left == right or bottom == top:
            raise ValueError(f"empty box on {name} at ({x1}, {y1}, {x2}, {y2})")
        shape = db.Box(left, bottom, right, top)
        self.cell.shapes(self.index(name)).insert(shape)
        return shape

    def square(self, name, x, y, half):
        return self.box(name, x - half, y - half, x + half, y + half)

    def label(self, name, text, x, y):
        self.cell.shapes(self.index(name)).insert(db.Text(text, db.Trans(to_dbu(x), to_dbu(y))))

    def pin(self, layer, text, x1, y1, x2, y2):
        """Pin shape and label on a metal or well layer, the label at the shape's centre."""
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        self.label(f"{layer}.label", text, (x1 + x2) / 2, (y1 + y2) / 2)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def merged(cell, layout, name):
    layer, datatype = LAYERS[name]
    return db.Region(cell.begin_shapes_rec(layout.layer(layer, datatype))).merged()
