"""Picture of a GDS layout, layer by layer (doc/ota_layout.png from build/layout/spicla_ota.gds)."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# LAYERS SHOWN, bottom to top
STYLE = [
    ((64, 20), "nwell", "#d8d8a0", 0.5),
    ((65, 20), "diff", "#3c9c3c", 0.8),
    ((65, 44), "tap", "#2a6f2a", 0.8),
    ((86, 20), "rpm", "#f0c8c8", 0.4),
    ((66, 20), "poly", "#c03030", 0.7),
    ((67, 20), "li1", "#8060c0", 0.5),
    ((68, 20), "met1", "#3070d0", 0.45),
    ((69, 20), "met2", "#d08020", 0.45),
    ((70, 20), "met3", "#40a0a0", 0.5),
    ((71, 20), "met4", "#906030", 0.5),
]


def main():
    parser = argparse.ArgumentParser(description="Plot of a layout, layer by layer")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    cell = gdstk.read_gds(args.gds).top_level()[0]
    polygons = cell.get_polygons()
    figure, axes = plt.subplots(figsize=(7, 6), dpi=110)
    for (layer, datatype), name, colour, alpha in STYLE:
        shapes = [p.points for p in polygons if (p.layer, p.datatype) == (layer, datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(args.title or f"{cell.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
