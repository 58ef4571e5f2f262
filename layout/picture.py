"""This script generated the layout pictures in doc/: python3 layout/picture.py GDS PNG."""

import os
import sys
import xml.etree.ElementTree as ElementTree

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

WIDTH_PX = 800
DPI = 100
ALPHA = 0.45

# Markers that cover whole devices and would hide what lies under them
HIDDEN = {(40, 0), (189, 0), (189, 4)}


def kit_colours():
    """Fill colours and drawing order of the kit's KLayout layer properties."""
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    colours = {}
    for properties in ElementTree.parse(path).getroot().iter("properties"):
        source = properties.findtext("source", "")
        colour = properties.findtext("fill-color", "")
        if "/" not in source or not colour:
            continue
        layer, datatype = source.split("@")[0].split("/")
        if layer.isdigit() and datatype.isdigit():
            colours.setdefault((int(layer), int(datatype)), colour)
    return colours


def main(gds_path, png_path):
    library = gdstk.read_gds(gds_path)
    top = library.top_level()[0]
    colours = kit_colours()
    order = list(colours)

    # Polygons by layer
    shapes = {}
    for polygon in top.get_polygons():
        key = (polygon.layer, polygon.datatype)
        if key in HIDDEN or key not in colours:
            continue
        shapes.setdefault(key, []).append(polygon.points)

    (x0, y0), (x1, y1) = top.bounding_box()
    width_in = WIDTH_PX / DPI
    height_in = max(2.0, width_in * (y1 - y0) / (x1 - x0))
    figure, axes = plt.subplots(figsize=(width_in, height_in), dpi=DPI)
    for key in sorted(shapes, key=order.index):
        axes.add_collection(PolyCollection(shapes[key], facecolors=colours[key], edgecolors=colours[key],
                                           linewidths=0.2, alpha=ALPHA))

    # Port labels of the top cell
    for label in top.labels:
        axes.text(label.origin[0], label.origin[1], label.text, fontsize=5, ha="center", va="center")

    margin = 0.02 * max(x1 - x0, y1 - y0)
    axes.set_xlim(x0 - margin, x1 + margin)
    axes.set_ylim(y0 - margin, y1 + margin)
    axes.set_aspect("equal")
    axes.set_title(f"{top.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=8)
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(png_path)), exist_ok=True)
    figure.savefig(png_path, dpi=DPI)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
