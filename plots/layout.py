#!/usr/bin/env python3
"""Plot of the drawn divider, written to doc/img/quad_div2_layout.png (or --out).

Usage: python plots/layout.py [GDS] [--out doc/img/quad_div2_layout.png]
"""

import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Drawn layers, bottom first: (layer, datatype), name, colour
LAYERS = [
    ((1, 0), "Activ", "#2e8b57"),
    ((5, 0), "GatPoly", "#c0392b"),
    ((8, 0), "Metal1", "#3b5bdb"),
    ((10, 0), "Metal2", "#e67e22"),
    ((30, 0), "Metal3", "#8e44ad"),
    ((50, 0), "Metal4", "#16a085"),
    ((67, 0), "Metal5", "#7f8c8d"),
    ((36, 0), "MIM", "#f1c40f"),
]


def main(arguments):
    parser = argparse.ArgumentParser(description="Plot the quad_div2 layout.")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/gds/quad_div2.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc/img/quad_div2_layout.png"))
    options = parser.parse_args(arguments)
    if not Path(options.gds).is_file():
        print(f"layout plot: no GDS at {options.gds} (run make layout)", file=sys.stderr)
        return 2

    top = gdstk.read_gds(options.gds).top_level()
    if len(top) != 1:
        print(f"layout plot: {options.gds} has {len(top)} top cells, expected one", file=sys.stderr)
        return 1
    cell = top[0]
    polygons = cell.get_polygons()

    figure, axes = plt.subplots(figsize=(9, 5), dpi=90)
    for (layer, datatype), name, colour in LAYERS:
        shapes = [p for p in polygons if (p.layer, p.datatype) == (layer, datatype)]
        for shape in shapes:
            axes.add_patch(Polygon(shape.points, closed=True, facecolor=colour, edgecolor="none", alpha=0.45))
        axes.plot([], [], color=colour, linewidth=6, alpha=0.6, label=name)

    for text in cell.labels:
        if text.texttype == 25:
            axes.annotate(text.text, text.origin, fontsize=7, weight="bold", ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "alpha": 0.8})

    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"quad_div2, {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
