import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("wiring_classes", ROOT / "doc" / "studies" / "wiring_classes.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

X_NETS = ("xv0_0_x", "xp3_0_x")


def small(name="wiring_classes_small.spice"):
    return study.read_netlist((CASES / name).read_text())


def kinds_of(netlist):
    return study.classify(netlist, study.net_classes(netlist, X_NETS))


def by_name(netlist, kinds):
    return {netlist.lines[index].split()[0]: kind for (index, *_), kind in zip(netlist.resistors, kinds)}


def elements(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in ("R", "C", "X")}


# classes

def test_each_class_is_recognised():
    netlist = small()
    found = by_name(netlist, kinds_of(netlist))
    assert found == {"Rw0": "RF", "Rw1": "RF", "Rw2": "X", "Rw3": "X", "Rw4": "X", "Rw5": "VSS", "Rw6": "VSS",
                     "Rw7": "VSS", "Rw8": "VSS", "Rw9": "RF", "Rw10": "other", "Rfloat0": "other"}


def test_top_plate_on_x_is_rf_and_continuation_is_joined():
    netlist = small()
    assert study.net_classes(netlist, X_NETS)["plate"] == "RF"
    assert any(line.startswith("X6 ") and line.endswith("rppd l=9u w=0.5u") for line in netlist.lines)


def test_resistor_between_two_classes_fails():
    netlist = small("wiring_classes_bridge.spice")
    with pytest.raises(study.StudyError, match="joins xv0_0_gate to VSS"):
        kinds_of(netlist)


def test_two_class_nets_fail_in_both_orders_and_ground_is_other():
    classes = study.net_classes(small(), X_NETS)
    for a, b in (("VSS__label2xt0", "xv0_0_x__label3xt0"), ("xv0_0_x__label3xt0", "VSS__label2xt0"),
                 ("RFV", "RFP"), ("xv0_0_x", "xp3_0_x")):
        with pytest.raises(study.StudyError, match="joins"):
            study.resistor_class(classes, a, b)
    assert study.resistor_class(classes, "net_a", "net_b") == "other"
    assert study.resistor_class(classes, "VSS__label2xt0", "0") == "other"
    assert study.resistor_class(classes, "0", "xv0_0_x") == "other"


def test_garbled_lines_fail():
    with pytest.raises(study.StudyError, match="line 15: a resistor of 3 words"):
        small("wiring_classes_garbled.spice")
    for text, message in ((".subckt tunebank VSS\nR1 a b 1q\n.ends\n", "not a number"),
                          (".subckt tunebank VSS\nR1 a b -1\n.ends\n", "not positive"),
                          (".subckt tunebank VSS\nQ1 a b c npn\n.ends\n", "unknown element"),
                          (".subckt tunebank VSS\nR1 a b 1\n", "no whole subcircuit"),
                          (".subckt other VSS\nR1 a b 1\n.ends\n", "no whole subcircuit")):
        with pytest.raises(study.StudyError, match=message):
            study.read_netlist(text)


def test_netlist_without_the_expected_nets_fails():
    with pytest.raises(study.StudyError, match="no resistor on VSS"):
        study.net_classes(small("wiring_classes_no_vss.spice"), X_NETS)
    with pytest.raises(study.StudyError, match="no resistor on xv1_0_x, xv1_1_x, xv2_0_x, xv2_1_x and 8 more nets"):
        study.net_classes(small())


def test_spice_numbers():
    assert study.spice_number("0.5m") == pytest.approx(5e-4)
    assert study.spice_number("2Meg") == pytest.approx(2e6)
    assert study.spice_number("1e15") == 1e15
    with pytest.raises(ValueError):
        study.spice_number("1ohm")


# shorted copies

def test_shorting_x_merges_its_nodes_under_the_net_name():
    netlist = small()
    text = study.shorted(netlist, kinds_of(netlist), ("X",), "X shorted")
    assert text.splitlines()[0] == "* written by doc/studies/wiring_classes.py, X shorted"
    found = elements(text)
    assert not {"Rw2", "Rw3", "Rw4"} & set(found)
    assert found["X0"][1] == "xv0_0_x" and found["X2"][2] == "xv0_0_x"
    assert found["X5"][2] == "xv0_0_x__label3xt2"
    assert found["X1"][1] == found["X3"][2] == "xp3_0_x__label4xt0"
    assert found["Rw5"] == "Rw5 VSS VSS__label2xt0 0.01".split()


def test_shorting_vss_keeps_the_port_and_drops_loops():
    netlist = small()
    text = study.shorted(netlist, kinds_of(netlist), ("VSS",), "VSS shorted")
    found = elements(text)
    assert not any(name in found for name in ("Rw5", "Rw6", "Rw7", "Rw8"))
    assert found["X0"][3:5] == ["VSS", "VSS"] and found["X6"][3] == "VSS"
    assert found["Cw0"][2] == "VSS" and found["Rfloat0"][1:3] == ["net_1_2", "0"]
    assert ".subckt tunebank RFP RFV VSS" in text.splitlines()


def test_two_ports_in_one_group_fail():
    with pytest.raises(study.StudyError, match="join the ports RFP and RFV"):
        study.merges([("RFV", "a"), ("a", "RFP")], ["RFP", "RFV", "VSS"])


# Magic's network and the rows

def magic_network():
    netlist = small()
    places, resistors = study.read_magic(CASES / "wiring_classes_magic")
    return netlist, places, resistors


def test_magic_names_map_to_the_netlist_and_are_floored():
    netlist, places, resistors = magic_network()
    network = study.net_network(netlist, places, resistors, "VSS")
    found = {(a, b): ohm for a, b, ohm, *_ in network}
    assert len(found) == 6
    assert found[("VSS", "VSS__label2xn0")] == pytest.approx(0.004)
    assert found[("VSS__label2xn0", "VSS__label2xt0")] == pytest.approx(1e-3)
    assert found[("VSS__label2xt1", "VSS__label2xt0")] == pytest.approx(1.5e-3)
    assert places["label2x.t3"] == pytest.approx((10.0, 10.5))


def test_netlist_node_missing_from_magic_fails():
    netlist, places, resistors = magic_network()
    kept = [resistor for resistor in resistors if "label2x.t3" not in resistor[:2]]
    with pytest.raises(study.StudyError, match="VSS__label2xt3, are not in Magic's network"):
        study.net_network(netlist, places, kept, "VSS")


def test_rows_and_a_margin_just_short_and_just_past_a_node():
    netlist, places, resistors = magic_network()
    network = study.net_network(netlist, places, resistors, "VSS")
    boxes = study.row_boxes(netlist, places, 0.0, X_NETS)
    assert boxes["xv0_0_x"] == pytest.approx((10.0, 10.0, 12.0, 10.0))
    assert boxes["xp3_0_x"] == pytest.approx((40.0, 10.0, 42.0, 10.0))
    pairs = [(a, b) for a, b, *_ in network]
    for margin, inside in ((0.0, {"Rt1t0"}), (0.49, {"Rt1t0"}), (0.51, {"Rt1t0", "Rt3t1"})):
        rows = study.rows_of(network, study.row_boxes(netlist, places, margin, X_NETS))
        named = {"R" + a[-2:] + b[-2:] for (a, b), row in zip(pairs, rows) if row}
        assert named == inside
        assert all(row in (None, "xv0_0_x") for row in rows)


def test_resistor_between_two_rows_is_outside_in_both_orders():
    boxes = {"one": (0.0, 0.0, 1.0, 1.0), "two": (5.0, 0.0, 6.0, 1.0)}
    network = [("a", "b", 1.0, (0.5, 0.5), (5.5, 0.5)), ("b", "a", 1.0, (5.5, 0.5), (0.5, 0.5)),
               ("a", "c", 1.0, (0.5, 0.5), None), ("c", "a", 1.0, None, (0.5, 0.5)),
               ("a", "d", 1.0, (0.5, 0.5), (1.0, 1.0))]
    assert study.rows_of(network, boxes) == [None, None, None, None, "one"]


def test_split_shorts_the_rows_or_the_rest():
    netlist, places, resistors = magic_network()
    kinds = kinds_of(netlist)
    network = study.net_network(netlist, places, resistors, "VSS")
    rows = study.rows_of(network, study.row_boxes(netlist, places, 0.0, X_NETS))
    inside = elements(study.split(netlist, kinds, network, rows, "in", "VSS in the rows shorted"))
    assert not any(name.startswith("Rw") and name in ("Rw5", "Rw6", "Rw7", "Rw8") for name in inside)
    assert len([name for name in inside if name.startswith("Rmagic")]) == 5
    assert inside["X0"][3] == inside["X0"][4]
    outside = elements(study.split(netlist, kinds, network, rows, "out", "VSS outside the rows shorted"))
    assert not [name for name in outside if name.startswith("Rmagic")]
    wider = study.rows_of(network, study.row_boxes(netlist, places, 0.51, X_NETS))
    outside = elements(study.split(netlist, kinds, network, wider, "out", "VSS outside the rows shorted"))
    assert sorted(words[1:] for name, words in outside.items() if name.startswith("Rmagic")) == \
        [["VSS", "VSS__label2xt1", "0.002"], ["VSS__label2xt1", "VSS", "0.0015"]]
    whole = elements(study.split(netlist, kinds, network, rows, "none", "VSS as in Magic's network"))
    assert len([name for name in whole if name.startswith("Rmagic")]) == 6


def test_missing_or_garbled_magic_files_fail():
    with pytest.raises(study.StudyError, match="flat.spice line 9 is garbled"):
        study.read_magic(CASES / "wiring_classes_magic_garbled")
    with pytest.raises(study.StudyError, match="no .*flat.res.ext"):
        study.read_magic(CASES)


def test_row_of_a_switch_without_a_place_fails():
    netlist, places, _ = magic_network()
    del places["label3x.t0"]
    with pytest.raises(study.StudyError, match="xv0_0_x__label3xt0 has no place"):
        study.row_boxes(netlist, places, 0.0, X_NETS)
    with pytest.raises(study.StudyError, match="no switch on xv1_0_x"):
        study.row_boxes(netlist, magic_network()[1], 0.0, X_NETS + ("xv1_0_x",))


# the bench's figures

def bench(name, out="ss", err="ss"):
    return study.read_bench((CASES / f"wiring_classes_bench_{out}.out").read_text(),
                            (CASES / f"wiring_classes_bench_{err}.err").read_text())


def test_figures_of_a_bench_run():
    found = bench("ss")
    assert found == pytest.approx({"fom_var": 52.3845, "fom_par": 56.7988, "q_var": 18.236, "q_par": 21.882})


def test_least_bit_q_of_each_bank_in_both_orders():
    out = "fom_var = 1\nfom_par = 2\n"
    assert study.read_bench(out, "bit Q, D0 to D5: 1, 2, 3, 6, 5, 4") == pytest.approx(
        {"fom_var": 1, "fom_par": 2, "q_var": 1, "q_par": 4})
    assert study.read_bench(out, "bit Q, D0 to D5: 3, 2, 1, 4, 5, 6") == pytest.approx(
        {"fom_var": 1, "fom_par": 2, "q_var": 1, "q_par": 4})


def test_missing_figures_fail():
    with pytest.raises(study.StudyError, match="printed no fom_par"):
        bench("missing", out="missing")
    with pytest.raises(study.StudyError, match="printed no bit Q"):
        bench("missing", err="missing")
    with pytest.raises(study.StudyError, match="printed no fom_var, fom_par, bit Q"):
        study.read_bench("", "")


def test_garbled_figures_fail():
    with pytest.raises(study.StudyError, match="not a number"):
        bench("garbled", out="garbled")
    for err in ("bit Q, D0 to D5: 1, 2, 3, 4, 5", "bit Q, D0 to D5: 1, 2, 3, 4, 5, nan",
                "bit Q, D0 to D5: 1, 2, 3, 4, 5, 6\nbit Q, D0 to D5: 1, 2, 3, 4, 5, 6"):
        with pytest.raises(study.StudyError):
            study.read_bench("fom_var = 1\nfom_par = 2\n", err)
    with pytest.raises(study.StudyError, match="printed twice"):
        study.read_bench("fom_var = 1\nfom_var = 1\nfom_par = 2\n", "bit Q, D0 to D5: 1, 2, 3, 4, 5, 6")


# runs

def test_study_without_its_inputs_fails(tmp_path, capsys):
    assert study.main(["--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)]) == 1
    assert "no " in capsys.readouterr().err
    small_netlist = str(CASES / "wiring_classes_small.spice")
    assert study.main(["--netlist", small_netlist, "--magic", str(CASES / "wiring_classes_magic"),
                       "--dir", str(tmp_path)]) == 1
    assert "no resistor on xv1_0_x" in capsys.readouterr().err


def test_failing_bench_run_fails(tmp_path):
    with pytest.raises(study.StudyError, match="the sparam bench gave 2"):
        study.run("none", (CASES / "wiring_classes_small.spice").read_text(), tmp_path, "nokit")
    assert (tmp_path / "none" / "bench.err").read_text()
