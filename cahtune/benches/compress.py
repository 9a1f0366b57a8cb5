"""Compress bench: input P-1dB and switch stress of tunebank in the lumped network.

One ngspice process takes the two-port `sp` analysis of the eight codes k/k,
as the sparam bench does, and the 64 codes are composed and solved in
Python. The real codes are ranked by the peak swing that 10 dBm puts on the
drains of their off switches, and the two highest are driven in a transient
at RFV and RFP by voltage sources that step the available power from 10 to
20 dBm. The fundamental currents of each step give the large-signal Y of the
bank, and the lumped network gives the gain with it.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cahtune import figures, sizing, spice, tpmn
from cahtune.benches import common, sparam
from cahtune.layout import tunebank

FREQ = figures.FREQ
PERIOD = 1 / FREQ
# 10 dBm carries the stress and the level of X, and 20 dBm the bound. 16 dBm splits the span where a crossing is
# interpolated. Steps of 10, 14, 17 and 20 dBm gave the same figures.
POWERS_DBM = (10.0, 16.0, 20.0)
REFERENCE_DBM = POWERS_DBM[0]
STEP_PERIODS = 2
WINDOW_PERIODS = 1
# keep this even, because each step starts a trapezoidal ringing whose sign alternates from point to point, and it
# drops out of the fundamental only over an even count of points
SAMPLES_PER_PERIOD = 24
TIME_STEP = PERIOD / SAMPLES_PER_PERIOD
RANKED = 2
COMPRESSION_DB = 1.0
# series resistance of an sp port source during the transient, so the drive reaches the port unloaded
PORT_Z0_TRANSIENT = 1e-6
PORTS = {"var": "rfv", "par": "rfp"}
SOURCES = {"var": "vrv", "par": "vrp"}
SWITCHES = [(bank, tunebank.net_names(bank, bit, index)) for bank, bit, index in tunebank.branches()]


class CompressError(ValueError):
    pass


# drive and ranking

def port_voltages(network, y2, power_dbm):
    """(Zin, V at RFV, V at RFP) as peak phasors for power_dbm available from a source of Re(Zin).

    y2 is the bank's 2 x 2 Y at 2 GHz, port 1 RFV and port 2 RFP.
    """
    y2 = np.asarray(y2, dtype=complex)
    zin, _, ratio = tpmn.solve(network.transformer, network.c2, network.rl, FREQ, network.l3, network.q3,
                               y2[0, 0], (y2[0, 1] + y2[1, 0]) / 2, y2[1, 1])
    zin, ratio = complex(np.ravel(zin)[0]), complex(np.ravel(ratio)[0])
    if not (math.isfinite(zin.real) and zin.real > 0):
        raise CompressError(f"Zin of {zin} has no positive real part to match")
    emf = math.sqrt(8 * zin.real * 10 ** (power_dbm / 10) * 1e-3)
    rfp = emf * zin / (zin + zin.real)
    return zin, rfp * ratio, rfp


def drain_fractions(freq, y):
    """Part of the swing on its RF port that reaches X of an off branch, for each bank.

    An off branch is its capacitor in series with the capacitance at X, so the
    fraction is 1 - C(0)/C(7) of the bank at its own port.
    """
    found = {}
    for name in figures.BANKS:
        c = figures.capacitances(freq, y, name)
        if not (np.all(np.isfinite(c)) and 0 < c[0] < c[-1]):
            raise CompressError(f"the {name} bank has C(0) = {c[0]:.4g} F and C(7) = {c[-1]:.4g} F")
        found[name] = 1 - c[0] / c[-1]
    return found


def drain_swing(code, voltages, fractions):
    """Peak swing on the drains of the off switches of code (v, p), 0 when every switch is on."""
    swing = 0.0
    for name, bank_code, port in zip(figures.BANKS, code, voltages):
        if bank_code < figures.CODES - 1:
            swing = max(swing, fractions[name] * abs(port))
    return swing


def rank(swings, count=RANKED):
    """The codes of the count greatest swings (every code for None), a dict of code -> volts; ties go to the lower code."""
    if not swings:
        raise CompressError("no code to rank")
    return sorted(swings, key=lambda code: (-swings[code], code))[:count]


def candidates(zin, freq):
    """The real codes, or the code of least worst-case phase, and whether that one stands in."""
    worst = figures.worst_phase(zin, freq)
    mask = figures.real_mask(worst)
    if mask.any():
        return [tuple(int(i) for i in code) for code in np.argwhere(mask)], False
    return [figures.least_phase_code(worst)], True


def delays(rfv, rfp, freq=FREQ):
    """Delays of the two sine sources, (RFV, RFP), that give the phases of the phasors rfv and rfp.

    A source A sin(w (t - td)) has the phasor -j A exp(-j w td). Only the phase
    between the ports matters, so the port that lags is delayed by at most
    half a period and the other starts at once, both from 0 V.
    """
    period = 1 / freq
    raw = [((-math.pi / 2 - np.angle(v)) / (2 * math.pi * freq)) % period for v in (rfv, rfp)]
    apart = (raw[0] - raw[1] + period / 2) % period - period / 2
    return (apart, 0.0) if apart >= 0 else (0.0, -apart)


@dataclass(frozen=True)
class Drive:
    code: tuple
    zin: complex            # small-signal Zin at 2 GHz
    y: np.ndarray           # small-signal 2 x 2 Y at 2 GHz
    amplitudes: dict        # bank -> peak volts at its port at each power
    delay: dict             # bank -> seconds of delay of its port

    @property
    def stop(self):
        return min(self.delay.values()) + len(POWERS_DBM) * STEP_PERIODS * PERIOD

    def window(self, step):
        """(start, stop) of the last WINDOW_PERIODS periods of a power step at the port that leads.

        The lagging port reaches the step at most half a period later, so it
        has settled for at least half a period when the window opens.
        """
        stop = min(self.delay.values()) + (step + 1) * STEP_PERIODS * PERIOD
        return stop - WINDOW_PERIODS * PERIOD, stop

    def reference_end(self):
        """End of the first step at the port that leaves it first."""
        return min(self.delay.values()) + STEP_PERIODS * PERIOD


def drive_for(network, code, y2):
    zin, rfv, rfp = port_voltages(network, y2, 0.0)
    delay = dict(zip(figures.BANKS, delays(rfv, rfp)))
    scale = [10 ** (power / 20) for power in POWERS_DBM]
    amplitudes = {"var": [abs(rfv) * s for s in scale], "par": [abs(rfp) * s for s in scale]}
    return Drive(code, zin, np.asarray(y2, dtype=complex), amplitudes, delay)


def drive_alters(drive):
    """alter lines of the series sine sources of both ports: each step adds its rise in amplitude."""
    lines = []
    for name in figures.BANKS:
        previous = 0.0
        for step, amplitude in enumerate(drive.amplitudes[name]):
            start = drive.delay[name] + step * STEP_PERIODS * PERIOD
            lines.append(f"alter @{SOURCES[name]}{step}[sin] = [ 0 {amplitude - previous:.9g} {FREQ:.9g} {start:.9g} ]")
            previous = amplitude
    return lines


# waveforms

def fundamental(time_points, values, freq=FREQ, periods=WINDOW_PERIODS):
    """Peak phasor of the component at freq, from samples evenly spaced over exactly periods periods.

    The samples are taken at their own times, so two signals of one window
    keep their phase to each other; the last sample closes the window and is
    left out.
    """
    time_points, values = np.asarray(time_points, dtype=float), np.asarray(values, dtype=float)
    if time_points.ndim != 1 or time_points.shape != values.shape or time_points.size < 8 * periods + 1:
        raise CompressError(f"{time_points.size} samples are too few for {periods} periods")
    if not (np.all(np.isfinite(time_points)) and np.all(np.isfinite(values))):
        raise CompressError("the window has non-finite samples")
    spacing = np.diff(time_points)
    step = (time_points[-1] - time_points[0]) / (time_points.size - 1)
    if np.max(np.abs(spacing - step)) > 1e-3 * step:
        raise CompressError("the samples are not evenly spaced")
    if abs((time_points[-1] - time_points[0]) * freq - periods) > 1e-6 * periods:
        raise CompressError(f"the window of {(time_points[-1] - time_points[0]) * 1e9:.4g} ns "
                            f"is not {periods} periods at {freq:.4g} Hz")
    return common.phasor(values[:-1], periods) * np.exp(-2j * math.pi * freq * time_points[0])


def large_signal_y(voltages, currents, y12):
    """2 x 2 Y from the fundamental port voltages and currents, keeping the small-signal coupling y12."""
    (v1, v2), (i1, i2) = voltages, currents
    if v1 == 0 or v2 == 0:
        raise CompressError("a port is not driven")
    return np.array([[(i1 - y12 * v2) / v1, y12], [y12, (i2 - y12 * v1) / v2]])


def gain_db(network, y2, source):
    """Transducer gain in dB into RL from a source of resistance source (ohm) at RFP."""
    y2 = np.asarray(y2, dtype=complex)
    zin, loss, _ = tpmn.solve(network.transformer, network.c2, network.rl, FREQ, network.l3, network.q3,
                              y2[0, 0], (y2[0, 1] + y2[1, 0]) / 2, y2[1, 1])
    zin, loss = complex(np.ravel(zin)[0]), float(np.ravel(loss)[0])
    if not (math.isfinite(loss) and zin.real > 0):
        raise CompressError(f"the network has Zin {zin} and loss {loss} dB")
    delivered = 4 * source * abs(zin / (zin + source)) ** 2 * (1 / zin).real
    return 10 * math.log10(delivered) - loss


def p1db(powers, compression, limit=COMPRESSION_DB):
    """(power, bound) at which compression first reaches limit, interpolated between steps.

    bound is "" for a crossing, "upper" when the lowest step is already past
    the limit and "lower" when no step reaches it; steps may come in any order.
    """
    powers, compression = [float(p) for p in powers], [float(c) for c in compression]
    if len(powers) != len(compression):
        raise CompressError(f"{len(compression)} compressions for {len(powers)} steps")
    pairs = sorted(zip(powers, compression))
    if len(pairs) < 2 or len({p for p, _ in pairs}) != len(pairs):
        raise CompressError(f"P-1dB needs two or more distinct steps, not {pairs!r}")
    if not all(math.isfinite(p) and math.isfinite(c) for p, c in pairs):
        raise CompressError(f"non-finite compression in {pairs!r}")
    if pairs[0][1] >= limit:
        return pairs[0][0], "upper"
    for (p0, c0), (p1, c1) in zip(pairs, pairs[1:]):
        if c1 >= limit:
            return p0 + (limit - c0) / (c1 - c0) * (p1 - p0), ""
    return pairs[-1][0], "lower"


def least_p1db(found):
    """(code, power, bound) of the least P-1dB over codes, from a dict of code -> (power, bound)."""
    if not found:
        raise CompressError("no code was driven")
    code = min(found, key=lambda key: (found[key][0], key))
    return (code,) + tuple(found[code])


def terminal_peak(x, gate):
    """Greatest absolute voltage between two terminals of a switch whose source is at VSS."""
    return max(common.terminal_peaks(x, gate).values())


# simulation

@dataclass(frozen=True)
class Record:
    """One transient, linearised: time and named columns."""
    time: np.ndarray
    columns: dict

    def window(self, start, stop):
        chosen = (self.time >= start - TIME_STEP / 4) & (self.time <= stop + TIME_STEP / 4)
        return self.time[chosen], {name: values[chosen] for name, values in self.columns.items()}


def probes(netlist_text, switches=SWITCHES):
    """The labelled X and switch gate nets that the netlist holds, and the names of those it lacks.

    A gate shorted to VSS, as in a fault, takes the name VSS in the extraction.
    """
    words = set(netlist_text.lower().split())
    present, missing = [], []
    for _, nets in switches:
        for kind in ("x", "gate"):
            (present if nets[kind] in words else missing).append(nets[kind])
    return present, missing


def record_names(nets):
    return ["v(rfv)", "v(rfp)", "i(vrv)", "i(vrp)"] + [f"v(x1.{net})" for net in nets]


def read_record(text, names, stop, step=TIME_STEP):
    """A transient written by wrdata with one time column and vector names; anything else raises."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise CompressError("the transient record is empty")
    head = lines[0].split()
    if head != ["time"] + names:
        raise CompressError(f"the transient record holds {head[:6]}..., not time and the {len(names)} probes")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise CompressError(f"the transient record is not numbers: {error}") from None
    expected = round(stop / step) + 1
    if table.ndim != 2 or table.shape != (expected, len(names) + 1):
        raise CompressError(f"the transient record has shape {table.shape}, not ({expected}, {len(names) + 1})")
    if not np.all(np.isfinite(table)):
        raise CompressError("the transient record has non-finite values")
    return Record(table[:, 0], dict(zip(names, table[:, 1:].T)))


@dataclass(frozen=True)
class Steps:
    """What one code's transient gives at each power step."""
    code: tuple
    compression: list       # dB below small-signal gain at each power of POWERS_DBM
    y_first: np.ndarray     # large-signal Y at the first step
    stress: tuple           # (volts, switch name) over the first step
    x_shift: tuple          # (volts, net) of the greatest mean shift of X over the first step


def analyse(network, drive, record, switches=SWITCHES):
    """Compression at each step, and the stress and shift of X at the first, from one code's record.

    The stress is None unless the record holds the X and gate of every switch.
    """
    small = gain_db(network, drive.y, drive.zin.real)
    compression, y_first = [], None
    for step, _ in enumerate(POWERS_DBM):
        times, waves = record.window(*drive.window(step))
        voltages = [fundamental(times, waves[f"v({PORTS[name]})"]) for name in figures.BANKS]
        currents = [-fundamental(times, waves[f"i({SOURCES[name]})"]) for name in figures.BANKS]
        y_large = large_signal_y(voltages, currents, drive.y[0, 1])
        compression.append(small - gain_db(network, y_large, drive.zin.real))
        if step == 0:
            y_first = y_large

    def wave(net):
        return record.columns.get(f"v(x1.{net})")

    first = record.time <= drive.reference_end() + TIME_STEP / 4
    peaks = {nets["x"].removesuffix("_x"): terminal_peak(wave(nets["x"])[first], wave(nets["gate"])[first])
             for _, nets in switches if wave(nets["x"]) is not None and wave(nets["gate"]) is not None}
    stress = None
    if len(peaks) == len(switches):
        worst = max(peaks, key=lambda name: (peaks[name], name))
        stress = (peaks[worst], worst)

    start, stop = drive.window(0)
    window = (record.time >= start - TIME_STEP / 4) & (record.time < stop - TIME_STEP / 4)
    shifts = {nets["x"]: float(np.mean(wave(nets["x"])[window])) - float(wave(nets["x"])[0])
              for _, nets in switches if wave(nets["x"]) is not None}
    if not shifts:
        raise CompressError("the record holds no X")
    moved = max(shifts, key=lambda name: (abs(shifts[name]), name))
    return Steps(drive.code, compression, y_first, stress, (shifts[moved], moved))


def transient_commands(drive, vdd, data, names, alters=None, stop=None):
    lines = sparam.enabled_alters(drive.code, vdd) + (alters if alters is not None else drive_alters(drive))
    lines += [f"save {' '.join(names)}",
              f"tran {TIME_STEP:.9g} {stop or drive.stop:.9g} 0 {TIME_STEP:.9g}",
              "linearize", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {data} {' '.join(names)}", "unset wr_singlescale", "unset wr_vecnames"]
    return lines


def render(folder, header, netlist, cell):
    return spice.render("compress.sp.j2", Path(folder) / "compress.sp", header=header, netlist=netlist, cell=cell,
                        steps=len(POWERS_DBM), freq=FREQ, logic=common.LOGIC_NETS, open_ohm=f"{common.OPEN_OHM:g}")


def transient(session, folder, drive, vdd, nets, alters=None, stop=None):
    """Run one code's transient in an open session and read its record of the ports and the nets.

    alters and stop replace the drive's sources and length, for tests of the method.
    """
    data = Path(folder) / f"compress_{drive.code[0]}_{drive.code[1]}.data"
    data.unlink(missing_ok=True)
    names = record_names(nets)
    session.command(transient_commands(drive, vdd, data.name, names, alters, stop))
    if not data.is_file():
        raise spice.SimulationError(f"ngspice wrote no {data.name}")
    return read_record(data.read_text(), names, stop or drive.stop)


@dataclass(frozen=True)
class Result:
    y: np.ndarray           # (8, F, 2, 2) of the codes k/k
    ranked: list            # (code, drain swing) of the driven codes
    stand_in: bool
    steps: list             # Steps of each driven code
    missing: list           # labelled nets that the netlist lacks
    operating_points: int
    rf_ns: float


def simulate(folder, header, netlist, network, cell="tunebank", count=RANKED):
    folder = Path(folder)
    vdd = spice.header_vdd(header)
    nets, missing = probes(Path(netlist).read_text())
    deck = render(folder, header, netlist, cell)
    data = folder / sparam.DATA
    data.unlink(missing_ok=True)
    with spice.Session(deck, timeout=3600) as session:
        session.command(sparam.sp_commands(vdd, data.name))
        if not data.is_file():
            raise spice.SimulationError(f"ngspice wrote no {sparam.DATA}")
        y = sparam.read_data(data.read_text())
        drives, swings, stand_in = plan_drives(network, y, count)
        session.command([f"alter @{source}[z0] = {PORT_Z0_TRANSIENT}" for source in SOURCES.values()])
        steps = [analyse(network, drive, transient(session, folder, drive, vdd, nets)) for drive in drives]
    ranked = [(drive.code, swings[drive.code]) for drive in drives]
    return Result(y, ranked, stand_in, steps, missing, figures.CODES + len(drives),
               sum(drive.stop for drive in drives) * 1e9)


def plan_drives(network, y, count=RANKED):
    """The drives of the ranked codes, the drain swing of every candidate at 10 dBm, and the stand-in flag.

    count=None drives every candidate, in ranked order.
    """
    freq, y = figures.bank(figures.BAND, y)
    composed = figures.compose(y)
    zin, _ = figures.network_zin(network, freq, composed)
    codes, stand_in = candidates(zin, freq)
    at = figures.index_of(freq, FREQ)
    fractions = drain_fractions(freq, y)
    swings = {}
    for code in codes:
        _, rfv, rfp = port_voltages(network, composed[code][at], REFERENCE_DBM)
        swings[code] = drain_swing(code, (rfv, rfp), fractions)
    return [drive_for(network, code, composed[code][at]) for code in rank(swings, count)], swings, stand_in


def report(run, seconds):
    """The printed figures and the notes for standard error."""
    found = {}
    notes = []
    if run.stand_in:
        code = run.ranked[0][0]
        notes.append(f"no real code: compress driven at {code[0]}/{code[1]}, the code of least worst-case phase")
    notes.append("driven codes (var/par), drain swing at 10 dBm, compression in dB at "
                 + ", ".join(f"{p:g}" for p in POWERS_DBM) + " dBm")
    for (code, swing), steps in zip(run.ranked, run.steps):
        found[code] = p1db(POWERS_DBM, steps.compression)
        notes.append(f"  {code[0]}/{code[1]}  {swing:.4f} V  " + " ".join(f"{c:6.3f}" for c in steps.compression)
                     + f"  P-1dB {found[code][0]:.2f} dBm" + (f" ({found[code][1]} bound)" if found[code][1] else ""))
    code, power, bound = least_p1db(found)
    if bound == "lower":
        notes.append(f"p1db_dbm is a lower bound: no step of {code[0]}/{code[1]} reached {COMPRESSION_DB:g} dB")
    elif bound == "upper":
        notes.append(f"p1db_dbm is an upper bound: {code[0]}/{code[1]} was past {COMPRESSION_DB:g} dB at the first step")
    lines = [f"p1db_dbm = {power:.6g}"]
    if run.missing:
        notes.append(f"stress_v is not printed: the netlist has no net {', '.join(run.missing[:4])}"
                     + (f" and {len(run.missing) - 4} more" if len(run.missing) > 4 else ""))
    else:
        stress, where, stress_code = max((steps.stress + (steps.code,) for steps in run.steps),
                                         key=lambda item: item[0])
        notes.append(f"greatest terminal peak at 10 dBm on switch {where} at {stress_code[0]}/{stress_code[1]}")
        lines.append(f"stress_v = {stress:.6g}")
    shift, net, shift_code = max((steps.x_shift + (steps.code,) for steps in run.steps), key=lambda item: abs(item[0]))
    notes.append(f"greatest shift of the mean of X over the 10 dBm window: {shift * 1e3:.2f} mV on {net} "
                 f"at {shift_code[0]}/{shift_code[1]}")
    notes.append(f"work: {run.operating_points} operating points, {run.rf_ns:.2f} ns of RF transient")
    lines.append(f"seconds = {seconds:.1f}")
    return lines, notes


def measure(run, cell, elapsed):
    network = figures.Network.of(sizing.read_plan())
    result = simulate(run.folder, run.header, run.netlist, network, cell or "tunebank")
    return report(result, elapsed())


def main(argv=None):
    return common.timed_main(argv, "compress", "input P-1dB and switch stress of tunebank in the lumped network",
                             measure, (figures.FigureError, sizing.SizingError, CompressError), "compress_codes.txt")


if __name__ == "__main__":
    sys.exit(main())
