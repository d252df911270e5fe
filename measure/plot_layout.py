import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
import pya

LAYERS = [
    ((1, 0), "Activ", "#2ca02c", 0.7),
    ((5, 0), "GatPoly", "#d62728", 0.8),
    ((128, 0), "PolyRes", "#7f7f7f", 0.8),
    ((8, 0), "Metal1", "#1f77b4", 0.3),
    ((10, 0), "Metal2", "#9467bd", 0.3),
    ((30, 0), "Metal3", "#17becf", 0.3),
    ((50, 0), "Metal4", "#bcbd22", 0.4),
    ((67, 0), "Metal5", "#8c564b", 0.25),
    ((36, 0), "MIM", "#e377c2", 0.3),
    ((126, 0), "TopMetal1", "#ff7f0e", 0.35),
]


def main(gds, png):
    layout = pya.Layout()
    layout.read(gds)
    top = layout.top_cell()
    unit = layout.dbu
    fig, ax = plt.subplots(figsize=(6.4, 6.4))
    for (number, datatype), name, colour, alpha in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = pya.Region(top.begin_shapes_rec(index)).merged()
        shapes = [[(p.x * unit, p.y * unit) for p in poly.each_point_hull()] for poly in region.each()]
        ax.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))

    # port labels of the top cell
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                ax.annotate(shape.text_string, (shape.text.x * unit, shape.text.y * unit), fontsize=6,
                            ha="center", va="bottom", rotation=90 if shape.text_string.startswith(("band", "v", "en")) else 0)

    box = top.dbbox()
    ax.set_xlim(box.left - 2, box.right + 2)
    ax.set_ylim(box.bottom - 2, box.top + 6)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=6)
    fig.tight_layout()
    fig.savefig(png, dpi=160)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
