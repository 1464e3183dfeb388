#!/usr/bin/env python3
# ==========================================================================
# layout_bias.py    Bias generator layout
# ==========================================================================
"""Usage: $PYTHON_EXE scripts/layout_bias.py

Writes build/gds/bias.gds and the picture doc/layout_bias.png from it.
"""

import os

from layout_ihp import METALS, ROOT, VIA, VIAS, Drawing

# --------------------------------------------------------------------------
# Devices of spice/bias.sp
# --------------------------------------------------------------------------
# (kind, w, l, drain, gate, source)
DEVICES = {
    "XMB1":   ("n", 0.3,  0.13, "enb",   "en",    "vss"),
    "XMB2":   ("p", 0.6,  0.13, "enb",   "en",    "vdda"),
    "XMB3":   ("n", 0.3,  0.13, "ena",   "enb",   "vss"),
    "XMB4":   ("p", 0.6,  0.13, "ena",   "enb",   "vdda"),
    "XMN1":   ("n", 1.0,  2.0,  "ncore", "ncore", "vss"),
    "XMN2_1": ("n", 1.0,  2.0,  "pdrn",  "ncore", "rsrc"),
    "XMN2_2": ("n", 1.0,  2.0,  "pdrn",  "ncore", "rsrc"),
    "XMN2_3": ("n", 1.0,  2.0,  "pdrn",  "ncore", "rsrc"),
    "XMN2_4": ("n", 1.0,  2.0,  "pdrn",  "ncore", "rsrc"),
    "XMN3":   ("n", 0.5,  0.13, "pgate", "ena",   "pdrn"),
    "XMR":    ("n", 1.0,  2.0,  "shift", "shift", "ncore"),
    "XMP1":   ("p", 1.0,  4.0,  "shift", "pgate", "vdda"),
    "XMP2":   ("p", 1.0,  4.0,  "pgate", "pgate", "vdda"),
    "XMC":    ("p", 1.0,  0.13, "fdrn",  "enb",   "vdda"),
    "XMH_1":  ("n", 1.0,  2.0,  "fdrn",  "shift", "nbias"),
    "XMH_2":  ("n", 1.0,  2.0,  "fdrn",  "shift", "nbias"),
    "XMN4":   ("n", 2.0,  2.0,  "nbias", "nbias", "vss"),
    "XMS1":   ("n", 0.3,  1.0,  "pgate", "kick",  "ksrc"),
    "XMS6":   ("n", 0.3,  0.13, "ksrc",  "ena",   "ncore"),
    "XMS2":   ("n", 1.0,  0.5,  "kick",  "ncore", "ksnk"),
    "XMS7":   ("n", 1.0,  0.13, "ksnk",  "ena",   "vss"),
    "XMS3":   ("p", 0.15, 15.0, "kick",  "ncore", "vdda"),
    "XMD1":   ("n", 0.5,  0.13, "nbias", "enb",   "vss"),
    "XMD3":   ("n", 0.5,  0.13, "ncore", "enb",   "vss"),
    "XMD4":   ("n", 0.5,  0.13, "shift", "enb",   "vss"),
    "XMD2":   ("p", 0.5,  0.13, "pgate", "ena",   "vdda"),
}
DUMMY_N = ("n", 1.0, 2.0, "vss", "vss", "vss")
DUMMY_P = ("p", 1.0, 4.0, "vdda", "vdda", "vdda")

# kit rppd, as XR1 in the netlist
RES_W, RES_L, RES_BENDS, RES_SPACE = 0.5, 11.05, 31, 0.18

# --------------------------------------------------------------------------
# Rules and pitches
# --------------------------------------------------------------------------
STRIP   = 0.16            # source and drain Metal1 of the kit's PCells
PAD     = 0.26            # Metal1 around a gate contact
WIRE    = 0.29            # Metal2 to Metal4 wires, as wide as a via landing
UNIT    = 2.98            # pitch of the 2u-long core units
SHARED  = 0.30            # overlap of two devices that share a source or drain
REACH   = 0.15            # half width of a gate head

# via landings, width and height
SQUARE  = (0.29, 0.29)
TALL    = (0.29, 0.50)    # a lone landing needs 0.144 um2 on Metal2 and up
WIDE    = (0.50, 0.29)
GATE    = (0.32, 0.29)    # and 0.09 um2 on Metal1
STUB    = (0.29, 0.32)


class Device:
    """Placed MOS: strip x of each terminal, active extent and gate contact."""

    def __init__(self, pins, low, high, left, right, gate):
        self.pins, self.low, self.high, self.left, self.right, self.gate = pins, low, high, left, right, gate

    def __getitem__(self, terminal):
        return self.pins[terminal]


class Bias(Drawing):
    def __init__(self):
        super().__init__("bias")

    # ---- one MOS with its gate head above ("up") or below ("down") -------
    def mos(self, name, x, y, flip=False, head="up", at=None, gate_x=None, reach=REACH, contact=True,
            diode=False):
        """Kit PCell with its source strip on the left, or on the right if
        flipped. at and gate_x move the gate contact."""
        kind, w, l, drain, gate_net, source = DEVICES.get(name, name)
        variant, trans = self.pcell("nmos" if kind == "n" else "pmos",
                                    {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}, x, y)
        active = self.shapes_of(variant, trans, "Activ")
        poly = self.shapes_of(variant, trans, "GatPoly")[0]
        strips = sorted(box for box in self.shapes_of(variant, trans, "Metal1") if box[3] - box[1] > 0.2)
        low, high = min(box[1] for box in active), max(box[3] for box in active)
        left, right = [(box[0] + box[2]) / 2 for box in strips]
        pins = {"s": right, "d": left} if flip else {"s": left, "d": right}

        # poly head, from the gate's end cap to the contact
        middle = (poly[0] + poly[2]) / 2
        edge, sign = (high, 1) if head == "up" else (low, -1)
        contact_y = edge + sign * 0.31 if at is None else at
        contact_x = middle if gate_x is None else gate_x
        if poly[0] <= contact_x - 0.15 and contact_x + 0.15 <= poly[2]:
            reach, middle = 0.15, contact_x
        self.box("GatPoly", min(middle - reach, contact_x - 0.15), edge + sign * 0.10,
                 max(middle + reach, contact_x + 0.15), contact_y + sign * 0.15)
        if contact:
            self.square("Cont", contact_x, contact_y, 0.16)
            self.square("Metal1", contact_x, contact_y, PAD)

        # diode, drain strip to the gate contact
        if diode:
            strip = pins["d"]
            self.link(strip, edge, contact_y)
            self.box("Metal1", min(strip, contact_x) - PAD / 2, contact_y - PAD / 2,
                     max(strip, contact_x) + PAD / 2, contact_y + PAD / 2)
        return Device(pins, low, high, min(box[0] for box in active), max(box[2] for box in active),
                      (contact_x, contact_y))

    # ---- Metal1 ------------------------------------------------------------
    def link(self, x, y1, y2):
        """Strip-wide Metal1 from y1 to y2."""
        self.box("Metal1", x - STRIP / 2, y1, x + STRIP / 2, y2)

    def jumper(self, x1, x2, y):
        """Strip-high Metal1 from strip x1 to strip x2, bottom edge at y."""
        self.box("Metal1", min(x1, x2) - STRIP / 2, y, max(x1, x2) + STRIP / 2, y + STRIP)

    # ---- vias and upper metal ----------------------------------------------
    def via(self, x, y, lower, upper, low=SQUARE, lone=TALL, high=SQUARE):
        """Vias from Metal<lower> up to Metal<upper>. A level between the two
        carries nothing but its landing, so it gets the larger one, or one
        of a list of them from the lowest level up."""
        between = list(lone) if isinstance(lone[0], tuple) else [lone] * (upper - lower)
        for level in range(lower, upper + 1):
            size = low if level == lower else high if level == upper else between[level - lower - 1]
            self.box(METALS[level - 1], x - size[0] / 2, y - size[1] / 2, x + size[0] / 2, y + size[1] / 2)
            if level < upper:
                self.square(VIAS[level - 1], x, y, VIA)

    def route(self, layer, *points):
        self.wire(layer, list(points), WIRE)

    # ---- tap strips ----------------------------------------------------------
    def rail(self, kind, x1, x2, y):
        """Tap strip; returns the bottom and top of its Metal1."""
        if kind == "p":
            self.pcell("ptap1", {"w": f"{x2 - x1:g}u", "l": "0.6u"}, x1, y)
            bottom, top = y + 0.1, y + 0.5
        else:
            self.pcell("ntap1", {"w": f"{x2 - x1:g}u", "l": "1u"}, x1, y)
            bottom, top = y + 0.03, y + 0.97
        self.box("Metal1", x1, bottom, x2, top)
        return bottom, top


def column(position):
    return 0.51 + position * UNIT


def beside(first):
    """x of a device that shares the right-hand diffusion of first."""
    return first.right - SHARED


# --------------------------------------------------------------------------
# Floor plan, bottom up
# --------------------------------------------------------------------------
def draw():
    cell = Bias()

    # poly resistor, turned so that both heads face the tap above it
    width = (RES_BENDS + 1) * RES_W + RES_BENDS * RES_SPACE
    variant, trans = cell.pcell("rppd", {"w": f"{RES_W:g}u", "l": f"{RES_L:g}u", "b": str(RES_BENDS),
                                         "ps": f"{RES_SPACE:g}u"}, width, 0.0, rotation=180)
    ground, source = sorted(cell.shapes_of(variant, trans, "Metal1"))

    # active bottoms, gate contacts below row C and the Metal2 levels
    tap_n, row_a, row_b, row_p, tap_p, row_s = 0.99, 2.12, 5.50, 7.32, 8.93, 10.26
    top_c, gate_c = 4.96, 3.63
    rsrc_y, pdrn_y = row_a + 0.25, row_a + 0.75
    nbias_y, fdrn_y = row_b + 0.75, row_b + 1.35

    vss = cell.rail("p", 0.0, width, tap_n)
    vdda = cell.rail("n", 0.24, width - 0.24, tap_p)
    cell.box("Metal1", ground[0], ground[1], ground[2], vss[1])

    # ---- row A: XMN2 units about XMN1, dummies at the ends, gates below ----
    a = {}
    for position, name, flip in ((0, DUMMY_N, False), (1, "XMN2_1", False), (2, "XMN2_2", False),
                                 (3, "XMN1", True), (4, "XMN2_3", True), (5, "XMN2_4", True),
                                 (6, DUMMY_N, False)):
        outer = name in ("XMN1", DUMMY_N)
        a[position] = cell.mos(name, column(position), row_a, flip=flip, head="down", contact=outer, diode=outer,
                               gate_x=column(position) + (0.65 if name == "XMN1" else 1.34))
    cell.box("GatPoly", column(1) + 0.34, row_a - 0.46, column(5) + 2.34, row_a - 0.10)
    for dummy in (a[0], a[6]):
        cell.link(dummy["s"], vss[1], row_a)
        cell.link(dummy["d"], vss[1], row_a)
        cell.box("Metal1", dummy.gate[0] - PAD / 2, vss[1], dummy.gate[0] + PAD / 2, dummy.gate[1])
    cell.link(a[3]["s"], vss[1], row_a)

    # rsrc and pdrn tracks over the row, rsrc down to the resistor head
    for position in (1, 2, 4, 5):
        cell.via(a[position]["s"], rsrc_y, 1, 2)
        cell.via(a[position]["d"], pdrn_y, 1, 2)
    head = ((source[0] + source[2]) / 2, (source[1] + source[3]) / 2)
    cell.via(*head, 1, 2)
    cell.route("Metal2", (a[1]["s"], rsrc_y), (head[0], rsrc_y), head)
    cell.route("Metal2", (a[1]["d"], pdrn_y), (a[5]["d"], pdrn_y))

    # ---- row C: enable buffer, start-up and clamps, gates below -----------
    # Heads of the short devices reach down to one contact line. Where a
    # strip goes on up or down, its gate contact is moved aside.
    c = {}
    c["XMB3"] = cell.mos("XMB3", 0.60, top_c - 0.3, flip=True, head="down", at=gate_c, gate_x=0.705)
    c["XMB1"] = cell.mos("XMB1", beside(c["XMB3"]), top_c - 0.3, head="down", at=top_c - 0.65, gate_x=1.815)
    c["XMN3"] = cell.mos("XMN3", 5.87, top_c - 0.5, head="down", at=gate_c, gate_x=6.575)
    c["XMS1"] = cell.mos("XMS1", 6.98, top_c - 0.3, flip=True, head="down", reach=0.5)
    c["XMS6"] = cell.mos("XMS6", beside(c["XMS1"]), top_c - 0.3, flip=True, head="down", at=gate_c)
    c["XMS2"] = cell.mos("XMS2", 9.90, top_c - 1.0, flip=True, head="down", at=gate_c)
    c["XMS7"] = cell.mos("XMS7", beside(c["XMS2"]), top_c - 1.0, flip=True, head="down", at=gate_c)
    c["XMD4"] = cell.mos("XMD4", 11.83, top_c - 0.5, flip=True, head="down", at=gate_c, gate_x=12.49)
    c["XMD3"] = cell.mos("XMD3", beside(c["XMD4"]), top_c - 0.5, head="down", at=gate_c, gate_x=12.49,
                         contact=False)
    c["XMD1"] = cell.mos("XMD1", 14.81, top_c - 0.5, flip=True, head="down", at=gate_c)
    c["XMN4"] = cell.mos("XMN4", column(6), 3.66, diode=True)
    cell.box("Metal1", c["XMN4"]["d"] - 0.145, c["XMN4"].high, c["XMN4"]["d"] + 0.145, row_b + 0.895)
    ncore_x, pgate_x = a[3]["d"], c["XMS1"]["d"]

    # pgate and ncore joined along the top of the row, ksrc long enough
    cell.jumper(c["XMN3"]["d"], pgate_x, top_c - STRIP)
    cell.jumper(c["XMS6"]["s"], ncore_x, top_c - STRIP)
    cell.link(c["XMS1"]["s"], top_c - 0.90, top_c)

    # pdrn up from row A, ncore from XMN1 up to XMR and across to XMS2
    cell.link(a[1]["d"], a[1].high, c["XMN3"].low)
    cell.link(ncore_x, a[3].high, row_b)
    cell.box("Metal1", ncore_x - STRIP / 2, gate_c - PAD / 2, c["XMS2"].gate[0] + PAD / 2, gate_c + PAD / 2)

    # XMN4 source onto the dummy below it
    cell.link(c["XMN4"]["s"], a[6].high, c["XMN4"].low)

    # ---- row B: XMH units about XMR on one gate bar, dummies at the ends ---
    b = {}
    for position, name, flip in ((1, DUMMY_N, False), (2, "XMH_1", False), (3, "XMR", False),
                                 (4, "XMH_2", True), (5, DUMMY_N, False)):
        outer = name in ("XMR", DUMMY_N)
        b[position] = cell.mos(name, column(position), row_b, flip=flip, contact=outer, diode=outer,
                               gate_x=column(position) + (2.03 if name == "XMR" else 1.34))
    cell.box("GatPoly", column(2) + 0.34, row_b + 1.10, column(4) + 2.34, row_b + 1.46)
    for dummy in (b[1], b[5]):
        cell.link(dummy["s"], dummy.high, dummy.gate[1])
        cell.box("Metal1", dummy["s"] - STRIP / 2, dummy.gate[1] - PAD / 2, dummy.gate[0], dummy.gate[1] + PAD / 2)

    # clamps up into the row, XMD1 on nbias and XMD4 on shift
    cell.link(c["XMD1"]["d"], top_c, row_b)
    cell.link(c["XMD4"]["d"], top_c, row_b)

    # nbias track over the row, fdrn over its gate bar
    for strip in (b[2]["s"], b[4]["s"], c["XMN4"]["d"]):
        cell.via(strip, nbias_y, 1, 2)
    cell.route("Metal2", (b[2]["s"], nbias_y), (c["XMN4"]["d"], nbias_y))
    for strip in (b[2]["d"], b[4]["d"]):
        cell.link(strip, row_b + 1.0, fdrn_y)
        cell.via(strip, fdrn_y, 1, 4, lone=(WIDE, TALL))

    # ---- PMOS mirror with dummies sharing its sources, gates above --------
    p = {}
    p["XMP1"] = cell.mos("XMP1", b[3]["d"] - 4.83, row_p, contact=False)
    p[0] = cell.mos(DUMMY_P, 2 * p["XMP1"].left - p["XMP1"].right + SHARED, row_p)
    p["XMP2"] = cell.mos("XMP2", p["XMP1"].right + SHARED, row_p, flip=True, diode=True,
                         gate_x=p["XMP1"].right + SHARED + 0.65)
    p[3] = cell.mos(DUMMY_P, beside(p["XMP2"]), row_p)
    bar_p = row_p + 1.10
    pgate_bar = p["XMP1"].left + 0.85
    cell.box("GatPoly", p["XMP1"].left + 0.34, bar_p, p["XMP2"].right - 0.34, bar_p + 0.36)
    cell.square("Cont", pgate_bar, bar_p + 0.21, 0.16)
    for strip in (p[0]["s"], p["XMP1"]["s"], p["XMP2"]["s"], p[3]["d"]):
        cell.link(strip, row_p + 1.0, vdda[0])
    for dummy in (p[0], p[3]):
        cell.box("Metal1", dummy.gate[0] - PAD / 2, dummy.gate[1], dummy.gate[0] + PAD / 2, vdda[0])

    # shift from XMR up to XMP1, stepping left along the diode wire of XMR
    cell.link(p["XMP1"]["d"], b[3].gate[1], row_p)
    cell.box("Metal1", p["XMP1"]["d"] - STRIP / 2, b[3].gate[1] - PAD / 2, b[3]["d"], b[3].gate[1] + PAD / 2)

    # ---- PMOS row: enable buffer, XMC, XMD2 and the starved XMS3 ----------
    s = {}
    s["XMB4"] = cell.mos("XMB4", 0.60, row_s, flip=True)
    s["XMB2"] = cell.mos("XMB2", beside(s["XMB4"]), row_s, at=row_s + 0.93, gate_x=2.35)
    s["XMC"] = cell.mos("XMC", 2.90, row_s, at=row_s + 1.33, gate_x=3.005)
    s["XMD2"] = cell.mos("XMD2", 4.00, row_s, at=row_s + 0.83)
    s["XMS3"] = cell.mos("XMS3", 5.40, row_s, gate_x=ncore_x)
    for device in (s["XMB4"], s["XMC"], s["XMD2"], s["XMS3"]):
        cell.link(device["s"], vdda[1], row_s + 0.1)
    cell.box("pSD", s["XMB4"].left - 0.18, row_s - 0.3, s["XMS3"].right + 0.18, s["XMC"].high + 0.3)
    cell.box("NWell", 0.0, row_p - 0.31, width, s["XMC"].high + 0.31)

    # enb from XMB2 to the gate of XMB4
    cell.link(s["XMB2"]["d"], s["XMB2"].high, s["XMB4"].gate[1])
    cell.box("Metal1", s["XMB4"].gate[0] - PAD / 2, s["XMB4"].gate[1] - PAD / 2, s["XMB2"]["d"] + STRIP / 2,
             s["XMB4"].gate[1] + PAD / 2)

    # ---- vss spine on the left, row C sources and the row B dummies -------
    spine, under = 0.25, 4.10
    cell.link(spine, vss[1], row_b - 0.18)
    cell.jumper(spine, b[1]["s"], row_b - 0.34)
    cell.link(b[1]["s"], row_b - 0.34, row_b)
    cell.jumper(spine, c["XMB3"]["s"], under)
    cell.link(c["XMB3"]["s"], under, c["XMB3"].low)
    cell.jumper(c["XMS7"]["s"], c["XMD1"]["s"], under)
    for device in (c["XMD4"], c["XMD1"]):
        cell.link(device["s"], under, device.low)
    cell.link(a[3]["s"], a[3].high, under)
    cell.box("Metal1", b[5]["d"] - STRIP / 2, row_b, c["XMN4"]["s"] + STRIP / 2, row_b + STRIP)

    # ---- enable lines ------------------------------------------------------
    # Metal3 risers from row C to the PMOS row, Metal4 along both rows and
    # Metal2 along the gate contacts of row C
    ena_x, enb_x, en_x = c["XMB3"]["d"], c["XMB1"]["d"], s["XMB2"].gate[0]
    ena_low = top_c - 0.15
    enb_high, ena_high = s["XMB2"].low + 0.30, s["XMD2"].gate[1]

    # en, gate of XMB1 to gate of XMB2
    cell.box("Metal1", c["XMB1"].gate[0] - PAD / 2, c["XMB1"].gate[1] - PAD / 2, en_x, c["XMB1"].gate[1] + PAD / 2)
    cell.via(en_x, c["XMB1"].gate[1], 1, 3)
    cell.via(en_x, s["XMB2"].gate[1], 1, 3, low=GATE)
    cell.route("Metal3", (en_x, c["XMB1"].gate[1]), (en_x, s["XMB2"].gate[1]))

    # enb, drains of XMB1 and XMB2 and every clamp gate
    cell.via(c["XMB3"].gate[0], gate_c, 1, 2, low=GATE)
    cell.route("Metal2", (c["XMB3"].gate[0], gate_c), (enb_x, gate_c))
    cell.via(enb_x, gate_c, 2, 4)
    cell.via(enb_x, ena_low, 1, 3, low=STUB)
    cell.via(enb_x, enb_high, 1, 4, low=STUB)
    cell.route("Metal3", (enb_x, gate_c), (enb_x, enb_high))
    for device in (c["XMD4"], c["XMD1"]):
        cell.via(device.gate[0], gate_c, 1, 2, low=GATE)
    cell.route("Metal2", (c["XMD4"].gate[0], gate_c), (c["XMD1"].gate[0], gate_c))
    cell.via(c["XMD4"].gate[0], gate_c, 2, 4)
    cell.route("Metal4", (enb_x, gate_c), (c["XMD4"].gate[0], gate_c))
    cell.via(s["XMC"].gate[0], s["XMC"].gate[1], 1, 3, low=GATE, lone=WIDE)
    cell.via(s["XMC"].gate[0], enb_high, 3, 4)
    cell.route("Metal3", (s["XMC"].gate[0], enb_high), s["XMC"].gate)
    cell.route("Metal4", (enb_x, enb_high), (s["XMC"].gate[0], enb_high))

    # ena, drains of XMB3 and XMB4 and the start-up gates
    cell.via(ena_x, ena_low, 1, 4, low=STUB)
    cell.via(ena_x, enb_high, 1, 3, low=STUB)
    cell.via(ena_x, ena_high, 3, 4)
    cell.route("Metal3", (ena_x, ena_low), (ena_x, ena_high))
    for device in (c["XMN3"], c["XMS6"], c["XMS7"]):
        cell.via(device.gate[0], gate_c, 1, 2, low=GATE)
    cell.route("Metal2", (c["XMN3"].gate[0], gate_c), (c["XMS7"].gate[0], gate_c))
    cell.via(c["XMN3"].gate[0], gate_c, 2, 3)
    cell.via(c["XMN3"].gate[0], ena_low, 3, 4)
    cell.route("Metal3", (c["XMN3"].gate[0], gate_c), (c["XMN3"].gate[0], ena_low))
    cell.route("Metal4", (ena_x, ena_low), (c["XMN3"].gate[0], ena_low))
    cell.via(s["XMD2"].gate[0], ena_high, 1, 4, low=GATE, lone=WIDE)
    cell.route("Metal4", (ena_x, ena_high), (s["XMD2"].gate[0], ena_high))

    # ---- start-up and mirror nets -----------------------------------------
    # ncore, XMD3 across the top of row C, and the gate of XMS3
    ncore_y = top_c + 0.26
    cell.box("Metal1", ncore_x - 0.145, top_c - STRIP, ncore_x + 0.145, ncore_y + 0.145)
    cell.box("Metal1", c["XMD3"]["d"] - 0.145, top_c, c["XMD3"]["d"] + 0.145, ncore_y + 0.145)
    cell.via(ncore_x, ncore_y, 1, 4, lone=(WIDE, SQUARE))
    cell.via(c["XMD3"]["d"], ncore_y, 1, 4, lone=(WIDE, TALL))
    cell.route("Metal4", (ncore_x, ncore_y), (c["XMD3"]["d"], ncore_y))
    cell.via(ncore_x, s["XMS3"].gate[1], 1, 3, low=GATE)
    cell.route("Metal3", (ncore_x, ncore_y), (ncore_x, s["XMS3"].gate[1]))

    # kick, XMS1 gate and XMS2 drain to the drain of XMS3
    kick_y = c["XMS1"].gate[1]
    kick_x = c["XMS7"]["d"] + 0.27
    kick_high = s["XMS3"].low + 0.15
    cell.via(c["XMS1"].gate[0], kick_y, 1, 2, low=GATE)
    cell.via(c["XMS2"]["d"], kick_y, 1, 2)
    cell.route("Metal2", (c["XMS1"].gate[0], kick_y), (kick_x, kick_y))
    cell.via(kick_x, kick_y, 2, 3)
    cell.via(kick_x, kick_high, 3, 4)
    cell.route("Metal3", (kick_x, kick_y), (kick_x, kick_high))
    cell.via(s["XMS3"]["d"], kick_high, 1, 4, low=STUB)
    cell.route("Metal4", (kick_x, kick_high), (s["XMS3"]["d"], kick_high))

    # pgate, XMN3 and XMS1 drains to the mirror bar and XMD2, stepping
    # right in Metal4 to clear the dummy's gate at the end of the bar
    pgate_high = s["XMD2"].low + 0.25
    step = row_b + 0.25
    cell.via(pgate_x, ena_low, 1, 3, low=STUB)
    cell.via(pgate_x, step, 3, 4)
    cell.route("Metal3", (pgate_x, ena_low), (pgate_x, step))
    cell.route("Metal4", (pgate_x, step), (pgate_bar, step))
    cell.via(pgate_bar, step, 3, 4)
    cell.via(pgate_bar, bar_p + 0.21, 1, 3, low=GATE)
    cell.via(pgate_bar, pgate_high, 2, 3)
    cell.route("Metal3", (pgate_bar, step), (pgate_bar, pgate_high))
    cell.via(s["XMD2"]["d"], pgate_high, 1, 2)
    cell.route("Metal2", (s["XMD2"]["d"], pgate_high), (pgate_bar, pgate_high))

    # fdrn, XMH drains to XMC
    fdrn_x = s["XMC"]["d"]
    cell.route("Metal4", (fdrn_x, fdrn_y), (b[4]["d"], fdrn_y))
    cell.via(fdrn_x, fdrn_y, 3, 4)
    cell.via(fdrn_x, s["XMC"].high - 0.25, 1, 3)
    cell.route("Metal3", (fdrn_x, fdrn_y), (fdrn_x, s["XMC"].high - 0.25))

    # ---- ports -------------------------------------------------------------
    cell.label("Metal1", width - 1.0, sum(vss) / 2, "vss")
    cell.label("Metal1", width - 1.0, sum(vdda) / 2, "vdda")
    cell.label("Metal3", en_x, (c["XMB1"].gate[1] + s["XMB2"].gate[1]) / 2, "en")
    cell.label("Metal2", b[2]["s"], nbias_y, "nbias")
    return cell


def main():
    cell = draw()
    gds = os.path.join(ROOT, "build/gds/bias.gds")
    cell.write(gds)
    cell.picture(gds, os.path.join(ROOT, "doc/layout_bias.png"), height=900)


if __name__ == "__main__":
    main()
