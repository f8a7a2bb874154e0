#!/usr/bin/env python3
"""Layout picture of a drawn cell"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# Drawn layers, bottom first
STYLE = [
    ((65, 20), "diff", "#3cb043", 0.5),
    ((65, 44), "tap", "#8fbc8f", 0.6),
    ((66, 20), "poly", "#d62728", 0.45),
    ((67, 20), "li", "#8c564b", 0.3),
    ((68, 20), "met1", "#1f77b4", 0.3),
    ((69, 20), "met2", "#e377c2", 0.35),
    ((70, 20), "met3", "#17becf", 0.55),
    ((89, 44), "mim", "#bcbd22", 0.35),
    ((71, 20), "met4", "#9467bd", 0.35),
]
TEXT = {(68, 5), (69, 5), (70, 5)}


def main(gds, png):
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    cell = top.copy("flat").flatten()
    figure, axes = plt.subplots(figsize=(6.2, 6.6), dpi=110)

    # Draw each layer as one collection
    for key, name, colour, alpha in STYLE:
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == key]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))

    # Name the ports, upright on the vertical met3 pins
    for text in top.labels:
        if (text.layer, text.texttype) in TEXT:
            upright = 90 if text.layer == 70 else 0
            axes.annotate(text.text, text.origin, fontsize=6, ha="center", va="center", rotation=upright,
                          bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper right", fontsize=7, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(png)
    print(f"plot_layout: wrote {png}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
