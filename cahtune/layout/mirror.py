"""mirror: 1:1 sg13_lv_nmos current mirror in one common-centroid row with end dummies.

The long, narrow devices keep the diode out of weak inversion at 10 uA, so the
drain of OUT, held well above that of IN, moves the ratio by a few percent
rather than the tens of percent of a short, wide device.
"""

from . import magic, mosrow

PATTERN = "DAABBBBAAD"
WIDTH = 1.0     # um, each finger
LENGTH = 4.0


def build(name="mirror", pattern=PATTERN, width=WIDTH, length=LENGTH):
    if not pattern.startswith(mosrow.DUMMY):
        raise magic.LayoutError(f"mirror pattern {pattern!r} needs a dummy at its left end for the diode strap")
    devices = {"A": mosrow.Device(drain="IN", gate="IN"), "B": mosrow.Device(drain="OUT", gate="IN")}
    row = mosrow.build(name, pattern, devices, source="VSS", width=width, length=length, bulk="VSS")
    cell = row.cell

    # diode: IN drain track to the gate track over the left dummy
    mosrow.join(cell, row.gate_x[0] + length / 2, [row.drains["IN"], row.gates["IN"]])

    # sources and ring on the one VSS
    bus = row.source
    cell.paint("metal1", bus.x1, row.outer.y1, bus.x2, bus.y2)

    mosrow.label(cell, "IN", "metal2", row.drains["IN"])
    mosrow.label(cell, "OUT", "metal2", row.drains["OUT"])
    return cell


def cells():
    return [build()]
