#!/usr/bin/env python3
# ==========================================================================
# layout_bias.py    Bias generator layout
# ==========================================================================
"""Usage: $PYTHON_EXE scripts/layout_bias.py

Writes build/gds/bias.gds and the picture doc/layout_bias.png from it.
"""

import os
from collections import defaultdict

from layout_ihp import PAD, ROOT, Drawing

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
STRIP    = 0.16    # source and drain Metal1 of the kit's PCells
HEAD     = 0.36    # poly head above or below the channel for the gate contact
TRACK    = 0.52    # Metal2 track pitch in a channel
WIRE     = 0.29
UNIT     = 3.2     # pitch of the 2u-long core units
CLEAR    = 0.55    # active edge to the nearest track of a channel


class Bias(Drawing):
    def __init__(self):
        super().__init__("bias")
        self.tracks = {}                  # channel -> {net: y}
        self.rails = {}                   # rail -> (bottom, top) of its Metal1
        self.pins = defaultdict(list)     # (channel, net) -> x of each via on its track

    # ---- one MOS, gate head above ("up") or below ("down") the channel ----
    def mos(self, name, x, y, flip=False, gate="up", stubs=None, contact=True, diode=False):
        """Kit PCell with its source strip on the left, or on the right if
        flipped. stubs takes each terminal to a channel or a rail."""
        kind, w, l, drain, gate_net, source = DEVICES.get(name, name)
        variant, trans = self.pcell("nmos" if kind == "n" else "pmos",
                                    {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"}, x, y)
        active = self.shapes_of(variant, trans, "Activ")
        poly = self.shapes_of(variant, trans, "GatPoly")[0]
        strips = sorted(box for box in self.shapes_of(variant, trans, "Metal1") if box[3] - box[1] > 0.2)
        low, high = min(box[1] for box in active), max(box[3] for box in active)
        if flip:
            strips.reverse()
        ends = {"s": (strips[0], source), "d": (strips[-1], drain)}

        # poly head, at least one contact wide
        middle = (poly[0] + poly[2]) / 2
        reach = max((poly[2] - poly[0]) / 2, 0.15)
        edge, sign = (high, 1) if gate == "up" else (low, -1)
        self.box("GatPoly", middle - reach, edge + sign * 0.10, middle + reach, edge + sign * (0.10 + HEAD))
        contact_y = edge + sign * 0.31
        if contact:
            self.square("Cont", middle, contact_y, 0.16)
            self.box("Metal1", middle - 0.13, contact_y - 0.13, middle + 0.13, contact_y + 0.13)

        # diode, drain strip to the gate contact
        if diode:
            strip_x = (strips[-1][0] + strips[-1][2]) / 2
            self.box("Metal1", strip_x - STRIP / 2, min(edge, contact_y), strip_x + STRIP / 2, max(edge, contact_y))
            self.box("Metal1", min(strip_x, middle) - 0.13, contact_y - 0.13, max(strip_x, middle) + 0.13,
                     contact_y + 0.13)

        for terminal, channel in (stubs or {}).items():
            if terminal == "g":
                self.stub(channel, gate_net, middle, contact_y)
                continue
            strip, net = ends[terminal]
            upward = self.level(channel) > edge
            self.stub(channel, net, (strip[0] + strip[2]) / 2, strip[3] if upward else strip[1])
        return {"left": min(box[0] for box in active), "right": max(box[2] for box in active), "high": high}

    def level(self, channel):
        return self.rails[channel][0] if channel in self.rails else min(self.tracks[channel].values())

    # ---- Metal1 stub from a pin to its track or rail -----------------------
    def stub(self, channel, net, x, start):
        if channel in self.rails:
            bottom, top = self.rails[channel]
            end = bottom + 0.3 if bottom > start else top - 0.3
            self.box("Metal1", x - STRIP / 2, min(start, end), x + STRIP / 2, max(start, end))
            return
        y = self.tracks[channel][net]
        self.box("Metal1", x - STRIP / 2, min(start, y), x + STRIP / 2, max(start, y))
        self.stack(x, y, 1, 2)
        self.pins[channel, net].append(x)

    # ---- Metal2 channels, Metal3 risers and tap rails ----------------------
    def channel(self, name, bottom, nets):
        """Tracks listed lowest first; returns the top track's y."""
        self.tracks[name] = {net: bottom + index * TRACK for index, net in enumerate(nets)}
        return bottom + (len(nets) - 1) * TRACK

    def riser(self, net, x, channels, rail=None):
        levels = []
        for channel in channels:
            y = self.tracks[channel][net]
            self.stack(x, y, 2, 3)
            self.pins[channel, net].append(x)
            levels.append(y)
        if rail:
            # pads of 0.4 um keep the lone Metal2 square above its minimum area
            y = sum(self.rails[rail]) / 2
            self.stack(x, y, 1, 3, pad=0.4)
            levels.append(y)
        self.box("Metal3", x - WIRE / 2, min(levels) - PAD / 2, x + WIRE / 2, max(levels) + PAD / 2)

    def finish_tracks(self):
        for (channel, net), xs in self.pins.items():
            y = self.tracks[channel][net]
            self.box("Metal2", min(xs) - PAD / 2, y - WIRE / 2, max(xs) + PAD / 2, y + WIRE / 2)

    def rail(self, name, kind, x1, x2, y):
        if kind == "p":
            self.pcell("ptap1", {"w": f"{x2 - x1:g}u", "l": "0.6u"}, x1, y)
            self.rails[name] = (y + 0.1, y + 0.5)
        else:
            self.pcell("ntap1", {"w": f"{x2 - x1:g}u", "l": "1u"}, x1, y)
            self.rails[name] = (y + 0.1, y + 0.9)
        self.box("Metal1", x1, self.rails[name][0], x2, self.rails[name][1])


# --------------------------------------------------------------------------
# Floor plan, bottom up
# --------------------------------------------------------------------------
def column(position):
    return position * UNIT


def draw():
    cell = Bias()

    # poly resistor, turned so that both heads face the rail above it
    width = (RES_BENDS + 1) * RES_W + RES_BENDS * RES_SPACE
    variant, trans = cell.pcell("rppd", {"w": f"{RES_W:g}u", "l": f"{RES_L:g}u", "b": str(RES_BENDS),
                                         "ps": f"{RES_SPACE:g}u"}, width, 0.0, rotation=180)
    ground, source = sorted(cell.shapes_of(variant, trans, "Metal1"))

    # substrate tap and vss rail between the resistor and the core
    cell.rail("vss", "p", -1.5, 22.5, 1.4)
    cell.box("Metal1", ground[0], ground[1], ground[2], cell.rails["vss"][1])

    # rows and the channels between them
    row_a = cell.channel("a", 2.55, ["rsrc", "pdrn"]) + CLEAR
    row_b = cell.channel("ab", row_a + 1.0 + 0.85, ["ncore", "vss", "nbias"]) + CLEAR
    row_c = cell.channel("bc", row_b + 2.0 + 0.8, ["fdrn", "enb", "shift", "vss", "ena", "pgate", "pdrn",
                                                   "ncore", "kick"]) + CLEAR
    row_p = cell.channel("cp", row_c + 1.0 + 0.85, ["kick", "en", "enb", "ena", "ncore"]) + 0.31 + 0.5
    row_m = cell.channel("p", row_p + 1.0 + CLEAR, ["vdda", "enb", "ena", "fdrn", "kick", "pgate", "shift"]) + CLEAR
    cell.rail("vdda", "n", -1.5, 22.5, row_m + 1.0 + 0.75)

    # ---- row A: XMN2 units about XMN1, dummies at the ends -----------------
    cell.mos(DUMMY_N, column(0), row_a, stubs={"s": "vss", "d": "vss"}, diode=True)
    for position, name, flip in ((1, "XMN2_1", False), (2, "XMN2_2", False),
                                 (4, "XMN2_3", True), (5, "XMN2_4", True)):
        cell.mos(name, column(position), row_a, flip=flip, stubs={"s": "a", "d": "a"}, contact=False)
    core = cell.mos("XMN1", column(3), row_a, stubs={"s": "vss", "g": "ab"}, diode=True)
    cell.mos(DUMMY_N, column(6), row_a, stubs={"s": "vss", "d": "vss"}, diode=True)
    head = core["high"] + 0.10
    cell.box("GatPoly", column(1) + 0.34, head, column(5) + 2.34, head + HEAD)

    # resistor head to rsrc
    middle = ((source[0] + source[2]) / 2, (source[1] + source[3]) / 2)
    cell.stack(*middle, 1, 2)
    cell.box("Metal2", middle[0] - WIRE / 2, middle[1], middle[0] + WIRE / 2, cell.tracks["a"]["rsrc"])
    cell.pins["a", "rsrc"].append(middle[0])

    # ---- row B: XMH units about XMR, XMN4 and the nbias clamp --------------
    cell.mos("XMN4", column(0), row_b, stubs={"s": "ab", "d": "ab"}, diode=True)
    cell.mos(DUMMY_N, column(1), row_b, stubs={"s": "ab", "d": "ab"}, diode=True)
    cell.mos("XMH_1", column(2), row_b, stubs={"s": "ab", "d": "bc"}, contact=False)
    replica = cell.mos("XMR", column(3), row_b, stubs={"s": "ab", "g": "bc"}, diode=True)
    cell.mos("XMH_2", column(4), row_b, flip=True, stubs={"s": "ab", "d": "bc"}, contact=False)
    cell.mos(DUMMY_N, column(5), row_b, stubs={"s": "ab", "d": "ab"}, diode=True)
    cell.mos("XMD1", -1.5, row_b, stubs={"s": "ab", "d": "ab", "g": "bc"})
    head = replica["high"] + 0.10
    cell.box("GatPoly", column(2) + 0.34, head, column(4) + 2.34, head + HEAD)

    # ---- row C: enable buffer, start-up and two clamps --------------------
    cell.mos("XMB1", 0.0, row_c, stubs={"s": "bc", "d": "bc", "g": "cp"})
    cell.mos("XMB3", 1.5, row_c, stubs={"s": "bc", "d": "bc", "g": "cp"})
    cell.mos("XMD4", 3.0, row_c, stubs={"s": "bc", "d": "bc", "g": "cp"})
    cell.mos("XMN3", 4.5, row_c, stubs={"s": "bc", "d": "bc", "g": "cp"})
    kick = cell.mos("XMS1", 6.0, row_c, flip=True, stubs={"d": "bc", "g": "cp"})
    sense = cell.mos("XMS6", 8.3, row_c, flip=True, stubs={"s": "bc", "g": "cp"})
    cell.mos("XMD3", 9.7, row_c, flip=True, stubs={"s": "bc", "d": "bc", "g": "cp"})
    stack = cell.mos("XMS7", 11.1, row_c, stubs={"s": "bc", "g": "cp"})
    end = cell.mos("XMS2", 12.4, row_c, stubs={"d": "bc", "g": "cp"})

    # ksrc and ksnk joined under the row
    for first, second in ((kick["right"] - 0.15, sense["left"] + 0.15), (stack["right"] - 0.15, end["left"] + 0.15)):
        cell.box("Metal1", first - STRIP / 2, row_c - 0.45, first + STRIP / 2, row_c)
        cell.box("Metal1", second - STRIP / 2, row_c - 0.45, second + STRIP / 2, row_c)
        cell.box("Metal1", first - STRIP / 2, row_c - 0.45, second + STRIP / 2, row_c - 0.25)

    # ---- PMOS: enable buffer, XMC, XMD2 and the starved XMS3 ---------------
    cell.mos("XMB2", 0.0, row_p, gate="down", stubs={"s": "p", "d": "p", "g": "cp"})
    cell.mos("XMB4", 1.5, row_p, gate="down", stubs={"s": "p", "d": "p", "g": "cp"})
    cell.mos("XMC", 3.0, row_p, gate="down", stubs={"s": "p", "d": "p", "g": "cp"})
    cell.mos("XMD2", 4.5, row_p, gate="down", stubs={"s": "p", "d": "p", "g": "cp"})
    cell.mos("XMS3", 6.0, row_p, gate="down", stubs={"s": "p", "d": "p", "g": "cp"})

    # ---- PMOS mirror pair with dummies, under the vdda rail ----------------
    pair = 5.2
    cell.mos(DUMMY_P, 0.0, row_m, stubs={"s": "vdda", "d": "vdda"}, diode=True)
    cell.mos("XMP1", pair, row_m, stubs={"s": "vdda", "d": "p"}, contact=False)
    mirror = cell.mos("XMP2", 2 * pair, row_m, flip=True, stubs={"s": "vdda", "d": "p"}, diode=True)
    cell.mos(DUMMY_P, 3 * pair, row_m, stubs={"s": "vdda", "d": "vdda"}, diode=True)
    head = mirror["high"] + 0.10
    cell.box("GatPoly", pair + 0.34, head, 2 * pair + 4.34, head + HEAD)
    cell.box("pSD", -0.18, row_m - 0.3, 3 * pair + 4.86, row_m + 1.3)
    cell.box("NWell", -1.5, row_p - 0.6, 22.5, cell.rails["vdda"][1] + 0.35)

    # ---- Metal3 risers between channels ------------------------------------
    cell.riser("vss", -1.2, ["ab", "bc"], rail="vss")
    cell.riser("vdda", -0.6, ["p"], rail="vdda")
    cell.riser("enb", 0.9, ["bc", "cp", "p"])
    cell.riser("ena", 2.7, ["bc", "cp", "p"])
    cell.riser("pdrn", 4.2, ["a", "bc"])
    cell.riser("pgate", 5.7, ["bc", "p"])
    cell.riser("fdrn", 7.6, ["bc", "p"])
    cell.riser("shift", 9.2, ["bc", "p"])
    cell.riser("ncore", 10.3, ["ab", "bc", "cp"])
    cell.riser("kick", 13.9, ["bc", "cp", "p"])
    cell.pins["cp", "en"].append(-1.2)
    cell.finish_tracks()

    # ---- ports -------------------------------------------------------------
    cell.label("Metal1", 21.0, sum(cell.rails["vss"]) / 2, "vss")
    cell.label("Metal1", 21.0, sum(cell.rails["vdda"]) / 2, "vdda")
    cell.label("Metal2", min(cell.pins["cp", "en"]), cell.tracks["cp"]["en"], "en")
    cell.label("Metal2", min(cell.pins["ab", "nbias"]), cell.tracks["ab"]["nbias"], "nbias")
    return cell


def main():
    cell = draw()
    gds = os.path.join(ROOT, "build/gds/bias.gds")
    cell.write(gds)
    cell.picture(gds, os.path.join(ROOT, "doc/layout_bias.png"), height=900)


if __name__ == "__main__":
    main()
