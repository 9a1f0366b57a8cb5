"""inv_buf: non-inverting buffer of two inverters, the output stage in fingers of one size.

inv_buf, of eight fingers, was sized for the gate network of the Cvar MSB.
tunebank sizes each of its drivers for its own load from the smaller ones.
"""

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


# the cells of the library, by output fingers
SIZES = {"inv_buf": LAST_FINGERS, "inv_buf_4": 4, "inv_buf_2": 2, "inv_buf_1": 1}


def cells(name="inv_buf", fingers=None):
    if fingers is None:
        if name not in SIZES:
            raise ValueError(f"no size of inv_buf is named {name}")
        fingers = SIZES[name]
    directions = {"A": "input", "Y": "output"}
    return [cmos.build(name, columns(fingers), PORTS, directions)]
