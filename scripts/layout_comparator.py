#!/usr/bin/env python3
# ==========================================================================
# layout_comparator.py    Comparator core layout, preamp and latch
# ==========================================================================
"""Usage: $PYTHON_EXE scripts/layout_comparator.py

Writes build/gds/preamp.gds and build/gds/latch.gds, and generates the
pictures doc/layout_preamp.png and doc/layout_latch.png from them.
"""

import os

import layout_ihp
from layout_ihp import db

# --------------------------------------------------------------------------
# Matched devices
# --------------------------------------------------------------------------
INPUT_W     = 12.0    # pre-amplifier XM1 and XM2, total um each
INPUT_L     = 1.0
INPUT_UNITS = 4       # units per device, placed ABBA BAAB

LOAD_W      = 3.0     # diode loads XM3 and XM4
CROSS_W     = 2.4     # cross-coupled loads XM3X and XM4X
LOAD_L      = 1.0
LOAD_UNITS  = 4       # units per device, ABBA CDDC in each half

LATCH_W     = 8.0     # latch XM1 and XM2, total um each
LATCH_L     = 0.25
LATCH_UNITS = 2       # units per device, one pair of units in each half
LATCH_TAIL  = 8.0     # XMT, one unit in each half

# --------------------------------------------------------------------------
# Layers and rules
# --------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0),  "GatPoly": (5, 0),   "Cont": (6, 0),     "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0),     "Metal2": (10, 0),  "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0),    "Metal4": (50, 0),  "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = {"Metal3": (30, 25), "Metal4": (50, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS   = ["Via1", "Via2", "Via3", "Via4"]

VIA        = 0.19     # Via1 to Via4
PAD        = 0.29     # metal landing around every via
WIRE       = 0.29     # as wide as a via landing, so no notches
TRACK      = 0.52     # Metal3 track pitch in a channel
TRUNK      = 0.60     # Metal4 trunk pitch
SPACE      = 0.60     # between the items of a row
ROW_GAP    = 1.60
GATE_ZONE  = 0.80     # poly bar, contact and Via1 above the active

# --------------------------------------------------------------------------
# Device tables
# --------------------------------------------------------------------------
# (name, kind, w, l, ng, drain, gate, source); the bulk is vss or vdda.
PREAMP = {
    "XMI1":  ("n", 0.3, 0.13, 1, "enb",  "en",    "vss"),
    "XMI2":  ("p", 0.6, 0.13, 1, "enb",  "en",    "vdda"),
    "XMI3":  ("n", 0.3, 0.13, 1, "ena",  "enb",   "vss"),
    "XMI4":  ("p", 0.6, 0.13, 1, "ena",  "enb",   "vdda"),
    "XMI5":  ("n", 0.3, 0.13, 1, "bstb", "boost", "vss"),
    "XMI6":  ("p", 0.6, 0.13, 1, "bstb", "boost", "vdda"),
    "XMI7":  ("n", 0.3, 0.13, 1, "bsta", "bstb",  "vss"),
    "XMI8":  ("p", 0.6, 0.13, 1, "bsta", "bstb",  "vdda"),
    "XMI9":  ("n", 0.3, 0.13, 1, "wbb",  "wbias", "vss"),
    "XMI10": ("p", 0.6, 0.13, 1, "wbb",  "wbias", "vdda"),
    "XMI11": ("n", 0.3, 0.13, 1, "wba",  "wbb",   "vss"),
    "XMI12": ("p", 0.6, 0.13, 1, "wba",  "wbb",   "vdda"),
    "XMA1":  ("n", 0.6, 0.13, 1, "act",  "bstb",  "na1"),
    "XMA2":  ("n", 0.6, 0.13, 1, "na1",  "wbb",   "vss"),
    "XMA3":  ("p", 0.6, 0.13, 1, "act",  "bstb",  "vdda"),
    "XMA4":  ("p", 0.6, 0.13, 1, "act",  "wbb",   "vdda"),
    "XMA5":  ("n", 0.3, 0.13, 1, "actb", "act",   "vss"),
    "XMA6":  ("p", 0.6, 0.13, 1, "actb", "act",   "vdda"),
    "XMG1":  ("n", 0.5, 0.13, 1, "ckx",  "clk",   "vss"),
    "XMG2":  ("n", 0.5, 0.13, 1, "ckx",  "actb",  "vss"),
    "XMG2E": ("n", 0.5, 0.13, 1, "ckx",  "enb",   "vss"),
    "XMG4E": ("p", 1.5, 0.13, 1, "gp1",  "enb",   "vdda"),
    "XMG4":  ("p", 1.5, 0.13, 1, "gp2",  "actb",  "gp1"),
    "XMG3":  ("p", 1.5, 0.13, 1, "ckx",  "clk",   "gp2"),
    "XMG5":  ("n", 0.5, 0.13, 1, "ck",   "ckx",   "vss"),
    "XMG6":  ("p", 1.0, 0.13, 1, "ck",   "ckx",   "vdda"),
    "XMK1":  ("p", 0.6, 0.13, 1, "ckn",  "ck",    "vdda"),
    "XMK2":  ("n", 0.3, 4.0,  1, "ckn",  "ck",    "vss"),
    "XMKC":  ("n", 2.4, 2.4,  1, "vss",  "ckn",   "vss"),
    "XMG7":  ("n", 0.3, 0.13, 1, "ckr",  "ckn",   "vss"),
    "XMG8":  ("p", 0.6, 0.13, 1, "ckr",  "ckn",   "vdda"),
    "XMG15": ("n", 0.3, 0.13, 1, "ckd",  "ckr",   "vss"),
    "XMG16": ("p", 0.6, 0.13, 1, "ckd",  "ckr",   "vdda"),
    "XMG9":  ("n", 1.0, 0.13, 1, "eqn",  "ck",    "gn2"),
    "XMG10": ("n", 1.0, 0.13, 1, "gn2",  "ckd",   "vss"),
    "XMG11": ("p", 1.0, 0.13, 1, "eqn",  "ck",    "vdda"),
    "XMG12": ("p", 1.0, 0.13, 1, "eqn",  "ckd",   "vdda"),
    "XMG13": ("n", 1.0, 0.13, 1, "eq",   "eqn",   "vss"),
    "XMG14": ("p", 2.0, 0.13, 1, "eq",   "eqn",   "vdda"),
    "XMT0":  ("n", 0.5, 8.0,  1, "tail", "nbias", "vss"),
    "XMT1":  ("n", 2.0, 2.0,  1, "tl",   "nbias", "vss"),
    "XM7":   ("n", 0.6, 1.0,  1, "outp", "outp",  "vss"),
    "XM8":   ("n", 0.6, 1.0,  1, "outm", "outm",  "vss"),
    "XM7X":  ("n", 0.4, 1.0,  1, "outp", "outm",  "vss"),
    "XM8X":  ("n", 0.4, 1.0,  1, "outm", "outp",  "vss"),
    "XMO1":  ("p", 0.3, 0.13, 1, "o1m",  "ena",   "vdda"),
    "XMO2":  ("p", 0.3, 0.13, 1, "o1p",  "ena",   "vdda"),
}

# XMT2 is m=24 and XMT3 m=14 in the netlist, drawn as single devices
TAIL_UNITS = 24
WINDOW_UNITS = 14
for index in range(TAIL_UNITS):
    PREAMP[f"XMT2_{index}"] = ("n", 2.0, 2.0, 1, "tb", "nbias", "vss")
for index in range(WINDOW_UNITS):
    PREAMP[f"XMT3_{index}"] = ("n", 2.0, 2.0, 1, "tw", "nbias", "vss")

# matched units, split from one netlist device each
for index in range(INPUT_UNITS):
    PREAMP[f"XM1_{index}"] = ("n", INPUT_W / INPUT_UNITS, INPUT_L, 1, "o1m", "inp", "tail")
    PREAMP[f"XM2_{index}"] = ("n", INPUT_W / INPUT_UNITS, INPUT_L, 1, "o1p", "inm", "tail")
for index in range(LOAD_UNITS):
    PREAMP[f"XM3_{index}"]  = ("p", LOAD_W / LOAD_UNITS,  LOAD_L, 1, "o1m", "o1m", "vdda")
    PREAMP[f"XM4_{index}"]  = ("p", LOAD_W / LOAD_UNITS,  LOAD_L, 1, "o1p", "o1p", "vdda")
    PREAMP[f"XM3X_{index}"] = ("p", CROSS_W / LOAD_UNITS, LOAD_L, 1, "o1m", "o1p", "vdda")
    PREAMP[f"XM4X_{index}"] = ("p", CROSS_W / LOAD_UNITS, LOAD_L, 1, "o1p", "o1m", "vdda")

# Tail and equalize switches split between the mirrored halves. A unit on
# the right carries the nets of its left twin exchanged.
SWITCH_UNITS = 2      # first-stage equalize NMOS units in each half
for half, (first, second) in enumerate((("o1m", "o1p"), ("o1p", "o1m"))):
    PREAMP[f"XMS1_{half}"] = ("n", 1.0, 0.13, 1, "tail", "act", "tl")
    PREAMP[f"XMS3_{half}"] = ("n", 1.0, 0.13, 1, "tail", "wba", "tw")
    PREAMP[f"XMS2_{half}"] = ("n", 2.0, 0.13, 1, "tail", "bsta", "tb")
    for unit in range(SWITCH_UNITS):
        index = half * SWITCH_UNITS + unit
        PREAMP[f"XME1_{index}"]  = ("n", 1.5, 0.13, 1, first, "eq", second)
    PREAMP[f"XME1P_{half}"] = ("p", 2.0, 0.13, 1, first, "eqn", second)
for half, (first, second) in enumerate((("outp", "outm"), ("outm", "outp"))):
    PREAMP[f"XME2_{half}"]  = ("n", 1.0, 0.13, 1, first, "eq", second)
    PREAMP[f"XME2P_{half}"] = ("p", 1.0, 0.13, 1, first, "eqn", second)

# Second-stage PMOS in two units each, because an n-well taller than 3 um
# grows a buried layer that meets the n-taps' own in slivers (NBL.a).
for index in range(2):
    PREAMP[f"XM5_{index}"] = ("p", 1.5, 1.0, 1, "outp", "o1m", "vdda")
    PREAMP[f"XM6_{index}"] = ("p", 1.5, 1.0, 1, "outm", "o1p", "vdda")

PREAMP_PASSIVES = {
    "XCC1": ("cmim", 3.0, 3.0,   "o1m",  "outp"),
    "XCC2": ("cmim", 3.0, 3.0,   "o1p",  "outm"),
}

LATCH = {
    "XM3":  ("n", 4.0, 0.13, 1, "lm",   "lp",     "xm"),
    "XM4":  ("n", 4.0, 0.13, 1, "lp",   "lm",     "xp"),
    "XM5":  ("p", 2.0, 0.13, 1, "lm",   "lp",     "vdda"),
    "XM6":  ("p", 2.0, 0.13, 1, "lp",   "lm",     "vdda"),
    "XMR1": ("p", 0.5, 0.13, 1, "lm",   "clkl",   "vdda"),
    "XMR2": ("p", 0.5, 0.13, 1, "lp",   "clkl",   "vdda"),
    "XMR3": ("p", 0.5, 0.13, 1, "xm",   "clkl",   "vdda"),
    "XMR4": ("p", 0.5, 0.13, 1, "xp",   "clkl",   "vdda"),
    "XMS1": ("p", 2.0, 0.13, 1, "q",    "lm",     "vdda"),
    "XMS2": ("p", 1.0, 0.13, 1, "q",    "qb",     "vdda"),
    "XMS3": ("n", 2.0, 0.13, 1, "ns1",  "lm",     "vss"),
    "XMS4": ("n", 2.0, 0.13, 1, "q",    "qb",     "ns1"),
    "XMS5": ("p", 2.0, 0.13, 1, "qb",   "lp",     "vdda"),
    "XMS6": ("p", 1.0, 0.13, 1, "qb",   "q",      "vdda"),
    "XMS7": ("n", 2.0, 0.13, 1, "ns2",  "lp",     "vss"),
    "XMS8": ("n", 2.0, 0.13, 1, "qb",   "q",      "ns2"),
}
# Strobe buffers and tail in one unit for each half, so the halves carry the same tracks.
for index in range(2):
    LATCH[f"XMB1_{index}"] = ("n", 0.5, 0.13, 1, "stb",  "strobe", "vss")
    LATCH[f"XMB2_{index}"] = ("p", 1.0, 0.13, 1, "stb",  "strobe", "vdda")
    LATCH[f"XMB3_{index}"] = ("n", 1.0, 0.13, 1, "clkl", "stb",    "vss")
    LATCH[f"XMB4_{index}"] = ("p", 2.0, 0.13, 1, "clkl", "stb",    "vdda")
    LATCH[f"XMT_{index}"]  = ("n", LATCH_TAIL / 2, 0.13, 1, "tail", "clkl", "vss")

for index in range(LATCH_UNITS):
    LATCH[f"XM1_{index}"] = ("n", LATCH_W / LATCH_UNITS, LATCH_L, 1, "xm", "inp", "tail")
    LATCH[f"XM2_{index}"] = ("n", LATCH_W / LATCH_UNITS, LATCH_L, 1, "xp", "inm", "tail")


def dummy(kind, w, l):
    rail = "vss" if kind == "n" else "vdda"
    return (kind, w, l, 1, rail, rail, rail)


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------
def snap(value):
    return round(value / 0.005) * 0.005


class Block:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.target = self.cell
        self.rows = []
        self.blocked = []

    def box(self, layer, x1, y1, x2, y2):
        self.target.shapes(self.layer[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, lower, upper, pad=PAD):
        for level in range(lower, upper):
            self.square(VIAS[level - 1], x, y, VIA)
            self.square(METALS[level - 1], x, y, pad)
            self.square(METALS[level], x, y, pad)

    def pcell(self, name, params, x, y, rotation=0):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        self.target.insert(db.DCellInstArray(variant.cell_index(), trans))
        return variant, trans

    def shapes_of(self, variant, trans, layer):
        return layout_ihp.placed_boxes(variant, trans, self.layer[layer])

    # ---- MOS with its gate contact on the right, or on the left if flipped --
    def mos(self, x, y, spec, flip=False):
        kind, w, l, ng, drain, gate, source = spec
        # The kit PCell draws a finger off the 10 nm grid without contacts, and says nothing.
        if abs(w / ng * 100 - round(w / ng * 100)) > 1e-6:
            raise ValueError(f"finger width {w / ng:g} um is not a multiple of 10 nm")
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}
        variant, trans = self.pcell("nmos" if kind == "n" else "pmos", params, x + (0.75 if flip else 0.0), y)
        active = self.shapes_of(variant, trans, "Activ")
        right = max(box[2] for box in active)
        top = y + w / ng
        strips = [box for box in self.shapes_of(variant, trans, "Metal1") if box[3] - box[1] > 0.25]
        polys = self.shapes_of(variant, trans, "GatPoly")

        if flip:
            strips.reverse()
            self.box("GatPoly", x, top + 0.10, max(box[2] for box in polys), top + 0.46)
            gate_x = x + 0.30
        else:
            self.box("GatPoly", min(box[0] for box in polys), top + 0.10, right + 0.75, top + 0.46)
            gate_x = right + 0.45
        self.square("Cont", gate_x, top + 0.31, 0.16)
        self.box("Metal1", gate_x - 0.15, top + 0.18, gate_x + 0.15, top + GATE_ZONE)
        pins = []
        if drain == gate == source:
            edges = [strip[0] for strip in strips] + [strip[2] for strip in strips]
            self.box("Metal1", min(edges + [gate_x - 0.15]), top - 0.01, max(edges + [gate_x + 0.15]),
                     top + GATE_ZONE)
        else:
            for index, strip in enumerate(strips):
                center = (strip[0] + strip[2]) / 2
                self.box("Metal1", center - 0.16, top - PAD, center + 0.16, top)
                self.stack(center, top - PAD / 2, 1, 2)
                pins.append((center, top - PAD / 2, source if index % 2 == 0 else drain))
        self.stack(gate_x, top + GATE_ZONE - PAD / 2, 1, 2)
        pins.append((gate_x, top + GATE_ZONE - PAD / 2, gate))
        return (right if flip else right + 0.75), top + GATE_ZONE, pins

    # ---- substrate and well taps ------------------------------------------
    def tap(self, x, y, kind):
        name, net = ("ptap1", "vss") if kind == "n" else ("ntap1", "vdda")
        self.pcell(name, {"w": "1u", "l": "1u"}, x, y)
        self.stack(x + 0.5, y + 0.5, 1, 2)
        return x + 1.0, y + 1.0, [(x + 0.5, y + 0.5, net)]

    # ---- MIM capacitor, top plate first -----------------------------------
    def cmim(self, x, y, spec, flip=False):
        _, w, l, top_net, bottom_net = spec
        x0, y0 = x + 0.6, y + 0.6
        self.pcell("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, x0, y0)
        bottom = (x0 + w + 0.3 if flip else x0 - 0.3, y0 + l + 0.3)
        self.stack(*bottom, 2, 5, pad=0.4)
        self.blocked.append(bottom[0])

        # top plate brought out on TopMetal1 to its own Metal5 island
        middle = x0 + w / 2
        island = y0 + l + 0.6 + 1.0 + 0.31
        self.box("TopMetal1", middle - 0.82, y0 + 0.37, middle + 0.82, island + 0.63)
        self.box("Metal5", middle - 0.31, island - 0.31, middle + 0.31, island + 0.9)
        self.square("TopVia1", middle, island, 0.42)
        self.stack(middle, island + 0.6, 2, 5, pad=0.4)
        self.blocked.append(middle)
        top = island + 0.9
        return x0 + w + 0.6, top, [(middle, island + 0.6, top_net), (bottom[0], bottom[1], bottom_net)]

    # ---- one row of items, stacked and wired by finish() -------------------
    def row(self, items, wells=False, order=None):
        self.target = self.layout.create_cell(f"{self.cell.name}_row{len(self.rows)}")
        x, top, pins = 0.0, 0.0, []
        for kind, spec in items:
            if kind == "flip":
                right, height, found = self.mos(x, 0.0, spec, flip=True)
            elif kind == "flipcmim":
                right, height, found = self.cmim(x, 0.0, spec, flip=True)
            else:
                draw = {"mos": self.mos, "tap": self.tap, "cmim": self.cmim}[kind]
                right, height, found = draw(x, 0.0, spec)
            pins += found
            top = max(top, height)
            x = right + SPACE
        if wells:
            height = max(spec[1] / spec[3] for kind, spec in items if kind in ("mos", "flip"))
            self.box("NWell", -0.31, -0.31, x - SPACE + 0.31, max(height + 0.31, 1.24))
        self.rows.append({"cell": self.target, "pins": pins, "top": top, "width": x - SPACE,
                          "blocked": self.blocked, "order": order})
        self.blocked = []
        self.target = self.cell

    # ---- channels, trunks and labels ---------------------------------------
    def finish(self, labels, pairs=(), centred=(), beside=None):
        width = max(row["width"] for row in self.rows)
        rows_of, xs_of, blocked = {}, {}, []
        for number, row in enumerate(self.rows):
            row["shift"] = snap((width - row["width"]) / 2) if centred or beside else 0.0
            row["pins"] = [(x + row["shift"], y, net) for x, y, net in row["pins"]]
            blocked += [x + row["shift"] for x in row["blocked"]]
            for x, _, net in row["pins"]:
                rows_of.setdefault(net, set()).add(number)
                xs_of.setdefault(net, []).append(x)

        # Metal4 trunks near the middle of their pins, a pair's mirrored about its own axis
        trunks = {}

        def free(x):
            return all(abs(x - other) >= TRUNK for other in list(trunks.values()) + blocked)

        # a self-symmetric net takes the axis of a centred block
        for net in centred:
            trunks[net] = snap(width / 2)
        # nets held at a fixed offset from the axis
        for net, offset in (beside or {}).items():
            trunks[net] = snap(width / 2 + offset)

        for first, second in pairs:
            if len(rows_of.get(first, ())) < 2 or first in trunks:
                continue
            axis = (sum(xs_of[first]) / len(xs_of[first]) + sum(xs_of[second]) / len(xs_of[second])) / 2
            xs = sorted(xs_of[first])
            want = snap(xs[len(xs) // 2])
            for step in range(400):
                x = want + TRUNK / 2 * ((step + 1) // 2) * (1 if step % 2 else -1)
                mirror = snap(2 * axis - x)
                if free(x) and free(mirror) and abs(x - mirror) >= TRUNK:
                    trunks[first], trunks[second] = x, mirror
                    break
        for net in sorted(rows_of, key=lambda net: -len(xs_of[net])):
            if len(rows_of[net]) < 2 or net in trunks:
                continue
            xs = sorted(xs_of[net])
            want = snap(xs[len(xs) // 2])
            for step in range(400):
                x = want + TRUNK / 2 * ((step + 1) // 2) * (1 if step % 2 else -1)
                if free(x):
                    trunks[net] = x
                    break

        partner = {}
        for first, second in pairs:
            partner[first], partner[second] = second, first

        # tracks shared by nets whose spans do not meet
        y, levels = 0.0, {}
        for row in self.rows:
            self.cell.insert(db.DCellInstArray(row["cell"].cell_index(), db.DTrans(row["shift"], snap(y))))
            spans = {}
            for x, _, net in row["pins"]:
                spans.setdefault(net, [x, x])
                spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
            for net in spans:
                if net in trunks:
                    spans[net] = [min(spans[net][0], trunks[net]), max(spans[net][1], trunks[net])]
            base = y + row["top"] + 0.5 + PAD / 2
            tracks = {}
            if row["order"]:
                # A net may be listed more than once, as a shield between two others.
                order = row["order"] + [net for net in spans if net not in row["order"]]
                for index, net in enumerate(order):
                    tracks.setdefault(net, []).append(snap(base + index * TRACK))
            else:
                ends = []
                for net in sorted(spans, key=lambda net: spans[net][0]):
                    for index, end in enumerate(ends):
                        if end + 1.0 <= spans[net][0]:
                            break
                    else:
                        index = len(ends)
                        ends.append(0.0)
                    ends[index] = spans[net][1]
                    tracks[net] = [snap(base + index * TRACK)]

            # In a row of fixed tracks, a pair's risers all reach the higher of
            # its two tracks, so both nets carry the same Metal2.
            for x, pin_y, net in row["pins"]:
                reach = tracks[net] + (tracks.get(partner.get(net), []) if row["order"] else [])
                self.box("Metal2", x - WIRE / 2, y + pin_y, x + WIRE / 2, max(reach))
                for track in tracks[net]:
                    self.stack(x, track, 2, 3)
            for net, levels_here in tracks.items():
                left, right = spans[net]
                for track in levels_here:
                    self.box("Metal3", left - 0.3, track - WIRE / 2, right + 0.3, track + WIRE / 2)
                    if net in trunks:
                        self.stack(trunks[net], track, 3, 4)
                        levels.setdefault(net, []).append(track)
                if net in labels and net not in trunks:
                    self.text("Metal3", left, levels_here[0], net)
            y = max(max(levels_here) for levels_here in tracks.values()) + PAD / 2 + ROW_GAP

        for net, x in trunks.items():
            self.box("Metal4", x - WIRE / 2, min(levels[net]), x + WIRE / 2, max(levels[net]))
            if net in labels:
                self.text("Metal4", x, min(levels[net]), net)

    def text(self, layer, x, y, net):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(net, db.DTrans(snap(x), snap(y))))

    def write(self, path):
        layout_ihp.write_flat(self.layout, self.cell, path)

    def picture(self, gds, png, width=1400, height=800):
        layout_ihp.save_picture(self.cell, gds, png, width, height)


# --------------------------------------------------------------------------
# Cells
# --------------------------------------------------------------------------
def mos_items(table, names):
    return [("mos", table[name]) for name in names]


def with_taps(kind, groups):
    row = [("tap", kind)]
    for group in groups:
        row += group + [("tap", kind)]
    return row


def draw_preamp():
    # The analog rows are mirrored about the axis like the latch, and the
    # equalize generator has rows of its own below the tail, so ck, ckrc, ckd
    # and ckx never share a channel with o1m, o1p, outp or outm.
    block = Block("preamp")
    if INPUT_UNITS % 4 or LOAD_UNITS % 4:
        raise ValueError("INPUT_UNITS and LOAD_UNITS must be multiples of 4")
    input_dummy = ("mos", dummy("n", INPUT_W / INPUT_UNITS, INPUT_L))
    load_dummy = ("mos", dummy("p", LOAD_W / LOAD_UNITS, LOAD_L))

    # common-centroid groups, ABBA on the left and BAAB on the right
    quarter, load_quarter = INPUT_UNITS // 4, LOAD_UNITS // 4
    pair_left, pair_right, loads_left, loads_right = [], [], [], []
    for index in range(quarter):
        low, high = 2 * index, 2 * index + 1
        right_low, right_high = low + INPUT_UNITS // 2, high + INPUT_UNITS // 2
        pair_left += [f"XM1_{low}", f"XM2_{low}", f"XM2_{high}", f"XM1_{high}"]
        pair_right += [f"XM2_{right_low}", f"XM1_{right_low}", f"XM1_{right_high}", f"XM2_{right_high}"]
    for first, second in (("XM3", "XM4"), ("XM3X", "XM4X")):
        for index in range(load_quarter):
            low, high = 2 * index, 2 * index + 1
            right_low, right_high = low + LOAD_UNITS // 2, high + LOAD_UNITS // 2
            loads_left += [f"{first}_{low}", f"{second}_{low}", f"{second}_{high}", f"{first}_{high}"]
            loads_right += [f"{second}_{right_low}", f"{first}_{right_low}",
                            f"{first}_{right_high}", f"{second}_{right_high}"]
    switches_left = [f"XME1_{unit}" for unit in range(SWITCH_UNITS)]
    switches_right = [f"XME1_{SWITCH_UNITS + unit}" for unit in range(SWITCH_UNITS)]

    # equalize generator and logic buffers
    block.row(with_taps("p", [
        mos_items(PREAMP, ["XMI2", "XMI4", "XMI6", "XMI8", "XMI10", "XMI12"]),
        mos_items(PREAMP, ["XMA3", "XMA4", "XMA6", "XMG4E", "XMG4", "XMG3", "XMG6"]),
        mos_items(PREAMP, ["XMK1", "XMG8", "XMG16", "XMG11", "XMG12", "XMG14"])]), wells=True)
    block.row(with_taps("n", [
        mos_items(PREAMP, ["XMI1", "XMI3", "XMI5", "XMI7", "XMI9", "XMI11"]),
        mos_items(PREAMP, ["XMA1", "XMA2", "XMA5", "XMG1", "XMG2", "XMG2E", "XMG5"]),
        mos_items(PREAMP, ["XMK2", "XMKC"]),
        mos_items(PREAMP, ["XMG7", "XMG15", "XMG9", "XMG10", "XMG13"])]))

    # tail mirror, XMT1 and the window units in the middle
    tails = [f"XMT2_{index}" for index in range(TAIL_UNITS)]
    windows = [f"XMT3_{index}" for index in range(WINDOW_UNITS)]
    half = TAIL_UNITS // 2
    groups = [tails[index:index + 4] for index in range(0, half, 4)]
    groups.append(windows[:WINDOW_UNITS // 2] + ["XMT1"] + windows[WINDOW_UNITS // 2:])
    groups += [tails[index:index + 4] for index in range(half, TAIL_UNITS, 4)]
    groups.append(["XMT0"])
    block.row(with_taps("n", [mos_items(PREAMP, group) for group in groups]))

    # first stage and second-stage loads
    block.row(mirrored(
        [("tap", "n")] + mos_items(PREAMP, ["XMS1_0", "XMS3_0", "XMS2_0"]) + [("tap", "n"), input_dummy]
        + mos_items(PREAMP, pair_left + switches_left) + [("tap", "n")]
        + mos_items(PREAMP, ["XM7", "XM7X", "XME2_0"]),
        [("tap", "n")] + mos_items(PREAMP, ["XMS1_1", "XMS3_1", "XMS2_1"]) + [("tap", "n"), input_dummy]
        + mos_items(PREAMP, pair_right + switches_right) + [("tap", "n")]
        + mos_items(PREAMP, ["XM8", "XM8X", "XME2_1"]),
        [("tap", "n"), ("tap", "n")]),
        order=["vss", "o1m", "vss", "o1p", "vss", "outp", "vss", "outm", "vss", "inp", "inm", "vss",
               "tail", "vss", "eq", "vss", "act", "wba", "bsta", "tl", "tw", "tb"])

    # first-stage loads and second stage
    block.row(mirrored(
        [("tap", "p")] + mos_items(PREAMP, ["XMO1"]) + [("tap", "p"), load_dummy]
        + mos_items(PREAMP, loads_left + ["XME1P_0"]) + [("tap", "p")]
        + mos_items(PREAMP, ["XM5_0", "XM6_0", "XME2P_0"]),
        [("tap", "p")] + mos_items(PREAMP, ["XMO2"]) + [("tap", "p"), load_dummy]
        + mos_items(PREAMP, loads_right + ["XME1P_1"])
        + [("tap", "p")] + mos_items(PREAMP, ["XM6_1", "XM5_1", "XME2P_1"]),
        [("tap", "p")]),
        wells=True,
        order=["vdda", "o1m", "vdda", "o1p", "vdda", "outp", "vdda", "outm", "vdda", "eqn", "vdda", "ena"])

    block.row(mirrored([("cmim", PREAMP_PASSIVES["XCC1"])], [("cmim", PREAMP_PASSIVES["XCC2"])]))
    # The eq and eqn trunks both cross the NMOS row, so neither can take the
    # axis. They sit half a trunk pitch to either side of it, each nearer one
    # net of a pair, so the pairs are held further out behind a vss and a vdda
    # shield. o1m and o1p left next to eq and eqn took 0.6 fF more from eqn on
    # o1p, and the equalize edge then lost recovery.
    block.finish(["vdda", "vss", "inp", "inm", "outp", "outm", "nbias", "boost", "wbias", "en", "clk", "eq"],
                 pairs=[("o1m", "o1p"), ("outp", "outm")],
                 beside={"eq": -TRUNK / 2, "eqn": TRUNK / 2, "vss": -0.9, "vdda": 0.9,
                         "outp": -1.6, "outm": 1.6, "o1m": -3.0, "o1p": 3.0})
    return block


def mirrored(left, right, middle=()):
    # right[i] is placed flipped at the mirror image of left[i]
    flipped = [({"mos": "flip", "cmim": "flipcmim"}.get(kind, kind), spec) for kind, spec in right]
    return left + list(middle) + flipped[::-1]


def draw_latch():
    # The latch is mirrored about its axis, tracks included, because any
    # difference between lm and lp or xm and xp is an offset at its input.
    block = Block("latch")
    block.row(mirrored(
        [("tap", "n")] + mos_items(LATCH, ["XMB1_0", "XMB3_0", "XMT_0", "XMS4", "XMS3", "XM3", "XM1_0", "XM2_0"]),
        [("tap", "n")] + mos_items(LATCH, ["XMB1_1", "XMB3_1", "XMT_1", "XMS8", "XMS7", "XM4", "XM2_1", "XM1_1"])),
        order=["vss", "xm", "xp", "vss", "lm", "lp", "vss", "tail", "clkl", "vss", "inp", "inm", "vss",
               "q", "qb", "vss", "ns1", "ns2", "vss", "stb", "strobe"])
    block.row(mirrored(
        [("tap", "p")] + mos_items(LATCH, ["XMB2_0", "XMB4_0", "XMS2", "XMR3", "XMS1", "XMR1", "XM5"]),
        [("tap", "p")] + mos_items(LATCH, ["XMB2_1", "XMB4_1", "XMS6", "XMR4", "XMS5", "XMR2", "XM6"])),
        wells=True, order=["vdda", "lm", "lp", "vdda", "xm", "xp", "vdda", "clkl", "vdda",
                           "q", "qb", "vdda", "stb", "strobe"])
    block.finish(["vdda", "vss", "inp", "inm", "strobe", "q", "xm", "xp", "lm", "lp"],
                 pairs=[("lm", "lp"), ("xm", "xp"), ("q", "qb"), ("ns1", "ns2")], centred=["clkl"])
    return block


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    for name, draw in (("preamp", draw_preamp), ("latch", draw_latch)):
        block = draw()
        gds = os.path.join(root, f"build/gds/{name}.gds")
        block.write(gds)
        block.picture(gds, os.path.join(root, f"doc/layout_{name}.png"))


if __name__ == "__main__":
    main()
