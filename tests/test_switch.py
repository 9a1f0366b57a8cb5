import math
import tomllib
from pathlib import Path

import pytest

from cahtune import spice
from cahtune.benches import switch

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
W = 2 * math.pi * 2e9


def limit():
    rows = tomllib.loads((ROOT / "signoff" / "cahtune.limits.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == "switch_ron_coff"]
    return row["max"]


def output(ron, coff, zon_im=0.05, zoff_re=1.5):
    return (f"zon_re = {ron!r}\nzon_im = {zon_im!r}\nzoff_re = {zoff_re!r}\n"
            f"zoff_im = {-1 / (W * coff)!r}\n")


def figure(lines, name):
    return spice.values("\n".join(lines), [name])[name]


def test_figure_from_a_recorded_run():
    lines = switch.report((CASES / "switch_tt.out").read_text())
    ron, coff = 6.9039025197, -1 / (W * -1.034771158e3)
    assert figure(lines, "ron_ohm") == pytest.approx(ron, rel=1e-5)
    assert figure(lines, "coff_ff") == pytest.approx(coff * 1e15, rel=1e-5)
    assert figure(lines, "ron_coff_fs") == pytest.approx(ron * coff * 1e15, rel=1e-5)


@pytest.mark.parametrize("coff, over", [(100.05e-15, True), (99.95e-15, False)])
def test_figure_just_either_side_of_the_limit(coff, over):
    assert limit() == 800
    product = figure(switch.report(output(8.0, coff)), "ron_coff_fs")
    assert (product > limit()) is over


@pytest.mark.parametrize("name", ["switch_missing.out", "switch_garbled.out"])
def test_missing_or_garbled_output_fails(name):
    with pytest.raises(spice.SimulationError):
        switch.report((CASES / name).read_text())


def test_swapped_on_and_off_fails():
    zon, zoff = complex(6.9, -0.06), complex(1.75, -1034.8)
    switch.ron_coff(zon, zoff)
    with pytest.raises(spice.SimulationError):
        switch.ron_coff(zoff, zon)


@pytest.mark.parametrize("zon, zoff", [
    (complex(-1, 0), complex(1, -1000)),
    (complex(6, 0), complex(1, 1000)),
    (complex(float("nan"), 0), complex(1, -1000)),
])
def test_unphysical_impedances_fail(zon, zoff):
    with pytest.raises(spice.SimulationError):
        switch.ron_coff(zon, zoff)


def test_second_simulation_agrees_at_tt(tools, tmp_path):
    """Ron from a DC operating point and Coff from AC at 100 MHz, against the bench, on the schematic."""
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.CORNERS["tt"]))
    netlist = ROOT / "cells" / "nsw.spice"
    lines = switch.report(switch.simulate(tmp_path, header, netlist))

    deck = spice.render("device.sp.j2", tmp_path / "crosscheck.sp", header=header, netlist=netlist, cell="nsw",
                        freq=100e6)
    second = spice.values(spice.run(deck), ["ron_dc", "coff"])
    assert figure(lines, "ron_ohm") == pytest.approx(second["ron_dc"], rel=0.1)
    assert figure(lines, "coff_ff") == pytest.approx(second["coff"] * 1e15, rel=0.1)
