#!/usr/bin/env python3
"""Plan view of a drawn block from its GDS, a few layers flattened.

usage: python3 doc/layout_plot.py build/gds/ring_vco.gds doc/ring_vco_layout.png
"""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, datatype, name, colour, opacity; drawn bottom first
LAYERS = (
    (31, 0, "NWell", "tab:olive", 0.15),
    (1, 0, "Activ", "tab:green", 0.45),
    (5, 0, "GatPoly", "tab:red", 0.6),
    (24, 0, "RES", "tab:brown", 0.35),
    (33, 0, "EmWind", "black", 0.9),
    (8, 0, "Metal1", "tab:blue", 0.35),
    (10, 0, "Metal2", "tab:purple", 0.35),
    (30, 0, "Metal3", "tab:orange", 0.35),
    (50, 0, "Metal4", "tab:pink", 0.35),
    (67, 0, "Metal5", "tab:gray", 0.35),
    (36, 0, "MIM", "tab:cyan", 0.45),
)


def polygons(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    found = []
    for polygon in region.each():
        points = [(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.to_simple_polygon().each_point()]
        if len(points) >= 3:
            found.append(points)
    return found


def main(gds, output):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{gds}: {len(tops)} top cells, one expected")
    top = tops[0]
    box = top.dbbox()
    if box.empty():
        raise SystemExit(f"{gds}: the top cell is empty")

    figure, axes = plt.subplots(figsize=(6, 6 * box.height() / max(box.width(), 1e-9) + 0.6), dpi=100)
    drawn = 0
    for layer, datatype, name, colour, alpha in LAYERS:
        shapes = polygons(layout, top, layer, datatype)
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha,
                                               label=name))
            drawn += len(shapes)
    if drawn == 0:
        raise SystemExit(f"{gds}: none of the plotted layers holds a shape")
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {box.width():.1f} um by {box.height():.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
