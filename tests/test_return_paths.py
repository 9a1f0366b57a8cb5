import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("return_paths", ROOT / "doc" / "studies" / "return_paths.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def test_series_and_parallel_against_hand_calculation():
    chain = [("n.a", "n.b", 1.0), ("n.b", "n", 2.0)]
    assert study.resistance(chain, ["n.a"], ["n"]) == pytest.approx(3.0)
    both = chain + [("n.a", "n", 3.0)]
    assert study.resistance(both, ["n.a"], ["n"]) == pytest.approx(1.5)


def test_current_spread_over_two_taps():
    # half the current at the end of 1 + 1 ohm, half at the middle: (0.5 * 1.5 + 0.5 * 0.5) ohm of loss
    ladder = [("n", "n.m", 1.0), ("n.m", "n.e", 1.0)]
    assert study.resistance(ladder, ["n.m", "n.e"], ["n"]) == pytest.approx(1.25)


def test_a_terminal_off_the_network_fails():
    with pytest.raises(SystemExit, match="not in the resistor network"):
        study.resistance([("n", "n.a", 1.0)], ["n.q"], ["n"])


def test_names_of_the_netlist_map_to_magic():
    assert study.magic_name("VSS__label67xt12") == "label67x.t12"
    assert study.magic_name("xv2_3_x__a_39484_8847t81") == "a_39484_8847.t81"
    assert study.magic_name("VSS") is None
    assert study.magic_name("VSS__a_n120_4n3") == "a_n120_4.n3"
    assert study.magic_name("VSS__a_1_2zz") is None
