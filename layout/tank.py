"""Drawing of the varactor tank"""
import re
from pathlib import Path

import klayout.db as db

from lib import boxes
from nic import TAP, VIA_PAD, Transistor, drop, grow, ring

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells/vco_tank.spice"

# Floor plan figures (um)
COLUMNS = (4, 3, 2)   # varactors in a row, the most that fit
LADDER_MAX = 86.0     # widest ladder a side, which the core's vdd route clears
DEVICE_GAP = 1.0      # diffusion gap between varactors in a row
CENTRE = 2.0          # x of each ladder's inner edge
ROW_MARGIN = 0.16 + 0.5 + 0.25  # diffusion to ring: gate bar and clearance
NWELL_ENCLOSE = 0.2
BUS_Y = 1.3           # vtune bus on met3 along the bottom
LADDER_BOTTOM = 3.41  # inner edge of the lowest row
MIM_GAP = 2.0         # ladder's ring to the MIM's bottom plates
BAR = 8.0             # height of the met4 bar over the MIM columns
FEED = 8.0            # width of the met4 feed from each pin to its bar
SPINE = 2.0           # width of the gate spines on met3
TRUNK = 1.0           # width of the vtune trunks on met2
MET4_OHMS = 0.047     # per square


def snap(value):
    """Nearest point of a 10 nm grid."""
    return round(value * 100) / 100


def schematic():
    """Coupling tiles and varactor units of one side, from the tank's schematic."""
    text = SCHEMATIC.read_text()
    tiles = re.findall(r"^XCCP\d+ lp gp sky130_fd_pr__cap_mim_m3_1 W=([\d.]+) L=([\d.]+)", text, re.M)
    varactor = re.search(r"^XVP vtune gp vtune vdd sky130_fd_pr__pfet_01v8 L=([\d.]+) W=([\d.]+) nf=(\d+) .*m=(\d+)",
                         text, re.M)
    resistor = re.search(r"^XRP gp vss vss sky130_fd_pr__res_high_po W=([\d.]+) L=([\d.]+)", text, re.M)
    if not tiles or not varactor or not resistor or len(set(tiles)) != 1:
        raise RuntimeError(f"{SCHEMATIC}: no uniform coupling tiles, varactor or gate resistor found")
    length, width, fingers, units = varactor.groups()
    return dict(tiles=len(tiles), tile=float(tiles[0][0]), length=float(length), finger=float(width) / int(fingers),
                fingers=int(fingers), units=int(units), resistor=(float(resistor.group(1)), float(resistor.group(2))))


def placed(drawing, device, layer, x, y, mirror):
    """Boxes of one layer of a device placed at (x, y), mirrored in x if asked."""
    flip = -1 if mirror else 1
    result = []
    for b in boxes(drawing.shapes_of(device, layer)):
        left, right = sorted((flip * b[0], flip * b[2]))
        result.append((left + x, b[1] + y, right + x, b[3] + y))
    return sorted(result)


def side(drawing, top, cells, plan, sign):
    """One half of the tank, mirrored into x < 0 when sign is -1; returns its figures."""
    d = drawing
    tank_net, gate_net = ("lp", "gp") if sign < 0 else ("ln", "gn")
    columns = plan["columns"]
    rows = plan["units"] // columns
    diff = boxes(d.shapes_of(cells["varactor"], "diff"))[0]
    half_width = diff[2]
    half_height = diff[3]
    pitch = 2 * half_width + DEVICE_GAP
    ladder_width = columns * pitch - DEVICE_GAP + 2 * 0.45
    inner_x, outer_x = sign * CENTRE, sign * (CENTRE + ladder_width)
    left, right = min(inner_x, outer_x), max(inner_x, outer_x)
    centre_x = (left + right) / 2
    row_height = 2 * (half_height + ROW_MARGIN)

    # Ladder of n-tap rings, one per row of varactors
    columns_x = [centre_x + (k - (columns - 1) / 2) * pitch for k in range(columns)]
    varactors = []
    for r in range(rows):
        bottom = LADDER_BOTTOM + r * (row_height + TAP)
        ring(d, top, "n", (left, bottom, right, bottom + row_height))
        y = bottom + row_height / 2
        varactors.append([Transistor(d, top, cells["varactor"], x, y) for x in columns_x])
    ladder_top = LADDER_BOTTOM + rows * row_height + (rows - 1) * TAP
    ladder = (left - TAP, LADDER_BOTTOM - TAP, right + TAP, ladder_top + TAP)

    # vtune trunk outside the ladder, down to the bus
    trunk_x = sign * (CENTRE + ladder_width + TAP + NWELL_ENCLOSE + 1.3 + TRUNK / 2)
    d.rect(top, "met2", trunk_x - TRUNK / 2, BUS_Y - 0.5, trunk_x + TRUNK / 2, ladder_top)
    d.stack(top, "met2", "met3", trunk_x - TRUNK / 2, BUS_Y - 0.5, trunk_x + TRUNK / 2, BUS_Y + 0.5)

    # Wire each varactor: channel strips to vtune, both gate bars up to met3
    for row_devices in varactors:
        y = row_devices[0].diff[1] + half_height
        for transistor in row_devices:
            for parity in (0, 1):
                transistor.strap(parity, y - 0.8, y + 0.8)
            bar = transistor.gates()
            d.stack(top, "met1", "met3", transistor.diff[0], bar[1], transistor.diff[2], bar[3])
            low = transistor.bottom_pads[0][3]
            d.stack(top, "met1", "met3", transistor.diff[0], low - 0.5, transistor.diff[2], low)
        reach = [t.columns[0] - VIA_PAD for t in row_devices] + [t.columns[-1] + VIA_PAD for t in row_devices]
        band_inner = min(reach) if sign > 0 else max(reach)
        d.rect(top, "met2", min(band_inner, trunk_x), y - 0.8, max(band_inner, trunk_x), y + 0.8)

    # Coupling tiles above the ladder
    # The generator's array joins each column's top plates on met4 and its
    # bottom plates through a narrow met4 strip; one met3 sheet joins the
    # bottom plates instead, for low resistance on the gate side.
    mim = cells["mim"]
    mim_box = boxes(db.Region(mim.bbox()))[0]
    plate_box = boxes(d.shapes_of(mim, "met3"))
    sheet_half = (max(b[2] for b in plate_box), max(b[3] for b in plate_box))
    mim_y = ladder[3] + MIM_GAP + sheet_half[1]
    mirror = sign < 0

    # Centre the tiles over the ladder, or beside the centre line when the
    # ladder is narrower than they are
    mim_x = sign * max(abs(centre_x), CENTRE + sheet_half[0])
    d.place(top, mim, mim_x, mim_y, rotation=2 if mirror else 0, mirror=mirror)
    d.rect(top, "met3", mim_x - sheet_half[0], mim_y - sheet_half[1], mim_x + sheet_half[0], mim_y + sheet_half[1])
    plates = [b for b in placed(d, mim, "met4", mim_x, mim_y, mirror) if b[2] - b[0] > 2]

    # Gate spines from every varactor column up into the bottom plates
    spine_top = mim_y - sheet_half[1] + 1.0
    for x in columns_x:
        d.rect(top, "met3", x - SPINE / 2, varactors[0][0].diff[1] - 1.0, x + SPINE / 2, spine_top)

    # Join the spines under the sheet
    # A ladder of long gates is wider than the coupling tiles, and its outer
    # spines pass beside the sheet.
    d.rect(top, "met3", min(columns_x[0] - SPINE / 2, mim_x - sheet_half[0]), spine_top - 1.0 - SPINE,
           max(columns_x[-1] + SPINE / 2, mim_x + sheet_half[0]), spine_top)

    # Fill each top-plate column and join the columns with a bar
    # The generator links a column's top plates only by a narrow met4 strip,
    # which would add several squares between tiles. The bar stays clear of
    # the bottom-plate strips by the large-metal spacing.
    plate_top = max(b[3] for b in plates)
    bar_bottom = plate_top + 0.5
    bar_top = bar_bottom + BAR
    for b in plates:
        d.rect(top, "met4", b[0], b[1], b[2], bar_bottom + 0.1)
    bar_left, bar_right = min(b[0] for b in plates), max(b[2] for b in plates)
    d.rect(top, "met4", bar_left, bar_bottom, bar_right, bar_top)

    # Gate resistor beyond the vtune trunk, to the substrate ring
    width, length = plan["resistor"]
    resistor_x = snap(trunk_x + sign * 2.2)
    resistor = cells["resistor"]
    pads = placed(d, resistor, "met1", resistor_x, 0.0, False)
    resistor_y = snap(ladder[1] + 2.0 - pads[0][1])
    d.place(top, resistor, resistor_x, resistor_y)
    low_pad, high_pad = [(b[0], b[1] + resistor_y, b[2], b[3] + resistor_y) for b in pads]
    high_y = snap((high_pad[1] + high_pad[3]) / 2)
    drop(d, top, "met1", "met3", resistor_x, high_y, width=0.4, height=1.2)
    spine_x = columns_x[0] if sign < 0 else columns_x[-1]
    d.rect(top, "met3", min(resistor_x, spine_x), high_y - 0.6, max(resistor_x, spine_x), high_y + 0.6)

    return dict(ladder=ladder, mim=(mim_x - mim_box[2], mim_y + mim_box[1], mim_x + mim_box[2], mim_y + mim_box[3]),
                bar=(bar_left, bar_bottom, bar_right, bar_top), plates=plates, trunk_x=trunk_x,
                tiles=placed(d, mim, "capm", mim_x, mim_y, mirror),
                resistor_x=resistor_x, low_pad=low_pad, centre_x=centre_x, net=tank_net)


def resistance(figures, pin_x, edge_y):
    """Squares of met4 from a pin to the coupling tiles of its side.

    The pin's feed reaches the bar, the bar each top-plate column at its
    top, and the column its tiles one below the other. Returns the squares
    to the farthest tile's centre, and the squares that the tiles see in
    parallel: each run of a column carries the share of the column's
    current that the tiles beyond it draw, and counts with that share
    squared.
    """
    bar = figures["bar"]
    feed = (edge_y - bar[3]) / FEED
    height = bar[3] - bar[1]
    farthest, conductance = 0.0, 0.0
    for plate in figures["plates"]:
        width = plate[2] - plate[0]
        along_bar = abs((plate[0] + plate[2]) / 2 - pin_x) / height
        centres = sorted(((t[1] + t[3]) / 2 for t in figures["tiles"] if plate[0] <= (t[0] + t[2]) / 2 <= plate[2]),
                         reverse=True)
        if not centres:
            raise RuntimeError("a top-plate column covers no coupling tile")
        farthest = max(farthest, feed + along_bar + (plate[3] - centres[-1]) / width)
        branch, above = along_bar, plate[3]
        for index, centre in enumerate(centres):
            share = (len(centres) - index) / len(centres)
            branch += (above - centre) / width * share ** 2
            above = centre
        conductance += 1.0 / branch
    return farthest, feed + 1.0 / conductance


def draw(drawing, devices):
    """Place and wire both sides of the tank; returns its top cell."""
    plan = schematic()
    count = plan["tiles"]
    nx = 2
    specs = {
        "varactor": ("pfet", {"w": plan["finger"], "l": plan["length"], "nf": plan["fingers"], "guard": 0,
                                 "viasrc": 40, "viadrn": 40}),
        "mim": ("mim", {"w": plan["tile"], "l": plan["tile"], "nx": nx, "ny": count // nx}),
        "resistor": ("res", {"w": plan["resistor"][0], "l": plan["resistor"][1], "guard": 0}),
    }
    if count % nx:
        raise RuntimeError(f"{count} coupling tiles do not fill {nx} columns")
    cells = drawing.devices_for(specs, devices)

    # Choose the row length
    # Long gates widen each varactor, so a row holds fewer of them.
    pitch = 2 * boxes(drawing.shapes_of(cells["varactor"], "diff"))[0][2] + DEVICE_GAP
    fitting = [n for n in COLUMNS if plan["units"] % n == 0 and n * pitch - DEVICE_GAP + 2 * 0.45 <= LADDER_MAX]
    if not fitting:
        raise RuntimeError(f"{plan['units']} varactors of pitch {pitch:.2f} um fill no rows of {COLUMNS} "
                           f"within {LADDER_MAX:g} um")
    plan["columns"] = fitting[0]
    top = drawing.cell("vco_tank")
    d = drawing
    print(f"tank: {plan['units']} varactors of W={plan['finger'] * plan['fingers']:g} nf={plan['fingers']} "
          f"L={plan['length']:g} in rows of {plan['columns']}, and {count} coupling tiles of {plan['tile']:g} um "
          f"per side", flush=True)

    halves = {sign: side(d, top, cells, plan, sign) for sign in (-1, 1)}

    # One n-well under both ladders, with vdd down the centre
    ladder = (halves[-1]["ladder"][0], halves[-1]["ladder"][1], halves[1]["ladder"][2], halves[1]["ladder"][3])
    d.rect(top, "nwell", *grow(ladder, NWELL_ENCLOSE))
    tap_x = CENTRE - TAP / 2
    d.rect(top, "met2", -tap_x - 0.2, -1.2, tap_x + 0.2, ladder[3] - TAP)
    for x in (-tap_x, tap_x):
        d.cuts(top, "met1", x - VIA_PAD, ladder[1] + 1.0, x + VIA_PAD, ladder[3] - 1.0)

    # vtune bus along the bottom
    trunk = halves[1]["trunk_x"]
    d.rect(top, "met3", -trunk - TRUNK / 2, BUS_Y - 0.5, trunk + TRUNK / 2, BUS_Y + 0.5)

    # Substrate ring round the cell, with each gate resistor's low end on it
    outer = max(halves[1]["resistor_x"] + 1.5, halves[1]["mim"][2] + 1.0)
    bar_top = halves[1]["bar"][3]
    vss_inner = (-outer, 0.0, outer, bar_top + 0.6)
    ring(d, top, "p", vss_inner)
    for sign in (-1, 1):
        pad = halves[sign]["low_pad"]
        edge = sign * (outer + TAP / 2)
        pad_y = snap((pad[1] + pad[3]) / 2)
        d.rect(top, "met1", min(pad[0], edge), pad_y - 0.3, max(pad[2], edge), pad_y + 0.3)

    # Pins at the top edge on met4, over the middle of each bar
    edge_y = vss_inner[3] + TAP + 0.8
    for sign in (-1, 1):
        half = halves[sign]
        bar = half["bar"]
        # Keep the pin on the grid, since the core centres its via arrays on it
        x = snap((bar[0] + bar[2]) / 2)
        d.rect(top, "met4", x - FEED / 2, bar[1], x + FEED / 2, edge_y)
        d.label(top, "met4", half["net"], x, edge_y - 0.4)
        farthest, effective = resistance(half, x, edge_y)
        print(f"tank: {half['net']} on met4 from its pin at ({x:.2f}, {edge_y - 0.4:.2f}) to the coupling tiles' "
              f"top plates: {farthest:.2f} squares to the farthest tile's centre ({farthest * MET4_OHMS:.3f} ohm), "
              f"{effective:.2f} squares as the tiles see it in parallel ({effective * MET4_OHMS:.3f} ohm)", flush=True)

    # Labels of the bottom ports
    d.label(top, "met2", "vdd", 0.0, -1.0)
    d.label(top, "met3", "vtune", -20.0, BUS_Y)
    d.label(top, "met1", "vss", -30.0, -TAP / 2)
    return top
