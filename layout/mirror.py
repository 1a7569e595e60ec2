"""Drawing of the bias mirror"""
import klayout.db as db

from lib import boxes
from nic import BAR, DIFF_TO_RING, DNWELL_INSIDE, DNWELL_OUTSIDE, NWELL_ENCLOSE, TAP, Transistor, grow, region_box, ring, serpentine

# Floor plan
# Two rows of tiles, each with a band of met4 buses above it: the passives
# and the small transistors below, the NIC tails with their gate diodes on
# top. Every terminal leaves its tile on a met3 riser straight up to its bus,
# and a net that spans both bands or is a port has a met3 trunk at the left.
# The outputs leave at the top edge, the inputs and supplies at the bottom.

# Tile and routing figures (um)
EXIT = 0.6            # riser centre outside a tap ring
MARGIN = 1.0          # tile edge outside a tap ring
GAP = 0.4             # between tiles in a row
RISER = 0.4           # met3 riser width
TRACK = 0.5           # met4 bus width
TRACK_SPACE = 0.5     # between buses
TRUNK_PITCH = 1.0     # between trunk centres
BAND_MARGIN = 1.2     # row top to its first bus, last bus to the next row
ISLAND_MARGIN = 1.0   # p-well island round its tap ring, room for the exits
DNWELL_CLEAR = 4.6    # any other n-well from a deep n-well, rule 4.5
EDGE = 2.0            # content inside the substrate ring
PLATE_CLEAR = 1.8     # top-plate riser from the MIM's bottom plate, capm.11 1.34
SMALL_BAND = 0.32     # source or drain band on a short strip

# Bus and trunk widths of the nets that carry current
WIDE = {"vss": 1.2, "vdd": 1.2}
TAIL_WIDE = {"vss": 6.0, **{f"s{bit}{side}": 0.8 + 0.5 * 2 ** bit for bit in range(4) for side in "pn"}}
TRUNK_WIDE = {"vss": 2.0, "vdd": 2.0}
STUB = 5.0            # width of a tail output or vss from its bus to the top edge

# Ports by edge; the tails' vss also reaches the top edge, unlabelled
OUTPUTS = ["f0", "f1", "f2", "f3", "h0", "h1", "h2", "h3", "gb", "nbias"]
TAIL_OUTPUTS = ["s3p", "s2p", "s1p", "s0p", "s0n", "s1n", "s2n", "s3n"]
INPUTS = ["iref", "en", "d0", "d1", "d2", "d3", "vdd", "vss"]

# Bit of each tail column, common-centroid about the middle column
COLUMNS = [3, 2, 3, 3, 2, 3, 1, 0, 1, 3, 2, 3, 3, 2, 3]



def column_sides(index):
    """Tails of a column, left then right: p on the left up to the middle column."""
    return ("p", "n") if index <= len(COLUMNS) // 2 else ("n", "p")


# Column pitch, equal to the NIC units' pitch in the core
# Each unit then sits straight above the tail pair that feeds it.
COLUMN_PITCH = 58.8


def snap(value):
    """Centre on the 10 nm grid, so that odd half widths land on the 5 nm grid."""
    return round(value * 100) / 100


def fet(kind, w, l, nf):
    return ("nfet" if kind == "n" else "pfet", {"w": w, "l": l, "nf": nf, "guard": 0, "botc": 0})


def mim_spec(side):
    return ("mim", {"w": side, "l": side})


HOLD_RESISTOR = ("res", {"w": 0.35, "l": 18, "nx": 6, "guard": 0})
REPLICA_RESISTOR = ("res", {"w": 0.35, "l": 3.5, "guard": 0})


class Tile:
    """A placed piece of the floor plan; draw returns its exits."""

    box = (0, 0, 0, 0)
    nets = {}

    def net_names(self):
        values = self.nets.values() if isinstance(self.nets, dict) else self.nets
        return set(values) | ({self.well} if getattr(self, "well", None) else set())

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


class Fet(Tile):
    """One transistor in its own tap ring; nets maps g, d, s and b to net names.

    The source band leaves on met2 to a riser left of the ring, the drain
    band to one on the right, the gate from the middle of its bar and the
    body from the top side of the ring.
    """

    def __init__(self, drawing, cells, spec, kind, nets, well=None):
        self.drawing, self.kind, self.nets = drawing, kind, nets
        self.cell = cells[spec]
        self.well = well
        diff = boxes(drawing.shapes_of(self.cell, "diff"))[0]
        self.inner = (diff[0] - DIFF_TO_RING, diff[1] - 0.16 - BAR - 0.25, diff[2] + DIFF_TO_RING, diff[3] + 0.16 + BAR + 0.25)
        self.outer = grow(self.inner, TAP)
        extra = NWELL_ENCLOSE if kind == "p" else 0.0
        self.box = (self.outer[0] - MARGIN, self.outer[1] - extra, self.outer[2] + MARGIN, self.outer[3] + extra)

    def draw(self, top, x, y):
        d = self.drawing
        ox, oy = snap(x - self.box[0]), snap(y - self.box[1])
        t = Transistor(d, top, self.cell, ox, oy)
        inner = (t.diff[0] - DIFF_TO_RING, t.bottom - 0.25, t.diff[2] + DIFF_TO_RING, t.top + 0.25)
        outer = ring(d, top, "n" if self.kind == "p" else "p", inner)
        if self.kind == "p":
            top.shapes(d.index["nwell"]).insert(region_box(grow(outer, NWELL_ENCLOSE)))
        bar = t.gates()
        exits = self.channel(top, t, outer)

        # Gate from the middle of its bar
        xg = snap((bar[0] + bar[2]) / 2)
        yg = snap((bar[1] + bar[3]) / 2)
        d.stack(top, "met1", "met3", xg - 0.2, yg - 0.2, xg + 0.2, yg + 0.2)
        exits.append((self.nets["g"], xg, yg))

        # Body from the top side of the ring
        # The via's met1 stays inside the ring's band, which a square pad
        # would overhang into a notch at the corner.
        xb = xg + 0.8
        yb = snap(inner[3] + TAP / 2)
        via1_along(d, top, xb, yb)
        d.cuts(top, "met2", xb - 0.2, yb - 0.2, xb + 0.2, yb + 0.2)
        exits.append((self.nets["b"], xb, yb))
        self.placed = (t, inner, outer)
        return exits

    def channel(self, top, t, outer):
        """Source and drain straps on met2 out to their risers."""
        d = self.drawing
        columns = t.columns
        low, high = t.diff[1], t.diff[3]
        if len(columns) == 2:
            band = SMALL_BAND
            ys = yd = snap((low + high) / 2)
        else:
            band = SMALL_BAND if high - low < 1.6 else snap(min(1.0, (high - low) / 2 - 0.3))
            ys, yd = snap(low + band / 2), snap(high - band / 2)
        xs, xd = snap(outer[0] - EXIT), snap(outer[2] + EXIT)
        sources, drains = columns[0::2], columns[1::2]
        for x in sources:
            via1(d, top, x, ys, band)
        for x in drains:
            via1(d, top, x, yd, band)
        d.rect(top, "met2", xs - 0.2, ys - band / 2, max(sources) + 0.13, ys + band / 2)
        d.rect(top, "met2", min(drains) - 0.13, yd - band / 2, xd + 0.2, yd + band / 2)
        d.cuts(top, "met2", xs - 0.2, ys - 0.2, xs + 0.2, ys + 0.2)
        d.cuts(top, "met2", xd - 0.2, yd - 0.2, xd + 0.2, yd + 0.2)
        return [(self.nets["s"], xs, ys), (self.nets["d"], xd, yd)]


class IsolatedFet(Fet):
    """An nfet with its body on its own net, in a p-well island in deep n-well.

    The island's tap ring is the body; the n-well ring round the deep
    n-well goes to well, on a riser from its right side.
    """

    def __init__(self, drawing, cells, spec, nets, well):
        super().__init__(drawing, cells, spec, "n", nets, well)
        self.island = grow(self.outer, ISLAND_MARGIN)
        self.dnwell = grow(self.island, DNWELL_INSIDE)
        nwell = grow(self.dnwell, DNWELL_OUTSIDE)
        self.box = (nwell[0] - DNWELL_CLEAR, nwell[1], nwell[2] + DNWELL_CLEAR, nwell[3])

    def draw(self, top, x, y):
        d = self.drawing
        exits = super().draw(top, x, y)
        t, inner, outer = self.placed
        island = grow(outer, ISLAND_MARGIN)
        dnwell = grow(island, DNWELL_INSIDE)
        d.rect(top, "dnwell", *dnwell)
        top.shapes(d.index["nwell"]).insert(region_box(grow(dnwell, DNWELL_OUTSIDE)) - region_box(island))
        well_ring = grow(dnwell, -(DNWELL_INSIDE - (DNWELL_INSIDE + DNWELL_OUTSIDE - TAP) / 2))
        ring(d, top, "n", well_ring)
        xw = snap(well_ring[2] + TAP / 2)
        yw = snap((well_ring[1] + well_ring[3]) / 2)
        via1(d, top, xw, yw, SMALL_BAND)
        d.cuts(top, "met2", xw - 0.2, yw - 0.2, xw + 0.2, yw + 0.2)
        exits.append((self.well, xw, yw))
        return exits


class Tail(Tile):
    """One NIC tail in its tap ring, with wide risers for its drain and source."""

    def __init__(self, drawing, cells, nets):
        self.drawing, self.nets = drawing, nets
        self.cell = cells["tail"]
        diff = boxes(drawing.shapes_of(self.cell, "diff"))[0]
        inner = (diff[0] - DIFF_TO_RING, diff[1] - 0.16 - BAR - 0.25, diff[2] + DIFF_TO_RING, diff[3] + 0.16 + BAR + 0.25)
        outer = grow(inner, TAP)
        self.box = (outer[0] - MARGIN, outer[1], outer[2] + MARGIN, outer[3])

    def draw(self, top, x, y):
        d = self.drawing
        ox, oy = snap(x - self.box[0]), snap(y - self.box[1])
        t = Transistor(d, top, self.cell, ox, oy)
        inner = (t.diff[0] - DIFF_TO_RING, t.bottom - 0.25, t.diff[2] + DIFF_TO_RING, t.top + 0.25)
        ring(d, top, "p", inner)
        bar = t.gates()
        low, high = t.diff[1], t.diff[3]

        # Source strap tied to the ring on both sides
        left, right = inner[0] - TAP / 2 - 0.16, inner[2] + TAP / 2 + 0.16
        source = t.strap(0, low + 0.3, low + 6.5, left, right)
        for side in (inner[0] - TAP / 2, inner[2] + TAP / 2):
            d.cuts(top, "met1", side - 0.16, source[1], side + 0.16, source[3])
        drain = t.strap(1, high - 2.3, high - 0.3)

        # Risers: two for the drain, two for the source, one for the gate
        exits = []
        middle = snap((t.diff[0] + t.diff[2]) / 2)
        for offset, net, strap in ((-7.0, "s", source), (-3.0, "d", drain), (3.0, "d", drain), (7.0, "s", source)):
            xr = middle + offset
            d.cuts(top, "met2", xr - 0.8, strap[1], xr + 0.8, strap[3])
            exits.append((self.nets[net], xr, strap[3] - 0.8, 1.6))
        xg = middle
        yg = snap((bar[1] + bar[3]) / 2)
        d.stack(top, "met1", "met3", xg - 0.2, yg - 0.2, xg + 0.2, yg + 0.2)
        exits.append((self.nets["g"], xg, yg))
        return exits


class Capacitor(Tile):
    """A MIM with its top plate out on a met4 tab to the left."""

    def __init__(self, drawing, cells, spec, top_net, bottom_net):
        self.drawing, self.nets = drawing, (top_net, bottom_net)
        self.cell = cells[spec]
        plate = boxes(drawing.shapes_of(self.cell, "met3"))[0]
        self.plate = plate
        self.box = (plate[0] - PLATE_CLEAR - 0.6, plate[1], plate[2] + MARGIN, plate[3])

    def draw(self, top, x, y):
        d = self.drawing
        ox, oy = snap(x - self.box[0]), snap(y - self.box[1])
        d.place(top, self.cell, ox, oy)
        plate = (self.plate[0] + ox, self.plate[1] + oy, self.plate[2] + ox, self.plate[3] + oy)
        upper = [b for b in boxes(d.shapes_of(self.cell, "met4")) if b[2] - b[0] > 2][0]
        upper = (upper[0] + ox, upper[1] + oy, upper[2] + ox, upper[3] + oy)
        xt = snap(plate[0] - PLATE_CLEAR)
        yt = snap((plate[1] + plate[3]) / 2)
        d.rect(top, "met4", xt - 0.3, yt - 0.5, upper[0] + 0.5, yt + 0.5)
        d.cuts(top, "met3", xt - 0.25, yt - 0.25, xt + 0.25, yt + 0.25)
        xb = snap((plate[0] + plate[2]) / 2)
        return [(self.nets[0], xt, yt), (self.nets[1], xb, plate[3] - 0.3)]


class Resistor(Tile):
    """A res_high_po; a single segment brings its lower end out beside it."""

    def __init__(self, drawing, cells, spec, nets):
        self.drawing, self.nets = drawing, nets
        self.cell = cells[spec]
        self.segments = len(boxes(drawing.shapes_of(self.cell, "poly")))
        bound = self.cell.dbbox()
        self.bound = (bound.left, bound.bottom, bound.right, bound.top)
        self.box = (self.bound[0] - MARGIN, self.bound[1] - 0.2, self.bound[2] + MARGIN + 1.0, self.bound[3] + 0.2)

    def draw(self, top, x, y):
        d = self.drawing
        ox, oy = snap(x - self.box[0]), snap(y - self.box[1])
        if self.segments > 1:
            first, last = serpentine(d, top, self.cell, ox, oy)
            ends = [first, last]
        else:
            d.place(top, self.cell, ox, oy)
            pads = [(b[0] + ox, b[1] + oy, b[2] + ox, b[3] + oy) for b in boxes(d.shapes_of(self.cell, "met1"))]
            ends = sorted(pads, key=lambda b: b[1])
        exits = []
        for index, pad in enumerate(ends):
            xp, yp = snap((pad[0] + pad[2]) / 2), snap((pad[1] + pad[3]) / 2)
            if self.segments == 1 and index == 0:
                # Bring the lower end out beside the body
                d.cuts(top, "met1", xp - 0.2, yp - 0.2, xp + 0.2, yp + 0.2)
                xj = snap(self.bound[2] + ox + 0.6)
                d.rect(top, "met2", xp - 0.2, yp - 0.2, xj + 0.2, yp + 0.2)
                d.cuts(top, "met2", xj - 0.2, yp - 0.2, xj + 0.2, yp + 0.2)
                exits.append((self.nets[index], xj, yp))
            else:
                d.stack(top, "met1", "met3", xp - 0.2, yp - 0.2, xp + 0.2, yp + 0.2)
                exits.append((self.nets[index], xp, yp))
        return exits


def via1_along(drawing, cell, x, y):
    """One via on a horizontal met1 band 0.29 wide, its pads 0.26 tall."""
    drawing.rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for layer in ("met1", "met2"):
        drawing.rect(cell, layer, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via1(drawing, cell, x, y, band):
    """One via on a strip, with met1 and met2 only 0.26 wide across it."""
    drawing.rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    height = max(0.32, band)
    for layer in ("met1", "met2"):
        drawing.rect(cell, layer, x - 0.13, y - height / 2, x + 0.13, y + height / 2)


def draw(drawing, devices):
    """Place and wire the bias mirror; returns its top cell."""
    d = drawing
    wanted = {"tail": fet("n", 15, 0.5, 22), "tail_dummy": fet("n", 15, 0.5, 1),
              "tail_diode": fet("n", 2.75, 0.5, 10),
              "reference": mim_spec(22.2), "hold_capacitor": mim_spec(12.2),
              "hold_resistor": HOLD_RESISTOR, "replica_resistor": REPLICA_RESISTOR}
    small = []

    def add(kind, w, l, nf, nets, isolated=None):
        spec = fet(kind, w, l, nf)
        key = f"{spec[0]}_{w}_{l}_{nf}"
        wanted[key] = spec
        small.append((key, kind, nets, isolated))

    def nets(g, dr, s, b=None, kind="n"):
        return {"g": g, "d": dr, "s": s, "b": b or ("vss" if kind == "n" else "vdd")}

    # Reference, enable and the switched nbias line
    add("n", 4, 0.5, 2, nets("iref", "iref", "vss"))
    add("n", 0.65, 0.15, 1, nets("en", "en_b", "vss"))
    add("p", 1, 0.15, 1, nets("en", "en_b", "vdd", kind="p"))
    add("n", 2, 0.15, 2, nets("en", "nbias", "iref"))
    add("p", 4, 0.15, 2, nets("en_b", "nbias", "iref", kind="p"))
    add("n", 1, 0.15, 1, nets("en_b", "nbias", "vss"))

    # pfet bias line
    add("n", 1, 0.5, 16, nets("iref", "pb", "vss"))
    add("p", 4, 0.5, 16, nets("pb", "pb", "vdd", kind="p"))

    # gb replica and buffer
    add("p", 3.2, 0.5, 16, nets("pb", "g", "vdd", kind="p"))
    add("n", 6.9, 0.5, 4, nets("tr", "z", "vss"))
    add("p", 4, 0.5, 4, nets("pb", "tr", "vdd", kind="p"))
    add("n", 2.75, 0.5, 4, nets("tr", "tr", "vss"))
    add("p", 1.28, 0.15, 8, nets("gbr", "gbr", "g", "g", kind="p"))
    add("n", 0.8, 0.5, 12, nets("iref", "gbr", "vss"))
    add("p", 3.2, 0.5, 4, nets("pb", "h", "vdd", kind="p"))
    add("n", 2, 0.5, 4, nets("h", "h", "gbr"))
    add("n", 1.5, 0.5, 10, nets("h", "vdd", "gb"))
    add("n", 0.8, 0.5, 10, nets("iref", "gb", "vss"))
    add("n", 0.8, 0.15, 4, nets("g", "g", "x", "x"), isolated="vdd")

    # Bits: logic, switches and the per-bit groups of unit copies
    # Copies of one unit that the schematic repeats in parallel are drawn as
    # the fingers of one device; LVS merges both sides alike.
    for bit in range(4):
        units = 2 ** bit
        add("n", 0.65, 0.15, 1, nets(f"d{bit}", f"nb{bit}", f"na{bit}"))
        add("n", 0.65, 0.15, 1, nets("en", f"na{bit}", "vss"))
        add("p", 1, 0.15, 1, nets(f"d{bit}", f"nb{bit}", "vdd", kind="p"))
        add("p", 1, 0.15, 1, nets("en", f"nb{bit}", "vdd", kind="p"))
        add("n", 0.65, 0.15, 1, nets(f"nb{bit}", f"on{bit}", "vss"))
        add("p", 1, 0.15, 1, nets(f"nb{bit}", f"on{bit}", "vdd", kind="p"))
        add("p", 5, 0.15, 2 * units, nets(f"nb{bit}", f"tb{bit}", f"ts{bit}", kind="p"))
        add("n", 2, 0.15, units, nets(f"nb{bit}", f"tb{bit}", "vss"))
        add("n", 4, 0.15, units, nets(f"on{bit}", f"f{bit}", f"fs{bit}"))
        add("p", 1, 0.15, 1, nets(f"on{bit}", f"f{bit}", "vdd", kind="p"))
        add("p", 4, 0.5, 10 * units, nets("pb", f"ts{bit}", "vdd", kind="p"))
        add("n", 2, 0.5, 4 * units, nets("iref", f"fs{bit}", "vss"))
        add("p", 0.8, 0.15, 4 * units, nets(f"f{bit}", f"f{bit}", "vdd", kind="p"))

    # Generate every kit device once
    cells = d.devices_for(wanted, devices)
    top = d.cell("vco_mirror")

    # Rows of tiles
    passives = [Capacitor(d, cells, "reference", "iref", "vss"), Capacitor(d, cells, "reference", "gb", "vss")]
    for bit in range(4):
        passives.append(Capacitor(d, cells, "hold_capacitor", f"h{bit}", "vss"))
        passives.append(Resistor(d, cells, "hold_resistor", (f"nb{bit}", f"h{bit}")))
    for copy in range(4):
        passives.append(Resistor(d, cells, "replica_resistor", ("x", "z")))
    transistors = []
    for key, kind, nets_of, isolated in small:
        if isolated:
            transistors.append(IsolatedFet(d, cells, key, nets_of, isolated))
        else:
            transistors.append(Fet(d, cells, key, kind, nets_of))
    tails = [Fet(d, cells, "tail_dummy", "n", {"g": "vss", "d": "vss", "s": "vss", "b": "vss"})]
    for index, bit in enumerate(COLUMNS):
        sides = column_sides(index)
        gate = f"tb{bit}"
        tails.append(Tail(d, cells, {"g": gate, "d": f"s{bit}{sides[0]}", "s": "vss"}))
        tails.append(Fet(d, cells, "tail_diode", "n", {"g": gate, "d": gate, "s": "vss", "b": "vss"}))
        tails.append(Tail(d, cells, {"g": gate, "d": f"s{bit}{sides[1]}", "s": "vss"}))
    tails.append(Fet(d, cells, "tail_dummy", "n", {"g": "vss", "d": "vss", "s": "vss", "b": "vss"}))
    rows = [passives + transistors, tails]

    # Trunk columns at the left
    trunk_nets = trunks_needed(rows)
    print(f"mirror: {sum(len(row) for row in rows)} tiles in {len(rows)} rows, {len(trunk_nets)} trunks", flush=True)
    x_trunk = {}
    x = EDGE
    for net in trunk_nets:
        width = TRUNK_WIDE.get(net, RISER)
        x_trunk[net] = snap(x + width / 2)
        x += width + TRUNK_PITCH - RISER
    content_left = x + 1.5

    # Space the tail columns to the units' pitch
    column_width = sum(tile.width for tile in tails[1:4]) + 3 * GAP
    column_space = COLUMN_PITCH - column_width
    if column_space < 0:
        raise RuntimeError(f"mirror: a tail column is {column_width:.2f} um, wider than the pitch {COLUMN_PITCH}")

    # Place rows and route their bands
    y = EDGE + 1.0
    buses = {}
    gaps = []
    for row_index, row in enumerate(rows):
        x = snap(content_left)
        exits = []
        row_top = y
        for index, tile in enumerate(row):
            found = tile.draw(top, x, y)
            exits += [item if len(item) == 4 else (*item, RISER) for item in found]
            following = row[index + 1] if index + 1 < len(row) else None
            step = tile.width + GAP
            if isinstance(tile, Tail) and isinstance(following, Tail):
                step += column_space
                gaps.append(x + tile.width + (GAP + column_space) / 2)
            x = snap(x + step)
            row_top = max(row_top, y + tile.height)
        widths = TAIL_WIDE if row is tails else WIDE
        reach = {}
        if row is tails:
            # Tail outputs leave in the column gaps about the middle, vss in the others
            centre_gaps = sorted(range(len(gaps)), key=lambda i: abs(i - (len(gaps) - 1) / 2))[:len(TAIL_OUTPUTS)]
            reach = {net: snap(gaps[index]) for net, index in zip(TAIL_OUTPUTS, sorted(centre_gaps))}
            ground_gaps = [snap(gaps[index]) for index in range(len(gaps)) if index not in centre_gaps]
        y = snap(route_band(d, top, exits, row_top + BAND_MARGIN, widths, x_trunk, buses, row_index, reach))
        if row is tails:
            tail_exits = exits
        y += BAND_MARGIN
    height = snap(y + 1.0)
    width = snap(top.dbbox().right + EDGE)

    # Trunks and the port ends
    for net, xt in x_trunk.items():
        ys = [track for (name, band), (track, _) in buses.items() if name == net]
        low, high = min(ys), max(ys)
        trunk_width = TRUNK_WIDE.get(net, RISER)
        if net in INPUTS:
            low = 0.0
        if net in OUTPUTS:
            high = height
        d.rect(top, "met3", xt - trunk_width / 2, low - (0 if net in INPUTS else 0.2), xt + trunk_width / 2, high + (0 if net in OUTPUTS else 0.2))
        for y_bus in ys:
            d.cuts(top, "met3", xt - trunk_width / 2, y_bus - 0.2, xt + trunk_width / 2, y_bus + 0.2)
        if net in INPUTS:
            d.label(top, "met3", net, xt, 0.3)
        if net in OUTPUTS:
            d.label(top, "met3", net, xt, height - 0.3)

    # Tail outputs and the tails' vss straight up from their buses
    # The tails' vss also reaches the top edge, so that the level above can
    # return up to 78 mA of tail current there and not through the trunk.
    tail_band = rows.index(tails)
    stubs = list(reach.items()) + [("vss", x) for x in ground_gaps]
    for net, xs in stubs:
        track, bus_width = buses[(net, tail_band)]
        d.rect(top, "met3", xs - STUB / 2, track - bus_width / 2, xs + STUB / 2, height)
        d.cuts(top, "met3", xs - STUB / 2, track - bus_width / 2, xs + STUB / 2, track + bus_width / 2)
        if net != "vss":
            d.label(top, "met3", net, xs, height - 0.3)

    # Carry each tail's drain risers on to the top edge
    # A NIC unit drawn above its tail pair then takes its source current
    # straight down, and the buses only share it out within each bit.
    for net, x, y0, riser in tail_exits:
        if net in TAIL_OUTPUTS:
            track, bus_width = buses[(net, tail_band)]
            d.rect(top, "met3", x - riser / 2, track, x + riser / 2, height)

    # Substrate ring round the cell, tied to the vss trunk
    ring(d, top, "p", (TAP, TAP, width - TAP, height - TAP))
    d.stack(top, "met1", "met3", x_trunk["vss"] - 0.8, TAP / 2 - 0.14, x_trunk["vss"] + 0.8, TAP / 2 + 0.14)
    print(f"mirror: {width:.2f} by {height:.2f} um", flush=True)
    return top


def trunks_needed(rows):
    """Nets that are ports or appear in more than one band, in trunk order.

    The ports at the bottom edge come first and those at the top edge last,
    with the nets that only join the bands between them.
    """
    bands = {}
    for index, row in enumerate(rows):
        for tile in row:
            for net in tile.net_names():
                bands.setdefault(net, set()).add(index)
    shared = sorted(net for net, found in bands.items() if len(found) > 1 and net not in INPUTS + OUTPUTS)
    missing = [net for net in INPUTS + OUTPUTS if net not in bands]
    if missing:
        raise ValueError(f"ports with no device: {missing}")
    return INPUTS + shared + OUTPUTS


def route_band(d, top, exits, bottom, widths, x_trunk, buses, band, reach=None):
    """Risers from the exits up to met4 buses stacked from bottom; returns the band's top.

    A net with a trunk has its bus from the trunk to its last riser; other
    nets share a track when their spans leave a met4 space between them.
    Wide nets and the tail outputs get tracks of their own, the outputs last.
    """
    spans = {}
    for net, x, y, width in exits:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, x in (reach or {}).items():
        spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
    for net in spans:
        if net in x_trunk:
            spans[net] = (min(spans[net][0], x_trunk[net]), spans[net][1])

    # Pack the narrow nets onto shared tracks
    narrow = sorted((net for net in spans if net not in widths), key=lambda n: spans[n][0])
    tracks = []
    for net in narrow:
        for track in tracks:
            if spans[track[-1]][1] + 1.2 < spans[net][0]:
                track.append(net)
                break
        else:
            tracks.append([net])
    wide = [net for net in spans if net in widths]
    wide.sort(key=lambda n: (n in TAIL_OUTPUTS, TAIL_OUTPUTS.index(n) if n in TAIL_OUTPUTS else 0))
    ordered = [(track, TRACK) for track in tracks] + [([net], widths[net]) for net in wide]

    # Stack the tracks and draw the buses
    y = bottom
    for names, width in ordered:
        centre = snap(y + width / 2)
        for net in names:
            low, high = spans[net]
            d.rect(top, "met4", low - 0.25, centre - width / 2, high + 0.25, centre + width / 2)
            buses[(net, band)] = (centre, width)
        y += width + TRACK_SPACE

    # Risers with a via at their own bus
    for net, x, y0, width in exits:
        centre, bus_width = buses[(net, band)]
        d.rect(top, "met3", x - width / 2, y0 - 0.2, x + width / 2, centre + 0.2)
        d.cuts(top, "met3", x - width / 2, centre - min(bus_width, 1.0) / 2, x + width / 2, centre + min(bus_width, 1.0) / 2)
    return y
