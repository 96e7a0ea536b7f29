import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# LAYERS DRAWN, BOTTOM FIRST
STYLE = [
    ((64, 20), "nwell", "#c8e6c9"),
    ((65, 20), "diff", "#66bb6a"),
    ((65, 44), "tap", "#2e7d32"),
    ((66, 20), "poly", "#e53935"),
    ((68, 20), "met1", "#1e88e5"),
    ((69, 20), "met2", "#8e24aa"),
    ((70, 20), "met3", "#fb8c00"),
    ((71, 20), "met4", "#6d4c41"),
    ((89, 44), "capm", "#fdd835"),
]


def main(gds_path, png_path):
    library = gdstk.read_gds(gds_path)
    top = next(cell for cell in library.top_level() if cell.name == "renquad_line")
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    figure, axes = plt.subplots(figsize=(9, 9), dpi=110)
    for spec, name, colour in STYLE:
        polygons = [polygon.points for polygon in shapes.get(spec, [])]
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.55,
                                               label=name))
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("renquad_line as drawn by layout/line_layout.py")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
