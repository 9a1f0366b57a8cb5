"""The compress bench: its compression, drive and waveform functions, and second simulations of its method.

tests/cases/compress_0_6_tt.data holds the ports and switch XP4_0 of code
0/6 from a run of `python3 -m cahtune.benches.compress --corner tt` on the
extracted tunebank, cut to those columns. The tests marked live simulate
build/extracted/*.spice, so they follow the layout as it is now.
"""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cahtune import figures, sizing, spice, tpmn
from cahtune.benches import branch as branch_bench
from cahtune.benches import compress, sparam

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
NETWORK = figures.Network.of(sizing.read_plan())
W = 2 * math.pi * compress.FREQ
T = compress.PERIOD
# steps of the p1db function's own tests, which take any powers
POWERS = [10.0, 12.0, 14.0, 16.0, 18.0, 20.0]
CASE = CASES / "compress_0_6_tt.data"
CASE_NAMES = ["v(rfv)", "v(rfp)", "i(vrv)", "i(vrp)", "v(x1.xp4_0_x)", "v(x1.xp4_0_gate)"]
# the recorded case was taken with six power steps of 2 dB, three periods a step at 20 ps, and its first step is the
# 10 dBm of the bench
CASE_STEP = 20e-12
CASE_STOP = 6 * 3 * T


# compression

def test_p1db_of_a_step_just_short_of_and_just_past_one_db():
    assert compress.p1db(POWERS, [0.1, 0.2, 0.3, 0.4, 0.5, 0.99]) == (20.0, "lower")
    power, bound = compress.p1db(POWERS, [0.1, 0.2, 0.3, 0.4, 0.5, 1.01])
    assert bound == "" and power == pytest.approx(18 + 2 * 0.5 / 0.51)


def test_p1db_with_the_first_step_past_one_db_is_an_upper_bound():
    assert compress.p1db(POWERS, [1.01, 1.2, 1.5, 2, 3, 4]) == (10.0, "upper")
    power, bound = compress.p1db(POWERS, [0.99, 1.5, 2, 2.5, 3, 4])
    assert bound == "" and power == pytest.approx(10 + 2 * 0.01 / 0.51)


@pytest.mark.parametrize("compression", [[0.1, 0.2, 0.3, 0.4, 0.5, 1.01], [0.2, 0.4, 0.6, 1.1, 1.5, 2.0],
                                         [1.01, 1.2, 1.5, 2, 3, 4], [0.1] * 6])
def test_p1db_takes_steps_in_either_order(compression):
    assert compress.p1db(POWERS[::-1], compression[::-1]) == compress.p1db(POWERS, compression)


def test_p1db_takes_the_first_crossing_of_a_gain_that_expands_again():
    power, _ = compress.p1db(POWERS, [0.2, 1.2, 0.5, 0.4, 1.5, 2.0])
    assert power == pytest.approx(10 + 2 * 0.8 / 1.0)


def test_least_p1db_over_two_codes_in_either_order():
    found = {(0, 6): (18.2, ""), (1, 4): (20.0, "lower")}
    assert compress.least_p1db(found) == ((0, 6), 18.2, "")
    assert compress.least_p1db(dict(reversed(list(found.items())))) == ((0, 6), 18.2, "")
    found = {(0, 6): (20.0, "lower"), (1, 4): (10.0, "upper")}
    assert compress.least_p1db(found) == ((1, 4), 10.0, "upper")
    assert compress.least_p1db(dict(reversed(list(found.items())))) == ((1, 4), 10.0, "upper")


@pytest.mark.parametrize("powers, compression", [([10], [0.5]), ([10, 10], [0.1, 0.2]), ([10, 12], [0.1, math.nan]),
                                                 ([], [])])
def test_p1db_of_too_few_or_broken_steps_fails(powers, compression):
    with pytest.raises(compress.CompressError):
        compress.p1db(powers, compression)


def test_p1db_of_more_or_fewer_compressions_than_steps_fails():
    with pytest.raises(compress.CompressError, match="compressions"):
        compress.p1db(POWERS, [0.1, 0.2, 0.3, 0.4, 0.5])
    with pytest.raises(compress.CompressError, match="compressions"):
        compress.p1db(POWERS[:5], [0.1, 0.2, 0.3, 0.4, 0.5, 1.5])


def test_least_p1db_of_no_code_fails():
    with pytest.raises(compress.CompressError):
        compress.least_p1db({})


# waveforms

def window(periods=2, steps=25, start=3e-9):
    return start + np.arange(periods * steps + 1) * T / steps


@pytest.mark.parametrize("periods", [1, 2])
def test_fundamental_of_a_sine_of_known_amplitude_and_phase(periods):
    time_points = window(periods)
    values = 0.3 + 0.7 * np.sin(W * time_points + 0.4) + 0.1 * np.sin(2 * W * time_points)
    phasor = compress.fundamental(time_points, values, periods=periods)
    assert abs(phasor) == pytest.approx(0.7, rel=1e-9)
    assert np.angle(phasor) == pytest.approx(0.4 - math.pi / 2, abs=1e-9)


def test_ringing_that_alternates_at_every_point_drops_out_of_a_window_of_the_bench():
    """A sign that flips at every point leaks into one period of an odd count of points, not of the bench's count."""
    assert compress.SAMPLES_PER_PERIOD % 2 == 0
    assert compress.TIME_STEP * compress.SAMPLES_PER_PERIOD == pytest.approx(T)
    for samples, leaks in ((compress.SAMPLES_PER_PERIOD, False), (25, True)):
        time_points = window(compress.WINDOW_PERIODS, samples)
        ringing = 0.05 * (-1.0) ** np.arange(time_points.size)
        phasor = compress.fundamental(time_points, 0.7 * np.sin(W * time_points) + ringing)
        assert (abs(phasor + 0.7j) > 1e-3) == leaks, samples


@pytest.mark.parametrize("span, periods", [(2, 3), (2.5, 2), (2, 1)])
def test_fundamental_over_a_window_of_another_period_count_fails(span, periods):
    time_points = 3e-9 + np.arange(round(span * 25) + 1) * T / 25
    with pytest.raises(compress.CompressError, match="periods"):
        compress.fundamental(time_points, np.sin(W * time_points), periods=periods)


def test_fundamental_of_uneven_or_broken_samples_fails():
    time_points = window()
    uneven = time_points.copy()
    uneven[10] += T / 100
    with pytest.raises(compress.CompressError):
        compress.fundamental(uneven, np.sin(W * time_points))
    broken = np.sin(W * time_points)
    broken[5] = math.nan
    with pytest.raises(compress.CompressError):
        compress.fundamental(time_points, broken)


def test_large_signal_y_gives_back_the_y_of_its_currents():
    y = np.array([[1e-3 + 8e-2j, 5e-5 - 1e-5j], [5e-5 - 1e-5j, 2e-3 + 5e-2j]])
    v = np.array([0.45 * np.exp(-0.3j), 0.63])
    found = compress.large_signal_y(v, y @ v, y[0, 1])
    assert np.allclose(found, y, rtol=1e-12)
    with pytest.raises(compress.CompressError):
        compress.large_signal_y([0, 0.63], [0, 1e-3], 0)


# drive

def composed_case():
    y = sparam.read_data((CASES / "sparam_tt.data").read_text())
    return figures.compose(y)[:, :, figures.index_of(figures.BAND, compress.FREQ)]


def test_gain_against_the_power_into_rfp_and_the_network_loss():
    """The transducer gain by hand: the source current into Zin, its power, less the network's loss."""
    y2 = composed_case()[5, 2]
    zin, loss, _ = tpmn.solve(NETWORK.transformer, NETWORK.c2, NETWORK.rl, compress.FREQ, NETWORK.l3, NETWORK.q3,
                              y2[0, 0], y2[0, 1], y2[1, 1])
    zin, loss = complex(np.ravel(zin)[0]), float(np.ravel(loss)[0])
    for source in (zin.real, 2 * zin.real, 50.0):
        emf = 1.0
        current = emf / (zin + source)
        into_rfp = abs(current) ** 2 * zin.real / 2
        by_hand = 10 * math.log10(into_rfp / (emf ** 2 / (8 * source))) - loss
        assert compress.gain_db(NETWORK, y2, source) == pytest.approx(by_hand, abs=1e-9)
    assert compress.gain_db(NETWORK, y2, 2 * zin.real) < compress.gain_db(NETWORK, y2, zin.real) - 0.4


def test_port_voltages_carry_the_available_power():
    y2 = composed_case()[5, 2]
    zin, rfv, rfp = compress.port_voltages(NETWORK, y2, 10.0)
    source = zin.real
    reflected = abs((zin - source) / (zin + source)) ** 2
    assert abs(rfp) ** 2 * (1 / zin).real / 2 == pytest.approx(1e-2 * (1 - reflected), rel=1e-9)
    _, _, ratio = tpmn.solve(NETWORK.transformer, NETWORK.c2, NETWORK.rl, compress.FREQ, NETWORK.l3, NETWORK.q3,
                             y2[0, 0], y2[0, 1], y2[1, 1])
    assert rfv / rfp == pytest.approx(complex(np.ravel(ratio)[0]))
    _, _, louder = compress.port_voltages(NETWORK, y2, 16.0)
    assert abs(louder / rfp) == pytest.approx(10 ** 0.3)


@pytest.mark.parametrize("apart", [0.35, -0.35, 2.9, -2.9])
def test_delays_keep_the_phase_between_the_ports(apart):
    rfp = 0.6 * np.exp(1.1j)
    rfv = 0.4 * np.exp(1j * (1.1 + apart))
    delay_v, delay_p = compress.delays(rfv, rfp)
    assert min(delay_v, delay_p) == 0 and max(delay_v, delay_p) <= T / 2
    phasor_v, phasor_p = (-1j * np.exp(-1j * W * delay) for delay in (delay_v, delay_p))
    assert np.angle(phasor_v / phasor_p) == pytest.approx(apart, abs=1e-9)


def test_drive_alters_add_up_to_each_step():
    scale = [10 ** ((power - 10) / 20) for power in compress.POWERS_DBM]
    drive = compress.Drive((0, 6), 20 + 0j, np.eye(2), {"var": [0.4 * s for s in scale], "par": [0.6 * s for s in scale]},
                           {"var": 2.5e-11, "par": 0.0})
    steps = len(compress.POWERS_DBM)
    lines = compress.drive_alters(drive)
    assert len(lines) == 2 * steps == 6
    rises = {"var": [], "par": []}
    for line in lines:
        name = line.split("[")[0].removeprefix("alter @")
        words = line.split("[ ")[1].split()
        rises["var" if name.startswith("vrv") else "par"].append((float(words[1]), float(words[3])))
    for bank in ("var", "par"):
        assert np.cumsum([rise for rise, _ in rises[bank]]) == pytest.approx(drive.amplitudes[bank])
        starts = [start for _, start in rises[bank]]
        assert starts == pytest.approx([drive.delay[bank] + 2 * step * T for step in range(steps)])
    assert drive.stop == pytest.approx(6 * T)
    assert drive.window(0) == pytest.approx((T, 2 * T)) and drive.window(2) == pytest.approx((5 * T, 6 * T))


@pytest.mark.parametrize("delay", [{"var": T / 2, "par": 0.0}, {"var": 0.0, "par": T / 2}, {"var": 0.0, "par": 0.0}])
def test_window_opens_half_a_period_after_the_lagging_port_steps(delay):
    drive = compress.Drive((0, 6), 20 + 0j, np.eye(2), {"var": [0.4] * 3, "par": [0.6] * 3}, delay)
    for step in range(len(compress.POWERS_DBM)):
        start, stop = drive.window(step)
        assert stop - start == pytest.approx(compress.WINDOW_PERIODS * T)
        assert start - max(delay.values()) - step * compress.STEP_PERIODS * T >= T / 2 - 1e-15


def test_rank_takes_the_greater_swings_in_either_order():
    swings = {(0, 6): 0.43, (1, 4): 0.39, (1, 5): 0.392, (2, 2): 0.3}
    assert compress.rank(swings) == [(0, 6), (1, 5)]
    assert compress.rank(dict(reversed(list(swings.items())))) == [(0, 6), (1, 5)]
    assert compress.rank({(3, 3): 0.2, (1, 2): 0.2}) == [(1, 2), (3, 3)]
    with pytest.raises(compress.CompressError):
        compress.rank({})


def test_drain_swing_leaves_out_a_bank_that_is_all_on():
    fractions = {"var": 0.8, "par": 0.7}
    assert compress.drain_swing((0, 6), (0.5, 0.6), fractions) == pytest.approx(0.42)
    assert compress.drain_swing((0, 7), (0.5, 0.6), fractions) == pytest.approx(0.4)
    assert compress.drain_swing((7, 7), (0.5, 0.6), fractions) == 0.0


def test_drain_fraction_against_the_capacitors_of_the_recorded_bank():
    y = sparam.read_data((CASES / "sparam_tt.data").read_text())
    fractions = compress.drain_fractions(figures.BAND, y)
    for name in figures.BANKS:
        c = figures.capacitances(figures.BAND, y, name)
        assert fractions[name] == pytest.approx(1 - c[0] / c[7])
        assert 0.6 < fractions[name] < 0.95


def test_no_real_code_takes_the_code_of_least_worst_phase():
    zin = np.full((8, 8, len(figures.BAND)), 10 + 10j)
    zin[3, 2] = 10 + 5j
    assert compress.candidates(zin, figures.BAND) == ([(3, 2)], True)
    zin[5, 1] = 10 + 0.5j
    assert compress.candidates(zin, figures.BAND) == ([(5, 1)], False)


# the recorded record

def case_record(text=None):
    return compress.read_record(CASE.read_text() if text is None else text, CASE_NAMES, CASE_STOP, CASE_STEP)


def test_recorded_record_reads_back():
    record = case_record()
    assert record.time.size == 451 and record.time[-1] == pytest.approx(CASE_STOP)
    assert np.max(np.abs(record.columns["v(rfp)"])) > 1.5


@pytest.mark.parametrize("damage", ["empty", "short", "word", "nan", "header", "columns"])
def test_missing_short_or_garbled_record_fails(damage):
    lines = CASE.read_text().splitlines()
    if damage == "empty":
        lines = []
    elif damage == "short":
        lines = lines[:-25]
    elif damage == "word":
        lines[100] = lines[100].replace("e", "x", 1)
    elif damage == "nan":
        words = lines[100].split()
        words[3] = "nan"
        lines[100] = " ".join(words)
    elif damage == "header":
        lines[0] = lines[0].replace("i(vrp)", "i(vrx)")
    else:
        lines[100] = " ".join(lines[100].split()[:-1])
    with pytest.raises(compress.CompressError):
        case_record("\n".join(lines))


def test_stress_against_a_hand_reading_of_the_recorded_switch():
    """The largest of Vx + Vpk on X and the peak of the on gate, over the 10 dBm step."""
    record = case_record()
    times, waves = record.window(T, 3 * T)
    x = waves["v(x1.xp4_0_x)"]
    by_hand = max(float(np.mean(x[:-1])) + abs(compress.fundamental(times, x, periods=2)),
                  float(np.max(np.abs(waves["v(x1.xp4_0_gate)"]))))
    first = record.time <= 3 * T + CASE_STEP / 4
    found = compress.terminal_peak(record.columns["v(x1.xp4_0_x)"][first],
                                   record.columns["v(x1.xp4_0_gate)"][first])
    assert found == pytest.approx(by_hand, rel=0.01)
    assert 1.0 < found < 1.5


def test_stress_just_past_its_row():
    rows = {spec["name"]: spec for spec in tomllib.loads((ROOT / "signoff" / "cahtune.toml").read_text())["spec"]}
    row = rows["compress_stress"]
    assert row["figure"] == "compress.stress_v" and row["max"] == 1.5 and "min" not in row
    assert compress.terminal_peak([0.0, 0.3], [1.501, 1.501]) > row["max"]
    assert compress.terminal_peak([0.0, 0.3], [1.499, 1.499]) < row["max"]
    assert compress.terminal_peak([0.0, 1.501], [0.0, 0.0]) > row["max"]


def test_terminal_peak_takes_the_greatest_pair():
    assert compress.terminal_peak([0.1, 1.3, -0.2], [0.0, 0.2, 0.1]) == pytest.approx(1.3)
    assert compress.terminal_peak([0.0, 0.1, -0.2], [1.2, 1.3, 1.2]) == pytest.approx(1.4)
    assert compress.terminal_peak([0.0, -0.9, 0.3], [0.0, 0.5, 0.0]) == pytest.approx(1.4)


# report

def steps_of(code, compression, stress=(1.2, "xp4_0"), shift=(-0.003, "xp3_0_x")):
    return compress.Steps(code, compression, np.eye(2), stress, shift)


def printed(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def run_of(steps, ranked=None, stand_in=False, missing=()):
    ranked = ranked or [(step.code, 0.4) for step in steps]
    return compress.Result(np.zeros((8, 11, 2, 2)), ranked, stand_in, steps, list(missing), 10, 12.0)


def test_report_prints_the_least_p1db_and_the_greatest_stress():
    """Steps of 10, 16 and 20 dBm: 1 dB is reached at 16 dBm by the first code, never by the second."""
    run = run_of([steps_of((0, 6), [0, 1.0, 2], (1.21, "xp4_0")),
                  steps_of((1, 4), [0, 0.2, 0.3], (1.25, "xv2_0"))])
    lines, notes = compress.report(run, 12.0)
    found = printed(lines)
    assert found["p1db_dbm"] == pytest.approx(16.0) and found["stress_v"] == pytest.approx(1.25)
    assert found["seconds"] == 12.0 and len(lines) == 3
    assert any("xv2_0 at 1/4" in note for note in notes)


def test_report_says_which_bound_it_prints():
    _, notes = compress.report(run_of([steps_of((0, 6), [0.1] * len(compress.POWERS_DBM))]), 1.0)
    assert any("lower bound" in note for note in notes)
    lines, notes = compress.report(run_of([steps_of((0, 6), [1.5] * len(compress.POWERS_DBM))]), 1.0)
    assert printed(lines)["p1db_dbm"] == 10.0 and any("upper bound" in note for note in notes)


def test_report_of_a_stand_in_code_says_so():
    _, notes = compress.report(run_of([steps_of((7, 7), [0.1] * len(compress.POWERS_DBM))], stand_in=True), 1.0)
    assert "no real code" in notes[0] and "7/7" in notes[0]


def test_report_without_every_switch_leaves_out_stress():
    run = run_of([steps_of((7, 7), [0.1] * len(compress.POWERS_DBM), None)], missing=["xv0_0_gate", "xv1_0_gate"])
    lines, notes = compress.report(run, 1.0)
    assert "stress_v" not in printed(lines) and "p1db_dbm" in printed(lines)
    assert any("xv0_0_gate" in note for note in notes)


def test_probes_name_the_nets_that_the_netlist_lacks():
    switches = [("var", {"x": "xv0_0_x", "gate": "xv0_0_gate"}), ("par", {"x": "xp3_0_x", "gate": "xp3_0_gate"})]
    text = "* net\nr1 xv0_0_x xv0_0_gate 1\nr2 xp3_0_x vss 1\n"
    assert compress.probes(text, switches) == (["xv0_0_x", "xv0_0_gate", "xp3_0_x"], ["xp3_0_gate"])


def test_bench_without_a_netlist_fails(tmp_path, capsys):
    code = compress.main(["--corner", "tt", "--dir", str(tmp_path), "--netlist", str(tmp_path / "none.spice")])
    assert code == 1
    assert " = " not in capsys.readouterr().out


# second simulations

def test_method_against_a_full_transient_of_the_network_with_branch_par(tools, tmp_path):
    """branch_par with ideal Cpar and Cvar in the lumped network at 26 dBm, where the branch itself compresses.

    The method drives the branch alone with the small-signal RFP voltage and
    reads it over the window of the bench's first step, then takes the gain
    from its large-signal Y. The full transient settles the whole network for
    40 periods.
    """
    netlist = EXTRACTED / "branch_par.spice"
    assert netlist.is_file(), "build/extracted/branch_par.spice is missing; run make netlists"
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.CORNERS["tt"]))
    deck = spice.render("branch_ac.sp.j2", tmp_path / "ac.sp", header=header, netlist=netlist, cell="branch_par",
                        freq=compress.FREQ)
    values = spice.values(spice.run(deck), branch_bench.PRINTED)
    y_branch = 1 / complex(values["zoff_re"], values["zoff_im"])

    power, cvar = 26.0, 2.5e-12
    (row,) = tpmn.pi_sweep(NETWORK.transformer, NETWORK.c2, NETWORK.rl, compress.FREQ, NETWORK.l3, NETWORK.q3, cvar)
    cpar = row["cpar"] - y_branch.imag / W
    y_small = np.array([[1j * W * cvar, 0], [0, y_branch + 1j * W * cpar]])
    zin, _, rfp = compress.port_voltages(NETWORK, y_small, power)
    emf = math.sqrt(8 * zin.real * 10 ** (power / 10) * 1e-3)

    t = NETWORK.transformer
    stop = 40 * T
    data = tmp_path / "network.data"
    spice.run(spice.render("compress_network.sp.j2", tmp_path / "network.sp", search=CASES, header=header,
                           netlist=netlist, cell="branch_par", emf=emf, freq=compress.FREQ, rs=zin.real, cpar=cpar,
                           l3=NETWORK.l3, r3=W * NETWORK.l3 / NETWORK.q3, cvar=cvar, r1=t.r1, l1=t.l1, l2=t.l2,
                           km=t.km, r2=t.r2, c2=NETWORK.c2, rl=NETWORK.rl, vport=abs(rfp), step=compress.TIME_STEP,
                           stop=stop, start=0, data=data.name), timeout=600)
    table = np.loadtxt(data, skiprows=1)
    time_points = table[:, 0]

    last = time_points >= stop - 2 * T - compress.TIME_STEP / 4
    out = compress.fundamental(time_points[last], table[last, 1] - table[last, 2], periods=2)
    full = 10 * math.log10(abs(out) ** 2 / (2 * NETWORK.rl) / (10 ** (power / 10) * 1e-3))

    settle = (compress.STEP_PERIODS - compress.WINDOW_PERIODS) * T
    early = ((time_points >= settle - compress.TIME_STEP / 4)
             & (time_points <= compress.STEP_PERIODS * T + compress.TIME_STEP / 4))
    v_port = compress.fundamental(time_points[early], table[early, 3])
    i_port = -compress.fundamental(time_points[early], table[early, 4])
    y_large = np.array([[1j * W * cvar, 0], [0, i_port / v_port + 1j * W * cpar]])
    method = compress.gain_db(NETWORK, y_large, zin.real)
    small = compress.gain_db(NETWORK, y_small, zin.real)

    assert small - method >= 0.1, "the branch does not compress at this power"
    assert method == pytest.approx(full, abs=0.1)


@pytest.fixture(scope="module")
def phases(tmp_path_factory):
    """X over the 10 dBm step of the first ranked code at tt, with delayed sources and with SIN phases."""
    netlist = EXTRACTED / "tunebank.spice"
    assert netlist.is_file(), "build/extracted/tunebank.spice is missing; run make netlists"
    folder = tmp_path_factory.mktemp("compress")
    header = folder / "header.spice"
    header.write_text(spice.header(spice.CORNERS["tt"]))
    vdd = spice.header_vdd(header)
    nets, missing = compress.probes(netlist.read_text())
    assert not missing
    deck = compress.render(folder, header, netlist, "tunebank")
    with spice.Session(deck, timeout=1800) as session:
        session.command(sparam.sp_commands(vdd, sparam.DATA))
        drives, _, _ = compress.plan_drives(NETWORK, sparam.read_data((folder / sparam.DATA).read_text()))
        drive = drives[0]
        session.command([f"alter @{source}[z0] = {compress.PORT_Z0_TRANSIENT}" for source in compress.SOURCES.values()])
        stop = compress.STEP_PERIODS * T
        delayed = compress.transient(session, folder, drive, vdd, nets, stop=stop)

        # a copy of the drive that starts every source at once, with the lag as a SIN phase
        phased_alters = []
        for name in figures.BANKS:
            lag = -math.degrees(W * drive.delay[name])
            phased_alters.append(f"alter @{compress.SOURCES[name]}0[sin] = "
                                 f"[ 0 {drive.amplitudes[name][0]:.9g} {compress.FREQ:.9g} 0 0 {lag:.9g} ]")
            phased_alters += [f"alter @{compress.SOURCES[name]}{step}[sin] = [ 0 0 {compress.FREQ:.9g} 0 ]"
                              for step in range(1, len(compress.POWERS_DBM))]
        phased = compress.transient(session, folder, drive, vdd, nets, alters=phased_alters, stop=stop)
    return drive, nets, delayed, phased


def x_shifts(record, nets, drive):
    start, stop = drive.window(0)
    chosen = (record.time >= start - compress.TIME_STEP / 4) & (record.time < stop - compress.TIME_STEP / 4)
    return {net: float(np.mean(record.columns[f"v(x1.{net})"][chosen]) - record.columns[f"v(x1.{net})"][0])
            for net in nets if net.endswith("_x")}


def test_x_keeps_its_dc_level_over_the_10_dbm_step(tools, phases):
    drive, nets, delayed, _ = phases
    shifts = x_shifts(delayed, nets, drive)
    assert len(shifts) == 14
    assert max(abs(value) for value in shifts.values()) <= 0.010, shifts


def test_a_sin_phase_in_place_of_a_delay_moves_x(tools, phases):
    drive, nets, _, phased = phases
    assert max(drive.delay.values()) > 0, "the ports of this code are in phase"
    shifts = x_shifts(phased, nets, drive)
    assert max(abs(value) for value in shifts.values()) > 0.010, shifts


# analysis of a synthetic record

def synthetic(drive, y_of_step, switches):
    """A record of a bank whose Y at each step is y_of_step(step), with sine sources as the drive's alters set them."""
    time_points = np.arange(round(drive.stop / compress.TIME_STEP) + 1) * compress.TIME_STEP
    columns = {}
    voltages, currents = {}, {}
    for name in figures.BANKS:
        wave = np.zeros_like(time_points)
        previous = 0.0
        for step, amplitude in enumerate(drive.amplitudes[name]):
            start = drive.delay[name] + step * compress.STEP_PERIODS * T
            on = time_points >= start
            phase = W * (time_points[on] - start)
            wave[on] += (amplitude - previous) * np.sin(phase)
            previous = amplitude
        voltages[name] = wave
    for port, name in enumerate(figures.BANKS):
        current = np.zeros_like(time_points)
        for step in range(len(compress.POWERS_DBM)):
            start, stop = drive.window(step)
            chosen = (time_points >= start - T) & (time_points < stop - compress.TIME_STEP / 2)
            if step == len(compress.POWERS_DBM) - 1:
                chosen |= time_points >= stop - compress.TIME_STEP / 2
            y = y_of_step(step)
            for other, other_name in enumerate(figures.BANKS):
                amplitude = drive.amplitudes[other_name][step]
                admittance = y[port, other]
                current[chosen] = current[chosen] + amplitude * abs(admittance) * np.sin(
                    W * (time_points[chosen] - drive.delay[other_name]) + np.angle(admittance))
        currents[name] = current
    columns["v(rfv)"], columns["v(rfp)"] = voltages["var"], voltages["par"]
    columns["i(vrv)"], columns["i(vrp)"] = -currents["var"], -currents["par"]
    for _, nets in switches:
        columns[f"v(x1.{nets['x']})"] = nets["level"] + nets["swing"] * np.sin(W * time_points)
        columns[f"v(x1.{nets['gate']})"] = np.full_like(time_points, nets["gate_level"])
    return compress.Record(time_points, columns)


def synthetic_drive():
    y2 = composed_case()[0, 6]
    return compress.drive_for(NETWORK, (0, 6), y2)


SWITCHES = [("var", {"x": "xv0_0_x", "gate": "xv0_0_gate", "level": 0.6, "swing": 0.33, "gate_level": 0.0}),
            ("par", {"x": "xp4_0_x", "gate": "xp4_0_gate", "level": 0.0, "swing": 0.01, "gate_level": 1.2})]


def test_a_linear_bank_does_not_compress():
    drive = synthetic_drive()
    steps = compress.analyse(NETWORK, drive, synthetic(drive, lambda step: drive.y, SWITCHES), SWITCHES)
    assert np.allclose(steps.compression, 0, atol=1e-6)
    assert np.allclose(steps.y_first, drive.y, rtol=1e-6)


def test_a_lossier_last_step_compresses_only_there():
    drive = synthetic_drive()

    def y_of_step(step):
        y = drive.y.copy()
        if step == len(compress.POWERS_DBM) - 1:
            y[1, 1] += 4 * y[1, 1].real
        return y

    steps = compress.analyse(NETWORK, drive, synthetic(drive, y_of_step, SWITCHES), SWITCHES)
    assert np.allclose(steps.compression[:-1], 0, atol=1e-6)
    assert steps.compression[-1] > 0.1


@pytest.mark.parametrize("order", [1, -1])
def test_analysis_takes_the_greater_peak_and_shift_in_either_order(order):
    drive = synthetic_drive()
    switches = SWITCHES[::order]
    steps = compress.analyse(NETWORK, drive, synthetic(drive, lambda step: drive.y, switches), switches)
    assert steps.stress == (pytest.approx(1.21, abs=2e-3), "xp4_0")
    assert abs(steps.x_shift[0]) < 1e-3


@pytest.mark.parametrize("order", [1, -1])
def test_report_takes_the_greater_stress_and_shift_over_codes_in_either_order(order):
    steps = [steps_of((0, 6), [0.1] * len(compress.POWERS_DBM), (1.21, "xp4_0"), (-0.004, "xp3_0_x")),
             steps_of((1, 4), [0.1] * len(compress.POWERS_DBM), (1.19, "xv2_0"), (-0.006, "xv0_0_x"))][::order]
    lines, notes = compress.report(run_of(steps), 1.0)
    assert printed(lines)["stress_v"] == pytest.approx(1.21)
    assert any("-6.00 mV on xv0_0_x at 1/4" in note for note in notes)
