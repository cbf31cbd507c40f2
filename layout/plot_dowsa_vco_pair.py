import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "dowsa_vco_pair.gds"
PNG = ROOT / "doc" / "dowsa_vco_pair_layout.png"

# drawn from the bottom up
STYLE = [
    ((64, 20), "nwell", "#e8e0a8", 1.0),
    ((65, 20), "diff", "#3c9c3c", 1.0),
    ((65, 44), "tap", "#2f7d6d", 1.0),
    ((66, 20), "poly", "#c02020", 0.9),
    ((67, 20), "li1", "#7a4fb0", 0.6),
    ((68, 20), "met1", "#2f6fc0", 0.45),
    ((69, 20), "met2", "#d07a20", 0.45),
    ((70, 20), "met3", "#40b0b0", 0.35),
    ((89, 44), "capm", "#404040", 0.35),
    ((71, 20), "met4", "#b040a0", 0.45),
]


def main(gds=GDS, png=PNG):
    library = gdstk.read_gds(str(gds))
    top = library.top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    figure, axes = plt.subplots(figsize=(6.4, 6.4), dpi=110)
    for key, name, color, alpha in STYLE:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=color, edgecolors="none", alpha=alpha, label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    axes.set_title("dowsa_vco_pair", fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(*sys.argv[1:])
