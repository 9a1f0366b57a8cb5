"""latch6 bench: codes 21 and 42 loaded, held asleep and read back, and the hold current.

Each output carries a lumped capacitor in place of the input of one inv_buf.
"""

import math
import sys

from cahtune import spice
from cahtune.benches import common, latch_load

CODES = (21, 42)
BITS = latch_load.BITS
OUTPUTS = [f"G{bit}" for bit in range(BITS)] + [f"GB{bit}" for bit in range(BITS)]
PORTS = [f"D{bit}" for bit in range(BITS)] + ["LD", "EN"] + OUTPUTS + ["vdd", "0"]
LOAD_F = 5e-15  # input of one inv_buf
STEP = 50e-12
HIGH, LOW = 0.9, 0.1


def names(phases):
    found = ["vdd_v"]
    for phase in phases:
        found.append(f"hold_{phase.index}")
        for node in OUTPUTS:
            found += [f"{node.lower()}_read_{phase.index}", f"{node.lower()}_asleep_{phase.index}"]
    return found


def read_code(levels, vdd, bits=BITS):
    """The code held in the latch from the levels of G and GB with EN high, bit by bit."""
    code = 0
    for bit in range(bits):
        g, gb = levels[f"G{bit}"], levels[f"GB{bit}"]
        if g >= HIGH * vdd and gb <= LOW * vdd:
            code |= 1 << bit
        elif not (g <= LOW * vdd and gb >= HIGH * vdd):
            raise spice.SimulationError(f"bit {bit} reads G = {g:.3g} V and GB = {gb:.3g} V")
    return code


def check_asleep(levels, vdd):
    """Every G and GB low while EN is low."""
    high = {node: level for node, level in levels.items() if level > LOW * vdd}
    if high:
        node, level = max(high.items(), key=lambda item: item[1])
        raise spice.SimulationError(f"{node} reaches {level:.3g} V while EN is low")


def hold_current(found, phases):
    """Worst mean VDD current of the holds in nA; a hold that feeds the supply is refused."""
    currents = []
    for phase in phases:
        current = -found[f"hold_{phase.index}"] * 1e9
        if not math.isfinite(current) or current <= 0:
            raise spice.SimulationError(f"hold current of code {phase.code} is {current} nA")
        currents.append(current)
    return max(currents)


def report(text, codes=CODES):
    phases = latch_load.schedule(codes)
    found = spice.values(text, names(phases))
    vdd = found["vdd_v"]
    if not 0.5 < vdd < 2.0:
        raise spice.SimulationError(f"VDD reads {vdd} V")
    for phase in phases:
        asleep = {node: found[f"{node.lower()}_asleep_{phase.index}"] for node in OUTPUTS}
        check_asleep(asleep, vdd)
        levels = {node: found[f"{node.lower()}_read_{phase.index}"] for node in OUTPUTS}
        code = read_code(levels, vdd)
        if code != phase.code:
            raise spice.SimulationError(f"code {phase.code} was loaded and {code} read back")
    return [f"hold_na = {hold_current(found, phases):.6g}"]


def simulate(folder, header, netlist, cell="latch6", codes=CODES):
    phases = latch_load.schedule(codes)
    return spice.run_template("latch6.sp.j2", folder, header=header, netlist=netlist, cell=cell,
                              phases=phases, points=latch_load.sources(phases), ports=PORTS, outputs=OUTPUTS,
                              probes={node: node for node in OUTPUTS},
                              load_f=LOAD_F, step=STEP, stop=latch_load.stop(phases), names=names(phases))


def main(argv=None):
    return common.main(argv, "latch6", "latch6", "latch6 load, hold and read-back, and its hold current", simulate, report)


if __name__ == "__main__":
    sys.exit(main())
