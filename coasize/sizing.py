import math
from dataclasses import dataclass

from coasize import kit


class SizingError(ValueError):
    pass


WIDTH_KEYS = ("pullup_width", "access_width", "pulldown_width")
FLAVOUR_KEYS = ("pulldown_flavour", "access_flavour")
TOP_KEYS = ("name", "kit", "sizing")


@dataclass(frozen=True)
class Sizing:
    name: str
    pullup_width: float
    access_width: float
    pulldown_width: float
    length: float = 0.15
    pulldown_flavour: str = "svt"
    access_flavour: str = "svt"

    @property
    def pullup_ratio(self):
        return self.pullup_width / self.access_width

    @property
    def cell_ratio(self):
        return self.pulldown_width / self.access_width

    def model(self, role):
        flavour = {"pullup": "svt", "pulldown": self.pulldown_flavour, "access": self.access_flavour}[role]
        return kit.MODELS[(role, flavour)]

    def width(self, role):
        return {"pullup": self.pullup_width, "pulldown": self.pulldown_width, "access": self.access_width}[role]


def check(sizing):
    for key in WIDTH_KEYS + ("length",):
        value = getattr(sizing, key)
        if not kit.on_grid(value):
            raise SizingError(f"{key} = {value} um is off the {kit.GRID_UM} um grid")
    for key in WIDTH_KEYS:
        value = getattr(sizing, key)
        if value < kit.MIN_WIDTH_UM - 1e-9:
            raise SizingError(f"{key} = {value} um is under the kit's least width of {kit.MIN_WIDTH_UM} um")
    if sizing.length < kit.MIN_LENGTH_UM - 1e-9:
        raise SizingError(f"length = {sizing.length} um is under the kit's least length of {kit.MIN_LENGTH_UM} um")
    for key in FLAVOUR_KEYS:
        value = getattr(sizing, key)
        if value not in ("svt", "lvt"):
            raise SizingError(f"{key} = {value!r} is not svt or lvt")
    return sizing


def from_dict(data, source="sizing"):
    if not isinstance(data, dict):
        raise SizingError(f"{source}: not a table")
    for key, value in data.items():
        if key not in TOP_KEYS:
            where = f"table [{key}]" if isinstance(value, dict) else f"key '{key}' at the top level"
            raise SizingError(f"{source}: unknown {where}, where only name, kit and the table [sizing] may stand")
    name = data.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise SizingError(f"{source}: key 'name' is missing or not a plain name")
    kit_name = data.get("kit")
    if kit_name != kit.KIT:
        raise SizingError(f"{source}: key 'kit' is {kit_name!r}, and coasize knows only {kit.KIT!r}")
    table = data.get("sizing")
    if not isinstance(table, dict):
        raise SizingError(f"{source}: table [sizing] is missing")
    known = set(WIDTH_KEYS) | set(FLAVOUR_KEYS) | {"length"}
    for key in table:
        if key not in known:
            raise SizingError(f"{source}: unknown key '{key}' in [sizing]")
    values = {}
    for key in WIDTH_KEYS + ("length",):
        if key not in table:
            if key == "length":
                continue
            raise SizingError(f"{source}: key '{key}' is missing from [sizing]")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{source}: key '{key}' is not a number: {value!r}")
        values[key] = float(value)
    for key in FLAVOUR_KEYS:
        if key in table:
            values[key] = table[key]
    return check(Sizing(name=name, **values))


def load(path):
    data = kit.read_toml(path, SizingError, "sizing")
    return from_dict(data, source=str(path))
