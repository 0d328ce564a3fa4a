from dataclasses import dataclass

from coasize.layout.bitcell import STRAP_LINE, STRAP_WIDTH, LayoutError, snap
from coasize.layout.rules import RULES

HORIZONTAL = "horizontal"
VERTICAL = "vertical"


class RouteError(LayoutError):
    pass


@dataclass(frozen=True)
class Track:
    """A straight line of metal across a cell, at low to high um from the cell's bottom or left edge."""

    name: str
    net: str
    layer: str
    direction: str
    low: float
    high: float


@dataclass(frozen=True)
class Box:
    left: float
    bottom: float
    right: float
    top: float

    def inside(self, other):
        return (other.left - 1e-9 <= self.left < self.right <= other.right + 1e-9
                and other.bottom - 1e-9 <= self.bottom < self.top <= other.top + 1e-9)

    def overlaps(self, other):
        return (self.left < other.right - 1e-9 and other.left < self.right - 1e-9
                and self.bottom < other.top - 1e-9 and other.bottom < self.top - 1e-9)


def cell_tracks(plan):
    line = RULES["via.1a"] / 2 + RULES["m2.4"]
    return [
        Track("rail_vss", "VSS", "met1", HORIZONTAL, 0.0, plan.vss_rail_top),
        Track("wordline", "WL", "met1", HORIZONTAL, plan.wl_bottom, plan.wl_top),
        Track("rail_vdd", "VDD", "met1", HORIZONTAL, plan.vdd_rail_bottom, plan.height),
        Track("bitline", "BL", "met2", VERTICAL, round(plan.bl_x - line, 4), round(plan.bl_x + line, 4)),
        Track("bitline_bar", "BLB", "met2", VERTICAL, plan.mirror(plan.bl_x + line), plan.mirror(plan.bl_x - line)),
    ]


def strap_tracks(plan):
    left, right = STRAP_LINE
    return [
        Track("rail_vss", "VSS", "met1", HORIZONTAL, 0.0, plan.vss_rail_top),
        Track("wordline", "WL", "met1", HORIZONTAL, plan.wl_bottom, plan.wl_top),
        Track("rail_vdd", "VDD", "met1", HORIZONTAL, plan.vdd_rail_bottom, plan.height),
        Track("strap_vss", "VSS", "met2", VERTICAL, left, right),
        Track("strap_vdd", "VDD", "met2", VERTICAL, round(STRAP_WIDTH - right, 4), round(STRAP_WIDTH - left, 4)),
    ]


class Router:
    """Pins and supply lines of a tile on the named tracks of its cells.

    Each track of each placed instance carries the tile net of its cell's port, and every pin,
    line and via stack claims the track it lands on for its own net.
    """

    def __init__(self, plan, places, tracks=None):
        self.plan = plan
        self.places = {place.instance: place for place in places}
        self.tracks = {"cell": cell_tracks(plan), "strap": strap_tracks(plan)} if tracks is None else tracks
        missing = sorted({place.kind for place in places} - set(self.tracks))
        if missing:
            raise RouteError(f"no tracks are given for the {' and the '.join(missing)}")
        for kind, found in self.tracks.items():
            outline = Box(0.0, 0.0, self.width(kind), plan.height)
            for index, track in enumerate(found):
                box = self.local_box(kind, track)
                if not box.inside(outline):
                    raise RouteError(f"track {track.name} of net {track.net} lies outside the {kind} "
                                     f"(at {track.low} to {track.high} um)")
                for other in found[:index]:
                    if (other.layer == track.layer and other.net != track.net
                            and box.overlaps(self.local_box(kind, other))):
                        raise RouteError(f"two nets on one track: {track.net} on track {track.name} overlaps "
                                         f"{other.net} on track {other.name} in the {kind}")
        self.claims = {}
        for place in places:
            nets = place.nets()
            for track in self.tracks[place.kind]:
                self.claim(place.instance, track, nets[track.net])
        self.tile_width = round(max(place.x + self.width(place.kind) for place in places), 4)
        self.lines = {}

    def width(self, kind):
        return self.plan.width if kind == "cell" else STRAP_WIDTH

    def local_box(self, kind, track):
        if track.direction == HORIZONTAL:
            return Box(0.0, track.low, self.width(kind), track.high)
        return Box(track.low, 0.0, track.high, self.plan.height)

    def track(self, instance, name):
        place = self.places.get(instance)
        if place is None:
            raise RouteError(f"no instance {instance} in the tile, for track {name}")
        for track in self.tracks[place.kind]:
            if track.name == name:
                return place, track
        raise RouteError(f"the {place.kind} has no track {name} (instance {instance})")

    def box(self, instance, name):
        place, track = self.track(instance, name)
        local = self.local_box(place.kind, track)
        if place.mirror:
            bottom, top = self.plan.height - local.top, self.plan.height - local.bottom
        else:
            bottom, top = local.bottom, local.top
        return Box(round(place.x + local.left, 4), round(place.y + bottom, 4),
                   round(place.x + local.right, 4), round(place.y + top, 4))

    def claim(self, instance, track, net):
        key = (instance, track.name)
        held = self.claims.setdefault(key, net)
        if held != net:
            raise RouteError(f"two nets on one track: {net} and {held} on track {track.name} of {instance}")

    def pin(self, painter, net, layer, instance, name):
        place, track = self.track(instance, name)
        if layer != track.layer:
            raise RouteError(f"pin of net {net} is on {layer}, but track {name} of {instance} is on {track.layer}")
        self.claim(instance, track, net)
        box = self.box(instance, name)
        painter.pin(layer, net, box.left, box.bottom, box.right, box.top)
        return box

    def supply_line(self, painter, boundary):
        """A met3 line over the rails where rows boundary - 1 and boundary meet, with a via stack
        down to the strap line of its net in every strap column."""
        height = self.plan.height
        y = round(boundary * height, 4)
        straps = [place for place in self.places.values() if place.kind == "strap" and place.row == boundary - 1]
        net = None
        for name in ("rail_vss", "rail_vdd"):
            if abs(self.box(straps[0].instance, name).top - y) < 1e-9:
                net = self.claims[(straps[0].instance, name)]
        if net is None:
            raise RouteError(f"no rail of row {boundary - 1} ends at the row boundary {y} um")
        half = snap(max(RULES["m3.1"], RULES["via2.1a"] + 2 * RULES["m3.4"]) / 2)
        line = Track(f"supply_{boundary}", net, "met3", HORIZONTAL, round(y - half, 4), round(y + half, 4))
        self.lines[line.name] = line
        painter.box("met3", 0.0, line.low, self.tile_width, line.high)
        for place in straps:
            found = [track for track in self.tracks["strap"]
                     if track.layer == "met2" and track.direction == VERTICAL and self.claims[(place.instance, track.name)] == net]
            if not found:
                raise RouteError(f"no strap track carries net {net} under line {line.name} at {place.instance}")
            for track in found:
                self.claim(place.instance, track, net)
                for above in straps_above(self.places.values(), place):
                    self.claim(above.instance, track, net)
                box = self.box(place.instance, track.name)
                via_stack(painter, snap((box.left + box.right) / 2), y)
        return line

    def line_pin(self, painter, net, layer, line_name, edge):
        line = self.lines.get(line_name)
        if line is None:
            raise RouteError(f"no line {line_name} in the tile, for net {net}")
        if layer != line.layer:
            raise RouteError(f"pin of net {net} is on {layer}, but line {line_name} is on {line.layer}")
        if net != line.net:
            raise RouteError(f"two nets on one track: {net} and {line.net} on line {line_name}")
        left = 0.0 if edge == "left" else round(self.tile_width - STRAP_WIDTH, 4)
        painter.pin(layer, net, left, line.low, round(left + STRAP_WIDTH, 4), line.high)


def straps_above(places, place):
    return [other for other in places
            if other.kind == "strap" and other.column == place.column and other.row == place.row + 1]


def via_stack(painter, x, y):
    """Via from met2 to met3 at (x, y), with the met2 pad across its line and the met3 pad."""
    half = RULES["via2.1a"] / 2
    painter.square("via2", x, y, half)
    across, along = half + RULES["via2.4"], half + RULES["via2.5"]
    painter.box("met2", x - across, y - along, x + across, y + along)
    painter.square("met3", x, y, half + RULES["m3.4"])


def route(painter, plan, places):
    """Supply lines, via stacks and edge pins of a tile, on the tracks of its cells."""
    router = Router(plan, places)
    rows = max(place.row for place in places) + 1
    by_row = {}
    for place in places:
        by_row.setdefault(place.row, []).append(place)
    for found in by_row.values():
        found.sort(key=lambda place: place.x)

    lines = [router.supply_line(painter, boundary) for boundary in range(1, rows)]

    for row, found in sorted(by_row.items()):
        for place in (found[0], found[-1]):
            router.pin(painter, f"WL{row}", "met1", place.instance, "wordline")
    for place in by_row[0] + by_row[rows - 1]:
        if place.kind == "cell":
            router.pin(painter, f"BL{place.column}", "met2", place.instance, "bitline")
            router.pin(painter, f"BLB{place.column}", "met2", place.instance, "bitline_bar")
        else:
            router.pin(painter, "VSS", "met2", place.instance, "strap_vss")
            router.pin(painter, "VDD", "met2", place.instance, "strap_vdd")
    for line in lines:
        for edge in ("left", "right"):
            router.line_pin(painter, line.net, "met3", line.name, edge)
    return router
