import re
import tomllib
from pathlib import Path

import pytest

from cahtune import spice
from cahtune.benches import bias
from cahtune.layout import branch, magic, tunebank

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = tomllib.loads((ROOT / "signoff" / "cahtune.toml").read_text())
PORTS = next(cell["ports"] for cell in CONFIG["cell"] if cell["name"] == "tunebank").split()


@pytest.fixture(scope="module")
def drawn():
    return tunebank.cells()


def schematic():
    return (ROOT / "cells" / "tunebank.spice").read_text()


# schematic

def test_schematic_ports_follow_the_configuration():
    header = re.search(r"^\.subckt tunebank (.+)$", schematic(), re.M)
    assert header and header.group(1).split() == PORTS


def test_schematic_repeats_each_lsb_branch_by_the_bit_weight():
    lines = [line.split() for line in schematic().splitlines() if line.startswith("X")]
    count = {}
    for words in lines:
        count[words[-1]] = count.get(words[-1], 0) + 1
    assert count == {"latch6": 1, "inv_buf": 12, "branch_var": 7, "branch_par": 7}
    for bit, weight, bank, node in [(0, 1, "branch_var", "RFV"), (1, 2, "branch_var", "RFV"), (2, 4, "branch_var", "RFV"),
                                    (3, 1, "branch_par", "RFP"), (4, 2, "branch_par", "RFP"), (5, 4, "branch_par", "RFP")]:
        found = [words for words in lines if words[-1] == bank and words[2] == f"g{bit}"]
        assert len(found) == weight
        assert all(words[1:5] == [node, f"g{bit}", f"gb{bit}", "VSS"] for words in found)


def test_no_multiplier_on_a_subcircuit_of_the_project():
    assert not re.search(r"\bm\s*=", schematic(), re.I)


# layout

def test_layout_labels_exactly_the_ports(drawn):
    top = drawn[-1]
    assert sorted({label[0] for label in top.labels}) == sorted(PORTS)
    assert [label[0] for label in top.labels].count("VSS") == 1


def test_layout_places_every_branch_once(drawn):
    top = drawn[-1]
    placed = [child for child, *_ in top.uses]
    assert placed.count("branch_var") == 7 and placed.count("branch_par") == 7
    assert placed.count("inv_buf") == 12 and placed.count("latch6") == 1
    assert len({name for *_, name in top.uses}) == len(top.uses)


def test_children_come_once_and_before_the_block(drawn):
    names = [cell.name for cell in drawn]
    assert len(names) == len(set(names)) and names[-1] == "tunebank"


def test_topmetal_strips_stay_under_the_slit_width(drawn):
    wide = [rect for layer, rect in drawn[-1].shapes if layer == "metal7" and min(rect.width, rect.height) > 30.0]
    assert not wide


# own spacing check of the block's routing

def wiring():
    return tunebank.Wiring(magic.Cell("probe"))


@pytest.mark.parametrize("gap, fails", [(0.23, True), (0.25, False)])
def test_spacing_check_between_nets(gap, fails):
    for first, second in (("g0", "gb0"), ("gb0", "g0")):
        routes = wiring()
        routes.wire("metal2", magic.Rect(0.0, 0.0, 1.0, 0.5), first)
        routes.wire("metal2", magic.Rect(1.0 + gap, 0.0, 2.0, 0.5), second)
        if fails:
            with pytest.raises(magic.LayoutError, match="comes within"):
                routes.check()
        else:
            routes.check()


def test_spacing_check_passes_one_net_and_other_layers():
    routes = wiring()
    routes.wire("metal3", magic.Rect(0.0, 0.0, 1.0, 0.5), "g1")
    routes.wire("metal3", magic.Rect(1.05, 0.0, 2.0, 0.5), "g1")
    routes.wire("metal4", magic.Rect(0.0, 0.0, 2.0, 0.5), "gb1")
    routes.check()


def test_topvia2_keeps_only_areas_of_the_least_size():
    area = magic.Rect(0.0, 0.0, 10.0, 10.0)
    kept = tunebank.top_vias(area, [magic.Rect(8.1, 0.0, 20.0, 10.0), magic.Rect(-5.0, 0.0, 1.9, 10.0)])
    assert [rect for _, rect in kept] == [magic.Rect(8.1, 0.0, 10.0, 10.0), magic.Rect(0.0, 0.0, 1.9, 10.0)]
    assert tunebank.top_vias(area, [magic.Rect(8.15, 0.0, 20.0, 10.0), magic.Rect(-5.0, 0.0, 1.85, 10.0)]) == []


def test_branch_without_its_anchors_is_refused():
    bare = magic.Cell("bare")
    bare.paint("metal4", 0.0, 0.0, 6.0, 60.0)
    for key in ("main_units", "cbias_units", "bars"):
        with pytest.raises(magic.LayoutError, match=key):
            tunebank.anchor(bare, key)


def test_branch_anchors_hold_its_units_and_bars(drawn):
    var = next(cell for cell in drawn if cell.name == "branch_var")
    assert len(tunebank.anchor(var, "main_units")) == 15 and len(tunebank.anchor(var, "cbias_units")) == 10
    assert all(unit.width == pytest.approx(12.0) for unit in tunebank.anchor(var, "main_units"))
    assert len(tunebank.anchor(var, "bars")) == 2


def test_via_strips_keep_to_one_cut_row():
    strips = tunebank.via_area("via5", magic.Rect(0.0, 0.0, 20.0, 6.0))
    assert len(strips) > 1 and all(rect.height <= branch.VIA_STRIP for _, rect in strips)
    with pytest.raises(magic.LayoutError, match="under"):
        tunebank.via_area("via5", magic.Rect(0.0, 0.0, 20.0, 0.6))


# bias bench

def recorded():
    return {name: (CASES / f"tunebank_bias_{name}.out").read_text() for name in bias.STATES}


def figures(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def test_bias_matches_the_divider():
    found = figures(bias.report(recorded()))
    sizes = branch.BIAS["var"]
    vdd = spice.CORNERS["tt"].vdd
    share = sizes["rx2"] / (sizes["rx"] + sizes["rx2"])
    assert found["x_var_off_v"] == pytest.approx(share * vdd, rel=0.03)
    assert found["x_par_off_v"] == pytest.approx(share * vdd, rel=0.03)
    assert abs(found["x_var_on_v"]) < 1e-3 and abs(found["x_var_sleep_v"]) < 1e-3
    assert found["idd_off_ua"] == pytest.approx(14 * vdd / (sizes["rx"] + sizes["rx2"]) * 1e6, rel=0.03)


def test_bias_needs_every_operating_point():
    states = recorded()
    del states["sleep"]
    with pytest.raises(spice.SimulationError, match="sleep"):
        bias.report(states)


def test_bias_refuses_a_garbled_value():
    states = recorded()
    states["on"] = states["on"].replace("x_par = ", "x_par = nan")
    with pytest.raises(spice.SimulationError):
        bias.report(states)
    states = recorded()
    states["off"] = states["off"].replace("x_var = ", "x_var_missing = ")
    with pytest.raises(spice.SimulationError, match="x_var"):
        bias.report(states)


@pytest.mark.parametrize("vdd, fails", [(0.89, True), (0.91, False), (1.49, False), (1.51, True)])
def test_bias_refuses_a_supply_outside_the_range(vdd, fails):
    states = recorded()
    states["off"] = re.sub(r"vdd_v = \S+", f"vdd_v = {vdd}", states["off"])
    if fails:
        with pytest.raises(spice.SimulationError, match="vdd_v"):
            bias.report(states)
    else:
        bias.report(states)
