import dataclasses
import re
from pathlib import Path

import pytest

from cahtune import spice
from cahtune.benches import latch6 as bench
from cahtune.benches import latch_load
from cahtune.layout import cmos, gds, latch6, magic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.2


def levels(code, high=VDD, low=0.0):
    found = {}
    for bit in range(6):
        one = code >> bit & 1
        found[f"G{bit}"], found[f"GB{bit}"] = (high, low) if one else (low, high)
    return found


def test_hold_current_from_a_recorded_run():
    lines = bench.report((CASES / "latch6_ff.out").read_text())
    assert spice.values("\n".join(lines), ["hold_na"])["hold_na"] == pytest.approx(12.34209, rel=1e-5)


def test_latch_never_loaded_fails_the_read_back():
    with pytest.raises(spice.SimulationError, match="read back"):
        bench.report((CASES / "latch6_no_load.out").read_text())


@pytest.mark.parametrize("name", ["latch6_missing.out", "latch6_garbled.out"])
def test_missing_or_garbled_output_fails(name):
    with pytest.raises(spice.SimulationError):
        bench.report((CASES / name).read_text())


@pytest.mark.parametrize("code", [0b000001, 0b000010, 21, 42])
def test_read_back_takes_each_bit_on_its_own(code):
    assert bench.read_code(levels(code), VDD) == code


@pytest.mark.parametrize("g, gb", [(VDD, VDD), (0.0, 0.0), (0.6, 0.0), (VDD, 0.6)])
def test_undecided_bit_fails(g, gb):
    found = levels(21)
    found["G3"], found["GB3"] = g, gb
    with pytest.raises(spice.SimulationError, match="bit 3"):
        bench.read_code(found, VDD)


def test_output_high_while_asleep_fails():
    asleep = {node: 0.01 for node in bench.OUTPUTS}
    bench.check_asleep(asleep, VDD)
    asleep["GB4"] = 0.2
    with pytest.raises(spice.SimulationError, match="GB4"):
        bench.check_asleep(asleep, VDD)


@pytest.mark.parametrize("currents", [(-2e-9, -3e-9), (-3e-9, -2e-9)])
def test_hold_current_is_the_worse_code(currents):
    phases = latch_load.schedule(bench.CODES)
    found = {f"hold_{index}": current for index, current in enumerate(currents)}
    assert bench.hold_current(found, phases) == pytest.approx(3.0)


@pytest.mark.parametrize("current", [0.0, 1e-9])
def test_hold_current_into_the_supply_fails(current):
    phases = latch_load.schedule(bench.CODES)
    with pytest.raises(spice.SimulationError):
        bench.hold_current({"hold_0": -2e-9, "hold_1": current}, phases)


def test_hold_current_against_a_second_simulation(tools, tmp_path):
    """Operating point of the schematic held at each code, EN and LD low and D the complement, at ff and 27 C."""
    recorded = spice.values("\n".join(bench.report((CASES / "latch6_ff.out").read_text())), ["hold_na"])
    header = tmp_path / "header.spice"
    header.write_text(spice.header(dataclasses.replace(spice.CORNERS["ff"], temp=27.0)))
    currents = []
    for code in bench.CODES:
        lines = [f"* latch6 held at code {code}", f".include {header}", f".include {ROOT / 'cells' / 'latch6.spice'}",
                 "vvdd vdd 0 dc {vdd}", "vld LD 0 dc 0", "ven EN 0 dc 0"]
        for bit in range(6):
            one = code >> bit & 1
            lines.append(f"vd{bit} D{bit} 0 dc {0 if one else '{vdd}'}")
            lines.append(f".nodeset v(xdut.q{bit})={'{vdd}' if one else 0} v(xdut.qb{bit})={0 if one else '{vdd}'}")
        lines += ["xdut " + " ".join(bench.PORTS) + " latch6", ".control", "op",
                  "let held = -i(vvdd)", "let q0 = v(xdut.q0)", "print held q0", ".endc", ".end"]
        deck = tmp_path / f"hold_{code}.sp"
        deck.write_text("\n".join(lines) + "\n")
        found = spice.values(spice.run(deck), ["held", "q0"])
        assert (found["q0"] > 0.5 * 1.32) == bool(code & 1)
        currents.append(found["held"] * 1e9)
    assert recorded["hold_na"] == pytest.approx(max(currents), rel=0.25)


def steps(pwl):
    values = pwl.split()
    return [(float(time), level) for time, level in zip(values[::2], values[1::2])]


def has(pwl, time, level):
    return any(abs(at - time) < 1e-12 and value == level for at, value in steps(pwl))


def test_load_sequence_starts_transparent_and_holds_asleep():
    timing = latch_load.Timing()
    phases = latch_load.schedule((21, 42), timing)
    points = latch_load.sources(phases, timing)
    first, second = phases
    assert steps(points["LD"])[0] == (0.0, "{vdd}")
    assert steps(points["D0"])[0] == (0.0, "{vdd}") and steps(points["D1"])[0] == (0.0, "0")
    assert steps(points["EN"])[0] == (0.0, "0")
    assert has(points["LD"], first.hold_from + timing.edge, "0")
    assert has(points["D0"], first.complement + timing.edge, "0")
    assert has(points["LD"], second.start + timing.edge, "{vdd}")
    assert has(points["D1"], second.complement + timing.edge, "0")
    other = latch_load.sources(latch_load.schedule((21, 63), timing), timing)
    assert has(other["D0"], second.start + timing.edge, "{vdd}")
    assert [time for time, level in steps(points["EN"]) if level == "{vdd}"][::2] == \
        pytest.approx([first.enable + timing.edge, second.enable + timing.edge])
    assert first.enable - first.hold_from == pytest.approx(200e-9)
    assert first.enable - first.window_from == pytest.approx(50e-9)
    assert second.start > first.end


def test_load_sequence_refuses_bad_input():
    with pytest.raises(ValueError):
        latch_load.schedule((64,))
    with pytest.raises(ValueError):
        latch_load.pwl(0, [(1e-9, 1), (1.05e-9, 0)], 100e-12)


def test_deck_drives_every_port_and_loads_every_output(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, timeout=600: Path(deck).read_text())
    text = bench.simulate(tmp_path, "header.spice", "netlist.spice")
    assert len(re.findall(r"(?m)^vd\d D\d 0 pwl\(", text)) == 6
    assert re.search(r"(?m)^vld LD 0 pwl\(", text) and re.search(r"(?m)^ven EN 0 pwl\(", text)
    assert len(re.findall(r"(?m)^cg\S+ G\S+ 0 5e-15$", text)) == 12
    assert "xdut D0 D1 D2 D3 D4 D5 LD EN G0 G1 G2 G3 G4 G5 GB0 GB1 GB2 GB3 GB4 GB5 vdd 0 latch6" in text


def test_schematic_names_the_storage_nets():
    text = (ROOT / "cells" / "latch6.spice").read_text()
    for bit in range(6):
        assert re.search(rf"(?m)^XMQN{bit} q{bit} qb{bit} VSS VSS sg13_lv_nmos", text)
    assert "sg13g2_" not in text


# CMOS rows

def row(*columns):
    return list(columns)


@pytest.mark.parametrize("columns, message", [
    (row(cmos.Diff("a", "a"), cmos.Gate("g", "g")), "diffusion at both ends"),
    (row(cmos.Diff("a", None), cmos.Gate("g", "g"), cmos.Diff("b", "b")), "no p diffusion"),
    (row(cmos.Diff(cmos.UNCONTACTED, "a"), cmos.Gate("g", "g"), cmos.Diff("b", "b")), "uncontacted"),
    (row(cmos.Diff("VDD", "a"), cmos.Gate("g", "g"), cmos.Diff("b", "b")), "wrong diffusion"),
    (row(cmos.Diff("a", "a"), cmos.Gate("VDD", "VDD"), cmos.Diff("b", "b")), "ties a gate"),
    (row(cmos.Diff("a", "a"), cmos.Gate("g", "g", wn=0.2), cmos.Diff("b", "b")), "narrower"),
])
def test_row_that_cannot_be_drawn_is_refused(columns, message):
    with pytest.raises(magic.LayoutError, match=message):
        cmos.check(columns)


def test_net_on_both_banks_needs_a_strip_that_reaches_both():
    columns = row(cmos.Diff("VSS", "VDD"), cmos.Gate("a", "b"), cmos.Diff("y", "y"), cmos.Gate("b", "a"),
                  cmos.Diff("VSS", "VDD"))
    with pytest.raises(magic.LayoutError, match="no strip"):
        cmos.segments(cmos.pins(columns), singles={"a", "b", "y"})
    with pytest.raises(magic.LayoutError, match="one pin"):
        cmos.segments(cmos.pins(row(cmos.Diff("VSS", "VDD"), cmos.Gate("a", "a"), cmos.Diff("y", "y"))), {"a"})


def test_tracks_of_the_latch_never_overlap():
    tracks = cmos.segments(cmos.pins(latch6.columns()), singles=set(latch6.PORTS))
    low, high = cmos.assign(tracks)
    assert low >= 1 and high >= 1
    for index in range(low + high):
        spans = sorted((track.x1, track.x2) for track in tracks if track.index == index)
        assert all(a[1] + cmos.TRACK_GAP <= b[0] for a, b in zip(spans, spans[1:]))
    for net in ("ldb", "ldp"):
        assert {track.bank for track in tracks if track.net == net} == {"low", "high"}
    for track in tracks:
        assert (track.bank == "low") == (track.index < low)
        assert all(pin.kind == "any" or pin.kind == track.bank for pin in track.pins)


def test_latch6_draws(tools, tmp_path):
    path = magic.run(latch6.cells(), tmp_path)
    assert (31, 0) in gds.layers(path)
    assert [label[0] for label in latch6.cells()[-1].labels] == latch6.PORTS
