"""A picture of the drawn array core (build/layout/array.gds) for the documentation.

Draws the plates, the bridges and drops, the bit tracks, the Metal3 lines and the
devices' active areas of the flattened top cell, one colour a layer.

    python3 layout/plot.py build/layout/array.gds doc/array_layout.png
"""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# (GDS layer, name, colour, alpha), drawn bottom first
LAYERS = [((31, 0), "NWell", "#b0e0b0", 0.5), ((1, 0), "Activ", "#2e8b57", 0.9),
          ((5, 0), "GatPoly", "#d62728", 0.7), ((50, 0), "Metal4 (bit tracks, buses)", "#ff7f0e", 0.8),
          ((30, 0), "Metal3 (spines, lines)", "#1f77b4", 0.8), ((67, 0), "Metal5 (bottom plates, ring)", "#9467bd", 0.35),
          ((36, 0), "MIM", "#7f7f7f", 0.25), ((126, 0), "TopMetal1 (top plates, T and X)", "#e6b800", 0.35)]


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cells()[0]
    fig, ax = plt.subplots(figsize=(8.0, 5.8), dpi=100)
    for spec, name, colour, alpha in LAYERS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(p.x * layout.dbu, p.y * layout.dbu) for p in poly.each_point_hull()] for poly in region.each()]
        ax.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    box = top.dbbox()
    for text, x, y in labels(layout, top):
        ax.annotate(text, (x, y), fontsize=6, color="black")
    ax.set_xlim(box.left - 5, box.right + 5)
    ax.set_ylim(box.bottom - 5, box.top + 5)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"robrail array core, {box.width():.0f} x {box.height():.0f} um (make layout)", fontsize=10)
    ax.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=3, fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(target, bbox_inches="tight")


def labels(layout, top):
    """The top cell's port labels once each: (text, x um, y um)."""
    seen = {}
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string not in seen:
                seen[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return [(text, x, y) for text, (x, y) in seen.items()]


if __name__ == "__main__":
    main(*sys.argv[1:3])
