"""Picture of a drawn cell"""
import sys

import klayout.db as db
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

# Layers drawn, bottom first, with colour and opacity
LAYERS = [((64, 18), "#c8c8ff", 0.3), ((64, 20), "#a0c0ff", 0.3), ((65, 20), "#30a030", 0.6),
          ((65, 44), "#70d070", 0.6), ((66, 20), "#d03030", 0.6), ((67, 20), "#a060c0", 0.4),
          ((68, 20), "#3060d0", 0.35), ((69, 20), "#d0a020", 0.35), ((70, 20), "#20b0b0", 0.3),
          ((71, 20), "#d060a0", 0.3), ((72, 20), "#808080", 0.25)]


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    cell = layout.top_cell()
    print(f"render: {cell.name} from {source}")
    box = cell.dbbox()

    # Size the figure to the cell's shape
    aspect = box.height() / box.width()
    size = (5, 6) if aspect > 1 else (8, max(3.0, 8 * aspect + 1.2))
    figure, axes = plt.subplots(figsize=size, dpi=90)
    for (number, datatype), colour, alpha in LAYERS:
        region = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
        for polygon in region.each():
            points = [(point.x / 1000, point.y / 1000) for point in polygon.to_simple_polygon().each_point()]
            axes.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(cell.name)
    figure.tight_layout()
    figure.savefig(target)
    print(f"render: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
