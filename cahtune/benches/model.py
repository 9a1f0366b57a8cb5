"""Model bench: the Verilog-A view of tunebank against the extracted bank, both in the lumped network.

One ngspice process takes the two-port `sp` points of the extracted bank at
the codes k/k, as the sparam bench does, then sources a second circuit with
the compiled model in the network and loads each of the 64 codes through D
with LD and EN high. Zin of the extracted bank is composed and solved in
Python (cahtune.figures); Zin of the model is read from ngspice.
"""

import math
import sys
from dataclasses import dataclass

import numpy as np

from cahtune import figures, sizing, spice
from cahtune.benches import common, sparam

FREQS = np.array([1.95e9, 2.00e9, 2.05e9])
MODULE = "tunebank"
OSDI = spice.ROOT / "build" / "tunebank.osdi"
DATA = "model.data"
NETWORK_DECK = "model_network.sp"
# per row: frequency and code of each bank, then frequency, real and imaginary part of Zin
COLUMNS = 7


class ModelBenchError(ValueError):
    pass


def model_commands(vdd, data, freqs=FREQS):
    """Control lines that load every code into the model with LD and EN high and write Zin at RFP."""
    lines = ["set appendwrite"]
    for var in range(figures.CODES):
        for par in range(figures.CODES):
            lines += sparam.code_alters((var, par), vdd)
            lines += [f"ac lin {len(freqs)} {freqs[0]:.9g} {freqs[-1]:.9g}",
                      f"let var = real(frequency) * 0 + {var}",
                      f"let par = real(frequency) * 0 + {par}",
                      "let zin = v(rfp) / i(vprobe)",
                      f"wrdata {data} var par zin"]
    return lines + ["unset appendwrite"]


def read_model(text, freqs=FREQS):
    """Zin of the model, shape (8, 8, F), from the rows that model_commands writes; a bad file raises."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise spice.SimulationError(f"{DATA} line {number} is not numbers: {line.strip()[:80]!r}") from None
        if len(values) != COLUMNS or not all(math.isfinite(value) for value in values):
            raise spice.SimulationError(f"{DATA} line {number} has {len(values)} values, not {COLUMNS} finite ones")
        rows.append(values)
    expected = figures.CODES ** 2 * len(freqs)
    if len(rows) != expected:
        raise spice.SimulationError(f"{DATA} has {len(rows)} rows, not {expected}")
    table = np.array(rows).reshape(figures.CODES, figures.CODES, len(freqs), COLUMNS)
    for var in range(figures.CODES):
        for par in range(figures.CODES):
            block = table[var, par]
            if not (np.all(block[:, 1] == var) and np.all(block[:, 3] == par)):
                raise spice.SimulationError(f"{DATA} block {var}/{par} holds code {block[0, 1]:g}/{block[0, 3]:g}")
            for column in (0, 2, 4):
                if not np.allclose(block[:, column], freqs, rtol=0, atol=1.0):
                    raise spice.SimulationError(f"{DATA} block {var}/{par} is not at the frequencies of the bench")
    return table[..., 5] + 1j * table[..., 6]


@dataclass(frozen=True)
class Worst:
    zin_pct: float
    zin_at: tuple       # (var, par, frequency in Hz)
    phase_deg: float
    phase_at: tuple


def compare(model, extracted, freqs=FREQS):
    """The worst relative Zin difference in % and phase difference in degrees over every code and frequency."""
    model, extracted = np.asarray(model, dtype=complex), np.asarray(extracted, dtype=complex)
    shape = (figures.CODES, figures.CODES, len(freqs))
    if model.shape != shape or extracted.shape != shape:
        raise ModelBenchError(f"Zin of shape {model.shape} and {extracted.shape}, not {shape}")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(extracted))) or np.any(extracted == 0):
        raise ModelBenchError("Zin has non-finite or zero values")
    zin = 100 * np.abs(model - extracted) / np.abs(extracted)
    phase = np.degrees(np.abs(np.angle(model / extracted)))

    def at(errors):
        var, par, point = np.unravel_index(int(np.argmax(errors)), errors.shape)
        return (int(var), int(par), float(freqs[point]))

    return Worst(float(zin.max()), at(zin), float(phase.max()), at(phase))


def network_deck(folder, vdd, network):
    """The second circuit: the compiled model in the lumped network, written into folder."""
    return spice.render("model_network.sp.j2", folder / NETWORK_DECK, vdd=f"{vdd:g}", module=MODULE,
                        **network.elements())


def read_written(folder, name, reader, *args):
    if not (folder / name).is_file():
        raise spice.SimulationError(f"ngspice wrote no {name}")
    return reader((folder / name).read_text(), *args)


def simulate(run, cell, network, osdi=None):
    """Y of the extracted codes k/k at FREQS, (8, F, 2, 2), and Zin of the model, (8, 8, F)."""
    vdd = spice.header_vdd(run.header)
    for name in (sparam.DATA, DATA):
        (run.folder / name).unlink(missing_ok=True)
    network_deck(run.folder, vdd, network)
    control = (sparam.sp_commands(vdd, sparam.DATA, FREQS) + [f"source {NETWORK_DECK}"]
               + model_commands(vdd, DATA))
    deck = spice.render("sparam.sp.j2", run.folder / "model.sp", header=run.header, netlist=run.netlist, cell=cell,
                        control=control, logic=common.LOGIC_NETS, open_ohm=f"{common.OPEN_OHM:g}")
    spice.run(deck, timeout=1800, osdi=[osdi or OSDI])
    y = read_written(run.folder, sparam.DATA, sparam.read_data, FREQS)
    return y, read_written(run.folder, DATA, read_model)


def simulate_model(folder, vdd, network, osdi=None):
    """Zin of the model alone, (8, 8, F), in a process of its own, for checks outside the bench."""
    (folder / DATA).unlink(missing_ok=True)
    network_deck(folder, vdd, network)
    deck = folder / "model_only.sp"
    deck.write_text("* tunebank model in the lumped network\n.control\n"
                    + "".join(f"{line}\n" for line in [f"source {NETWORK_DECK}"] + model_commands(vdd, DATA))
                    + ".endc\n.end\n")
    spice.run(deck, timeout=600, osdi=[osdi or OSDI])
    return read_written(folder, DATA, read_model)


def report(worst, seconds):
    notes = [f"worst Zin difference {worst.zin_pct:.4f} % at {worst.zin_at[0]}/{worst.zin_at[1]}, "
             f"{worst.zin_at[2] / 1e9:.2f} GHz",
             f"worst phase difference {worst.phase_deg:.4f} deg at {worst.phase_at[0]}/{worst.phase_at[1]}, "
             f"{worst.phase_at[2] / 1e9:.2f} GHz"]
    lines = [f"zin_error_pct = {worst.zin_pct:.6g}", f"phase_error_deg = {worst.phase_deg:.6g}",
             f"seconds = {seconds:.1f}"]
    return lines, notes


def measure(run, cell, elapsed):
    network = figures.Network.of(sizing.read_plan())
    y, model = simulate(run, cell or "tunebank", network)
    extracted, _ = figures.network_zin(network, FREQS, figures.compose(y))
    return report(compare(model, extracted), elapsed())


def main(argv=None):
    return common.timed_main(argv, "model", "the Verilog-A view of tunebank against the extracted bank", measure,
                             (ModelBenchError, figures.FigureError, sizing.SizingError), "model_codes.txt")


if __name__ == "__main__":
    sys.exit(main())
