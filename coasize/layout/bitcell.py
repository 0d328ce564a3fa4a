import math

from coasize.layout.rules import GRID, RULES

CONTACT = RULES["licon.1"]
HALF = CONTACT / 2
LI_PAD = HALF + RULES["li.5"]
POLY_PAD_NARROW = HALF + RULES["licon.8"]
POLY_PAD_WIDE = HALF + RULES["licon.8a"]
PAD_HALF = RULES["via.1a"] / 2 + RULES["via.5a"]


class LayoutError(ValueError):
    pass


def snap_up(value):
    return round(math.ceil(round(value / GRID, 6)) * GRID, 4)


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Plan:
    """Coordinates of the bitcell in um, named for its left half. The right half is its mirror in x."""

    def __init__(self, sizing):
        if sizing.pulldown_width < sizing.access_width:
            raise LayoutError(
                f"pull-down width {sizing.pulldown_width} um is under the access width "
                f"{sizing.access_width} um, and the generator draws cell ratios of 1 and more")
        self.sizing = sizing
        gate = self.gate = sizing.length
        self._place_x(gate)
        self._place_y()

    def _place_x(self, gate):
        sizing = self.sizing
        self.diff_left = RULES["difftap.3"] / 2
        self.bl_x = self.diff_left + RULES["licon.5c"] + HALF
        self.pg_left = snap_up(max(self.bl_x + HALF + RULES["licon.11"], self.diff_left + RULES["poly.7"]))
        self.pg_right = self.pg_left + gate
        self.pg_x = self.pg_left + gate / 2
        self.notch_x = self.pg_right + RULES["poly.4"]

        if sizing.pulldown_flavour != sizing.access_flavour:
            # The lvtn wraps one gate by lvtn.4b and keeps lvtn.3b from the other along the diffusion.
            gate_gap = RULES["lvtn.4b"] + RULES["lvtn.3b"]
        else:
            gate_gap = RULES["poly.4"] + RULES["poly.7"]
        gate_gap = max(gate_gap, 2 * RULES["licon.11"] + CONTACT)
        self.pd_left = snap_up(self.pg_right + gate_gap)
        self.pd_right = self.pd_left + gate
        self.pd_x = self.pd_left + gate / 2
        self.q_x = snap((self.pg_right + self.pd_left) / 2)

        # The lower cross-couple contact sits left of the PD1 gate centre, so that its li
        # clears the qb strap. Its pad keeps poly.2 from the PD0 gate, and the upper pad on
        # the PD0 gate keeps poly.2 from the PD1 gate.
        self.lower_offset = snap_up(self.q_x + 2 * HALF + RULES["li.3"] - self.pd_x)
        pitch = max(gate + 2 * RULES["licon.11"] + CONTACT,
                    self.lower_offset + POLY_PAD_NARROW + RULES["poly.2"] + gate / 2,
                    POLY_PAD_WIDE + RULES["poly.2"] + gate / 2)
        self.centre_x = snap_up(self.pd_x + pitch / 2)
        self.width = round(2 * self.centre_x, 4)
        self.pd1_x = self.width - self.pd_x
        self.lower_x = self.pd1_x - self.lower_offset

        # access gate contact
        self.pg_contact_x = snap(min(self.pg_x, self.q_x - 2 * HALF - RULES["li.3"]))
        if self.pg_contact_x + POLY_PAD_NARROW < self.pg_left + 1e-9:
            raise LayoutError("access gate contact does not reach the gate")
        if self.pg_contact_x - POLY_PAD_NARROW < RULES["poly.2"] / 2 - 1e-9:
            raise LayoutError("access gate contact too close to the cell edge")

    def _place_y(self):
        sizing = self.sizing
        self.rail_mcon_y = RULES["ct.2"] / 2 + HALF
        self.vss_rail_top = self.rail_mcon_y + HALF + RULES["m1.4"]

        # bitline pad under the wordline
        lower_rise = RULES["licon.14"] + HALF
        lowest_bitline = self.vss_rail_top + RULES["m1.2"] + PAD_HALF
        highest_rise = min(lower_rise - LI_PAD - RULES["li.3"] - HALF,
                           lower_rise - HALF - RULES["m1.4"] - RULES["m1.2"] - PAD_HALF,
                           -RULES["licon.5a"] - HALF)
        self.diff_bottom = snap_up(max(RULES["poly.8"] + RULES["poly.2"] / 2,
                                       lowest_bitline - highest_rise - sizing.pulldown_width))
        self.n_top = round(self.diff_bottom + sizing.pulldown_width, 4)
        self.pg_bottom = round(self.n_top - sizing.access_width, 4)
        self.lower_y = round(self.n_top + lower_rise, 4)

        highest = self.n_top + highest_rise
        lowest = max(self.pg_bottom + RULES["licon.5a"] + HALF, lowest_bitline)
        wanted = self.n_top - sizing.access_width / 2
        self.bl_y = snap(min(max(wanted, lowest), highest))
        if self.bl_y < lowest - 1e-9 or self.bl_y > highest + 1e-9:
            raise LayoutError("no room for the bitline contact")

        self.q_contact_y = round(self.n_top - RULES["licon.5a"] - HALF, 4)
        self.vss_contact_y = round(self.diff_bottom + RULES["licon.5a"] + HALF, 4)

        gap = max(RULES["licon.14"] + CONTACT + RULES["licon.9"], RULES["difftap.9"] + RULES["difftap.8"])
        self.p_bottom = snap_up(self.n_top + gap)
        self.p_top = round(self.p_bottom + sizing.pullup_width, 4)
        self.p_mid = snap(self.p_bottom + sizing.pullup_width / 2)
        self.upper_y = round(self.p_top + RULES["licon.9"] + HALF, 4)
        self.height = snap_up(self.upper_y + POLY_PAD_NARROW + RULES["poly.2"] / 2)

        self.vdd_rail_bottom = round(self.p_mid - HALF - RULES["m1.4"], 4)
        self.wl_bottom = round(self.lower_y - HALF - RULES["m1.4"], 4)
        self.wl_top = round(self.lower_y + HALF + RULES["m1.4"], 4)
        self.nwell_bottom = snap(min(self.p_bottom - RULES["difftap.8"], self.height - RULES["nwell.1"]))
        if self.nwell_bottom - self.n_top < RULES["difftap.9"] - 1e-9:
            raise LayoutError("n-well too close to the n-diffusion")
        self.implant_y = round(self.p_bottom - RULES["nsd.5a"], 4)

    @property
    def area(self):
        return round(self.width * self.height, 6)

    def mirror(self, x):
        return round(self.width - x, 4)


def draw_cell(painter, plan):
    width, height = plan.width, plan.height
    mirror = plan.mirror

    def both(name, x1, y1, x2, y2):
        painter.box(name, x1, y1, x2, y2)
        painter.box(name, mirror(x1), y1, mirror(x2), y2)

    # wells and implants
    painter.box("nwell", 0, plan.nwell_bottom, width, height)
    painter.box("nsdm", 0, 0, width, plan.implant_y)
    painter.box("psdm", 0, plan.implant_y, width, plan.p_top + RULES["nsd.5a"])
    _draw_lvtn(painter, plan)

    # diffusion
    both("diff", plan.diff_left, plan.pg_bottom, plan.notch_x, plan.n_top)
    painter.box("diff", plan.notch_x, plan.diff_bottom, mirror(plan.notch_x), plan.n_top)
    painter.box("diff", plan.q_x - HALF - RULES["licon.5c"], plan.p_bottom,
                mirror(plan.q_x - HALF - RULES["licon.5c"]), plan.p_top)

    # access gates and their contacts
    endcap = RULES["poly.8"]
    both("poly", plan.pg_left, plan.pg_bottom - endcap, plan.pg_right, plan.lower_y)
    both("poly", plan.pg_contact_x - POLY_PAD_NARROW, plan.lower_y - POLY_PAD_WIDE,
         plan.pg_contact_x + POLY_PAD_NARROW, plan.lower_y + POLY_PAD_WIDE)

    # inverter gates
    painter.box("poly", plan.pd_left, plan.diff_bottom - endcap, plan.pd_right, plan.upper_y)
    painter.box("poly", plan.pd_x - POLY_PAD_WIDE, plan.upper_y - POLY_PAD_NARROW,
                plan.pd_x + POLY_PAD_WIDE, plan.upper_y + POLY_PAD_NARROW)
    painter.box("poly", mirror(plan.pd_left), plan.diff_bottom - endcap, mirror(plan.pd_right), plan.p_top + endcap)
    painter.box("poly", plan.lower_x - POLY_PAD_NARROW, plan.lower_y - POLY_PAD_WIDE,
                plan.lower_x + POLY_PAD_NARROW, plan.lower_y + POLY_PAD_WIDE)

    # contacts
    for x, y in ((plan.bl_x, plan.bl_y), (plan.q_x, plan.q_contact_y), (plan.q_x, plan.p_mid),
                 (plan.pg_contact_x, plan.lower_y)):
        painter.square("licon", x, y, HALF)
        painter.square("licon", mirror(x), y, HALF)
    for x, y in ((plan.centre_x, plan.vss_contact_y), (plan.centre_x, plan.p_mid),
                 (plan.lower_x, plan.lower_y), (plan.pd_x, plan.upper_y)):
        painter.square("licon", x, y, HALF)
    painter.box("npc", 0, plan.lower_y - HALF - RULES["licon.15"], width, plan.lower_y + HALF + RULES["licon.15"])
    painter.box("npc", 0, plan.upper_y - HALF - RULES["licon.15"], width, height)

    # local interconnect
    both("li", plan.bl_x - LI_PAD, plan.bl_y - HALF, plan.bl_x + LI_PAD, plan.bl_y + HALF)
    both("li", plan.pg_contact_x - HALF, plan.lower_y - LI_PAD, plan.pg_contact_x + HALF, plan.lower_y + LI_PAD)
    painter.box("li", plan.centre_x - LI_PAD, plan.rail_mcon_y - HALF,
                plan.centre_x + LI_PAD, plan.vss_contact_y + HALF)
    painter.box("li", plan.centre_x - LI_PAD, plan.p_mid - HALF, plan.centre_x + LI_PAD, plan.p_mid + HALF)
    strap_bottom = plan.q_contact_y - LI_PAD
    painter.box("li", plan.q_x - HALF, strap_bottom, plan.q_x + HALF, plan.p_mid + HALF)
    painter.box("li", plan.q_x - LI_PAD, plan.p_mid - HALF, plan.q_x + LI_PAD, plan.p_mid + HALF)
    painter.box("li", plan.q_x - HALF, plan.lower_y - HALF, plan.lower_x + HALF, plan.lower_y + HALF)
    painter.box("li", plan.lower_x - HALF, plan.lower_y - LI_PAD, plan.lower_x + HALF, plan.lower_y + LI_PAD)
    qb_x = mirror(plan.q_x)
    painter.box("li", qb_x - HALF, strap_bottom, qb_x + HALF, plan.upper_y + HALF)
    painter.box("li", plan.pd_x - LI_PAD, plan.upper_y - HALF, qb_x + HALF, plan.upper_y + HALF)
    painter.label("li.label", "q", plan.q_x, plan.lower_y)
    painter.label("li.label", "qb", qb_x, plan.upper_y)

    # metal contacts
    for x, y in ((plan.bl_x, plan.bl_y), (plan.pg_contact_x, plan.lower_y)):
        painter.square("mcon", x, y, HALF)
        painter.square("mcon", mirror(x), y, HALF)
    painter.square("mcon", plan.centre_x, plan.rail_mcon_y, HALF)
    painter.square("mcon", plan.centre_x, plan.p_mid, HALF)

    # first metal
    painter.box("met1", 0, 0, width, plan.vss_rail_top)
    painter.box("met1", 0, plan.vdd_rail_bottom, width, height)
    painter.box("met1", 0, plan.wl_bottom, width, plan.wl_top)
    pad_x = HALF + RULES["m1.5"]
    both("met1", plan.bl_x - pad_x, plan.bl_y - PAD_HALF, plan.bl_x + pad_x, plan.bl_y + PAD_HALF)
    via = RULES["via.1a"] / 2
    painter.square("via", plan.bl_x, plan.bl_y, via)
    painter.square("via", mirror(plan.bl_x), plan.bl_y, via)

    # bitlines
    line = via + RULES["m2.4"]
    both("met2", plan.bl_x - line, 0, plan.bl_x + line, height)

    # ports
    painter.pin("met2", "BL", plan.bl_x - line, 0, plan.bl_x + line, height)
    painter.pin("met2", "BLB", mirror(plan.bl_x + line), 0, mirror(plan.bl_x - line), height)
    painter.pin("met1", "WL", 0, plan.wl_bottom, width, plan.wl_top)
    painter.pin("met1", "VSS", 0, 0, width, plan.vss_rail_top)
    painter.pin("met1", "VDD", 0, plan.vdd_rail_bottom, width, height)
    painter.pin("nwell", "VPB", 0, plan.nwell_bottom, width, height)
    painter.box("pwell.pin", 0, 0, width, plan.nwell_bottom)
    painter.label("pwell.label", "VNB", width / 2, plan.nwell_bottom / 2)
    painter.box("boundary", 0, 0, width, height)


def _draw_lvtn(painter, plan):
    sizing = plan.sizing
    top = plan.n_top + RULES["lvtn.4b"]
    if sizing.pulldown_flavour == "lvt" and sizing.access_flavour == "lvt":
        painter.box("lvtn", 0, 0, plan.width, top)
    elif sizing.access_flavour == "lvt":
        right = plan.pg_right + RULES["lvtn.4b"]
        painter.box("lvtn", 0, 0, right, top)
        painter.box("lvtn", plan.mirror(right), 0, plan.width, top)
    elif sizing.pulldown_flavour == "lvt":
        painter.box("lvtn", plan.pd_left - RULES["lvtn.4b"], 0, plan.mirror(plan.pd_left - RULES["lvtn.4b"]), top)


TAP_HALF = HALF + RULES["licon.7"]
# Rules set no height for the tap beyond its contact and the least area of psd.10b, as licon.7
# is met left and right of the contact. 0.33 um leaves 0.08 um of tap above and below it.
TAP_HEIGHT = 0.33

# straps as wide as bitlines
STRAP_LINE = (RULES["m2.2"] / 2, RULES["m2.2"] / 2 + RULES["via.1a"] + 2 * RULES["m2.4"])
# The lone strap's n-well sets the width (nwell.1).
STRAP_WIDTH = snap_up(max(2 * STRAP_LINE[1] + RULES["m2.2"], 2 * TAP_HALF + RULES["difftap.3"], RULES["nwell.1"]))


def draw_strap(painter, plan):
    width, height = STRAP_WIDTH, plan.height
    middle = width / 2
    p_tap_bottom = RULES["difftap.3"] / 2
    n_tap_bottom = height - RULES["difftap.10"] - TAP_HEIGHT

    # wells and implants
    painter.box("nwell", 0, plan.nwell_bottom, width, height)
    painter.box("psdm", 0, 0, width, p_tap_bottom + TAP_HEIGHT + RULES["nsd.5a"])
    painter.box("nsdm", 0, n_tap_bottom - RULES["nsd.5a"], width, height)

    # taps under the rails
    for bottom, mcon_y in ((p_tap_bottom, plan.rail_mcon_y), (n_tap_bottom, height - plan.rail_mcon_y)):
        contact = bottom + TAP_HEIGHT / 2
        painter.box("tap", middle - TAP_HALF, bottom, middle + TAP_HALF, bottom + TAP_HEIGHT)
        painter.square("licon", middle, contact, HALF)
        painter.square("mcon", middle, mcon_y, HALF)
        painter.box("li", middle - LI_PAD, min(contact, mcon_y) - HALF, middle + LI_PAD, max(contact, mcon_y) + HALF)

    # rails, wordline and vertical straps
    painter.box("met1", 0, 0, width, plan.vss_rail_top)
    painter.box("met1", 0, plan.vdd_rail_bottom, width, height)
    painter.box("met1", 0, plan.wl_bottom, width, plan.wl_top)
    left, right = STRAP_LINE
    painter.box("met2", left, 0, right, height)
    painter.box("met2", width - right, 0, width - left, height)
    via = RULES["via.1a"] / 2
    via_y = RULES["via.2"] / 2 + via
    painter.square("via", (left + right) / 2, via_y, via)
    painter.square("via", width - (left + right) / 2, height - via_y, via)

    # ports
    painter.pin("met1", "VSS", 0, 0, width, plan.vss_rail_top)
    painter.pin("met1", "VDD", 0, plan.vdd_rail_bottom, width, height)
    painter.pin("met1", "WL", 0, plan.wl_bottom, width, plan.wl_top)
    painter.box("boundary", 0, 0, width, height)


def diffusion(plan):
    """Source and drain areas (um2) and perimeters (um) of each device, from the drawn diffusion.

    A region shared by two devices is split between them in equal halves. The kit's FET models
    set permod = 1, so a perimeter includes the edge under each gate that borders the region, as
    Magic's extraction writes it.
    """
    sizing = plan.sizing
    bl_length = plan.pg_left - plan.diff_left
    bl_area = bl_length * sizing.access_width
    bl_perimeter = 2 * bl_length + 2 * sizing.access_width

    narrow = plan.notch_x - plan.pg_right
    wide = plan.pd_left - plan.notch_x
    q_area = narrow * sizing.access_width + wide * sizing.pulldown_width
    q_perimeter = 2 * (narrow + wide) + 2 * sizing.pulldown_width

    ground_length = plan.mirror(plan.pd_right) - plan.pd_right
    ground_area = ground_length * sizing.pulldown_width
    ground_perimeter = 2 * ground_length + 2 * sizing.pulldown_width

    pullup_length = plan.pd_left - (plan.q_x - HALF - RULES["licon.5c"])
    pullup_area = pullup_length * sizing.pullup_width
    pullup_perimeter = 2 * pullup_length + 2 * sizing.pullup_width
    supply_area = ground_length * sizing.pullup_width
    supply_perimeter = 2 * ground_length + 2 * sizing.pullup_width

    access = {"ad": bl_area, "pd": bl_perimeter, "as": q_area / 2, "ps": q_perimeter / 2}
    pulldown = {"ad": q_area / 2, "pd": q_perimeter / 2, "as": ground_area / 2, "ps": ground_perimeter / 2}
    pullup = {"ad": pullup_area, "pd": pullup_perimeter, "as": supply_area / 2, "ps": supply_perimeter / 2}
    return {"pullup": pullup, "pulldown": pulldown, "access": access}
