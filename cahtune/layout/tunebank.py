"""tunebank: the Cvar and Cpar banks, the state latch and the drivers, laid out whole.

The Cvar bank is two rows of branch_var: the MSB (four branches) on top,
under the RFV header of TopMetal2, and bit 1 (two) and bit 0 (one) below it.
The Cpar bank is a column of seven branch_par to the right, MSB on top
under the RFP strip. The latch and the twelve drivers fill the fourth slot
of the lower Cvar row, at the far edge from both RF ports, in their own
ring. Driver outputs reach the Cvar branches on Metal4 tracks in the channel
between the two rows, under a Metal5 VSS shield, and the Cpar branches on
Metal5 lines beside that column. VSS runs down TopMetal2 strips to a footer
along the bottom edge, which holds the one VSS pin.
"""

from dataclasses import dataclass

from cahtune.sizing import read_plan

from . import branch, inv_buf, latch6, magic, parts
from . import rules as r

GAP = 5.0                 # between branches of a row, for the gate drops
CHANNEL = 9.0             # between the two Cvar rows
PAR_GAP = 1.0             # between stacked Cpar branches
TRACK = 0.5               # Metal4 track, Metal2 and Metal3 drop
TRACK_PITCH = 1.0
LINE_PITCH = 1.4          # Metal5 lines beside the Cpar column
CUT = 0.2                 # via1 to via4 as Magic paints them
LANDING = 0.1             # metal around a single cut, for Mn.d
TM1_SPACE = 1.64          # TM1.b
TM2_SPACE = 5.0           # TM2.bR, wide lines with a long parallel run
STRIP = 28.0              # TopMetal2 strips, header and footer, under the 30 um of Slt.c
HEADER = 28.0             # RF header along the top edge
VSS_GAP = 2.0             # footer to the lower Cvar row
FOOTER_LOW = 3.0          # TopMetal1 of the footer starts here, so it and the rail above stay under 30 um
TOP_BUS = 9.0             # VSS bus above the MSB row, fed by the tops of its source bars
SIDE_LEAST = 2.0          # narrowest VSS strip between two columns worth drawing
TV2_LEAST = 1.9           # Magic's least TopVia2 area, a 0.9 um cut with 0.5 um of border
PIN_Y = (4.51, 4.71)      # G on Metal2 and GB on Metal3 at the left edge of a branch
BUFFER_PITCH = 11.1
ROW2_SHIFT = 2.3          # second driver row, so its inputs miss the first row's vias
LATCH_SHIFT = 8.0         # keeps every latch output at least 1 um from every driver input

SPACE = {"metal1": 0.22, "metal2": 0.24, "metal3": 0.24, "metal4": 0.24, "metal5": 0.24}

# lanes in the gap left of a branch, as offsets from its left edge
LANES = {("low", "G"): (-1.3, -0.8), ("low", "GB"): (-3.0, -2.5),
         ("high", "G"): (-2.2, -1.7), ("high", "GB"): (-4.0, -3.5)}
LANE_LAYER = {"G": "metal2", "GB": "metal3"}


class Wiring:
    """The block's own routing, with a spacing check between nets before anything goes to Magic."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = []
        self.vias = []

    def wire(self, layer, rect, net):
        self.cell.paint(layer, rect.x1, rect.y1, rect.x2, rect.y2)
        self.shapes.append((layer, rect, net))
        return rect

    def check(self):
        by_layer = {}
        for layer, rect, net in self.shapes:
            by_layer.setdefault(layer, []).append((rect, net))
        for layer, shapes in by_layer.items():
            space = SPACE.get(layer, 0.0)
            for index, (one, first) in enumerate(shapes):
                for other, second in shapes[index + 1:]:
                    if first != second and _gap(one, other) < space - 1e-9:
                        raise magic.LayoutError(f"{layer} of {first} at {one} comes within "
                                                f"{_gap(one, other):.3f} um of {second} at {other}")

    def finish(self):
        self.check()
        for layer, rect in self.vias:
            self.cell.paint(layer, rect.x1, rect.y1, rect.x2, rect.y2)


def cut(x, y):
    """One via1 to via4 cut centred on (x, y), for parts.via_stack with an enclosure of LANDING."""
    return magic.Rect(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def on_track(x, track):
    """The landing of a via stack on a cell's pin: no wider than the height of the pin's track,
    because a landing wider than the track would crowd the next one."""
    return magic.Rect(x - 0.2, track.y1, x + 0.2, track.y2)


def _gap(one, other):
    dx = max(other.x1 - one.x2, one.x1 - other.x2, 0.0)
    dy = max(other.y1 - one.y2, one.y1 - other.y2, 0.0)
    return (dx * dx + dy * dy) ** 0.5


def anchor(cell, key):
    """What the branch recorded for the block that places it: its MIM units or its source bars."""
    found = cell.anchors.get(key)
    if not found:
        raise magic.LayoutError(f"{cell.name} has no {key} anchor")
    return found


def via_area(layer, rect):
    """Via4 or TopVia1 over rect as strips of one cut row, refused when under Magic's least contact.

    Magic's resistance extraction goes wrong on a via area over 1.42 um on
    both sides, so the area is cut into strips.
    """
    least = {"via4": 0.2, "via5": 0.62}[layer]
    if rect.width < least or rect.height < least:
        raise magic.LayoutError(f"{layer} area {rect} is under {least} um")
    return [(layer, strip) for strip in branch.strips(rect)]


@dataclass(frozen=True)
class Bit:
    bank: str             # "var" or "par"
    index: int            # 0 to 5, the latch bit
    weight: int


BITS = [Bit("var", 0, 1), Bit("var", 1, 2), Bit("var", 2, 4), Bit("par", 3, 1), Bit("par", 4, 2), Bit("par", 5, 4)]

# drivers by (bit, G or GB): a G driver charges the gates of its bit behind Rbias, a GB driver carries
# 40 uA of Rx for each off branch of its bit, so its pull-up is kept as strong for each branch as the
# eight fingers of the Cvar MSB's driver were; the Cpar gates are a fifth of the Cvar gates
DRIVERS = {(0, "G"): "inv_buf_1", (1, "G"): "inv_buf_2", (2, "G"): "inv_buf_4",
           (3, "G"): "inv_buf_1", (4, "G"): "inv_buf_1", (5, "G"): "inv_buf_1",
           (0, "GB"): "inv_buf_2", (1, "GB"): "inv_buf_4", (2, "GB"): "inv_buf",
           (3, "GB"): "inv_buf_2", (4, "GB"): "inv_buf_4", (5, "GB"): "inv_buf"}


def net_names(bank, bit, index):
    """The extracted names of G, GB, the switch gate and X of branch index of a bit.

    The switch gate and X take the schematic's flattened name (instance
    XV2_3, net X: xv2_3_x), which is the name the extraction keeps where
    the layout and the schematic match uniquely. G and GB of every branch of
    one bit are one net, the driver's output, so they carry the bit's name.
    """
    branch_name = f"x{bank[0]}{bit}_{index}"
    return {"g": f"g{bit}", "gb": f"gb{bit}", "gate": f"{branch_name}_gate", "x": f"{branch_name}_x"}


def branches():
    """(bank, bit, index) of the fourteen branches, in the schematic's order."""
    return [(bit.bank, bit.index, index) for bit in BITS for index in range(bit.weight)]


def cells(name="tunebank", var_sizes=None, par_sizes=None):
    """Every cell of the block, children first, the block last."""
    if var_sizes is None or par_sizes is None:
        plan = read_plan()
        var_sizes = var_sizes or branch.sizes_for(plan, "var")
        par_sizes = par_sizes or branch.sizes_for(plan, "par")
    var_cells = branch.cells("branch_var", var_sizes)
    par_cells = branch.cells("branch_par", par_sizes)
    drivers = {key: inv_buf.cells(size)[-1] for key, size in DRIVERS.items()}
    latch = latch6.cells()[-1]
    children = []
    for cell in var_cells + par_cells + list(drivers.values()) + [latch]:
        if cell.name not in {child.name for child in children}:
            children.append(cell)
    return children + [build(name, var_cells[-1], par_cells[-1], drivers, latch)]


def build(name, var, par, drivers, latch):
    cell = magic.Cell(name)
    wiring = Wiring(cell)
    vias = []
    width_v, height_v = var.bbox().x2, var.bbox().y2
    width_p, height_p = par.bbox().x2, par.bbox().y2
    pitch_v = width_v + GAP
    columns = [GAP + index * pitch_v for index in range(4)]
    low_y = STRIP + VSS_GAP
    high_y = low_y + height_v + CHANNEL
    top = high_y + height_v
    edge = top + TOP_BUS
    channel = (low_y + height_v, high_y)

    # Cvar rows: MSB across the top row, bit 1 and bit 0 below, the logic in the last slot
    var_places = {("var", 2, index): (columns[index], high_y) for index in range(4)}
    var_places[("var", 1, 0)] = (columns[0], low_y)
    var_places[("var", 1, 1)] = (columns[1], low_y)
    var_places[("var", 0, 0)] = (columns[2], low_y)
    for (bank, bit, index), (x, y) in var_places.items():
        cell.place(var, x, y, f"v{bit}_{index}")

    # Cpar column: MSB on top
    line_x0 = columns[3] + width_v + 1.5
    lines_x = [line_x0 + index * LINE_PITCH for index in range(6)]
    par_x = lines_x[-1] + TRACK + 2.5
    par_places = {}
    order = [(5, index) for index in range(4)] + [(4, 0), (4, 1), (3, 0)]
    for rank, (bit, index) in enumerate(order):
        y = top - height_p - rank * (height_p + PAR_GAP)
        par_places[("par", bit, index)] = (par_x, y)
        cell.place(par, par_x, y, f"p{bit}_{index}")

    rows = {"low": [(x, y) for (bank, bit, index), (x, y) in var_places.items() if y == low_y],
            "high": [(x, y) for (bank, bit, index), (x, y) in var_places.items() if y == high_y]}

    # VSS rails of each Cvar row joined across the gaps on Metal1 and Metal4, so the drops pass on Metal2 and Metal3
    for row, places in rows.items():
        y = places[0][1]
        xs = sorted(x for x, _ in places)
        for x in xs:
            for level in (1, 4):
                cell.paint(f"metal{level}", x - GAP, y, x, y + branch.RAIL)

    # logic: latch, two rows of drivers, in one ring
    taps = [y + (PIN_Y[0] + PIN_Y[1]) / 2 for y in (place[1] for place in par_places.values())]
    logic = draw_logic(cell, wiring, drivers, latch, columns[3] - GAP + 1.5, columns[3] + width_v - 0.5, low_y, taps)

    # gate tracks in the channel and drops to every Cvar branch
    track_y = {}
    names = [(bit.index, kind) for bit in BITS if bit.bank == "var" for kind in ("G", "GB")]
    for slot, key in enumerate(names):
        track_y[key] = channel[0] + 2.2 + slot * TRACK_PITCH
    for (bank, bit, index), (x, y) in var_places.items():
        row = "high" if y == high_y else "low"
        for kind in ("G", "GB"):
            lane = LANES[(row, kind)]
            layer = LANE_LAYER[kind]
            net = f"{kind.lower()}{bit}"
            ty = track_y[(bit, kind)]
            pin_y = y + PIN_Y[0], y + PIN_Y[1]
            wiring.wire(layer, magic.Rect(x + lane[0], pin_y[0], x, pin_y[1]), net)
            if row == "low":
                wiring.wire(layer, magic.Rect(x + lane[0], pin_y[0], x + lane[1], ty + TRACK / 2), net)
            else:
                wiring.wire(layer, magic.Rect(x + lane[0], ty - TRACK / 2, x + lane[1], pin_y[1]), net)
            parts.via_stack(wiring.cell, cut(x + (lane[0] + lane[1]) / 2, ty), int(layer[-1]), 4, LANDING,
                            wiring=wiring, net=net)
    for (bit, kind), ty in track_y.items():
        lanes = [x + LANES[("high" if y == high_y else "low", kind)][0]
                 for (bank, b, index), (x, y) in var_places.items() if b == bit]
        source = logic["outputs"][(bit, kind)]
        net = f"{kind.lower()}{bit}"
        wiring.wire("metal3", magic.Rect(source.x1, source.y1, source.x2, ty + TRACK / 2), net)
        parts.via_stack(wiring.cell, cut((source.x1 + source.x2) / 2, ty), 3, 4, LANDING, wiring=wiring, net=net)
        wiring.wire("metal4", magic.Rect(min(lanes) - 0.1, ty - TRACK / 2, source.x2, ty + TRACK / 2), net)

    # Metal5 lines beside the Cpar column, with taps to every Cpar branch
    par_bits = [bit.index for bit in BITS if bit.bank == "par"]
    line_of = {}
    for slot, bit in enumerate(par_bits):
        line_of[(bit, "G")] = lines_x[2 * slot]
        line_of[(bit, "GB")] = lines_x[2 * slot + 1]
    for (bit, kind), x in line_of.items():
        net = f"{kind.lower()}{bit}"
        taps = [y + (PIN_Y[0] + PIN_Y[1]) / 2 for (bank, b, index), (_, y) in par_places.items() if b == bit]
        source = logic["par"][(bit, kind)]
        wiring.wire("metal4", magic.Rect(source.x1, source.y1, x + TRACK / 2, source.y2), net)
        parts.via_stack(wiring.cell, cut(x + TRACK / 2, (source.y1 + source.y2) / 2), 4, 5, LANDING,
                        wiring=wiring, net=net)
        wiring.wire("metal5", magic.Rect(x, min(taps + [source.y1]) - 0.3, x + TRACK, max(taps + [source.y2]) + 0.3),
                    net)
        level = 2 if kind == "G" else 3
        for tap in taps:
            parts.via_stack(wiring.cell, cut(x + TRACK / 2, tap), level, 5, LANDING, wiring=wiring, net=net)
            wiring.wire(f"metal{level}", magic.Rect(x + TRACK / 2, tap - 0.1, par_x, tap + 0.1), net)

    # VSS: Metal5 over every rail with via4, TopMetal1 over it with TopVia1, and in the channel the same,
    # shielding the tracks; TopMetal2 strips take it to the bottom edge. The rail vias keep clear of the
    # drop that takes the Cbias top plates down to the rail.
    drop = anchor(var, "drop")
    for row, places in rows.items():
        y = places[0][1]
        x1, x2 = min(x for x, _ in places) - GAP + 0.3, max(x for x, _ in places) + width_v - 0.3
        m5_low = channel[0] + 0.8 if row == "high" else y
        cell.paint("metal5", x1, m5_low, x2, y + 2.9)
        for x, _ in places:
            for segment in ((x - GAP + 0.5, x + drop.x1 - 0.5), (x + drop.x2 + 0.5, x + width_v - 0.5)):
                for strip in branch.strips(magic.Rect(segment[0], y + 0.3, segment[1], y + 2.7)):
                    vias += via_area("via4", strip)
    for x, y in rows["low"] + rows["high"]:
        cap = y + 2.2 if y == low_y else y + 1.95
        vias += via_area("via5", magic.Rect(x + 0.5, y + 0.4, x + drop.x1 - 0.5, cap))
        vias += via_area("via5", magic.Rect(x + drop.x2 + 0.5, y + 0.4, x + width_v - 1.0, cap))
    tm1_bus = magic.Rect(0.0, channel[0] + 1.6, columns[3] + width_v, high_y + 2.4)
    cell.paint("metal6", tm1_bus.x1, tm1_bus.y1, tm1_bus.x2, tm1_bus.y2)
    vias += (via_area("via5", magic.Rect(0.5, channel[0] + 2.0, columns[3] + width_v - 0.5,
                                                   high_y - 0.6)))

    # TopMetal2: RF strips over the main units joined by a header along the top edge, VSS strips over the
    # Cbias units down to the bottom edge; TM2 wider than 30 um would need slits
    var_main, var_cbias = anchor(var, "main_units"), anchor(var, "cbias_units")
    rf_at = min(unit.x1 for unit in var_main) + 4.4
    cbias_start = min(unit.x1 for unit in var_cbias)
    vss_at = cbias_start - 1.0
    # the Cbias strip keeps to the RF strip, so that it also covers the left VSS bar of the branch
    cbias_at = max(vss_at, rf_at - TM2_SPACE - STRIP)
    header = magic.Rect(0.0, edge - HEADER, columns[3] + width_v, edge)
    rf_regions, vss_regions = [header], []
    for column, x in enumerate(columns):
        bottom = low_y if column < 3 else high_y
        rf_regions.append(magic.Rect(x + rf_at, bottom + 3.7, x + rf_at + STRIP, edge))
        vss_regions.append(magic.Rect(x + cbias_at, 0.0, x + cbias_at + STRIP, header.y1 - 2.0))
    footer = magic.Rect(0.0, 0.0, par_x + width_p, STRIP)
    vss_regions.append(footer)
    slot = columns[3] + cbias_at + STRIP + TM2_SPACE
    vss_regions.append(magic.Rect(slot, 0.0, slot + STRIP, high_y - 3.0))

    par_main, par_cbias = anchor(par, "main_units"), anchor(par, "cbias_units")
    par_rf_at = min(unit.x1 for unit in par_main) + 4.4
    par_cbias_start = min(unit.x1 for unit in par_cbias)
    par_vss_at = par_cbias_start - 1.0
    lowest = min(y for _, y in par_places.values())
    rf_par = magic.Rect(par_x + par_rf_at, lowest + 3.7, par_x + par_rf_at + STRIP, edge)
    # the Cpar strip starts as near the Cvar header as TM2.bR allows, so that it also covers a TopMetal1
    # strip beside the column that joins the Cpar rails on their way to the footer
    par_left = min(par_x + par_vss_at, header.x2 + TM2_SPACE)
    par_vss = magic.Rect(par_left, 0.0, par_left + STRIP, top - 2.0)
    par_tm1 = magic.Rect(columns[3] + width_v, FOOTER_LOW,
                         par_x + par_cbias_start - TM1_SPACE, top - 2.0)
    cell.paint("metal6", par_tm1.x1, par_tm1.y1, par_tm1.x2, par_tm1.y2)
    vias += top_vias(magic.Rect(par_vss.x1, par_tm1.y1 + 0.5, par_tm1.x2, par_tm1.y2), [par_vss])
    rf_regions.append(rf_par)
    vss_regions.append(par_vss)

    # the Cbias strips cover the resistors too, so between two columns a narrower VSS strip on TopMetal2
    # over one on TopMetal1 takes the right bars of the column on its left from the rails and the channel
    main_end = max(unit.x2 for unit in var_main)
    for index, x in enumerate(columns):
        left = columns[index - 1] + rf_at + STRIP + TM2_SPACE if index else 0.0
        side_strip = magic.Rect(left, 0.0, x + cbias_at - TM2_SPACE, header.y1 - 2.0)
        under = magic.Rect(columns[index - 1] + main_end + TM1_SPACE if index else 0.0, FOOTER_LOW,
                           x + cbias_start - TM1_SPACE, edge)
        if side_strip.width < SIDE_LEAST or under.width < SIDE_LEAST:
            continue
        vss_regions.append(side_strip)
        cell.paint("metal6", under.x1, under.y1, under.x2, under.y2)
        vias += top_vias(magic.Rect(under.x1, FOOTER_LOW + 0.5, under.x2, side_strip.y2), [side_strip])

    for region in rf_regions + vss_regions:
        cell.paint("metal7", region.x1, region.y1, region.x2, region.y2)

    # TopVia2 onto the plates: main units to RF, Cbias units to VSS
    placed = list(var_places.values()) + list(par_places.values())
    for index, (x, y) in enumerate(placed):
        main, cbias = (var_main, var_cbias) if index < len(var_places) else (par_main, par_cbias)
        for group, regions in ((main, rf_regions), (cbias, vss_regions)):
            for unit in group:
                plate = magic.Rect(x + unit.x1 + 1.0, y + unit.y1 + 1.0, x + unit.x2 - 1.0, y + unit.y2 - 1.0)
                vias += top_vias(plate, regions)

    # TopVia2 from the rails and the channel bus to the VSS strips
    tm1_rail = magic.Rect(0.0, low_y, columns[3] + width_v, low_y + 2.6)
    cell.paint("metal6", tm1_rail.x1, tm1_rail.y1, tm1_rail.x2, tm1_rail.y2)
    vias += top_vias(magic.Rect(0.0, low_y + 0.2, tm1_rail.x2, low_y + 2.4), vss_regions)

    # the footer: TopMetal2 over TopMetal1 along the bottom edge, the one VSS pin at its middle; under the
    # lower Cvar row Metal4 and Metal5 come down from the rails too, because one row of vias on the rail
    # alone carries the VSS current of the row through too few cuts
    cell.paint("metal6", footer.x1, FOOTER_LOW, footer.x2, footer.y2 - 0.5)
    cell.paint("metal6", 0.0, FOOTER_LOW, tm1_rail.x2, tm1_rail.y1 + 0.1)
    for x, y in rows["low"]:
        sheet = magic.Rect(x + 0.3, FOOTER_LOW + 1.0, x + width_v - 0.3, y + 0.3)
        for level in (4, 5):
            cell.paint(f"metal{level}", sheet.x1, sheet.y1, sheet.x2, sheet.y2)
        inner = magic.Rect(sheet.x1 + 0.2, sheet.y1 + 0.5, sheet.x2 - 0.2, sheet.y2 - 0.2)
        vias += via_area("via4", inner)
        vias += via_area("via5", magic.Rect(inner.x1 + 0.3, inner.y1, inner.x2 - 0.3, inner.y2))
    for x in range(0, int(footer.x2 // 40) + 1):
        x1 = 0.5 + 40.0 * x
        x2 = min(x1 + 38.0, footer.x2 - 0.5)
        if x2 - x1 > TV2_LEAST:
            vias.append(("via6", magic.Rect(x1, FOOTER_LOW + 0.5, x2, footer.y2 - 1.0)))
    vias += top_vias(magic.Rect(0.0, channel[0] + 2.1, tm1_bus.x2, high_y + 1.9), vss_regions)

    # Cpar rails up to TopMetal1 under the VSS strip
    par_drop = anchor(par, "drop")
    for x, y in par_places.values():
        cell.paint("metal5", x + 0.3, y, x + width_p - 0.3, y + 2.9)
        cell.paint("metal6", par_tm1.x1, y + 0.1, x + width_p, y + 2.5)
        for segment in ((x + 0.5, x + par_drop.x1 - 0.5), (x + par_drop.x2 + 0.5, x + width_p - 0.5)):
            for strip in branch.strips(magic.Rect(segment[0], y + 0.3, segment[1], y + 2.7)):
                vias += via_area("via4", strip)
            vias += via_area("via5", magic.Rect(segment[0], y + 0.5, segment[1], y + 2.1))
        vias += top_vias(magic.Rect(par_vss.x1, y + 0.3, par_vss.x2, y + 2.3), [par_vss])

    # tops of the source bars: the MSB row's to a bus above it, the lower row's into the channel
    width = columns[3] + width_v
    for level in (4, 5):
        cell.paint(f"metal{level}", 0.3, top + 0.6, width - 0.3, edge - 0.4)
    cell.paint("metal6", 0.0, top + 1.0, width, edge)
    vias += via_area("via4", magic.Rect(0.5, top + 0.8, width - 0.5, edge - 0.6))
    vias += via_area("via5", magic.Rect(0.5, top + 1.4, width - 0.5, edge - 0.6))
    for (bank, bit, index), (x, y) in var_places.items():
        for bar in anchor(var, "bars"):
            if y == high_y:
                cell.paint("metal4", x + bar.x1, y + bar.y2 - 1.0, x + bar.x2, top + 1.0)
            else:
                cell.paint("metal4", x + bar.x1, y + bar.y2 - 1.0, x + bar.x2, channel[0] + 1.6)
                vias += via_area("via4", magic.Rect(x + bar.x1 + 0.2, channel[0] + 0.9, x + bar.x2 - 0.2,
                                                    channel[0] + 1.5))

    # the logic ring to the VSS rail of bit 0
    ring = logic["ring"]
    cell.paint("metal1", columns[2] + width_v - 1.0, low_y, ring.x1 + r.TAP_WIDTH, low_y + branch.RAIL)

    # the bias nets of every branch, named as the schematic names them (cahtune.layout.tunebank.net_names)
    for places, child in ((var_places, var), (par_places, par)):
        for (bank, bit, index), (x, y) in places.items():
            for pin, (layer, rect) in child.anchors["nets"].items():
                cell.name_net(net_names(bank, bit, index)[pin], layer, branch.moved(rect, x, y))

    wiring.finish()
    for layer, rect in vias:
        cell.paint(layer, rect.x1, rect.y1, rect.x2, rect.y2)

    # ports
    middle = header.x1 + header.width / 2
    cell.port("RFP", "metal7", magic.Rect(rf_par.x1 + rf_par.width / 2 - 1.0, edge - 2.0,
                                          rf_par.x1 + rf_par.width / 2 + 1.0, edge))
    cell.port("RFV", "metal7", magic.Rect(middle - 1.0, edge - 2.0, middle + 1.0, edge))
    for port, rect in logic["ports"].items():
        cell.port(port, "metal3" if port != "VDD" else "metal2", rect,
                  "input" if port not in ("VDD",) else "inout")
    cell.port("VSS", "metal7", magic.Rect(middle - 1.0, 0.0, middle + 1.0, 2.0))
    return cell


def top_vias(area, regions):
    """TopVia2 areas where area meets each TopMetal2 region, dropping any under Magic's least area.

    Where two regions overlap over the area only the larger meeting is kept,
    because Magic cuts two overlapping via areas on grids of their own.
    """
    meetings = []
    for region in regions:
        x1, y1 = max(area.x1, region.x1), max(area.y1, region.y1)
        x2, y2 = min(area.x2, region.x2), min(area.y2, region.y2)
        if x2 - x1 >= TV2_LEAST and y2 - y1 >= TV2_LEAST:
            meetings.append(magic.Rect(x1, y1, x2, y2))
    kept = []
    for rect in sorted(meetings, key=lambda rect: -rect.width * rect.height):
        if all(_gap(rect, other) > 0 for other in kept):
            kept.append(rect)
    return [("via6", rect) for rect in kept]



def pin_centre(cell, port):
    for name, layer, rect, direction in cell.labels:
        if name == port:
            return (rect.x1 + rect.x2) / 2, (rect.y1 + rect.y2) / 2, rect
    raise magic.LayoutError(f"{cell.name} has no port {port}")


def draw_logic(cell, wiring, drivers, latch, x_left, x_right, base, taps):
    """Latch at the bottom, Cvar drivers above it, Cpar drivers above those, all in one p+ ring.

    The Metal4 runs to the Cpar lines keep clear of the heights where those
    lines drop to their branches.
    """
    inner = x_left + r.TAP_WIDTH
    origin = inner + 2.8
    latch_at = (origin + LATCH_SHIFT, base + 3.85)
    rows = {1: base + 25.2, 2: base + 36.7}
    cell.place(latch, *latch_at, "latch")
    order = {1: [(bit, kind) for bit in (0, 1, 2) for kind in ("G", "GB")],
             2: [(bit, kind) for bit in (3, 4, 5) for kind in ("G", "GB")]}
    buffers = {}
    for row, keys in order.items():
        for slot, key in enumerate(keys):
            x = origin + slot * BUFFER_PITCH + (ROW2_SHIFT if row == 2 else 0.0)
            buffers[key] = (x, rows[row], row)
            cell.place(drivers[key], x, rows[row], f"d{'g' if key[1] == 'G' else 'b'}{key[0]}")

    def at(placed, port, child=latch):
        x0, y0 = placed
        x, y, rect = pin_centre(child, port)
        return x0 + x, y0 + y, magic.Rect(x0 + rect.x1, y0 + rect.y1, x0 + rect.x2, y0 + rect.y2)

    # latch outputs to driver inputs: up on Metal3, across on Metal4, up on Metal3
    jog = base + 11.3
    for key in order[1] + order[2]:
        bit, kind = key
        net = f"{'q' if kind == 'G' else 'qb'}{bit}"
        lx, ly, pin = at(latch_at, f"{kind}{bit}")
        bx, by, row = buffers[key]
        ax, ay, input_pin = at((bx, by), "A", drivers[key])
        parts.via_stack(wiring.cell, cut(lx, ly), 2, 3, LANDING, wiring=wiring, net=net, landing=on_track(lx, pin))
        wiring.wire("metal3", magic.Rect(lx - 0.15, ly, lx + 0.15, jog + 0.15), net)
        parts.via_stack(wiring.cell, cut(lx, jog), 3, 4, LANDING, wiring=wiring, net=net)
        wiring.wire("metal4", magic.Rect(min(lx, ax) - 0.15, jog - 0.15, max(lx, ax) + 0.15, jog + 0.15), net)
        parts.via_stack(wiring.cell, cut(ax, jog), 3, 4, LANDING, wiring=wiring, net=net)
        wiring.wire("metal3", magic.Rect(ax - 0.15, jog, ax + 0.15, ay), net)
        parts.via_stack(wiring.cell, cut(ax, ay), 2, 3, LANDING,
                        wiring=wiring, net=net, landing=on_track(ax, input_pin))
        jog += TRACK_PITCH

    # inputs down to the bottom edge on Metal3
    ports = {}
    for port in [f"D{bit}" for bit in range(6)] + ["LD", "EN"]:
        x, y, pin = at(latch_at, port)
        parts.via_stack(wiring.cell, cut(x, y), 2, 3, LANDING, wiring=wiring, net=port, landing=on_track(x, pin))
        wiring.wire("metal3", magic.Rect(x - 0.15, 0.0, x + 0.15, y), port)
        ports[port] = magic.Rect(x - 0.15, 0.0, x + 0.15, 0.5)

    # driver outputs: Cvar up towards the channel, Cpar across to the lines on Metal4
    outputs, par = {}, {}
    bands = []
    band = base + 46.2
    while len(bands) < len(order[2]):
        if all(abs(band - tap) > 0.9 for tap in taps):
            bands.append(band)
        band += TRACK_PITCH
    for key, (bx, by, row) in buffers.items():
        bit, kind = key
        net = f"{kind.lower()}{bit}"
        _, yy, pin = at((bx, by), "Y", drivers[key])
        xx = bx + (5.0 if row == 1 else 6.5)
        if pin.x2 < xx + 0.2:
            # a smaller driver's Y track runs on Metal2 out to the column of its output
            pin = wiring.wire("metal2", magic.Rect(pin.x1, pin.y1, xx + 0.2, pin.y2), net)
        if row == 1:
            parts.via_stack(wiring.cell, cut(xx, yy), 2, 3, LANDING,
                            wiring=wiring, net=net, landing=on_track(xx, pin))
            outputs[key] = magic.Rect(xx - 0.15, yy, xx + 0.15, yy + 0.3)
        else:
            band = bands.pop(0)
            parts.via_stack(wiring.cell, cut(xx, yy), 2, 3, LANDING,
                            wiring=wiring, net=net, landing=on_track(xx, pin))
            wiring.wire("metal3", magic.Rect(xx - 0.15, yy, xx + 0.15, band + 0.15), net)
            parts.via_stack(wiring.cell, cut(xx, band), 3, 4, LANDING, wiring=wiring, net=net)
            par[key] = magic.Rect(xx - 0.15, band - 0.25, xx + 0.15, band + 0.25)

    ring = magic.Rect(x_left, base + 0.6, x_right, band + 1.2)
    parts.guard_ring(cell, ring, port=None)

    # supplies: VSS rails out to the ring, VDD rails to a Metal2 strap down to the bottom edge
    strap = magic.Rect(inner + 0.6, 0.0, inner + 1.2, rows[2] + 9.0)
    wiring.wire("metal2", strap, "VDD")
    placed = [(latch, latch_at)] + [(drivers[key], (bx, by)) for key, (bx, by, _) in buffers.items()]
    for child, (x0, y0) in placed:
        for port, target in (("VDD", strap), ("VSS", None)):
            _, _, rect = pin_centre(child, port)
            rail = magic.Rect(x0 + rect.x1, y0 + rect.y1, x0 + rect.x2, y0 + rect.y2)
            if target is None:
                wiring.wire("metal1", magic.Rect(rail.x1, rail.y1, x_right - 0.1, rail.y2), "VSS")
            else:
                wiring.wire("metal1", magic.Rect(strap.x1, rail.y1, rail.x2, rail.y2), "VDD")
                parts.via_stack(wiring.cell, cut((strap.x1 + strap.x2) / 2, (rail.y1 + rail.y2) / 2), 1, 2, LANDING,
                                wiring=wiring, net="VDD")
    ports["VDD"] = magic.Rect(strap.x1, 0.0, strap.x2, 0.5)
    return {"ring": ring, "outputs": outputs, "par": par, "ports": ports}
