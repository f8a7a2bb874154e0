#!/usr/bin/env python3
"""Liftia top-level layout"""

import os
import subprocess
import sys
from pathlib import Path

import gdstk

from layout_common import GDS, ROOT, Drawing, generate_devices

BLOCKS = ["tia_core", "tia_filter", "tia_bias", "tia_buffer", "tia_offset"]
PIN_LAYERS = {(70, 5): "met3", (69, 5): "met2", (68, 5): "met1"}
WIRE = 0.4
POWER = 2.0

drawing = Drawing("liftia")


class Block:
    """A block's GDS placed in the top cell, with its pins in top-level coordinates."""

    def __init__(self, name, x, y, hang=False):
        self.name = name
        self.cell = gdstk.read_gds(str(GDS / f"{name}.gds"))[name]
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        # x is the left edge, and y the lower edge, or the upper edge of a block that hangs from it
        self.origin = (x - x0, y - y1 if hang else y - y0)
        self.box = (x, self.origin[1] + y0, x + x1 - x0, self.origin[1] + y1)
        drawing.top.add(gdstk.Reference(self.cell, self.origin))
        self.pins = {}
        for label in self.cell.labels:
            if PIN_LAYERS.get((label.layer, label.texttype)) == "met3":
                self.pins.setdefault(label.text, []).append((self.origin[0] + label.origin[0],
                                                              self.origin[1] + label.origin[1]))

    def pin(self, net):
        return self.pins[net][0]


def via3(x, y):
    # two drops of one net may land side by side on its track, where one via serves both
    if any(abs(x - vx) < 0.6 and abs(y - vy) < 0.6 for vx, vy in vias):
        return
    vias.append((x, y))
    drawing.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    drawing.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    drawing.rect("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


class Net:
    """One wire between blocks: a met3 track in the channel and a met4 drop from each pin to it."""

    def __init__(self, name, y, width=WIRE):
        self.name, self.y, self.width = name, y, width
        self.xs = []

    def drop(self, x, y, jog=None, width=None, pin_via=True):
        """Run met4 from a met3 pin at (x, y) to the track, first sideways to jog if given."""
        width = width or WIRE
        if pin_via:
            via3(x, y)
        if jog is not None:
            drawing.rect("met4", min(x, jog) - WIRE / 2, y - WIRE / 2, max(x, jog) + WIRE / 2, y + WIRE / 2)
            x = jog
        # run on past the track by the via's half width, so the via pads leave no notch
        low, high = (min(y, self.y - 0.2), max(y, self.y)) if y > self.y else (min(y, self.y), max(y, self.y + 0.2))
        drawing.rect("met4", x - width / 2, low, x + width / 2, high)
        for dx in ([0] if width < 1 else [-width / 4, width / 4]):
            via3(x + dx, self.y)
        self.xs.append(x)
        drops.append((self.name, x - width / 2, x + width / 2, min(y, self.y), max(y, self.y)))

    def draw(self, left=None, right=None, pin=None):
        x0 = min(self.xs + [left] if left is not None else self.xs) - 0.5
        x1 = max(self.xs + [right] if right is not None else self.xs) + 0.5
        drawing.rect("met3", x0, self.y - self.width / 2, x1, self.y + self.width / 2)
        if pin == "left":
            drawing.label(self.name, "met3", x0 + 0.3, self.y)
        elif pin == "right":
            drawing.label(self.name, "met3", x1 - 0.3, self.y)
        tracks.append((self.name, x0, x1, self.y - self.width / 2, self.y + self.width / 2))


drops, tracks, vias = [], [], []


def check_clashes():
    """Stop on nets whose met4 drops or met3 tracks come closer than the spacing rule, naming every pair."""
    found = []
    for shapes, layer in ((drops, "met4"), (tracks, "met3")):
        for i, one in enumerate(shapes):
            for other in shapes[i + 1:]:
                if one[0] != other[0] and one[1] < other[2] + 0.3 and other[1] < one[2] + 0.3 \
                        and one[3] < other[4] + 0.3 and other[3] < one[4] + 0.3:
                    found.append(f"layout: {layer} of {one[0]} and {other[0]} clash near "
                                 f"x {max(one[1], other[1]):.2f}, y {max(one[3], other[3]):.2f}")
    if found:
        raise SystemExit("\n".join(found))


def mim_plates(cell, origin):
    """Top plate and bottom-plate strip of a generated MIM, both on met4, in top-level coordinates."""
    plates = sorted((p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (71, 20)),
                    key=lambda box: box[0][0])
    return [((x0 + origin[0], y0 + origin[1]), (x1 + origin[0], y1 + origin[1])) for (x0, y0), (x1, y1) in plates]


def draw():
    # Blocks hang under the channel or stand on it, with their pins facing it
    # Each block's pins are met3 stubs. A met4 drop runs from each pin to the net's met3 track in the
    # channel, over the blocks, none of which uses met4 away from its MIMs.
    gap = 3.0
    channel = 30.0
    bottom = -gap
    buffer = Block("tia_buffer", 0, bottom, hang=True)
    core = Block("tia_core", buffer.box[2] + gap, bottom, hang=True)
    # the replica filter's two capacitors, the larger to vddl and the smaller to vss, side by side
    plates, x = {}, core.box[2] + gap
    for name in ("cf", "cfs"):
        cell = drawing.cells[name]
        (cx0, cy0), (cx1, cy1) = cell.bounding_box()
        origin = (x - cx0, bottom - cy1)
        drawing.place(cell, *origin)
        plates[name] = mim_plates(cell, origin)
        x = origin[0] + cx1 + gap
    filter_block = Block("tia_filter", x, bottom, hang=True)
    top = channel + gap
    # The offset block's shift keeps its pins off the columns of the core's and the followers' pins.
    offset = Block("tia_offset", 0.95, top)
    bias = Block("tia_bias", offset.box[2] + gap, top)

    # Channel tracks, one a net, bottom first
    # A net whose drop rises from below on the column of another net's falling drop takes the lower
    # track: vdd under pdn, and outp under vbnc.
    names = ["vdd", "vss", "pd", "outp", "outn", "imon", "ibias", "pdn", "lowgain", "vbn", "vbnc", "vbd", "sg", "sg2",
             "boostr", "rep", "postp", "postn", "vddl", "vddb"]
    nets, y = {}, 1.5
    for name in names:
        width = POWER if name in ("vdd", "vss") else WIRE
        y += width / 2
        nets[name] = Net(name, y, width)
        y += width / 2 + (1.0 if name in ("vdd", "vss") else 0.6)

    # Join the loop-break pairs of the core where they lie
    for one, other in (("boostm", "cgatem"), ("boostr", "cgater")):
        (x0, y0), (x1, _) = core.pin(one), core.pin(other)
        via3(x0, y0)
        via3(x1, y0)
        drawing.rect("met4", x0 - WIRE / 2, y0 - WIRE / 2, x1 + WIRE / 2, y0 + WIRE / 2)

    # Core pins, each straight up unless a neighbour's drop is in the way
    for pin, net, jog, width in (
            ("vss", "vss", None, 0.8), ("inm", "pd", None, None), ("vbd", "vbd", None, None),
            ("lowgain", "lowgain", None, None), ("vddl", "vddl", None, None), ("sg", "sg", None, None),
            ("sg2", "sg2", 1.0, None), ("pdn", "pdn", None, None), ("cgater", "boostr", None, None),
            ("vddb", "vddb", -0.85, None), ("rep", "rep", None, None), ("vdd", "vdd", None, 2.0),
            ("outn", "postn", None, None), ("outp", "postp", None, None), ("vbn", "vbn", None, None)):
        x, y = core.pin(pin)
        nets[net].drop(x, y, None if jog is None else x + jog, width)

    # Followers, vbn moved off the line of vdd
    for pin, net, jog in (("inp", "postp", None), ("inn", "postn", None), ("vdd", "vdd", None),
                          ("outp", "outp", None), ("outn", "outn", None), ("vbn", "vbn", 2.5), ("vss", "vss", None)):
        x, y = buffer.pin(pin)
        nets[net].drop(x, y, None if jog is None else x + jog)

    # Replica filter capacitors, their top plates on rep and their bottom plates on vddl and vss
    for name, bottom_net in (("cf", "vddl"), ("cfs", "vss")):
        top_plate, bottom_plate = plates[name]
        (x0, _), (x1, y1) = top_plate
        nets["rep"].drop((x0 + x1) / 2, y1 - 0.5, width=1.0, pin_via=False)
        (x0, _), (x1, y1) = bottom_plate
        nets[bottom_net].drop((x0 + x1) / 2, y1 - 0.5, pin_via=False)

    # Rail filter, every pin on its right edge but lowgain
    for pin, net, width in (("vss", "vss", 0.6), ("vddl", "vddl", 0.6), ("vddb", "vddb", 0.6), ("vdd", "vdd", 0.6),
                            ("lowgain", "lowgain", None)):
        x, y = filter_block.pin(pin)
        nets[net].drop(x, y, width=width)

    # Offset loop and bias, every pin on their lower edges
    for pin, net in (("vss", "vss"), ("vbn", "vbn"), ("vbnc", "vbnc"), ("vbd", "vbd"), ("senn", "outn"),
                     ("senp", "outp"), ("ctl", "sg"), ("drain", "pd"), ("sg", "sg"), ("sg2", "sg2"), ("pdn", "pdn"),
                     ("lowgain", "lowgain"), ("vdd", "vdd"), ("vcas", "boostr"), ("imon", "imon")):
        nets[net].drop(*offset.pin(pin))
    for pin, net in (("vdd", "vdd"), ("pdn", "pdn"), ("vbnc", "vbnc"), ("ibias", "ibias"), ("vbd", "vbd"),
                     ("vbn", "vbn"), ("vss", "vss")):
        nets[net].drop(*bias.pin(pin))

    # Tracks, with the IP's pins on the left edge
    for name, net in nets.items():
        if name in ("pd", "outp", "outn", "imon", "ibias", "pdn", "lowgain", "vdd", "vss"):
            net.draw(left=-2.0, pin="left")
        else:
            net.draw()


def write_lef():
    """Write the top level's LEF with Magic from its GDS, every labelled port a pin."""
    folder = ROOT / "build" / "lef"
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "lef.tcl"
    script.write_text("\n".join([
        "gds read " + str(GDS / "liftia.gds"), "load liftia", "select top cell", "port makeall",
        "lef write " + str(folder / "liftia.lef") + " -hide", "quit -noprompt"]) + "\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "lef.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    if not (folder / "liftia.lef").exists():
        raise SystemExit("layout: Magic wrote no LEF, see build/lef/lef.log")
    print("layout: wrote build/lef/liftia.lef")


def main():
    # draw every block first
    for block in BLOCKS:
        print(f"layout: drawing {block}")
        subprocess.run([sys.executable, str(ROOT / "scripts" / f"layout_{block}.py")], check=True)
    print("layout: generating the replica filter capacitors with Magic")
    drawing.cells = generate_devices("liftia", other={"cf": ("cap_mim_m3_1", "w 45 l 45"),
                                                      "cfs": ("cap_mim_m3_1", "w 13.5 l 13.5")})
    print("layout: placing and wiring liftia")
    draw()
    check_clashes()
    drawing.write()
    write_lef()


if __name__ == "__main__":
    sys.exit(main())
