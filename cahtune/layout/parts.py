"""Pieces that more than one cell draws."""

from . import magic
from . import rules as r


def guard_ring(cell, outer, port="B"):
    """Closed p+ substrate ring inside outer, strapped on Metal1 and labelled at the middle of its bottom side
    unless port is None."""
    cell.ring("psubdiff", outer, r.TAP_WIDTH)
    inset = (r.TAP_WIDTH - r.CONT) / 2
    cell.ring("psubdiffcont", outer.grown(-inset), r.CONT)
    cell.ring("metal1", outer, r.TAP_WIDTH)
    if port is None:
        return
    middle = (outer.x1 + outer.x2) / 2
    cell.port(port, "metal1", magic.Rect(middle - 0.2, outer.y1, middle + 0.2, outer.y1 + r.TAP_WIDTH))


def via_stack(cell, rect, bottom, top, enclosure=0.06, later=None, wiring=None, net=None, landing=None):
    """Vias from metal{bottom} up to metal{top} over rect, each metal grown by enclosure around it.

    Magic writes each via area as an array of cuts, so rect may be a strip or
    a single cut. With a list as later, the vias go into it to be painted
    after every metal, because metal painted over a via area afterwards would
    replace it. With wiring (tunebank's Wiring), each metal is drawn as a wire
    of net, so the block's spacing check sees it, and the vias go into
    wiring.vias unless later is given. landing, where given, replaces the
    bottom metal, as on a cell's pin, whose landing keeps to the pin's track.
    """
    if not 1 <= bottom < top <= 5:
        raise magic.LayoutError(f"no via stack from metal{bottom} to metal{top}")
    if wiring is not None and net is None:
        raise magic.LayoutError("a via stack drawn as wiring needs its net")
    for level in range(bottom, top + 1):
        area = landing if level == bottom and landing is not None else rect.grown(enclosure)
        if wiring is None:
            cell.paint(f"metal{level}", area.x1, area.y1, area.x2, area.y2)
        else:
            wiring.wire(f"metal{level}", area, net)
    vias = [(f"via{level}", rect) for level in range(bottom, top)]
    if later is None and wiring is not None:
        later = wiring.vias
    if later is None:
        for layer, area in vias:
            cell.paint(layer, area.x1, area.y1, area.x2, area.y2)
    else:
        later.extend(vias)
