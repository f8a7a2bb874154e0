#!/usr/bin/env python3
"""Liftia tia_bias layout"""

import sys

from layout_common import TAP_HALF, Drawing, Resistor, boxes, generate_devices, union

drawing = Drawing("tia_bias")
rect, label, via1, via3, tap, track, trunk = (drawing.rect, drawing.label, drawing.via1, drawing.via3,
                                              drawing.tap, drawing.track, drawing.trunk)
mos_row, mos_width, draw_tracks, tracks = drawing.mos_row, drawing.mos_width, drawing.draw_tracks, drawing.tracks

# Device cells from the kit's Magic generators
MOS = {
    "mirror_unit": ("pfet_01v8", 12, 1, 4),
    "mirror_dummy": ("pfet_01v8", 12, 1, 2),
    "cascode_unit": ("pfet_01v8_lvt", 6, 0.5, 4),
    "cascode_dummy": ("pfet_01v8_lvt", 6, 0.5, 1),
    "vpc_unit": ("pfet_01v8_lvt", 2, 2, 1),
    "pswitch_unit": ("pfet_01v8", 1, 0.15, 1),
    "pinv_unit": ("pfet_01v8", 2, 0.15, 1),
    "copy_unit": ("nfet_01v8", 2, 1, 1),
    "copy_dummy": ("nfet_01v8", 2, 1, 1),
    "ncascode_unit": ("nfet_01v8", 4, 0.5, 1),
    "ncascode_dummy": ("nfet_01v8", 4, 0.5, 1),
    "vbn_unit": ("nfet_01v8", 4, 1, 1),
    "vbn_dummy": ("nfet_01v8", 4, 1, 1),
    "vbd_unit": ("nfet_01v8", 2, 0.5, 1),
    "vbd_dummy": ("nfet_01v8", 2, 0.5, 1),
    "switch_unit": ("nfet_01v8", 1, 0.15, 1),
    "offin_unit": ("nfet_01v8", 2, 0.15, 1),
    "vbnc_unit": ("nfet_01v8", 1, 2, 1),
}
# The filter resistors are two series halves each, the others whole.
# Each half brings one more end resistance of the kit's model, about 1 % of a filter resistor, which
# moves only the filter's corner. The degeneration resistor stays whole, because vbd's sinks copy its drop.
RES = {
    "rcn_unit": ("0p35", 34),
    "rf_unit": ("0p35", 25),
    "rdeg_unit": ("1p41", 36),
}
OTHER = {"mim": ("cap_mim_m3_1", "w 40 l 40")}

PIN_Y = -1.5
TRUNK_PITCH = 1.0
def resistor_row(name, x_left, y_top, taps, units, levels, gap=0.6):
    """Place resistors left to right with bodies top-aligned.

    Units are (cell, top, bottom). A head on vss is tied to the tap strip beyond it, two neighbours'
    bottom heads on one net are bridged, and every other head goes to a met2 track, the top heads on
    the level given for their net. Returns the middle of every unit.
    """
    fill = {"rpm": [], "psdm": [], "npc": []}
    middles, feet = [], []
    bottoms = [unit[2] for unit in units]
    x = x_left
    for cell, top, bottom in units:
        s = Resistor(drawing.cells[cell])
        ox, oy = x - s.poly[0], y_top - s.poly[3]
        drawing.place(s.cell, ox, oy)
        for layer in fill:
            fill[layer] += [(b[0] + ox, b[1] + oy, b[2] + ox, b[3] + oy) for b in boxes(s.cell, layer)]
        middle = x + s.width / 2
        for net, head, y_tap, y in ((top, s.top, taps[1], s.top[3] - 0.3 - 0.7 * levels.get(top, 0)),
                                    (bottom, s.bottom, taps[0], s.bottom[1] + 0.3)):
            if net == "vss":
                rect("met1", head[0] + ox, min(head[1] + oy, y_tap), head[2] + ox, max(head[3] + oy, y_tap))
            elif bottoms.count(net) < 2:
                via1(middle, y + oy)
                track(name if net == top else name + "_bottom", net, y + oy).reach(middle)
        middles.append(middle)
        feet.append((s.bottom[0] + ox, s.bottom[1] + oy, s.bottom[2] + ox, bottom))
        x += s.width + gap

    # bridge the bottom heads of each series pair
    for (ax0, ay0, _, a), (_, by0, bx1, b) in zip(feet, feet[1:]):
        if a == b:
            rect("met1", ax0, ay0, bx1, ay0 + 0.5)

    # merge the resistor implants across the row
    for layer, found in fill.items():
        rect(layer, *union(found))
    return middles


# Rows as (cell, source, gate, drain), the source stripe on the left
# Reference diodes, vbn's and vbd's, each pair between dummies
REFERENCE = [
    ("vbn_dummy", "vss", "vss", "vss"), ("vbn_unit", "vss", "vbnraw", "vbnraw"),
    ("vbn_unit", "vss", "vbnraw", "vbnraw"), ("vbn_dummy", "vss", "vss", "vss"),
    ("vbd_dummy", "vss", "vss", "vss"), ("vbd_unit", "vdeg", "vbdraw", "vbdraw"),
    ("vbd_unit", "vdeg", "vbdraw", "vbdraw"), ("vbd_dummy", "vss", "vss", "vss")]
# Input copies, xmin (nmid) outside, xmpull (npull) inside, xmpb (nbias) in the middle
COPIES = [
    ("copy_dummy", "vss", "vss", "vss"), ("copy_unit", "vss", "ngate", "nmid"),
    ("copy_unit", "vss", "ngate", "npull"), ("copy_unit", "vss", "ngate", "nbias"),
    ("copy_unit", "vss", "ngate", "npull"), ("copy_unit", "vss", "ngate", "nmid"),
    ("copy_dummy", "vss", "vss", "vss")]
# Their cascodes in the same order, xminc and xmpullc in two units each
CASCODES_N = [
    ("ncascode_dummy", "vss", "vss", "vss"), ("ncascode_unit", "nmid", "ibias", "ngate"),
    ("ncascode_unit", "npull", "ibias", "vbp"), ("ncascode_unit", "nbias", "ibias", "vpc"),
    ("ncascode_unit", "npull", "ibias", "vbp"), ("ncascode_unit", "nmid", "ibias", "ngate"),
    ("ncascode_dummy", "vss", "vss", "vss")]
# Power-down inverters and pull-downs, and the vbnc diode
LOGIC_N = [
    ("vbnc_unit", "vss", "vbnc", "vbnc"), ("switch_unit", "vss", "pdn_t", "vbnc"),
    ("switch_unit", "vss", "pdn", "pdn_b"), ("switch_unit", "vss", "pdn_b", "pdn_t"),
    ("offin_unit", "vss", "pdn_t", "ibias"), ("switch_unit", "vss", "pdn_t", "vbd"),
    ("switch_unit", "vss", "pdn_t", "vbn")]
# vpc diode, power-down pull-ups and the inverters' PMOS
LOGIC_P = [
    ("vpc_unit", "vdd", "vpc", "vpc"), ("pswitch_unit", "vdd", "pdn_b", "vpc"),
    ("pswitch_unit", "vdd", "pdn_b", "vbp"), ("pinv_unit", "vdd", "pdn_b", "pdn_t"),
    ("pinv_unit", "vdd", "pdn", "pdn_b")]
# PMOS mirror units pn pdg pref pc pdg pn, xmpd (pref) and xmpc (pc) in the middle
MIRROR = [("mirror_dummy", "vdd", "vdd", "vdd")] + [
    ("mirror_unit", "vdd", "vbp", net) for net in ("pn", "pdg", "pref", "pc", "pdg", "pn")] + [
    ("mirror_dummy", "vdd", "vdd", "vdd")]
# Their lvt cascodes in the same order, xmpnc and xmpdgc in two units each
CASCODES_P = [("cascode_dummy", "vdd", "vdd", "vdd")] + [
    ("cascode_unit", source, "vpc", drain) for source, drain in
    (("pn", "vbnraw"), ("pdg", "vbdraw"), ("pref", "vbp"), ("pc", "vbnc"), ("pdg", "vbdraw"), ("pn", "vbnraw"))] + [
    ("cascode_dummy", "vdd", "vdd", "vdd")]
# Resistors as (cell, top head, bottom head), the halves of each filter resistor joined at the bottom
RESISTORS = [
    ("rcn_unit", "ibias", "ngate"), ("rdeg_unit", "vdeg", "vss"),
    ("rf_unit", "vbnraw", "rfn_join"), ("rf_unit", "vbn", "rfn_join"),
    ("rf_unit", "vbdraw", "rfd_join"), ("rf_unit", "vbd", "rfd_join")]


def draw():
    # NMOS stack on the left of the lower band, resistors on its right
    # Every row gives each net a track level of its own, so that a trunk can reach it anywhere.
    width_n = max(mos_width(row) for row in (REFERENCE, COPIES, CASCODES_N, LOGIC_N)) + 2.0
    center_n = width_n / 2
    y = [0.0]
    y.append(mos_row("reference", center_n, y[-1], REFERENCE, ["vdeg"], ["vbnraw", "vbdraw"],
                     ["vbnraw", "vbdraw"], below=True))
    y.append(mos_row("copies", center_n, y[-1], COPIES, [], ["nmid", "npull", "nbias"], ["ngate"]))
    y.append(mos_row("ncascode", center_n, y[-1], CASCODES_N, ["nmid", "npull", "nbias"], ["ngate", "vbp", "vpc"],
                     ["ibias"], below=True))
    y.append(mos_row("logic_n", center_n, y[-1], LOGIC_N, [], ["vbnc", "pdn_b", "pdn_t", "ibias", "vbd", "vbn"],
                     ["vbnc", "pdn", "pdn_t", "pdn_b"], below=True, gap=0.8))

    # Resistors top-aligned under the band's top tap
    bodies = [Resistor(drawing.cells[unit[0]]).poly for unit in RESISTORS]
    y_band = max(y[-1], 2 * (TAP_HALF + 0.7) + max(poly[3] - poly[1] for poly in bodies))
    x_res = width_n + 1.0
    heads = resistor_row("resistors", x_res, y_band - TAP_HALF - 0.7, (y[0], y_band), RESISTORS,
                         {"vbn": 1, "vbd": 2})
    right = max(heads[-1] + 1.5, mos_width(MIRROR) + 2.0)
    head = dict(zip((unit[1] for unit in RESISTORS), heads))

    # Substrate taps and rails of the lower band
    for y_tap in y[1:-1]:
        tap(0, width_n, y_tap)
    for y_tap in (y[0], y_band):
        tap(0, right, y_tap)
    for x in (0, width_n - 0.5):
        rect("met1", x, y[0], x + 0.5, y[-1])
    rect("met1", right - 0.5, y[0], right, y_band)
    if y[-1] < y_band:
        tap(0, width_n, y[-1])
        rect("met1", 0, y[-1], 0.5, y_band)

    # PMOS band in one n-well: logic, mirror, cascodes
    # The cascodes sit right over the mirror in the same order.
    y_well = y_band + 1.1
    center_p = right / 2
    z = [y_well]
    z.append(mos_row("logic_p", 1.0 + mos_width(LOGIC_P) / 2, z[-1], LOGIC_P, [], ["vpc", "vbp", "pdn_t", "pdn_b"],
                     ["vpc", "pdn_b", "pdn"], rail="vdd", below=True))
    z.append(mos_row("mirror", center_p, z[-1], MIRROR, [], ["pn", "pdg", "pref", "pc"], ["vbp"], rail="vdd"))
    z.append(mos_row("cascode", center_p, z[-1], CASCODES_P, ["pn", "pdg", "pref", "pc"],
                     ["vbnraw", "vbdraw", "vbp", "vbnc"], ["vpc"], rail="vdd"))
    for y_tap in z:
        tap(0, right, y_tap, implant="nsdm")
    for x in (0, right - 0.5):
        rect("met1", x, z[0], x + 0.5, z[-1])
    rect("nwell", -0.2, z[0] - TAP_HALF - 0.2, right + 0.2, z[-1] + TAP_HALF + 0.2)

    # Trunks on a fixed pitch over the NMOS stack
    slot = iter(1.2 + TRUNK_PITCH * i for i in range(40))
    supply = track("well", "vdd", y_well)
    x = next(slot)
    via1(x, y_well)
    supply.reach(x)
    trunk("vdd", x, [("well", "vdd")], pin=PIN_Y)
    trunk("pdn", next(slot), [("logic_n_gate", "pdn"), ("logic_p_gate", "pdn")], pin=PIN_Y)
    trunk("vbnc", next(slot), [("logic_n", "vbnc"), ("logic_n_gate", "vbnc"), ("cascode", "vbnc")], pin=PIN_Y)
    trunk("pdn_b", next(slot), [("logic_n", "pdn_b"), ("logic_n_gate", "pdn_b"), ("logic_p", "pdn_b"),
                               ("logic_p_gate", "pdn_b")])
    trunk("pdn_t", next(slot), [("logic_n", "pdn_t"), ("logic_n_gate", "pdn_t"), ("logic_p", "pdn_t")])
    trunk("vbp", next(slot), [("ncascode", "vbp"), ("logic_p", "vbp"), ("mirror_gate", "vbp"), ("cascode", "vbp")])
    trunk("vpc", next(slot), [("ncascode", "vpc"), ("logic_p", "vpc"), ("logic_p_gate", "vpc"),
                             ("cascode_gate", "vpc")])
    for net in ("nmid", "npull", "nbias"):
        trunk(net, next(slot), [("copies", net), ("ncascode", net)])
    for net in ("pn", "pdg", "pref", "pc"):
        trunk(net, next(slot), [("mirror", net), ("cascode", net)])

    trunk("ibias", next(slot), [("ncascode_gate", "ibias"), ("logic_n", "ibias"), ("resistors", "ibias")],
         pin=PIN_Y)

    # Trunks at the resistors' heads
    trunk("ngate", head["ibias"], [("copies_gate", "ngate"), ("ncascode", "ngate"), ("resistors_bottom", "ngate")])
    trunk("vdeg", head["vdeg"], [("reference", "vdeg"), ("resistors", "vdeg")])
    for net in ("vbnraw", "vbdraw"):
        trunk(net, head[net], [("reference", net), ("reference_gate", net), ("resistors", net), ("cascode", net)])

    # Filter capacitors right of the band, stacked, bottom plates on a vss strip
    # The top plates reach their trunks on met4 across the strip, so that the strip can join both
    # bottom plates on met3.
    mim = drawing.cells["mim"]
    plate = union(boxes(mim, "met3"))
    top_plate = union([b for b in boxes(mim, "met4") if b[0] < 0])
    x_vbd, x_vbn = right + 1.0, right + 1.7
    strip = (x_vbn + 0.6, x_vbn + 1.6)
    cx = strip[1] - plate[0]
    y_low = PIN_Y + 1.0 - plate[1]
    y_high = y_low + plate[3] - plate[1] + 1.2
    for cy in (y_low, y_high):
        drawing.place(mim, cx, cy)
    rect("met3", strip[0], PIN_Y - 0.2, strip[1], y_high + plate[3])
    label("vss", "met3", (strip[0] + strip[1]) / 2, PIN_Y)

    # Row vss to the strip along the bottom tap
    ground = track("base", "vss", y[0])
    via1(right - 0.25, y[0])
    ground.reach(right - 0.25)
    ground.reach(strip[0] + 0.2)
    drawing.via2(strip[0] + 0.2, y[0])

    # Filtered outputs, each from its resistor and pull-down to its capacitor's top plate
    for net, x, cy in (("vbn", x_vbn, y_low), ("vbd", x_vbd, y_high)):
        trunk(net, x, [("resistors", net), ("logic_n", net)], pin=PIN_Y)
        rect("met3", x - 0.2, PIN_Y, x + 0.2, cy)
        via3(x, cy)
        rect("met4", x - 0.2, cy - 1.0, cx + top_plate[0] + 0.5, cy + 1.0)

    draw_tracks()


def main():
    print("layout: generating device cells with Magic")
    drawing.cells = generate_devices("tia_bias", MOS, RES, OTHER)
    print("layout: placing and wiring tia_bias")
    draw()
    drawing.write()


if __name__ == "__main__":
    sys.exit(main())
