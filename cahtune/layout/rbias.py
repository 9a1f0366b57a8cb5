"""rbias: rppd bias resistors in a p+ guard ring, straight or folded into segments."""

from . import magic, parts
from . import rules as r

SHEET = 260.0        # ohm/sq of rppd at typ
END = 35e-6          # ohm m, the model's contact-end resistance (rzspec)
HEAD_GAP = 0.20      # body to end contact, as Magic's rppd draws it
SEGMENT_GAP = 0.80   # between the bodies of two segments of one chain
CHAIN_GAP = 1.20     # between two chains in one ring
GROUP_RING_GAP = 0.70  # keeps EXTBlock 0.31 um from the ring's pSD where two segments leave a notch (EXTB.c)


def length_for(ohms, width):
    """Body length in um that gives ohms at typ, end resistance included."""
    body = ohms - 2 * END / (width * 1e-6)
    if body <= 0:
        raise magic.LayoutError(f"{ohms} ohm is below the end resistance of a {width} um rppd")
    return magic.snap(round(body / SHEET * width / magic.GRID) * magic.GRID)


def head():
    return r.CONT_ACTIVE_ENC + r.CONT + HEAD_GAP


def segment(cell, x, length, width):
    """One rppd body with its two contacted heads; returns the Metal1 pads (low, high)."""
    top = head()
    cell.paint("ppolyres", x, 0, x + width, length)
    cell.paint("poly", x, -top, x + width, 0)
    cell.paint("poly", x, length, x + width, length + top)
    cx1, cx2 = x + r.CONT_POLY_ENC, x + width - r.CONT_POLY_ENC
    low = cell.paint("polycont", cx1, -top + r.CONT_POLY_ENC, cx2, -HEAD_GAP)
    high = cell.paint("polycont", cx1, length + HEAD_GAP, cx2, length + top - r.CONT_POLY_ENC)
    enc = r.M1_CONT_ENC
    pad_low = cell.paint("metal1", x + 0.02, low.y1 - enc, x + width - 0.02, low.y2 + enc)
    pad_high = cell.paint("metal1", x + 0.02, high.y1 - enc, x + width - 0.02, high.y2 + enc)
    return pad_low, pad_high


def chain(cell, x, ohms, width, segments):
    """Segments in series, joined on Metal1 at alternate ends; returns (start, end, right edge).

    The start is the low end of the first segment. The end is the high end of
    the last segment for an odd count and its low end for an even one.
    """
    if segments < 1:
        raise magic.LayoutError(f"a resistor needs at least one segment, not {segments}")
    length = length_for(ohms / segments, width)
    pads = []
    for index in range(segments):
        pads.append(segment(cell, x + index * (width + SEGMENT_GAP), length, width))
    for index in range(segments - 1):
        side = 1 if index % 2 == 0 else 0
        a, b = pads[index][side], pads[index + 1][side]
        cell.paint("metal1", a.x1, a.y1, b.x2, a.y2)
    start = pads[0][0]
    end = pads[-1][1] if segments % 2 else pads[-1][0]
    right = x + segments * width + (segments - 1) * SEGMENT_GAP
    top = head()
    cell.hint("EXTBLOCK", x - 0.2, -top - 0.18, right + 0.2, length + top + 0.18)
    return start, end, right


def group(name, chains, width=0.5, guard_ring=True):
    """Chains side by side in one guard ring; chains is a list of (label, ohms, segments).

    Each chain's pads are kept as anchors LABEL_start and LABEL_end, and the
    ring as the anchor ring.
    """
    if width < r.RPPD_WIDTH_MIN:
        raise magic.LayoutError(f"rppd width {width} um is under {r.RPPD_WIDTH_MIN} um")
    cell = magic.Cell(name)
    x = 0.0
    for label, ohms, segments in chains:
        start, end, right = chain(cell, x, ohms, width, segments)
        cell.anchors[f"{label}_start"], cell.anchors[f"{label}_end"] = start, end
        x = right + CHAIN_GAP
    bodies = magic.Rect(0, min(rect.y1 for _, rect in cell.shapes), x - CHAIN_GAP,
                        max(rect.y2 for _, rect in cell.shapes))
    outer = bodies.grown(GROUP_RING_GAP + r.TAP_WIDTH)
    cell.anchors["ring"] = outer
    if guard_ring:
        parts.guard_ring(cell, outer)
    return cell


def build(ohms=5000.0, width=0.5, name="rbias", guard_ring=True):
    if width < r.RPPD_WIDTH_MIN:
        raise magic.LayoutError(f"rppd width {width} um is under {r.RPPD_WIDTH_MIN} um")
    cell = magic.Cell(name)
    low, high, _ = chain(cell, 0.0, ohms, width, 1)
    top = head()
    outer = magic.Rect(0, -top, width, length_for(ohms, width) + top).grown(r.TAP_GAP + r.TAP_WIDTH)
    cell.port("R1", "metal1", high)
    cell.port("R2", "metal1", low)
    if guard_ring:
        parts.guard_ring(cell, outer)
    return cell
