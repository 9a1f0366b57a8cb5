"""Writes the sleep cases of tests/test_sleep.py from runs of the sleep deck on build/extracted/tunebank.spice.

    python3 tests/cases/make_sleep_cases.py FOLDER

at ff and 27 C: sleep_ff.out, the measurements of a normal run; sleep_ld_high.out, the same with LD held high
through both holds; and sleep_window_ff.data, the VDD current at the transient's own points over the averaged
window of code 0, from the last point before it to the first after it, beside the measured mean.
"""

import dataclasses
import re
import sys
from pathlib import Path

from cahtune import spice
from cahtune.benches import common, latch_load, sleep

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "tunebank.spice"


def measurements(text, phases):
    """The lines of the sleep figures only, so the case stays small."""
    names = "|".join(re.escape(name) for name in sleep.names(phases))
    return "\n".join(line for line in text.splitlines() if re.match(rf"\s*({names})\s*=", line)) + "\n"


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(dataclasses.replace(spice.CORNERS["ff"], temp=27.0)))
    phases = sleep.schedule()
    heading = "* recorded by tests/cases/make_sleep_cases.py at ff, 27 C, from {}\n"

    (folder / "normal").mkdir()
    text = sleep.simulate(folder / "normal", header, NETLIST)
    (CASES / "sleep_ff.out").write_text(heading.format("a normal run") + measurements(text, phases))

    # LD held high: the latch stays transparent and follows D to its complement
    normal = sleep.sources
    sleep.sources = lambda phases: {**normal(phases), "LD": latch_load.pwl(1, [], sleep.Timing().edge)}
    try:
        (folder / "ld_high").mkdir()
        text = sleep.simulate(folder / "ld_high", header, NETLIST)
    finally:
        sleep.sources = normal
    (CASES / "sleep_ld_high.out").write_text(heading.format("a run with LD held high") + measurements(text, phases))

    # the VDD current over the window of code 0, written beside the mean that the deck measures
    first = phases[0]
    (folder / "window").mkdir()
    deck = spice.render("sleep.sp.j2", folder / "window" / "sleep.sp", header=header, netlist=NETLIST,
                        cell="tunebank", phases=phases, sources=sleep.sources(phases),
                        nodeset={net: f"{1.32 * level:.6g}" for net, level in
                                 common.logic_levels([0] * 6, False).items()},
                        step=sleep.STEP, largest=sleep.LARGEST, stop=phases[-1].end, names=sleep.names(phases))
    deck.write_text(deck.read_text().replace(
        "print ", "wrdata window.data i(vvdd)\nprint ", 1))
    text = spice.run(deck, timeout=1200)
    mean = spice.values(text, ["idd_0"])["idd_0"]
    rows = [line.split() for line in (folder / "window" / "window.data").read_text().splitlines() if line.strip()]
    times = [float(row[0]) for row in rows]
    before = max(index for index, t in enumerate(times) if t <= first.window_from)
    after = min(index for index, t in enumerate(times) if t >= first.end)
    kept = [f"{row[0]} {row[1]}" for row in rows[before:after + 1]]
    (CASES / "sleep_window_ff.data").write_text(
        heading.format("a normal run") + f"* idd_0 = {mean!r}, the mean over {first.window_from!r} to {first.end!r} s\n"
        + "\n".join(kept) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
