"""The xschem symbol of tunebank, netlisted by xschem in batch inside tests/cases/tunebank_symbol.sch.

The schematic puts a label named after each port on the pin drawn for it,
so the instance line lists the nets in the order of the symbol's pins. The
case symbols are the committed one with RFP and RFV defined in each other's
order, and with D0 and D1 named at each other's place.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SYMBOL = ROOT / "views" / "tunebank.sym"


def subckt_ports():
    match = re.search(r"(?im)^\.subckt\s+tunebank\s+(.*)$", (ROOT / "cells" / "tunebank.spice").read_text())
    assert match, "cells/tunebank.spice has no .subckt tunebank"
    return match.group(1).split()


def devices():
    """xschem's own library of generic symbols, where lab_pin.sym lies."""
    found = shutil.which("xschem")
    assert found, "xschem is not on PATH"
    folder = Path(found).resolve().parent.parent / "share" / "xschem" / "xschem_library" / "devices"
    assert (folder / "lab_pin.sym").is_file(), f"no lab_pin.sym in {folder}"
    return folder


def netlist(symbol, tmp_path):
    """The instance line of x1 when the schematic is netlisted with symbol as tunebank.sym."""
    library = tmp_path / "library"
    library.mkdir()
    shutil.copy(symbol, library / "tunebank.sym")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    rcfile = tmp_path / "xschemrc"
    rcfile.write_text(f"set XSCHEM_LIBRARY_PATH {library}:{devices()}\n")
    out = tmp_path / "out"

    # xschem 3.4.7 exits 10 after a batch netlist whether or not a symbol was found, so the netlist is judged
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory",
                           "-o", str(out), "--netlist_filename", "top.spice", str(CASES / "tunebank_symbol.sch")],
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL,
                          env={"HOME": str(home), "PATH": os.environ.get("PATH", "")})
    spice = out / "top.spice"
    assert spice.is_file(), f"xschem wrote no netlist (exit {done.returncode}): {done.stderr[-300:]}"
    text = spice.read_text()
    assert "IS MISSING" not in text, text
    lines = [line.split() for line in text.splitlines() if line.lower().startswith("x1 ")]
    assert len(lines) == 1, text
    return lines[0]


def pin_names(symbol):
    """Names of the symbol's pins in the order that xschem's @pinlist takes them."""
    return re.findall(r"(?m)^B 5 .*\{name=(\S+)", Path(symbol).read_text())


def check(symbol, tmp_path):
    ports = subckt_ports()
    line = netlist(symbol, tmp_path)
    assert line[-1] == "tunebank"
    assert line[1:-1] == ports, f"instance nets {line[1:-1]} against .subckt ports {ports}"
    assert pin_names(symbol) == ports, f"pins {pin_names(symbol)} against .subckt ports {ports}"


def test_symbol_netlists_in_the_subckt_order(tmp_path):
    check(SYMBOL, tmp_path)


@pytest.mark.parametrize("case", ["tunebank_swapped_order.sym", "tunebank_swapped_names.sym"])
def test_a_symbol_with_two_ports_swapped_fails(case, tmp_path):
    with pytest.raises(AssertionError):
        check(CASES / case, tmp_path)


def test_a_symbol_without_pins_fails(tmp_path):
    empty = tmp_path / "empty.sym"
    empty.write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    with pytest.raises(AssertionError):
        check(empty, tmp_path)
