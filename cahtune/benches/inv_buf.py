"""inv_buf bench: delay of the buffer into the gate network of the Cvar MSB.

The load is four branches in parallel, each the Rbias rppd of the Cvar
branch from Y to a gate node, with its Cbias units and the gate of its
switch from that node to VSS, sized as the plan sizes the branch.
"""

import math
import sys

from cahtune import sizing, spice
from cahtune.benches import common
from cahtune.layout import branch, rbias

# the gate network of one Cvar branch as the plan and the branch generator draw it
MSB = branch.sizes_for(sizing.read_plan(), "var")
BRANCHES = 4
RBIAS_OHM = MSB.rbias
RBIAS_WIDTH = branch.RES_WIDTH
CBIAS_UNITS = MSB.cbias_units
CBIAS_SIDE = MSB.side
SWITCH_WIDTH = MSB.width
SWITCH_FINGERS = round(MSB.width / branch.FINGER)
EDGE = 100e-12
RISE_AT = 2e-9
HOLD = 80e-9
STEP = 20e-12
PRINTED = ["rise_s", "fall_s", "out_rise_s", "out_fall_s"]


def delays(found):
    """Delays in ns from the measured seconds; a gate node that crosses before Y is refused."""
    result = {}
    for name in PRINTED:
        value = found[name]
        if not math.isfinite(value) or value <= 0:
            raise spice.SimulationError(f"{name} = {value} is not a positive delay")
        result[name.removesuffix("_s") + "_ns"] = value * 1e9
    for edge in ("rise", "fall"):
        if result[f"{edge}_ns"] <= result[f"out_{edge}_ns"]:
            raise spice.SimulationError(f"the gate node {edge}s before Y")
    return result


def report(text):
    found = delays(spice.values(text, PRINTED))
    return [f"{name} = {value:.6g}" for name, value in found.items()]


def simulate(folder, header, netlist, cell="inv_buf"):
    fall_at = RISE_AT + HOLD
    return spice.run_template("inv_buf.sp.j2", folder, header=header, netlist=netlist, cell=cell,
                              branches=BRANCHES, rbias_width=RBIAS_WIDTH,
                              rbias_length=rbias.length_for(RBIAS_OHM, RBIAS_WIDTH),
                              cbias_units=CBIAS_UNITS, cbias_side=CBIAS_SIDE,
                              switch_width=SWITCH_WIDTH, switch_fingers=SWITCH_FINGERS,
                              edge=EDGE, rise_at=RISE_AT, fall_at=fall_at, step=STEP, stop=fall_at + HOLD)


def main(argv=None):
    return common.main(argv, "inv_buf", "inv_buf", "inv_buf delay into the Cvar MSB gate network", simulate, report)


if __name__ == "__main__":
    sys.exit(main())
