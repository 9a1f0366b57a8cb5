"""Mirror bench: ratio error of the 1:1 mirror with OUT held at VDD/2.

IN takes a fixed reference current through a 0 V ammeter. The ratio error is
100 (Iout/Iin - 1), so a positive figure means OUT carries more than IN.
"""

import math
import sys

from cahtune import spice
from cahtune.benches import common

CURRENT = 10e-6
PRINTED = ["iin", "iout", "vin_v"]


def ratio_error_pct(iin, iout):
    """100 (Iout/Iin - 1) from the two currents, both flowing into the mirror."""
    for name, value in (("iin", iin), ("iout", iout)):
        if not math.isfinite(value) or value <= 0:
            raise spice.SimulationError(f"{name} = {value} A is not a positive current into the mirror")
    return 100 * (iout / iin - 1)


def report(text, current=CURRENT):
    """The bench's printed lines from ngspice's output."""
    found = spice.values(text, PRINTED)
    if not math.isclose(found["iin"], current, rel_tol=1e-3):
        raise spice.SimulationError(f"iin = {found['iin']} A, not the {current} A reference")
    error = ratio_error_pct(found["iin"], found["iout"])
    return [f"iin_ua = {found['iin'] * 1e6:.6g}", f"iout_ua = {found['iout'] * 1e6:.6g}",
            f"vin_v = {found['vin_v']:.6g}", f"ratio_error_pct = {error:.6g}"]


def simulate(folder, header, netlist, cell="mirror", current=CURRENT):
    return spice.run_template("mirror.sp.j2", folder, header=header, netlist=netlist,
                              cell=cell, current=current)


def main(argv=None):
    return common.main(argv, "mirror", "mirror", "ratio error of the mirror cell", simulate, report)


if __name__ == "__main__":
    sys.exit(main())
