"""Sparam bench: the small-signal figures of tunebank in the lumped network, over all 64 codes.

One ngspice process loads the eight codes k/k through the latch (LD and EN
high) and takes a two-port `sp` analysis at each, RFV as port 1 and RFP as
port 2. The 64 codes are composed from those eight points and the network is
solved in Python (cahtune.figures).
"""

import math
import sys
from pathlib import Path

import numpy as np
import skrf

from cahtune import figures, sizing, spice
from cahtune.benches import common

CODES = range(figures.CODES)
DATA = "sparam.data"
# per row: frequency and code, then frequency, real and imaginary part of Y11, Y12, Y21 and Y22
COLUMNS = 14


def read_data(text, freq=figures.BAND):
    """Two-port Y of the codes k/k, shape (8, F, 2, 2), from the rows that the deck writes."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise spice.SimulationError(f"{DATA} line {number} is not numbers: {line.strip()[:80]!r}") from None
        if len(values) != COLUMNS or not all(math.isfinite(value) for value in values):
            raise spice.SimulationError(f"{DATA} line {number} has {len(values)} values, not {COLUMNS} finite ones")
        rows.append(values)

    expected = figures.CODES * len(freq)
    if len(rows) != expected:
        raise spice.SimulationError(f"{DATA} has {len(rows)} rows, not {expected}")
    table = np.array(rows).reshape(figures.CODES, len(freq), COLUMNS)
    for code in CODES:
        block = table[code]
        if not np.all(block[:, 1] == code):
            raise spice.SimulationError(f"{DATA} block {code} holds code {block[0, 1]:g}")
        for column in (0, 2, 5, 8, 11):
            if not np.allclose(block[:, column], freq, rtol=0, atol=1.0):
                raise spice.SimulationError(f"{DATA} block {code} is not at the frequencies of the band")

    y = np.empty((figures.CODES, len(freq), 2, 2), dtype=complex)
    for (row, column), start in zip([(0, 0), (0, 1), (1, 0), (1, 1)], (3, 6, 9, 12)):
        y[:, :, row, column] = table[:, :, start] + 1j * table[:, :, start + 1]
    return y


def code_alters(code, vdd):
    """alter lines of the sources on D0 to D5 for the code (var, par)."""
    return [f"alter vd{bit} dc={vdd if level else 0}" for bit, level in enumerate(common.code_bits(code))]


def enabled_alters(code, vdd):
    """The code on D0 to D5, and the logic holds at its levels with EN high."""
    return code_alters(code, vdd) + common.logic_hold_alters(common.code_bits(code), True, vdd)


def sp_commands(vdd, data, freq=figures.BAND):
    """Control lines of the two-port sp at the codes k/k, appended to data in the rows that read_data takes."""
    lines = ["set numdgt=10", "set appendwrite"]
    for code in CODES:
        lines += enabled_alters((code, code), vdd)
        lines += [f"sp lin {len(freq)} {freq[0]:.9g} {freq[-1]:.9g}",
                  f"let code = real(frequency) * 0 + {code}",
                  f"wrdata {data} code Y_1_1 Y_1_2 Y_2_1 Y_2_2"]
    return lines + ["unset appendwrite"]


def simulate(folder, header, netlist, cell="tunebank"):
    """Y of the eight codes k/k from one ngspice run, shape (8, F, 2, 2)."""
    data = folder / DATA
    data.unlink(missing_ok=True)
    freq = figures.BAND
    spice.run_template("sparam.sp.j2", folder, timeout=1800, header=header, netlist=netlist, cell=cell,
                       control=sp_commands(spice.header_vdd(header), data.name, freq), logic=common.LOGIC_NETS,
                       open_ohm=f"{common.OPEN_OHM:g}")
    if not data.is_file():
        raise spice.SimulationError(f"ngspice wrote no {DATA}")
    return read_data(data.read_text(), freq)


def direct(folder, corner, netlist, codes, network=None, freq=figures.BAND, cell="tunebank"):
    """AC runs of the extracted bank at a corner, one ngspice process, as a check of the composition.

    With a network, each code v/p is driven at RFP inside it, and the result is
    {(v, p): (Zin over freq, P(RFP), P(RL))}; without, the Cvar code v alone is
    driven at RFV with RFP shorted, and the result is {v: Y11 over freq}.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    data = folder / "direct.data"
    data.unlink(missing_ok=True)
    lumped = network.elements() if network else {}
    codes = [(code, 0) if isinstance(code, int) else tuple(code) for code in codes]
    spice.run_template("tunebank_direct.sp.j2", folder, timeout=3600, header=header, netlist=netlist, cell=cell,
                       vdd=corner.vdd, network=bool(network), codes=codes, points=len(freq), fstart=freq[0], fstop=freq[-1],
                       data=data.name, **lumped)
    if not data.is_file():
        raise spice.SimulationError("ngspice wrote no direct.data")
    return read_direct(data.read_text(), codes, bool(network), freq)


def read_direct(text, codes, network, freq=figures.BAND):
    """The result of direct() from the rows that its deck writes; a missing, short or garbled file raises."""
    try:
        table = np.array([[float(word) for word in line.split()] for line in text.splitlines() if line.strip()])
    except ValueError as error:
        raise spice.SimulationError(f"direct.data is not numbers: {error}") from None
    width = 11 if network else 5
    if table.shape != (len(codes) * len(freq), width) or not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"direct.data of shape {table.shape} for {len(codes)} codes")
    found = {}
    for (var, par), block in zip(codes, table.reshape(len(codes), len(freq), width)):
        in_order = np.allclose(block[:, 0], freq, rtol=0, atol=1.0) and np.all(block[:, 1] == var)
        if network:
            in_order = in_order and np.all(block[:, 3] == par)
        if not in_order:
            raise spice.SimulationError(f"direct.data block of code {var}/{par} is out of order")
        if network:
            found[(var, par)] = (block[:, 5] + 1j * block[:, 6], block[:, 8], block[:, 10])
        else:
            found[var] = block[:, 3] + 1j * block[:, 4]
    return found


def write_touchstone(folder, freq, y, network):
    """The bank's two-port at the codes k/k, and Zin of every code in the network, as Touchstone files.

    The files hold S parameters against 50 ohm, because scikit-rf 2.3 reads its
    own Y-form files back scaled by the reference impedance.
    """
    place = folder / "touchstone"
    place.mkdir(exist_ok=True)
    frequency = skrf.Frequency.from_f(freq, unit="Hz")
    for code in CODES:
        bank = skrf.Network(frequency=frequency, s=skrf.network.y2s(y[code], 50.0), z0=50.0)
        bank.write_touchstone(f"bank_{code}_{code}", dir=place)
    zin, _ = figures.network_zin(network, freq, figures.compose(y))
    for var in CODES:
        for par in CODES:
            z = zin[var, par][:, None, None]
            port = skrf.Network(frequency=frequency, s=skrf.network.z2s(z, 50.0), z0=50.0)
            port.write_touchstone(f"zin_{var}_{par}", dir=place)


def read_network(path):
    """One Touchstone file as a scikit-rf Network; a missing or damaged file raises, naming it."""
    if not Path(path).is_file():
        raise spice.SimulationError(f"no Touchstone file {path}")
    try:
        return skrf.Network(str(path))
    except Exception as error:   # scikit-rf raises many kinds on a damaged file
        raise spice.SimulationError(f"Touchstone file {path} cannot be read: {error}") from None


def read_touchstone(place):
    """(freq, Y of the eight codes k/k) from the bank files that write_touchstone put in place.

    A missing or damaged file raises, naming it.
    """
    networks = [read_network(Path(place) / f"bank_{code}_{code}.s2p") for code in CODES]
    freq = networks[0].f
    if any(network.f.shape != freq.shape or not np.allclose(network.f, freq) for network in networks):
        raise spice.SimulationError(f"the bank files in {place} are not at the same frequencies")
    try:
        return figures.bank(freq, np.array([network.y for network in networks]))
    except figures.FigureError as error:
        raise spice.SimulationError(f"{place}: {error}") from None


def code_table(found):
    lines = ["real codes (var/par), Re(Zin) at 2 GHz, worst phase over the band, loss at 2 GHz"]
    lines += [f"  {v}/{p}  {re:8.3f} ohm  {phase:5.2f} deg  {loss:5.3f} dB" for v, p, re, phase, loss in found.real]
    return lines


def report(found, seconds):
    """The printed figures; the notes go to standard error."""
    notes = code_table(found)
    bank, step = found.worst_step
    notes.append(f"least bit Q at D{found.least_bit}, worst step {step - 1} to {step} of the {bank} bank, "
                 f"il_db at {found.loss_code[0]}/{found.loss_code[1]}")
    notes.append("bit Q, D0 to D5: " + ", ".join(f"{q:.3f}" for q in found.bit_qs))
    notes += [figures.merit_note("var", found.fom_var), figures.merit_note("par", found.fom_par)]
    if found.stand_in:
        notes.append(f"no real code: il_db taken at {found.loss_code[0]}/{found.loss_code[1]}, "
                     "the code of least worst-case phase")
    lines = [f"real_codes = {found.real_codes}", f"tuning_ratio = {found.tuning_ratio:.6g}",
             f"q_var = {found.q_var:.6g}", f"q_par = {found.q_par:.6g}", f"bit_q = {found.bit_q:.6g}",
             f"cap_dnl = {found.cap_dnl:.6g}", f"il_db = {found.il_db:.6g}", f"fom_var = {found.fom_var:.6g}",
             f"fom_par = {found.fom_par:.6g}", f"seconds = {seconds:.1f}"]
    return lines, notes


def measure(run, cell, elapsed):
    y = simulate(run.folder, run.header, run.netlist, cell or "tunebank")
    network = figures.Network.of(sizing.read_plan())
    found = figures.figures(figures.BAND, y, network)
    write_touchstone(run.folder, figures.BAND, y, network)
    return report(found, elapsed())


def main(argv=None):
    return common.timed_main(argv, "sparam", "small-signal figures of tunebank in the lumped network", measure,
                             (figures.FigureError, sizing.SizingError), "sparam_codes.txt")


if __name__ == "__main__":
    sys.exit(main())
