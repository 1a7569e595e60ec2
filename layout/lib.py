"""Drawing helpers on klayout.db"""
import json

import klayout.db as db

# Layers of sky130 (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "capm": (89, 44), "boundary": (235, 4),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# Cuts between metals: size, spacing, enclosure below and above (um)
# Each enclosure is the larger of the kit's two rules, on all four sides.
CUTS = {
    ("li1", "met1"): ("mcon", 0.17, 0.19, 0.0, 0.06),
    ("met1", "met2"): ("via", 0.15, 0.17, 0.085, 0.085),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.085, 0.065),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.09, 0.065),
    ("met4", "met5"): ("via4", 0.80, 0.80, 0.19, 0.31),
}
ORDER = ["li1", "met1", "met2", "met3", "met4", "met5"]
WIDTH = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}


def um(value):
    return int(round(value * 1000))


class Drawing:
    """One layout with its device library and top-level helpers."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*spec) for name, spec in {**LAYERS}.items()}
        self.label_index = {name: self.layout.layer(*spec) for name, spec in LABELS.items()}
        self.devices = {}

    def cell(self, name):
        return self.layout.create_cell(name)

    def device(self, path):
        """Cell of a generated device, read once from its GDS."""
        path = str(path)
        if path not in self.devices:
            other = db.Layout()
            other.read(path)
            top = other.top_cell()
            target = self.layout.create_cell(top.name)
            target.copy_tree(top)
            self.devices[path] = target
        return self.devices[path]

    def place(self, parent, child, x, y, rotation=0, mirror=False):
        """Place child with its origin at (x, y) um."""
        transform = db.Trans(rotation, mirror, um(x), um(y))
        return parent.insert(db.CellInstArray(child.cell_index(), transform))

    def rect(self, cell, layer, left, bottom, right, top):
        box = db.Box(um(min(left, right)), um(min(bottom, top)), um(max(left, right)), um(max(bottom, top)))
        cell.shapes(self.index[layer]).insert(box)
        return box

    def wire(self, cell, layer, x0, y0, x1, y1, width=None):
        """Straight horizontal or vertical wire of the given width, centred on its path."""
        half = (width or WIDTH[layer]) / 2
        if abs(y0 - y1) < 1e-9:
            return self.rect(cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        if abs(x0 - x1) < 1e-9:
            return self.rect(cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        raise ValueError("a wire runs horizontally or vertically")

    def cuts(self, cell, below, left, bottom, right, top):
        """Array of cuts from layer below to the next one up, filling a box."""
        above = ORDER[ORDER.index(below) + 1]
        cut, size, space, enclose_below, enclose_above = CUTS[(below, above)]
        margin = max(enclose_below, enclose_above)
        columns = max(1, int((right - left - 2 * margin + space) // (size + space)))
        rows = max(1, int((top - bottom - 2 * margin + space) // (size + space)))
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        x0 = (left + right - width) / 2
        y0 = (bottom + top - height) / 2
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.rect(cell, cut, x, y, x + size, y + size)
        self.rect(cell, below, x0 - enclose_below, y0 - enclose_below, x0 + width + enclose_below, y0 + height + enclose_below)
        self.rect(cell, above, x0 - enclose_above, y0 - enclose_above, x0 + width + enclose_above, y0 + height + enclose_above)

    def stack(self, cell, low, high, left, bottom, right, top):
        """Cuts from layer low up to layer high over one box."""
        for layer in ORDER[ORDER.index(low):ORDER.index(high)]:
            self.cuts(cell, layer, left, bottom, right, top)

    def label(self, cell, layer, text, x, y):
        """Port label on a metal's label purpose."""
        cell.shapes(self.label_index[layer]).insert(db.Text(text, db.Trans(um(x), um(y))))

    def shapes_of(self, cell, layer):
        """Merged region of one layer of a cell, its children included."""
        return db.Region(cell.begin_shapes_rec(self.index[layer])).merged()

    def write(self, cell, path):
        """Write one cell and its tree to GDS."""
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        self.layout.write(str(path), options)


def boxes(region):
    """Boxes of a region in um, left to right then bottom to top."""
    found = [polygon.bbox() for polygon in region.each()]
    return sorted(((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000) for b in found),
                  key=lambda b: (b[0], b[1]))


def parameters_key(kind, parameters):
    return (kind, json.dumps(sorted(parameters.items())))
