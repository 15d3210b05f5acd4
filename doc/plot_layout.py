#!/usr/bin/env python3
"""Draws the OTA's layout (build/layout/ota.gds) to a small PNG: python3 doc/plot_layout.py GDS PNG."""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# (layer, datatype): name, colour, opacity; drawn in this order
LAYERS = [((31, 0), "NWell", "#d8d8a0", 0.5), ((1, 0), "Activ", "#30a030", 0.8),
          ((5, 0), "GatPoly", "#c03030", 0.8), ((8, 0), "Metal1", "#3050d0", 0.35),
          ((10, 0), "Metal2", "#a040c0", 0.35), ((30, 0), "Metal3", "#d08020", 0.5),
          ((50, 0), "Metal4", "#20a0a0", 0.5), ((67, 0), "Metal5", "#808080", 0.3),
          ((126, 0), "TopMetal1", "#e0c000", 0.25)]


def main(gds: str, png: str) -> int:
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    box = top.dbbox()
    # the figure takes the layout's shape, with room for the axis and the legend
    fig, ax = plt.subplots(figsize=(2.0 + 5.5 * box.width() / box.height(), 7.0), dpi=100)
    for (layer, dt), name, colour, alpha in LAYERS:
        region = db.Region(top.begin_shapes_rec(ly.layer(layer, dt))).merged()
        polys = [[(p.x * ly.dbu, p.y * ly.dbu) for p in poly.each_point_hull()] for poly in region.each()]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolor=colour, edgecolor="none", alpha=alpha, label=name))
    ax.set_xlim(box.left - 2, box.right + 2)
    ax.set_ylim(box.bottom - 2, box.top + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"Beglif OTA with CMFB, {box.width():.0f} x {box.height():.0f} um (layout/ota.py)", fontsize=10)
    ax.legend(loc="upper center", ncol=5, fontsize=6, bbox_to_anchor=(0.5, -0.07), frameon=False)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
