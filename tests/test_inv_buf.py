import math
import re
from pathlib import Path

import pytest

from cahtune import spice
from cahtune.benches import inv_buf as bench
from cahtune.layout import cmos, gds, inv_buf, magic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def figures(text):
    return spice.values("\n".join(bench.report(text)), ["rise_ns", "fall_ns", "out_rise_ns", "out_fall_ns"])


def output(rise, fall, out_rise, out_fall):
    return (f"rise_s = {rise!r}\nfall_s = {fall!r}\nout_rise_s = {out_rise!r}\nout_fall_s = {out_fall!r}\n")


def test_figures_from_a_recorded_run():
    found = figures((CASES / "inv_buf_tt.out").read_text())
    assert found["rise_ns"] == pytest.approx(6.109952, rel=1e-5)
    assert found["fall_ns"] == pytest.approx(7.259634, rel=1e-5)
    assert found["out_rise_ns"] == pytest.approx(0.2535695, rel=1e-5)
    assert found["out_fall_ns"] == pytest.approx(0.3474256, rel=1e-5)


@pytest.mark.parametrize("name", ["inv_buf_missing.out", "inv_buf_garbled.out"])
def test_missing_or_garbled_output_fails(name):
    with pytest.raises(spice.SimulationError):
        bench.report((CASES / name).read_text())


@pytest.mark.parametrize("values", [
    (0.3e-9, 6.6e-9, 0.4e-9, 0.35e-9),
    (5.4e-9, 0.3e-9, 0.25e-9, 0.35e-9),
])
def test_gate_node_before_y_fails(values):
    with pytest.raises(spice.SimulationError, match="before Y"):
        bench.report(output(*values))


@pytest.mark.parametrize("value", [0.0, -1e-9, float("inf")])
def test_delay_that_is_not_positive_fails(value):
    with pytest.raises(spice.SimulationError):
        bench.report(output(5.4e-9, 6.6e-9, value, 0.35e-9))


def test_delays_against_the_hand_calculation():
    """ln2 Rbias (Cgate + Cbias) of one branch, after Y has crossed, from the device facts at tt."""
    found = figures((CASES / "inv_buf_tt.out").read_text())
    cgate = 1.6e-15 * bench.SWITCH_WIDTH
    cbias = 1.5e-15 * bench.CBIAS_UNITS * bench.CBIAS_SIDE ** 2
    branch_ns = math.log(2) * bench.RBIAS_OHM * (cgate + cbias) * 1e9
    assert branch_ns == pytest.approx(6.1, abs=0.1)
    assert found["rise_ns"] == pytest.approx(branch_ns + found["out_rise_ns"], rel=0.25)
    assert found["fall_ns"] == pytest.approx(branch_ns + found["out_fall_ns"], rel=0.25)


def test_deck_holds_the_msb_gate_network(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, timeout=600: Path(deck).read_text())
    text = bench.simulate(tmp_path, "header.spice", "netlist.spice")
    lines = text.splitlines()
    assert sum("cap_cmim w=12.0u l=12.0u" in line for line in lines) == 4 * 10
    assert sum(" rppd w=0.5u l=3.575u " in line for line in lines) == 4
    assert sum("sg13_lv_nmos w=1420.0u l=0.13u ng=142" in line for line in lines) == 4
    assert "xdut a y vdd 0 inv_buf" in lines


def test_output_stage_meets_100_ohm_at_ss(tools, tmp_path):
    """Output resistance of the schematic at ss, 1.08 V and 85 C, pulling up and pulling down."""
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.CORNERS["ss"]))
    deck = tmp_path / "ron.sp"
    deck.write_text(f"""* inv_buf output resistance
.include {header}
.include {ROOT / "cells" / "inv_buf.spice"}
vdd vdd 0 dc {{vdd}}
vhigh ahigh 0 dc {{vdd}}
vup yup 0 dc {{vdd - 0.01}}
xup ahigh yup vdd 0 inv_buf
vdown ydown 0 dc 0.01
xdown 0 ydown vdd 0 inv_buf
.control
op
let ron_up = 0.01 / i(vup)
let ron_down = -0.01 / i(vdown)
print ron_up ron_down
.endc
.end
""")
    found = spice.values(spice.run(deck), ["ron_up", "ron_down"])
    assert 50 < found["ron_up"] <= 100
    assert 50 < found["ron_down"] <= 100


def test_output_stage_shares_gates_and_alternates_rails():
    row = inv_buf.columns()
    outputs = [column for column in row[4::2] if column.n == "Y"]
    rails = [column for column in row[4::2] if column.n == "VSS"]
    assert len(outputs) == 4 and len(rails) == 5
    assert all(column.p == column.n for column in outputs)
    assert all(gate.n == gate.p == "mid" for gate in row[5::2])
    with pytest.raises(ValueError):
        inv_buf.columns(fingers=0)


def test_inv_buf_draws(tools, tmp_path):
    path = magic.run(inv_buf.cells(), tmp_path)
    layers = gds.layers(path)
    assert (31, 0) in layers, "no n-well"
    assert (14, 0) in layers, "no pSD"
    assert [label[0] for label in inv_buf.cells()[-1].labels] == inv_buf.PORTS


def test_long_output_pmos_widens_its_column():
    short, long = cmos.positions([cmos.Diff("a", "a"), cmos.Gate("g", "g"), cmos.Diff("b", "b")]), \
        cmos.positions([cmos.Diff("a", "a"), cmos.Gate("g", "g", lp=0.2), cmos.Diff("b", "b")])
    assert long[2] - short[2] == pytest.approx(0.07)


def test_each_size_is_a_cell_of_its_own_fingers():
    for name, fingers in inv_buf.SIZES.items():
        row = inv_buf.columns(fingers)
        assert sum(1 for column in row[5::2] if column.n == "mid") == fingers, name
        spice_text = (ROOT / "cells" / f"{name}.spice").read_text()
        assert re.search(rf"XMP2 Y mid VDD VDD sg13_lv_pmos w={5.7 * fingers:g}u l=0.2u ng={fingers}\b", spice_text), name
    with pytest.raises(ValueError):
        inv_buf.cells("nokit_buf")
