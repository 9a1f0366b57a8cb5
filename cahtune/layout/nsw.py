"""nsw: multi-finger sg13_lv_nmos switch with end dummies and a p+ guard ring."""

from . import magic, parts
from . import rules as r


def stripes(fingers, gate_space=r.CONT_GATE_SPACE):
    """Diffusion stripes left to right as (x1, x2, role), with the gate x of each finger and dummy."""
    if fingers < 2 or fingers % 2:
        raise magic.LayoutError(f"nsw needs an even finger count of 2 or more, not {fingers}")
    inner = gate_space + r.CONT + gate_space
    outer = r.CONT_ACTIVE_ENC + r.CONT + gate_space
    layout = [(0.0, outer, "S")]
    gates, dummies = [], [outer]
    x = outer + r.GATE_LENGTH
    for index in range(fingers + 1):
        layout.append((x, x + inner, "S" if index % 2 == 0 else "D"))
        x += inner
        if index < fingers:
            gates.append(x)
            x += r.GATE_LENGTH
    dummies.append(x)
    x += r.GATE_LENGTH
    layout.append((x, x + outer, "S"))
    return layout, gates, dummies


def contact_x(stripe, total):
    x1, x2, _ = stripe
    if x1 == 0.0:
        return r.CONT_ACTIVE_ENC
    if abs(x2 - total) < 1e-9:
        return total - r.CONT_ACTIVE_ENC - r.CONT
    return (x1 + x2 - r.CONT) / 2


def build(name="nsw", fingers=20, width=5.0, guard_ring=True, gate_space=r.CONT_GATE_SPACE, overhang=0.0,
          bus=1.0, both_ends=False):
    """The switch row; with both_ends every stripe is also collected at its other end.

    Fed from one end, the sources run down to a Metal1 bus below the gate bar
    and the drains up to a Metal1 bus above the active. With both_ends the
    drains also drop through Via1 to a Metal2 bus between the active and the
    gate bar, and the sources climb through Via1 to a Metal2 bus between the
    active and the drain bus, so no Metal2 lies along the fingers.
    """
    cell = magic.Cell(name)
    layout, gates, dummies = stripes(fingers, gate_space)
    total = layout[-1][1]
    length = r.GATE_LENGTH
    enc = r.M1_CONT_ENC
    if both_ends and bus < r.VIA1 + 2 * r.VIA_END_ENC - 1e-9:
        raise magic.LayoutError(f"a Metal2 bus of {bus} um does not hold its Via1")

    # Metal2 buses at the far end of each stripe, and the Via1 row of each
    vias = []
    if both_ends:
        via_gap = r.VIA_END_ENC + 0.05
        drain_low = magic.Rect(0, -via_gap - bus, total, -via_gap)
        source_high = magic.Rect(0, width + via_gap, total, width + via_gap + bus)
        drain_via_y = drain_low.y2 - r.VIA_END_ENC - r.VIA1
        source_via_y = source_high.y1 + r.VIA_END_ENC

    # diffusion, channels and contacts
    cell.paint("ndiff", 0, 0, total, width)
    for x in gates + dummies:
        cell.paint("nmos", x, 0, x + length, width)
    contact_top = width - r.CONT_ACTIVE_ENC
    for stripe in layout:
        cx = contact_x(stripe, total)
        cell.paint("ndiffc", cx, r.CONT_ACTIVE_ENC, cx + r.CONT, contact_top)

    # gates joined by a poly bar below the active, contacted under each drain stripe
    bar_top = drain_low.y1 - r.M2_SPACE if both_ends else -(r.GATE_ENDCAP + 0.03)
    bar_bottom = bar_top - (r.CONT + 2 * r.CONT_POLY_ENC)
    for x in gates:
        cell.paint("poly", x, bar_top, x + length, 0)
        cell.paint("poly", x, width, x + length, width + r.GATE_ENDCAP)
    cell.paint("poly", gates[0], bar_bottom, gates[-1] + length, bar_top)
    island_top = bar_top + 0.01
    drains = [contact_x(stripe, total) + r.CONT / 2 for stripe in layout if stripe[2] == "D"]
    for centre in drains:
        cont_y = bar_bottom + r.CONT_POLY_ENC
        cell.paint("polycont", centre - r.CONT / 2, cont_y, centre + r.CONT / 2, cont_y + r.CONT)
        cell.paint("metal1", centre - r.CONT / 2 - enc, island_top - 0.38, centre + r.CONT / 2 + enc, island_top)
        via_y = cont_y + r.CONT / 2 - r.VIA1 / 2
        cell.paint("via1", centre - r.VIA1 / 2, via_y, centre + r.VIA1 / 2, via_y + r.VIA1)
    gate_strap = cell.paint("metal2", drains[0] - 0.15, via_y - 0.05, drains[-1] + 0.15, via_y + r.VIA1 + 0.05)

    # source comb to a bus below, drain comb to a bus above
    bus_height = bus
    source_top = island_top - 0.38 - r.M1_WIDE_SPACE
    source_bus = cell.paint("metal1", 0, source_top - bus_height, total, source_top)
    drain_bottom = contact_top + enc + r.M1_WIDE_SPACE + 0.03
    if both_ends:
        source_end = source_via_y + r.VIA1 + r.VIA_END_ENC
        drain_bottom = max(source_high.y2 + 0.1, source_end + r.M1_WIDE_SPACE)
    drain_bus = cell.paint("metal1", 0, drain_bottom, total, drain_bottom + bus_height)
    for stripe in layout:
        cx = contact_x(stripe, total)
        if stripe[2] == "S":
            top = source_end if both_ends else contact_top + enc
            cell.paint("metal1", cx - overhang, source_top - 0.1, cx + r.CONT + overhang, top)
            if both_ends:
                vias.append(magic.Rect(cx + r.CONT / 2 - r.VIA1 / 2, source_via_y,
                                       cx + r.CONT / 2 + r.VIA1 / 2, source_via_y + r.VIA1))
        else:
            bottom = drain_via_y - r.VIA_END_ENC if both_ends else r.CONT_ACTIVE_ENC - enc
            cell.paint("metal1", cx - overhang, bottom, cx + r.CONT + overhang, drain_bottom + 0.1)
            if both_ends:
                vias.append(magic.Rect(cx + r.CONT / 2 - r.VIA1 / 2, drain_via_y,
                                       cx + r.CONT / 2 + r.VIA1 / 2, drain_via_y + r.VIA1))
    if both_ends:
        for rect in (drain_low, source_high):
            cell.paint("metal2", rect.x1, rect.y1, rect.x2, rect.y2)
        # a stripe is as wide as its contacts, too narrow to enclose a Via1 cut
        pad = max(r.CONT + 2 * enc, r.CONT + 2 * overhang) / 2
        for rect in vias:
            middle = (rect.x1 + rect.x2) / 2
            cell.paint("metal1", middle - pad, rect.y1 - r.VIA_END_ENC, middle + pad, rect.y2 + r.VIA_END_ENC)
        for rect in vias:
            cell.paint("via1", rect.x1, rect.y1, rect.x2, rect.y2)

    # dummies: poly run down beside the bar to a contact under the source bus
    head = r.CONT + 2 * r.CONT_POLY_ENC
    head_middle = (source_bus.y1 + source_bus.y2) / 2
    for x in dummies:
        centre = x + length / 2
        cell.paint("poly", x, head_middle, x + length, width + r.GATE_ENDCAP)
        cell.paint("poly", centre - head / 2, head_middle - head / 2, centre + head / 2, head_middle + head / 2)
        cell.paint("polycont", centre - r.CONT / 2, head_middle - r.CONT / 2,
                   centre + r.CONT / 2, head_middle + r.CONT / 2)

    # ports, and the guard ring around both buses
    middle = total / 2
    cell.port("D", "metal1", magic.Rect(middle - 0.2, drain_bus.y1, middle + 0.2, drain_bus.y2))
    cell.port("G", "metal2", magic.Rect(middle - 0.2, gate_strap.y1, middle + 0.2, gate_strap.y2))
    cell.port("S", "metal1", magic.Rect(middle - 0.2, source_bus.y1, middle + 0.2, source_bus.y2))
    outer = magic.Rect(0, source_bus.y1, total, drain_bus.y2).grown(r.TAP_GAP + r.TAP_WIDTH)
    if guard_ring:
        parts.guard_ring(cell, outer)
    cell.anchors.update(drain=drain_bus, source=source_bus, gate=gate_strap, ring=outer)
    if both_ends:
        cell.anchors.update(drain_metal2=drain_low, source_metal2=source_high)
    return cell
