"""Load sequence of the state latch, for every bench that starts from a loaded latch."""

from dataclasses import dataclass

BITS = 6


@dataclass(frozen=True)
class Timing:
    edge: float = 100e-12
    load: float = 5e-9
    complement: float = 2e-9
    hold: float = 200e-9
    window: float = 50e-9
    read: float = 10e-9
    enabled: float = 12e-9
    settle: float = 10e-9


@dataclass(frozen=True)
class Phase:
    index: int
    code: int
    start: float
    hold_from: float
    complement: float
    enable: float
    read: float
    end: float
    window_from: float


def schedule(codes, timing=Timing(), bits=BITS):
    """The times of each code's load, hold and read."""
    phases, start = [], 0.0
    for index, code in enumerate(codes):
        if not 0 <= code < 1 << bits:
            raise ValueError(f"code {code} does not fit {bits} bits")
        hold_from = start + timing.load
        enable = hold_from + timing.hold
        end = enable + timing.enabled
        phases.append(Phase(index, code, start, hold_from, hold_from + timing.complement, enable,
                            enable + timing.read, end, enable - timing.window))
        start = end + timing.settle
    return phases


def pwl(initial, events, edge):
    """PWL points from a start level and (time, level) steps, levels 0 or 1 of VDD."""
    level = {0: "0", 1: "{vdd}"}
    points, now = [(0.0, initial)], initial
    for time, new in sorted(events):
        if new == now:
            continue
        if time <= points[-1][0]:
            raise ValueError(f"step at {time} s comes before the last edge ends")
        points += [(time, now), (time + edge, new)]
        now = new
    return " ".join(f"{time:.6g} {level[value]}" for time, value in points)


def sources(phases, timing=Timing(), bits=BITS):
    """PWL points of D0.., LD and EN for the phases, by source node.

    LD is high and D holds the first code from t = 0, so that the operating
    point is never taken with the latch undecided. D turns to the complement
    after LD falls, which a latch that does not hold would follow.
    """
    first = phases[0]
    found = {}
    for bit in range(bits):
        events = []
        for phase in phases:
            value = phase.code >> bit & 1
            events += [(phase.start, value), (phase.complement, 1 - value)]
        found[f"D{bit}"] = pwl(first.code >> bit & 1, events[1:], timing.edge)
    load = [(phase.start, 1) for phase in phases[1:]] + [(phase.hold_from, 0) for phase in phases]
    found["LD"] = pwl(1, load, timing.edge)
    enable = [(phase.enable, 1) for phase in phases] + [(phase.end, 0) for phase in phases]
    found["EN"] = pwl(0, enable, timing.edge)
    return found


def stop(phases, timing=Timing()):
    return phases[-1].end + timing.settle
