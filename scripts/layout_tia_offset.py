#!/usr/bin/env python3
"""Liftia tia_offset layout"""

import sys

from layout_common import TAP_HALF, Drawing, Mos, Resistor, boxes, generate_devices, union

drawing = Drawing("tia_offset")
rect, label, via1, via2, via3, tap, track, trunk = (drawing.rect, drawing.label, drawing.via1, drawing.via2,
                                                    drawing.via3, drawing.tap, drawing.track, drawing.trunk)
mos_row, res_row, res_width, mos_width = drawing.mos_row, drawing.res_row, drawing.res_width, drawing.mos_width
lying_resistor, middle, between, tracks = drawing.lying_resistor, drawing.middle, drawing.between, drawing.tracks

# Device cells from the kit's Magic generators
MOS = {
    "pair_unit": ("nfet_01v8_lvt", 10, 8, 2),
    "pair_dummy": ("nfet_01v8_lvt", 10, 8, 1),
    "mirror_unit": ("nfet_01v8", 0.7, 16, 1),
    "mirror_dummy": ("nfet_01v8", 0.7, 16, 1),
    "tail_unit": ("nfet_01v8", 0.6, 1, 1),
    "load_bias_unit": ("nfet_01v8", 2, 1, 1),
    "shift_bias_unit": ("nfet_01v8", 4, 1, 1),
    "cascode_unit": ("nfet_01v8", 2, 0.5, 1),
    "load_cascode_unit": ("nfet_01v8", 4, 0.5, 1),
    "drive_unit": ("nfet_01v8", 4, 1, 8),
    "sink_unit": ("nfet_01v8", 6, 1, 1),
    "sink_dummy": ("nfet_01v8", 6, 1, 1),
    "sec_unit": ("nfet_01v8", 2.7, 0.15, 1),
    "sec_dummy": ("nfet_01v8", 2.7, 0.15, 1),
    "ovl_unit": ("nfet_01v8", 6.3, 0.15, 1),
    "ovl_dummy": ("nfet_01v8", 6.3, 0.15, 1),
    "logic_n_unit": ("nfet_01v8", 1, 0.15, 1),
    "pass_n_unit": ("nfet_01v8", 2, 0.15, 1),
    "shift_unit": ("nfet_01v8_lvt", 4, 1, 1),
    "pre_cascode_unit": ("nfet_01v8_lvt", 6, 0.15, 1),
    "monitor_cascode_unit": ("nfet_01v8_lvt", 8, 0.15, 1),
    "fold_unit": ("pfet_01v8_lvt", 2, 20, 1),
    "fold_diode_unit": ("pfet_01v8_lvt", 1.2, 20, 1),
    "cascode_p_unit": ("pfet_01v8_lvt", 2, 1, 1),
    "load_p_unit": ("pfet_01v8_lvt", 2.5, 2, 1),
    "drive_p_unit": ("pfet_01v8_lvt", 5, 2, 8),
    "divider_unit": ("pfet_01v8_lvt", 8, 4, 1),
    "divider_dummy": ("pfet_01v8_lvt", 8, 4, 1),
    "cascode_diode_unit": ("pfet_01v8", 8, 16, 2),
    "pass_p_unit": ("pfet_01v8", 4, 0.15, 1),
    "logic_p_unit": ("pfet_01v8", 2, 0.15, 1),
    "off_p_unit": ("pfet_01v8", 1, 0.15, 1),
}
RES = {
    "sink_res_unit": ("5p73", 16.4),
    "ovl_copy_unit": ("5p73", 23.98),
    "sec_copy_unit": ("5p73", 57.66),
    "input_unit": ("0p35", 4.8),
    "zero_unit": ("1p41", 5.5),
    "pre_unit": ("1p41", 20),
}
# the Miller capacitor as a 4 x 4 array of 28.5 x 28.25 um units, and the sg filter whole
MIM = {
    "miller": ("cap_mim_m3_1", "w 28.5 l 28.25 nx 4 ny 4"),
    "filter": ("cap_mim_m3_1", "w 39 l 39"),
}

# Row units as (cell, source, gate, drain), the source stripe on the left
PAIR_A = [("pair_dummy", "vss", "vss", "vss"), ("pair_unit", "tail", "gp", "f1"), ("pair_unit", "tail", "gn", "f2"),
          ("pair_dummy", "vss", "vss", "vss")]
PAIR_B = [PAIR_A[0], PAIR_A[2], PAIR_A[1], PAIR_A[3]]
MIRROR_A = [("mirror_dummy", "vss", "vss", "vss"), ("mirror_unit", "vss", "d2", "d2"),
            ("mirror_unit", "vss", "d2", "o1"), ("mirror_dummy", "vss", "vss", "vss")]
MIRROR_B = [MIRROR_A[0], MIRROR_A[2], MIRROR_A[1], MIRROR_A[3]]
BIAS = [
    # vbn copies for the tail, the fold bias, the cascode bias, the output load and the follower
    ("tail_unit", "vss", "vbn", "tail"), ("tail_unit", "vss", "vbn", "vbpc"), ("shift_bias_unit", "vss", "vbn", "sg3"),
    ("tail_unit", "vss", "vbn", "pbn"), ("cascode_unit", "pbn", "vbnc", "pb"),
    ("load_bias_unit", "vss", "vbn", "pln"), ("load_cascode_unit", "pln", "vbnc", "pbl"),
    # copy of the replica's pre-offset sink
    ("cascode_unit", "sprec", "vbd", "pdiode_c"), ("cascode_unit", "sprec", "vbd", "pdiode_c"),
    ("cascode_unit", "sprec", "vbd", "pdiode_c"),
    # second stage
    ("drive_unit", "vss", "o1", "ctl")]
LOGIC_N = [
    # pdn and lowgain buffers
    ("logic_n_unit", "vss", "pdn", "pdn_b"), ("logic_n_unit", "vss", "pdn_b", "pdn_t"),
    ("logic_n_unit", "vss", "lowgain", "lg_b"), ("logic_n_unit", "vss", "lg_b", "lg_t"),
    # power-down pull-downs
    ("logic_n_unit", "vss", "pdn_t", "ctl"), ("logic_n_unit", "vss", "pdn_t", "sg"),
    ("logic_n_unit", "vss", "pdn_t", "sg2"), ("logic_n_unit", "vss", "pdn_t", "sg3"),
    # pass gates of the second section's gate
    ("pass_n_unit", "sg2", "lg_t", "sg"), ("pass_n_unit", "sg2", "lg_b", "sg3"),
    # follower and the monitor cascodes, lvt at the end of the row
    ("shift_unit", "sg3", "sg", "vdd"), ("pre_cascode_unit", "pdiode_c", "vcas", "pdiode"),
    ("monitor_cascode_unit", "xcopy", "vcas", "imon")]
FOLD_A = [("fold_diode_unit", "vdd", "pb", "pb"), ("fold_unit", "vdd", "pb", "f1"), ("fold_unit", "vdd", "pb", "f2"),
          ("fold_diode_unit", "vdd", "pb", "pb")]
FOLD_B = [FOLD_A[0], FOLD_A[2], FOLD_A[1], FOLD_A[3]]
MIDDLE_P = [("cascode_p_unit", "f1", "vbpc", "o1"), ("cascode_p_unit", "f2", "vbpc", "d2"),
            ("load_p_unit", "vdd", "pbl", "pbl"), ("drive_p_unit", "vdd", "pbl", "ctl")]
DIVIDER = ([("divider_dummy", "vdd", "vdd", "vdd")] + [("divider_unit", "vdd", "pdiode", "pdiode")] * 5 +
           [("divider_unit", "vdd", "pdiode", "xcopy")] + [("divider_unit", "vdd", "pdiode", "pdiode")] * 5 +
           [("divider_dummy", "vdd", "vdd", "vdd")])
LOGIC_P = [
    ("cascode_diode_unit", "vdd", "vbpc", "vbpc"),
    ("pass_p_unit", "sg2", "lg_b", "sg"), ("pass_p_unit", "sg2", "lg_t", "sg3"),
    ("logic_p_unit", "vdd", "pdn", "pdn_b"), ("logic_p_unit", "vdd", "pdn_b", "pdn_t"),
    ("logic_p_unit", "vdd", "lowgain", "lg_b"), ("logic_p_unit", "vdd", "lg_b", "lg_t"),
    ("off_p_unit", "vdd", "pdn_b", "pb"), ("off_p_unit", "vdd", "pdn_b", "pbl"), ("off_p_unit", "vdd", "pdn_b", "pdiode")]


def copy_chain():
    """Series copies of the sink resistor, the sink's own resistor in the middle."""
    nodes = ["scopy"] + [f"rcopy{i}" for i in range(1, 10)] + ["vss"]
    units = []
    for i in range(10):
        low, high = (nodes[i], nodes[i + 1]) if i % 2 == 0 else (nodes[i + 1], nodes[i])
        units.append(("sink_res_unit", low, high))
    return ([("sink_res_unit", "vss", "vss")] + units[:5] + [("sink_res_unit", "ssink", "vss")] + units[5:] +
            [("sink_res_unit", "vss", "vss")])


def on_grid(s, x_left):
    """Left end of a lying resistor that puts the vias on its left head on the 5 nm grid."""
    head = x_left + s.poly[3] - (s.top[1] + s.top[3]) / 2
    return x_left + round(head / 0.01) * 0.01 - head


def narrow_resistor(row, x, y_tap, bottom_net, top_net):
    """Place one input resistor upright, each head on one via under its own track.

    The heads of a 0.35 um resistor are narrower than the via pads that res_row puts beside each other.
    """
    s = Resistor(drawing.cells["input_unit"])
    y_poly = y_tap + TAP_HALF + 0.7
    ox, oy = x - (s.poly[0] + s.poly[2]) / 2, y_poly - s.poly[1]
    drawing.place(s.cell, ox, oy)
    for net, head in ((bottom_net, s.bottom), (top_net, s.top)):
        wire = track(f"{row}_{'bottom' if head is s.bottom else 'top'}", net, (head[1] + head[3]) / 2 + oy)
        via1(x, wire.y)
        wire.reach(x)
    drawing.placed[row] = [(x - s.width / 2, x + s.width / 2)]
    return y_poly + s.poly[3] - s.poly[1] + 0.7 + TAP_HALF


def draw():
    half = 44.0
    y0 = 0.0
    pins = {}

    # Monitor copy of the second section's resistor, on its side
    s = Resistor(drawing.cells["sec_copy_unit"])
    y_lying = y0 + TAP_HALF + 0.7 + (s.poly[2] - s.poly[0]) / 2
    lying_resistor("sec_copy_unit", on_grid(s, -half + 2.0), track("sec_copy", "sscopy", y_lying), y0)
    y1 = y_lying + (s.poly[2] - s.poly[0]) / 2 + 0.7 + TAP_HALF

    # Sink resistor among its ten series copies, then the sections' resistors with the overload copy
    chain = copy_chain()
    y2 = res_row("chain", -res_width("sink_res_unit", len(chain)) / 2, y1, chain,
                 [("scopy", "rcopy2", "rcopy4", "ssink", "rcopy6", "rcopy8")],
                 [("rcopy1", "rcopy3", "rcopy5", "rcopy7", "rcopy9")])
    sections = ([("sink_res_unit", "vss", "vss")] + [("sink_res_unit", "ssec", "vss")] * 3 +
                [("sink_res_unit", "sovl", "vss")] * 7 + [("ovl_copy_unit", "socopy", "vss"),
                                                          ("sink_res_unit", "vss", "vss")])
    y3 = res_row("sections", -res_width("sink_res_unit", len(sections)) / 2, y2, sections,
                 [("ssec", "sovl", "socopy")], [])

    # Loop sink and its sections, each with its monitor copy in the middle of the row
    y4 = mos_row("sink", 0, y3, [("sink_dummy", "vss", "vss", "vss")] + [("sink_unit", "ssink", "sg", "drain")] * 5 +
                 [("sink_unit", "scopy", "sg", "xcopy")] + [("sink_unit", "ssink", "sg", "drain")] * 5 +
                 [("sink_dummy", "vss", "vss", "vss")], ["ssink", "scopy"], ["drain", "xcopy"], ["sg"])
    y5 = mos_row("sec", 0, y4, [("sec_dummy", "vss", "vss", "vss")] + [("sec_unit", "ssec", "sg2", "drain")] * 5 +
                 [("sec_unit", "sscopy", "sg2", "xcopy")] + [("sec_unit", "ssec", "sg2", "drain")] * 5 +
                 [("sec_dummy", "vss", "vss", "vss")], ["ssec", "sscopy"], ["drain", "xcopy"], ["sg2"])
    y6 = mos_row("ovl", 0, y5, [("ovl_dummy", "vss", "vss", "vss")] + [("ovl_unit", "sovl", "sg3", "drain")] * 5 +
                 [("ovl_unit", "socopy", "sg3", "xcopy")] + [("ovl_unit", "sovl", "sg3", "drain")] * 5 +
                 [("ovl_dummy", "vss", "vss", "vss")], ["sovl", "socopy"], ["drain", "xcopy"], ["sg3"])

    # Bias copies and the second stage on the left, logic and cascodes on the right
    y_bias = mos_row("bias", -half + 1.0 + mos_width(BIAS) / 2, y6, BIAS, [],
                     ["tail", "vbpc", "sg3", "pbn", "pb", "pln", "pbl", "sprec", "pdiode_c", "ctl"],
                     ["vbn", "vbnc", "vbd", "o1"], below=True)
    y_logic = mos_row("logic_n", half - 1.0 - mos_width(LOGIC_N) / 2, y6, LOGIC_N, [],
                      ["pdn_b", "pdn_t", "lg_b", "lg_t", "ctl", "sg", "sg2", "sg3", "vdd", "pdiode_c", "pdiode",
                       "xcopy", "imon"], ["pdn", "lowgain", "pdn_t", "sg", "vcas", "pdn_b", "lg_b", "lg_t"],
                      below=True)
    y7 = max(y_bias, y_logic)

    # First stage mirror and input pair, each a common-centroid quad
    # The mirror's units are too narrow for two drain tracks over them, so both run under the row.
    y8 = mos_row("mirror_a", 0, y7, MIRROR_A, [], ["d2", "o1"], ["d2"], below=True)
    y9 = mos_row("mirror_b", 0, y8, MIRROR_B, [], ["d2", "o1"], ["d2"], below=True)
    y10 = mos_row("pair_a", 0, y9, PAIR_A, ["tail"], ["f1", "f2"], ["gp", "gn"])
    y11 = mos_row("pair_b", 0, y10, PAIR_B, ["tail"], ["f1", "f2"], ["gp", "gn"])

    # Input resistors, the zero resistor and the pre-offset copy's resistor on its side
    y12 = max(narrow_resistor("input_n", -24.3, y11, "senn", "gn"), narrow_resistor("input_p", -21.3, y11, "senp", "gp"),
              res_row("zero", 10.0, y11, [("zero_unit", "o1", "cz")], ["o1"], ["cz"]))
    s = Resistor(drawing.cells["pre_unit"])
    lying_resistor("pre_unit", on_grid(s, 15.0), track("pre", "sprec", y11 + TAP_HALF + 0.7 + (s.poly[2] - s.poly[0]) / 2), y11)

    # Substrate taps and rails
    n_taps = [y0, y1, y2, y3, y4, y5, y6, y7, y8, y9, y10, y11, y12]
    for y in n_taps:
        tap(-half, half, y)
    for x in (-half, half - 0.5):
        rect("met1", x, y0, x + 0.5, y12)
    label("vss", "met1", -half + 0.25, y0)

    # PMOS rows in one n-well
    y_well = y12 + 1.1
    z1 = mos_row("fold_a", 0, y_well, FOLD_A, [], ["f1", "f2", "pb"], ["pb"], rail="vdd")
    z2 = mos_row("fold_b", 0, z1, FOLD_B, [], ["f1", "f2", "pb"], ["pb"], rail="vdd")
    z3 = mos_row("divider", 0, z2, DIVIDER, [], ["pdiode", "xcopy"], ["pdiode"], rail="vdd")
    z_middle = mos_row("middle_p", -half + 1.0 + mos_width(MIDDLE_P) / 2, z3, MIDDLE_P, [],
                       ["f1", "o1", "f2", "d2", "pbl", "ctl"], ["vbpc", "pbl"], rail="vdd", below=True)
    z_logic = mos_row("logic_p", half - 1.0 - mos_width(LOGIC_P) / 2, z3, LOGIC_P, [],
                      ["vbpc", "sg", "sg2", "sg3", "pdn_b", "pdn_t", "lg_b", "lg_t", "pb", "pbl", "pdiode"],
                      ["vbpc", "pdn", "lowgain", "lg_b", "lg_t", "pdn_b"], rail="vdd", below=True)
    z4 = max(z_middle, z_logic)
    p_taps = [y_well, z1, z2, z3, z4]
    for y in p_taps:
        tap(-half, half, y, implant="nsdm")
    for x in (-half, half - 0.5):
        rect("met1", x, y_well, x + 0.5, z4)
    rect("nwell", -half - 0.2, y_well - TAP_HALF - 0.2, half + 0.2, z4 + TAP_HALF + 0.2)

    return half, y_well, [y0, y1, y12]


def place_capacitors(half, y_base):
    """Place the Miller array and the sg filter right of the rows, and join their plates."""
    x_left = half + 3.0

    # Miller array with its bottom plates joined in one met3 sheet and its top plates by a met4 bar above
    cell = drawing.cells["miller"]
    (cx0, cy0), (cx1, cy1) = cell.bounding_box()
    ox, oy = x_left - cx0, y_base - cy0
    drawing.place(cell, ox, oy)
    plates = union(boxes(cell, "met3"))
    rect("met3", plates[0] + ox, plates[1] + oy, plates[2] + ox, plates[3] + oy)
    # The top plates' strips stick out above the array, while the bottom plates' strips on met4 run its full
    # height and stay clear of the bar.
    strips = [b for b in boxes(cell, "met4") if b[3] >= cy1 - 0.01 and b[1] > cy1 - 2]
    y_bar = cy1 + oy + 0.3
    for x0, _, x1, _ in strips:
        rect("met4", x0 + ox, cy1 + oy - 0.1, x1 + ox, y_bar + 0.5)
    rect("met4", min(b[0] for b in strips) + ox, y_bar, max(b[2] for b in strips) + ox, y_bar + 1.0)

    # sg filter over it
    cell = drawing.cells["filter"]
    (fx0, fy0), (fx1, fy1) = cell.bounding_box()
    fox, foy = x_left - fx0, y_bar + 3.0 - fy0
    drawing.place(cell, fox, foy)
    top = [b for b in boxes(cell, "met4") if b[2] - b[0] > 1][0]
    return {"miller": (x_left, y_bar + 0.5, min(b[0] for b in strips) + ox),
            "filter": (x_left, foy + fy0, foy + fy1, top[0] + fox)}


def connect(half, y_well, taps, caps):
    """Vertical met3 wires between the rows, the plates of both capacitors and the pins."""
    x_left, y_bar, x_bar = caps["miller"]
    _, y_filter_low, y_filter_high, x_filter_top = caps["filter"]

    # Resistor heads up to their rows
    trunk("sscopy", -36.0, [("sec_copy", "sscopy"), ("sec", "sscopy")])
    trunk("sprec", 13.0, [("pre", "sprec"), ("bias", "sprec")])
    trunk("scopy", middle("chain", 1), [("chain_bottom", "scopy"), ("sink", "scopy")])
    trunk("ssink", middle("chain", 6), [("chain_bottom", "ssink"), ("sink", "ssink")])
    trunk("ssec", middle("sections", 3), [("sections_bottom", "ssec"), ("sec", "ssec")])
    trunk("sovl", middle("sections", 4), [("sections_bottom", "sovl"), ("ovl", "sovl")])
    trunk("socopy", middle("sections", 11), [("sections_bottom", "socopy"), ("ovl", "socopy")])

    # Sink rows and the monitor
    trunk("xcopy", 16.0, [("sink", "xcopy"), ("sec", "xcopy"), ("ovl", "xcopy"), ("logic_n", "xcopy"),
                         ("divider", "xcopy")])
    trunk("pdiode", 17.0, [("logic_n", "pdiode"), ("divider", "pdiode"), ("divider_gate", "pdiode"),
                          ("logic_p", "pdiode")])
    trunk("pdiode_c", -1.0, [("bias", "pdiode_c"), ("logic_n", "pdiode_c")])
    trunk("sg3", 20.0, [("ovl_gate", "sg3"), ("bias", "sg3"), ("logic_n", "sg3"), ("logic_p", "sg3")])

    # First stage
    trunk("gp", middle("input_p", 0), [("pair_a_gate", "gp"), ("pair_b_gate", "gp"), ("input_p_top", "gp")])
    trunk("gn", middle("input_n", 0), [("pair_a_gate", "gn"), ("pair_b_gate", "gn"), ("input_n_top", "gn")])
    trunk("tail", -30.5, [("bias", "tail"), ("pair_a", "tail"), ("pair_b", "tail")])
    trunk("f1", -27.5, [("pair_a", "f1"), ("pair_b", "f1"), ("fold_a", "f1"), ("fold_b", "f1"), ("middle_p", "f1")])
    trunk("f2", -28.3, [("pair_a", "f2"), ("pair_b", "f2"), ("fold_a", "f2"), ("fold_b", "f2"), ("middle_p", "f2")])
    trunk("o1", -13.0, [("bias_gate", "o1"), ("mirror_a", "o1"), ("mirror_b", "o1"), ("zero_bottom", "o1"),
                       ("middle_p", "o1")])
    trunk("d2", -12.2, [("mirror_a", "d2"), ("mirror_a_gate", "d2"), ("mirror_b", "d2"), ("mirror_b_gate", "d2"),
                       ("middle_p", "d2")])
    trunk("pb", -6.0, [("bias", "pb"), ("fold_a", "pb"), ("fold_a_gate", "pb"), ("fold_b", "pb"),
                      ("fold_b_gate", "pb"), ("logic_p", "pb")])
    trunk("pbl", -7.0, [("bias", "pbl"), ("middle_p", "pbl"), ("middle_p_gate", "pbl"), ("logic_p", "pbl")])
    trunk("vbpc", -16.5, [("bias", "vbpc"), ("middle_p_gate", "vbpc"), ("logic_p", "vbpc"),
                         ("logic_p_gate", "vbpc")])

    # Logic between the NMOS and PMOS rows
    trunk("pdn_b", 28.2, [("logic_n", "pdn_b"), ("logic_n_gate", "pdn_b"), ("logic_p", "pdn_b"),
                         ("logic_p_gate", "pdn_b")])
    trunk("pdn_t", 30.8, [("logic_n", "pdn_t"), ("logic_n_gate", "pdn_t"), ("logic_p", "pdn_t")])
    trunk("lg_b", 32.0, [("logic_n", "lg_b"), ("logic_n_gate", "lg_b"), ("logic_p", "lg_b"), ("logic_p_gate", "lg_b")])
    trunk("lg_t", 33.0, [("logic_n", "lg_t"), ("logic_n_gate", "lg_t"), ("logic_p", "lg_t"), ("logic_p_gate", "lg_t")])

    # Miller capacitor: its top plate from the zero resistor on met4, its bottom plate on a met2 track
    # The track crosses the copy resistors' bodies, where no other met2 runs.
    trunk("cz", 10.7, [("zero_top", "cz")], reach=[y_bar])
    via3(10.7, y_bar)
    rect("met4", 10.7 - 0.5, y_bar - 0.5, x_bar + 0.5, y_bar + 0.5)
    y_ctl = 18.0
    plate = track("miller", "ctl", y_ctl)
    x_via = x_left - 1.25
    rect("met3", x_via - 0.4, y_ctl - 0.5, x_left + 0.5, y_ctl + 0.5)
    via2(x_via, y_ctl)
    plate.reach(x_via)

    # sg filter: its top plate to sg on met4, its bottom plate to the vss rail through a via stack
    y_sg = (y_filter_low + y_filter_high) / 2
    rect("met4", 24.0 - 0.5, y_sg - 0.5, x_filter_top + 0.5, y_sg + 0.5)
    via3(24.0, y_sg)
    y_stack = y_filter_low + 2.0
    x_stack = half - 0.25
    rect("met3", x_stack - 0.2, y_stack - 0.5, x_left + 0.5, y_stack + 0.5)
    via2(x_stack, y_stack)
    rect("met2", x_stack - 0.2, y_stack - 0.2, x_stack + 0.2, y_stack + 0.2)
    via1(x_stack, y_stack)
    if y_stack > taps[-1]:
        raise SystemExit("layout: the sg filter's vss stack lies above the vss rail")

    # Supplies
    ground = track("base", "vss", taps[0])
    via1(-half + 1.0, taps[0])
    ground.reach(-half + 1.0)
    supply = track("well", "vdd", y_well)
    via1(40.0, y_well)
    supply.reach(40.0)

    # Ports, each on a trunk that runs down to the bottom edge
    (_, y_bottom), _ = drawing.top.bounding_box()
    ports = [
        ("vss", -half + 1.0, [("base", "vss")]),
        ("vbn", -42.0, [("bias_gate", "vbn")]),
        ("vbnc", -41.0, [("bias_gate", "vbnc")]),
        ("vbd", -40.0, [("bias_gate", "vbd")]),
        ("senn", -25.2, [("input_n_bottom", "senn")]),
        ("senp", -20.4, [("input_p_bottom", "senp")]),
        ("ctl", -15.0, [("miller", "ctl"), ("bias", "ctl"), ("logic_n", "ctl"), ("middle_p", "ctl")]),
        ("drain", 15.0, [("sink", "drain"), ("sec", "drain"), ("ovl", "drain")]),
        ("sg", 24.0, [("sink_gate", "sg"), ("logic_n", "sg"), ("logic_n_gate", "sg"), ("logic_p", "sg")]),
        ("sg2", 25.0, [("sec_gate", "sg2"), ("logic_n", "sg2"), ("logic_p", "sg2")]),
        ("pdn", 27.0, [("logic_n_gate", "pdn"), ("logic_p_gate", "pdn")]),
        ("lowgain", 29.5, [("logic_n_gate", "lowgain"), ("logic_p_gate", "lowgain")]),
        ("vdd", 40.0, [("logic_n", "vdd"), ("well", "vdd")]),
        ("vcas", 41.0, [("logic_n_gate", "vcas")]),
        ("imon", 42.0, [("logic_n", "imon")]),
    ]
    # Each trunk reaches 0.2 um under the old bottom edge, which becomes the new one.
    y_edge = y_bottom - 0.2
    pins = {}
    for net, x, keys in ports:
        trunk(net, x, keys, reach=[y_bottom])
        label(net, "met3", x, y_edge + 0.5)
        pins[net] = (x, y_edge + 0.5)
    return pins


def main():
    print("layout: generating device cells with Magic")
    drawing.cells = generate_devices("tia_offset", MOS, RES, MIM)
    print("layout: placing and wiring tia_offset")
    half, y_well, taps = draw()
    caps = place_capacitors(half, taps[0])
    pins = connect(half, y_well, taps, caps)
    drawing.draw_tracks()
    out = drawing.write()
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"layout: bounding box ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f})")
    for net, (x, y) in pins.items():
        print(f"layout: pin {net} on met3 at ({x:.2f}, {y:.2f})")
    return 0 if out else 1


if __name__ == "__main__":
    sys.exit(main())
