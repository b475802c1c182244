#------------------------------------------------------------------------------
# plot.py  picture of the routed sequencer's layout
#------------------------------------------------------------------------------
"""A picture of the routed sequencer (build/flow, 6_final.gds) for the documentation.

Draws the cells' active areas and each metal of the flattened top cell, one
colour a layer.

    python3 flow/plot.py build/flow/results/ihp-sg13g2/robrail_seq/base/6_final.gds doc/flow_layout.png
"""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# (GDS layer, name, colour, alpha), drawn bottom first
LAYERS = [((1, 0), "Activ", "#2e8b57", 0.6), ((8, 0), "Metal1", "#7f7f7f", 0.5),
          ((10, 0), "Metal2", "#d62728", 0.6), ((30, 0), "Metal3", "#1f77b4", 0.6),
          ((50, 0), "Metal4", "#ff7f0e", 0.6), ((67, 0), "Metal5", "#9467bd", 0.6),
          ((126, 0), "TopMetal1 (ring, stripes)", "#e6b800", 0.3),
          ((134, 0), "TopMetal2 (ring, stripes)", "#8c564b", 0.3)]


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"plot: {len(tops)} top cells in {source}, expected 1")
    top = tops[0]
    fig, ax = plt.subplots(figsize=(6.0, 6.0), dpi=100)
    drawn = 0
    for spec, name, colour, alpha in LAYERS:
        index = layout.find_layer(*spec)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = [[(p.x * layout.dbu, p.y * layout.dbu) for p in poly.each_point_hull()]
                    for poly in region.each()]
        drawn += len(polygons)
        ax.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                         alpha=alpha, label=name))
    if drawn == 0:
        sys.exit(f"plot: no shapes on the plotted layers of {source}")
    box = top.dbbox()
    ax.set_xlim(box.left - 2, box.right + 2)
    ax.set_ylim(box.bottom - 2, box.top + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"robrail sequencer, routed, {box.width():.0f} x {box.height():.0f} um (make flow)",
                 fontsize=10)
    ax.legend(loc="upper center", bbox_to_anchor=(0.5, -0.1), ncol=4, fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(target, bbox_inches="tight")


if __name__ == "__main__":
    main(*sys.argv[1:3])
