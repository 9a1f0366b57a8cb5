"""Pieces that more than one cell draws."""

from . import magic
from . import rules as r


def guard_ring(cell, outer, port="B"):
    """Closed p+ substrate ring inside outer, strapped on Metal1 and labelled at the middle of its bottom side."""
    cell.ring("psubdiff", outer, r.TAP_WIDTH)
    inset = (r.TAP_WIDTH - r.CONT) / 2
    cell.ring("psubdiffcont", outer.grown(-inset), r.CONT)
    cell.ring("metal1", outer, r.TAP_WIDTH)
    middle = (outer.x1 + outer.x2) / 2
    cell.port(port, "metal1", magic.Rect(middle - 0.2, outer.y1, middle + 0.2, outer.y1 + r.TAP_WIDTH))
