"""Diffpair bench: input offset of the pair from a DC sweep of the differential input.

The tail takes a fixed current, both drains sit at VDD, and the inputs are
driven about VDD/2 by +vid/2 and -vid/2. INP is the gate of the DP side, so
I(DP) - I(DN) rises with vid, and offset_mv is the vid at which it crosses 0,
found by linear interpolation between the two sweep points around the crossing.
"""

import math
import re
import sys

from cahtune import spice
from cahtune.benches import common

TAIL = 20e-6
SPAN = 0.05     # V either side of 0
STEP = 0.5e-3
COLUMNS = ["v(vid)", "diff"]


def table(text, columns=COLUMNS):
    """The rows of ngspice's printed table with these columns, as lists of floats; a cut or garbled table raises."""
    header = re.compile(r"^Index\s+v-sweep\s+" + r"\s+".join(re.escape(name) for name in columns) + r"\s*$", re.M)
    found = list(header.finditer(text))
    if not found:
        raise spice.SimulationError(f"no table of {', '.join(columns)} in the output")
    rows = []
    for line in text[found[-1].end():].splitlines():
        if not line.strip() or line.startswith("-"):
            if rows:
                break
            continue
        fields = line.split()
        if not fields[0].isdigit():
            break
        if int(fields[0]) != len(rows) or len(fields) != len(columns) + 2:
            raise spice.SimulationError(f"table row {line.strip()!r} is cut or out of order")
        if not all(re.fullmatch(spice.NUMBER, field) for field in fields[1:]):
            raise spice.SimulationError(f"table row {line.strip()!r} is not numbers")
        rows.append([float(field) for field in fields[2:]])
    declared = re.findall(r"^No\. of Data Rows\s*:\s*(\d+)", text, re.M)
    if not declared or int(declared[-1]) != len(rows):
        raise spice.SimulationError(f"table has {len(rows)} rows, ngspice declared {declared[-1:] or 'none'}")
    if len(rows) < 2:
        raise spice.SimulationError("table has fewer than two rows")
    return rows


def offset(vid, diff):
    """The one rising zero crossing of diff against vid, linearly interpolated; anything else raises."""
    if any(b <= a for a, b in zip(vid, vid[1:])):
        raise spice.SimulationError("the sweep is not in rising order")
    if not all(math.isfinite(value) for value in diff):
        raise spice.SimulationError("the swept current difference is not finite")
    crossings = [index for index in range(len(diff) - 1)
                 if diff[index] <= 0 < diff[index + 1] or diff[index] >= 0 > diff[index + 1]]
    if not crossings:
        raise spice.SimulationError(f"I(DP) - I(DN) does not cross 0 between {vid[0]} and {vid[-1]} V")
    if len(crossings) > 1:
        raise spice.SimulationError(f"I(DP) - I(DN) crosses 0 {len(crossings)} times")
    index = crossings[0]
    low, high = diff[index], diff[index + 1]
    if high < low:
        raise spice.SimulationError("I(DP) - I(DN) falls as vid rises: INP does not drive DP")
    return vid[index] + (vid[index + 1] - vid[index]) * (0 - low) / (high - low)


def report(text):
    """The bench's printed lines from ngspice's output."""
    rows = table(text)
    vid = [row[0] for row in rows]
    diff = [row[1] for row in rows]
    return [f"offset_mv = {offset(vid, diff) * 1e3:.6g}"]


def simulate(folder, header, netlist, cell="diffpair", tail=TAIL, span=SPAN, step=STEP):
    return spice.run_template("diffpair.sp.j2", folder, header=header, netlist=netlist,
                              cell=cell, tail=tail, span=span, step=step)


def main(argv=None):
    return common.main(argv, "diffpair", "diffpair", "input offset of the diffpair cell", simulate, report)


if __name__ == "__main__":
    sys.exit(main())
