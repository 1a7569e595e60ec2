"""Drawing of one NIC unit"""
import klayout.db as db

from lib import boxes, um

# Kit devices, per finger (schematic W over nf)
SPECS = {
    "core": ("nfet", {"w": 8, "l": 0.2, "nf": 8, "guard": 0}),
    "core_dummy": ("nfet", {"w": 8, "l": 0.2, "nf": 1, "guard": 0}),
    "diode": ("nfet", {"w": 4, "l": 0.15, "nf": 8, "guard": 0}),
    "diode_dummy": ("nfet", {"w": 4, "l": 0.15, "nf": 1, "guard": 0}),
    "bleed": ("pfet", {"w": 4.8, "l": 0.15, "nf": 8, "guard": 0}),
    "bias": ("pfet", {"w": 4, "l": 0.15, "nf": 6, "guard": 0}),
    "follower": ("pfet", {"w": 4, "l": 0.15, "nf": 12, "guard": 0}),
    "follower_dummy": ("pfet", {"w": 4, "l": 0.15, "nf": 1, "guard": 0}),
    "hold": ("nfet", {"w": 1, "l": 0.15, "nf": 1, "guard": 0}),
    "cn": ("mim", {"w": 5.5, "l": 5.5}),
    "coupling": ("mim", {"w": 14, "l": 14}),
    "bias_resistor": ("res", {"w": 0.35, "l": 18, "nx": 6, "guard": 0}),
    "shunt": ("res", {"w": 1.41, "l": 4, "guard": 0}),
}

# Ring, well and spacing figures (um)
TAP = 0.41            # tap ring width, licon 0.17 with 0.12 each side
DIFF_TO_RING = 0.45   # keeps the ring's implant clear of the device's
RING_TO_WELL = 0.3    # p tap to the n-well that bounds its island
DNWELL_INSIDE = 1.03  # n-well overlap inside the deep n-well edge
DNWELL_OUTSIDE = 0.4  # n-well overlap outside it
DNWELL_TO_NWELL = 4.6 # any other n-well, rule 4.5
NWELL_ENCLOSE = 0.2   # n-well round an n tap
DUMMY_GAP = 0.27      # diffusion spacing, dummy to device
BAR = 0.5             # gate bar height on met1
VIA_PAD = 0.16        # half width of a via column on a met1 strip


class Transistor:
    """A placed kit transistor with its strips, pads and diffusion in cell um."""

    def __init__(self, drawing, cell, device, x, y):
        self.drawing = drawing
        self.cell = cell
        drawing.place(cell, device, x, y)
        shift = lambda b: (b[0] + x, b[1] + y, b[2] + x, b[3] + y)
        self.diff = shift(boxes(drawing.shapes_of(device, "diff"))[0])
        metal = [shift(b) for b in boxes(drawing.shapes_of(device, "met1"))]
        tall = [b for b in metal if b[3] - b[1] > 0.6]
        self.columns = sorted((b[0] + b[2]) / 2 for b in tall)
        self.top_pads = sorted(b for b in metal if b not in tall and b[1] > self.diff[3])
        self.bottom_pads = sorted(b for b in metal if b not in tall and b[3] < self.diff[1])
        self.poly = [shift(b) for b in boxes(drawing.shapes_of(device, "poly"))]
        self.bbox = shift(tuple(v / 1000 for v in (device.bbox().left, device.bbox().bottom,
                                                  device.bbox().right, device.bbox().top)))

    @property
    def top(self):
        return self.diff[3] + 0.16 + BAR

    @property
    def bottom(self):
        return self.diff[1] - 0.16 - BAR

    def gates(self):
        """Join every finger with a poly bar on top, and the pads with met1 bars.

        The top bar is the gate's terminal; the bottom bar only joins the
        bottom pads, which would break the met1 minimum area alone.
        """
        d = self.drawing
        left = min(b[0] for b in self.poly)
        right = max(b[2] for b in self.poly)
        top_pad = self.top_pads[0]
        d.rect(self.cell, "poly", left, self.diff[3] + 0.13, right, top_pad[3] - 0.0)
        pads = self.top_pads
        d.rect(self.cell, "met1", min(pads[0][0], self.diff[0]), pads[0][1], max(pads[-1][2], self.diff[2]), pads[0][1] + BAR)
        if self.bottom_pads:
            pads = self.bottom_pads
            d.rect(self.cell, "met1", pads[0][0], pads[0][3] - BAR, pads[-1][2], pads[0][3])
        return (pads[0][0], self.diff[3] + 0.16, self.top_pads[-1][2], self.diff[3] + 0.16 + BAR)

    def strap(self, parity, bottom, top, left=None, right=None):
        """Met2 strap over the strips of one parity (0 source, 1 drain), with vias."""
        d = self.drawing
        chosen = self.columns[parity::2]
        for x in chosen:
            d.cuts(self.cell, "met1", x - VIA_PAD, bottom, x + VIA_PAD, top)
        left = chosen[0] - VIA_PAD if left is None else left
        right = chosen[-1] + VIA_PAD if right is None else right
        d.rect(self.cell, "met2", left, bottom, right, top)
        return (left, bottom, right, top)

    def tie(self, ring_inner):
        """Join a dummy's strips and pads to the nearer side of its ring on li and met1."""
        d = self.drawing
        left, right = self.columns[0] - 0.085, self.columns[-1] + 0.085
        d.rect(self.cell, "li1", left, self.diff[1] - 0.3, right, self.diff[3] + 0.3)
        middle = (self.diff[1] + self.diff[3]) / 2
        if abs(left - ring_inner[0]) < abs(right - ring_inner[2]):
            d.rect(self.cell, "li1", ring_inner[0] - TAP / 2, middle - 0.5, right, middle + 0.5)
        else:
            d.rect(self.cell, "li1", left, middle - 0.5, ring_inner[2] + TAP / 2, middle + 0.5)
        for pad in self.top_pads:
            d.rect(self.cell, "met1", pad[0], pad[1], pad[2], pad[1] + 0.4)
        for pad in self.bottom_pads:
            d.rect(self.cell, "met1", pad[0], pad[3] - 0.4, pad[2], pad[3])


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def ring(drawing, cell, kind, inner):
    """Tap ring just outside a box, with li and met1 on it; returns its outer box."""
    outer = grow(inner, TAP)
    region = db.Region(db.Box(*map(um, outer))) - db.Region(db.Box(*map(um, inner)))
    cell.shapes(drawing.index["tap"]).insert(region)
    implant = db.Region(db.Box(*map(um, grow(outer, 0.125)))) - db.Region(db.Box(*map(um, grow(inner, -0.125))))
    cell.shapes(drawing.index["psdm" if kind == "p" else "nsdm"]).insert(implant)

    # Metal on the ring's centre line
    middle = grow(inner, TAP / 2)
    for layer, width in (("li1", 0.25), ("met1", 0.29)):
        band = db.Region(db.Box(*map(um, grow(middle, width / 2)))) - db.Region(db.Box(*map(um, grow(middle, -width / 2))))
        cell.shapes(drawing.index[layer]).insert(band)

    # Cuts along each side, clear of the corners
    # Stagger the two cut layers, since Magic reads a licon under an mcon as a narrower contact
    for cut, pitch, shift in (("licon", 0.5, 0.0), ("mcon", 0.5, 0.25)):
        half = 0.085
        for horizontal, fixed in ((True, middle[1]), (True, middle[3]), (False, middle[0]), (False, middle[2])):
            start, stop = (middle[0], middle[2]) if horizontal else (middle[1], middle[3])
            count = int((stop - start - 0.6) // pitch) - (1 if shift else 0)
            offset = (stop - start - count * pitch) / 2
            for i in range(count + 1):
                along = start + offset + i * pitch
                if horizontal:
                    drawing.rect(cell, cut, along - half, fixed - half, along + half, fixed + half)
                else:
                    drawing.rect(cell, cut, fixed - half, along - half, fixed + half, along + half)
    return outer


def trunk(drawing, cell, layer, x, y0, y1, width=0.4):
    """Vertical wire centred on x."""
    return drawing.rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def drop(drawing, cell, low, high, x, y, width=0.4, height=0.4):
    """Via stack from layer low to layer high centred on (x, y)."""
    drawing.stack(cell, low, high, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    # Grow a met3 landing to its minimum area
    if low != "met3" and high in ("met3", "met4"):
        drawing.rect(cell, "met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def matched(drawing, cell, devices, main, dummy, kind, x, y):
    """One transistor with a dummy at each end inside its own tap ring."""
    device = Transistor(drawing, cell, devices[main], x, y)
    width = device.diff[2] - device.diff[0]
    dummy_cell = devices[dummy]
    dummy_half = (boxes(drawing.shapes_of(dummy_cell, "diff"))[0][2])
    offset = width / 2 + DUMMY_GAP + dummy_half
    ends = [Transistor(drawing, cell, dummy_cell, x - offset, y), Transistor(drawing, cell, dummy_cell, x + offset, y)]
    inner = (ends[0].diff[0] - DIFF_TO_RING, device.bottom - 0.25,
             ends[1].diff[2] + DIFF_TO_RING, device.top + 0.25)
    outer = ring(drawing, cell, kind, inner)

    # Merge the implants of the device and its dummies
    implant = "nsdm" if kind == "p" else "psdm"
    drawing.rect(cell, implant, ends[0].diff[0] - 0.125, device.diff[1] - 0.125, ends[1].diff[2] + 0.125, device.diff[3] + 0.125)
    for end in ends:
        end.tie(inner)
    return device, inner, outer


def region_box(box):
    return db.Region(db.Box(*map(um, box)))


def mim(drawing, cell, device, x, y, outer_left):
    """Place a MIM so that its bottom-plate contact strip faces outward."""
    mirror = outer_left
    transform = db.Trans(2 if mirror else 0, mirror, um(x), um(y))
    cell.insert(db.CellInstArray(device.cell_index(), transform))
    plate = boxes(drawing.shapes_of(device, "met3"))[0]
    top = [b for b in boxes(drawing.shapes_of(device, "met4")) if b[2] - b[0] > 2][0]
    flip = (lambda v: -v) if mirror else (lambda v: v)
    place = lambda b: (min(flip(b[0]), flip(b[2])) + x, b[1] + y, max(flip(b[0]), flip(b[2])) + x, b[3] + y)
    return place(plate), place(top)


def serpentine(drawing, cell, device, x, y):
    """Place a segmented resistor and join its segments in series.

    Adjacent segments are joined alternately at the top and the bottom, so
    with an even count both ends come out at the bottom.
    """
    drawing.place(cell, device, x, y)
    pads = [(b[0] + x, b[1] + y, b[2] + x, b[3] + y) for b in boxes(drawing.shapes_of(device, "met1"))]
    tops = sorted((b for b in pads if b[1] > y), key=lambda b: b[0])
    bottoms = sorted((b for b in pads if b[3] < y), key=lambda b: b[0])
    for i in range(len(tops) - 1):
        row = tops if i % 2 == 0 else bottoms
        a, b = row[i], row[i + 1]
        drawing.rect(cell, "met1", a[0], a[1], b[2], a[3])
    return bottoms[0], bottoms[-1]


def single(drawing, cell, device, kind, x, y):
    """One transistor without dummies inside its own tap ring."""
    transistor = Transistor(drawing, cell, device, x, y)
    inner = (transistor.diff[0] - DIFF_TO_RING, transistor.bottom - 0.25,
             transistor.diff[2] + DIFF_TO_RING, transistor.top + 0.25)
    return transistor, inner, ring(drawing, cell, kind, inner)


def tie_strap(drawing, cell, strap, ring_inner, side):
    """Via from a met2 strap down to the met1 of the ring it crosses on one side."""
    x = ring_inner[0] - TAP / 2 if side < 0 else ring_inner[2] + TAP / 2
    drawing.cuts(cell, "met1", x - VIA_PAD, strap[1], x + VIA_PAD, strap[3])


def draw(drawing, devices):
    """Place and wire one NIC unit; returns its top cell."""
    cells = drawing.devices_for(SPECS, devices)
    top = drawing.cell("vco_nic")
    d = drawing

    # Floor plan, bottom to top
    # Cn halves, the deep n-well core (M1 and M2 below M3 and M4), a gap
    # that keeps other n-wells 4.5 um from the deep n-well, the vdd-bodied
    # pfets, the followers in their own wells, and the coupling MIMs.
    core_half = boxes(d.shapes_of(cells["core"], "diff"))[0][2]
    core_reach = core_half + DUMMY_GAP + 2 * boxes(d.shapes_of(cells["core_dummy"], "diff"))[0][2] + DIFF_TO_RING + TAP + RING_TO_WELL
    strip = 1.2
    column = strip / 2 + core_reach
    lower_half = 4.0 + 0.16 + BAR + 0.25 + TAP + RING_TO_WELL
    upper_half = 2.0 + 0.16 + BAR + 0.25 + TAP + RING_TO_WELL
    cn_y = 6.0
    bottom = 10.5
    lower_y = bottom + DNWELL_INSIDE + lower_half
    upper_y = lower_y + lower_half + strip + upper_half
    dnwell = (-(column + core_reach + DNWELL_INSIDE), bottom, column + core_reach + DNWELL_INSIDE,
              upper_y + upper_half + DNWELL_INSIDE)
    gap_top = dnwell[3] + DNWELL_TO_NWELL
    bleed_y = gap_top + NWELL_ENCLOSE + TAP + 0.25 + 0.66 + 2.4
    bias_y = bleed_y + 0.4
    row_v_top = bleed_y + 2.4 + 0.66 + 0.25 + TAP + NWELL_ENCLOSE
    follower_bottom = row_v_top + 1.3
    follower_y = follower_bottom + NWELL_ENCLOSE + TAP + 0.25 + 0.66 + 2.0
    follower_top = follower_y + 2.0 + 0.66 + 0.25 + TAP + NWELL_ENCLOSE
    link_y = follower_top + 0.8
    hold_line = link_y + 0.91
    coupling_y = link_y + 4.2 + 7.2

    # Trunk positions on the left; the right mirrors them
    # The follower output trunk sits left of the bias pfet's centre, since
    # its crossing toward the far core gate must stop short of the deep
    # n-well ring's vdd riser.
    x_drain = column - 0.5 + 1.0
    x_gate = column - 1.3
    x_tank = column + 1.5
    x_source = 0.45
    x_bleed = 3.7
    x_bias = 9.75
    x_output = 9.25
    x_follower = 6.3

    # Deep n-well with four p-well islands
    # Each of M1 to M4 has its body on its own source, so each sits in its
    # own island, parted from the others by n-well.
    d.rect(top, "dnwell", *dnwell)
    islands = db.Region()
    sides = {}
    for sign in (-1, 1):
        x = sign * column
        core, core_inner, core_outer = matched(d, top, cells, "core", "core_dummy", "p", x, lower_y)
        diode, diode_inner, diode_outer = matched(d, top, cells, "diode", "diode_dummy", "p", x, upper_y)
        islands += region_box(grow(core_outer, RING_TO_WELL)) + region_box(grow(diode_outer, RING_TO_WELL))
        sides[sign] = dict(core=core, core_inner=core_inner, diode=diode, diode_inner=diode_inner)
    top.shapes(d.index["nwell"]).insert(region_box(grow(dnwell, DNWELL_OUTSIDE)) - islands)
    dnwell_ring = grow(dnwell, -(DNWELL_INSIDE - (DNWELL_INSIDE + DNWELL_OUTSIDE - TAP) / 2))
    ring(d, top, "n", dnwell_ring)

    # Shunt across the drains, lying in the gap
    shunt_y = dnwell[3] + 2.3
    d.place(top, cells["shunt"], 0, shunt_y, rotation=1)
    shunt_pads = sorted((-b[3], b[0] + shunt_y, -b[1], b[2] + shunt_y) for b in boxes(d.shapes_of(cells["shunt"], "met1")))

    vdd_well = db.Region()
    for sign, tank, drain, source, gate, follower_in, follower_out in (
            (-1, "lp", "dp", "sp", "gp", "fip", "gn"), (1, "ln", "dn", "sn", "gn", "fin", "gp")):
        side = sides[sign]
        core, diode = side["core"], side["diode"]
        inward = 1 if sign < 0 else -1

        # Core pair M1 or M2
        core.gates()
        columns = core.columns
        left = min(columns[0] - VIA_PAD, sign * x_source - 0.2)
        right = max(columns[-1] + VIA_PAD, sign * x_source + 0.2)
        source_strap = core.strap(0, lower_y - 3.6, lower_y - 0.4, left, right)
        tie_strap(d, top, source_strap, side["core_inner"], inward)
        core.strap(1, lower_y + 0.4, lower_y + 3.6)
        gate_bar_y = core.diff[3] + 0.16 + BAR / 2

        # Diode M3 or M4
        diode.gates()
        ring_side = side["diode_inner"][2] + TAP if sign < 0 else side["diode_inner"][0] - TAP
        diode_source = diode.strap(0, upper_y - 1.8, upper_y - 0.3,
                                   min(ring_side, diode.columns[0] - VIA_PAD), max(ring_side, diode.columns[-1] + VIA_PAD))
        tie_strap(d, top, diode_source, side["diode_inner"], inward)
        edge = sign * (dnwell[2] + DNWELL_OUTSIDE + 2.0)
        tank_strap = diode.strap(1, upper_y + 0.3, upper_y + 1.8,
                                 min(edge, diode.columns[1] - VIA_PAD), max(edge, diode.columns[-2] + VIA_PAD))
        diode_bar_y = diode.diff[3] + 0.16 + BAR / 2

        # Tank pin joins the diode's gate
        drop(d, top, "met2", "met3", sign * x_tank, upper_y + 1.05)
        drop(d, top, "met1", "met3", sign * x_tank, diode_bar_y)
        trunk(d, top, "met3", sign * x_tank, upper_y + 1.05, diode_bar_y)
        d.label(top, "met2", tank, edge - sign * 0.3, upper_y + 1.05)

        # Drain trunk from M1 up to the coupling MIM
        x = sign * x_drain
        drop(d, top, "met2", "met3", x, lower_y + 2.0)
        drop(d, top, "met2", "met3", x, upper_y - 1.05)
        trunk(d, top, "met3", x, lower_y + 2.0, coupling_y)

        # Shunt end on the drain trunk
        pad = shunt_pads[0] if sign < 0 else shunt_pads[-1]
        pad_y = (pad[1] + pad[3]) / 2
        d.rect(top, "met1", min(x, pad[0]) - 0.2, pad_y - 0.2, max(x, pad[2]) + 0.2, pad_y + 0.2)
        drop(d, top, "met1", "met3", x, pad_y)

        # Source trunk down to the Cn halves
        xs = sign * x_source
        drop(d, top, "met2", "met3", xs, lower_y - 2.0)
        source_low = cn_y - 4.2 if sign < 0 else cn_y - 5.2
        trunk(d, top, "met3", xs, lower_y - 2.0, source_low)
        d.label(top, "met3", source, xs, lower_y - 5.0)

        # Cn half with its top plate on this source
        cn_x = sign * (x_source + 0.2 + 1.4 + 4.32)
        plate, top_plate = mim(d, top, cells["cn"], cn_x, cn_y, sign < 0)
        drop(d, top, "met3", "met4", xs, cn_y + 1.5)
        d.rect(top, "met4", min(xs, cn_x), cn_y + 1.2, max(xs, cn_x), cn_y + 1.8)

        # Bottom plate of the other half, on met2 under the centre
        other_x = -cn_x
        drop(d, top, "met2", "met3", xs, source_low)
        d.rect(top, "met2", min(xs, other_x) - 0.2, source_low - 0.2, max(xs, other_x) + 0.2, source_low + 0.2)
        drop(d, top, "met2", "met3", other_x, source_low)
        d.rect(top, "met3", other_x - 0.3, source_low, other_x + 0.3, plate[1] + 0.2)

        # Gate trunk from the far follower
        xg = sign * x_gate
        cross_y = dnwell[3] + 3.4 if sign < 0 else dnwell[3] + 1.2
        drop(d, top, "met1", "met3", xg, gate_bar_y)
        trunk(d, top, "met3", xg, gate_bar_y, cross_y)
        drop(d, top, "met2", "met3", xg, cross_y)
        far = -sign * x_output
        d.rect(top, "met2", min(xg, far) - 0.2, cross_y - 0.2, max(xg, far) + 0.2, cross_y + 0.2)

        # Bleed M9 or M10 and bias M7 or M8 share the vdd well
        bleed, bleed_inner, bleed_outer = single(d, top, cells["bleed"], "n", sign * x_bleed, bleed_y)
        bias, bias_inner, bias_outer = single(d, top, cells["bias"], "n", sign * x_bias, bias_y)
        vdd_well += region_box(grow(bleed_outer, NWELL_ENCLOSE)) + region_box(grow(bias_outer, NWELL_ENCLOSE))
        for transistor in (bleed, bias):
            transistor.gates()
        bleed.strap(1, bleed_y + 0.6, bleed_y + 2.2)
        drop(d, top, "met2", "met3", x, bleed_y + 1.4)
        output = bias.strap(1, bleed_y + 0.6, bleed_y + 2.2)
        for transistor, inner in ((bleed, bleed_inner), (bias, bias_inner)):
            for column_x in transistor.columns[0::2]:
                d.cuts(top, "met1", column_x - VIA_PAD, bleed_y - 1.4, column_x + VIA_PAD, bleed_y + 0.2)
            tie_strap(d, top, (0, bleed_y - 1.4, 0, bleed_y + 0.2), inner, -1)
            tie_strap(d, top, (0, bleed_y - 1.4, 0, bleed_y + 0.2), inner, 1)

        # Follower output trunk, down to the crossing toward the far core gate
        xo = sign * x_output
        drop(d, top, "met2", "met3", xo, bleed_y + 1.4)
        out_cross = dnwell[3] + 1.2 if sign < 0 else dnwell[3] + 3.4
        drop(d, top, "met2", "met3", xo, out_cross)
        trunk(d, top, "met3", xo, out_cross, follower_y - 1.0)

        # Follower M5 or M6 in its own well, body on its source
        follower, follower_inner, follower_outer = matched(d, top, cells, "follower", "follower_dummy", "n", sign * x_follower, follower_y)
        top.shapes(d.index["nwell"]).insert(region_box(grow(follower_outer, NWELL_ENCLOSE)))
        follower.gates()
        reach = sign * (x_output + 0.2)
        ring_side = follower_inner[2] + TAP if sign < 0 else follower_inner[0] - TAP
        out_strap = follower.strap(0, follower_y - 1.8, follower_y - 0.2, min(reach, ring_side), max(reach, ring_side))
        tie_strap(d, top, out_strap, follower_inner, inward)
        drop(d, top, "met2", "met3", xo, follower_y - 1.0)
        vss_edge = sign * 25.0
        vss_strap = follower.strap(1, follower_y + 0.2, follower_y + 1.8,
                                   min(vss_edge + sign * 0.4, follower.columns[1] - VIA_PAD),
                                   max(vss_edge + sign * 0.4, follower.columns[-2] + VIA_PAD))
        x = vss_edge + sign * TAP / 2 - sign * 0.2
        d.cuts(top, "met1", x - VIA_PAD, vss_strap[1], x + VIA_PAD, vss_strap[3])

        # Coupling MIM, bottom plate on the drain trunk
        coupling_x = sign * (1.0 + 7.93)
        plate, top_plate = mim(d, top, cells["coupling"], coupling_x, coupling_y, sign < 0)
        xf = sign * x_follower
        d.rect(top, "met4", xf - 0.3, plate[1] - 1.9, xf + 0.3, top_plate[1] + 0.5)
        drop(d, top, "met3", "met4", xf, plate[1] - 1.6)
        follower_bar_y = follower.diff[3] + 0.16 + BAR / 2
        drop(d, top, "met1", "met3", xf, follower_bar_y)
        trunk(d, top, "met3", xf, follower_bar_y, plate[1] - 1.6)

        # Bias resistor and hold switch beyond the follower
        resistor_x = sign * 16.5
        resistor_y = link_y + 10.0
        ends = serpentine(d, top, cells["bias_resistor"], resistor_x, resistor_y)
        inner_end, outer_end = (ends[1], ends[0]) if sign < 0 else (ends[0], ends[1])
        hold_x = sign * 20.3
        hold = Transistor(d, top, cells["hold"], hold_x, link_y)
        hold.gates()
        tap_x = hold_x + sign * 1.2
        ring_bar = (tap_x - 0.205, link_y - 1.0, tap_x + 0.205, link_y + 1.0)
        d.rect(top, "tap", *ring_bar)
        d.rect(top, "psdm", *grow(ring_bar, 0.125))
        d.rect(top, "li1", tap_x - 0.125, link_y - 1.0, tap_x + 0.125, link_y + 1.0)
        for k in range(4):
            d.rect(top, "licon", tap_x - 0.085, link_y - 0.835 + 0.5 * k, tap_x + 0.085, link_y - 0.665 + 0.5 * k)

        # Follower input line: MIM top, resistor end, hold drain
        drain_column = hold.columns[1] if sign < 0 else hold.columns[0]
        source_column = hold.columns[0] if sign < 0 else hold.columns[1]
        d.cuts(top, "met1", drain_column - VIA_PAD, link_y + 0.1, drain_column + VIA_PAD, link_y + 0.42)
        inner_x = (inner_end[0] + inner_end[2]) / 2
        d.cuts(top, "met1", inner_x - VIA_PAD, link_y + 0.1, inner_x + VIA_PAD, link_y + 0.42)
        d.rect(top, "met2", min(drain_column, xf) - 0.2, link_y + 0.1, max(drain_column, xf) + 0.2, link_y + 0.42)
        drop(d, top, "met2", "met3", xf, link_y + 0.26)

        # Bias line gb on met4, from the hold source and the resistor's outer end
        outer_x = (outer_end[0] + outer_end[2]) / 2
        drop(d, top, "met1", "met4", source_column, link_y - 0.25, width=0.32)
        drop(d, top, "met1", "met4", outer_x, link_y - 0.6, width=0.32)
        d.rect(top, "met4", min(source_column, outer_x) - 0.3, link_y - 0.9, max(source_column, outer_x) + 0.3, link_y + 0.05)

        # Hold line on met4 at the hold gate
        drop(d, top, "met1", "met4", hold_x, hold.diff[3] + 0.16 + BAR / 2)

    # Shared vdd well of the bleeds and the bias pfets
    top.shapes(d.index["nwell"]).insert(db.Region(vdd_well.bbox()))
    x_end = x_bias + 2.9  # covers the bias ring's outer vias
    d.rect(top, "met2", -x_end, bleed_y - 1.4, x_end, bleed_y + 0.2)
    d.label(top, "met2", "vdd", 0, bleed_y - 0.6)
    fb_y = bleed_y + 2.4 + 0.16 + BAR / 2
    for sign in (-1, 1):
        for x in (x_bleed, x_bias):
            d.cuts(top, "met1", sign * x - 0.6, fb_y - 0.16, sign * x + 0.6, fb_y + 0.16)
    d.rect(top, "met2", -x_end, fb_y - 0.2, x_end, fb_y + 0.2)
    d.label(top, "met2", "fb", 0, fb_y)

    # Deep n-well ring on vdd, down the outer edges
    for sign in (-1, 1):
        x = sign * (dnwell_ring[2] + TAP / 2)
        d.rect(top, "met2", x - 0.2, 30.0, x + 0.2, bleed_y + 0.2)
        d.rect(top, "met2", min(x, sign * x_end), bleed_y - 1.4, max(x, sign * x_end), bleed_y + 0.2)
        d.cuts(top, "met1", x - VIA_PAD, 30.0, x + VIA_PAD, 30.5)

    # Lines across the cell on met4
    d.rect(top, "met4", -20.3, link_y - 0.9, 20.3, link_y - 0.3)
    d.label(top, "met4", "gb", 0, link_y - 0.6)
    d.rect(top, "met4", -20.3, hold_line - 0.3, 20.3, hold_line + 0.3)
    d.label(top, "met4", "hold", 0, hold_line)

    # Substrate ring on vss round the cell
    extent = boxes(db.Region(top.bbox()))[0]
    vss_inner = (-25.0 + 0.2, extent[1] - 0.8, 25.0 - 0.2, extent[3] + 0.8)
    ring(d, top, "p", grow(vss_inner, -0.0))
    d.label(top, "met1", "vss", 0, vss_inner[1] - TAP / 2)
    return top
