# ============================================================================
# plot_layout.py    PNG of a GDS cell, drawing layers only
# ============================================================================

import sys

import klayout.db as db
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

# ---- layers, bottom first --------------------------------------------------
STYLE = [
    ((64, 20), "nwell", "#c8c8ff", 0.5),
    ((65, 20), "diff",  "#2ca02c", 0.6),
    ((65, 44), "tap",   "#8c564b", 0.6),
    ((66, 20), "poly",  "#d62728", 0.6),
    ((67, 20), "li1",   "#9467bd", 0.4),
    ((68, 20), "met1",  "#1f77b4", 0.35),
    ((69, 20), "met2",  "#ff7f0e", 0.35),
    ((70, 20), "met3",  "#17becf", 0.45),
]


def main(source, target, width_in=10.0):
    layout = db.Layout()
    layout.read(source)
    cell = layout.top_cell()
    box = cell.dbbox()
    height_in = max(1.5, width_in * box.height() / box.width())
    figure, axis = plt.subplots(figsize=(width_in, height_in), dpi=110)
    for (layer, datatype), name, colour, alpha in STYLE:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        for polygon in region.each():
            for piece in polygon.decompose_trapezoids():
                rect = piece.bbox().to_dtype(layout.dbu)
                axis.add_patch(Rectangle((rect.left, rect.bottom), rect.width(), rect.height(),
                                         facecolor=colour, edgecolor="none", alpha=alpha))
        axis.plot([], [], color=colour, linewidth=6, alpha=alpha, label=name)
    axis.set_xlim(box.left, box.right)
    axis.set_ylim(box.bottom, box.top)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds PLOT.png")
    main(sys.argv[1], sys.argv[2])
