#!/usr/bin/env python3
# ============================================================================
# plot_layout.py -- writes doc/refbuf_core_layout.png from the GDS
# ============================================================================
import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, colour, opacity, in drawing order
LAYERS = [
    ((31, 0), "#d8d8a0", 0.5, "NWell"),
    ((1, 0),  "#30a030", 0.8, "Activ"),
    ((5, 0),  "#c03030", 0.8, "GatPoly"),
    ((8, 0),  "#3050c0", 0.4, "Metal1"),
    ((10, 0), "#c08020", 0.4, "Metal2"),
    ((30, 0), "#8030b0", 0.4, "Metal3"),
    ((50, 0), "#20a0a0", 0.5, "Metal4"),
]


def draw(gds):
    cell = gdstk.read_gds(str(gds)).top_level()[0]
    figure, axes = plt.subplots(figsize=(9, 5.6), dpi=100)
    for (layer, datatype), colour, alpha, name in LAYERS:
        shapes = [p.points for p in cell.polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=alpha, label=name))
    for label in cell.labels:
        axes.text(*label.origin, label.text, fontsize=5, ha="center", va="center")

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("refbuf_core")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7)
    figure.tight_layout()
    return figure


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/refbuf_core.gds")
    parser.add_argument("--out", default="doc/refbuf_core_layout.png")
    args = parser.parse_args()

    draw(args.gds).savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
