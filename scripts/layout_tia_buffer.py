#!/usr/bin/env python3
"""Liftia tia_buffer layout"""

import sys

from layout_common import TAP_HALF, Drawing, Mos, generate_devices

drawing = Drawing("tia_buffer")
rect, label, via1, tap, track, trunk = (drawing.rect, drawing.label, drawing.via1, drawing.tap,
                                        drawing.track, drawing.trunk)
mos_row, middle, draw_tracks, tracks = drawing.mos_row, drawing.middle, drawing.draw_tracks, drawing.tracks

# Device cells from the kit's Magic generators
# Each follower is one unit of 20 fingers of w=5, so its p-well stays about 10.6 x 6.3 um.
MOS = {
    "follower_unit": ("nfet_01v8_lvt", 5, 0.15, 20),
    "sink_unit": ("nfet_01v8", 4, 1, 1),
    "sink_dummy": ("nfet_01v8", 4, 1, 1),
}

# Well spacings
DIFF_TO_NWELL = 0.34
TAP_TO_NWELL = 0.15
DNWELL_INSIDE = 1.03
DNWELL_OUTSIDE = 0.4

SINK_ROWS = ("sink_a", "sink_b", "sink_c", "sink_d", "sink_e", "sink_f")
PIN_STUB = 1.2


def sink_units(first, second):
    """One row of ten single-finger sinks, xm3 and xm4 alternating, with a dummy at each end."""
    units = [("sink_unit", "vss", "vbn", (first, second)[i % 2]) for i in range(10)]
    dummy = ("sink_dummy", "vss", "vss", "vss")
    return [dummy] + units + [dummy]


def isolated_wells(holes):
    """Deep n-well under a set of p-well holes, with the n-well over the rest of it.

    Every hole is (x0, y0, x1, y1). The deep n-well reaches 1.03 um past the holes, and the n-well
    covers it and 0.4 um around it (nwell.5a, nwell.6). Returns the deep n-well's box.
    """
    x0 = min(h[0] for h in holes) - DNWELL_INSIDE
    y0 = min(h[1] for h in holes) - DNWELL_INSIDE
    x1 = max(h[2] for h in holes) + DNWELL_INSIDE
    y1 = max(h[3] for h in holes) + DNWELL_INSIDE
    rect("dnwell", x0, y0, x1, y1)

    # n-well bands below and above, and bars between the holes
    outer = DNWELL_OUTSIDE
    low, high = min(h[1] for h in holes), max(h[3] for h in holes)
    rect("nwell", x0 - outer, y0 - outer, x1 + outer, low)
    rect("nwell", x0 - outer, high, x1 + outer, y1 + outer)
    edges = [x0 - outer] + [x for h in sorted(holes) for x in (h[0], h[2])] + [x1 + outer]
    for left, right in zip(edges[0::2], edges[1::2]):
        rect("nwell", left, low, right, high)
    return x0, y0, x1, y1


def draw():
    # Sinks in six rows under the followers
    # Rows alternate xm3 xm4 and xm4 xm3, so both sinks share one centroid.
    y_rows = [0.0]
    for index, row in enumerate(SINK_ROWS):
        order = ("outp", "outn") if index % 2 == 0 else ("outn", "outp")
        y_rows.append(mos_row(row, 0, y_rows[-1], sink_units(*order), [], ["outp", "outn"], ["vbn"]))
    x_row = drawing.placed[SINK_ROWS[0]][-1][1]
    half = x_row + 0.8

    # Substrate taps and rails on vss
    for y in y_rows:
        tap(-half, half, y)
    for x in (-half, half - 0.5):
        rect("met1", x, y_rows[0], x + 0.5, y_rows[-1])

    # Followers above, mirrored about x = 0, each in its own p-well
    # Both p-wells share one deep n-well with an n-well bar between them, because two deep n-wells
    # would have to stand 6.3 um apart (dnwell.3). Each p-well tap sits under its follower and takes the
    # sources straight down, since the body is on the source.
    follower = Mos(drawing.cells["follower_unit"])
    bar = 1.0
    x_center = (follower.width + 2 * DIFF_TO_NWELL + bar) / 2
    y_nwell = y_rows[-1] + TAP_HALF + 0.3
    y_hole = y_nwell + DNWELL_OUTSIDE + DNWELL_INSIDE
    y_ntap = y_nwell + (DNWELL_OUTSIDE + DNWELL_INSIDE) / 2
    y_ptap = y_hole + TAP_HALF + TAP_TO_NWELL
    holes = []
    for row, sign, net, gate in (("follower_p", -1, "outp", "inp"), ("follower_n", 1, "outn", "inn")):
        mos_row(row, sign * x_center, y_ptap, [("follower_unit", net, gate, "vdd")], [], ["vdd"], [gate],
                rail=net)
        x0, x1 = drawing.placed[row][0]
        tap(x0, x1, y_ptap)
        y_top = y_ptap + TAP_HALF + 0.45 + follower.diff[3] - follower.diff[1]
        holes.append((x0 - DIFF_TO_NWELL, y_hole, x1 + DIFF_TO_NWELL, y_top + DIFF_TO_NWELL))

        # body and sources onto a track over the tap
        wire = track(row + "_tap", net, y_ptap)
        for x in (x0 + 0.5, (x0 + x1) / 2, x1 - 0.5):
            via1(x, y_ptap)
            wire.reach(x)

    # n-well ring and its tap on vdd, under both p-wells
    dnwell = isolated_wells(holes)
    tap(dnwell[0], dnwell[2], y_ntap, implant="nsdm")
    supply = track("ring", "vdd", y_ntap)
    for x in (-1.0, 0.0, 1.0):
        via1(x, y_ntap)
        supply.reach(x)

    # Block edges, where every pin stub ends
    y_bottom = y_rows[0] - TAP_HALF - PIN_STUB
    y_edge = dnwell[3] + DNWELL_OUTSIDE

    # Pins
    # Each port leaves on a met3 stub that ends at the block's edge, inputs and supply at the top and
    # outputs, bias and ground at the bottom.
    def pin(net, x, keys, edge):
        trunk(net, x, keys)
        ys = [tracks[key].y for key in keys]
        inner = max(ys) + 0.2 if edge > max(ys) else min(ys) - 0.2
        if abs(edge - inner) < 1.0:
            raise SystemExit(f"layout: the {net} stub is shorter than 1 um")
        rect("met3", x - 0.2, min(inner, edge), x + 0.2, max(inner, edge))
        label(net, "met3", x, edge + (0.5 if edge < inner else -0.5))

    for sign, gate, net, row in ((-1, "inp", "outp", "follower_p"), (1, "inn", "outn", "follower_n")):
        x_follower = middle(row, 0)
        pin(gate, x_follower, [(row + "_gate", gate)], y_edge)
        pin(net, x_follower + sign * 3.5, [(row + "_tap", net)] + [(sink, net) for sink in SINK_ROWS], y_bottom)
    pin("vdd", 0.0, [("ring", "vdd"), ("follower_p", "vdd"), ("follower_n", "vdd")], y_edge)
    pin("vbn", 0.0, [(row + "_gate", "vbn") for row in SINK_ROWS], y_bottom)

    # ground from the lowest tap
    ground = track("ground", "vss", y_rows[0])
    x_ground = -half + 2.0
    for x in (x_ground - 0.5, x_ground + 0.5):
        via1(x, y_rows[0])
        ground.reach(x)
    pin("vss", x_ground, [("ground", "vss")], y_bottom)

    draw_tracks()
    return holes


def main():
    print("layout: generating device cells with Magic")
    drawing.cells = generate_devices("tia_buffer", MOS)
    print("layout: placing and wiring tia_buffer")
    holes = draw()
    for name, (x0, y0, x1, y1) in zip(("outp", "outn"), holes):
        print(f"layout: p-well of the {name} follower {x1 - x0:.2f} x {y1 - y0:.2f} um, "
              f"{(x1 - x0) * (y1 - y0):.1f} um2, {2 * (x1 - x0 + y1 - y0):.1f} um of edge")
    drawing.write()


if __name__ == "__main__":
    sys.exit(main())
