"""Drawing of the cross-coupled pair"""
from lib import boxes
from nic import DUMMY_GAP, TAP, VIA_PAD, Transistor, drop, ring, trunk

# Kit devices, per finger (schematic W over nf)
# M1 and M2 are each split into two halves of nf = 10, laid out as a cross
# quad, so that each has its centroid at the cell's centre. Each strip of a
# half carries metal 1 over 40 % of its length only, the sources' at the top
# and the drains' at the bottom, so that drain and source metal do not face
# each other: this took 11 fF from each tank node to the tail.
SPECS = {
    "half": ("nfet", {"w": 4, "l": 0.15, "nf": 10, "guard": 0, "viasrc": "+40", "viadrn": "-40"}),
    "half_dummy": ("nfet", {"w": 4, "l": 0.15, "nf": 1, "guard": 0}),
    "tail": ("nfet", {"w": 6, "l": 0.25, "nf": 16, "guard": 0}),
    "tail_dummy": ("nfet", {"w": 6, "l": 0.25, "nf": 1, "guard": 0}),
}

# Floor plan figures (um)
CENTRE_GAP = 0.6      # diffusion gap between the two halves of a row
INNER_HALF = 6.84     # half width inside every ring
TRUNK = 0.8           # width of the lp and ln trunks on met3
TRUNK_INNER = 8.2     # centre of the inner trunk of each side
TRUNK_OUTER = 9.4     # centre of the outer trunk, which carries the pin
PTAIL_X = -3.0        # tail gate line down to the bottom edge


def row(drawing, cell, devices, main, dummy, x_parts, y):
    """Transistors of one row at the given centres, with a dummy at each end."""
    d = drawing
    parts = [Transistor(d, cell, devices[main], x, y) for x in x_parts]
    dummy_half = boxes(d.shapes_of(devices[dummy], "diff"))[0][2]
    left = parts[0].diff[0] - DUMMY_GAP - dummy_half
    right = parts[-1].diff[2] + DUMMY_GAP + dummy_half
    ends = [Transistor(d, cell, devices[dummy], left, y), Transistor(d, cell, devices[dummy], right, y)]

    # Merge the n implants of the row, which would otherwise sit too close
    d.rect(cell, "nsdm", ends[0].diff[0] - 0.125, parts[0].diff[1] - 0.125,
           ends[1].diff[2] + 0.125, parts[0].diff[3] + 0.125)
    return parts, ends


def via2_on(drawing, cell, x, band, width=TRUNK):
    """Via2 from a met2 band onto a met3 trunk at x."""
    drawing.cuts(cell, "met2", x - width / 2, band[1], x + width / 2, band[3])


def draw(drawing, devices):
    """Place and wire the pair and its tail; returns the top cell."""
    cells = drawing.devices_for(SPECS, devices)
    top = drawing.cell("vco_pair")
    d = drawing

    # Rows, bottom to top
    # The tail M3 sits in the lowest ring; above it the two pair rows share
    # one ring. Each ring's inner box is the rows' extent plus the margins of
    # the unit cell's rings; neighbouring rings share one tap bar.
    half_height = boxes(d.shapes_of(cells["half"], "diff"))[0][3]
    tail_height = boxes(d.shapes_of(cells["tail"], "diff"))[0][3]
    row_margin = 0.16 + 0.5 + 0.25
    tail_inner = (-INNER_HALF, 0.0, INNER_HALF, 2 * (tail_height + row_margin))
    tail_y = (tail_inner[1] + tail_inner[3]) / 2
    lower_y = tail_inner[3] + TAP + half_height + row_margin
    upper_y = lower_y + 2 * (half_height + row_margin)
    pair_inner = (-INNER_HALF, tail_inner[3] + TAP, INNER_HALF, upper_y + half_height + row_margin)
    ring(d, top, "p", tail_inner)
    ring(d, top, "p", pair_inner)

    # Cross quad: M1 top left and bottom right, M2 top right and bottom left
    offset = CENTRE_GAP / 2 + boxes(d.shapes_of(cells["half"], "diff"))[0][2]
    upper, upper_ends = row(d, top, cells, "half", "half_dummy", (-offset, offset), upper_y)
    lower, lower_ends = row(d, top, cells, "half", "half_dummy", (-offset, offset), lower_y)
    for end in upper_ends + lower_ends:
        end.tie(pair_inner)

    # Trunks of lp and ln outside the ring
    # lp takes the outer trunk on the left and the inner one on the right;
    # ln the mirror. The bridges join each net's two trunks on met4, lp above
    # the rows and ln below them.
    trunk_x = {("lp", -1): -TRUNK_OUTER, ("lp", 1): TRUNK_INNER,
               ("ln", -1): -TRUNK_INNER, ("ln", 1): TRUNK_OUTER}
    bridge_y = {"lp": pair_inner[3] + TAP + 0.8, "ln": tail_inner[3] + TAP / 2}
    pin_y = bridge_y["lp"] + 1.6
    low_end = bridge_y["ln"] - 0.4
    for (net, sign), x in trunk_x.items():
        high_end = pin_y if abs(x) == TRUNK_OUTER else bridge_y["lp"] + 0.4
        trunk(d, top, "met3", x, low_end, high_end, TRUNK)

    # Bridges on met4
    for net in ("lp", "ln"):
        y = bridge_y[net]
        left, right = trunk_x[(net, -1)], trunk_x[(net, 1)]
        for x in (left, right):
            d.stack(top, "met3", "met4", x - TRUNK / 2, y - 0.4, x + TRUNK / 2, y + 0.4)
        d.rect(top, "met4", left - TRUNK / 2, y - 0.4, right + TRUNK / 2, y + 0.4)

    # Pins at the top edge, each on a met3 to met4 stack
    for net, sign in (("lp", -1), ("ln", 1)):
        x = trunk_x[(net, sign)]
        d.stack(top, "met3", "met4", x - TRUNK / 2, pin_y - 0.8, x + TRUNK / 2, pin_y)
        d.label(top, "met4", net, x, pin_y - 0.4)

    # Wire each half: drain, gate, and source to the tail trunk
    # Each half's drain and gate run outward on met2 to its side's trunks.
    halves = {(-1, "upper"): ("lp", "ln"), (1, "upper"): ("ln", "lp"),
              (-1, "lower"): ("ln", "lp"), (1, "lower"): ("lp", "ln")}
    for (sign, level), (drain_net, gate_net) in halves.items():
        transistor = (upper if level == "upper" else lower)[0 if sign < 0 else 1]
        y = upper_y if level == "upper" else lower_y
        drain_x = trunk_x[(drain_net, sign)]
        gate_x = trunk_x[(gate_net, sign)]
        reach = lambda x: (min(x + sign * TRUNK / 2, transistor.columns[0] - VIA_PAD),
                           max(x + sign * TRUNK / 2, transistor.columns[-1] + VIA_PAD))

        # Drain band on the strips' lower metal, out to its trunk
        left, right = reach(drain_x)
        drain_band = transistor.strap(1, y - half_height + 0.2, y - half_height + 1.8, left, right)
        via2_on(d, top, drain_x, drain_band)

        # Gate bar up to met2 and out to its trunk
        bar = transistor.gates()
        d.cuts(top, "met1", bar[0], bar[1], bar[2], bar[3])
        left, right = reach(gate_x)
        gate_band = (left, bar[1], right, bar[3])
        d.rect(top, "met2", *gate_band)
        via2_on(d, top, gate_x, gate_band)

        # Source band on the strips' upper metal, to the tail trunk at the centre
        if sign < 0:
            source_band = transistor.strap(0, y + half_height - 1.8, y + half_height - 0.2, None, 0.3)
        else:
            source_band = transistor.strap(0, y + half_height - 1.8, y + half_height - 0.2, -0.3, None)
        via2_on(d, top, 0.0, source_band, 0.6)

    # Tail M3 with a dummy at each end
    tail, tail_ends = row(d, top, cells, "tail", "tail_dummy", (0.0,), tail_y)
    tail = tail[0]
    for end in tail_ends:
        end.tie(tail_inner)
    tail.gates()

    # Source of M3 to the ring on both sides
    source_band = tail.strap(0, tail_y - tail_height + 0.3, tail_y - 0.4,
                             tail_inner[0] - TAP / 2 - VIA_PAD, tail_inner[2] + TAP / 2 + VIA_PAD)
    for x in (tail_inner[0] - TAP / 2, tail_inner[2] + TAP / 2):
        d.cuts(top, "met1", x - VIA_PAD, source_band[1], x + VIA_PAD, source_band[3])

    # Drain of M3 up the tail trunk to the pair's sources
    drain_band = tail.strap(1, tail_y + 0.4, tail_y + tail_height - 0.3)
    via2_on(d, top, 0.0, drain_band, 0.6)
    trunk(d, top, "met3", 0.0, (drain_band[1] + drain_band[3]) / 2, upper_y + half_height - 1.0, 0.6)

    # Gate of M3 down to the bottom edge
    gate_y = tail.diff[3] + 0.16 + 0.25
    drop(d, top, "met1", "met3", PTAIL_X, gate_y)
    bottom = tail_inner[1] - TAP - 1.0
    trunk(d, top, "met3", PTAIL_X, bottom, gate_y, 0.6)
    d.label(top, "met3", "ptail", PTAIL_X, bottom + 0.3)

    # Substrate tab from the ring down to the bottom edge, beside ptail
    d.rect(top, "met1", -PTAIL_X - 0.3, bottom, -PTAIL_X + 0.3, tail_inner[1] - TAP / 2)
    d.label(top, "met1", "vss", -PTAIL_X, bottom + 0.3)
    return top
