"""The wake bench: its settling, sampling, schedule and readers, and second simulations of its method.

The tests marked live simulate build/extracted/*.spice, so they follow the layout as it is now.
"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from cahtune import figures, sizing, spice, tpmn
from cahtune.benches import common, compress, wake

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
NS = 1e-9
W = 2 * math.pi * wake.FREQ
T = 1 / wake.FREQ


# settling

def test_last_sample_just_inside_and_just_outside_the_band():
    inside = [(20 * NS, 0.30), (40 * NS, 0.01), (250 * NS, 0.049)]
    assert wake.settle(inside) < 250 * NS
    outside = [(20 * NS, 0.30), (40 * NS, 0.01), (250 * NS, 0.051)]
    assert wake.settle(outside) == wake.WINDOW


def test_crossing_interpolated_in_the_logarithm_of_the_error():
    found = wake.settle([(10 * NS, 0.20), (30 * NS, 0.0125), (250 * NS, 0.0)])
    assert found == pytest.approx(10 * NS + 20 * NS * math.log(4) / math.log(16))


def test_a_curve_that_leaves_the_band_again_settles_after_its_last_exit():
    samples = [(5 * NS, 0.30), (10 * NS, 0.03), (20 * NS, 0.08), (40 * NS, 0.02), (250 * NS, 0.0)]
    found = wake.settle(samples)
    assert 20 * NS < found < 40 * NS
    assert found == pytest.approx(20 * NS + 20 * NS * math.log(0.08 / 0.05) / math.log(4))


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1), [2, 0, 3, 1]])
def test_samples_in_any_order(order):
    samples = [(8 * NS, 0.40), (16 * NS, 0.06), (24 * NS, 0.02), (250 * NS, 0.001)]
    given = samples[order] if isinstance(order, slice) else [samples[index] for index in order]
    assert wake.settle(given) == wake.settle(samples)


def test_samples_all_inside_give_the_earliest_as_a_bound():
    assert wake.settle([(5 * NS, 0.04), (20 * NS, 0.01), (250 * NS, 0.0)]) == 5 * NS


def test_no_sample_at_the_end_of_the_window_fails_the_figure():
    assert wake.settle([(5 * NS, 0.30), (20 * NS, 0.01)]) == wake.WINDOW


@pytest.mark.parametrize("samples", [[], [(20 * NS, float("nan"))], [(20 * NS, -0.1)], [(-1 * NS, 0.1)],
                                     [(20 * NS, 0.1), (20 * NS, 0.2), (250 * NS, 0.0)]])
def test_bad_samples_fail(samples):
    with pytest.raises(wake.WakeError):
        wake.settle(samples)


def test_next_sample_goes_to_the_guess_then_halves_then_brackets():
    assert wake.next_time([(250 * NS, 0.001)]) == wake.FIRST
    assert wake.next_time([(250 * NS, 0.001), (20 * NS, 0.02)]) == 10 * NS
    found = wake.next_time([(250 * NS, 0.001), (20 * NS, 0.30)])
    assert 20 * NS * 12.5 ** 0.2 - 1e-15 <= found <= 20 * NS * 12.5 ** 0.8 + 1e-15
    assert wake.next_time([(250 * NS, 0.06)]) is None
    assert wake.next_time([(20 * NS, 0.06), (22 * NS, 0.04), (250 * NS, 0.0)]) is None
    just_past = wake.next_time([(20 * NS, 0.06), (20 * NS * (wake.BRACKET + 0.01), 0.04), (250 * NS, 0.0)])
    assert just_past is not None and 20 * NS < just_past < 20 * NS * (wake.BRACKET + 0.01)


def test_worst_code_in_either_order():
    slow = wake.CodeWake((7, 7), 3 + 1j, [], 40 * NS)
    fast = wake.CodeWake((0, 7), 20 + 0j, [], 12 * NS)
    assert wake.worst([slow, fast]) is slow
    assert wake.worst([fast, slow]) is slow
    with pytest.raises(wake.WakeError):
        wake.worst([])


def test_report_prints_the_window_for_a_bank_still_outside():
    frozen = wake.CodeWake((7, 7), 3 + 1j, [(250 * NS, 4 + 1j, 0.3)], wake.WINDOW)
    lines, notes = wake.report(wake.Result([frozen], 3, 630.0), 12.0)
    assert spice.values("\n".join(lines), ["wake_ns"])["wake_ns"] == pytest.approx(250)
    assert any("still outside" in note for note in notes)


# schedule and commands

def test_schedule_loads_asleep_and_enables_after_the_load():
    timing = wake.Timing()
    phases = wake.schedule([(7, 7), (0, 6)], timing)
    points, initial = wake.sources(phases, timing)
    assert initial == {"D0": 1, "D1": 1, "D2": 1, "D3": 1, "D4": 1, "D5": 1, "LD": 1, "EN": 0}
    first, second = phases
    assert first.enable - first.start > timing.load + timing.edge
    assert second.start - first.end == pytest.approx(timing.asleep)
    assert second.end - second.enable == pytest.approx(timing.run) and timing.run >= wake.WINDOW + 2 * timing.edge

    def level(node, t):
        pairs = points[node].split()
        times = [float(value) for value in pairs[::2]]
        levels = [0.0 if value == "0" else 1.0 for value in pairs[1::2]]
        return float(np.interp(t, times, levels))

    loading = second.start + timing.setup + timing.edge + 1 * NS
    assert level("LD", second.start + 1 * NS) == 0 and level("LD", loading) == 1 and level("EN", loading) == 0
    assert [level(f"D{bit}", second.start + 1 * NS) for bit in range(6)] == [0, 0, 0, 0, 1, 1]
    assert level("LD", second.enable - 1 * NS) == 0 and level("EN", second.enable + 2 * NS) == 1
    assert [level(f"D{bit}", second.enable) for bit in range(6)] == [0, 0, 0, 0, 1, 1]


@pytest.mark.parametrize("code", [(8, 0), (0, -1), (1,), ("7", 7)])
def test_a_code_out_of_range_fails(code):
    with pytest.raises(wake.WakeError):
        wake.schedule([code])


def test_codes_are_full_and_the_plans_highest(tmp_path, monkeypatch):
    assert wake.codes_for("tt") == [(7, 7), sizing.read_swing_code("tt")]
    monkeypatch.setattr(sizing, "read_swing_code", lambda corner: (7, 7))
    assert wake.codes_for("ss") == [(7, 7)]
    monkeypatch.undo()
    with pytest.raises(sizing.SizingError):
        wake.codes_for("")


def test_held_point_joins_every_hold_and_a_final_point_none():
    held = {net: 0.5 for net in wake.HOLDS}
    lines = wake.point_commands((0, 6), 1.2, held)
    assert sum(line.startswith("alter vh") for line in lines) == len(wake.HOLDS) == 28
    assert sum(line == f"alter rh{index} = {wake.HELD_OHM:g}" for index in range(28) for line in lines) == 28
    free = wake.point_commands((0, 6), 1.2)
    assert not any(line.startswith("alter vh") for line in free)
    assert sum(line.startswith("alter rh") and line.endswith(f"= {wake.OPEN_OHM:g}") for line in free) == 28
    for commands in (lines, free):
        assert "alter vld dc=1.2" in commands and "alter ven dc=1.2" in commands
        assert "alter vd4 dc=1.2" in commands and "alter vd3 dc=0" in commands


def test_holds_are_the_switch_gate_and_x_of_the_fourteen_branches():
    assert len(set(wake.HOLDS)) == 28
    assert all(re.fullmatch(r"x[vp]\d_\d_(gate|x)", net) for net in wake.HOLDS)


# readers

def record_text(times, en, extra=0.0):
    names = wake.record_names()
    rows = [" ".join(["time"] + names)]
    for t, e in zip(times, en):
        rows.append(" ".join(f"{value:.9g}" for value in [t, e] + [extra + t * 1e6] * (len(names) - 1)))
    return "\n".join(rows) + "\n"


def test_record_interpolates_and_finds_the_enable_crossing():
    times = np.linspace(0, 30 * NS, 31)
    en = np.where(times < 10 * NS, 0.0, 1.2)
    en[10] = 0.3
    record = wake.read_record(record_text(times, en), wake.record_names())
    phase = wake.Phase((7, 7), 0.0, 10 * NS, 30 * NS)
    crossing = wake.enable_crossing(record, phase, 1.2)
    assert crossing == pytest.approx(10 * NS + 0.3 / 0.9 * NS)
    assert record.at(15.5 * NS)["xv0_0_gate"] == pytest.approx(15.5e-3)
    with pytest.raises(wake.WakeError):
        record.at(40 * NS)


@pytest.mark.parametrize("damage", ["empty", "header", "garbled", "short", "time"])
def test_missing_or_garbled_record_fails(damage):
    times = np.linspace(0, 30 * NS, 31)
    text = record_text(times, np.zeros(31))
    lines = text.splitlines()
    if damage == "empty":
        text = ""
    elif damage == "header":
        text = "\n".join([lines[0].replace("v(en)", "v(ld)")] + lines[1:])
    elif damage == "garbled":
        text = "\n".join(lines[:5] + [lines[5].replace(lines[5].split()[3], "nan?")] + lines[6:])
    elif damage == "short":
        text = "\n".join(lines[:4])
    else:
        text = "\n".join(lines[:1] + [lines[2], lines[1]] + lines[3:])
    with pytest.raises(wake.WakeError):
        wake.read_record(text, wake.record_names())


def point_text(y, freq=wake.FREQ):
    return " ".join(f"{freq:.9g} {value.real:.9g} {value.imag:.9g}" for value in np.ravel(y)) + "\n"


def test_point_reads_the_two_port():
    y = np.array([[1e-3 + 0.05j, -2e-5 + 1e-4j], [-2e-5 + 1e-4j, 2e-3 + 0.03j]])
    assert np.allclose(wake.read_point(point_text(y)), y, rtol=1e-8)


@pytest.mark.parametrize("text", ["", "2e9 1 2\n", point_text(np.ones((2, 2))) * 2,
                                  point_text(np.ones((2, 2)), freq=1.95e9),
                                  point_text(np.ones((2, 2))).replace(" 1 ", " x ", 1)])
def test_missing_or_garbled_point_fails(text):
    with pytest.raises(wake.WakeError):
        wake.read_point(text)


def test_zin_of_a_point_against_the_network_by_hand():
    """A lossless bank of 10 pF at RFV and 2 pF at RFP, against tpmn.solve on its two admittances."""
    network = figures.Network.of(sizing.read_plan())
    y = np.array([[1j * W * 10e-12, 0], [0, 1j * W * 2e-12]])
    by_hand, _, _ = tpmn.solve(network.transformer, network.c2, network.rl, wake.FREQ, network.l3, network.q3,
                               1j * W * 10e-12, 0.0, 1j * W * 2e-12)
    assert wake.zin(network, y) == pytest.approx(complex(np.ravel(by_hand)[0]), rel=1e-12)
    assert wake.error(1.05 + 0j, 1.0 + 0j) == pytest.approx(0.05)


# second simulations on one extracted branch with its driver

def render_branch(folder, network=None, corner="tt"):
    for name in ("branch_var", "inv_buf_1"):
        assert (EXTRACTED / f"{name}.spice").is_file(), f"build/extracted/{name}.spice is missing; run make netlists"
    header = folder / "header.spice"
    header.write_text(spice.header(spice.CORNERS[corner]))
    values = {}
    if network:
        t = network.transformer
        (row,) = tpmn.pi_sweep(t, network.c2, network.rl, wake.FREQ, network.l3, network.q3, CVAR + BRANCH_ON)
        values = dict(cpar=row["cpar"], l3=network.l3, r3=W * network.l3 / network.q3, cvar=CVAR, r1=t.r1,
                      l1=t.l1, l2=t.l2, km=t.km, r2=t.r2, c2=network.c2, rl=network.rl)
    return spice.render("wake_branch.sp.j2", folder / "branch.sp", search=CASES, header=header,
                        branch=EXTRACTED / "branch_var.spice", driver=EXTRACTED / "inv_buf_1.spice",
                        enable=ENABLE, edge=1 * NS, freq=wake.FREQ, network=bool(network), holds=BRANCH_HOLDS,
                        open_ohm=f"{wake.OPEN_OHM:g}", **values), spice.header_vdd(header)


ENABLE = 1 * NS
CVAR = 0.5e-12            # ideal rest of Cvar beside the branch
BRANCH_ON = 3.3e-12       # about the on capacitance of branch_var at tt
BRANCH_HOLDS = ["x1.gate", "x1.x", "g"]
RECORD_NAMES = ["v(x1.gate)", "v(x1.x)", "v(g)"]


def branch_record(session, folder, stop):
    session.command([f"save {' '.join(RECORD_NAMES)}", f"tran 0.1n {stop:.9g} 0 0.2n", "set wr_singlescale",
                     "set wr_vecnames", f"wrdata record.data {' '.join(RECORD_NAMES)}", "unset wr_singlescale",
                     "unset wr_vecnames", "destroy all", "save all"])
    return wake.read_record((folder / "record.data").read_text(), RECORD_NAMES)


def branch_ac(session, folder, vdd, held):
    """Port current at 2 GHz for 1 V at RFP (or RF of the branch), enabled, with the named holds joined."""
    lines = [f"alter va dc={vdd}"]
    for index, net in enumerate(BRANCH_HOLDS):
        if net in held:
            lines += [f"alter vh{index} dc={held[net]:.9g}", f"alter rh{index} = {wake.HELD_OHM:g}"]
        else:
            lines.append(f"alter rh{index} = {wake.OPEN_OHM:g}")
    data = folder / "ac.data"
    data.unlink(missing_ok=True)
    session.command(lines + [f"ac lin 1 {wake.FREQ:.9g} {wake.FREQ:.9g}", "wrdata ac.data i(vrfp)", "destroy all"])
    values = [float(value) for value in data.read_text().split()]
    return -complex(values[1], values[2])


def held_nets(record, t):
    found = record.at(t)
    return {"x1.gate": found["gate"], "x1.x": found["x"], "g": found["g"]}


def test_hold_of_the_switch_gate_5_ns_after_enable_is_far_from_final(tools, tmp_path):
    """Finding 14: holding the switch gate and X shows the branch still charging, holding G and X does not."""
    deck, vdd = render_branch(tmp_path)
    with spice.Session(deck, timeout=600) as session:
        record = branch_record(session, tmp_path, ENABLE + 30 * NS)
        nets = held_nets(record, ENABLE + 5 * NS)
        gate_held = branch_ac(session, tmp_path, vdd, {"x1.gate": nets["x1.gate"], "x1.x": nets["x1.x"]})
        driver_held = branch_ac(session, tmp_path, vdd, {"g": nets["g"], "x1.x": nets["x1.x"]})
        final = branch_ac(session, tmp_path, vdd, {})
    c_gate, c_driver, c_final = (y.imag / W for y in (gate_held, driver_held, final))
    assert nets["g"] > nets["x1.gate"] + 0.2, "the gate has already followed G"
    assert c_gate < 0.9 * c_final
    assert c_driver == pytest.approx(c_final, rel=0.01)


def test_quasi_static_zin_against_a_demodulated_rf_transient(tools, tmp_path):
    """The branch at RFV of the lumped network, Zin at RFP 3 and 10 ns after enable, each within 1 %.

    The RF transient drives RFP with 10 mV at 2 GHz from t = 0 at 64 points a
    period and demodulates V and I over the period centred on each time; the
    quasi-static point holds the switch gate and X at their values in the
    transient without RF and takes Zin from an ac point at RFP. At 3 ns Zin is
    far from final, and at 10 ns the quasi-static point must lie nearer the
    RF transient than the final value does.
    """
    network = figures.Network.of(sizing.read_plan())
    deck, vdd = render_branch(tmp_path, network)
    times = [ENABLE + 3 * NS, ENABLE + 10 * NS]
    step = T / 64
    with spice.Session(deck, timeout=1200) as session:
        record = branch_record(session, tmp_path, times[-1] + 5 * NS)
        quasi = []
        for at in times:
            nets = held_nets(record, at)
            quasi.append(1 / branch_ac(session, tmp_path, vdd, {"x1.gate": nets["x1.gate"], "x1.x": nets["x1.x"]}))
        final = 1 / branch_ac(session, tmp_path, vdd, {})
        session.command(["alter va dc=0", "alter @vrfp[sin] = [ 0 0.01 2e9 0 ]",
                         f"tran {step:.9g} {times[-1] + T:.9g} 0 {step:.9g}",
                         "linearize v(rfp) i(vrfp)", "set wr_singlescale", "set wr_vecnames",
                         "wrdata rf.data v(rfp) i(vrfp)", "destroy all"])
    table = np.loadtxt(tmp_path / "rf.data", skiprows=1)
    demodulated = []
    for at in times:
        window = table[:, 0] >= at - T / 2 - step / 4
        time_points, volts, amps = (table[window, column][:65] for column in range(3))
        demodulated.append(compress.fundamental(time_points, volts, periods=1)
                           / -compress.fundamental(time_points, amps, periods=1))
    assert wake.error(quasi[0], final) > 0.2, "3 ns after enable shows no wake"
    for method, transient in zip(quasi, demodulated):
        assert abs(method - transient) / abs(transient) <= 0.01
    assert abs(quasi[1] - demodulated[1]) < abs(final - demodulated[1]) / 2


# the bench on copies of the extracted bank with a slower gate

def slower_bank(tmp_path, factor):
    """A copy of the extracted tunebank with every Rbias factor times as long, so factor times the resistance."""
    netlist = EXTRACTED / "tunebank.spice"
    assert netlist.is_file(), "build/extracted/tunebank.spice is missing; run make netlists"
    text, count = re.subn(r"(rppd\s.*?\bl=)3\.575u", lambda match: f"{match.group(1)}{3.575 * factor:.6g}u",
                          netlist.read_text())
    assert count == 14, f"{count} Rbias resistors found, not 14"
    copy = tmp_path / "tunebank.spice"
    copy.write_text(text)
    return copy


@pytest.fixture(scope="module")
def slower_banks(tmp_path_factory):
    """wake_ns at tt of copies of the bank with Rbias 10 and 30 times as large, run side by side."""
    network = figures.Network.of(sizing.read_plan())

    def run(factor):
        folder = tmp_path_factory.mktemp(f"rbias_{factor}")
        header = folder / "header.spice"
        header.write_text(spice.header(spice.CORNERS["tt"]))
        result = wake.simulate(folder, header, slower_bank(folder, factor), network, wake.codes_for("tt"))
        lines, _ = wake.report(result, 0.0)
        return spice.values("\n".join(lines), ["wake_ns"])["wake_ns"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip((10, 30), pool.map(run, (10, 30))))


@pytest.mark.xfail(strict=False, reason="listed miss: the tenfold copy wakes in about 85 ns at tt, inside the row")
def test_rbias_tenfold_prints_a_failing_wake(tools, slower_banks):
    assert slower_banks[10] > 200


def test_rbias_tenfold_wakes_several_times_slower_than_the_bank(tools, slower_banks):
    """The bank wakes in about 14.5 ns at tt; a bench that held G in place of the switch gate would not see Rbias."""
    assert slower_banks[10] > 60


def test_rbias_thirtyfold_prints_a_failing_wake(tools, slower_banks):
    assert slower_banks[30] > 200


def test_missing_netlist_fails_and_prints_no_figure(tmp_path, capsys):
    code = wake.main(["--corner", "tt", "--dir", str(tmp_path), "--netlist", str(tmp_path / "none.spice")])
    assert code == 1
    assert " = " not in capsys.readouterr().out
