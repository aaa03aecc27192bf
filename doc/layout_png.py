# Layout plots of the datasheet, generated from each drawn cell's GDS

import argparse
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# IHP SG13G2 GDS layers, drawn bottom up
LAYERS = [
    ("NWell", (31, 0), "#e8e0c0", 1.0),
    ("Activ", (1, 0), "#2ca02c", 0.55),
    ("GatPoly", (5, 0), "#d62728", 0.65),
    ("Metal1", (8, 0), "#1f77b4", 0.40),
    ("Metal2", (10, 0), "#9467bd", 0.55),
    ("Metal3", (30, 0), "#ff7f0e", 0.55),
    ("Metal4", (50, 0), "#17becf", 0.50),
    ("Metal5", (67, 0), "#8c564b", 0.50),
    ("MIM", (36, 0), "#e377c2", 0.60),
    ("TopMetal1", (126, 0), "#bcbd22", 0.45),
    ("TopMetal2", (134, 0), "#7f7f7f", 0.45),
]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]


def polygons(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    scale = layout.dbu
    shapes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            shapes.append([(point.x * scale, point.y * scale) for point in piece.each_point()])
    return shapes


def scale_length(width_um):
    for length in (1, 2, 5, 10, 20, 50, 100, 200, 500):
        if length >= width_um / 6:
            return length
    return 1000


def main():
    parser = argparse.ArgumentParser(description="Plot a drawn cell from its GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the GDS's only top cell)")
    parser.add_argument("--output", required=True)
    parser.add_argument("--width", type=float, default=6.0, help="inches, at 100 dpi")
    parser.add_argument("--layers", help="names of the layers to draw, comma-separated (default: all)")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        sys.exit(f"layout_png: no cell {args.cell} in {args.gds}")
    box = cell.dbbox()
    print(f"layout_png: {cell.name} from {args.gds}, {box.width():.2f} x {box.height():.2f} um")

    # Fill each layer, vias as dark squares on top
    aspect = box.height() / box.width()
    figure, axes = plt.subplots(figsize=(args.width, args.width * 0.8 * aspect * 1.16 + 0.6), dpi=100)
    legend = []
    chosen = args.layers.split(",") if args.layers else [name for name, _, _, _ in LAYERS]
    for name, layer, colour, alpha in LAYERS:
        if name not in chosen:
            continue
        shapes = polygons(layout, cell, layer)
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        legend.append(Patch(facecolor=colour, alpha=alpha, label=name))
        print(f"layout_png: {name}, {len(shapes)} pieces")
    vias = [shape for layer in VIAS for shape in polygons(layout, cell, layer)]
    if vias:
        axes.add_collection(PolyCollection(vias, facecolors="#202020", edgecolors="none"))
        legend.append(Patch(facecolor="#202020", label="vias"))

    # Draw the scale bar under the cell
    length = scale_length(box.width())
    bar_y = box.bottom - 0.06 * box.height()
    axes.plot([box.left, box.left + length], [bar_y, bar_y], color="black", linewidth=3, solid_capstyle="butt")
    axes.text(box.left + length / 2, bar_y - 0.03 * box.height(), f"{length} µm", ha="center", va="top", fontsize=9)

    axes.set_xlim(box.left - 0.02 * box.width(), box.right + 0.02 * box.width())
    axes.set_ylim(bar_y - 0.12 * box.height(), box.top + 0.02 * box.height())
    axes.set_aspect("equal")
    axes.axis("off")
    axes.set_title(f"{cell.name}, {box.width():.2f} µm x {box.height():.2f} µm", fontsize=11)
    axes.legend(handles=legend, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(args.output, metadata={"Software": "doc/layout_png.py"})
    print(f"layout_png: wrote {args.output}")


if __name__ == "__main__":
    main()
