"""Composed against direct Zin of all 64 codes of an extracted tunebank at one corner.

python3 doc/studies/sparam_composition.py CORNER NETLIST FOLDER [WORKERS]

The sparam bench composes code v/p from the two-port Y of the codes v/v and
p/p. Here every code is also loaded through the latch and driven at RFP
inside the lumped network with an AC run of its own, one ngspice process a
worker with one thread each, and the two Zin are compared over the band.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from cahtune import figures, sizing, spice
from cahtune.benches import sparam


def main(corner_name, netlist, folder, workers=8):
    corner = spice.CORNERS[corner_name]
    folder = Path(folder).resolve()
    netlist = Path(netlist).resolve()
    network = figures.Network.of(sizing.read_plan())
    codes = [(var, par) for var in range(8) for par in range(8)]
    shares = [codes[index::workers] for index in range(workers)]

    bench = folder / "bench"
    bench.mkdir(parents=True, exist_ok=True)
    header = bench / "header.spice"
    header.write_text(spice.header(corner))
    with ThreadPoolExecutor(max_workers=workers + 1) as pool:
        composed_run = pool.submit(sparam.simulate, bench, header, netlist)
        direct_runs = [pool.submit(sparam.direct, folder / f"direct{index}", corner, netlist, share, network)
                       for index, share in enumerate(shares)]
        y = composed_run.result()
        direct = {}
        for run in direct_runs:
            direct.update(run.result())

    zin, _ = figures.network_zin(network, figures.BAND, figures.compose(y))
    at = figures.index_of(figures.BAND, figures.FREQ)
    rows = []
    for var, par in codes:
        measured = direct[(var, par)][0]
        error = np.abs(zin[var, par] - measured) / np.abs(measured)
        phase = np.abs(np.degrees(np.angle(zin[var, par] / measured)))
        rows.append((float(error.max()), float(phase.max()), var, par, complex(measured[at])))

    real_composed = {(v, p) for v, p in codes if figures.worst_phase(zin[v, p], figures.BAND) <= 8}
    real_direct = {(v, p) for v, p in codes if figures.worst_phase(direct[(v, p)][0], figures.BAND) <= 8}
    worst = max(rows)
    print(f"corner {corner_name}, {len(codes)} codes, band {figures.BAND[0] / 1e9:.2f} to {figures.BAND[-1] / 1e9:.2f} GHz")
    print(f"largest error of |Zin|: {100 * worst[0]:.4f} % at code {worst[2]}/{worst[3]} "
          f"(direct Zin at 2 GHz {worst[4].real:.3f}{worst[4].imag:+.3f}j ohm)")
    phase = max(rows, key=lambda row: row[1])
    print(f"largest phase error: {phase[1]:.4f} deg at code {phase[2]}/{phase[3]}")
    print(f"real codes, composed {len(real_composed)}, direct {len(real_direct)}, "
          f"in one set only: {sorted(real_composed ^ real_direct)}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3], *(int(value) for value in sys.argv[4:5]))
