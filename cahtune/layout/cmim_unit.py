"""cmim_unit: one cap_cmim, top plate on TopMetal1 and bottom plate on Metal5."""

from . import magic
from . import rules as r


def name_for(side):
    return "cmim_unit" if side == 10.0 else f"cmim_unit_{side:g}".replace(".", "p")


def build(side=10.0, name=None):
    if side < r.MIM_MIN:
        raise magic.LayoutError(f"cmim_unit side {side} um is under {r.MIM_MIN} um")
    cell = magic.Cell(name or name_for(side))
    bottom = cell.paint("metal5", -r.MIM_M5_ENC, -r.MIM_M5_ENC, side + r.MIM_M5_ENC, side + r.MIM_M5_ENC)
    cell.paint("mimcap", 0, 0, side, side)
    inset = r.VMIM_INSET
    cell.paint("mimcapcontact", inset, inset, side - inset, side - inset)
    cell.paint("metal6", inset - r.TM1_VMIM_ENC, inset - r.TM1_VMIM_ENC,
                     side - inset + r.TM1_VMIM_ENC, side - inset + r.TM1_VMIM_ENC)
    middle = side / 2
    cell.port("T", "metal6", magic.Rect(middle - 0.5, middle - 0.5, middle + 0.5, middle + 0.5))
    cell.port("B", "metal5", magic.Rect(bottom.x1, middle - 0.25, bottom.x1 + 0.5, middle + 0.25))
    return cell

