"""Layout picture of the drawn core."""

import argparse
import os
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# drawing layers, bottom to top: name, layer, colour
LAYERS = [
    ("NWell", 31, "#d9d9d9"),
    ("Activ", 1, "#2e9e3e"),
    ("GatPoly", 5, "#d62728"),
    ("Metal1", 8, "#1f5fbf"),
    ("Metal2", 10, "#9467bd"),
    ("Metal3", 30, "#17becf"),
    ("Metal4", 50, "#bcbd22"),
    ("Metal5", 67, "#8c564b"),
    ("MIM", 36, "#ff7f0e"),
    ("TopMetal1", 126, "#e377c2"),
    ("TopMetal2", 134, "#7f7f7f"),
]

# coil footprints as cells/jali_coils.spice states them, um
FOOTPRINT = 160.0
FOOTPRINT_GAP = 10.0
EDGE_GAP = 10.0


def coil_footprints(cell):
    """Footprints of the six coil pairs, from the P and N port labels in the top cell."""
    ports = {label.text: label.origin for label in cell.get_labels(depth=0)}
    missing = [f"{side}{node}" for node in range(7) for side in "PN" if f"{side}{node}" not in ports]
    if missing:
        raise SystemExit(f"error: no coil ports {missing} in {cell.name}")
    (x0, y0), (x1, y1) = cell.bounding_box()
    centre = {node: (ports[f"P{node}"][0] + ports[f"N{node}"][0]) / 2 for node in range(7)}
    boxes = []
    for section in range(1, 7):
        # each pair starts at the port pair on its left: its near node below, its far node above
        bottom_row = section <= 3
        left = centre[section - 1 if bottom_row else section] + FOOTPRINT_GAP / 2
        y = y0 - EDGE_GAP - FOOTPRINT if bottom_row else y1 + EDGE_GAP
        boxes.append((section, left, y))
    return boxes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=os.path.join(ROOT, "build", "gds", "jali_core.gds"))
    parser.add_argument("png", nargs="?", default=os.path.join(ROOT, "doc", "jali_core.png"))
    parser.add_argument("--no-coils", dest="coils", action="store_false",
                        help="leave out the coil footprints, for a leaf")
    arguments = parser.parse_args(argv)
    if not os.path.exists(arguments.gds):
        print(f"error: {arguments.gds} is missing; run make layout", file=sys.stderr)
        return 1

    # collect polygons of each layer
    top = gdstk.read_gds(arguments.gds).top_level()
    if len(top) != 1:
        print(f"error: {arguments.gds} has {len(top)} top cells", file=sys.stderr)
        return 1
    cell = top[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    coils = coil_footprints(cell) if arguments.coils else []
    top_y = y1 + (EDGE_GAP + FOOTPRINT if coils else 0.0)
    bottom_y = y0 - (EDGE_GAP + FOOTPRINT if coils else 0.0)
    figure, axes = plt.subplots(figsize=(9, 9 * (top_y - bottom_y) / (x1 - x0) + 0.6), dpi=110)
    for name, layer, colour in LAYERS:
        polygons = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=0)]
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none",
                                               alpha=0.45, label=name))

    # coil footprints, dashed, outside the core
    for section, left, bottom in coils:
        axes.add_patch(Rectangle((left, bottom), FOOTPRINT, FOOTPRINT, fill=False, linestyle="--",
                                 edgecolor="black", linewidth=0.8))
        axes.text(left + FOOTPRINT / 2, bottom + FOOTPRINT / 2, f"coil pair {section}", ha="center",
                  va="center", fontsize=8)

    # frame and legend
    axes.set_xlim(x0, x1)
    axes.set_ylim(bottom_y, top_y)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    title = f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um"
    axes.set_title(title + (", coil footprints dashed" if coils else ""))
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"wrote {arguments.png}, {os.path.getsize(arguments.png) / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
