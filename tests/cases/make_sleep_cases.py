"""Writes the sleep cases of tests/test_sleep.py from runs of the sleep deck on build/extracted/tunebank.spice.

    python3 tests/cases/make_sleep_cases.py FOLDER

at ff and 27 C: sleep_ff.out and sleep_ff_supply.data, the measurements and the supply current of a normal
run, and sleep_ld_high.out, the measurements of the same run with LD held high through both holds.
"""

import dataclasses
import re
import sys
from pathlib import Path

from cahtune import spice
from cahtune.benches import latch_load, sleep

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "extracted" / "tunebank.spice"


def measurements(text, phases):
    """The lines of the sleep figures only, so the case stays small."""
    names = "|".join(re.escape(name) for name in sleep.names(phases))
    return "\n".join(line for line in text.splitlines() if re.match(rf"\s*({names})\s*=", line)) + "\n"


def main(folder):
    folder = Path(folder)
    header = folder / "header.spice"
    folder.mkdir(parents=True, exist_ok=True)
    header.write_text(spice.header(dataclasses.replace(spice.CORNERS["ff"], temp=27.0)))
    phases = sleep.schedule()
    heading = "* recorded by tests/cases/make_sleep_cases.py at ff, 27 C, from {}\n"

    (folder / "normal").mkdir()
    text, supply = sleep.simulate(folder / "normal", header, NETLIST)
    (CASES / "sleep_ff.out").write_text(heading.format("a normal run") + measurements(text, phases))
    (CASES / "sleep_ff_supply.data").write_text(supply)

    # LD held high: the latch stays transparent and follows D to its complement
    normal = sleep.sources
    sleep.sources = lambda phases: {**normal(phases), "LD": latch_load.pwl(1, [], sleep.Timing().edge)}
    try:
        (folder / "ld_high").mkdir()
        text, _ = sleep.simulate(folder / "ld_high", header, NETLIST)
    finally:
        sleep.sources = normal
    (CASES / "sleep_ld_high.out").write_text(heading.format("a run with LD held high") + measurements(text, phases))


if __name__ == "__main__":
    main(sys.argv[1])
