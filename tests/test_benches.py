import argparse
import importlib

import pytest

BENCHES = ["switch", "branch", "inv_buf", "latch6", "mirror", "diffpair", "bias", "sparam", "compress", "wake",
           "sleep", "model"]


@pytest.mark.parametrize("name", BENCHES)
def test_bench_outside_signoff_needs_a_corner(name, monkeypatch, capsys):
    bench = importlib.import_module(f"cahtune.benches.{name}")
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(variable, raising=False)
    assert bench.main([]) == 1
    assert " = " not in capsys.readouterr().out


def test_branch_bench_refuses_a_cell_it_has_no_node_for(capsys):
    bench = importlib.import_module("cahtune.benches.branch")
    assert bench.main(["--cell", "nokit_branch"]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["sleep", "wake"])
def test_temperature_without_a_corner_is_refused(name, tmp_path, capsys):
    bench = importlib.import_module(f"cahtune.benches.{name}")
    assert bench.main(["--temp", "27", "--dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_temperature_replaces_the_corners_in_the_header(tmp_path):
    common = importlib.import_module("cahtune.benches.common")
    parser = argparse.ArgumentParser()
    common.add_arguments(parser)
    netlist = tmp_path / "tunebank.spice"
    netlist.write_text("* nothing\n")
    run = common.setup(parser.parse_args(["--corner", "ff", "--temp", "27", "--dir", str(tmp_path),
                                          "--netlist", str(netlist)]))
    assert ".temp 27.0" in run.header.read_text() and ".param vdd=1.32" in run.header.read_text()
    assert run.process == "ff"


def test_code_bits_put_d0_and_d3_first():
    common = importlib.import_module("cahtune.benches.common")
    assert common.code_bits((5, 2)) == [1, 0, 1, 0, 1, 0]
    assert common.code_bits((0, 7)) == [0, 0, 0, 1, 1, 1]
    for code in ((8, 0), (0, -1), (1, 2, 3), (1.0, 2)):
        with pytest.raises(ValueError):
            common.code_bits(code)


def test_logic_holds_join_the_set_nets_and_let_the_floating_ones_go():
    common = importlib.import_module("cahtune.benches.common")
    lines = common.logic_hold_alters([1, 0, 0, 0, 0, 0], True, 1.2)
    index = {net: number for number, net in enumerate(common.LOGIC_NETS)}
    assert f"alter vl{index['xl_q0']} dc=1.2" in lines and f"alter vl{index['xl_q1']} dc=0" in lines
    assert f"alter rl{index['xl_fp0']} = {common.OPEN_OHM:g}" in lines
    assert f"alter rl{index['xl_fn0']} = {common.HELD_OHM:g}" in lines
    assert not any(net in ("g0", "gb0") for net in common.LOGIC_NETS)
