"""Draw a plan view of a drawn block's GDS into a PNG (generated; rebuilt by `make layout-plot`)."""

import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

# drawn from the bottom up; cuts and implants are left out
LAYERS = [
    ((64, 20), "n-well", "#c8e6c9", 0.5),
    ((65, 20), "diffusion", "#66bb6a", 0.8),
    ((66, 20), "poly", "#e53935", 0.7),
    ((67, 20), "li", "#8d6e63", 0.35),
    ((68, 20), "met1", "#1e88e5", 0.35),
    ((69, 20), "met2", "#8e24aa", 0.35),
    ((70, 20), "met3", "#00acc1", 0.3),
    ((71, 20), "met4", "#fdd835", 0.3),
    ((72, 20), "met5", "#fb8c00", 0.3),
    ((89, 44), "MIM", "#5d4037", 0.25),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="pa_core")
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    cell = next(c for c in library.cells if c.name == args.cell)
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    (x0, y0), (x1, y1) = cell.bounding_box()
    width = 11.0
    figure, axes = plt.subplots(figsize=(width, width * (y1 - y0) / (x1 - x0) + 0.9))
    handles = []
    for layer, name, colour, alpha in LAYERS:
        if layer not in shapes:
            continue
        axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none", alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=min(1.0, alpha + 0.3), label=name))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(handles=handles, ncol=len(handles), loc="lower center", bbox_to_anchor=(0.5, 1.0),
                fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)


if __name__ == "__main__":
    main()
