"""The compress method over every real code of the extracted tunebank at one corner.

python3 doc/studies/compress_codes.py CORNER FOLDER [NETLIST] takes the sp
points and then drives every real code, in the order of the bench's ranking,
in one ngspice process. It prints each code's drain swing, terminal peak and
shift of X at 10 dBm, its compression at each step and its P-1dB, and then
whether the two codes that the bench drives hold the worst terminal peak,
P-1dB and compression at the top step of them all.
"""

import sys
import time
from pathlib import Path

from cahtune import figures, sizing, spice
from cahtune.benches import compress

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "extracted" / "tunebank.spice"


def main(argv):
    if len(argv) not in (2, 3) or argv[0] not in spice.CORNERS:
        raise SystemExit(f"usage: compress_codes.py CORNER FOLDER [NETLIST], CORNER one of {', '.join(spice.CORNERS)}")
    start = time.monotonic()
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(spice.CORNERS[argv[0]]))
    netlist = Path(argv[2]) if len(argv) == 3 else NETLIST
    network = figures.Network.of(sizing.read_plan())
    run = compress.simulate(folder, header, netlist, network, count=None)
    if run.missing:
        raise SystemExit(f"the netlist lacks {', '.join(run.missing)}")

    print(f"{argv[0]}: {len(run.steps)} codes, {run.rf_ns:.1f} ns of RF, {time.monotonic() - start:.0f} s")
    print("rank  code  swing (V)  peak (V)  X shift (mV)  compression (dB) at "
          + ", ".join(f"{power:g}" for power in compress.POWERS_DBM) + " dBm  P-1dB (dBm)")
    found = []
    for index, ((code, swing), steps) in enumerate(zip(run.ranked, run.steps), 1):
        power, bound = compress.p1db(compress.POWERS_DBM, steps.compression)
        found.append((code, steps.stress[0], power, steps.compression[-1]))
        print(f"{index:4d}  {code[0]}/{code[1]}  {swing:9.4f}  {steps.stress[0]:8.4f}  {steps.x_shift[0] * 1e3:12.2f}  "
              + " ".join(f"{value:6.3f}" for value in steps.compression)
              + f"  {power:.2f}{' (' + bound + ' bound)' if bound else ''}")

    ranked = found[:compress.RANKED]
    peak = max(found, key=lambda row: row[1])
    least = min(found, key=lambda row: row[2])
    most = max(found, key=lambda row: row[3])
    print(f"greatest peak {peak[1]:.4f} V at {peak[0][0]}/{peak[0][1]}; least P-1dB {least[2]:.2f} dBm at "
          f"{least[0][0]}/{least[0][1]}; greatest compression at {compress.POWERS_DBM[-1]:g} dBm {most[3]:.3f} dB "
          f"at {most[0][0]}/{most[0][1]}")
    for name, column, worse in (("peak", 1, max), ("P-1dB", 2, min), ("top-step compression", 3, max)):
        held = worse(row[column] for row in ranked) == worse(row[column] for row in found)
        print(f"the ranked codes {'hold' if held else 'do not hold'} the worst {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
