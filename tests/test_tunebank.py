import re
import tomllib
from pathlib import Path

import pytest

from cahtune import spice
from cahtune.benches import bias
from cahtune.layout import branch, inv_buf, magic, tunebank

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
    drivers = {name: count.pop(name) for name in list(count) if name.startswith("inv_buf")}
    assert count == {"latch6": 1, "branch_var": 7, "branch_par": 7}
    assert sum(drivers.values()) == 12
    for bit, weight, bank, node in [(0, 1, "branch_var", "RFV"), (1, 2, "branch_var", "RFV"), (2, 4, "branch_var", "RFV"),
                                    (3, 1, "branch_par", "RFP"), (4, 2, "branch_par", "RFP"), (5, 4, "branch_par", "RFP")]:
        found = [words for words in lines if words[-1] == bank and words[2] == f"g{bit}"]
        assert len(found) == weight
        assert all(words[1:5] == [node, f"g{bit}", f"gb{bit}", "VSS"] for words in found)


def test_schematic_and_layout_size_each_driver_alike():
    lines = [line.split() for line in schematic().splitlines() if line.startswith("XD")]
    found = {(int(words[0][3:]), "G" if words[0][2] == "G" else "GB"): words[-1] for words in lines}
    assert found == tunebank.DRIVERS


def test_driver_sizes_follow_their_loads():
    """A G driver grows with the gates of its Cvar bit, a GB driver with the off branches of its bit."""
    fingers = {key: inv_buf.SIZES[name] for key, name in tunebank.DRIVERS.items()}
    for bit in tunebank.BITS:
        assert fingers[(bit.index, "GB")] == 2 * bit.weight
        assert fingers[(bit.index, "G")] == (bit.weight if bit.bank == "var" else 1)
    assert sum(fingers.values()) == 38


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
    assert sum(name.startswith("inv_buf") for name in placed) == 12 and placed.count("latch6") == 1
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
    return (CASES / "tunebank_bias_tt.out").read_text()


def figures(text):
    lines, _ = bias.report(text, 0.0)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def set_value(text, name, value):
    changed, count = re.subn(rf"^{name} = \S+$", f"{name} = {value}", text, flags=re.M)
    assert count == 1
    return changed


def test_bias_matches_the_divider():
    found = bias.read(recorded())
    sizes = branch.BIAS["var"]
    vdd = spice.CORNERS["tt"].vdd
    share = sizes["rx2"] / (sizes["rx"] + sizes["rx2"])
    for net in bias.probes():
        assert found["off"][net] == pytest.approx(share * vdd, rel=0.03), net
        assert abs(found["on"][net]) < 1e-3 and abs(found["sleep"][net]) < 1e-3, net
    assert figures(recorded())["idd_off_ua"] == pytest.approx(14 * vdd / (sizes["rx"] + sizes["rx2"]) * 1e6, rel=0.03)


def test_bias_prints_every_figure_once():
    names = [f"x_{bank}_{state}_{end}_v" for state in bias.STATES for bank in bias.BANKS for end in ("min", "max")]
    lines, notes = bias.report(recorded(), 12.34)
    assert [line.split(" = ")[0] for line in lines] == names + ["idd_off_ua", "idd_on_ua", "idd_sleep_na", "seconds"]
    assert lines[-1] == "seconds = 12.3"
    assert len(notes) == 15 and all(any(line.startswith(net) for line in notes) for net in bias.probes())


@pytest.mark.parametrize("bank, low, high", [("var", "xv0_0_x", "xv2_3_x"), ("var", "xv2_3_x", "xv0_0_x"),
                                             ("par", "xp3_0_x", "xp5_2_x"), ("par", "xp5_2_x", "xp3_0_x")])
def test_bias_takes_the_least_and_greatest_of_a_bank(bank, low, high):
    text = set_value(set_value(recorded(), f"{low}_off", 0.25), f"{high}_off", 0.95)
    found = figures(text)
    assert found[f"x_{bank}_off_min_v"] == 0.25 and found[f"x_{bank}_off_max_v"] == 0.95
    other = "par" if bank == "var" else "var"
    assert 0.5 < found[f"x_{other}_off_min_v"] < found[f"x_{other}_off_max_v"] < 0.7


def test_bias_needs_the_probe_of_every_branch():
    text = re.sub(r"^xp5_2_x_sleep = .*\n", "", recorded(), flags=re.M)
    with pytest.raises(spice.SimulationError, match="xp5_2_x_sleep"):
        bias.report(text, 0.0)


def test_bias_names_a_net_that_the_netlist_lacks(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")

    def fails(template, folder, **values):
        (folder / "tunebank_bias.log").write_text(
            "Warning from checkvalid: vector x1.xv2_3_x is not available or has zero length.\n"
            'Error: RHS "v(x1.xv2_3_x)" invalid\n')
        raise spice.SimulationError("ngspice on tunebank_bias.sp: Error")

    monkeypatch.setattr(spice, "run_template", fails)
    with pytest.raises(spice.SimulationError, match="no net xv2_3_x in tunebank.spice"):
        bias.simulate(tmp_path, header, tmp_path / "tunebank.spice")


@pytest.mark.parametrize("value", ["nan", "inf", "converged", "1e999"])
def test_bias_refuses_a_garbled_value(value):
    with pytest.raises(spice.SimulationError, match="xv1_1_x_on"):
        bias.report(set_value(recorded(), "xv1_1_x_on", value), 0.0)


@pytest.mark.parametrize("state", list(bias.STATES))
@pytest.mark.parametrize("vdd, fails", [(0.89, True), (0.91, False), (1.49, False), (1.51, True)])
def test_bias_refuses_a_supply_outside_the_range(state, vdd, fails):
    text = set_value(recorded(), f"vdd_v_{state}", vdd)
    if fails:
        with pytest.raises(spice.SimulationError, match="vdd_v"):
            bias.report(text, 0.0)
    else:
        bias.report(text, 0.0)


# names of the bias nets in the extracted netlist

NETLIST = ROOT / "build" / "extracted" / "tunebank.spice"


def labelled(text, names):
    """The names of names that are nodes of the extracted netlist; each must stand as a node of its own."""
    nodes = set()
    for line in text.splitlines():
        if line[:1] in ("R", "C", "X"):
            nodes.update(word for word in line.split()[1:] if "=" not in word)
    return {name for name in names if name in nodes}


def wanted():
    return [(place, pin, tunebank.net_names(*place)[pin]) for place in tunebank.branches()
            for pin in ("g", "gb", "gate", "x")]


def test_every_branch_has_four_named_nets():
    names = wanted()
    assert len(names) == 56 and len(tunebank.branches()) == 14
    assert len({name for _, _, name in names}) == 12 + 28
    assert tunebank.net_names("var", 2, 3) == {"g": "g2", "gb": "gb2", "gate": "xv2_3_gate", "x": "xv2_3_x"}


def test_extracted_netlist_keeps_the_56_names():
    assert NETLIST.is_file(), "build/extracted/tunebank.spice is missing; run make netlists"
    text = NETLIST.read_text()
    found = labelled(text, {name for _, _, name in wanted()})
    missing = [f"{place} {pin}: {name}" for place, pin, name in wanted() if name not in found]
    assert not missing, f"not in the extracted netlist: {missing}"


def test_a_missing_name_is_found():
    text = "Xa xv2_3_x xv2_3_gate VSS VSS sg13_lv_nmos w=10u\nR1 g2 gb2__a_1_2t3 1\n"
    assert labelled(text, {"xv2_3_x", "xv2_3_gate", "g2", "gb2"}) == {"xv2_3_x", "xv2_3_gate", "g2"}


def test_topvia2_keeps_the_larger_of_two_overlapping_meetings_in_either_order():
    area = magic.Rect(0.0, 0.0, 10.0, 10.0)
    strip, header = magic.Rect(2.0, -5.0, 6.0, 20.0), magic.Rect(-5.0, 7.0, 20.0, 20.0)
    for regions in ([strip, header], [header, strip]):
        kept = [rect for _, rect in tunebank.top_vias(area, regions)]
        assert kept == [magic.Rect(2.0, 0.0, 6.0, 10.0)]
    apart = magic.Rect(7.0, 0.0, 20.0, 10.0)
    assert len(tunebank.top_vias(area, [strip, apart])) == 2


# start values of the logic

def test_logic_levels_follow_the_code_and_enable():
    from cahtune.benches import common
    levels = common.logic_levels([1, 0, 1, 0, 1, 0], True)
    assert (levels["g0"], levels["gb0"], levels["g1"], levels["gb1"]) == (1, 0, 0, 1)
    assert (levels["xdg0_mid"], levels["xdb0_mid"], levels["xl_q1"], levels["xl_qb1"]) == (0, 1, 0, 1)
    asleep = common.logic_levels([1, 0, 1, 0, 1, 0], False)
    assert all(asleep[f"{kind}{bit}"] == 0 for kind in ("g", "gb", "q", "qb") for bit in range(6))
    assert asleep["xl_enb"] == 1 and asleep["xl_q0"] == 1 and "xl_gp1" not in asleep


def test_logic_nets_are_nodes_of_the_extracted_netlist():
    from cahtune.benches import common
    assert NETLIST.is_file(), "build/extracted/tunebank.spice is missing; run make netlists"
    nets = set(common.logic_levels([1] * 6, True)) | set(common.logic_levels([0] * 6, True))
    missing = nets - labelled(NETLIST.read_text(), nets)
    assert not missing, f"logic nets not in the extracted netlist: {sorted(missing)}"
