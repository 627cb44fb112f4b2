#!/usr/bin/env python3
"""Draw a small PNG of a drawn block from its GDS, one colour a layer."""
import sys
from pathlib import Path

import klayout.db as db
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# SKY130 GDS LAYERS, BOTTOM TO TOP
LAYERS = [
    ("n-well", (64, 20), "#c8b400", 0.25),
    ("diffusion and tap", (65, 20), "#2ca02c", 0.6),
    ("poly", (66, 20), "#d62728", 0.7),
    ("met1", (68, 20), "#1f77b4", 0.45),
    ("met2", (69, 20), "#9467bd", 0.45),
    ("met3", (70, 20), "#17becf", 0.35),
    ("MIM top plate", (89, 44), "#ff7f0e", 0.35),
    ("met4", (71, 20), "#8c564b", 0.3),
]


def polygons(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    shapes = db.Region(cell.begin_shapes_rec(index)).merged()
    scale = layout.dbu
    return [[(point.x * scale, point.y * scale) for point in polygon.each_point_hull()]
            for polygon in shapes.each()]


def main(gds, output):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    aspect = box.height() / box.width()
    plot_height = min(6.5, 5.5 * aspect)
    plot_width = plot_height / aspect
    figure, axes = plt.subplots(figsize=(max(plot_width + 1.2, 4.8), plot_height + 1.4))
    handles = []
    for name, layer, colour, alpha in LAYERS:
        shapes = polygons(layout, top, layer)
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha))
        handles.append(plt.Rectangle((0, 0), 1, 1, color=colour, alpha=alpha, label=name))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{top.name}: {box.width():.1f} x {box.height():.1f} um, drawn by its Magic script",
                   fontsize=9)
    axes.legend(handles=handles, fontsize=6, ncol=4, loc="upper center", bbox_to_anchor=(0.5, -0.18))
    figure.tight_layout()
    figure.savefig(output, dpi=90, metadata={"Software": "scripts/plot_layout.py"})
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
