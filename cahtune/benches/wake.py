"""Wake bench: the time from enable until Zin of tunebank in the lumped network is within 5 % of its final value.

The bias of the bank moves with time constants of tens of ns while an RF
period is 0.5 ns, so the bench is quasi-static. One transient without RF
loads each code with LD high and EN low, drops LD, raises EN and runs 255 ns,
recording the switch gate and X of every branch. At a sample time the bank
is held at those recorded voltages, through a source on each net behind a
resistor that is open at 2 GHz, and a two-port `sp` point gives its Y, from
which the network gives Zin(t). Zin_final is the `sp` point of the enabled
bank with no hold.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cahtune import figures, sizing, spice
from cahtune.benches import common, latch_load, sparam
from cahtune.layout import tunebank

FREQ = figures.FREQ
LIMIT = 0.05
WINDOW = 250e-9          # a bank still outside the band this long after enable fails at this figure
SAMPLES = 6              # held sp points a code at most
BRACKET = 1.15           # a crossing bracketed within this ratio of times, or within 1 ns, is refined no more
FIRST = 20e-9            # the first sample inside the window, near the time constant of the Cvar MSB gates
OPEN_OHM = common.OPEN_OHM    # a hold out of circuit, and every hold at 2 GHz
HELD_OHM = common.HELD_OHM    # a hold joined, in the operating point
FULL = (figures.CODES - 1, figures.CODES - 1)
HOLDS = [nets[kind] for bank, bit, index in tunebank.branches()
         for nets in [tunebank.net_names(bank, bit, index)] for kind in ("gate", "x")]
POINT = "wake_point.data"
RECORD = "wake_tran.data"


class WakeError(ValueError):
    pass


@dataclass(frozen=True)
class Timing:
    edge: float = 1e-9
    setup: float = 2e-9         # D turns to the next code before LD rises; at once, ff at -40 C failed to converge
    load: float = 5e-9          # LD high with D at the code
    enable: float = 12e-9       # from the start of a code to EN rising
    run: float = 255e-9         # EN high
    asleep: float = 100e-9      # EN low before the next code loads, so every gate and X is back at VSS
    step: float = 10e-9         # largest step of the transient


@dataclass(frozen=True)
class Phase:
    code: tuple                 # (var, par)
    start: float
    enable: float
    end: float                  # EN falls


def word(code):
    """D0 to D5 of a code (var, par) as one number, D0 the LSB."""
    try:
        bits = common.code_bits(tuple(code))
    except (TypeError, ValueError) as error:
        raise WakeError(str(error)) from None
    return sum(level << bit for bit, level in enumerate(bits))


def schedule(codes, timing=Timing()):
    phases, start = [], 0.0
    for code in codes:
        word(code)
        enable = start + timing.enable
        phases.append(Phase(tuple(code), start, enable, enable + timing.run))
        start = enable + timing.run + timing.asleep
    return phases


def sources(phases, timing=Timing()):
    """PWL points of D0 to D5, LD and EN, and their levels at t = 0 (0 or 1 of VDD), by source node.

    LD is high with the first code from t = 0, so the transient's operating
    point is the loaded latch asleep.
    """
    first = word(phases[0].code)
    found, initial = {}, {}
    for bit in range(latch_load.BITS):
        events = [(phase.start, word(phase.code) >> bit & 1) for phase in phases[1:]]
        found[f"D{bit}"] = latch_load.pwl(first >> bit & 1, events, timing.edge)
        initial[f"D{bit}"] = first >> bit & 1
    load = ([(phase.start + timing.setup, 1) for phase in phases[1:]]
            + [(phase.start + timing.setup + timing.load, 0) for phase in phases])
    found["LD"], initial["LD"] = latch_load.pwl(1, load, timing.edge), 1
    enable = [(phase.enable, 1) for phase in phases] + [(phase.end, 0) for phase in phases]
    found["EN"], initial["EN"] = latch_load.pwl(0, enable, timing.edge), 0
    return found, initial


def render(folder, header, netlist, cell, phases, vdd, timing=Timing()):
    points, initial = sources(phases, timing)
    levels = {node: f"{vdd * level:.6g}" for node, level in initial.items()}
    nodeset = {net: f"{vdd * level:.6g}" for net, level in
               common.logic_levels(common.code_bits(phases[0].code), False).items() if net in common.LOGIC_NETS}
    return spice.render("wake.sp.j2", Path(folder) / "wake.sp", header=header, netlist=netlist, cell=cell,
                        sources=points, initial=levels, holds=HOLDS, logic=common.LOGIC_NETS, nodeset=nodeset,
                        open_ohm=f"{OPEN_OHM:g}")


def record_names():
    return ["v(en)"] + [f"v(x1.{net})" for net in HOLDS]


def transient_commands(phases, data=RECORD, timing=Timing()):
    names = record_names()
    return [f"save {' '.join(names)}", f"tran {timing.step / 5:.6g} {phases[-1].end:.9g} 0 {timing.step:.6g}",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {data} {' '.join(names)}",
            "unset wr_singlescale", "unset wr_vecnames", "destroy all", "save all"]


@dataclass(frozen=True)
class Record:
    time: np.ndarray
    columns: dict

    def at(self, t):
        """Every recorded net at time t, by net name, interpolated between the transient's points."""
        if not self.time[0] <= t <= self.time[-1]:
            raise WakeError(f"{t * 1e9:.3f} ns lies outside the transient")
        return {name: float(np.interp(t, self.time, values)) for name, values in self.columns.items()}


def read_record(text, names):
    """The transient written by wrdata, one time column and the named vectors; anything else raises."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise WakeError("the transient record is empty")
    if lines[0].split() != ["time"] + names:
        raise WakeError(f"the transient record holds {lines[0].split()[:4]}..., not time and the {len(names)} nets")
    try:
        table = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise WakeError(f"the transient record is not numbers: {error}") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != len(names) + 1 or not np.all(np.isfinite(table)):
        raise WakeError(f"the transient record has shape {table.shape}, not (N, {len(names) + 1}) of finite numbers")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WakeError("the transient record's time does not rise")
    return Record(table[:, 0], {name.removeprefix("v(x1.").removeprefix("v(").removesuffix(")"): column
                                for name, column in zip(names, table[:, 1:].T)})


def enable_crossing(record, phase, vdd, timing=Timing()):
    """Time at which EN rises through VDD/2 in a phase."""
    chosen = (record.time >= phase.enable - timing.step) & (record.time <= phase.enable + timing.step)
    time, en = record.time[chosen], record.columns["en"][chosen]
    above = np.flatnonzero(en >= vdd / 2)
    if above.size == 0 or above[0] == 0:
        raise WakeError(f"EN does not rise through VDD/2 near {phase.enable * 1e9:.1f} ns")
    k = above[0]
    return float(time[k - 1] + (vdd / 2 - en[k - 1]) / (en[k] - en[k - 1]) * (time[k] - time[k - 1]))


def code_alters(code, vdd):
    """The code on D0 to D5 with LD and EN high, so the latch is transparent and the bank enabled."""
    return sparam.code_alters(code, vdd) + [f"alter vld dc={vdd}", f"alter ven dc={vdd}"]


def point_commands(code, vdd, held=None, data=POINT):
    """Control lines of one sp point at 2 GHz of the enabled code, held at the voltages of held, or free."""
    lines = code_alters(code, vdd) + common.logic_hold_alters(common.code_bits(code), True, vdd)
    if held is None:
        lines += [f"alter rh{index} = {OPEN_OHM:g}" for index in range(len(HOLDS))]
    else:
        for index, net in enumerate(HOLDS):
            lines += [f"alter vh{index} dc={held[net]:.9g}", f"alter rh{index} = {HELD_OHM:g}"]
    return lines + [f"sp lin 1 {FREQ:.9g} {FREQ:.9g}", f"wrdata {data} Y_1_1 Y_1_2 Y_2_1 Y_2_2", "destroy all"]


def read_point(text):
    """The 2 x 2 Y of one sp point from its wrdata row: frequency, real and imaginary part of each Y."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != 1 or len(rows[0]) != 12:
        raise WakeError(f"the sp point holds {len(rows)} rows, not one of 12 values")
    try:
        values = [float(value) for value in rows[0]]
    except ValueError:
        raise WakeError(f"the sp point is not numbers: {' '.join(rows[0])[:80]!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise WakeError("the sp point has non-finite values")
    if any(abs(values[column] - FREQ) > 1.0 for column in (0, 3, 6, 9)):
        raise WakeError(f"the sp point is at {values[0]:.6g} Hz, not {FREQ:.6g} Hz")
    y = np.array([complex(values[column + 1], values[column + 2]) for column in (0, 3, 6, 9)])
    return y.reshape(2, 2)


def zin(network, y2):
    found, _ = figures.network_zin(network, np.array([FREQ]), np.asarray(y2, dtype=complex)[None, :, :])
    value = complex(found[0])
    if not math.isfinite(abs(value)) or value == 0:
        raise WakeError(f"the network gives Zin = {value}")
    return value


def error(z, final):
    return abs(z - final) / abs(final)


# settling

def settle(samples, limit=LIMIT, window=WINDOW):
    """Wake time from (time after enable, relative error) samples given in any order.

    The band is entered after the last sample outside it, interpolated in the
    logarithm of the error toward the next sample. A last sample outside the
    band, or none at the end of the window, gives the window. Samples that
    are all inside give the first, which is an upper bound.
    """
    samples = sorted((float(t), float(e)) for t, e in samples)
    if not samples:
        raise WakeError("no sample to settle")
    if not all(math.isfinite(t) and math.isfinite(e) and t >= 0 and e >= 0 for t, e in samples):
        raise WakeError(f"samples must be finite times and errors of at least 0: {samples!r}")
    if len({t for t, _ in samples}) != len(samples):
        raise WakeError("two samples at one time")
    if samples[-1][1] > limit or samples[-1][0] < window * (1 - 1e-9):
        return window
    outside = [index for index, (_, e) in enumerate(samples) if e > limit]
    if not outside:
        return samples[0][0]
    (t0, e0), (t1, e1) = samples[outside[-1]], samples[outside[-1] + 1]
    if e1 <= 0:
        return t1
    fraction = math.log(e0 / limit) / math.log(e0 / e1)
    return t0 + fraction * (t1 - t0)


def next_time(samples, limit=LIMIT, first=FIRST):
    """Where to take the next sample, from the (time, error) samples so far; None once the last one fails
    or the crossing is bracketed closely enough.

    Until a sample lies outside the band, the next goes to first, then to
    half the earliest time. Once the crossing is bracketed, the next goes to
    the crossing of the error interpolated in its logarithm, kept between a
    fifth and four fifths of the bracket in the logarithm of time.
    """
    samples = sorted(samples)
    if samples[-1][1] > limit:
        return None
    outside = [index for index, (_, e) in enumerate(samples) if e > limit]
    if not outside:
        earliest = samples[0][0]
        return first if first < earliest else earliest / 2
    (t0, e0), (t1, e1) = samples[outside[-1]], samples[outside[-1] + 1]
    if t1 <= BRACKET * t0 or t1 - t0 <= 1e-9:
        return None
    guess = t0 + math.log(e0 / limit) / math.log(e0 / max(e1, 1e-12)) * (t1 - t0)
    low, high = t0 * (t1 / t0) ** 0.2, t0 * (t1 / t0) ** 0.8
    return min(max(guess, low), high)


# run

@dataclass(frozen=True)
class CodeWake:
    code: tuple
    final: complex
    samples: list               # (time after enable, Zin, error)
    wake: float                 # seconds


@dataclass(frozen=True)
class Result:
    codes: list                 # CodeWake of each code
    operating_points: int
    transient_ns: float


def codes_for(corner_process):
    """Code 7/7 and the sizing's code of highest Re(Zin) at the run's process corner, without repeats."""
    chosen = [FULL]
    highest = tuple(sizing.read_swing_code(corner_process))
    if highest != FULL:
        chosen.append(highest)
    return chosen


def point(session, folder, network, code, vdd, held=None):
    """Zin of one sp point of the enabled code in the open session's current deck."""
    data = Path(folder) / POINT
    data.unlink(missing_ok=True)
    session.command(point_commands(code, vdd, held, data.name))
    if not data.is_file():
        raise spice.SimulationError(f"ngspice wrote no {data.name}")
    return zin(network, read_point(data.read_text()))


def sample_times(session, folder, network, code, vdd, record, crossing, final, count=SAMPLES, first=FIRST):
    """The held sp points of one code, refined toward the 5 % crossing; (time after enable, Zin, error) each."""
    samples = []
    times = [WINDOW]
    while times and len(samples) < count:
        t = times.pop()
        z = point(session, folder, network, code, vdd, record.at(crossing + t))
        samples.append((t, z, error(z, final)))
        following = next_time([(s[0], s[2]) for s in samples], first=first)
        if following is not None and all(abs(following - s[0]) > 0.5e-9 for s in samples):
            times.append(following)
    return samples


def simulate(folder, header, netlist, network, codes, cell="tunebank", count=SAMPLES, timing=Timing()):
    folder = Path(folder)
    vdd = spice.header_vdd(header)
    phases = schedule(codes, timing)
    deck = render(folder, header, netlist, cell, phases, vdd, timing)
    record_file = folder / RECORD
    record_file.unlink(missing_ok=True)
    found, points = [], 0
    with spice.Session(deck, timeout=3600) as session:
        session.command(transient_commands(phases, RECORD, timing))
        if not record_file.is_file():
            raise spice.SimulationError(f"ngspice wrote no {RECORD}")
        record = read_record(record_file.read_text(), record_names())
        finals = [point(session, folder, network, phase.code, vdd) for phase in phases]
        for phase, final in zip(phases, finals):
            crossing = enable_crossing(record, phase, vdd, timing)
            samples = sample_times(session, folder, network, phase.code, vdd, record, crossing, final, count)
            points += 1 + len(samples)
            found.append(CodeWake(phase.code, final, samples, settle([(t, e) for t, _, e in samples])))
    return Result(found, points + 1, phases[-1].end * 1e9)


def worst(codes):
    """The CodeWake of the longest wake, the lower code on a tie."""
    if not codes:
        raise WakeError("no code was woken")
    return max(codes, key=lambda found: (found.wake, [-bank for bank in found.code]))


def report(result, seconds):
    notes = ["code (var/par), Zin_final at 2 GHz, then each held sample: ns after EN crossed VDD/2, error in %"]
    for found in result.codes:
        notes.append(f"  {found.code[0]}/{found.code[1]}  Zin_final {found.final.real:.3f}{found.final.imag:+.3f}j ohm  "
                     f"wake {found.wake * 1e9:.2f} ns")
        for t, z, e in sorted(found.samples):
            notes.append(f"    {t * 1e9:8.2f} ns  {z.real:8.3f}{z.imag:+8.3f}j ohm  {100 * e:7.3f} %")
    slowest = worst(result.codes)
    if slowest.wake >= WINDOW * (1 - 1e-9):
        notes.append(f"{slowest.code[0]}/{slowest.code[1]} is still outside {100 * LIMIT:g} % at "
                     f"{WINDOW * 1e9:g} ns, which is printed as its figure")
    notes.append(f"work: {result.operating_points} operating points, {result.transient_ns:.0f} ns of transient without RF")
    return [f"wake_ns = {slowest.wake * 1e9:.6g}", f"seconds = {seconds:.1f}"], notes


def measure(run, cell, elapsed):
    network = figures.Network.of(sizing.read_plan())
    result = simulate(run.folder, run.header, run.netlist, network, codes_for(run.process), cell or "tunebank")
    return report(result, elapsed())


def main(argv=None):
    return common.timed_main(argv, "wake", "time from enable to Zin of tunebank within 5 % of final", measure,
                             (figures.FigureError, sizing.SizingError, WakeError), "wake_samples.txt")


if __name__ == "__main__":
    sys.exit(main())
