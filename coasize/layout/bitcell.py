import math

from coasize.layout.rules import GRID, RULES as R

CONTACT = R["licon.1"]
HALF = CONTACT / 2
LI_PAD = HALF + R["li.5"]
POLY_PAD_NARROW = HALF + R["licon.8"]
POLY_PAD_WIDE = HALF + R["licon.8a"]
PAD_HALF = R["via.1a"] / 2 + R["via.5a"]


class LayoutError(ValueError):
    pass


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 4)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Plan:
    """Coordinates of the bitcell in um. Names of the left half; the right half is its mirror in x."""

    def __init__(self, sizing):
        if sizing.pulldown_width < sizing.access_width:
            raise LayoutError(
                f"pull-down width {sizing.pulldown_width} um is under the access width "
                f"{sizing.access_width} um; the generator draws cell ratios of 1 and more")
        self.sizing = sizing
        gate = self.gate = sizing.length
        self._place_x(gate)
        self._place_y()

    def _place_x(self, gate):
        s = self.sizing
        self.diff_left = R["difftap.3"] / 2
        self.bl_x = self.diff_left + R["licon.5c"] + HALF
        self.pg_left = snap_up(max(self.bl_x + HALF + R["licon.11"], self.diff_left + R["poly.7"]))
        self.pg_right = self.pg_left + gate
        self.pg_x = self.pg_left + gate / 2
        self.notch_x = self.pg_right + R["poly.4"]

        if s.pulldown_flavour != s.access_flavour:
            # lvtn must wrap one gate and keep clear of the other along the diffusion
            gate_gap = R["lvtn.4b"] + R["lvtn.3b"]
        else:
            gate_gap = R["poly.4"] + R["poly.7"]
        gate_gap = max(gate_gap, 2 * R["licon.11"] + CONTACT)
        self.pd_left = snap_up(self.pg_right + gate_gap)
        self.pd_right = self.pd_left + gate
        self.pd_x = self.pd_left + gate / 2
        self.q_x = snap((self.pg_right + self.pd_left) / 2)

        # lower cross-couple contact: left of the PD1 gate centre, so its li clears the QB strap
        self.lower_offset = snap_up(self.q_x + 2 * HALF + R["li.3"] - self.pd_x)
        # the pad it sits on keeps poly spacing from the PD0 gate, and the upper pad on
        # the PD0 gate keeps it from the PD1 gate
        pitch = max(gate + 2 * R["licon.11"] + CONTACT,
                    self.lower_offset + POLY_PAD_NARROW + R["poly.2"] + gate / 2,
                    POLY_PAD_WIDE + R["poly.2"] + gate / 2)
        self.centre_x = snap_up(self.pd_x + pitch / 2)
        self.width = round(2 * self.centre_x, 4)
        self.pd1_x = self.width - self.pd_x
        self.lower_x = self.pd1_x - self.lower_offset

        # poly contact of the access gate, clear of the Q strap
        self.pg_contact_x = snap(min(self.pg_x, self.q_x - 2 * HALF - R["li.3"]))
        if self.pg_contact_x + POLY_PAD_NARROW < self.pg_left + 1e-9:
            raise LayoutError("access gate contact does not reach the gate")
        if self.pg_contact_x - POLY_PAD_NARROW < R["poly.2"] / 2 - 1e-9:
            raise LayoutError("access gate contact too close to the cell edge")

    def _place_y(self):
        s = self.sizing
        self.rail_mcon_y = R["ct.2"] / 2 + HALF
        self.vss_rail_top = self.rail_mcon_y + HALF + R["m1.4"]

        # the bitline pad sits between the ground rail and the wordline
        lower_rise = R["licon.14"] + HALF
        lowest_bitline = self.vss_rail_top + R["m1.2"] + PAD_HALF
        highest_rise = min(lower_rise - LI_PAD - R["li.3"] - HALF,
                           lower_rise - HALF - R["m1.4"] - R["m1.2"] - PAD_HALF,
                           -R["licon.5a"] - HALF)
        self.diff_bottom = snap_up(max(R["poly.8"] + R["poly.2"] / 2,
                                       lowest_bitline - highest_rise - s.pulldown_width))
        self.n_top = round(self.diff_bottom + s.pulldown_width, 4)
        self.pg_bottom = round(self.n_top - s.access_width, 4)
        self.lower_y = round(self.n_top + lower_rise, 4)

        highest = self.n_top + highest_rise
        lowest = max(self.pg_bottom + R["licon.5a"] + HALF, lowest_bitline)
        wanted = self.n_top - s.access_width / 2
        self.bl_y = snap(min(max(wanted, lowest), highest))
        if self.bl_y < lowest - 1e-9 or self.bl_y > highest + 1e-9:
            raise LayoutError("no room for the bitline contact")

        self.q_contact_y = round(self.n_top - R["licon.5a"] - HALF, 4)
        self.vss_contact_y = round(self.diff_bottom + R["licon.5a"] + HALF, 4)

        gap = max(R["licon.14"] + CONTACT + R["licon.9"], R["difftap.9"] + R["difftap.8"])
        self.p_bottom = snap_up(self.n_top + gap)
        self.p_top = round(self.p_bottom + s.pullup_width, 4)
        self.p_mid = snap(self.p_bottom + s.pullup_width / 2)
        self.upper_y = round(self.p_top + R["licon.9"] + HALF, 4)
        self.height = snap_up(self.upper_y + POLY_PAD_NARROW + R["poly.2"] / 2)

        self.vdd_rail_bottom = round(self.p_mid - HALF - R["m1.4"], 4)
        self.wl_bottom = round(self.lower_y - HALF - R["m1.4"], 4)
        self.wl_top = round(self.lower_y + HALF + R["m1.4"], 4)
        self.nwell_bottom = snap(min(self.p_bottom - R["difftap.8"], self.height - R["nwell.1"]))
        if self.nwell_bottom - self.n_top < R["difftap.9"] - 1e-9:
            raise LayoutError("n-well too close to the n-diffusion")
        self.implant_y = round(self.p_bottom - R["nsd.5a"], 4)

    @property
    def area(self):
        return round(self.width * self.height, 6)

    def mirror(self, x):
        return round(self.width - x, 4)


def draw_cell(painter, plan):
    p = painter
    s = plan.sizing
    w, h = plan.width, plan.height
    m = plan.mirror

    def both(name, x1, y1, x2, y2):
        p.box(name, x1, y1, x2, y2)
        p.box(name, m(x1), y1, m(x2), y2)

    # wells and implants
    p.box("nwell", 0, plan.nwell_bottom, w, h)
    p.box("nsdm", 0, 0, w, plan.implant_y)
    p.box("psdm", 0, plan.implant_y, w, plan.p_top + R["nsd.5a"])
    _draw_lvtn(p, plan)

    # diffusion
    both("diff", plan.diff_left, plan.pg_bottom, plan.notch_x, plan.n_top)
    p.box("diff", plan.notch_x, plan.diff_bottom, m(plan.notch_x), plan.n_top)
    p.box("diff", plan.q_x - HALF - R["licon.5c"], plan.p_bottom,
          m(plan.q_x - HALF - R["licon.5c"]), plan.p_top)

    # access gates and their contacts
    endcap = R["poly.8"]
    both("poly", plan.pg_left, plan.pg_bottom - endcap, plan.pg_right, plan.lower_y)
    both("poly", plan.pg_contact_x - POLY_PAD_NARROW, plan.lower_y - POLY_PAD_WIDE,
         plan.pg_contact_x + POLY_PAD_NARROW, plan.lower_y + POLY_PAD_WIDE)

    # inverter gates
    p.box("poly", plan.pd_left, plan.diff_bottom - endcap, plan.pd_right, plan.upper_y)
    p.box("poly", plan.pd_x - POLY_PAD_WIDE, plan.upper_y - POLY_PAD_NARROW,
          plan.pd_x + POLY_PAD_WIDE, plan.upper_y + POLY_PAD_NARROW)
    p.box("poly", m(plan.pd_left), plan.diff_bottom - endcap, m(plan.pd_right), plan.p_top + endcap)
    p.box("poly", plan.lower_x - POLY_PAD_NARROW, plan.lower_y - POLY_PAD_WIDE,
          plan.lower_x + POLY_PAD_NARROW, plan.lower_y + POLY_PAD_WIDE)

    # contacts
    for x, y in ((plan.bl_x, plan.bl_y), (plan.q_x, plan.q_contact_y), (plan.q_x, plan.p_mid),
                 (plan.pg_contact_x, plan.lower_y)):
        p.square("licon", x, y, HALF)
        p.square("licon", m(x), y, HALF)
    for x, y in ((plan.centre_x, plan.vss_contact_y), (plan.centre_x, plan.p_mid),
                 (plan.lower_x, plan.lower_y), (plan.pd_x, plan.upper_y)):
        p.square("licon", x, y, HALF)
    p.box("npc", 0, plan.lower_y - HALF - R["licon.15"], w, plan.lower_y + HALF + R["licon.15"])
    p.box("npc", 0, plan.upper_y - HALF - R["licon.15"], w, h)

    # local interconnect
    both("li", plan.bl_x - LI_PAD, plan.bl_y - HALF, plan.bl_x + LI_PAD, plan.bl_y + HALF)
    both("li", plan.pg_contact_x - HALF, plan.lower_y - LI_PAD, plan.pg_contact_x + HALF, plan.lower_y + LI_PAD)
    p.box("li", plan.centre_x - LI_PAD, plan.rail_mcon_y - HALF, plan.centre_x + LI_PAD, plan.vss_contact_y + HALF)
    p.box("li", plan.centre_x - LI_PAD, plan.p_mid - HALF, plan.centre_x + LI_PAD, plan.p_mid + HALF)
    strap_bottom = plan.q_contact_y - LI_PAD
    p.box("li", plan.q_x - HALF, strap_bottom, plan.q_x + HALF, plan.p_mid + HALF)
    p.box("li", plan.q_x - LI_PAD, plan.p_mid - HALF, plan.q_x + LI_PAD, plan.p_mid + HALF)
    p.box("li", plan.q_x - HALF, plan.lower_y - HALF, plan.lower_x + HALF, plan.lower_y + HALF)
    p.box("li", plan.lower_x - HALF, plan.lower_y - LI_PAD, plan.lower_x + HALF, plan.lower_y + LI_PAD)
    qb_x = m(plan.q_x)
    p.box("li", qb_x - HALF, strap_bottom, qb_x + HALF, plan.upper_y + HALF)
    p.box("li", plan.pd_x - LI_PAD, plan.upper_y - HALF, qb_x + HALF, plan.upper_y + HALF)
    p.label("li.label", "q", plan.q_x, plan.lower_y)
    p.label("li.label", "qb", qb_x, plan.upper_y)

    # metal contacts
    for x, y in ((plan.bl_x, plan.bl_y), (plan.pg_contact_x, plan.lower_y)):
        p.square("mcon", x, y, HALF)
        p.square("mcon", m(x), y, HALF)
    p.square("mcon", plan.centre_x, plan.rail_mcon_y, HALF)
    p.square("mcon", plan.centre_x, plan.p_mid, HALF)

    # first metal
    p.box("met1", 0, 0, w, plan.vss_rail_top)
    p.box("met1", 0, plan.vdd_rail_bottom, w, h)
    p.box("met1", 0, plan.wl_bottom, w, plan.wl_top)
    pad_x = HALF + R["m1.5"]
    both("met1", plan.bl_x - pad_x, plan.bl_y - PAD_HALF, plan.bl_x + pad_x, plan.bl_y + PAD_HALF)
    via = R["via.1a"] / 2
    p.square("via", plan.bl_x, plan.bl_y, via)
    p.square("via", m(plan.bl_x), plan.bl_y, via)

    # bitlines
    line = via + R["m2.4"]
    both("met2", plan.bl_x - line, 0, plan.bl_x + line, h)

    # ports
    p.pin("met2", "BL", plan.bl_x - line, 0, plan.bl_x + line, h)
    p.pin("met2", "BLB", m(plan.bl_x + line), 0, m(plan.bl_x - line), h)
    p.pin("met1", "WL", 0, plan.wl_bottom, w, plan.wl_top)
    p.pin("met1", "VSS", 0, 0, w, plan.vss_rail_top)
    p.pin("met1", "VDD", 0, plan.vdd_rail_bottom, w, h)
    p.pin("nwell", "VPB", 0, plan.nwell_bottom, w, h)
    p.box("pwell.pin", 0, 0, w, plan.nwell_bottom)
    p.label("pwell.label", "VNB", w / 2, plan.nwell_bottom / 2)
    p.box("boundary", 0, 0, w, h)


def _draw_lvtn(p, plan):
    s = plan.sizing
    top = plan.n_top + R["lvtn.4b"]
    if s.pulldown_flavour == "lvt" and s.access_flavour == "lvt":
        p.box("lvtn", 0, 0, plan.width, top)
    elif s.access_flavour == "lvt":
        right = plan.pg_right + R["lvtn.4b"]
        p.box("lvtn", 0, 0, right, top)
        p.box("lvtn", plan.mirror(right), 0, plan.width, top)
    elif s.pulldown_flavour == "lvt":
        p.box("lvtn", plan.pd_left - R["lvtn.4b"], 0, plan.mirror(plan.pd_left - R["lvtn.4b"]), top)


STRAP_WIDTH = 1.2
STRAP_LINE = (0.14, 0.4)
TAP_REACH = 0.465


def draw_strap(painter, plan):
    p = painter
    w, h = STRAP_WIDTH, plan.height
    middle = w / 2

    p.box("nwell", 0, plan.nwell_bottom, w, h)
    tap_height = TAP_REACH - R["difftap.3"] / 2
    p.box("psdm", 0, 0, w, TAP_REACH + R["nsd.5a"])
    p.box("nsdm", 0, h - R["difftap.10"] - tap_height - R["nsd.5a"], w, h)

    # taps: p-tap under the ground rail, n-tap under the supply rail
    tap_half = HALF + R["licon.7"]
    tap_height = TAP_REACH - R["difftap.3"] / 2
    n_tap_top = h - R["difftap.10"]
    for low, mcon_y in ((R["difftap.3"] / 2, plan.rail_mcon_y), (n_tap_top - tap_height, h - plan.rail_mcon_y)):
        contact = low + tap_height / 2
        p.box("tap", middle - tap_half, low, middle + tap_half, low + tap_height)
        p.square("licon", middle, contact, HALF)
        p.square("mcon", middle, mcon_y, HALF)
        p.box("li", middle - LI_PAD, min(contact, mcon_y) - HALF, middle + LI_PAD, max(contact, mcon_y) + HALF)

    # rails, wordline and vertical straps
    p.box("met1", 0, 0, w, plan.vss_rail_top)
    p.box("met1", 0, plan.vdd_rail_bottom, w, h)
    p.box("met1", 0, plan.wl_bottom, w, plan.wl_top)
    left, right = STRAP_LINE
    p.box("met2", left, 0, right, h)
    p.box("met2", w - right, 0, w - left, h)
    via = R["via.1a"] / 2
    via_y = R["via.2"] / 2 + via
    p.square("via", (left + right) / 2, via_y, via)
    p.square("via", w - (left + right) / 2, h - via_y, via)

    p.pin("met1", "VSS", 0, 0, w, plan.vss_rail_top)
    p.pin("met1", "VDD", 0, plan.vdd_rail_bottom, w, h)
    p.pin("met1", "WL", 0, plan.wl_bottom, w, plan.wl_top)
    p.box("boundary", 0, 0, w, h)


def diffusion(plan):
    """Source and drain areas (um2) and perimeters (um) of each device, from the drawn diffusion.

    A region shared by two devices is split between them in equal halves. Perimeters leave out
    the edge under the gate.
    """
    s = plan.sizing
    bl_length = plan.pg_left - plan.diff_left
    bl_area = bl_length * s.access_width
    bl_perimeter = 2 * bl_length + s.access_width

    narrow = plan.notch_x - plan.pg_right
    wide = plan.pd_left - plan.notch_x
    q_area = narrow * s.access_width + wide * s.pulldown_width
    q_perimeter = 2 * (narrow + wide) + (s.pulldown_width - s.access_width)

    ground_length = plan.mirror(plan.pd_right) - plan.pd_right
    ground_area = ground_length * s.pulldown_width
    ground_perimeter = 2 * ground_length

    p_end = plan.pd_left - (plan.q_x - HALF - R["licon.5c"])
    p_area = p_end * s.pullup_width
    p_perimeter = 2 * p_end + s.pullup_width
    supply_area = ground_length * s.pullup_width
    supply_perimeter = 2 * ground_length

    access = {"ad": bl_area, "pd": bl_perimeter, "as": q_area / 2, "ps": q_perimeter / 2}
    pulldown = {"ad": q_area / 2, "pd": q_perimeter / 2, "as": ground_area / 2, "ps": ground_perimeter / 2}
    pullup = {"ad": p_area, "pd": p_perimeter, "as": supply_area / 2, "ps": supply_perimeter / 2}
    return {"pullup": pullup, "pulldown": pulldown, "access": access}
