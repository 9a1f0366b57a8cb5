"""Sleep bench: the VDD current of tunebank asleep with its state held, worse of codes 0 and 63.

One transient without RF loads each code with LD high and EN low, drops LD,
turns D to the complement and holds 200 ns. The current is the mean over
the last 50 ns of each hold, taken from the supply current at the
transient's own points. The latch and gating of the six bits are the
same cells, and every driver output is low asleep whatever the code, so the
current is linear in the number of bits held high and codes 0 and 63 bound
every code.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cahtune import spice
from cahtune.benches import common, latch_load

CODES = (0, 63)
BITS = latch_load.BITS
HIGH, LOW = 0.9, 0.1
STEP = 1e-9
LARGEST = 20e-9
SUPPLY = "sleep_supply.data"


@dataclass(frozen=True)
class Timing:
    edge: float = 100e-12
    setup: float = 2e-9         # D turns to the next code before LD rises
    load: float = 5e-9          # LD high with D at the code
    complement: float = 2e-9    # after LD falls, D turns to the complement
    hold: float = 200e-9        # from LD falling
    window: float = 50e-9       # the current is averaged over the end of the hold
    settle: float = 1e-9        # after LD falls, before the bits are read


@dataclass(frozen=True)
class Phase:
    index: int
    code: int
    start: float
    hold_from: float
    settled: float
    window_from: float
    end: float


def schedule(codes=CODES, timing=Timing(), bits=BITS):
    phases, start = [], 0.0
    for index, code in enumerate(codes):
        if not isinstance(code, int) or not 0 <= code < 1 << bits:
            raise ValueError(f"code {code!r} does not fit {bits} bits")
        hold_from = start + timing.setup + timing.load
        end = hold_from + timing.hold
        phases.append(Phase(index, code, start, hold_from, hold_from + timing.settle, end - timing.window, end))
        start = end
    return phases


def sources(phases, timing=Timing(), bits=BITS):
    """PWL points of D0 to D5, LD and EN by source node: EN stays low, LD is high with the first code from t = 0."""
    found = {}
    for bit in range(bits):
        events = []
        for phase in phases:
            value = phase.code >> bit & 1
            events += [(phase.start, value), (phase.hold_from + timing.complement, 1 - value)]
        found[f"D{bit}"] = latch_load.pwl(phases[0].code >> bit & 1, events[1:], timing.edge)
    load = [(phase.start + timing.setup, 1) for phase in phases[1:]] + [(phase.hold_from, 0) for phase in phases]
    found["LD"] = latch_load.pwl(1, load, timing.edge)
    found["EN"] = latch_load.pwl(0, [], timing.edge)
    return found


def names(phases, bits=BITS):
    found = ["vdd_v"]
    for phase in phases:
        found += [f"ld_{phase.index}", f"en_{phase.index}"]
        for bit in range(bits):
            found += [f"{kind}{bit}_{edge}_{phase.index}" for kind, edge in
                      (("q", "min"), ("q", "max"), ("g", "max"), ("gb", "max"))]
    return found


def held_code(found, phase, vdd, bits=BITS):
    """The code that the latch held through a hold; a bit that is not firmly one level all along raises."""
    code = 0
    for bit in range(bits):
        low, high = found[f"q{bit}_min_{phase.index}"], found[f"q{bit}_max_{phase.index}"]
        if low >= HIGH * vdd:
            code |= 1 << bit
        elif high > LOW * vdd:
            raise spice.SimulationError(f"bit {bit} of code {phase.code} moves from {low:.3g} to {high:.3g} V "
                                        f"during the hold")
    return code


def check_phase(found, phase, vdd, bits=BITS):
    """The hold was asleep with LD low, every driver output stayed low, and the latch held the code."""
    for control in ("ld", "en"):
        level = found[f"{control}_{phase.index}"]
        if level > LOW * vdd:
            raise spice.SimulationError(f"{control.upper()} reaches {level:.3g} V during the hold of code {phase.code}")
    for bit in range(bits):
        for output in ("g", "gb"):
            level = found[f"{output}{bit}_max_{phase.index}"]
            if level > LOW * vdd:
                raise spice.SimulationError(f"{output.upper()}{bit} reaches {level:.3g} V while asleep, "
                                            f"code {phase.code}")
    code = held_code(found, phase, vdd, bits)
    if code != phase.code:
        raise spice.SimulationError(f"code {phase.code} was loaded and {code} was held")


def read_supply(text):
    """Time and VDD current (A, into the bank) of the transient from its wrdata rows; anything else raises."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise spice.SimulationError(f"{SUPPLY} is not numbers: {error}") from None
    if table.ndim != 2 or table.shape[0] < 10 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{SUPPLY} has shape {table.shape}, not (N, 2) of finite numbers")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise spice.SimulationError(f"the time of {SUPPLY} does not rise")
    return table[:, 0], -table[:, 1]


def mean_between(time, values, start, stop):
    """Mean of a piecewise-linear waveform from start to stop, interpolated at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise spice.SimulationError(f"the window {start:.4g} to {stop:.4g} s lies outside the transient")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(points, time, values)
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(points)) / (stop - start))


def currents(supply, phases):
    """Mean VDD current in nA over the window of each hold, by code; a hold that feeds the supply is refused."""
    time, values = supply
    result = {}
    for phase in phases:
        current = mean_between(time, values, phase.window_from, phase.end) * 1e9
        if not math.isfinite(current) or current <= 0:
            raise spice.SimulationError(f"the current held at code {phase.code} is {current} nA")
        result[phase.code] = current
    return result


def worst(held):
    """(code, nA) of the greatest current, the lower code on a tie."""
    if not held:
        raise spice.SimulationError("no hold to judge")
    code = max(held, key=lambda key: (held[key], -key))
    return code, held[code]


def read(text, supply_text, codes=CODES):
    """Every hold checked, and the mean current of each code in nA."""
    phases = schedule(codes)
    found = spice.values(text, names(phases))
    vdd = found["vdd_v"]
    if not 0.5 < vdd < 2.0:
        raise spice.SimulationError(f"VDD reads {vdd} V")
    for phase in phases:
        check_phase(found, phase, vdd)
    return currents(read_supply(supply_text), phases)


def report(text, supply_text, seconds, codes=CODES):
    held = read(text, supply_text, codes)
    code, current = worst(held)
    notes = [f"code {key}: {value:.4g} nA held" for key, value in held.items()]
    notes.append(f"sleep_na at code {code}")
    return [f"sleep_na = {current:.6g}", f"seconds = {seconds:.1f}"], notes


def simulate(folder, header, netlist, cell="tunebank", codes=CODES):
    """The ngspice output and the supply current of the run."""
    vdd = spice.header_vdd(header)
    phases = schedule(codes)
    first = phases[0].code
    nodeset = {net: f"{vdd * level:.6g}" for net, level in
               common.logic_levels([first >> bit & 1 for bit in range(BITS)], False).items()}
    supply = Path(folder) / SUPPLY
    supply.unlink(missing_ok=True)
    text = spice.run_template("sleep.sp.j2", folder, timeout=1200, header=header, netlist=netlist, cell=cell,
                              phases=phases, sources=sources(phases), nodeset=nodeset, step=STEP,
                              largest=LARGEST, stop=phases[-1].end, names=names(phases), data=SUPPLY)
    if not supply.is_file():
        raise spice.SimulationError(f"ngspice wrote no {SUPPLY}")
    return text, supply.read_text()


def measure(run, cell, elapsed, codes=CODES):
    text, supply = simulate(run.folder, run.header, run.netlist, cell or "tunebank", codes)
    return report(text, supply, elapsed(), codes)


def main(argv=None):
    return common.timed_main(argv, "sleep", "VDD current of tunebank asleep with its state held", measure,
                             notes_file="sleep_codes.txt")


if __name__ == "__main__":
    sys.exit(main())
