"""The sleep bench: its read-back, current and schedule, on recorded runs and on the extracted bank.

The cases sleep_ff.out, sleep_ld_high.out and sleep_window_ff.data are written by
tests/cases/make_sleep_cases.py. The test marked live simulates build/extracted/tunebank.spice.
"""

import re
from pathlib import Path

import numpy as np
import pytest

from cahtune import spice
from cahtune.benches import sleep

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
RECORDED = (CASES / "sleep_ff.out").read_text()


def altered(text, name, value):
    """The recorded output with every value of one measurement replaced."""
    changed, count = re.subn(rf"(?m)^(\s*{name}\s*=\s*)\S+", lambda match: f"{match.group(1)}{value}", text)
    assert count, f"no {name} in the case"
    return changed


def test_sleep_current_from_a_recorded_run():
    lines, notes = sleep.report(RECORDED, 10.0)
    assert spice.values("\n".join(lines), ["sleep_na"])["sleep_na"] == pytest.approx(41.3219, rel=1e-5)
    assert "sleep_na at code 63" in notes


def test_a_run_in_which_ld_never_falls_fails():
    with pytest.raises(spice.SimulationError, match="LD reaches"):
        sleep.report((CASES / "sleep_ld_high.out").read_text(), 10.0)


def test_a_bit_that_flips_during_the_hold_fails():
    flipped = altered(RECORDED, "q3_max_0", "1.31")
    with pytest.raises(spice.SimulationError, match="bit 3 of code 0 moves"):
        sleep.report(flipped, 10.0)
    dropped = altered(RECORDED, "q5_min_1", "0.2")
    with pytest.raises(spice.SimulationError, match="bit 5 of code 63 moves"):
        sleep.report(dropped, 10.0)


def test_a_bit_held_firmly_at_the_wrong_level_fails():
    wrong = altered(altered(RECORDED, "q2_min_0", "1.31"), "q2_max_0", "1.32")
    with pytest.raises(spice.SimulationError, match="code 0 was loaded and 4 was held"):
        sleep.report(wrong, 10.0)


@pytest.mark.parametrize("name, value, message", [("en_1", "0.2", "EN reaches"), ("gb4_max_0", "0.3", "GB4 reaches"),
                                                  ("g0_max_1", "0.14", "G0 reaches")])
def test_a_hold_that_is_not_asleep_fails(name, value, message):
    with pytest.raises(spice.SimulationError, match=message):
        sleep.report(altered(RECORDED, name, value), 10.0)


def test_levels_just_inside_the_read_back_thresholds_pass():
    vdd = 1.32
    edge = altered(altered(RECORDED, "q0_max_0", f"{0.1 * vdd - 1e-4:.6f}"), "q0_min_1", f"{0.9 * vdd + 1e-4:.6f}")
    sleep.report(edge, 10.0)
    with pytest.raises(spice.SimulationError):
        sleep.report(altered(RECORDED, "q0_max_0", f"{0.1 * vdd + 1e-4:.6f}"), 10.0)


@pytest.mark.parametrize("damage", ["missing", "garbled", "feeds"])
def test_missing_or_garbled_output_fails(damage):
    if damage == "missing":
        text = "\n".join(line for line in RECORDED.splitlines() if not line.lstrip().startswith("idd_1"))
    elif damage == "garbled":
        text = altered(RECORDED, "idd_0", "-3.8e-08x")
    else:
        text = altered(RECORDED, "idd_1", "4.1e-08")
    with pytest.raises(spice.SimulationError):
        sleep.report(text, 10.0)


def test_worst_code_in_either_order():
    assert sleep.worst({0: 38.6, 63: 41.3}) == (63, 41.3)
    assert sleep.worst({63: 41.3, 0: 38.6}) == (63, 41.3)
    assert sleep.worst({63: 35.0, 0: 38.6}) == (0, 38.6)
    with pytest.raises(spice.SimulationError):
        sleep.worst({})


def test_mean_current_against_a_hand_mean_of_the_recorded_window():
    """The deck's average over the window of code 0, against the trapezoidal mean of the transient's points."""
    text = (CASES / "sleep_window_ff.data").read_text()
    measured = float(re.search(r"idd_0 = (\S+),", text).group(1))
    table = np.array([[float(value) for value in line.split()] for line in text.splitlines()
                      if line.strip() and not line.startswith("*")])
    phase = sleep.schedule()[0]
    time_points = np.concatenate([[phase.window_from], table[(table[:, 0] > phase.window_from)
                                                             & (table[:, 0] < phase.end), 0], [phase.end]])
    current = np.interp(time_points, table[:, 0], table[:, 1])
    by_hand = np.sum((current[1:] + current[:-1]) / 2 * np.diff(time_points)) / (phase.end - phase.window_from)
    assert measured == pytest.approx(by_hand, rel=1e-3)


def test_schedule_holds_each_code_200_ns_with_the_window_at_its_end():
    first, second = sleep.schedule()
    assert (first.code, second.code) == (0, 63)
    assert second.start == first.end
    for phase in (first, second):
        assert phase.end - phase.hold_from == pytest.approx(200e-9)
        assert phase.end - phase.window_from == pytest.approx(50e-9)
    points = sleep.sources([first, second])
    assert points["EN"] == "0 0"
    assert points["LD"].split()[:2] == ["0", "{vdd}"]
    with pytest.raises(ValueError):
        sleep.schedule((0, 64))


def test_codes_21_and_42_lie_between_codes_0_and_63(tools, tmp_path):
    """The current is linear in the bits held high, so codes 0 and 63 bound every code; tt, one transient."""
    netlist = EXTRACTED / "tunebank.spice"
    assert netlist.is_file(), "build/extracted/tunebank.spice is missing; run make netlists"
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.CORNERS["tt"]))
    codes = (0, 63, 21, 42)
    held = sleep.read(sleep.simulate(tmp_path, header, netlist, codes=codes), codes)
    low, high = sorted((held[0], held[63]))
    assert low <= held[21] <= high and low <= held[42] <= high
    assert held[21] + held[42] == pytest.approx(held[0] + held[63], rel=0.05)
