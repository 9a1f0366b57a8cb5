"""Bit and bank Q of the Cvar bank of an extracted tunebank at one corner, from Y11 at RFV at 2 GHz.

python3 doc/studies/tunebank_bits.py CORNER NETLIST FOLDER. This is a study
run outside signoff, with RFP shorted; the sparam bench takes its place.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cahtune import spice

HERE = Path(__file__).resolve().parent
CODES = (0, 1, 2, 4, 7)


def y11(code, corner, netlist, folder):
    place = Path(folder) / f"code{code}"
    place.mkdir(parents=True, exist_ok=True)
    header = place / "header.spice"
    header.write_text(spice.header(spice.CORNERS[corner]))
    bits = [(code >> bit) & 1 if bit < 3 else 0 for bit in range(6)]
    deck = spice.render("tunebank_y11.sp.j2", place / "tunebank_y11.sp", search=HERE, header=header,
                        netlist=Path(netlist).resolve(), cell="tunebank", code=code, bits=bits)
    found = spice.values(spice.run(deck, timeout=1200), ["g", "b"])
    return complex(found["g"], found["b"])


def main(corner, netlist, folder):
    with ThreadPoolExecutor(max_workers=3) as pool:
        found = dict(zip(CODES, pool.map(lambda code: y11(code, corner, netlist, folder), CODES)))
    for code in CODES[1:-1]:
        step = found[code] - found[0]
        print(f"bit of code {code}: Q = {step.imag / step.real:.3f}")
    print(f"bank at code 7: Q = {found[7].imag / found[7].real:.3f}")


if __name__ == "__main__":
    main(*sys.argv[1:4])
