import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from cahtune import sizing, spice
from cahtune.benches import branch as bench
from cahtune.layout import branch, magic, rbias

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "cahtune.toml"
EXTRACTED = ROOT / "build" / "extracted"
PERIODS = bench.WINDOW_PERIODS
STEPS = bench.STEPS_PER_PERIOD


def bound(row):
    """(min, max) of a spec row of the project's configuration."""
    rows = {spec["name"]: spec for spec in tomllib.loads(CONFIG.read_text())["spec"]}
    return rows[row].get("min"), rows[row].get("max")


def sine(amplitude, offset=0.0, harmonic=0.0):
    phase = 2 * math.pi * PERIODS * np.arange(PERIODS * STEPS) / (PERIODS * STEPS)
    return offset + amplitude * np.sin(phase) + harmonic * np.sin(2 * phase)


def waves(vx=0.6, vpk=0.4, k=0.2, on_x=0.02, on_gate=1.2):
    return {"x_off": sine(vpk, vx), "gate_off": sine(k * vpk), "x_on": sine(on_x),
            "gate_on": np.full(PERIODS * STEPS, on_gate)}


# layout

def test_switch_rows_are_even_and_nearly_equal():
    assert branch.Sizes(15, 1420.0, 10, 2e3, 15e3, 15e3).rows == [48, 48, 46]
    assert branch.Sizes(15, 1160.0, 10, 2e3, 15e3, 15e3).rows == [58, 58]
    assert branch.Sizes(15, 1180.0, 10, 2e3, 15e3, 15e3).rows == [40, 40, 38]
    assert branch.Sizes(3, 300.0, 2, 2e3, 15e3, 15e3).rows == [30]
    for width in (290.0, 10.0, 0.0):
        with pytest.raises(magic.LayoutError):
            branch.Sizes(3, width, 2, 2e3, 15e3, 15e3).rows


def test_branches_follow_the_plan():
    plan = sizing.read_plan()
    for bank in ("var", "par"):
        sizes = branch.sizes_for(plan, bank)
        assert (sizes.units, sizes.width, sizes.side) == (getattr(plan, bank).units, getattr(plan, bank).width,
                                                          plan.side)


def test_schematics_hold_the_sizes():
    plan = sizing.read_plan()
    for bank in ("var", "par"):
        sizes = branch.sizes_for(plan, bank)
        text = (ROOT / "cells" / f"branch_{bank}.spice").read_text()
        assert text.count("RF X cap_cmim") == sizes.units
        assert text.count("VSS GATE cap_cmim") == sizes.cbias_units
        for fingers in set(sizes.rows):
            line = f"X GATE VSS VSS sg13_lv_nmos w={fingers * branch.FINGER:g}u l=0.13u ng={fingers}"
            assert text.count(line) == sizes.rows.count(fingers)
        assert text.count("VSS VSS VSS VSS sg13_lv_nmos w=10u") == 2 * len(sizes.rows)


def test_via_strips_stay_small_and_fill_the_area():
    for height, count in ((3.1, 2), (3.4, 3)):
        pieces = branch.strips(magic.Rect(0, 0, 10, height))
        assert len(pieces) == count and all(piece.height <= branch.VIA_STRIP + 1e-9 for piece in pieces)
        assert pieces[0].y1 == 0 and pieces[-1].y2 == pytest.approx(height, abs=0.01)
    (single,) = branch.strips(magic.Rect(0, 0, 10, 1.4))
    assert (single.y1, single.y2) == pytest.approx((0, 1.4))


def test_resistor_chain_ends():
    cell = magic.Cell("t")
    start, end, _ = rbias.chain(cell, 0.0, 15000, 0.5, 3)
    assert end.y1 > start.y1, "an odd chain ends at the top"
    cell = magic.Cell("t")
    start, end, _ = rbias.chain(cell, 0.0, 10000, 0.5, 2)
    assert end.y1 == start.y1, "an even chain ends at the bottom"
    with pytest.raises(magic.LayoutError):
        rbias.chain(magic.Cell("t"), 0.0, 1000, 0.5, 0)


# figures from waves

def test_fundamental_of_a_sine():
    assert bench.fundamental(sine(0.37, 0.5, harmonic=0.1), PERIODS) == pytest.approx(0.37, rel=1e-9)


def test_wave_figures_of_a_clean_case():
    found = bench.wave_figures(waves())
    assert found["k"] == pytest.approx(0.2)
    assert found["vx_v"] == pytest.approx(0.6)
    assert found["x_low_v"] == pytest.approx(0.6 - 0.8 * 0.4)
    assert found["stress_v"] == pytest.approx(1.2 + 0.02, rel=1e-3)
    assert found["stress_at"] == "gate-drain of the on switch"


def test_k_just_past_its_bound():
    low, high = bound("branch_var_k")
    assert low is None and high == 0.25
    assert bench.wave_figures(waves(k=0.251))["k"] > high
    assert bench.wave_figures(waves(k=0.249))["k"] < high


def test_low_point_just_past_its_bound():
    low, high = bound("branch_par_x_low")
    assert low == -0.2 and high is None
    # Vx - (1 - k) Vpk = -0.201 with k = 0.2 and Vpk = 0.5
    assert bench.wave_figures(waves(vx=0.199, vpk=0.5))["x_low_v"] == pytest.approx(-0.201)
    assert bench.wave_figures(waves(vx=0.201, vpk=0.5))["x_low_v"] > low


def test_stress_just_past_its_bound():
    low, high = bound("branch_var_stress")
    assert low is None and high == 1.5
    assert bench.wave_figures(waves(on_gate=1.481))["stress_v"] == pytest.approx(1.501, rel=1e-4)
    assert bench.wave_figures(waves(on_gate=1.479))["stress_v"] < high


def test_stress_takes_the_worse_state_in_either_order():
    off_worse = {"off": {"drain-source": 1.4, "gate-source": 0.2, "gate-drain": 1.3},
                 "on": {"drain-source": 0.1, "gate-source": 1.2, "gate-drain": 1.25}}
    on_worse = {"off": {"drain-source": 1.1, "gate-source": 0.2, "gate-drain": 1.0},
                "on": {"drain-source": 0.1, "gate-source": 1.2, "gate-drain": 1.25}}
    assert bench.worst_stress(off_worse) == (1.4, "off", "drain-source")
    assert bench.worst_stress(on_worse) == (1.25, "on", "gate-drain")
    assert bench.worst_stress(dict(reversed(list(off_worse.items())))) == (1.4, "off", "drain-source")


def test_terminal_pair_of_the_peak_in_either_order():
    x, gate = np.array([0.0, 1.3, -0.1]), np.array([0.0, 0.2, 0.3])
    assert max(bench.terminal_peaks(x, gate).items(), key=lambda item: item[1])[0] == "drain-source"
    x, gate = np.array([0.0, 0.3, -0.1]), np.array([1.2, 1.2, 1.2])
    assert max(bench.terminal_peaks(x, gate).items(), key=lambda item: item[1])[0] == "gate-drain"


@pytest.mark.parametrize("cell", ["branch_var", "branch_par"])
def test_x_shift_just_past_its_bounds(cell):
    low, high = bound(f"{cell}_x_shift")
    assert (low, high) == (-10, 10)
    assert bench.x_shift_mv(0.5901, 0.6) == pytest.approx(-9.9) and bench.x_shift_mv(0.5899, 0.6) < low
    assert bench.x_shift_mv(0.6099, 0.6) == pytest.approx(9.9) and bench.x_shift_mv(0.6101, 0.6) > high
    with pytest.raises(spice.SimulationError):
        bench.x_shift_mv(math.nan, 0.6)


def test_a_flat_or_ragged_window_fails():
    flat = waves(vpk=0.0)
    with pytest.raises(spice.SimulationError):
        bench.wave_figures(flat)
    ragged = waves()
    ragged["gate_on"] = ragged["gate_on"][:-3]
    with pytest.raises(spice.SimulationError):
        bench.wave_figures(ragged)
    broken = waves()
    broken["x_off"][10] = math.nan
    with pytest.raises(spice.SimulationError):
        bench.wave_figures(broken)


# saved ngspice output

def test_saved_window_gives_the_figures_of_its_run():
    x, gate = bench.read_window(CASES / "branch_par_off_tt.txt")
    assert len(x) == PERIODS * STEPS
    found = bench.wave_figures({"x_off": x, "gate_off": gate, "x_on": np.zeros_like(x), "gate_on": np.zeros_like(x)})
    assert found["k"] == pytest.approx(0.1830, abs=2e-4)
    assert found["vx_v"] == pytest.approx(0.5993, abs=2e-4)


@pytest.mark.parametrize("name", ["branch_par_off_garbled.txt", "branch_par_off_short.txt", "nokit_missing.txt"])
def test_garbled_short_or_missing_window_fails(name):
    with pytest.raises(spice.SimulationError):
        bench.read_window(CASES / name)


def test_saved_ac_output():
    values = spice.values((CASES / "branch_ac_tt.out").read_text(), bench.PRINTED)
    found = bench.ac_figures(complex(values["zon_re"], values["zon_im"]), complex(values["zoff_re"], values["zoff_im"]))
    assert found["q_on"] == pytest.approx(120.275 / 3.136943, rel=1e-6)
    assert found["c_ratio"] == pytest.approx(441.453 / 120.275, rel=1e-6)
    assert found["con_pf"] == pytest.approx(1e12 / (2 * math.pi * 2e9 * 120.275), rel=1e-6)


@pytest.mark.parametrize("name", ["branch_ac_missing.out", "branch_ac_garbled.out"])
def test_missing_or_garbled_ac_output_fails(name):
    with pytest.raises(spice.SimulationError):
        spice.values((CASES / name).read_text(), bench.PRINTED)


def test_ac_figures_refuse_inductive_or_lossless_impedances():
    with pytest.raises(spice.SimulationError):
        bench.ac_figures(complex(2, 100), complex(20, -400))
    with pytest.raises(spice.SimulationError):
        bench.ac_figures(complex(0, -100), complex(20, -400))
    with pytest.raises(spice.SimulationError):
        bench.ac_figures(complex(2, -100), complex(math.nan, -400))


# hand calculations

def test_on_q_against_omega_c_r(tools, tmp_path):
    """q_on of the extracted branches at tt against 1/(w C R) with R the switch's Ron plus the wiring budget."""
    plan = sizing.read_plan()
    corner = spice.CORNERS["tt"]
    device = sizing.device_figures(corner, tmp_path / "nsw")
    header = tmp_path / "header.spice"
    header.write_text(spice.header(corner))
    w = 2 * math.pi * bench.FREQ
    for bank in ("var", "par"):
        chosen = getattr(plan, bank)
        c = chosen.units * plan.unit_c(device)
        r = device.ron_w / chosen.width + sizing.wire_r(plan, chosen) + sizing.CMIM_SERIES / chosen.units
        deck = spice.render("branch_ac.sp.j2", tmp_path / f"{bank}.sp", header=header,
                            netlist=EXTRACTED / f"branch_{bank}.spice", cell=f"branch_{bank}", freq=bench.FREQ)
        values = spice.values(spice.run(deck), bench.PRINTED)
        found = bench.ac_figures(complex(values["zon_re"], values["zon_im"]),
                                 complex(values["zoff_re"], values["zoff_im"]))
        assert found["q_on"] == pytest.approx(1 / (w * c * r), rel=0.25), bank
        assert found["con_pf"] == pytest.approx(c * 1e12, rel=0.05), bank


def test_k_against_the_capacitive_divider(tools, tmp_path):
    """k of the schematic branch at tt against Cgd / (Cgd + Cgs + Cgb + Cbias) from its operating point."""
    corner = spice.CORNERS["tt"]
    header = tmp_path / "header.spice"
    header.write_text(spice.header(corner))
    netlist = ROOT / "cells" / "branch_par.spice"
    deck = tmp_path / "op.sp"
    names = [f"@n.xdut.xm1.nsg13_lv_nmos[{part}]" for part in ("cgdol", "cgd", "cgsol", "cgs", "cgb")]
    deck.write_text("\n".join([
        "* operating point capacitances of the off switch", f".include {header}", f".include {netlist}",
        "vdd vdd 0 dc {vdd}", "vrf rf 0 dc 0", "xdut rf 0 vdd 0 branch_par",
        ".control", "op"] + [f"let c{index} = {name}" for index, name in enumerate(names)] +
        [f"print {' '.join(f'c{index}' for index in range(len(names)))}", ".endc", ".end"]) + "\n")
    values = spice.values(spice.run(deck), [f"c{index}" for index in range(len(names))])
    cgd = values["c0"] + values["c1"]
    cgs = values["c2"] + values["c3"]
    cgb = values["c4"]
    plan = sizing.read_plan()
    cbias = branch.BIAS["par"]["cbias_units"] * plan.unit_c(sizing.Device("tt", 1.0, 1.0, 1.0))
    divider = cgd / (cgd + cgs + cgb + cbias)

    rfp, _ = sizing.read_swing("tt")
    x, gate, x_dc = bench.transient(tmp_path, header, netlist, "branch_par", "off", rfp, 20)
    k = bench.fundamental(gate, PERIODS) / bench.fundamental(x, PERIODS)
    assert k == pytest.approx(divider, rel=0.15)

    # the DC level of the off X is the divider of Rx and Rx2 from GB at VDD
    sizes = branch.sizes_for(plan, "par")
    assert x_dc == pytest.approx(corner.vdd * sizes.rx2 / (sizes.rx + sizes.rx2), rel=0.01)
