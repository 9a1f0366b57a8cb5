"""Where the sleep current of tunebank goes: the drivers asleep, and the two leakages of one output finger.

    python3 doc/studies/sleep_leakage.py CORNER FOLDER [--temp C]

Each extracted inv_buf size is solved with A low, as every driver sits asleep,
and its VDD current is summed over the twelve drivers of tunebank. One output
finger of kit devices gives the off current of its pmos (gate at VDD, drain at
0 V) and the gate current of its nmos (gate at VDD, drain and source at 0 V).
"""

import argparse
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cahtune import spice  # noqa: E402
from cahtune.layout import inv_buf, tunebank  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"


def deck(header, body, lets):
    """An operating point of body, printing each `let NAME = EXPRESSION` of lets."""
    names = [line.split()[1] for line in lets]
    return "\n".join(["* sleep leakage study", f".include {header}", body, ".control", "op", *lets,
                      f"print {' '.join(names)}", ".endc", ".end", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", choices=sorted(spice.CORNERS))
    parser.add_argument("folder")
    parser.add_argument("--temp", type=float)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = spice.CORNERS[args.corner]
    if args.temp is not None:
        corner = dataclasses.replace(corner, temp=args.temp)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))

    finger = deck(header, "\n".join(["vdd vdd 0 dc {vdd}", "vpd pd 0 dc 0",
                                     "xp pd vdd vdd vdd sg13_lv_pmos w=5.7u l=0.2u ng=1",
                                     "vng ng vdd dc 0", "xn 0 ng 0 0 sg13_lv_nmos w=1.25u l=0.13u ng=1"]),
                  ["let pmos_off_na = i(vpd) * 1e9", "let nmos_gate_na = -i(vng) * 1e9"])
    path = folder / "finger.sp"
    path.write_text(finger)
    found = spice.values(spice.run(path), ["pmos_off_na", "nmos_gate_na"])
    print(f"{corner.name} at {corner.temp:g} C and {corner.vdd:g} V")
    print(f"one output finger: pmos off {found['pmos_off_na']:.4g} nA, nmos gate {found['nmos_gate_na']:.4g} nA")

    drivers = {}
    for name in inv_buf.SIZES:
        body = "\n".join([f".include {EXTRACTED / (name + '.spice')}", "vdd vdd 0 dc {vdd}", "va a 0 dc 0",
                          f"x1 a y vdd 0 {name}"])
        path = folder / f"{name}.sp"
        path.write_text(deck(header, body, ["let idd_na = -i(vdd) * 1e9"]))
        drivers[name] = spice.values(spice.run(path), ["idd_na"])["idd_na"]
        fingers = inv_buf.SIZES[name]
        print(f"{name} ({fingers} output finger{'' if fingers == 1 else 's'}) asleep: {drivers[name]:.4g} nA")
    total = sum(drivers[name] for name in tunebank.DRIVERS.values())
    eight = len(tunebank.DRIVERS) * drivers["inv_buf"]
    print(f"the twelve drivers of tunebank: {total:.4g} nA; twelve of eight fingers would draw {eight:.4g} nA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
