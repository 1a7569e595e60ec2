"""Drawing of the VCO core"""
import importlib

import klayout.db as db

from lib import LABELS, boxes, um
from mirror import COLUMN_PITCH, COLUMNS, column_sides

# Sheet resistance of the bus metals (ohm per square)
SHEET = {"met4": 0.047, "met5": 0.029}

# Row of fifteen NIC units, one above each tail column of the mirror
PITCH = COLUMN_PITCH
UNIT_HALF = 25.4
MIDDLE = len(COLUMNS) // 2

# Unit features that the core reaches (um, unit coordinates, right side)
# The layout of vco_nic puts them there. check_unit() fails if a pin's
# label moved, and DRC and LVS of the core catch a feature that moved alone.
TANK_STRAP = (12.66, 27.89, 29.39)      # met2 strap end and its height
FB_LINE = (11.65, 43.37, 43.77)         # met2
VDD_BAND = (11.65, 39.36, 40.96)        # met2
GB_LINE = (20.82, 52.92, 53.87)         # met4
HOLD_LINE = (20.465, 54.43, 55.03)      # met4
SOURCE_TRUNK = {"p": (-0.7, -0.2, 1.55), "n": (0.2, 0.7, 0.55)}  # met3 x range and bottom
RING_BAND = (-0.6, -0.31)               # met1 of the vss ring along the bottom

# Inner nets that the wave bench probes, named in the extraction by labels
# The names are the schematic's hierarchical ones with '_' for '.'. Each bit
# is probed on one of its units, at the bottom plate of its coupling MIM,
# which is M1's drain on met3.
PROBE_UNITS = {0: "xnic0", 1: "xnic1", 2: "xnic3", 3: "xnic7"}
DRAIN_PLATE = (-8.2, 65.2)

# Tank buses above the row, on met5
RISER = (21.9, 23.9)                    # lp or ln riser, distance from the unit centre
BUS_WIDTH = 6.0
LP_BUS = 80.0                           # bottom edge of the lp bus
LN_BUS = LP_BUS + BUS_WIDTH + 12.0
CROSSING = 2.0                          # width of an ln riser's met4 part under the lp bus

# Channel verticals on met3, from the unit centre
CHANNEL = {"fb": 26.6, "hold": 28.0, "gb": 30.0, "vdd": 31.6, "vss": 32.9}

# Below the row: the source straps, the bias tracks on met4, then the mirror
SOURCE_STRAP = {"p": -3.0, "n": -5.2}
STRAP_WIDTH = 1.0
TRACKS = [("f0", 0.8), ("f1", 0.8), ("f2", 0.8), ("f3", 0.8), ("h0", 0.8), ("h1", 0.8), ("h2", 0.8),
          ("h3", 0.8), ("gb", 0.8), ("vdd", 2.0), ("vss", 4.0)]
TRACK_TOP = -8.0
TRACK_SPACE = 1.0
MIRROR_GAP = 3.0
STUB = 5.0                              # the mirror's tail output and vss stubs at its top edge

# Above the buses: the pair, then the tank, both flipped so that lp and ln face down
PAIR_GAP = 6.0
TANK_GAP = 10.0
SIDE = 12.0                             # vss and ptail run this far left of the mirror


def track_positions():
    """Centre line and width of each bias track."""
    positions = {}
    y = TRACK_TOP
    for name, width in TRACKS:
        positions[name] = (y - width / 2, width)
        y -= width + TRACK_SPACE
    return positions, y


def labels_of(drawing, cell):
    """Port labels of a cell: name to (layer, x, y) in um."""
    found = {}
    for layer, spec in LABELS.items():
        index = drawing.layout.find_layer(*spec)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (layer, shape.text_pos.x / 1000, shape.text_pos.y / 1000)
    return found


def clear_labels(drawing, cell):
    """Remove a child's port labels, since the core labels its own ports."""
    for spec in LABELS.values():
        index = drawing.layout.find_layer(*spec)
        if index is not None:
            cell.shapes(index).clear()


def check_unit(drawing, unit):
    """Fail if the unit's pins are no longer where the core reaches them."""
    expected = {"lp": ("met2", -12.36, 28.64), "ln": ("met2", 12.36, 28.64), "fb": ("met2", 0.0, 43.57),
                "gb": ("met4", 0.0, 53.22), "hold": ("met4", 0.0, 54.73),
                "sp": ("met3", -0.45, 12.15), "sn": ("met3", 0.45, 12.15)}
    found = labels_of(drawing, unit)
    for name, (layer, x, y) in expected.items():
        got = found.get(name)
        if got is None or got[0] != layer or abs(got[1] - x) > 1e-3 or abs(got[2] - y) > 1e-3:
            raise RuntimeError(f"core: vco_nic pin {name} is at {got}, expected {layer} {x} {y}")


def mirror_columns(drawing, mirror):
    """Centre and drain risers of each tail column, from the mirror's met3 at its top edge.

    Returns a list of (centre, {"p": [x, x], "n": [x, x]}) in mirror
    coordinates. Each tail brings two 1.6 um drain risers to the top edge.
    """
    box = mirror.dbbox()
    edge = drawing.shapes_of(mirror, "met3") & db.Region(db.Box(um(box.left), um(box.top - 1.0), um(box.right), um(box.top)))
    risers = sorted((b[0] + b[2]) / 2 for b in boxes(edge) if abs((b[2] - b[0]) - 1.6) < 0.01)
    if len(risers) != 4 * len(COLUMNS):
        raise RuntimeError(f"core: the mirror has {len(risers)} drain risers at its top edge, expected {4 * len(COLUMNS)}")
    columns = []
    for index in range(len(COLUMNS)):
        group = risers[4 * index:4 * index + 4]
        left, right = column_sides(index)
        columns.append(((group[0] + group[3]) / 2, {left: group[:2], right: group[2:]}))
    pitches = [b[0] - a[0] for a, b in zip(columns, columns[1:])]
    if max(abs(pitch - PITCH) for pitch in pitches) > 0.02:
        raise RuntimeError(f"core: the mirror's columns are {min(pitches):.2f} to {max(pitches):.2f} um apart, not {PITCH}")
    return columns


def draw_unit(d, top, unit, x, bit, columns_risers, tracks, mirror_top):
    """Place one unit and join it to the buses, its tails and the channel on its right."""
    d.place(top, unit, x, 0)

    # Tank pins out to the risers
    for sign, name in ((-1, "lp"), (1, "ln")):
        near, far = sorted((x + sign * TANK_STRAP[0], x + sign * (RISER[1] + 0.1)))
        d.rect(top, "met2", near, TANK_STRAP[1], far, TANK_STRAP[2])
        riser = sorted((x + sign * RISER[0], x + sign * RISER[1]))
        d.stack(top, "met2", "met5", riser[0], TANK_STRAP[1], riser[1], TANK_STRAP[2])
        if name == "lp":
            d.rect(top, "met5", riser[0], TANK_STRAP[1], riser[1], LP_BUS + BUS_WIDTH / 2)
            continue

        # Pass under the lp bus on met4
        middle = (riser[0] + riser[1]) / 2
        low, high = LP_BUS - 3.0, LN_BUS + 3.0
        d.rect(top, "met5", riser[0], TANK_STRAP[1], riser[1], low + 1.0)
        d.stack(top, "met4", "met5", riser[0], low - 1.0, riser[1], low + 1.0)
        d.rect(top, "met4", middle - CROSSING / 2, low - 1.0, middle + CROSSING / 2, high + 1.0)
        d.stack(top, "met4", "met5", middle - CROSSING / 2, high - 1.0, middle + CROSSING / 2, high + 1.0)

    # Sources straight down to the tail pair below
    for side, (left, right, bottom) in SOURCE_TRUNK.items():
        y = SOURCE_STRAP[side]
        risers = columns_risers[side]
        d.rect(top, "met3", x + left, y - STRAP_WIDTH / 2, x + right, bottom + 0.5)
        d.stack(top, "met3", "met4", x + left, y - STRAP_WIDTH / 2, x + right, y + STRAP_WIDTH / 2)
        reach = [x + left, x + right, *(xr - 0.8 for xr in risers), *(xr + 0.8 for xr in risers)]
        d.rect(top, "met4", min(reach), y - STRAP_WIDTH / 2, max(reach), y + STRAP_WIDTH / 2)
        for xr in risers:
            d.rect(top, "met3", xr - 0.8, mirror_top - 0.5, xr + 0.8, y + STRAP_WIDTH / 2)
            d.stack(top, "met3", "met4", xr - 0.8, y - STRAP_WIDTH / 2, xr + 0.8, y + STRAP_WIDTH / 2)

    # Follower bias and hold line out to the channel on the right
    d.rect(top, "met2", x + FB_LINE[0] - 0.2, FB_LINE[1], x + CHANNEL["fb"] + 0.3, FB_LINE[2])
    d.stack(top, "met2", "met3", x + CHANNEL["fb"] - 0.3, FB_LINE[1] - 0.1, x + CHANNEL["fb"] + 0.3, FB_LINE[2] + 0.1)
    d.rect(top, "met4", x + HOLD_LINE[0] - 0.2, HOLD_LINE[1], x + CHANNEL["hold"] + 0.3, HOLD_LINE[2])
    d.stack(top, "met3", "met4", x + CHANNEL["hold"] - 0.3, HOLD_LINE[1], x + CHANNEL["hold"] + 0.3, HOLD_LINE[2])
    for name, net, high in (("fb", f"f{bit}", FB_LINE[2] + 0.1), ("hold", f"h{bit}", HOLD_LINE[2])):
        centre, width = tracks[net]
        column = x + CHANNEL[name]
        d.rect(top, "met3", column - 0.3, centre - width / 2, column + 0.3, high)
        d.stack(top, "met3", "met4", column - 0.3, centre - width / 2, column + 0.3, centre + width / 2)

    # Ring joined to the next unit's and down to the vss track
    right = x + UNIT_HALF
    d.rect(top, "met1", right - 0.4, RING_BAND[0], right + PITCH - 2 * UNIT_HALF + 0.4, RING_BAND[1])
    column = x + CHANNEL["vss"]
    centre, width = tracks["vss"]
    d.stack(top, "met1", "met3", column - 0.3, RING_BAND[0] - 0.15, column + 0.3, RING_BAND[1] + 0.15)
    d.rect(top, "met3", column - 0.3, centre - width / 2, column + 0.3, RING_BAND[1] + 0.15)
    d.stack(top, "met3", "met4", column - 0.3, centre - width / 2, column + 0.3, centre + width / 2)


def label_probes(d, top, origin, columns, tank, tank_at):
    """Name the probed inner nets: a unit's M1 drain and source for each bit, and the varactor gates."""
    for bit, unit in PROBE_UNITS.items():
        index = COLUMNS.index(bit)
        x = origin[0] + columns[index][0]
        d.label(top, "met3", f"{unit}_dp", x + DRAIN_PLATE[0], DRAIN_PLATE[1])
        d.label(top, "met4", f"s{bit}p", x + (SOURCE_TRUNK["p"][0] + SOURCE_TRUNK["p"][1]) / 2, SOURCE_STRAP["p"])

    # Varactor gates: the two largest met3 sheets of the tank, gp on the lp side
    sheets = sorted(d.shapes_of(tank, "met3").each(), key=lambda polygon: -polygon.area())[:2]
    for polygon in sheets:
        inner = max(db.Region(polygon).decompose_convex_to_region().each(), key=lambda piece: piece.area()).bbox()
        centre = inner.center()
        name = "xtank_gp" if centre.x < 0 else "xtank_gn"
        d.label(top, "met3", name, *tank_at(centre.x / 1000, centre.y / 1000))


def draw_shared(d, top, x, tracks, first, last):
    """Bridges along the row and the shared lines down the middle channel."""
    d.rect(top, "met2", first, VDD_BAND[1], last, VDD_BAND[2])
    d.rect(top, "met4", first, GB_LINE[1], last, GB_LINE[2])
    for name, line, layer in (("gb", GB_LINE, "met4"), ("vdd", VDD_BAND, "met2")):
        column = x + CHANNEL[name]
        centre, width = tracks[name]
        d.rect(top, "met3", column - 0.3, centre - width / 2, column + 0.3, line[2])
        d.stack(top, "met3", "met4", column - 0.3, centre - width / 2, column + 0.3, centre + width / 2)
        low, high = ("met2", "met3") if layer == "met2" else ("met3", "met4")
        d.stack(top, low, high, column - 0.3, line[1], column + 0.3, line[2])
    d.rect(top, "met5", first, LP_BUS, last, LP_BUS + BUS_WIDTH)
    d.rect(top, "met5", first, LN_BUS, last, LN_BUS + BUS_WIDTH)


def draw_mirror(d, top, mirror, pins, origin, tracks, track_left, last):
    """Place the mirror and join its bias outputs and supplies to the tracks."""
    x0, y0 = origin
    d.place(top, mirror, x0, y0)
    box = mirror.dbbox()
    top_edge = y0 + box.top

    # Bias outputs up to their tracks
    for name, (centre, width) in tracks.items():
        if name in ("vdd", "vss"):
            continue
        layer, px, py = pins[name]
        x = x0 + px
        d.rect(top, "met3", x - 0.2, top_edge - 0.5, x + 0.2, centre + width / 2)
        d.stack(top, "met3", "met4", x - 0.2, centre - width / 2, x + 0.2, centre + width / 2)
    for name, (centre, width) in tracks.items():
        d.rect(top, "met4", track_left, centre - width / 2, last, centre + width / 2)

    # nbias out as a core port
    layer, px, py = pins["nbias"]
    d.rect(top, "met3", x0 + px - 0.2, top_edge - 0.5, x0 + px + 0.2, top_edge + 2.0)
    d.label(top, "met3", "nbias", x0 + px, top_edge + 1.5)

    # vdd round the mirror's left side up to its track
    layer, px, py = pins["vdd"]
    x = x0 + px
    centre, width = tracks["vdd"]
    side = x0 + box.left - 4.0
    d.rect(top, "met3", x - 1.0, y0 + box.bottom - 4.0, x + 1.0, y0 + box.bottom + 0.5)
    d.stack(top, "met3", "met4", x - 1.0, y0 + box.bottom - 4.0, x + 1.0, y0 + box.bottom - 2.0)
    d.rect(top, "met4", side - 1.0, y0 + box.bottom - 4.0, x + 1.0, y0 + box.bottom - 2.0)
    d.stack(top, "met3", "met4", side - 1.0, y0 + box.bottom - 4.0, side + 1.0, y0 + box.bottom - 2.0)
    d.rect(top, "met3", side - 1.0, y0 + box.bottom - 4.0, side + 1.0, centre + width / 2)
    d.stack(top, "met3", "met4", side - 1.0, centre - width / 2, side + 1.0, centre + width / 2)
    d.rect(top, "met4", side - 1.0, centre - width / 2, track_left, centre + width / 2)
    d.label(top, "met3", "vdd", side, centre)

    # Tails' vss stubs up to the vss track
    # The stubs with no port label are vss; the others are the tail outputs.
    centre, width = tracks["vss"]
    edge = d.shapes_of(mirror, "met3") & db.Region(db.Box(um(box.left), um(box.top - 1.0), um(box.right), um(box.top)))
    outputs = [pins[f"s{bit}{side}"][1] for bit in range(4) for side in "pn"]
    grounds = [b for b in boxes(edge) if abs((b[2] - b[0]) - STUB) < 0.01
               and min(abs((b[0] + b[2]) / 2 - x) for x in outputs) > 1.0]
    if len(grounds) < 2:
        raise RuntimeError(f"core: found {len(grounds)} vss stubs at the mirror's top edge")
    for left, _, right, _ in grounds:
        d.rect(top, "met3", x0 + left, top_edge - 0.5, x0 + right, centre + width / 2)
        d.stack(top, "met3", "met4", x0 + left, centre - width / 2, x0 + right, centre + width / 2)

    # Inputs and vss are the core's ports where the mirror has them
    for name in ("iref", "en", "d0", "d1", "d2", "d3", "vss"):
        layer, px, py = pins[name]
        d.label(top, layer, name, x0 + px, y0 + py)


def place_flipped(d, top, cell, x, bottom):
    """Place a cell mirrored top to bottom, centred on x with its lowest edge at bottom.

    Returns a function from the cell's coordinates to the core's.
    """
    box = cell.dbbox()
    dy = bottom + box.top
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, True, um(x), um(dy))))
    return lambda px, py: (x + px, dy - py)


def via_array(d, top, low, high, left, bottom, right, upper):
    """Cuts from low up to high over a box, with the box drawn on both end layers."""
    d.rect(top, low, left, bottom, right, upper)
    d.rect(top, high, left, bottom, right, upper)
    d.stack(top, low, high, left, bottom, right, upper)


def clear_of(span, crossings, margin=0.4, shortest=2.0):
    """Pieces of a span left between the crossings, each at least shortest long."""
    pieces = [span]
    for low, high in crossings:
        pieces = [piece for left, right in pieces
                  for piece in ((left, min(right, low - margin)), (max(left, high + margin), right))
                  if piece[1] - piece[0] > shortest]
    return pieces


def draw_tank_and_pair(d, top, tank, pair, tank_pins, pair_pins, crossings):
    """Place the pair and the tank above the buses and join them to the buses."""
    pair_box, tank_box = pair.dbbox(), tank.dbbox()
    pair_bottom = LN_BUS + BUS_WIDTH + PAIR_GAP
    pair_at = place_flipped(d, top, pair, 0.0, pair_bottom)
    pair_top = pair_bottom + pair_box.height()
    tank_bottom = pair_top + TANK_GAP
    tank_at = place_flipped(d, top, tank, 0.0, tank_bottom)
    tank_top = tank_bottom + tank_box.height()

    # Tank lp down to the lp bus, clear of the ln risers' crossings
    tank_lp = tank_at(*tank_pins["lp"][1:])[0]
    pieces = clear_of((tank_lp - 30.5, -12.0), crossings)
    for left, right in pieces:
        d.rect(top, "met4", left, LP_BUS + 1.0, right, tank_bottom + 1.0)
        via_array(d, top, "met4", "met5", left, LP_BUS + 1.0, right, LP_BUS + BUS_WIDTH - 1.0)
    lp_width = sum(right - left for left, right in pieces)
    d.label(top, "met4", "lp", (pieces[-1][0] + pieces[-1][1]) / 2, LN_BUS + BUS_WIDTH + 2.0)

    # Tank ln down to the ln bus
    # The strap may touch the crossings, which are ln, but its cuts keep clear of theirs.
    tank_ln = tank_at(*tank_pins["ln"][1:])[0]
    d.rect(top, "met4", 12.0, LN_BUS + 1.0, tank_ln + 30.5, tank_bottom + 1.0)
    for left, right in clear_of((12.0, tank_ln + 30.5), crossings):
        via_array(d, top, "met4", "met5", left, LN_BUS + 1.0, right, LN_BUS + BUS_WIDTH - 1.0)
    ln_width = tank_ln + 30.5 - 12.0
    d.label(top, "met4", "ln", 12.0 + (ln_width - 30.5) / 2, LN_BUS + BUS_WIDTH + 2.0)

    # Pair lp and ln down to their buses
    for name, bus in (("lp", LP_BUS), ("ln", LN_BUS)):
        x, y = pair_at(*pair_pins[name][1:])
        d.rect(top, "met4", x - 0.6, bus + 1.0, x + 0.6, y + 0.3)
        via_array(d, top, "met4", "met5", x - 0.6, bus + 1.0, x + 0.6, bus + BUS_WIDTH - 1.0)
    return tank_at, pair_at, (tank_bottom, tank_top, pair_top), (lp_width, ln_width)


def draw_ports_above(d, top, tank_at, pair_at, tank_pins, pair_pins, heights, tracks, side, track_left):
    """ptail and the pair's vss out to the left, the tank's vdd round its right, vtune as a port."""
    tank_bottom, tank_top, pair_top = heights
    lane = pair_top + TANK_GAP / 2

    # ptail along the gap under the tank, out to the left
    x, y = pair_at(*pair_pins["ptail"][1:])
    d.rect(top, "met3", x - 0.3, y - 0.3, x + 0.3, lane + 1.5)
    d.rect(top, "met3", side + 6.0, lane + 0.9, x + 0.3, lane + 1.5)
    d.label(top, "met3", "ptail", side + 6.5, lane + 1.2)

    # Pair's vss along the gap on met2, then down the left side to the vss track
    x, y = pair_at(*pair_pins["vss"][1:])
    d.stack(top, "met1", "met2", x - 1.0, y - 0.3, x + 1.0, y + 0.3)
    d.rect(top, "met2", x - 1.0, y - 0.3, x + 1.0, lane - 0.5)
    d.rect(top, "met2", side - 2.0, lane - 2.5, x + 1.0, lane - 0.5)
    d.stack(top, "met2", "met3", side - 2.0, lane - 2.5, side + 2.0, lane - 0.5)
    centre, width = tracks["vss"]
    d.rect(top, "met3", side - 2.0, centre - width / 2, side + 2.0, lane - 0.5)
    d.stack(top, "met3", "met4", side - 2.0, centre - width / 2, side + 2.0, centre + width / 2)
    d.rect(top, "met4", side - 2.0, centre - width / 2, track_left + 1.0, centre + width / 2)

    # Tank's vdd from its top round its right side to the middle channel's vdd line
    x, y = tank_at(*tank_pins["vdd"][1:])
    right = tank_at(0, 0)[0] + 95.0
    d.stack(top, "met2", "met3", x - 1.0, y - 0.5, x + 1.0, y + 0.5)
    d.rect(top, "met3", x - 1.0, y - 0.5, x + 1.0, tank_top + 3.0)
    d.rect(top, "met3", x - 1.0, tank_top + 1.0, right + 1.0, tank_top + 3.0)
    d.rect(top, "met3", right - 1.0, lane - 0.5, right + 1.0, tank_top + 3.0)
    column = CHANNEL["vdd"]
    d.rect(top, "met3", column - 0.3, VDD_BAND[2], column + 0.3, lane + 0.5)
    d.rect(top, "met3", column - 0.3, lane - 0.5, right + 1.0, lane + 0.5)

    # vtune is the core's port at the tank's pin
    x, y = tank_at(*tank_pins["vtune"][1:])
    d.label(top, "met3", "vtune", x, y)


def report_resistance(first, last, heights, widths):
    """Print the resistance of the tank's straps, the units' buses and an ln crossing, from their squares.

    The ports lp and ln sit on the tank's straps, where the inductor joins.
    From there the tank sees its strap to its own pins; the units see the
    bus from the middle to the far end.
    """
    tank_bottom = heights[0]
    lp_squares = (tank_bottom - (LP_BUS + BUS_WIDTH / 2)) / widths[0]
    ln_squares = (tank_bottom - (LN_BUS + BUS_WIDTH / 2)) / widths[1]
    bus_squares = (last - first) / 2 / BUS_WIDTH
    crossing = (LN_BUS + 3.0 - LP_BUS + 3.0) / CROSSING
    print(f"core: tank straps on met4 from the buses to the tank's pins, lp {lp_squares:.2f} squares "
          f"({lp_squares * SHEET['met4']:.3f} ohm), ln {ln_squares:.2f} squares ({ln_squares * SHEET['met4']:.3f} ohm)")
    print(f"core: lp and ln buses on met5, middle to far unit {bus_squares:.1f} squares, "
          f"{bus_squares * SHEET['met5']:.3f} ohm a side")
    print(f"core: each ln riser passes under the lp bus in {crossing:.1f} squares of met4, "
          f"{crossing * SHEET['met4']:.3f} ohm")
    return max(lp_squares, ln_squares) * SHEET["met4"]


def draw(drawing, devices):
    """Place the units, pair, tank and mirror and wire them; returns the core cell."""
    d = drawing
    unit = importlib.import_module("nic").draw(d, devices)
    mirror = importlib.import_module("mirror").draw(d, devices)
    tank = importlib.import_module("tank").draw(d, devices)
    pair = importlib.import_module("pair").draw(d, devices)
    check_unit(d, unit)
    columns = mirror_columns(d, mirror)
    mirror_pins, tank_pins, pair_pins = (labels_of(d, cell) for cell in (mirror, tank, pair))
    for cell in (unit, mirror, tank, pair):
        clear_labels(d, cell)
    top = d.cell("vco_core")

    # Units over the mirror's columns, the middle one at x = 0
    tracks, tracks_bottom = track_positions()
    box = mirror.dbbox()
    origin = (-columns[MIDDLE][0], tracks_bottom - MIRROR_GAP - box.top)
    first = origin[0] + columns[0][0] - UNIT_HALF
    last = origin[0] + columns[-1][0] + PITCH - UNIT_HALF
    track_left = origin[0] + min(mirror_pins[name][1] for name, _ in TRACKS if name != "vdd") - 1.0
    for index, bit in enumerate(COLUMNS):
        centre, risers = columns[index]
        shifted = {side: [origin[0] + xr for xr in values] for side, values in risers.items()}
        draw_unit(d, top, unit, origin[0] + centre, bit, shifted, tracks, origin[1] + box.top)
    draw_shared(d, top, 0.0, tracks, first, last)
    draw_mirror(d, top, mirror, mirror_pins, origin, tracks, track_left, last)

    # Pair and tank above the buses
    crossings = [(origin[0] + centre + RISER[0] + (RISER[1] - RISER[0]) / 2 - CROSSING / 2,
                  origin[0] + centre + RISER[0] + (RISER[1] - RISER[0]) / 2 + CROSSING / 2) for centre, _ in columns]
    tank_at, pair_at, heights, widths = draw_tank_and_pair(d, top, tank, pair, tank_pins, pair_pins, crossings)
    draw_ports_above(d, top, tank_at, pair_at, tank_pins, pair_pins, heights, tracks, origin[0] - SIDE, track_left)
    label_probes(d, top, origin, columns, tank, tank_at)

    # Resistance of the tank's path, which costs Q about 15/r at vtune 1.6 V
    strap = report_resistance(first, last, heights, widths)
    if strap > 0.3:
        raise RuntimeError(f"core: the tank's strap is {strap:.3f} ohm, over the 0.3 ohm a side of the plan")
    return top
