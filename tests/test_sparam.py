"""The sparam bench: its reader and printout, and second calculations of its figures.

tests/cases/sparam_tt.data is the sparam.data of a bench run at tt on the
extracted tunebank of commit 85ea588 (`python3 -m cahtune.benches.sparam
--corner tt`), and tests/cases/direct_*_tt.data are the direct.data of
sparam.direct() on the same netlist, code 5/2 in the network and codes 0, 3,
4 and 7 of the bank alone. The tests marked live run the bench and the direct AC runs on
build/extracted/tunebank.spice, so they follow the layout as it is now.
"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
import skrf

from cahtune import figures, sizing, spice, tpmn, yparams
from cahtune.benches import common, sparam

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CASE = CASES / "sparam_tt.data"
NETLIST = ROOT / "build" / "extracted" / "tunebank.spice"
NETWORK = figures.Network.of(sizing.read_plan())
AT = figures.index_of(figures.BAND, figures.FREQ)
W = 2 * math.pi * figures.FREQ
DIRECT_CODE = (5, 2)
BANK_CODES = (0, 3, 4, 7)


def recorded():
    return sparam.read_data(CASE.read_text())


def printed(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


# reader

def test_recorded_run_reads_back():
    y = recorded()
    assert y.shape == (8, 11, 2, 2)
    assert np.all(y[:, :, 0, 0].imag > 0) and np.all(y[:, :, 1, 1].imag > 0)


def lines_of_case():
    return CASE.read_text().splitlines()


@pytest.mark.parametrize("damage", ["empty", "short", "word", "nan", "columns", "code", "frequency"])
def test_missing_short_or_garbled_output_fails(damage):
    lines = lines_of_case()
    if damage == "empty":
        lines = []
    elif damage == "short":
        lines = lines[:-11]
    elif damage == "word":
        lines[40] = lines[40].replace("e", "x", 1)
    elif damage == "nan":
        words = lines[40].split()
        words[4] = "nan"
        lines[40] = " ".join(words)
    elif damage == "columns":
        lines[40] = " ".join(lines[40].split()[:-1])
    elif damage == "code":
        lines[0], lines[11] = lines[11], lines[0]
    else:
        words = lines[3].split()
        words[0] = "1.9e9"
        lines[3] = " ".join(words)
    with pytest.raises(spice.SimulationError):
        sparam.read_data("\n".join(lines))


def test_recorded_direct_runs_read_back():
    network = sparam.read_direct((CASES / "direct_network_tt.data").read_text(), [DIRECT_CODE], True)
    zin, p_in, p_load = network[DIRECT_CODE]
    assert zin.shape == (11,) and np.all(p_in > p_load) and np.all(p_load > 0)
    bank = sparam.read_direct((CASES / "direct_bank_tt.data").read_text(), [(code, 0) for code in BANK_CODES], False)
    assert sorted(bank) == list(BANK_CODES) and all(np.all(y.imag > 0) for y in bank.values())


@pytest.mark.parametrize("damage", ["empty", "short", "word", "nan", "par"])
def test_missing_short_or_garbled_direct_output_fails(damage):
    lines = (CASES / "direct_network_tt.data").read_text().splitlines()
    if damage == "empty":
        lines = []
    elif damage == "short":
        lines = lines[:-1]
    elif damage == "word":
        lines[4] = lines[4].replace("e", "x", 1)
    elif damage == "nan":
        words = lines[4].split()
        words[5] = "nan"
        lines[4] = " ".join(words)
    else:
        words = lines[4].split()
        words[3] = "3"
        lines[4] = " ".join(words)
    with pytest.raises(spice.SimulationError):
        sparam.read_direct("\n".join(lines), [DIRECT_CODE], True)


# printout

def test_report_prints_every_figure_once():
    found = figures.figures(figures.BAND, recorded(), NETWORK)
    lines, notes = sparam.report(found, 42.0)
    values = printed(lines)
    assert list(values) == ["real_codes", "tuning_ratio", "q_var", "q_par", "bit_q", "cap_dnl", "il_db", "fom_var",
                            "fom_par", "seconds"]
    assert values["fom_var"] == pytest.approx(figures.merit(figures.BAND, recorded(), "var"), rel=1e-5)
    assert sum("figure of merit of the" in note for note in notes) == 2
    assert values["real_codes"] == len(found.real) and values["seconds"] == 42.0
    assert len([note for note in notes if "/" in note and "ohm" in note]) == found.real_codes
    assert not any("no real code" in note for note in notes)


def test_report_without_a_real_code_says_so():
    y = recorded()
    y[:, :, 0, 0] *= 4
    found = figures.figures(figures.BAND, y, NETWORK)
    lines, notes = sparam.report(found, 1.0)
    assert printed(lines)["real_codes"] == 0
    assert any("no real code" in note for note in notes)


def test_touchstone_files_read_back_to_the_bank(tmp_path):
    y = recorded()
    sparam.write_touchstone(tmp_path, figures.BAND, y, NETWORK)
    bank = skrf.Network(str(tmp_path / "touchstone" / "bank_7_7.s2p"))
    assert np.allclose(bank.y, y[7], rtol=1e-9, atol=1e-12)
    zin, _ = figures.network_zin(NETWORK, figures.BAND, figures.compose(y))
    port = skrf.Network(str(tmp_path / "touchstone" / "zin_5_2.s1p"))
    assert np.allclose(port.z[:, 0, 0], zin[5, 2], rtol=1e-9)
    assert len(list((tmp_path / "touchstone").iterdir())) == 8 + 64


def test_touchstone_files_read_back_through_the_reader(tmp_path):
    y = recorded()
    sparam.write_touchstone(tmp_path, figures.BAND, y, NETWORK)
    freq, found = sparam.read_touchstone(tmp_path / "touchstone")
    assert np.allclose(freq, figures.BAND) and np.allclose(found, y, rtol=1e-9, atol=1e-12)
    assert figures.merit(freq, found, "par") == pytest.approx(figures.merit(figures.BAND, y, "par"), rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "garbled", "frequencies"])
def test_a_missing_or_garbled_touchstone_file_fails(tmp_path, damage):
    sparam.write_touchstone(tmp_path, figures.BAND, recorded(), NETWORK)
    path = tmp_path / "touchstone" / "bank_4_4.s2p"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("2000000000.0 ", "2000000000.0 x"))
    else:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
        path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(spice.SimulationError, match="bank_4_4.s2p|frequencies"):
        sparam.read_touchstone(tmp_path / "touchstone")


def test_bench_without_a_netlist_fails(tmp_path, capsys):
    code = sparam.main(["--corner", "tt", "--dir", str(tmp_path), "--netlist", str(tmp_path / "none.spice")])
    assert code == 1
    assert " = " not in capsys.readouterr().out


# second calculations on the extracted bank at tt

@pytest.fixture(scope="module")
def live(tmp_path_factory):
    assert NETLIST.is_file(), "build/extracted/tunebank.spice is missing; run make netlists"
    folder = tmp_path_factory.mktemp("sparam")
    corner = spice.CORNERS["tt"]
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    with ThreadPoolExecutor(max_workers=3) as pool:
        bench = pool.submit(sparam.simulate, folder, header, NETLIST)
        network = pool.submit(sparam.direct, folder / "network", corner, NETLIST, [DIRECT_CODE], NETWORK)
        bank = pool.submit(sparam.direct, folder / "bank", corner, NETLIST, list(BANK_CODES))
        return bench.result(), network.result()[DIRECT_CODE], bank.result()


def test_composed_zin_matches_the_direct_network_run(tools, live):
    y, (direct_zin, _, _), _ = live
    zin, _ = figures.network_zin(NETWORK, figures.BAND, figures.compose(y)[DIRECT_CODE])
    assert np.max(np.abs(zin - direct_zin) / np.abs(direct_zin)) <= 0.005
    assert np.max(np.abs(np.degrees(np.angle(zin / direct_zin)))) <= 0.5


def test_loss_matches_the_power_ratio_of_the_direct_run(tools, live):
    y, (_, p_in, p_load), _ = live
    _, loss = figures.network_zin(NETWORK, figures.BAND, figures.compose(y)[DIRECT_CODE])
    assert loss[AT] == pytest.approx(10 * math.log10(p_in[AT] / p_load[AT]), abs=0.02)
    assert 1.0 < loss[AT] < 6.0


def test_step_error_matches_capacitances_of_the_bank_alone(tools, live):
    y, _, bank = live
    alone = {code: -1 / (W * (1 / bank[code][AT]).imag) for code in BANK_CODES}
    lsb = (alone[7] - alone[0]) / 7
    by_hand = abs((alone[4] - alone[3]) / lsb - 1)
    steps = figures.step_errors(figures.capacitances(figures.BAND, y, "var"))
    assert steps[3] == pytest.approx(by_hand, abs=0.01)
    for code in BANK_CODES:
        assert figures.capacitances(figures.BAND, y, "var")[code] == pytest.approx(alone[code], rel=0.001)


def test_re_zin_and_cpar_match_the_pi_sweep(tools, live):
    y, _, _ = live
    var, par = DIRECT_CODE
    cvar, q_var = yparams.capacitor_at(figures.FREQ, y[var, AT, 0, 0])
    (row,) = tpmn.pi_sweep(NETWORK.transformer, NETWORK.c2, NETWORK.rl, figures.FREQ, NETWORK.l3, NETWORK.q3,
                           float(cvar), float(q_var))
    zin, _ = figures.network_zin(NETWORK, figures.BAND, figures.compose(y)[DIRECT_CODE])

    # take the Cpar bank out again, leaving what Cpar must resonate
    y_open = 1 / zin[AT] - y[par, AT, 1, 1]
    assert 1 / y_open.real == pytest.approx(row["re_zin"], rel=0.01)
    assert -y_open.imag / W == pytest.approx(row["cpar"], rel=0.01)


def test_lsb_bit_q_against_omega_c_r_of_the_switch(tools, live, tmp_path):
    """The switch's Ron and Coff from the extracted nsw, the bit's C from the plan's MIM units.

    Wiring only adds resistance, so each bit Q lies under the switch-only figure;
    the Cpar LSB, with the shortest return, lies within 15 % of it.
    """
    y, _, _ = live
    plan = sizing.read_plan()
    device = sizing.device_figures(spice.CORNERS["tt"], tmp_path)
    bounds = {"var": (0.5, 1.0), "par": (0.85, 1.0)}
    for name, (low, high) in bounds.items():
        chosen = plan.bank(name)
        c = chosen.units * plan.unit_c(device)
        coff = device.coff_w * chosen.width
        by_hand = c / (c + coff) / (W * c * device.ron_w / chosen.width)
        port = figures.PORT[name]
        step = y[1, AT, port, port] - y[0, AT, port, port]
        assert low * by_hand <= step.imag / step.real <= high * by_hand, name
        assert step.imag / W == pytest.approx(c * c / (c + coff), rel=0.05), name


def test_code_alters_set_d0_to_d5_from_the_code():
    lines = sparam.code_alters((5, 2), 1.2)
    assert lines == ["alter vd0 dc=1.2", "alter vd1 dc=0", "alter vd2 dc=1.2",
                     "alter vd3 dc=0", "alter vd4 dc=1.2", "alter vd5 dc=0"]
    assert sparam.code_alters((2, 5), 1.08)[1] == "alter vd1 dc=1.08" and sparam.code_alters((2, 5), 1.08)[0] == "alter vd0 dc=0"


def test_sp_points_hold_the_logic_at_the_levels_of_their_code():
    lines = sparam.sp_commands(1.2, "sparam.data")
    points = [index for index, line in enumerate(lines) if line.startswith("sp lin")]
    held = common.LOGIC_NETS.index("xl_q2")
    first, last = lines[:points[0]], lines[points[-2] + 1:points[-1]]
    assert f"alter vl{held} dc=0" in first and f"alter vl{held} dc=1.2" in last
    assert f"alter rl{held} = {common.HELD_OHM:g}" in first and f"alter rl{held} = {common.HELD_OHM:g}" in last


def test_sp_commands_take_every_code_once():
    lines = sparam.sp_commands(1.2, "sparam.data")
    assert sum(line.startswith("sp lin 11 ") for line in lines) == 8
    assert [line for line in lines if line.startswith("let code")][-1].endswith("+ 7")
