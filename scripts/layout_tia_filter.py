#!/usr/bin/env python3
"""Liftia tia_filter layout"""

import sys

from layout_common import TAP_HALF, Drawing, generate_devices

# Device cells from the kit's Magic generators
MOS = {
    "cap_unit": ("nfet_01v8", 10, 10, 1),
    "bypass_unit": ("pfet_01v8", 5, 0.15, 4),
    "logic_n_unit": ("nfet_01v8", 1, 0.15, 1),
    "logic_p_unit": ("pfet_01v8", 2, 0.15, 1),
}
RES = {"rl_unit": ("5p73", 1.6), "rb_unit": ("5p73", 8)}
PER_ROW = 8

drawing = Drawing("tia_filter")


def draw():
    d = drawing
    width = d.mos_width([("cap_unit",)] * PER_ROW)
    half = width / 2 + 1.0
    x_trunk = half + 1.0

    # Load-rail capacitor in six rows of eight, booster-rail capacitor in three
    y = [0.0]
    rows = [("cl", i, "vddl") for i in range(6)] + [("cb", i, "vddb") for i in range(3)]
    for bank, i, net in rows:
        y.append(d.mos_row(f"{bank}{i}", 0, y[-1], [("cap_unit", "vss", net, "vss")] * PER_ROW, [], [], [net]))

    # Rail resistors side by side, RL from vdd to vddl and RB from vddl to vddb
    y_res = y[-1]
    y_top = d.res_row("res", -half + 1.0, y_res, [("rl_unit", "vddl", "vdd"), ("rb_unit", "vddl", "vddb")],
                      ["vddl"], [("vdd", "vddb")])

    # lowgain inverter's NMOS
    y_logic = d.mos_row("logic_n", -half + 3.0, y_top, [("logic_n_unit", "vss", "lowgain", "hioff")],
                        [], ["hioff"], ["lowgain"])

    # Bypass of RL and the inverter's PMOS in an n-well between two n-taps on vdd
    y_well = y_logic + 1.1
    bypass = [("logic_p_unit", "vdd", "lowgain", "hioff")] + [("bypass_unit", "vdd", "hioff", "vddl")] * 4
    y_well_top = d.mos_row("bypass", -half + 1.0 + d.mos_width(bypass) / 2, y_well, bypass,
                           [], ["hioff", "vddl"], [("lowgain", "hioff")], rail="vdd", below=True)
    for level in (y_well, y_well_top):
        d.tap(-half, half, level, implant="nsdm")
    d.rect("nwell", -half - 0.2, y_well - TAP_HALF - 0.2, half + 0.2, y_well_top + TAP_HALF + 0.2)
    for x in (-half, half - 0.5):
        d.rect("met1", x, y_well, x + 0.5, y_well_top)

    # Substrate taps and vss rails at both edges
    for level in y + [y_top, y_logic]:
        d.tap(-half, half, level)
    for x in (-half, half - 0.5):
        d.rect("met1", x, y[0], x + 0.5, y_logic)

    # Rails and control on met3 trunks beside the rows, each pin at the block's edge
    ground = d.track("ground", "vss", y[0])
    d.via1(half - 0.25, y[0])
    ground.reach(half - 0.25)
    supply = d.track("well", "vdd", y_well_top)
    d.via1(half - 0.25, y_well_top)
    supply.reach(half - 0.25)
    d.trunk("vss", x_trunk, [("ground", "vss")], pin=y[0] - 1.0)
    gates = {net: [(f"{bank}{i}_gate", net) for bank, i, gate in rows if gate == net] for net in ("vddl", "vddb")}
    d.trunk("vddl", x_trunk + 1.0, gates["vddl"] + [("res_bottom", "vddl"), ("bypass", "vddl")], pin=y[1])
    d.trunk("vddb", x_trunk + 2.0, gates["vddb"] + [("res_top", "vddb")], pin=y_res)
    d.trunk("vdd", x_trunk + 3.0, [("res_top", "vdd"), ("well", "vdd")], pin=y_well_top)
    d.trunk("hioff", d.between("bypass", 0), [("logic_n", "hioff"), ("bypass", "hioff"), ("bypass_gate", "hioff")])
    d.trunk("lowgain", -half - 1.0, [("logic_n_gate", "lowgain"), ("bypass_gate", "lowgain")], pin=y_logic)
    d.draw_tracks()


def main():
    print("layout: generating device cells with Magic")
    drawing.cells = generate_devices("tia_filter", MOS, RES)
    print("layout: placing and wiring tia_filter")
    draw()
    drawing.write()


if __name__ == "__main__":
    sys.exit(main())
