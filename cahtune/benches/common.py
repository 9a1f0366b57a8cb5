"""Run set-up shared by the benches, under signoff or on their own."""

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from cahtune import spice


@dataclass(frozen=True)
class Run:
    folder: Path
    header: Path
    netlist: Path
    process: str = ""   # MOS corner of the run: tt, ss or ff


def add_arguments(parser):
    parser.add_argument("--corner", choices=sorted(spice.CORNERS),
                        help="run outside signoff at this corner (default: signoff's)")
    parser.add_argument("--netlist", help="netlist of the cell (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cell", help="subcircuit name of the cell")
    parser.add_argument("--temp", type=float, help="with --corner, this temperature in C in place of the corner's")
    parser.add_argument("--sample", type=int, help="with --corner, this mismatch sample (seed) as signoff numbers them")


def setup(args):
    """Take signoff's folder, header and netlist, or make a header for --corner."""
    for given, name in ((args.temp, "--temp"), (args.sample, "--sample")):
        if given is not None and not args.corner:
            raise spice.SimulationError(f"{name} needs --corner; under signoff the run's header sets it")
    if args.corner:
        if not (args.dir and args.netlist):
            raise spice.SimulationError("--corner needs --dir and --netlist")
        folder = Path(args.dir)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        corner = spice.CORNERS[args.corner]
        if args.temp is not None:
            corner = replace(corner, temp=args.temp)
        header.write_text(spice.header(corner, args.sample))
        netlist = Path(args.netlist)
        process = spice.CORNERS[args.corner].process
    else:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise spice.SimulationError(f"{', '.join(missing)} not set and no --corner given")
        folder = Path(args.dir or os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(args.netlist or os.environ["SIGNOFF_NETLIST"])
        process = os.environ.get("SIGNOFF_PROCESS", "")
    for path in (header, netlist):
        if not path.is_file():
            raise spice.SimulationError(f"{path} does not exist")
    return Run(folder.resolve(), header.resolve(), netlist.resolve(), process)


def main(argv, bench, cell, description, simulate, report):
    """Run simulate on the cell's netlist and print the lines of report; 1 and no figure on any failure."""
    def measure(run, chosen, elapsed):
        return report(simulate(run.folder, run.header, run.netlist, chosen or cell)), []

    return timed_main(argv, bench, description, measure)


def phasor(samples, periods):
    """Peak phasor of the component of periods cycles over samples that span exactly that many, from the first."""
    samples = np.asarray(samples, dtype=float)
    turns = np.exp(-2j * math.pi * periods * np.arange(samples.size) / samples.size)
    return 2 * np.sum(samples * turns) / samples.size


def terminal_peaks(x, gate):
    """Greatest absolute voltage of each terminal pair of a switch whose source and bulk are at VSS."""
    x, gate = np.asarray(x, dtype=float), np.asarray(gate, dtype=float)
    return {"drain-source": float(np.max(np.abs(x))), "gate-source": float(np.max(np.abs(gate))),
            "gate-drain": float(np.max(np.abs(gate - x)))}


def timed_main(argv, bench, description, measure, errors=(), notes_file=None):
    """Run measure(run, cell, elapsed) -> (lines, notes), with the seconds from the start through elapsed().

    The notes go to standard error and, with notes_file, into the run folder;
    the lines are the printed figures. Any failure prints no figure and gives 1.
    """
    start = time.monotonic()
    parser = argparse.ArgumentParser(description=description)
    add_arguments(parser)
    args = parser.parse_args(argv)
    try:
        run = setup(args)
        lines, notes = measure(run, args.cell, lambda: time.monotonic() - start)
    except (spice.SimulationError,) + tuple(errors) as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        return 1
    if notes:
        print("\n".join(notes), file=sys.stderr)
    if notes_file:
        (run.folder / notes_file).write_text("\n".join(notes) + "\n")
    print("\n".join(lines))
    return 0


def logic_levels(bits, en):
    """Levels (0 or 1) of the named logic nets of tunebank with LD high, for bits D0 to D5 and EN.

    The kit's transistor models carry no voltage limiting, so the Newton
    iteration from 0 V diverges through the latch and the drivers; these
    levels, given to ngspice as start values (.nodeset), let it converge
    directly. A net that floats between two off transistors in a state is
    left out.
    """
    levels = {"xl_ldb": 0, "xl_ldp": 1, "xl_enb": int(not en)}
    for bit, high in enumerate(bool(value) for value in bits):
        gate, complement = high and en, (not high) and en
        levels |= {f"xl_q{bit}": int(high), f"xl_qb{bit}": int(not high), f"xl_dn{bit}": int(not high),
                   f"xl_dp{bit}": int(not high), f"q{bit}": int(gate), f"qb{bit}": int(complement),
                   f"g{bit}": int(gate), f"gb{bit}": int(complement), f"xdg{bit}_mid": int(not gate),
                   f"xdb{bit}_mid": int(not complement)}
        if high:
            levels[f"xl_fn{bit}"] = 0
            levels[f"xl_gp{bit}"] = 1
            if en:
                levels[f"xl_hp{bit}"] = 0
        else:
            levels[f"xl_fp{bit}"] = 1
            levels[f"xl_hp{bit}"] = 1
            if en:
                levels[f"xl_gp{bit}"] = 0
    return levels


BITS = 6
# nets of the latch and of the driver inputs that some code sets; the driver outputs G and GB are left out,
# because Rbias draws current from them while a gate charges
LOGIC_NETS = sorted({net for value in range(1 << BITS) for en in (False, True)
                     for net in logic_levels([value >> bit & 1 for bit in range(BITS)], en)}
                    - {f"{kind}{bit}" for kind in ("g", "gb") for bit in range(BITS)})
OPEN_OHM = 1e12
HELD_OHM = 1e-3


def code_bits(code):
    """D0 to D5 (0 or 1) of a code (var, par), D0 the LSB of the Cvar code and D3 that of the Cpar code."""
    if len(code) != 2 or not all(isinstance(bank, int) and 0 <= bank < 8 for bank in code):
        raise ValueError(f"code {code!r} is not two codes of 0 to 7")
    return [code[bit // 3] >> (bit % 3) & 1 for bit in range(BITS)]


def logic_hold_alters(bits, en, vdd, nets=LOGIC_NETS):
    """alter lines that join the logic holds of a deck (decks/logic_holds.sp.j2) at the levels of bits and EN.

    A held net sits at its level in every operating point, so the Newton
    iteration starts from the latch's state and needs no gmin stepping; a net
    that the state leaves floating is let go. The holds are open at 2 GHz.
    """
    levels = logic_levels(bits, en)
    lines = []
    for index, net in enumerate(nets):
        if net in levels:
            lines += [f"alter vl{index} dc={vdd * levels[net]:.6g}", f"alter rl{index} = {HELD_OHM:g}"]
        else:
            lines.append(f"alter rl{index} = {OPEN_OHM:g}")
    return lines
