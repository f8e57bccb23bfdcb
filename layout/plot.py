import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn layer, colour, opacity, in drawing order
LAYERS = [
    ((31, 0), "#c8e6c9", 0.6),
    ((1, 0), "#4caf50", 0.8),
    ((14, 0), "#ffcc80", 0.25),
    ((5, 0), "#e53935", 0.8),
    ((8, 0), "#1e88e5", 0.45),
    ((10, 0), "#8e24aa", 0.35),
    ((30, 0), "#00897b", 0.45),
    ((50, 0), "#f9a825", 0.35),
    ((67, 0), "#6d4c41", 0.3),
    ((36, 0), "#90a4ae", 0.5),
    ((126, 0), "#37474f", 0.3),
]


def main(gds, png):
    library = gdstk.read_gds(gds)
    top = library.top_level()[0]
    figure, axes = plt.subplots(figsize=(6, 6 * 1.3), dpi=110)
    for (layer, datatype), colour, alpha in LAYERS:
        polygons = top.get_polygons(layer=layer, datatype=datatype)
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolors=colour,
                                           edgecolors="none", alpha=alpha))
    for label in top.get_labels(depth=0):
        axes.text(*label.origin, label.text, fontsize=5, rotation=90, ha="center", va="center")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:3]) if len(sys.argv) == 3 else sys.exit("usage: plot.py GDS PNG")
