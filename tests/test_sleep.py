"""The sleep bench: its read-back, current and schedule, on recorded runs and on the extracted bank.

The cases sleep_ff.out, sleep_ff_supply.data and sleep_ld_high.out are written by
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
SUPPLY = (CASES / "sleep_ff_supply.data").read_text()


def altered(text, name, value):
    """The recorded output with every value of one measurement replaced."""
    changed, count = re.subn(rf"(?m)^(\s*{name}\s*=\s*)\S+", lambda match: f"{match.group(1)}{value}", text)
    assert count, f"no {name} in the case"
    return changed


def test_sleep_current_from_a_recorded_run():
    lines, notes = sleep.report(RECORDED, SUPPLY, 10.0)
    assert spice.values("\n".join(lines), ["sleep_na"])["sleep_na"] == pytest.approx(41.3281, rel=1e-5)
    assert "sleep_na at code 63" in notes


def test_a_run_in_which_ld_never_falls_fails():
    with pytest.raises(spice.SimulationError, match="LD reaches"):
        sleep.report((CASES / "sleep_ld_high.out").read_text(), SUPPLY, 10.0)


def test_a_bit_that_flips_during_the_hold_fails():
    flipped = altered(RECORDED, "q3_max_0", "1.31")
    with pytest.raises(spice.SimulationError, match="bit 3 of code 0 moves"):
        sleep.report(flipped, SUPPLY, 10.0)
    dropped = altered(RECORDED, "q5_min_1", "0.2")
    with pytest.raises(spice.SimulationError, match="bit 5 of code 63 moves"):
        sleep.report(dropped, SUPPLY, 10.0)


def test_a_bit_held_firmly_at_the_wrong_level_fails():
    wrong = altered(altered(RECORDED, "q2_min_0", "1.31"), "q2_max_0", "1.32")
    with pytest.raises(spice.SimulationError, match="code 0 was loaded and 4 was held"):
        sleep.report(wrong, SUPPLY, 10.0)


@pytest.mark.parametrize("name, value, message", [("en_1", "0.2", "EN reaches"), ("gb4_max_0", "0.3", "GB4 reaches"),
                                                  ("g0_max_1", "0.14", "G0 reaches"), ("ld_0", "0.1321", "LD reaches")])
def test_a_hold_that_is_not_asleep_fails(name, value, message):
    with pytest.raises(spice.SimulationError, match=message):
        sleep.report(altered(RECORDED, name, value), SUPPLY, 10.0)


def test_levels_just_inside_the_read_back_thresholds_pass():
    vdd = 1.32
    sleep.report(altered(altered(RECORDED, "ld_0", "0.1319"), "gb2_max_1", "0.1319"), SUPPLY, 10.0)
    edge = altered(altered(RECORDED, "q0_max_0", f"{0.1 * vdd - 1e-4:.6f}"), "q0_min_1", f"{0.9 * vdd + 1e-4:.6f}")
    sleep.report(edge, SUPPLY, 10.0)
    with pytest.raises(spice.SimulationError):
        sleep.report(altered(RECORDED, "q0_max_0", f"{0.1 * vdd + 1e-4:.6f}"), SUPPLY, 10.0)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_missing_or_garbled_output_fails(damage):
    if damage == "missing":
        text = "\n".join(line for line in RECORDED.splitlines() if not line.lstrip().startswith("ld_1"))
    else:
        text = altered(RECORDED, "q4_min_0", "-3.8e-08x")
    with pytest.raises(spice.SimulationError):
        sleep.report(text, SUPPLY, 10.0)


def supply_rows(text):
    return [line for line in text.splitlines() if line.strip()]


@pytest.mark.parametrize("damage", ["empty", "garbled", "short", "backwards", "feeds", "columns"])
def test_missing_or_garbled_supply_fails(damage):
    rows = supply_rows(SUPPLY)
    if damage == "empty":
        text = ""
    elif damage == "garbled":
        text = "\n".join(rows[:20] + [rows[20].split()[0] + " 1.2.3e-08"] + rows[21:])
    elif damage == "short":
        text = "\n".join(rows[:5])
    elif damage == "backwards":
        text = "\n".join(rows[:20] + [rows[21], rows[20]] + rows[22:])
    elif damage == "feeds":
        text = "\n".join(f"{row.split()[0]} {-float(row.split()[1])}" for row in rows)
    else:
        text = "\n".join(f"{row} 0" for row in rows)
    with pytest.raises(spice.SimulationError):
        sleep.report(RECORDED, text, 10.0)


def test_worst_code_in_either_order():
    assert sleep.worst({0: 38.6, 63: 41.3}) == (63, 41.3)
    assert sleep.worst({63: 41.3, 0: 38.6}) == (63, 41.3)
    assert sleep.worst({63: 35.0, 0: 38.6}) == (0, 38.6)
    with pytest.raises(spice.SimulationError):
        sleep.worst({})


def test_mean_of_a_step_inside_the_window_by_hand():
    """0 until 10 ns and 1 from 10.001 ns, window 2 to 15 ns between the points: mean 5/13 less half the ramp."""
    time = np.array([0, 1.7, 8.2, 10.0, 10.001, 15.24, 40]) * 1e-9
    values = np.array([0, 0, 0, 0, 1, 1, 1.0])
    assert sleep.mean_between(time, values, 2e-9, 15e-9) == pytest.approx((5 - 0.0005) / 13, rel=1e-9)
    with pytest.raises(spice.SimulationError):
        sleep.mean_between(time, values, 2e-9, 41e-9)


def test_mean_current_of_the_recorded_window_against_a_dense_resampling():
    """The window of code 0 of the recorded run, against the mean of 200,001 samples of the same points."""
    time, current = sleep.read_supply(SUPPLY)
    phase = sleep.schedule()[0]
    dense = np.interp(np.linspace(phase.window_from, phase.end, 200001), time, current)
    assert sleep.mean_between(time, current, phase.window_from, phase.end) == pytest.approx(dense.mean(), rel=1e-4)
    assert 30e-9 < dense.mean() < 50e-9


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
    held = sleep.read(*sleep.simulate(tmp_path, header, netlist, codes=codes), codes)
    low, high = sorted((held[0], held[63]))
    assert low <= held[21] <= high and low <= held[42] <= high
    assert held[21] + held[42] == pytest.approx(held[0] + held[63], rel=0.05)
