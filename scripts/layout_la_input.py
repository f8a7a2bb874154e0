#!/usr/bin/env python3
"""Liftia la_input layout"""

import sys

from layout_common import Drawing, generate_devices

# Device cells from the kit's Magic generators
MOS = {
    "tail_unit": ("nfet_01v8", 2, 0.5, 5),
    "bias_unit": ("nfet_01v8", 2, 0.5, 2),
    "tail_dummy": ("nfet_01v8", 2, 0.5, 1),
    "pair_unit": ("nfet_01v8_lvt", 5, 0.15, 3),
    "pair_dummy": ("nfet_01v8_lvt", 5, 0.15, 1),
}
RES = {"load_unit": ("1p41", 7.5)}

drawing = Drawing("la_input")


def draw():
    d = drawing
    tail = [
        ("tail_dummy", "vss", "vss", "vss"), ("tail_unit", "vss", "ib", "tail"),
        ("tail_unit", "vss", "ib", "tail"), ("bias_unit", "vss", "ib", "ib"),
        ("tail_unit", "vss", "ib", "tail"), ("tail_unit", "vss", "ib", "tail"),
        ("tail_dummy", "vss", "vss", "vss")]
    half = d.mos_width(tail) / 2 + 1.2

    # Tail and bias diode in one row, the diode in the middle
    y0 = 0.0
    y1 = d.mos_row("tail", 0, y0, tail, [], ["tail", "ib"], ["ib"])

    # Input pair in a common-centroid quad
    y2 = d.mos_row("quad_a", 0, y1, [
        ("pair_dummy", "vss", "vss", "vss"), ("pair_unit", "tail", "inp", "outn"),
        ("pair_unit", "tail", "inn", "outp"), ("pair_dummy", "vss", "vss", "vss")],
        ["tail"], ["outn", "outp"], ["inp", "inn"])
    y3 = d.mos_row("quad_b", 0, y2, [
        ("pair_dummy", "vss", "vss", "vss"), ("pair_unit", "tail", "inn", "outp"),
        ("pair_unit", "tail", "inp", "outn"), ("pair_dummy", "vss", "vss", "vss")],
        ["tail"], ["outn", "outp"], ["inp", "inn"])

    # Loads between dummies
    y4 = d.res_row("load", -d.res_width("load_unit", 4) / 2, y3, [
        ("load_unit", "vss", "vss"), ("load_unit", "outn", "vdd"), ("load_unit", "outp", "vdd"),
        ("load_unit", "vss", "vss")], ["outn", "outp"], ["vdd"])

    # Substrate taps and vss rails at both edges
    for y in (y0, y1, y2, y3, y4):
        d.tap(-half, half, y)
    for x in (-half, half - 0.5):
        d.rect("met1", x, y0, x + 0.5, y4)

    # Vertical wires, each pin at the block's edge
    top = y4 + 1.5
    ground = d.track("ground", "vss", y0)
    d.via1(half - 1.5, y0)
    ground.reach(half - 1.5)
    d.trunk("vss", half - 1.5, [("ground", "vss")], pin=y0 - 1.0)
    d.trunk("ib", d.middle("tail", 3), [("tail", "ib"), ("tail_gate", "ib")], pin=y0 - 1.0)
    d.trunk("tail", d.between("tail", 1), [("tail", "tail"), ("quad_a", "tail"), ("quad_b", "tail")])
    d.trunk("inp", -half + 0.8, [("quad_a_gate", "inp"), ("quad_b_gate", "inp")], pin=y1)
    d.trunk("inn", half - 0.8, [("quad_a_gate", "inn"), ("quad_b_gate", "inn")], pin=y1)
    d.trunk("outn", d.middle("load", 1), [("quad_a", "outn"), ("quad_b", "outn"), ("load_bottom", "outn")])
    d.trunk("outp", d.middle("load", 2), [("quad_a", "outp"), ("quad_b", "outp"), ("load_bottom", "outp")])
    d.trunk("vdd", 0, [("load_top", "vdd")], pin=top)
    d.draw_tracks()


def main():
    print("layout: generating device cells with Magic")
    drawing.cells = generate_devices("la_input", MOS, RES)
    print("layout: placing and wiring la_input")
    draw()
    drawing.write()


if __name__ == "__main__":
    sys.exit(main())
