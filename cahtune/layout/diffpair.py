"""diffpair: sg13_lv_nmos differential pair in one common-centroid row with end dummies.

L = 0.5 um keeps the pair fast while each side's 16 um by 0.5 um gives a
Pelgrom offset of about 2 mV sigma. At 10 uA a side the pair runs in weak
inversion, where the offset is the threshold mismatch alone.
"""

from . import mosrow

PATTERN = "DAABBBBAAD"
WIDTH = 4.0     # um, each finger
LENGTH = 0.5


def build(name="diffpair", pattern=PATTERN, width=WIDTH, length=LENGTH):
    devices = {"A": mosrow.Device(drain="DP", gate="INP"), "B": mosrow.Device(drain="DN", gate="INN")}
    row = mosrow.build(name, pattern, devices, source="TAIL", width=width, length=length, bulk="VSS")
    cell = row.cell
    for port, rect in (("INP", row.gates["INP"]), ("INN", row.gates["INN"]),
                        ("DP", row.drains["DP"]), ("DN", row.drains["DN"])):
        mosrow.label(cell, port, "metal2", rect)
    mosrow.label(cell, "TAIL", "metal1", row.source)
    return cell


def cells():
    return [build()]
