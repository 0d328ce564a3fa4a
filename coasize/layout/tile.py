import math
from dataclasses import dataclass

from coasize.layout.bitcell import STRAP_WIDTH, LayoutError
from coasize.layout.rules import RULES

CELL_PORT_NETS = {"VDD": "VDD", "VSS": "VSS", "VPB": "VDD", "VNB": "VSS"}


@dataclass(frozen=True)
class Place:
    """One instance of the tile: a bitcell at its bit column, or a strap at its strap column."""

    instance: str
    kind: str
    row: int
    column: int
    mirror: bool
    x: float
    y: float

    def nets(self):
        """Tile net of each port of the instance's cell."""
        if self.kind == "strap":
            return {"WL": f"WL{self.row}", "VDD": "VDD", "VSS": "VSS"}
        return {"BL": f"BL{self.column}", "BLB": f"BLB{self.column}", "WL": f"WL{self.row}", **CELL_PORT_NETS}


def tile_name(design, rows, columns):
    return f"{design}_tile{rows}x{columns}"


def ports(rows, columns):
    return ([f"WL{row}" for row in range(rows)] + [f"BL{column}" for column in range(columns)]
            + [f"BLB{column}" for column in range(columns)] + ["VDD", "VSS"])


def most_columns(plan):
    """Most bit columns between two strap columns that keep every diffusion within reach of a tap.

    Magic's full rules grow each tap contact by 15 um less half the contact, kept inside its well
    (LU.2, LU.3). The farthest diffusion lies half-way between two tap contacts.
    """
    reach = min(RULES["lu.2"], RULES["lu.3"])
    most = math.floor((2 * reach - STRAP_WIDTH) / plan.width)
    if (STRAP_WIDTH + most * plan.width) / 2 >= reach - 1e-9:
        most -= 1
    if most < 1:
        raise LayoutError(f"a bitcell {plan.width} um wide does not fit between two strap columns within "
                          f"{reach} um of their taps")
    return most


def segments(plan, columns):
    """Bit columns between successive strap columns, as even as the count allows."""
    if columns < 1:
        raise LayoutError(f"a tile needs at least one column, not {columns}")
    count = math.ceil(columns / most_columns(plan))
    base, extra = divmod(columns, count)
    return [base + 1 if index < extra else base for index in range(count)]


def placement(plan, rows, columns):
    """The tile's instances, row by row from the bottom, left to right.

    Odd rows are mirrored in y, so rows 0 and 1 share an n-well and rows 1 and 2 a p-well.
    """
    if rows < 1:
        raise LayoutError(f"a tile needs at least one row, not {rows}")
    slots = []
    for index, count in enumerate(segments(plan, columns)):
        slots.append(("strap", index))
        first = sum(kind == "cell" for kind, _ in slots)
        slots.extend(("cell", first + column) for column in range(count))
    slots.append(("strap", len(slots) - columns))

    places = []
    for row in range(rows):
        x = 0.0
        for kind, column in slots:
            name = f"Xbit_{row}_{column}" if kind == "cell" else f"strap_{row}_{column}"
            places.append(Place(name, kind, row, column, row % 2 == 1, round(x, 4), round(row * plan.height, 4)))
            x += plan.width if kind == "cell" else STRAP_WIDTH
    return places


def size(plan, places):
    width = max(place.x + (plan.width if place.kind == "cell" else STRAP_WIDTH) for place in places)
    height = max(place.y for place in places) + plan.height
    return round(width, 4), round(height, 4)
