"""rbias: straight rppd bias resistor in a p+ guard ring."""

import argparse

from . import magic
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
    if guard_ring:
        cell.ring("psubdiff", outer, r.TAP_WIDTH)
        inset = (r.TAP_WIDTH - r.CONT) / 2
        cell.ring("psubdiffcont", outer.grown(-inset), r.CONT)
        cell.ring("metal1", outer, r.TAP_WIDTH)

    cell.port("R1", "metal1", end_high)
    cell.port("R2", "metal1", end_low)
    if guard_ring:
        middle = width / 2
        cell.port("B", "metal1", magic.Rect(middle - 0.2, outer.y1, middle + 0.2, outer.y1 + r.TAP_WIDTH))
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw an rppd bias resistor")
    parser.add_argument("--ohms", type=float, default=5000.0)
    parser.add_argument("--width", type=float, default=0.5)
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    print(magic.run([build(args.ohms, args.width)], args.build))


if __name__ == "__main__":
    main()
