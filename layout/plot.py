# Renders build/gds/lna_core.gds to doc/layout.png, with the pins labelled
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

ROOT = Path(__file__).resolve().parent.parent

# drawing order, bottom first: name, (layer, datatype), face colour, alpha
LAYERS = [
    ("NWell", (31, 0), "#c8e6c9", 0.5),
    ("Activ", (1, 0), "#2e7d32", 0.6),
    ("GatPoly", (5, 0), "#d32f2f", 0.7),
    ("RPPD", (128, 0), "#8d6e63", 0.8),
    ("Metal1", (8, 0), "#1e88e5", 0.35),
    ("Metal2", (10, 0), "#8e24aa", 0.35),
    ("Metal3", (30, 0), "#fb8c00", 0.45),
    ("Metal4", (50, 0), "#00897b", 0.35),
    ("Metal5", (67, 0), "#c0ca33", 0.35),
    ("TopMetal1", (126, 0), "#546e7a", 0.25),
    ("MIM", (36, 0), "#ec407a", 0.3),
]


def main(gds_path, png_path):
    library = gdstk.read_gds(str(gds_path))
    top = library.top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    (x0, y0), (x1, y1) = top.bounding_box()
    margin = 12.0
    figure, axes = plt.subplots(figsize=(10.0, 10.0 * (y1 - y0 + 2 * margin) / (x1 - x0 + 2 * margin + 40)))

    # layers, bottom first, with the large plates outlined so that the rows under them stay visible
    legend = []
    for name, key, colour, alpha in LAYERS:
        if key not in shapes:
            continue
        outlined = name in ("TopMetal1", "MIM")
        collection = PolyCollection(shapes[key], facecolors=colour, alpha=alpha,
                                    edgecolors=colour if outlined else "none",
                                    linewidths=0.8 if outlined else 0)
        axes.add_collection(collection)
        legend.append(Patch(facecolor=colour, alpha=max(alpha, 0.5), label=name))

    # pins, from the text labels on the pin layers
    placed = []
    for label in sorted(top.labels, key=lambda label: label.origin[1]):
        x, y = label.origin
        text_x = x - 14.0 if x < (x0 + x1) / 2 else x + 14.0
        text_y = y + 8.0 if y < y1 - 10 else y - 8.0

        # en and ls sit 3 um apart on the left edge, so the upper text moves up clear of the lower
        while any(abs(text_x - px) < 25.0 and abs(text_y - py) < 9.0 for px, py in placed):
            text_y += 9.0
        placed.append((text_x, text_y))
        axes.annotate(label.text, (x, y), xytext=(text_x, text_y), fontsize=10, fontweight="bold",
                      ha="center", va="center", color="black",
                      bbox=dict(boxstyle="round,pad=0.2", facecolor="white", edgecolor="black", linewidth=0.6),
                      arrowprops=dict(arrowstyle="-", color="black", linewidth=0.8))
        axes.plot([x], [y], marker="o", markersize=3, color="black")

    axes.set_xlim(x0 - margin, x1 + margin)
    axes.set_ylim(y0 - margin, y1 + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} um by {y1 - y0:.1f} um, rendered from the GDS", fontsize=10)
    axes.legend(handles=legend, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    png_path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path, dpi=100)


if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "gds" / "lna_core.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "layout.png"
    main(gds, png)
