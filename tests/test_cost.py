import math
from pathlib import Path

import pytest

from cahtune import cost
from cahtune.spice import SimulationError

CASES = Path(__file__).parent / "cases"
RUSAGE_OP = (CASES / "rusage_op.txt").read_text()


def test_rusage_of_an_op():
    found = cost.read_rusage(RUSAGE_OP)
    assert found == {"analysis_s": 1.85972, "elapsed_s": 7.205, "transient_s": 0.0, "load_s": 1.05011,
                     "factor_s": 0.508501, "equations": 14589, "iterations": 68,
                     "gmin_stepping": True, "source_stepping": False}


def test_rusage_of_a_transient_takes_the_transient_steps():
    found = cost.read_rusage(RUSAGE_OP, "tran")
    assert (found["load_s"], found["factor_s"]) == (0.0, 0.0)


def test_rusage_takes_the_last_line():
    assert cost.read_rusage(RUSAGE_OP + "Total analysis time (seconds) = 2.5\n")["analysis_s"] == 2.5


def test_rusage_without_analysis_time_fails():
    text = "".join(line for line in RUSAGE_OP.splitlines(keepends=True)
                   if not line.startswith("Total analysis time"))
    with pytest.raises(SimulationError, match="Total analysis time"):
        cost.read_rusage(text)


@pytest.mark.parametrize("value", ["abc", "nan", "-1.5", ""])
def test_rusage_garbled_time_fails(value):
    text = RUSAGE_OP.replace("Total analysis time (seconds) = 1.85972", f"Total analysis time (seconds) = {value}")
    with pytest.raises(SimulationError):
        cost.read_rusage(text)


def test_rusage_without_gmin_note():
    text = "".join(line for line in RUSAGE_OP.splitlines(keepends=True) if "gmin" not in line)
    assert cost.read_rusage(text)["gmin_stepping"] is False


def test_rusage_source_stepping():
    assert cost.read_rusage(RUSAGE_OP + "Note: Starting source stepping\n")["source_stepping"] is True


@pytest.mark.parametrize("order", [("new", "old"), ("old", "new")])
def test_ratios_pair_by_label(order):
    seconds = {("old", "op"): 3.0, ("old", "tran"): 4.0, ("new", "op"): 2.0, ("new", "tran"): 8.0}
    runs = {(label, analysis): seconds[label, analysis] for label in order for analysis in ("op", "tran")}
    assert cost.ratios(runs) == {"op": 1.5, "tran": 0.5}


def test_ratios_missing_run_fails():
    with pytest.raises(SimulationError, match="new tran"):
        cost.ratios({("old", "op"): 3.0, ("new", "op"): 2.0, ("old", "tran"): 4.0})


@pytest.mark.parametrize("seconds", [0.0, -1.0, math.nan])
def test_ratios_bad_time_fails(seconds):
    with pytest.raises(SimulationError):
        cost.ratios({("old", "op"): 3.0, ("new", "op"): seconds})


def test_netlist_counts():
    text = """* made up
.subckt bank a b vss
X0 a n1 vss vss sg13_lv_nmos w=5u l=0.13u
X1 n1 b vss vss sg13_lv_nmos
+ w=5u l=0.13u
x2 a b cap_cmim l=12u w=12u
X3 a n2 vss rppd
Rw0 a n1 0.02
rw1 n1 b 0.1
Cw0 a vss 1e-15
.ends bank
"""
    assert cost.netlist_counts(text) == {"resistors": 2, "capacitors": 1,
                                         "models": {"cap_cmim": 1, "rppd": 1, "sg13_lv_nmos": 2}}
