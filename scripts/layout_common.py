"""Liftia layout module"""

import math
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
GDS = ROOT / "build" / "gds"

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
    "psdm": (94, 20), "nsdm": (93, 44), "lvtn": (125, 44), "npc": (95, 20), "rpm": (86, 20),
    "nwell": (64, 20), "dnwell": (64, 18),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
TAP_HALF = 0.17
TRACK_HALF = 0.2
TRACK_PITCH = 0.7
GATE_PITCH = 1.0


def generate_devices(block, mos=None, res=None, other=None):
    """Write every device cell with the kit's Magic generators and read them back.

    mos maps a name to (model, w, l, fingers), res to (width, l) of a res_high_po, and other to
    (device, options) for any other generator, such as the MIM capacitor.
    Every MOS unit has its gate contacts on top only, so that one bar can join its fingers. A unit's
    source stripes carry metal on their lower half and its drain stripes on their upper half, which
    keeps the source and drain met1 apart; dummies keep full stripes.
    """
    mos, res, other = mos or {}, res or {}, other or {}
    folder = BUILD / block
    folder.mkdir(parents=True, exist_ok=True)
    lines = []

    # Name each device cell after its block, so that blocks placed in one top cell never share a name.
    def draw(name, device, options):
        return [f"load {block}_{name} -silent", "box 0 0 0 0",
                f"{device}_draw [dict merge [{device}_defaults] {{{options}}}]",
                f"gds write {block}_{name}.gds"]

    for name, (model, width, length, fingers) in mos.items():
        device = f"sky130::sky130_fd_pr__{model}"
        options = f"w {width} l {length} nf {fingers} guard 0 min_allc 0 topc 1 botc 0"
        if name.endswith("_unit"):
            options += " viadrn +45 viasrc -45"
        lines += draw(name, device, options)
    for name, (width, length) in res.items():
        device = f"sky130::sky130_fd_pr__res_high_po_{width}"
        lines += draw(name, device, f"l {length} guard 0")
    for name, (model, options) in other.items():
        device = f"sky130::sky130_fd_pr__{model}"
        lines += draw(name, device, options)
    lines.append("quit -noprompt")

    # run Magic on the list
    (folder / "devices.tcl").write_text("\n".join(lines) + "\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "devices.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "devices.tcl"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    return {name: gdstk.read_gds(str(folder / f"{block}_{name}.gds"))[f"{block}_{name}"]
            for name in [*mos, *res, *other]}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def boxes(cell, layer):
    return [(x0, y0, x1, y1) for (x0, y0), (x1, y1) in
            (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYER[layer])]


def union(found):
    return (min(b[0] for b in found), min(b[1] for b in found),
            max(b[2] for b in found), max(b[3] for b in found))


def spread(room, count):
    """Track pitch that fills the room between the first and last track, from 0.7 to 1.4 um."""
    if count < 2:
        return TRACK_PITCH
    return max(TRACK_PITCH, min(1.4, int(room / (count - 1) / 0.05) * 0.05))


def levels(nets):
    """Track level of each net, where the nets of a tuple share one level on separate stretches of the row."""
    return [(i, net) for i, group in enumerate(nets)
            for net in ((group,) if isinstance(group, str) else group)]


class Track:
    """Horizontal met2 wire of one net, grown to every point that it must reach."""

    def __init__(self, net, y):
        self.net, self.y, self.x0, self.x1 = net, y, None, None

    def reach(self, x):
        self.x0 = x - 0.2 if self.x0 is None else min(self.x0, x - 0.2)
        self.x1 = x + 0.2 if self.x1 is None else max(self.x1, x + 0.2)


class Mos:
    """Geometry of a generated MOS cell: diffusion, source and drain stripes, gate pads."""

    def __init__(self, cell):
        self.cell = cell
        self.diff = boxes(cell, "diff")[0]
        x0, y0, x1, y1 = self.diff
        self.stripes = sorted(b for b in boxes(cell, "met1") if b[3] <= y1 + 0.01)
        self.gate_li = union([b for b in boxes(cell, "li") if b[1] > y1])
        self.gate_met1 = union([b for b in boxes(cell, "met1") if b[1] > y1])
        self.npc = union(boxes(cell, "npc"))
        self.width = x1 - x0


class Resistor:
    """Geometry of a generated res_high_po cell: body and the two contact heads."""

    def __init__(self, cell):
        self.cell = cell
        self.poly = union(boxes(cell, "poly"))
        heads = sorted(boxes(cell, "met1"), key=lambda b: b[1])
        self.bottom, self.top = heads[0], heads[-1]
        self.width = self.poly[2] - self.poly[0]


class Drawing:
    """One block's top cell, its device cells and its met2 tracks."""

    def __init__(self, name, cells=None):
        self.name = name
        self.top = gdstk.Cell(name)
        self.cells = cells or {}
        self.tracks = {}
        self.trunks = []
        self.placed = {}

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                     layer=LAYER[layer][0], datatype=LAYER[layer][1]))

    def label(self, net, layer, x, y):
        self.top.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def place(self, cell, x, y, rotation=0):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation))

    def via1(self, x, y, pad_width=0.32):
        self.rect("met1", x - pad_width / 2, y - 0.16, x + pad_width / 2, y + 0.16)
        self.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def via3(self, x, y):
        self.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def track(self, row, net, y):
        self.tracks[row, net] = Track(net, y)
        return self.tracks[row, net]

    def tap(self, x0, x1, y, implant="psdm"):
        """Tap strip with li and met1 over it, p+ on the substrate or n+ in an n-well."""
        self.rect("tap", x0, y - TAP_HALF, x1, y + TAP_HALF)
        self.rect(implant, x0 - 0.125, y - TAP_HALF - 0.125, x1 + 0.125, y + TAP_HALF + 0.125)
        self.rect("li", x0, y - TAP_HALF, x1, y + TAP_HALF)
        self.rect("met1", x0, y - TAP_HALF, x1, y + TAP_HALF)
        count = int((x1 - x0 - 0.5) / 0.34) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.34 / 2
        for i in range(count):
            x = start + i * 0.34
            self.rect("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        count = int((x1 - x0 - 0.4) / 0.36) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.36 / 2
        for i in range(count):
            x = start + i * 0.36
            self.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def trunk(self, net, x, keys, pin=None, reach=()):
        """Vertical met3 wire at x joining the met2 tracks of one net, and reaching any heights in reach."""
        ys = list(reach)
        for key in keys:
            wire = self.tracks[key]
            assert wire.net == net, (key, net)
            wire.reach(x)
            self.via2(x, wire.y)
            ys.append(wire.y)
        if pin is not None:
            ys.append(pin)
            self.label(net, "met3", x, pin)
        # keep a lone pin above the met3 minimum area
        low, high = min(ys) - 0.2, max(ys) + 0.2
        if high - low < 1.0:
            low, high = (low + high) / 2 - 0.5, (low + high) / 2 + 0.5
        self.rect("met3", x - 0.2, low, x + 0.2, high)
        self.trunks.append((net, x, low, high))

    def mos_row(self, name, center, y_tap, units, source_nets, drain_nets, gate_nets, gap=0.5, rail="vss",
                below=False):
        """Place MOS units left to right with diffusion bottoms aligned, and wire them to tracks.

        Units are (cell, source, gate, drain), the source stripe on the left. The nets of a tuple
        share one track level on separate stretches of the row. With below set, the drain tracks run
        under the diffusion too, after the source tracks.
        """
        shapes = [Mos(self.cells[u[0]]) for u in units]
        total = sum(s.width for s in shapes) + gap * (len(units) - 1)
        y_diff = y_tap + TAP_HALF + 0.45
        height = max(s.diff[3] - s.diff[1] for s in shapes)
        if below:
            source_nets, drain_nets = source_nets + drain_nets, []
        if below or height < 3:
            # Narrow units have room for their drain tracks only, so their source tracks run under the
            # diffusion. A shorter unit in the row takes the lowest drain track.
            y_diff += TRACK_PITCH * len(source_nets)
            source_y = [y_diff - 0.35 - TRACK_PITCH * i for i in range(len(source_nets))]
            drain_pitch = TRACK_PITCH
        else:
            # spread the tracks over each half of the stripes to cut their coupling
            source_pitch = spread(0.48 * height - 0.7, len(source_nets))
            drain_pitch = spread(0.48 * height - 0.7, len(drain_nets))
            source_y = [y_diff + 0.45 + source_pitch * i for i in range(len(source_nets))]
        sd_tracks = {net: self.track(name, net, source_y[i]) for i, net in levels(source_nets)}
        sd_tracks.update({net: self.track(name, net, y_diff + height - 0.45 - drain_pitch * i)
                          for i, net in levels(drain_nets)})
        # A drain track under the diffusion would put its vias on the source tracks or the tap strip.
        if any(self.tracks[name, net].y < y_diff + 0.1 for _, net in levels(drain_nets)):
            raise SystemExit(f"layout: row {name} is too short for {len(drain_nets)} drain tracks; use below=True")
        bar = max(s.gate_met1[1] - s.diff[1] for s in shapes) + y_diff
        gate_tracks = {net: self.track(name + "_gate", net, bar + 0.16 + GATE_PITCH * i)
                       for i, net in levels(gate_nets)}
        y_next = bar + 0.16 + GATE_PITCH * (len(gate_nets) - 1) + 0.5
        x = center - total / 2
        implants = {"nsdm": [], "psdm": [], "lvtn": [], "nwell": []}
        self.placed[name] = []
        for (_, source, gate, drain), s in zip(units, shapes):
            ox, oy = x - s.diff[0], y_diff - s.diff[1]
            self.placed[name].append((x, x + s.width))
            self.place(s.cell, ox, oy)
            for layer, found in implants.items():
                found += [(b[0] + ox, b[1] + oy, b[2] + ox, b[3] + oy) for b in boxes(s.cell, layer)]

            # join the gate fingers into one bar
            lx0, ly0, lx1, ly1 = s.gate_li
            self.rect("poly", lx0 + ox, ly0 - 0.08 + oy, lx1 + ox, ly1 + 0.08 + oy)
            self.rect("li", lx0 + ox, ly0 + oy, lx1 + ox, ly1 + oy)
            self.rect("npc", s.npc[0] + ox, s.npc[1] + oy, s.npc[2] + ox, s.npc[3] + oy)
            mx0, my0, mx1, my1 = s.gate_met1
            self.rect("met1", mx0 + ox, my0 + oy, mx1 + ox, my1 + oy)
            middle = x + s.width / 2

            # connect sources (even stripes) and drains (odd stripes)
            for index, (bx0, by0, bx1, by1) in enumerate(s.stripes):
                net = source if index % 2 == 0 else drain
                sx = (bx0 + bx1) / 2 + ox
                if net == rail:
                    # a drain stripe carries metal on its upper half only
                    reach = max(y_diff + 0.1, by0 + oy + 0.1) if index % 2 else y_diff + 0.1
                    self.rect("met1", sx - 0.115, y_tap, sx + 0.115, reach)
                else:
                    wire = sd_tracks[net]
                    self.rect("met1", sx - 0.115, min(by0 + oy, wire.y), sx + 0.115, max(by1 + oy, wire.y))
                    self.via1(sx, wire.y, pad_width=0.26)
                    wire.reach(sx)

            # connect the gate bar
            if gate == rail:
                self.rect("met1", middle - 0.16, my0 + oy, middle + 0.16, y_next)
            else:
                wire = gate_tracks[gate]
                self.rect("met1", middle - 0.16, my0 + oy, middle + 0.16, wire.y + 0.16)
                self.via1(middle, wire.y)
                wire.reach(middle)
            x += s.width + gap

        # merge the implants of neighbouring units
        for layer, found in implants.items():
            if found:
                self.rect(layer, *union(found))
        return y_next

    def res_width(self, name, count):
        width = Resistor(self.cells[name]).width
        return count * width + (count - 1) * 0.48

    def res_row(self, name, x_left, y_tap, units, bottom_nets, top_nets):
        """Place resistors left to right with bodies bottom-aligned, and wire their heads to tracks."""
        shapes = [Resistor(self.cells[u[0]]) for u in units]
        y_poly = y_tap + TAP_HALF + 0.7
        pitch = shapes[0].width + 0.48
        y_next = y_poly + max(s.poly[3] - s.poly[1] for s in shapes) + 0.7 + TAP_HALF
        bottom_y = y_poly + shapes[0].bottom[1] - shapes[0].poly[1]
        bottom_pitch, top_pitch = spread(1.4, len(bottom_nets)), spread(1.4, len(top_nets))
        bottom_tracks = {net: self.track(name + "_bottom", net, bottom_y + 0.3 + bottom_pitch * i)
                         for i, net in levels(bottom_nets)}
        top_tracks = {}
        for i, net in levels(top_nets):
            head = min(s.top[1] - s.poly[1] for s, u in zip(shapes, units) if u[2] == net)
            top_tracks[net] = self.track(name + "_top", net, y_poly + head + 0.3 + top_pitch * i)
        fill = {"rpm": [], "psdm": [], "npc": []}
        self.placed[name] = []
        for i, ((_, bottom, upper), s) in enumerate(zip(units, shapes)):
            middle = x_left + s.width / 2 + i * pitch
            self.placed[name].append((middle - s.width / 2, middle + s.width / 2))
            ox, oy = middle - (s.poly[0] + s.poly[2]) / 2, y_poly - s.poly[1]
            self.place(s.cell, ox, oy)
            for layer in fill:
                fill[layer] += [(b[0] + ox, b[1] + oy, b[2] + ox, b[3] + oy) for b in boxes(s.cell, layer)]

            # tie dummy heads to the nearest tap, and the others to their tracks
            for net, head, wires, toward in ((bottom, s.bottom, bottom_tracks, y_tap),
                                              (upper, s.top, top_tracks, y_next)):
                hx0, hy0, hx1, hy1 = head[0] + ox, head[1] + oy, head[2] + ox, head[3] + oy
                if net == "vss":
                    # A wide head tied by its whole width would join the tap strip into large metal1
                    # and widen the met1 spacing around it (met1.3a), so it gets three narrow straps.
                    straps = [(hx0, hx1)] if s.width < 3 else [(middle + dx - 0.25, middle + dx + 0.25)
                                                                for dx in (-2, 0, 2)]
                    for sx0, sx1 in straps:
                        self.rect("met1", sx0, min(hy0, toward), sx1, max(hy1, toward))
                    continue
                wire = wires[net]
                # a narrow head takes one via, since two would break the met1 spacing
                for dx in ((0,) if s.width < 1 else (-0.3, 0.3) if s.width < 3 else (-2, -1, 0, 1, 2)):
                    self.via1(middle + dx, wire.y)
                    wire.reach(middle + dx)

        # merge the resistor implants across the row
        for layer, found in fill.items():
            self.rect(layer, *union(found))
        return y_next

    def lone_resistor(self, name, x, wire, x_rail):
        """Place one resistor upright with its bottom head on a track, and tie its top head to a rail."""
        s = Resistor(self.cells[name])
        ox = x - (s.poly[0] + s.poly[2]) / 2
        oy = wire.y - (s.bottom[1] + s.bottom[3]) / 2
        self.place(s.cell, ox, oy)
        for dx in (-0.3, 0.3):
            self.via1(x + dx, wire.y)
            wire.reach(x + dx)
        self.rect("met1", s.top[0] + ox, s.top[1] + oy, x_rail, s.top[3] + oy)

    def lying_resistor(self, name, x_left, wire, y_tap):
        """Place one resistor on its side with its left head on a track, and tie its right head to a tap below."""
        s = Resistor(self.cells[name])

        # a quarter turn counterclockwise puts the top head on the left
        ox = x_left + s.poly[3]
        oy = wire.y - (s.poly[0] + s.poly[2]) / 2
        self.place(s.cell, ox, oy, rotation=math.pi / 2)
        head = snap(ox - (s.top[1] + s.top[3]) / 2)
        for dx in (-0.5, 0.5):
            self.via1(head + dx, wire.y)
            wire.reach(head + dx)
        tail = ox - (s.bottom[1] + s.bottom[3]) / 2
        self.rect("met1", tail - 0.25, y_tap, tail + 0.25, s.bottom[2] + oy)
        return ox - s.bottom[1]

    def middle(self, row, index):
        x0, x1 = self.placed[row][index]
        return (x0 + x1) / 2

    def between(self, row, index):
        """Middle of the gap after a unit."""
        return (self.placed[row][index][1] + self.placed[row][index + 1][0]) / 2

    def mos_width(self, units, gap=0.5):
        return sum(Mos(self.cells[u[0]]).width for u in units) + gap * (len(units) - 1)

    def draw_tracks(self):
        drawn = [wire for wire in self.tracks.values() if wire.x0 is not None]
        for wire in drawn:
            self.rect("met2", wire.x0, wire.y - TRACK_HALF, wire.x1, wire.y + TRACK_HALF)

        # stop on two nets whose tracks touch or come closer than the met2 spacing
        for i, one in enumerate(drawn):
            for other in drawn[i + 1:]:
                if (one.net != other.net and abs(one.y - other.y) < 2 * TRACK_HALF + 0.14
                        and one.x0 < other.x1 + 0.14 and other.x0 < one.x1 + 0.14):
                    raise SystemExit(f"layout: tracks of {one.net} and {other.net} clash near "
                                     f"x {max(one.x0, other.x0):.2f}, y {one.y:.2f}")

        # and on two nets whose met3 trunks come closer than the met3 spacing
        for i, (net, x, low, high) in enumerate(self.trunks):
            for other, x2, low2, high2 in self.trunks[i + 1:]:
                if net != other and abs(x - x2) < 0.7 - 1e-6 and low < high2 + 0.3 and low2 < high + 0.3:
                    raise SystemExit(f"layout: trunks of {net} and {other} clash at x {x:.2f}, y {max(low, low2):.2f}")

    def write(self):
        """Write the top cell with its device cells to build/gds."""
        library = gdstk.Library("liftia")
        library.add(self.top, *self.top.dependencies(True))
        out = GDS / f"{self.name}.gds"
        out.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(out))
        (x0, y0), (x1, y1) = self.top.bounding_box()
        print(f"layout: wrote {out.relative_to(ROOT)}, {x1 - x0:.2f} x {y1 - y0:.2f} um")
        return out
