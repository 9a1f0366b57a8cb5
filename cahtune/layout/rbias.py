"""rbias: straight rppd bias resistor in a p+ guard ring."""

from . import magic, parts
from . import rules as r

SHEET = 260.0        # ohm/sq of rppd at typ
END = 35e-6          # ohm m, the model's contact-end resistance (rzspec)
HEAD_GAP = 0.20      # body to end contact, as Magic's rppd draws it


def length_for(ohms, width):
    """Body length in um that gives ohms at typ, end resistance included."""
    body = ohms - 2 * END / (width * 1e-6)
    if body <= 0:
        raise magic.LayoutError(f"{ohms} ohm is below the end resistance of a {width} um rppd")
    return magic.snap(round(body / SHEET * width / magic.GRID) * magic.GRID)


def build(ohms=5000.0, width=0.5, name="rbias", guard_ring=True):
    if width < r.RPPD_WIDTH_MIN:
        raise magic.LayoutError(f"rppd width {width} um is under {r.RPPD_WIDTH_MIN} um")
    length = length_for(ohms, width)
    cell = magic.Cell(name)
    head = r.CONT_ACTIVE_ENC + r.CONT + HEAD_GAP
    cell.paint("ppolyres", 0, 0, width, length)
    cell.paint("poly", 0, -head, width, 0)
    cell.paint("poly", 0, length, width, length + head)
    cx1, cx2 = r.CONT_POLY_ENC, width - r.CONT_POLY_ENC
    low = cell.paint("polycont", cx1, -head + r.CONT_POLY_ENC, cx2, -HEAD_GAP)
    high = cell.paint("polycont", cx1, length + HEAD_GAP, cx2, length + head - r.CONT_POLY_ENC)
    enc = r.M1_CONT_ENC
    end_low = cell.paint("metal1", 0.02, low.y1 - enc, width - 0.02, low.y2 + enc)
    end_high = cell.paint("metal1", 0.02, high.y1 - enc, width - 0.02, high.y2 + enc)

    # Magic writes no EXTBlock over rppd; the kit's rppd cell puts it 0.2 um around the body and heads
    cell.hint("EXTBLOCK", -0.2, -head - 0.18, width + 0.2, length + head + 0.18)

    outer = magic.Rect(0, -head, width, length + head).grown(r.TAP_GAP + r.TAP_WIDTH)
    cell.port("R1", "metal1", end_high)
    cell.port("R2", "metal1", end_low)
    if guard_ring:
        parts.guard_ring(cell, outer)
    return cell

