"""Bias bench: X of the Cvar and Cpar LSB branches and the VDD current of tunebank at three operating points.

The code is set with LD high, so the latch is transparent and every
operating point is decided. Off and active, X sits on the divider of Rx
and Rx2; on or asleep, it sits at VSS.
"""

import math
import sys

from cahtune import spice
from cahtune.benches import common

# the branches of bits 0 and 3 are the only ones of their bit, so their X keeps its schematic name
PROBES = {"var": "xv0_0_x", "par": "xp3_0_x"}
STATES = {"off": {"code": 0, "en": True}, "on": {"code": 7, "en": True}, "sleep": {"code": 7, "en": False}}
PRINTED = ["x_var", "x_par", "idd", "vdd_v"]


def read_state(text, name):
    found = spice.values(text, PRINTED)
    for key, value in found.items():
        if not math.isfinite(value):
            raise spice.SimulationError(f"{key} = {value} at the {name} operating point")
    if not 0.9 < found["vdd_v"] < 1.5:
        raise spice.SimulationError(f"vdd_v = {found['vdd_v']} V at the {name} operating point")
    return found


def report(states):
    """The bench's printed lines from the ngspice output of each operating point."""
    missing = [name for name in STATES if name not in states]
    if missing:
        raise spice.SimulationError(f"no operating point for {', '.join(missing)}")
    found = {name: read_state(states[name], name) for name in STATES}
    lines = []
    for name in STATES:
        lines += [f"x_var_{name}_v = {found[name]['x_var']:.6g}", f"x_par_{name}_v = {found[name]['x_par']:.6g}"]
    lines += [f"idd_off_ua = {found['off']['idd'] * 1e6:.6g}", f"idd_on_ua = {found['on']['idd'] * 1e6:.6g}",
              f"idd_sleep_na = {found['sleep']['idd'] * 1e9:.6g}"]
    return lines


def simulate(folder, header, netlist, cell="tunebank"):
    outputs = {}
    for name, state in STATES.items():
        place = folder / name
        place.mkdir(parents=True, exist_ok=True)
        bits = [(state["code"] >> (bit % 3)) & 1 for bit in range(6)]
        outputs[name] = spice.run_template("tunebank_bias.sp.j2", place, timeout=1200, header=header,
                                           netlist=netlist, cell=cell, probes=PROBES, bits=bits, **state)
    return outputs


def main(argv=None):
    return common.main(argv, "bias", "tunebank", "X bias and VDD current of tunebank", simulate, report)


if __name__ == "__main__":
    sys.exit(main())
