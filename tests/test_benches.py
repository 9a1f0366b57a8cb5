import importlib

import pytest

BENCHES = ["switch", "branch", "inv_buf", "latch6", "mirror", "diffpair", "bias", "sparam"]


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
