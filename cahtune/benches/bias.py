"""Bias bench: X of the fourteen branches and the VDD current of tunebank at three operating points.

The code is set with LD high, so the latch is transparent and every
operating point is decided. Off and active, X sits on the divider of Rx
and Rx2; on or asleep, it sits at VSS. One ngspice process takes the three
points in turn, altering the sources on D and EN between them.
"""

import math
import re
import sys
from pathlib import Path

from cahtune import spice
from cahtune.benches import common
from cahtune.layout import tunebank

STATES = {"off": {"code": 0, "en": True}, "on": {"code": 7, "en": True}, "sleep": {"code": 7, "en": False}}
BANKS = ("var", "par")
PROBES = {bank: [tunebank.net_names(bank, bit, index)["x"] for owner, bit, index in tunebank.branches() if owner == bank]
          for bank in BANKS}


def probes():
    return [net for bank in BANKS for net in PROBES[bank]]


def read(text):
    """{state: {net or idd or vdd_v: value}} from the ngspice output; a missing, garbled or odd value raises."""
    found = {}
    for state in STATES:
        names = probes() + ["idd", "vdd_v"]
        values = spice.values(text, [f"{name}_{state}" for name in names])
        for key, value in values.items():
            if not math.isfinite(value):
                raise spice.SimulationError(f"{key} = {value} is not finite")
        found[state] = dict(zip(names, values.values()))
        if not 0.9 < found[state]["vdd_v"] < 1.5:
            raise spice.SimulationError(f"vdd_v = {found[state]['vdd_v']} V at the {state} operating point")
    return found


def table(found):
    lines = ["branch  " + "".join(f"{state + ' (V)':>14}" for state in STATES)]
    lines += [f"{net:<8}" + "".join(f"{found[state][net]:>14.6g}" for state in STATES) for net in probes()]
    return lines


def report(text, seconds):
    """The printed figures, and the table of X of every branch for standard error."""
    found = read(text)
    lines = []
    for state in STATES:
        for bank in BANKS:
            x = [found[state][net] for net in PROBES[bank]]
            lines += [f"x_{bank}_{state}_min_v = {min(x):.6g}", f"x_{bank}_{state}_max_v = {max(x):.6g}"]
    lines += [f"idd_off_ua = {found['off']['idd'] * 1e6:.6g}", f"idd_on_ua = {found['on']['idd'] * 1e6:.6g}",
              f"idd_sleep_na = {found['sleep']['idd'] * 1e9:.6g}", f"seconds = {seconds:.1f}"]
    return lines, table(found)


def simulate(folder, header, netlist, cell="tunebank"):
    """The ngspice output of the three operating points, from one run."""
    states = [{"name": name, "en": state["en"], "bits": [(state["code"] >> (bit % 3)) & 1 for bit in range(6)]}
              for name, state in STATES.items()]
    log = Path(folder) / "tunebank_bias.log"
    log.unlink(missing_ok=True)
    try:
        return spice.run_template("tunebank_bias.sp.j2", folder, timeout=1200, header=header, netlist=netlist,
                                  cell=cell, vdd=spice.header_vdd(header), states=states, probes=probes())
    except spice.SimulationError:
        # a net the extraction renamed shows only as a bare error line, so name it from the log
        lost = re.findall(r"vector x1\.(\S+) is not available", log.read_text()) if log.is_file() else []
        if lost:
            raise spice.SimulationError(f"no net {', '.join(sorted(set(lost)))} in {Path(netlist).name}") from None
        raise


def measure(run, cell, elapsed):
    text = simulate(run.folder, run.header, run.netlist, cell or "tunebank")
    return report(text, elapsed())


def main(argv=None):
    return common.timed_main(argv, "bias", "X of every branch and VDD current of tunebank", measure)


if __name__ == "__main__":
    sys.exit(main())
