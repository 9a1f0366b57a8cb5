"""Switch bench: Ron x Coff of the nsw cell at 2 GHz.

Ron is Re(Z) into D with the gate at VDD and D at 0 V. Coff is -1/(w Im(Z))
into D with the gate at 0 V and D at VDD/2, the level that the bias network
holds on the drain of an off branch. S and B sit at 0 V in both states.
"""

import math
import sys

from cahtune import spice
from cahtune.benches import common

FREQ = 2e9
PRINTED = ["zon_re", "zon_im", "zoff_re", "zoff_im"]


def ron_coff(zon, zoff, freq=FREQ):
    """Return (ron_ohm, coff_f, product_s) from the on and off impedances into D."""
    for z in (zon, zoff):
        if not all(math.isfinite(part) for part in (z.real, z.imag)):
            raise spice.SimulationError(f"impedance {z} is not finite")
    if zon.real <= 0:
        raise spice.SimulationError(f"on resistance {zon.real} ohm is not positive")
    if zoff.imag >= 0:
        raise spice.SimulationError(f"off impedance {zoff} is not capacitive")
    if abs(zon) >= abs(zoff):
        raise spice.SimulationError(f"on impedance {abs(zon):.3g} ohm is not below off {abs(zoff):.3g} ohm")
    coff = -1 / (2 * math.pi * freq * zoff.imag)
    return zon.real, coff, zon.real * coff


def report(text):
    """The bench's printed lines from ngspice's output."""
    found = spice.values(text, PRINTED)
    ron, coff, product = ron_coff(complex(found["zon_re"], found["zon_im"]),
                                  complex(found["zoff_re"], found["zoff_im"]))
    return [f"ron_ohm = {ron:.6g}", f"coff_ff = {coff * 1e15:.6g}", f"ron_coff_fs = {product * 1e15:.6g}"]


def simulate(folder, header, netlist, cell="nsw"):
    return spice.run_template("switch.sp.j2", folder, header=header, netlist=netlist,
                              cell=cell, freq=FREQ)


def main(argv=None):
    return common.main(argv, "switch", "nsw", "Ron x Coff of nsw at 2 GHz", simulate, report)


if __name__ == "__main__":
    sys.exit(main())
