#!/usr/bin/env python3
"""Liftia tia_core layout"""

import sys

from layout_common import TAP_HALF, Drawing, generate_devices

drawing = Drawing("tia_core")
rect, label, via1, tap, track, trunk = (drawing.rect, drawing.label, drawing.via1, drawing.tap,
                                        drawing.track, drawing.trunk)
mos_row, res_row, res_width, mos_width = drawing.mos_row, drawing.res_row, drawing.res_width, drawing.mos_width
lone_resistor, lying_resistor = drawing.lone_resistor, drawing.lying_resistor
middle, between, draw_tracks, tracks = drawing.middle, drawing.between, drawing.draw_tracks, drawing.tracks

# Device cells from the kit's Magic generators
MOS = {
    "m1_unit": ("nfet_01v8_lvt", 5, 0.15, 4),
    "m1_dummy": ("nfet_01v8_lvt", 5, 0.15, 2),
    "mb_unit": ("nfet_01v8_lvt", 4, 0.15, 2),
    "mb_dummy": ("nfet_01v8_lvt", 4, 0.15, 2),
    "ms6_unit": ("nfet_01v8", 2, 0.5, 6),
    "ms5_unit": ("nfet_01v8", 2, 0.5, 5),
    "ms_dummy": ("nfet_01v8", 2, 0.5, 1),
    "pre_unit": ("nfet_01v8", 2, 0.5, 3),
    "sw_unit": ("nfet_01v8", 2.5, 0.15, 2),
    "sw_dummy": ("nfet_01v8", 2.5, 0.15, 2),
    "clamp_unit": ("pfet_01v8", 2, 0.15, 6),
    "shunt_unit": ("pfet_01v8", 2, 0.15, 2),
    "clamp_dummy": ("pfet_01v8", 2, 0.15, 2),
    "pdnn_unit": ("nfet_01v8", 1, 0.15, 1),
    "pdnp_unit": ("pfet_01v8", 2, 0.15, 1),
    "pair_unit": ("nfet_01v8_lvt", 5, 0.5, 4),
    "pair_dummy": ("nfet_01v8_lvt", 5, 0.5, 2),
    "tail_unit": ("nfet_01v8", 4, 1, 4),
    "tail_dummy": ("nfet_01v8", 4, 1, 1),
    "logic_n_unit": ("nfet_01v8", 1, 0.15, 1),
    "logic_p_unit": ("pfet_01v8", 2, 0.15, 1),
    "sense_unit": ("nfet_01v8", 2, 0.5, 1),
    "pullup_unit": ("pfet_01v8", 0.42, 8, 1),
    "floor_n_unit": ("nfet_01v8", 2, 1, 2),
    "floor_copy_unit": ("nfet_01v8", 2, 1, 3),
    "floor_copy2_unit": ("nfet_01v8", 2.7, 0.15, 1),
    "floor_switch_unit": ("nfet_01v8", 2, 0.15, 1),
    "floor_p_unit": ("pfet_01v8", 2, 1, 1),
    "floor_p_dummy": ("pfet_01v8", 2, 1, 1),
}
# rs, rb, re and rd units are the series halves of tia_rgc, while rpre, rl and the floor resistors are whole
RES = {
    "rs_unit": ("5p73", 5.61),
    "rb_unit": ("1p41", 7.4),
    "rpre_unit": ("1p41", 20),
    "re_unit": ("1p41", 2.05),
    "rd_unit": ("5p73", 12.86),
    "rl_unit": ("5p73", 11.14),
    "rfc_unit": ("0p69", 20.15),
    "rfc2_unit": ("0p69", 5.97),
}


# Band units as (cell, source, gate, drain), the source stripe on the left
LOGIC_N = [
    # lowgain inverters
    ("logic_n_unit", "vss", "lowgain", "hioff"), ("logic_n_unit", "vss", "hioff", "hion"),
    # replica clamp's NOR
    ("logic_n_unit", "vss", "pdn", "rcl"), ("logic_n_unit", "rcl", "nbg", "vss"),
    # main clamp's latch and its inverter
    ("logic_n_unit", "vss", "pdn", "mcl"), ("logic_n_unit", "mcl", "nbg", "vss"),
    ("logic_n_unit", "vss", "trip", "lhmid"), ("logic_n_unit", "lhmid", "hold", "mcl"),
    ("logic_n_unit", "hold", "mcl", "vss"),
    # bias detector
    ("sense_unit", "nbg", "vbd", "bgmid"), ("floor_n_unit", "bgmid", "vbn", "vss"),
    # floor copy and the floor mirror's input
    ("floor_copy_unit", "trip", "sg", "sfloor"), ("floor_n_unit", "vss", "vbn", "fref")]
LOGIC_P = [
    ("logic_p_unit", "vdd", "lowgain", "hioff"), ("logic_p_unit", "vdd", "hioff", "hion"),
    ("logic_p_unit", "vdd", "pdn", "rcmid"), ("logic_p_unit", "rcmid", "nbg", "rcl"),
    ("logic_p_unit", "vdd", "pdn", "lhp1"), ("logic_p_unit", "lhp1", "nbg", "lhp2"),
    ("logic_p_unit", "lhp2", "trip", "mcl"), ("logic_p_unit", "mcl", "hold", "lhp2"),
    ("logic_p_unit", "hold", "mcl", "vdd"),
    # detector's and floor comparator's pull-ups
    ("pullup_unit", "nbg", "vss", "vdd"), ("pullup_unit", "trip", "vss", "vdd"),
    # floor mirror, xmfp and xmfo interdigitated by unit
    ("floor_p_dummy", "vdd", "vdd", "vdd")] + [
    ("floor_p_unit", "vdd", "fref", net) for net in ("fref", "trip") * 5] + [
    ("floor_p_dummy", "vdd", "vdd", "vdd")]
# high-input floor switch, its five vbn fingers and the second floor copy
FLOOR = [("floor_switch_unit", "vss", "hion", "fsw")] + [
    ("floor_n_unit", "fsw", "vbn", "fref")] * 5 + [
    ("floor_copy2_unit", "sfloor2", "sg2", "trip")]


def draw():
    # Column of the two input stages
    # Main (m) and replica (r) units are placed m r r m, so that both share one centroid in each row.
    # Every resistor of tia_rgc is two series halves, a main half at each end of its row and both
    # replica halves in the middle, and each pair is joined by a track over the heads away from the
    # MOS rows.
    half = 13.0
    inner = half - 0.82
    rails = []
    y0 = 0.0

    # Sink resistors, RS under the column and the first series pair of each extra sink beside it
    y1 = res_row("rs", -inner, y0, [
        ("rs_unit", "vss", "vss"), ("rs_unit", "rs_middle_m", "sdeg_m"),
        ("rs_unit", "rs_middle_r", "sdeg_r"), ("rs_unit", "rs_middle_r", "vss"),
        ("rs_unit", "rs_middle_m", "vss"), ("rs_unit", "hs_middle1_m", "hdeg_m"),
        ("rs_unit", "hs_middle1_r", "hdeg_r"), ("rs_unit", "hs_middle1_r", "vss"),
        ("rs_unit", "hs_middle1_m", "vss"), ("rs_unit", "vss", "vss")],
        [("rs_middle_m", "hs_middle1_m"), ("rs_middle_r", "hs_middle1_r")],
        [("sdeg_m", "hdeg_m"), ("sdeg_r", "hdeg_r")])
    x_rs_right = -inner + res_width("rs_unit", 6)

    # Second series pair of each extra sink over the first, under the post-amplifier
    y_hs = res_row("hs_res", x_rs_right + 0.48, y1, [
        ("rs_unit", "hs_middle2_m", "hdeg_m"), ("rs_unit", "hs_middle2_r", "hdeg_r"),
        ("rs_unit", "hs_middle2_r", "vss"), ("rs_unit", "hs_middle2_m", "vss")],
        ["hs_middle2_m", "hs_middle2_r"], ["hdeg_m", "hdeg_r"])

    # Extra input sinks in four rows of w=2 fingers, m r r m and r m m r in turn
    sink_rows = ("hs_a", "hs_b", "hs_c", "hs_d")
    y_sinks = [y1]
    for row, unit, order in zip(sink_rows, ("ms6_unit", "ms6_unit", "ms5_unit", "ms5_unit"),
                                ("mrrm", "rmmr", "mrrm", "rmmr")):
        y_sinks.append(mos_row(row, 0, y_sinks[-1], [("ms_dummy", "vss", "vss", "vss")] + [
            (unit, "hdeg_" + side, "vbd", "hsd_" + side) for side in order] + [
            ("ms_dummy", "vss", "vss", "vss")], ["hdeg_m", "hdeg_r"], ["hsd_m", "hsd_r"], ["vbd"], gap=0.4))
    y_sink = y_sinks[-1]

    # Bias sinks in two rows of w=2 fingers, with the pre-offset sink in the middle of the lower one
    y2 = mos_row("ms_low", 0, y_sink, [
        ("ms_dummy", "vss", "vss", "vss"), ("ms5_unit", "sdeg_m", "vbd", "inm"),
        ("ms5_unit", "sdeg_r", "vbd", "inr"), ("pre_unit", "spre", "vbd", "inr"),
        ("ms5_unit", "sdeg_r", "vbd", "inr"), ("ms5_unit", "sdeg_m", "vbd", "inm"),
        ("ms_dummy", "vss", "vss", "vss")], ["sdeg_m", "sdeg_r", "spre"], ["inm", "inr"], ["vbd"], gap=0.4)
    y3 = mos_row("ms_high", 0, y2, [
        ("ms_dummy", "vss", "vss", "vss"), ("ms6_unit", "sdeg_m", "vbd", "inm"),
        ("ms6_unit", "sdeg_r", "vbd", "inr"), ("ms6_unit", "sdeg_r", "vbd", "inr"),
        ("ms6_unit", "sdeg_m", "vbd", "inm"), ("ms_dummy", "vss", "vss", "vss")],
        ["sdeg_m", "sdeg_r"], ["inm", "inr"], ["vbd"], gap=0.4)

    # Switches of the extra sinks, left of the middle to keep inm short
    y_switch = mos_row("hsw", -4.0, y3, [
        ("sw_dummy", "vss", "vss", "vss"), ("sw_unit", "hsd_m", "hion", "inm"),
        ("sw_unit", "hsd_r", "hion", "inr"), ("sw_unit", "hsd_r", "hion", "inr"),
        ("sw_unit", "hsd_m", "hion", "inm"), ("sw_dummy", "vss", "vss", "vss")],
        ["hsd_m", "hsd_r"], ["inm", "inr"], ["hion"])
    y4 = mos_row("mb", 0, y_switch, [
        ("mb_dummy", "vss", "vss", "vss"), ("mb_unit", "bdeg_m", "inm", "boostm"),
        ("mb_unit", "bdeg_r", "inr", "boostr"), ("mb_unit", "bdeg_r", "inr", "boostr"),
        ("mb_unit", "bdeg_m", "inm", "boostm"), ("mb_dummy", "vss", "vss", "vss")],
        ["bdeg_m", "bdeg_r"], ["boostm", "boostr"], ["inm", "inr"])
    y5 = mos_row("m1", 0, y4, [
        ("m1_dummy", "vss", "vss", "vss"), ("m1_unit", "inm", "cgatem", "rgcm"),
        ("m1_unit", "inr", "cgater", "rep"), ("m1_unit", "inr", "cgater", "rep"),
        ("m1_unit", "inm", "cgatem", "rgcm"), ("m1_dummy", "vss", "vss", "vss")],
        ["inm", "inr"], ["rgcm", "rep"], ["cgatem", "cgater"])

    # Booster resistors in a strip beside the MOS rows, RE at the bottom and RB next to the booster row
    # The strip's base lies two bias sink rows under the booster row, so that RB stays next to it.
    # The switch heads of RE share their track levels with the bdeg heads, on the left of the row.
    x_strip = half + 0.82
    y_strip = y_switch - (y3 - y_sink)
    y_re = res_row("re", x_strip, y_strip, [
        ("re_unit", "vss", "vss"), ("re_unit", "bsw_m", "re_middle_m"),
        ("re_unit", "bsw_r", "re_middle_r"), ("re_unit", "bdeg_r", "re_middle_r"),
        ("re_unit", "bdeg_m", "re_middle_m"), ("re_unit", "vss", "vss")],
        [("bdeg_m", "bsw_m"), ("bdeg_r", "bsw_r")], ["re_middle_m", "re_middle_r"])
    y_rb = res_row("rb", x_strip, y_re, [
        ("rb_unit", "vss", "vss"), ("rb_unit", "boostm", "rb_middle_m"),
        ("rb_unit", "boostr", "rb_middle_r"), ("rb_unit", "vddb", "rb_middle_r"),
        ("rb_unit", "vddb", "rb_middle_m"), ("rb_unit", "vss", "vss")],
        ["vddb", "boostm", "boostr"], ["rb_middle_m", "rb_middle_r"])
    if y_rb > y5:
        raise SystemExit("layout: the booster resistors rise above the common-gate row")
    x_right = max(x_rs_right, x_strip + res_width("rb_unit", 6)) + 0.82

    # RD shunts over the common-gate row, in an n-well of their own
    # The row sits between the common-gate drains and RD's lower heads, so that rgcm and rep stay
    # short. Its taps start 0.9 um in, clear of the column's vss rail.
    y_shunt = y5 + 1.1
    y_shunt_top = mos_row("shunt", 15.5, y_shunt, [
        ("clamp_dummy", "vdd", "vdd", "vdd"), ("shunt_unit", "vddl", "hioff", "rgcm"),
        ("shunt_unit", "vddl", "hioff", "rep"), ("shunt_unit", "vddl", "hioff", "rep"),
        ("shunt_unit", "vddl", "hioff", "rgcm"), ("clamp_dummy", "vdd", "vdd", "vdd")],
        ["vddl"], ["rgcm", "rep"], ["hioff"], rail="vdd")
    for y in (y_shunt, y_shunt_top):
        tap(-half + 0.9, x_right - 0.9, y, implant="nsdm")
    for x in (-half + 0.9, x_right - 1.4):
        rect("met1", x, y_shunt, x + 0.5, y_shunt_top)
    rect("nwell", -half + 0.7, y_shunt - TAP_HALF - 0.2, x_right - 0.7, y_shunt_top + TAP_HALF + 0.2)
    y_rd = y_shunt_top + 1.1

    # Loads over the shunts, across the column and the strip
    # Both heads of rgcm and rep sit at the bottom, next to the common-gate drains.
    y6 = res_row("rd", -inner, y_rd, [
        ("rd_unit", "vss", "vss"), ("rd_unit", "vddl", "rd_middle_m"),
        ("rd_unit", "vddl", "rd_middle_r"), ("rd_unit", "rep", "rd_middle_r"),
        ("rd_unit", "rgcm", "rd_middle_m"), ("rd_unit", "vss", "vss")],
        ["vddl", "rgcm", "rep"], ["rd_middle_m", "rd_middle_r"])

    # Booster switches and the power-down inverter over RD
    y7 = mos_row("sw", 0, y6, [
        ("sw_dummy", "vss", "vss", "vss"), ("sw_unit", "vss", "en", "bsw_m"),
        ("sw_unit", "vss", "en", "bsw_r"), ("sw_unit", "vss", "en", "bsw_r"),
        ("sw_unit", "vss", "en", "bsw_m"), ("sw_dummy", "vss", "vss", "vss"),
        ("pdnn_unit", "vss", "pdn", "en")], [], ["bsw_m", "bsw_r", "en"], ["en", "pdn"])

    # Clamps and the inverter's PMOS in an n-well between two n-taps on vdd
    y_well = y7 + 1.1
    y8 = mos_row("clamp", 0, y_well, [
        ("clamp_dummy", "vdd", "vdd", "vdd"), ("clamp_unit", "vdd", "mcl", "inm"),
        ("clamp_unit", "vdd", "rcl", "inr"), ("clamp_unit", "vdd", "rcl", "inr"),
        ("clamp_unit", "vdd", "mcl", "inm"), ("clamp_dummy", "vdd", "vdd", "vdd"),
        ("pdnp_unit", "vdd", "pdn", "en")], [], ["inm", "inr", "en"], ["mcl", "rcl", "pdn"], rail="vdd")
    for y in (y_well, y8):
        tap(-half, half, y, implant="nsdm")
    for x in (-half, half - 0.5):
        rect("met1", x, y_well, x + 0.5, y8)
    rect("nwell", -half - 0.2, y_well - TAP_HALF - 0.2, half + 0.2, y8 + TAP_HALF + 0.2)

    # Substrate taps and rails of the input column
    # The rail between the column and the strip breaks at RD, whose heads it would short. The taps
    # end 0.4 um before the post-amplifier's rail, so that their implant stays clear of the implant of
    # its taps (psdm.1).
    side = 13.5
    center = x_right - 0.5 + side
    tap(-half, center + side, y1)
    for y in (y5, y_rd, y6):
        tap(-half, x_right - 0.9, y)
    for y in y_sinks[1:] + [y2, y3, y_switch, y4, y7]:
        tap(-half, half, y)
    for y in (y_re, y_rb):
        tap(half - 0.5, x_right - 0.9, y)

    # The strip's lowest tap sits 0.2 um under the column's, so it starts clear of that tap's implant
    # (psdm.1) and reaches the rail over a met1 bridge.
    tap(half + 0.65, x_right - 0.9, y_strip)
    rect("met1", half - 0.5, y_strip - TAP_HALF, half + 0.65, y_strip + TAP_HALF)
    rails += [(-half, y0, y7), (half - 0.5, y1, y5), (half - 0.5, y6, y7)]

    # Pre-offset resistor upright beyond the left rail, its lower head on the spre track
    lone_resistor("rpre_unit", -half - 2.9, tracks["ms_low", "spre"], -half + 0.25)

    # Column of the post-amplifier beside the strip, its tail in five rows and its pair in a
    # common-centroid quad
    # The column is as wide as RL, with its left rail beside the strip. It starts level with the bias
    # sinks, so that the quad sits beside RD's lower heads.
    if center - res_width("rl_unit", 4) / 2 < center - side + 0.82:
        raise SystemExit("layout: RL is wider than the post-amplifier column")
    tap(center - side + 0.3, center + side, y_hs)
    z = [y_sink]
    tail_rows = ("tail_a", "tail_b", "tail_c", "tail_d", "tail_e")
    for row in tail_rows:
        z.append(mos_row(row, center, z[-1], [
            ("tail_dummy", "vss", "vss", "vss"), ("tail_unit", "vss", "vbn", "tail"),
            ("tail_unit", "vss", "vbn", "tail"), ("tail_dummy", "vss", "vss", "vss")], [], ["tail"], ["vbn"]))
    z.append(mos_row("quad_a", center, z[-1], [
        ("pair_dummy", "vss", "vss", "vss"), ("pair_unit", "tail", "rgcm", "outn"),
        ("pair_unit", "tail", "rep", "outp"), ("pair_dummy", "vss", "vss", "vss")],
        ["tail"], ["outn", "outp"], ["rgcm", "rep"]))
    z.append(mos_row("quad_b", center, z[-1], [
        ("pair_dummy", "vss", "vss", "vss"), ("pair_unit", "tail", "rep", "outp"),
        ("pair_unit", "tail", "rgcm", "outn"), ("pair_dummy", "vss", "vss", "vss")],
        ["tail"], ["outn", "outp"], ["rgcm", "rep"]))
    z.append(res_row("rl", center - res_width("rl_unit", 4) / 2, z[-1], [
        ("rl_unit", "vss", "vss"), ("rl_unit", "outn", "vdd"), ("rl_unit", "outp", "vdd"),
        ("rl_unit", "vss", "vss")], ["outn", "outp"], ["vdd"]))

    # Substrate taps and rails on vss
    # The column's taps start inside its left rail, to keep their implant clear of the strip's
    # resistors (psdm.1).
    tap(-half, center + side, y0)
    for y in z:
        tap(center - side + 0.3, center + side, y)
    rails += [(center - side, z[0], z[-1]), (center + side - 0.5, y0, z[-1])]
    for x, y_low, y_high in rails:
        rect("met1", x, y_low, x + 0.5, y_high)
    ground = track("ground", "vss", y0)
    via1(-half + 0.25, y0)
    ground.reach(-half + 0.25)
    trunk("vss", -half + 0.25, [("ground", "vss")], pin=y0)

    # Clamp control band over both columns
    # The lowgain inverters, the NOR and the latch sit at the left of both rows with their gates in
    # one order, NMOS under PMOS, so the met3 wires between the rows stay short. The high-input floor
    # devices take a row of their own under them.
    right = center + side
    y_band = max(y8, z[-1]) + 1.1
    y_floor = mos_row("floor", -half + 0.8 + mos_width(FLOOR) / 2, y_band, FLOOR,
                      [("fref", "trip"), "sfloor2", "fsw"], [], [("hion", "sg2"), "vbn"], below=True)
    lying_resistor("rfc2_unit", -half + 1.8 + mos_width(FLOOR), tracks["floor", "sfloor2"], y_band)
    y_band_top = mos_row("logic_n", -half + 0.8 + mos_width(LOGIC_N) / 2, y_floor, LOGIC_N,
                         [("hioff", "rcl", "trip"), ("hion", "mcl", "bgmid", "sfloor"),
                          ("lhmid", "hold", "nbg", "fref")], [],
                         [("lowgain", "hioff", "pdn", "trip", "hold", "mcl", "sg"), "nbg", ("vbd", "vbn")],
                         below=True)
    x_tie = lying_resistor("rfc_unit", -half + 1.8 + mos_width(LOGIC_N), tracks["logic_n", "sfloor"], y_floor)
    if x_tie > right - 1.0:
        raise SystemExit("layout: the floor resistor runs into the band's right rail")
    y_nwell = y_band_top + 1.1
    y_top = mos_row("logic_p", -half + 0.8 + mos_width(LOGIC_P) / 2, y_nwell, LOGIC_P,
                    [("hioff", "rcmid", "lhp1", "mcl"), ("hion", "rcl", "lhp2", "nbg", "trip"), ("hold", "fref")],
                    [], [("lowgain", "hioff", "pdn", "trip", "hold", "mcl", "fref"), ("nbg", "vss")],
                    rail="vdd", below=True)

    # Band taps, n-well and rails
    # The right vss rail runs down to the post-amplifier's, the band's only metal path to vss.
    for y in (y_band, y_floor, y_band_top):
        tap(-half, right, y)
    for y in (y_nwell, y_top):
        tap(-half, right, y, implant="nsdm")
    rect("nwell", -half - 0.2, y_nwell - TAP_HALF - 0.2, right + 0.2, y_top + TAP_HALF + 0.2)
    rect("met1", -half, y_band, -half + 0.5, y_band_top)
    rect("met1", right - 0.5, z[-1], right, y_band_top)
    for x in (-half, right - 0.5):
        rect("met1", x, y_nwell, x + 0.5, y_top)

    # Vertical wires inside the input column
    trunk("sdeg_m", -5.0, [("rs_top", "sdeg_m"), ("ms_low", "sdeg_m"), ("ms_high", "sdeg_m")])
    trunk("sdeg_r", 4.5, [("rs_top", "sdeg_r"), ("ms_low", "sdeg_r"), ("ms_high", "sdeg_r")])
    trunk("inr", 1.5, [("ms_low", "inr"), ("ms_high", "inr"), ("hsw", "inr"), ("mb_gate", "inr"), ("m1", "inr"),
                       ("clamp", "inr")])

    # Extra sinks, from their resistors under the post-amplifier to their rows and switches
    trunk("hdeg_m", 9.8, [("rs_top", "hdeg_m")] + [(row, "hdeg_m") for row in sink_rows])
    trunk("hdeg_r", 10.5, [("rs_top", "hdeg_r")] + [(row, "hdeg_r") for row in sink_rows])
    trunk("hsd_m", 11.2, [(row, "hsd_m") for row in sink_rows] + [("hsw", "hsd_m")])
    trunk("hsd_r", 11.9, [(row, "hsd_r") for row in sink_rows] + [("hsw", "hsd_r")])
    trunk("hdeg_m", middle("hs_res", 0), [("rs_top", "hdeg_m"), ("hs_res_top", "hdeg_m")])
    trunk("hdeg_r", middle("hs_res", 1), [("rs_top", "hdeg_r"), ("hs_res_top", "hdeg_r")])

    # Booster wires between the column and the strip
    # The switch wires run left of the heads of RE and RB, since they rise past both rows and RD.
    trunk("bdeg_m", middle("re", 4), [("mb", "bdeg_m"), ("re_bottom", "bdeg_m")])
    trunk("bdeg_r", middle("re", 3), [("mb", "bdeg_r"), ("re_bottom", "bdeg_r")])
    trunk("bsw_m", x_strip + 1.2, [("re_bottom", "bsw_m"), ("sw", "bsw_m")])
    trunk("bsw_r", x_strip + 0.2, [("re_bottom", "bsw_r"), ("sw", "bsw_r")])
    trunk("en", 8.5, [("sw", "en"), ("sw_gate", "en"), ("clamp", "en")])

    # Loop-break ports at the booster loads, each pair side by side
    pair_m, pair_r = tracks["m1_gate", "cgatem"].y, tracks["m1_gate", "cgater"].y
    x_boostm, x_boostr = middle("rb", 1), middle("rb", 2)
    trunk("boostm", x_boostm, [("mb", "boostm"), ("rb_bottom", "boostm")], pin=pair_m)
    trunk("cgatem", x_boostm + 0.95, [("m1_gate", "cgatem")], pin=pair_m)
    trunk("boostr", x_boostr, [("mb", "boostr"), ("rb_bottom", "boostr")], pin=pair_r)
    trunk("cgater", x_boostr + 0.95, [("m1_gate", "cgater")], pin=pair_r)

    # Input, bias and supply ports on the left edge
    trunk("inm", -14.0, [("ms_low", "inm"), ("ms_high", "inm"), ("hsw", "inm"), ("mb_gate", "inm"), ("m1", "inm"),
                         ("clamp", "inm")], pin=tracks["m1", "inm"].y)
    trunk("vbd", -15.0, [(row + "_gate", "vbd") for row in sink_rows + ("ms_low", "ms_high")],
          pin=tracks["ms_low_gate", "vbd"].y)
    # Take vbd up to the band on a wire of its own, a micron further out, to keep it off inm.
    trunk("vbd", -16.2, [("ms_high_gate", "vbd"), ("logic_n_gate", "vbd")])
    wire = tracks["rb_bottom", "vddb"]
    trunk("vddb", (wire.x0 + wire.x1) / 2, [("rb_bottom", "vddb")], pin=wire.y)
    trunk("pdn", 9.5, [("sw_gate", "pdn"), ("clamp_gate", "pdn")], pin=tracks["clamp_gate", "pdn"].y)

    # Stage outputs, from the common-gate drains to RD and on to the pair's gates
    # Each net takes two wires, one beside the strip and one beside the quad, because a single wire
    # would put the vias of the common-gate drain and the quad's lower gate 0.36 um apart.
    x_rail = center - side
    trunk("rep", x_rail - 3.5, [("m1", "rep"), ("shunt", "rep"), ("rd_bottom", "rep")], pin=tracks["m1", "rep"].y)
    trunk("rgcm", x_rail - 2.5, [("m1", "rgcm"), ("shunt", "rgcm"), ("rd_bottom", "rgcm")],
          pin=tracks["m1", "rgcm"].y)
    trunk("rgcm", x_rail + 3.0, [("rd_bottom", "rgcm"), ("quad_a_gate", "rgcm"), ("quad_b_gate", "rgcm")])
    trunk("rep", x_rail + 4.0, [("rd_bottom", "rep"), ("quad_a_gate", "rep"), ("quad_b_gate", "rep")])
    trunk("vddl", 11.0, [("shunt", "vddl"), ("rd_bottom", "vddl")], pin=tracks["rd_bottom", "vddl"].y)

    # Supplies and post-amplifier wiring
    supply = track("well", "vdd", y_well)
    via1(half - 0.25, y_well)
    supply.reach(half - 0.25)
    supply = track("band_well", "vdd", y_nwell)
    via1(x_rail + 1.8, y_nwell)
    supply.reach(x_rail + 1.8)
    supply = track("shunt_well", "vdd", y_shunt)
    via1(x_right - 1.15, y_shunt)
    supply.reach(x_right - 1.15)
    trunk("vdd", x_rail + 1.0, [("shunt_well", "vdd"), ("rl_top", "vdd"), ("well", "vdd"), ("band_well", "vdd")],
          pin=tracks["rl_top", "vdd"].y)
    trunk("tail", center, [(row, "tail") for row in tail_rows] + [("quad_a", "tail"), ("quad_b", "tail")])
    trunk("outn", center + side - 4.5, [("quad_a", "outn"), ("quad_b", "outn"), ("rl_bottom", "outn")],
          pin=tracks["rl_bottom", "outn"].y)
    trunk("outp", center + side - 3.5, [("quad_a", "outp"), ("quad_b", "outp"), ("rl_bottom", "outp")],
          pin=tracks["rl_bottom", "outp"].y)
    trunk("vbn", center + side - 2.0, [(row + "_gate", "vbn") for row in tail_rows + ("floor", "logic_n")],
          pin=tracks["tail_a_gate", "vbn"].y)

    # Clamp gates and the band's wires between its rows
    # Each wire lies at a unit's gate or in a gap between units, where the tracks that it joins can
    # reach it without crossing another net on their level.
    trunk("pdn", middle("logic_n", 2), [("clamp_gate", "pdn"), ("logic_n_gate", "pdn"), ("logic_p_gate", "pdn")])
    trunk("rcl", between("logic_n", 3), [("clamp_gate", "rcl"), ("logic_n", "rcl"), ("logic_p", "rcl")])
    trunk("mcl", between("logic_n", 8), [("clamp_gate", "mcl"), ("logic_n", "mcl"), ("logic_n_gate", "mcl"),
                                         ("logic_p", "mcl"), ("logic_p_gate", "mcl")])
    trunk("hold", between("logic_n", 7), [("logic_n", "hold"), ("logic_n_gate", "hold"), ("logic_p", "hold"),
                                          ("logic_p_gate", "hold")])
    trunk("trip", middle("logic_n", 6), [("logic_n", "trip"), ("logic_n_gate", "trip"), ("logic_p_gate", "trip")])
    trunk("trip", between("logic_n", 10), [("logic_n", "trip"), ("logic_p", "trip")])
    trunk("nbg", between("logic_n", 9), [("logic_n", "nbg"), ("logic_n_gate", "nbg"), ("logic_p", "nbg"),
                                         ("logic_p_gate", "nbg")])
    trunk("fref", middle("logic_n", 12), [("logic_n", "fref"), ("logic_p", "fref"), ("logic_p_gate", "fref")])
    # The vss wire drops onto the long pull-up's gate halfway between the nbg and trip wires.
    x_pullup = (between("logic_n", 9) + between("logic_n", 10)) / 2
    ground = track("band_tap", "vss", y_band)
    via1(x_pullup, y_band)
    ground.reach(x_pullup)
    trunk("vss", x_pullup, [("band_tap", "vss"), ("logic_p_gate", "vss")])
    trunk("sg", middle("logic_n", 11), [("logic_n_gate", "sg")], pin=tracks["logic_n_gate", "sg"].y)

    # Lowgain inverters, and the mode lines down to the shunts, the switches and the floor
    x_lowgain = middle("logic_n", 0)
    trunk("lowgain", x_lowgain, [("logic_n_gate", "lowgain"), ("logic_p_gate", "lowgain")],
          pin=tracks["logic_n_gate", "lowgain"].y)
    trunk("hioff", x_lowgain + 0.7, [("shunt_gate", "hioff"), ("logic_n", "hioff"), ("logic_n_gate", "hioff"),
                                     ("logic_p", "hioff"), ("logic_p_gate", "hioff")])
    trunk("hion", x_lowgain + 1.4, [("hsw_gate", "hion"), ("floor_gate", "hion"), ("logic_n", "hion"),
                                    ("logic_p", "hion")])

    # Floor devices of the high-input mode, joined to the floor mirror and the trip node
    trunk("fref", middle("floor", 5), [("floor", "fref"), ("logic_n", "fref")])
    trunk("trip", middle("floor", 6) + 0.9, [("floor", "trip"), ("logic_n", "trip")])
    trunk("sg2", middle("floor", 6), [("floor_gate", "sg2")], pin=tracks["floor_gate", "sg2"].y)

    draw_tracks()


def main():
    print("layout: generating device cells with Magic")
    drawing.cells = generate_devices("tia_core", MOS, RES)
    print("layout: placing and wiring tia_core")
    draw()
    drawing.write()


if __name__ == "__main__":
    sys.exit(main())
