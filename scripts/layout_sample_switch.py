#!/usr/bin/env python3
# ==========================================================================
# layout_sample_switch.py    Sampling switch layout with its driver
# ==========================================================================
"""Usage: $PYTHON_EXE scripts/layout_sample_switch.py

Writes build/gds/sample_switch.gds and the picture
doc/layout_sample_switch.png from it.
"""

import os

import layout_ihp as ihp

# --------------------------------------------------------------------------
# Devices of spice/sample_switch.sp
# --------------------------------------------------------------------------
# (kind, w, ng), all at l = 0.13u; each inverter of the driver as NMOS, PMOS
MAIN_N = ("n", 100.0, 10)   # XMSn
MAIN_P = ("p", 200.0, 20)   # XMSp
DRIVER = [
    (("n", 3.0, 1), ("p", 6.0, 2)),      # XMI1, sample to sample_b
    (("n", 8.0, 2), ("p", 16.0, 4)),     # XMI2, sample_b to gate_n
    (("n", 8.0, 2), ("p", 16.0, 4)),     # XMI3, gate_n to gate_p
]
PORTS = ["vdda", "vss", "sample", "vin", "vs"]

# --------------------------------------------------------------------------
# Floor plan, um
# --------------------------------------------------------------------------
PITCH     = 0.51     # finger pitch of the kit's PCell at l = 0.13u
STRIP     = 0.16     # source and drain Metal1 strip
RAIL      = 1.0      # vss and vdda rails, Metal1
DEVICE_Y  = 2.0      # bottom of every device row
MAIN_H    = 10.0     # main gate finger
DRIVER_H  = 4.0      # driver finger, 3 um in the first inverter
CHANNEL   = 2.0      # between the driver's NMOS and PMOS rows
SPINE     = 1.0      # vin and vs straps, Metal2
STRAP     = 0.8      # Metal2 comb fingers across the main gate
STRAPS    = 4        # comb fingers of each net
GAP       = 1.2      # between device groups
TRACK_N   = 1.0      # gate_n Metal3 above the fingers
TRACK_P   = 1.6      # gate_p Metal3 above the fingers
RAIL_GAP  = 2.2      # finger top to the vdda rail
WIRE      = 0.29
POLY_BAR  = 0.36     # gate bar, contact enclosed by 0.10
TAP       = 1.0


def check_fingers(w, ng):
    if abs(w / ng * 100 - round(w / ng * 100)) > 1e-6:
        raise ValueError(f"finger width {w / ng:g} um is not a multiple of 10 nm")


class Switch(ihp.Drawing):
    """The drawing with the device and tap helpers of this cell."""

    def __init__(self, name):
        super().__init__(name)
        self.ports = []

    def port(self, layer, x, y, net):
        self.label(layer, x, y, net)
        self.ports.append(net)

    def mos(self, x, y, spec):
        """Places a PCell with its active's lower left at (x, y); returns the
        source and drain strip centres, the poly finger span and the width."""
        kind, w, ng = spec
        check_fingers(w, ng)
        x, y = ihp.snap(x), ihp.snap(y)
        self.pcell("nmos" if kind == "n" else "pmos", {"w": f"{w:g}u", "l": "0.13u", "ng": str(ng)}, x, y)
        strips = [x + 0.07 + STRIP / 2 + PITCH * index for index in range(ng + 1)]
        polys = (x + 0.34, x + 0.34 + PITCH * (ng - 1) + 0.13)
        return {"sources": strips[0::2], "drains": strips[1::2], "polys": polys,
                "width": PITCH * ng + 0.30, "top": y + w / ng, "bottom": y}

    def gate_bar(self, device, above, contacts=True, reach=None):
        """Poly bar over every finger's end, from reach on the left if given.
        Above the fingers it is contacted along its length under a Metal1
        bar, whose box is returned."""
        left, right = device["polys"]
        left = left if reach is None else reach
        low = device["top"] + 0.10 if above else device["bottom"] - 0.10 - POLY_BAR
        self.box("GatPoly", left, low, right, low + POLY_BAR)
        if not contacts:
            return None
        middle = low + POLY_BAR / 2
        span = right - left - 0.30
        count = int(span / 1.02) + 1
        for index in range(count):
            self.square("Cont", left + 0.15 + index * span / (count - 1), middle, 0.16)
        bar = (left - 0.05, device["top"] + 0.18, right + 0.05, device["top"] + 0.76)
        self.box("Metal1", *bar)
        return bar

    def strip_via(self, x, y):
        """Via1 on a source or drain strip, with its Metal1 landing."""
        self.box("Metal1", x - 0.125, y - 0.145, x + 0.125, y + 0.145)
        self.square("Via1", x, y, ihp.VIA)
        self.square("Metal2", x, y, ihp.PAD)

    def extend(self, x, y1, y2):
        """A source strip carried to a rail on Metal1."""
        self.box("Metal1", x - STRIP / 2, min(y1, y2), x + STRIP / 2, max(y1, y2))

    def taps(self, name, x1, x2, y):
        """A row of 1 um ptap1 or ntap1 under a rail."""
        count = max(1, int((x2 - x1 - TAP) / 2.0) + 1)
        step = (x2 - x1 - TAP) / max(1, count - 1)
        for index in range(count):
            self.pcell(name, {"w": "1u", "l": "1u"}, round((x1 + index * step) / 0.01) * 0.01, y)


# --------------------------------------------------------------------------
# Drawing
# --------------------------------------------------------------------------
def draw():
    cell = Switch("sample_switch")
    top = DEVICE_Y + MAIN_H
    rail_y = top + RAIL_GAP
    pmos_y = DEVICE_Y + DRIVER_H + CHANNEL
    contact_y = DEVICE_Y + DRIVER_H + CHANNEL / 2

    # driver, one inverter a column, NMOS below and PMOS above
    x = 2.0
    outputs, inputs = [], []
    for nmos_spec, pmos_spec in DRIVER:
        n_height = nmos_spec[1] / nmos_spec[2]
        p_height = pmos_spec[1] / pmos_spec[2]
        nmos = cell.mos(x, DEVICE_Y + DRIVER_H - n_height, nmos_spec)
        pmos = cell.mos(x, pmos_y, pmos_spec)
        # rails from the source strips
        for strip in nmos["sources"]:
            cell.extend(strip, RAIL, nmos["bottom"])
        for strip in pmos["sources"]:
            cell.extend(strip, pmos["top"], rail_y)
        # one poly bar for both gates, contacted in the channel
        left = x - 0.27 - POLY_BAR
        cell.gate_bar(nmos, above=True, contacts=False, reach=left)
        cell.gate_bar(pmos, above=False, contacts=False, reach=left)
        cell.box("GatPoly", left, nmos["top"] + 0.10, left + POLY_BAR, pmos["bottom"] - 0.10)
        gate_x = left + POLY_BAR / 2
        cell.square("Cont", gate_x, contact_y, 0.16)
        cell.square("Metal1", gate_x, contact_y, 0.32)
        cell.stack(gate_x, contact_y, 1, 2)
        cell.square("Metal2", gate_x, contact_y, 0.40)
        inputs.append(gate_x)
        # drains to one Metal2 bar on the right of the column
        n_strap = nmos["bottom"] + n_height / 2
        p_strap = pmos["bottom"] + p_height / 2
        for strip in nmos["drains"]:
            cell.strip_via(strip, n_strap)
        for strip in pmos["drains"]:
            cell.strip_via(strip, p_strap)
        out_x = max(nmos["drains"] + pmos["drains"])
        cell.box("Metal2", min(nmos["drains"]) - WIRE / 2, n_strap - WIRE / 2, out_x + WIRE / 2, n_strap + WIRE / 2)
        cell.box("Metal2", min(pmos["drains"]) - WIRE / 2, p_strap - WIRE / 2, out_x + WIRE / 2, p_strap + WIRE / 2)
        cell.box("Metal2", out_x - WIRE / 2, n_strap - WIRE / 2, out_x + WIRE / 2, p_strap + WIRE / 2)
        outputs.append((out_x, n_strap, p_strap))
        x += max(nmos["width"], pmos["width"]) + GAP
    driver_right = x - GAP

    # sample in, on Metal2 from the left edge
    cell.box("Metal2", 0.0, contact_y - WIRE / 2, inputs[0] + WIRE / 2, contact_y + WIRE / 2)
    cell.port("Metal2", 0.2, contact_y, "sample")

    # each inverter's output to the next one's gate, on Metal3
    for column in range(2):
        out_x = outputs[column][0]
        cell.stack(out_x, contact_y, 2, 3)
        cell.stack(inputs[column + 1], contact_y, 2, 3)
        cell.box("Metal3", out_x - WIRE / 2, contact_y - WIRE / 2, inputs[column + 1] + WIRE / 2,
                 contact_y + WIRE / 2)

    # main gate, NMOS and PMOS side by side between the vin and vs spines
    vin_x = driver_right + GAP + SPINE / 2
    n_x = vin_x + SPINE / 2 + GAP
    main_n = cell.mos(n_x, DEVICE_Y, MAIN_N)
    p_x = n_x + main_n["width"] + 2 * GAP
    main_p = cell.mos(p_x, DEVICE_Y, MAIN_P)
    vs_x = p_x + main_p["width"] + GAP + SPINE / 2
    right = vs_x + SPINE / 2 + 1.0

    # comb of Metal2 fingers, vin from the left spine and vs from the right
    pitch = MAIN_H / (2 * STRAPS)
    for index in range(2 * STRAPS):
        y = DEVICE_Y + pitch * (index + 0.5)
        net = "vin" if index % 2 == 0 else "vs"
        for device in (main_n, main_p):
            for strip in device["sources" if net == "vin" else "drains"]:
                cell.strip_via(strip, y)
        if net == "vin":
            cell.box("Metal2", vin_x - SPINE / 2, y - STRAP / 2, vs_x - SPINE / 2 - 0.6, y + STRAP / 2)
        else:
            cell.box("Metal2", vin_x + SPINE / 2 + 0.6, y - STRAP / 2, vs_x + SPINE / 2, y + STRAP / 2)
    cell.box("Metal2", vin_x - SPINE / 2, DEVICE_Y, vin_x + SPINE / 2, top)
    cell.box("Metal2", vs_x - SPINE / 2, DEVICE_Y, vs_x + SPINE / 2, top)
    cell.port("Metal2", vin_x, DEVICE_Y + MAIN_H / 2, "vin")
    cell.port("Metal2", vs_x, DEVICE_Y + MAIN_H / 2, "vs")

    # gate bars over the main fingers, fed on Metal3 from the driver
    for device, column, track in ((main_n, 1, TRACK_N), (main_p, 2, TRACK_P)):
        bar = cell.gate_bar(device, above=True)
        middle = bar[3] - 0.21
        feed_x = device["polys"][0] + 0.6
        cell.stack(feed_x, middle, 1, 2)
        cell.box("Metal2", feed_x - WIRE / 2, middle, feed_x + WIRE / 2, top + track)
        cell.stack(feed_x, top + track, 2, 3)
        out_x, _, p_strap = outputs[column]
        cell.box("Metal2", out_x - WIRE / 2, p_strap, out_x + WIRE / 2, top + track)
        cell.stack(out_x, top + track, 2, 3)
        cell.box("Metal3", out_x - WIRE / 2, top + track - WIRE / 2, feed_x + WIRE / 2, top + track + WIRE / 2)

    # rails, taps and wells
    cell.box("Metal1", 0.0, 0.0, right, RAIL)
    cell.box("Metal1", 0.0, rail_y, right, rail_y + RAIL)
    cell.taps("ptap1", 0.3, right - 0.3, 0.0)
    cell.taps("ntap1", 1.3, driver_right - 0.3, rail_y)
    cell.taps("ntap1", p_x + 0.8, p_x + main_p["width"] - 0.8, rail_y)
    # The kit grows a buried layer 1 um inside any n-well wider than 3 um,
    # and each n-tap brings its own; every tap lies 1.3 um inside the well so
    # that the two merge with no notch.
    well_top = rail_y + RAIL + 1.3
    cell.box("NWell", 0.0, pmos_y - 0.5, driver_right + 1.0, well_top)
    cell.box("NWell", p_x - 0.5, DEVICE_Y - 0.5, p_x + main_p["width"] + 0.5, well_top)
    cell.port("Metal1", 0.2, RAIL / 2, "vss")
    cell.port("Metal1", 0.2, rail_y + RAIL / 2, "vdda")
    return cell


def main():
    cell = draw()
    if sorted(cell.ports) != sorted(PORTS):
        raise ValueError(f"labelled ports {cell.ports}, the subcircuit has {PORTS}")
    gds = os.path.join(ihp.ROOT, "build/gds/sample_switch.gds")
    cell.write(gds)
    cell.picture(gds, os.path.join(ihp.ROOT, "doc/layout_sample_switch.png"))


if __name__ == "__main__":
    main()
