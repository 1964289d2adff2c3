#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py           layout plot of a drawn block
# ==============================================================================
"""Draws the main layers of a GDS top cell, flattened, as a small PNG."""
import argparse
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                      # noqa: E402
from matplotlib.collections import PolyCollection    # noqa: E402

import plot_file                                     # noqa: E402

# layer, colour, opacity, name
LAYERS = [
    ((64, 20), "#c8b400", 0.25, "nwell"),
    ((65, 20), "#2ca02c", 0.55, "diffusion"),
    ((65, 44), "#7f7f7f", 0.55, "tap"),
    ((66, 20), "#d62728", 0.55, "poly"),
    ((68, 20), "#1f77b4", 0.35, "met1"),
    ((69, 20), "#9467bd", 0.35, "met2"),
    ((70, 20), "#17becf", 0.35, "met3"),
    ((71, 20), "#ff7f0e", 0.30, "met4"),
    ((72, 20), "#8c564b", 0.30, "met5"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default=None, help="top cell (default: the only top cell)")
    parser.add_argument("--layers", nargs="*", help="layer names to draw (default: all)")
    parser.add_argument("--source", default="drawn layout", help="what the title calls the layout")
    parser.add_argument("--run", help="the run that made the layout, for the title")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    tops = library.top_level()
    if args.cell:
        tops = [cell for cell in tops if cell.name == args.cell]
    if len(tops) != 1:
        print(f"plot_layout: {args.gds} has top cells {[cell.name for cell in tops]}",
              file=sys.stderr)
        return 1
    top = tops[0].copy(tops[0].name + "_flat").flatten()
    polygons = {}
    # A router's wires are paths.
    shapes = list(top.polygons)
    for path in top.paths:
        shapes.extend(path.to_polygons())
    for polygon in shapes:
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(8, 8 * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
    for layer, colour, alpha, name in LAYERS:
        if args.layers and name not in args.layers:
            continue
        shapes = polygons.get(layer, [])
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none",
                                               alpha=alpha, label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    title = f"{tops[0].name}, {x1 - x0:.0f} x {y1 - y0:.0f} um ({args.source})"
    if args.run:
        title += f"\n{args.run}"
    axes.set_title(title, fontsize=10)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.09), fontsize=7, ncol=8,
                frameon=False)
    figure.tight_layout()
    plot_file.save(figure, args.png, "tools/plot_layout.py")
    print(f"plot_layout: {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
