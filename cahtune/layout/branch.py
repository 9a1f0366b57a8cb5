"""branch: one LSB branch of a bank, a cap_cmim group from RF to X and an nsw switch from X to VSS.

The gate is fed from G through Rbias and held at VSS for RF by Cbias. X is
biased by Rx from GB and Rx2 to VSS. The switch rows sit under the MIM
units, so each drain climbs straight to the Metal5 plate that is X.
"""

import math
from dataclasses import dataclass

from . import cmim_unit, magic, nsw, parts, rbias
from . import rules as r

ROW_FINGERS = 58          # most fingers of one switch row, as wide as the three columns of MIM above it
FINGER = 10.0
BUS = 2.0                 # drain and source buses of a row
RAIL = 3.0                # VSS rail along the bottom edge
ROW_GAP = 0.60            # between the guard rings of two rows
ZONE_GAP = 1.50           # between the resistor, Cbias and main zones
MIM_GAP = 1.40            # between MIM edges of neighbouring units
RES_WIDTH = 0.5
VIA_STRIP = 1.40          # tallest via area of one strip
GATE_BAR = 2.0           # Metal2 of the gate between Cbias and the rows
SHEET_SPACE = 0.65        # M3.f and M4.f: the source sheet of a 10 um row is wide metal
BAR = 7.0                 # VSS bars on both sides of the switch rows, the full height of the branch

# Cbias of about 1.5 fF for each um of switch holds k near 0.2; Rx = Rx2 puts an off X at VDD/2
BIAS = {
    "var": {"cbias_units": 10, "rbias": 2000.0, "rx": 15000.0, "rx2": 15000.0},
    "par": {"cbias_units": 2, "rbias": 2000.0, "rx": 15000.0, "rx2": 15000.0},
}
# drain and source buses of a row: Via1 to Via4 cost 9 ohm a cut in the kit's extraction, so the rows of
# the Cvar branch, which carry 480 um of switch each, take buses of twice the height and twice the cuts
BUSES = {"var": 4.4, "par": 2.0}


@dataclass(frozen=True)
class Sizes:
    units: int            # cap_cmim units from RF to X
    width: float          # um of switch
    cbias_units: int      # cap_cmim units from the gate to VSS
    rbias: float          # ohm
    rx: float             # ohm, GB to X
    rx2: float            # ohm, X to VSS
    side: float = 12.0
    columns: int = 3      # of the main capacitor
    res_segments: int = 3
    bus: float = BUS      # um, drain and source buses of each switch row

    @property
    def rows(self):
        """Fingers of each switch row, even counts as equal as the total allows, widest first."""
        pairs = self.width / (2 * FINGER)
        if pairs < 1 or abs(pairs - round(pairs)) > 1e-9:
            raise magic.LayoutError(f"a switch of {self.width} um is no whole number of {FINGER:g} um finger pairs")
        pairs = round(pairs)
        count = math.ceil(2 * pairs / ROW_FINGERS)
        return [2 * (pairs // count + (1 if index < pairs % count else 0)) for index in range(count)]


def unit_grid(count, columns):
    """(column, row) of count units, row by row upward."""
    return [(index % columns, index // columns) for index in range(count)]


def place_units(cell, unit, x0, y0, count, columns, side, prefix):
    """A grid of units with TopMetal1 bridges between neighbours; returns the corners and the Metal5 outline."""
    step = side + MIM_GAP
    slots = unit_grid(count, columns)
    corners = [(x0 + column * step, y0 + row * step) for column, row in slots]
    for index, (x, y) in enumerate(corners):
        cell.place(unit, x, y, f"{prefix}{index}")
    bridge = max(r.TM1_WIDTH, side / 2)
    taken = set(slots)
    for (column, row), (x, y) in zip(slots, corners):
        if (column + 1, row) in taken:
            middle = y + side / 2
            cell.paint("metal6", x + side - 1.0, middle - bridge / 2, x + step + 1.0, middle + bridge / 2)
        if (column, row + 1) in taken:
            middle = x + side / 2
            cell.paint("metal6", middle - bridge / 2, y + side - 1.0, middle + bridge / 2, y + step + 1.0)
    enc = r.MIM_M5_ENC
    plate = magic.Rect(min(x for x, _ in corners) - enc, min(y for _, y in corners) - enc,
                       max(x for x, _ in corners) + side + enc, max(y for _, y in corners) + side + enc)
    return corners, plate


def strips(rect, most=VIA_STRIP):
    """rect cut into strips of at most most um high, 0.3 um apart.

    Magic turns a via area over 1.42 um on both sides into its large-via
    form, and its resistance extraction then writes many more resistors.
    """
    count = max(1, math.ceil((rect.height + 0.3) / (most + 0.3)))
    height = (rect.height - 0.3 * (count - 1)) / count
    height = math.floor(height / magic.GRID + 1e-6) * magic.GRID
    return [magic.Rect(rect.x1, rect.y1 + index * (height + 0.3), rect.x2, rect.y1 + index * (height + 0.3) + height)
            for index in range(count)]


def moved(rect, dx, dy):
    return magic.Rect(rect.x1 + dx, rect.y1 + dy, rect.x2 + dx, rect.y2 + dy)


def centre_via(rect, size=0.2):
    x, y = (rect.x1 + rect.x2) / 2, (rect.y1 + rect.y2) / 2
    return magic.Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cells(name, sizes):
    """The unit, the switch row, the resistors and the branch itself, children first."""
    side = sizes.side
    unit = cmim_unit.build(side)
    row_cells = {fingers: nsw.build(f"{name}_sw{fingers}", fingers=fingers, width=FINGER, bus=sizes.bus)
                 for fingers in sorted(set(sizes.rows), reverse=True)}
    resistors = rbias.group(f"{name}_res", [("rbias", sizes.rbias, 1), ("rx", sizes.rx, sizes.res_segments),
                                            ("rx2", sizes.rx2, sizes.res_segments)], RES_WIDTH)
    cell = magic.Cell(name)
    vias = []
    base = RAIL + 0.6

    def via(layer, rect):
        vias.append((layer, rect))

    # resistors at the left, their ring tied down to the rail
    ring = resistors.anchors["ring"]
    rdx, rdy = 0.5 - ring.x1, RAIL + 0.4 - ring.y1
    cell.place(resistors, rdx, rdy, "res")
    res_ring = moved(ring, rdx, rdy)
    cell.paint("metal1", res_ring.x1 + 0.5, RAIL - 0.5, res_ring.x1 + 1.5, res_ring.y1 + r.TAP_WIDTH)
    pad = {key: moved(rect, rdx, rdy) for key, rect in resistors.anchors.items() if key != "ring"}

    # Cbias units over the resistors, bottom plates on the gate, top plates to VSS
    columns_b = 1 if sizes.cbias_units == 1 else 2
    xb = res_ring.x1 + r.MIM_M5_ENC
    cbias, gate_plate = place_units(cell, unit, xb, base + r.MIM_M5_ENC, sizes.cbias_units, columns_b, side, "cb")
    cell.paint("metal5", gate_plate.x1, gate_plate.y1, gate_plate.x2, gate_plate.y2)

    # main zone: X landing, gate bar under the left VSS bar, switch rows, right VSS bar
    xc = gate_plate.x2 + ZONE_GAP + 0.5
    gate_bar = magic.Rect(xc + 1.2, 0.0, xc + 1.2 + GATE_BAR, 1.0)
    left_bar_x = xc + 1.2
    placed = []
    y = base
    for index, fingers in enumerate(sizes.rows):
        row = row_cells[fingers]
        ring_row = row.anchors["ring"]
        row_dx, dy = left_bar_x + BAR + 0.5 - ring_row.x1, y - ring_row.y1
        cell.place(row, row_dx, dy, f"sw{index}")
        placed.append({key: moved(rect, row_dx, dy) for key, rect in row.anchors.items()})
        y += ring_row.height + ROW_GAP
    top = placed[-1]["ring"].y2
    left_bar = magic.Rect(left_bar_x, 0.0, left_bar_x + BAR, top)
    right_bar = magic.Rect(placed[0]["ring"].x2 - r.TAP_WIDTH, 0.0, placed[0]["ring"].x2 - r.TAP_WIDTH + BAR, top)

    columns = min(sizes.columns, sizes.units)
    grid_width = columns * side + (columns - 1) * MIM_GAP
    span = right_bar.x2 - (xc - 0.5)
    x_units = xc - 0.5 + r.MIM_M5_ENC + max(0.0, (span - grid_width - 2 * r.MIM_M5_ENC) / 2)
    corners, cap_plate = place_units(cell, unit, x_units, base + r.MIM_M5_ENC, sizes.units, columns, side, "c")
    left_bar = magic.Rect(left_bar.x1, 0.0, left_bar.x2, max(top, cap_plate.y2))
    right_bar = magic.Rect(right_bar.x1, 0.0, right_bar.x2, max(top, cap_plate.y2))

    # X: both resistor tops on a Metal2 strap to a landing under the X plate
    x_top, x2_top = centre_via(pad["rx_end"]), centre_via(pad["rx2_end"])
    landing = magic.Rect(xc + 0.2, x_top.y1 - 0.1, xc + 0.8, x_top.y2 + 0.1)
    plate = magic.Rect(xc - 0.5, base, max(cap_plate.x2, right_bar.x2),
                       max(cap_plate.y2, landing.y2 + 0.5, top + 0.3))
    cell.paint("metal5", plate.x1, plate.y1, plate.x2, plate.y2)
    via("via1", x_top)
    via("via1", x2_top)
    cell.paint("metal2", x_top.x1 - 0.1, x_top.y1 - 0.1, landing.x2, x_top.y2 + 0.1)
    parts.via_stack(cell, landing, 2, 5, enclosure=0.1, later=vias)

    # switch rows: drains up to the X plate, sources out to both VSS bars on Metal3 and Metal4, gates to the gate bar
    gates = []
    for anchors in placed:
        drain, source, gate, row_ring = anchors["drain"], anchors["source"], anchors["gate"], anchors["ring"]
        stack = drain.grown(-0.3)
        for area, top_level in ((stack, 5), (source.grown(-0.3), 4)):
            for level in range(1, top_level + 1):
                cell.paint(f"metal{level}", area.x1 - 0.06, area.y1 - 0.06, area.x2 + 0.06, area.y2 + 0.06)
            for strip in strips(area):
                parts.via_stack(cell, strip, 1, top_level, later=vias)
        for level in (3, 4):
            cell.paint(f"metal{level}", left_bar.x1, source.y1 + 0.24, right_bar.x2, stack.y1 - 0.06 - SHEET_SPACE)
        # a row narrower than the widest reaches the right bar with its ring's Metal1
        tap = magic.Rect(right_bar.x1 + 0.08, row_ring.y1 + 0.4, right_bar.x1 + 0.28, row_ring.y2 - 0.4)
        if row_ring.x2 < right_bar.x1 + r.TAP_WIDTH - 1e-9:
            cell.paint("metal1", row_ring.x2 - r.TAP_WIDTH, tap.y1 - 0.05, right_bar.x1 + r.TAP_WIDTH, tap.y2 + 0.05)
        via("via1", tap)
        cell.paint("metal2", gate_bar.x1, gate.y1, gate.x1 + 0.5, gate.y2)
        gates.append(gate)
    for level in (3, 4):
        cell.paint(f"metal{level}", left_bar.x1, left_bar.y1, left_bar.x2, left_bar.y2)
    via("via3", left_bar.grown(-0.1))
    for level in (2, 3, 4):
        cell.paint(f"metal{level}", right_bar.x1, right_bar.y1, right_bar.x2, right_bar.y2)
    via("via2", right_bar.grown(-0.1))
    via("via3", right_bar.grown(-0.1))

    # rail: Metal1 to Metal4 along the bottom edge
    width = max(right_bar.x2, plate.x2) + 0.5
    rail = magic.Rect(0.0, 0.0, width, RAIL)
    parts.via_stack(cell, rail.grown(-0.1), 1, 4, enclosure=0.1, later=vias)

    # gate net: Rbias top on a Metal2 strap to the Cbias plate, and a wide strap from the plate's
    # near edge to the gate bar, because series resistance there lets the gates follow X
    rbias_top = centre_via(pad["rbias_end"])
    via("via1", rbias_top)
    strap = cell.paint("metal2", rbias_top.x1 - 0.1, rbias_top.y1 - 0.1, gate_bar.x2, rbias_top.y2 + 0.1)
    up = magic.Rect(gate_plate.x1 + 1.0, strap.y1 + 0.1, gate_plate.x1 + 1.6, strap.y2 - 0.1)
    parts.via_stack(cell, up, 2, 5, enclosure=0.1, later=vias)
    wide = cell.paint("metal2", gate_plate.x2 - 3.0, strap.y1, gate_bar.x2, strap.y1 + GATE_BAR)
    parts.via_stack(cell, magic.Rect(wide.x1 + 0.2, wide.y1 + 0.2, gate_plate.x2 - 0.8, wide.y2 - 0.2), 2, 5,
                    enclosure=0.1, later=vias)
    low = min([strap.y1] + [gate.y1 for gate in gates])
    high = max([strap.y2] + [gate.y2 for gate in gates])
    cell.paint("metal2", gate_bar.x1, low, gate_bar.x2, high)

    # G on Metal2 and GB on Metal3 at the left edge, Rx2 bottom down to the rail
    g_pad = centre_via(pad["rbias_start"])
    via("via1", g_pad)
    g_strap = cell.paint("metal2", 0.0, g_pad.y1 - 0.1, g_pad.x2 + 0.1, g_pad.y2 + 0.1)
    gb_pad = centre_via(pad["rx_start"])
    parts.via_stack(cell, gb_pad, 1, 3, enclosure=0.1, later=vias)
    gb_strap = cell.paint("metal3", 0.0, gb_pad.y1 - 0.1, gb_pad.x2 + 0.1, gb_pad.y2 + 0.1)
    tail = centre_via(pad["rx2_start"])
    via("via1", tail)
    cell.paint("metal2", tail.x1 - 0.1, RAIL - 0.5, tail.x2 + 0.1, tail.y2 + 0.1)

    # Cbias top plates down to the rail through TopVia1
    first_x, first_y = min(cbias, key=lambda corner: (corner[1], corner[0]))
    drop = magic.Rect(first_x + 2.0, 0.3, first_x + 2.0 + r.TM1_WIDTH + 0.4, first_y + 2.0)
    cell.paint("metal6", drop.x1, drop.y1, drop.x2, drop.y2)
    cut = magic.Rect(drop.x1 + 0.3, drop.y1 + 0.45, drop.x2 - 0.3, drop.y1 + 0.45 + 0.62)
    parts.via_stack(cell, cut, 3, 5, enclosure=0.1, later=vias)
    via("via5", cut)

    for layer, rect in vias:
        cell.paint(layer, rect.x1, rect.y1, rect.x2, rect.y2)

    # ports
    ux, uy = max(corners, key=lambda corner: (corner[1], corner[0]))
    centre_x, centre_y = ux + side / 2, uy + side / 2
    cell.port("RF", "metal6", magic.Rect(centre_x - 0.5, centre_y - 0.5, centre_x + 0.5, centre_y + 0.5))
    cell.port("G", "metal2", magic.Rect(0.0, g_strap.y1, 0.4, g_strap.y2))
    cell.port("GB", "metal3", magic.Rect(0.0, gb_strap.y1, 0.4, gb_strap.y2))
    middle = (left_bar.x1 + right_bar.x2) / 2
    cell.port("VSS", "metal3", magic.Rect(middle - 0.5, 0.5, middle + 0.5, RAIL - 0.5))

    # for the block that places the branch: MIM outlines and the Metal4 source bars
    cell.anchors["main_units"] = [magic.Rect(x, y, x + side, y + side) for x, y in corners]
    cell.anchors["cbias_units"] = [magic.Rect(x, y, x + side, y + side) for x, y in cbias]
    cell.anchors["bars"] = [left_bar, right_bar]
    cell.anchors["drop"] = drop
    # where the block labels the nets of each placed branch: G and GB at their pins, the switch gate on the
    # gate bar between the rows, X on the Metal5 landing of the resistors
    middle_y = round((low + high) / 2 / magic.GRID) * magic.GRID
    cell.anchors["nets"] = {
        "g": ("metal2", magic.Rect(0.0, g_strap.y1, 0.4, g_strap.y2)),
        "gb": ("metal3", magic.Rect(0.0, gb_strap.y1, 0.4, gb_strap.y2)),
        "gate": ("metal2", magic.Rect(gate_bar.x1, middle_y - 0.1, gate_bar.x2, middle_y + 0.1)),
        "x": ("metal5", landing),
    }
    return [unit, *row_cells.values(), resistors, cell]


def sizes_for(plan, bank):
    """The LSB branch of a bank of the plan, with the bias network chosen for it."""
    chosen = getattr(plan, bank)
    return Sizes(units=chosen.units, width=chosen.width, cbias_units=BIAS[bank]["cbias_units"],
                 rbias=BIAS[bank]["rbias"], rx=BIAS[bank]["rx"], rx2=BIAS[bank]["rx2"], side=plan.side,
                 bus=BUSES[bank])
