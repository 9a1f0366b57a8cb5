"""inv_buf: non-inverting buffer of two inverters, sized for the gate network of the Cvar MSB."""

from . import cmos

FIRST = {"wn": 1.0, "wp": 2.0}
# the output pmos is long for its off leakage in sleep, where Y is low
LAST = {"wn": 1.25, "wp": 5.7, "lp": 0.2}
LAST_FINGERS = 8
PORTS = ["A", "Y", "VDD", "VSS"]


def columns(fingers=LAST_FINGERS, first=FIRST, last=LAST):
    if fingers < 1:
        raise ValueError(f"the output stage needs at least one finger, not {fingers}")
    row = [cmos.Diff("mid", "mid"), cmos.Gate("A", "A", **first), cmos.Diff("VSS", "VDD"), cmos.GAP]
    row.append(cmos.Diff("VSS", "VDD"))
    for finger in range(fingers):
        row.append(cmos.Gate("mid", "mid", **last))
        row.append(cmos.Diff("Y", "Y") if finger % 2 == 0 else cmos.Diff("VSS", "VDD"))
    return row


def cells(name="inv_buf", fingers=LAST_FINGERS):
    directions = {"A": "input", "Y": "output"}
    return [cmos.build(name, columns(fingers), PORTS, directions)]
