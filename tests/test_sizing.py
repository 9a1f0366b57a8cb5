import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from cahtune import sizing, sizing_doc, spice, tpmn
from cahtune.benches import switch

ROOT = Path(__file__).resolve().parent.parent
W = 2 * math.pi * sizing.FREQ

# figures of the extracted nsw, rounded, for the cases that need no ngspice
DEVICES = {
    "tt": sizing.Device("tt", 693.4, 0.769e-15, 1.0, 1.547e-15),
    "ss": sizing.Device("ss", 934.3, 0.784e-15, 1.1, 1.488e-15),
    "ff": sizing.Device("ff", 571.6, 0.755e-15, 0.9, 1.610e-15),
}


def extracted_nsw():
    assert sizing.NSW_EXTRACTED.is_file(), "build/extracted/nsw.spice is missing; run make netlists"
    return sizing.NSW_EXTRACTED


def condition(re_zin, corner="tt"):
    c = sizing.Condition(corner, 0.0, 430e-12)
    c.real = [(index, 0, value, 2.0 + index / 10) for index, value in enumerate(re_zin)]
    return c


QUALITY = {"var": 21.0, "par": 19.0}


# margins just either side

@pytest.mark.parametrize("count, lost", [(5, False), (4, True)])
def test_real_codes_just_either_side(count, lost):
    values = [5.0] + [20.0] * (count - 1)
    failures = sizing.margin_failures([condition(values)], QUALITY, QUALITY)
    assert any("real codes" in line for line in failures) is lost


@pytest.mark.parametrize("high, lost", [(3.601 * 5, False), (3.599 * 5, True)])
def test_tuning_ratio_just_either_side(high, lost):
    failures = sizing.margin_failures([condition([5.0, 8.0, 9.0, 10.0, high])], QUALITY, QUALITY)
    assert any("tuning ratio" in line for line in failures) is lost


@pytest.mark.parametrize("value, lost", [(18.001, False), (17.999, True)])
@pytest.mark.parametrize("bank", ["var", "par"])
def test_bit_and_bank_q_just_either_side(value, lost, bank):
    quality = dict(QUALITY, **{bank: value})
    good = [condition([5.0, 8.0, 9.0, 10.0, 20.0])]
    assert any(f"{bank} bit Q" in line for line in sizing.margin_failures(good, quality, QUALITY)) is lost
    assert any(f"{bank} bank Q" in line for line in sizing.margin_failures(good, QUALITY, quality)) is lost


def test_margin_of_nan_q_is_lost():
    good = [condition([5.0, 8.0, 9.0, 10.0, 20.0])]
    assert sizing.margin_failures(good, dict(QUALITY, var=math.nan), QUALITY)


def test_worst_condition_decides():
    good = condition([5.0, 8.0, 9.0, 10.0, 20.0])
    bad = condition([5.0, 8.0, 9.0, 10.0, 15.0], corner="ss")
    for order in ([good, bad], [bad, good]):
        (line,) = sizing.margin_failures(order, QUALITY, QUALITY)
        assert line.startswith("tuning ratio 3.000 at ss")


# picks

def test_lowest_real_code_in_both_orders():
    c = sizing.Condition("tt", 0.0, 430e-12)
    for rows in ([(1, 0, 5.0, 2.9), (6, 2, 4.0, 2.5)], [(6, 2, 4.0, 2.5), (1, 0, 5.0, 2.9)]):
        c.real = rows
        assert c.lowest == (6, 2, 4.0, 2.5) and c.il_lowest == 2.5


def plan():
    return sizing.Plan(430e-12, 12.0, sizing.Bank("var", 15, 1445.0), sizing.Bank("par", 3, 235.0), 3.78e-12)


def candidate(ratio, loss, real=9, width=1445.0):
    p = plan()
    return sizing.Candidate(replace(p, var=replace(p.var, width=width)), 21.0, 18.5, real, ratio, loss)


@pytest.mark.parametrize("first, second, chosen", [
    (candidate(4.2, 2.8), candidate(4.1, 2.8), 0),
    (candidate(4.0, 2.9), candidate(4.5, 3.1), 0),
    (candidate(4.5, 2.8, real=4), candidate(3.7, 2.8), 1),
    (candidate(4.2, 2.8, width=1500.0), candidate(4.2, 2.8), 1),
])
def test_choose_in_both_orders(first, second, chosen):
    expected = (first, second)[chosen]
    assert sizing.choose([first, second]) is expected
    assert sizing.choose([second, first]) is expected


def test_choose_fails_when_no_design_meets_the_margins():
    with pytest.raises(sizing.SizingError, match="no design meets"):
        sizing.choose([candidate(3.5, 2.8), candidate(4.5, 2.8, real=4)])
    with pytest.raises(sizing.SizingError):
        sizing.choose([])


def test_trade_picks_the_greatest_ratio_of_each_target_in_both_orders():
    high, low, unmet = candidate(4.3, 2.9), candidate(4.1, 2.7), candidate(4.9, 2.7, real=3)
    for order in ([high, low, unmet], [unmet, low, high]):
        assert sizing.trade(order) == [(21.0, high)]
    assert sizing.trade([unmet]) == [(21.0, None)]


def test_width_for_q_is_the_least_whole_finger_pair():
    p = plan()
    width = sizing.width_for_q(p, "var", DEVICES["ss"], 21.0)
    assert width % sizing.WIDTH_STEP == 0

    def least_q(value):
        trial = replace(p, var=replace(p.var, width=value))
        return min(sizing.bit_q(sizing.bank_admittance(trial, "var", DEVICES["ss"])[:, 0]))

    assert least_q(width) >= 21.0 > least_q(width - sizing.WIDTH_STEP)


# hand calculations

def test_bit_q_and_range_against_hand_values():
    """Q = 1/(w R (C + Coff)) of a bit, and the bank's C at codes 0 and 7, at ss."""
    p, device = plan(), DEVICES["ss"]
    unit = p.unit_c(device)
    c = p.var.units * unit
    coff = device.coff_w * p.var.width
    r = device.ron_w / p.var.width + sizing.wire_r(p, p.var) + sizing.CMIM_SERIES / p.var.units
    y = sizing.bank_admittance(p, "var", device)[:, 0]

    assert sizing.bit_q(y)[0] == pytest.approx(1 / (W * r * (c + coff)), rel=0.02)
    plate = sizing.PLATE_AREA * 7 * p.var.units * p.side ** 2
    assert sizing.capacitance(y[7]) == pytest.approx(7 * c + plate, rel=0.01)
    assert sizing.capacitance(y[0]) == pytest.approx(7 * c * coff / (c + coff) + plate, rel=0.01)


def test_grid_agrees_with_ngspice(tools, tmp_path):
    """One code of the sizing grid against ngspice on the banks drawn as bit branches."""
    p, device, wiring = plan(), DEVICES["ss"], 0.1e-12
    var, par = 5, 2
    result = sizing.evaluate(p, device, wiring)
    worst, re_zin, loss = sizing.grid(p, device, wiring, [p.l3])

    unit = p.unit_c(device)
    branches = []
    for node, bank, code in (("rfv", p.var, var), ("rfp", p.par, par)):
        for bit, weight in enumerate(sizing.WEIGHTS):
            switch = ({"ron": device.ron_w / (weight * bank.width)} if code >> bit & 1 else
                      {"coff": device.coff_w * weight * bank.width})
            branches.append({"node": node, "c": weight * bank.units * unit,
                             "series": (sizing.wire_r(p, bank) + sizing.CMIM_SERIES / bank.units) / weight,
                             **switch})
    for node, bank in (("rfv", p.var), ("rfp", p.par)):
        branches.append({"node": node, "c": sizing.PLATE_AREA * 7 * bank.units * p.side ** 2})
    branches.append({"node": "rfp", "c": wiring})
    t = p.transformer
    band = sizing.BAND
    deck = spice.render("tpmn_check.sp.j2", tmp_path / "crosscheck.sp", branches=branches, l3=p.l3,
                        r3=W * p.l3 / p.q3, l1=t.l1, l2=t.l2, r1=t.r1, r2=t.r2, km=t.km, c2=p.c2, rl=p.rl,
                        points=len(band), fstart=band[0], fstop=band[-1], index=len(band) // 2)
    found = spice.values(spice.run(deck), ["phase_worst", "re_zin", "p_in", "p_load"])

    assert found["re_zin"] == pytest.approx(re_zin[0, var, par], rel=0.01)
    assert found["phase_worst"] == pytest.approx(worst[0, var, par], abs=0.1)
    assert -10 * math.log10(found["p_load"] / found["p_in"]) == pytest.approx(loss[0, var, par], abs=0.02)
    assert (var, par) in [(row[0], row[1]) for row in result.real]


# device figures

def output(ron="6.93", coff="7.69e-14", cgate="1.547e-13"):
    return f"ron_dc = {ron}\ncoff = {coff}\ncgate_on = {cgate}\n"


def test_device_from_output():
    device = sizing.device_from_output(spice.CORNERS["ss"], output(), 100.0)
    assert device.ron_w == pytest.approx(693.0) and device.coff_w == pytest.approx(0.769e-15)
    assert device.cap_scale == 1.1 and device.cgate_w == pytest.approx(1.547e-15)


@pytest.mark.parametrize("text", [output(ron="nan"), output(coff="-7e-14"), "ron_dc = 6.9\ncoff = 7e-14\n",
                                  output(ron="6.9.3"), ""])
def test_device_from_missing_or_garbled_output_fails(text):
    with pytest.raises((sizing.SizingError, spice.SimulationError)):
        sizing.device_from_output(spice.CORNERS["tt"], text, 100.0)


def test_device_at_an_unknown_cap_corner_fails():
    with pytest.raises(sizing.SizingError):
        sizing.device_from_output(replace(spice.CORNERS["tt"], cap="nokit"), output(), 100.0)


def test_device_figures_without_a_netlist_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="make netlists"):
        sizing.device_figures(spice.CORNERS["tt"], tmp_path, tmp_path / "absent.spice")


@pytest.mark.parametrize("reader, text", [
    (sizing.nsw_width, ""),
    (sizing.nsw_width, "XM1 D G S B sg13_lv_nmos l=0.13u\n"),
    (sizing.nsw_width, "XM1 D G S B sg13_lv_nmos w=100u\nXM2 D G S B sg13_lv_nmos w=5u\n"),
    (sizing.read_plan, ""),
    (sizing.read_plan, "l3 = 4.3e-10\n"),
    (sizing.read_plan, "l3 = [\n"),
])
def test_missing_or_garbled_file_fails(tmp_path, reader, text):
    path = tmp_path / "input"
    path.write_text(text)
    with pytest.raises(sizing.SizingError):
        reader(path)
    with pytest.raises(sizing.SizingError):
        reader(tmp_path / "absent")


def test_nsw_width_of_the_schematic():
    assert sizing.nsw_width() == 100.0


@pytest.mark.parametrize("build", [
    lambda: sizing.Device("tt", math.nan, 1e-15, 1.0),
    lambda: sizing.Device("tt", 700.0, -1e-15, 1.0),
    lambda: sizing.Bank("var", 0, 100.0),
    lambda: sizing.Bank("var", 1.5, 100.0),
    lambda: sizing.Bank("var", 2, "wide"),
    lambda: sizing.Plan(430e-12, 80.0, sizing.Bank("var", 1, 5.0), sizing.Bank("par", 1, 5.0), 3.78e-12),
    lambda: sizing.Plan(-1.0, 12.0, sizing.Bank("var", 1, 5.0), sizing.Bank("par", 1, 5.0), 3.78e-12),
])
def test_garbled_values_fail(build):
    with pytest.raises(sizing.SizingError):
        build()


def test_check_reports_a_lost_margin(monkeypatch):
    assert sizing.check(plan(), DEVICES).failures == []
    monkeypatch.setattr(sizing, "BIT_Q_MIN", 30.0)
    failures = sizing.check(plan(), DEVICES).failures
    assert [line.split(" at ")[0] for line in failures] == ["var bit Q 21.02", "par bit Q 18.51"]


def test_check_without_a_corner_fails():
    with pytest.raises(sizing.SizingError, match="ff"):
        sizing.check(plan(), {name: DEVICES[name] for name in ("tt", "ss")})


def test_bit_q_of_a_misshapen_bank_fails():
    with pytest.raises(sizing.SizingError):
        sizing.bit_q(np.ones(7, dtype=complex))




def test_plan_file_round_trip(tmp_path):
    sizing.write_plan(plan(), tmp_path / "plan.toml")
    assert sizing.read_plan(tmp_path / "plan.toml") == plan()


# the committed plan

def test_device_figures_agree_with_the_switch_bench(tools, tmp_path):
    """Ron from the operating point against Re(Z) at 2 GHz, and the same Coff, on the extracted nsw at tt."""
    netlist = extracted_nsw()
    device = sizing.device_figures(spice.CORNERS["tt"], tmp_path / "device", netlist)
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.CORNERS["tt"]))
    lines = switch.report(switch.simulate(tmp_path, header, netlist))
    bench = spice.values("\n".join(lines), ["ron_ohm", "coff_ff"])
    assert device.ron_w / 100 == pytest.approx(bench["ron_ohm"], rel=0.05)
    assert device.coff_w * 100 * 1e15 == pytest.approx(bench["coff_ff"], rel=0.02)


def test_committed_plan_and_document_equal_a_fresh_run(tools, tmp_path):
    netlist = extracted_nsw()
    status = sizing_doc.main(["--dir", str(tmp_path / "run"), "--netlist", str(netlist),
                              "--plan", str(tmp_path / "plan.toml"), "--doc", str(tmp_path / "sizing.md")])
    assert status == 0
    assert (tmp_path / "plan.toml").read_text() == sizing.PLAN_FILE.read_text()
    assert (tmp_path / "sizing.md").read_text() == sizing.DOC.read_text()


def test_committed_plan_holds_its_margins(tools, tmp_path):
    report = sizing.check(sizing.read_plan(), sizing.measure(tmp_path, extracted_nsw()))
    assert report.failures == []
    real, ratio, loss = report.worst
    assert real >= sizing.REAL_CODES_MIN and ratio >= sizing.TUNING_RATIO_MIN
    assert min(report.bit_q.values()) >= sizing.BIT_Q_MIN


def test_transformer_of_the_plan_is_the_thesis_one():
    assert sizing.read_plan().c2 == pytest.approx(tpmn.optimum_c2(tpmn.PLAN_TRANSFORMER, 50.0, 2e9)[0])


# swing at 10 dBm

def test_rfv_ratio_against_the_current_into_l3():
    """V(RFV) = V(RFP) - I(L3) Z3 with 1 V at RFP, I(L3) = Yin - Ypar from network()."""
    p, device = plan(), DEVICES["tt"]
    y_var = sizing.bank_admittance(p, "var", device)[3]
    y_par = sizing.bank_admittance(p, "par", device)[5]
    zin, _ = tpmn.network(p.transformer, p.c2, p.rl, sizing.FREQ, p.l3, p.q3, y_var, y_par)
    w = 2 * math.pi * sizing.FREQ
    z3 = w * p.l3 / p.q3 + 1j * w * p.l3
    expected = 1 - (1 / zin - y_par) * z3
    ratio = tpmn.rfv_ratio(p.transformer, p.c2, p.rl, sizing.FREQ, p.l3, p.q3, y_var)
    assert complex(np.ravel(ratio)[0]) == pytest.approx(complex(np.ravel(expected)[0]), rel=1e-9)


def test_swing_against_the_available_power():
    """At a real code Zin is nearly real, so V(RFP) is close to sqrt(2 P Re(Zin)) for 10 mW."""
    found = sizing.swing(plan(), DEVICES["tt"])
    assert found.rfp == pytest.approx(math.sqrt(2 * 10e-3 * found.re_zin), rel=0.02)
    assert 0 < found.rfv < found.rfp


def test_swing_round_trip_and_bad_tables(tmp_path):
    found = sizing.swing(plan(), DEVICES["ss"])
    path = tmp_path / "plan.toml"
    sizing.write_plan(plan(), path, [found])
    assert sizing.read_swing("ss", path) == (round(found.rfp, 4), round(found.rfv, 4))
    with pytest.raises(sizing.SizingError):
        sizing.read_swing("tt", path)
    for text in ("[swing.ss]\nrfp = 0.6\n", "[swing.ss]\nrfp = 0.6\nrfv = -0.4\n", "[swing.ss]\nrfp = 'x'\nrfv = 0.4\n",
                 "[swing.ss\n"):
        path.write_text(text)
        with pytest.raises(sizing.SizingError):
            sizing.read_swing("ss", path)
    with pytest.raises(sizing.SizingError):
        sizing.read_swing("ss", tmp_path / "nokit_plan.toml")


def test_swing_code_round_trip_and_bad_tables(tmp_path):
    found = sizing.swing(plan(), DEVICES["ss"])
    path = tmp_path / "plan.toml"
    sizing.write_plan(plan(), path, [found])
    assert sizing.read_swing_code("ss", path) == (found.var, found.par)
    with pytest.raises(sizing.SizingError):
        sizing.read_swing_code("tt", path)
    for text in ("[swing.ss]\nvar = 0\n", "[swing.ss]\nvar = 0\npar = 8\n", "[swing.ss]\nvar = -1\npar = 6\n",
                 "[swing.ss]\nvar = 0.5\npar = 6\n", "[swing.ss]\nvar = true\npar = 6\n", "[swing.ss\n"):
        path.write_text(text)
        with pytest.raises(sizing.SizingError):
            sizing.read_swing_code("ss", path)


def test_committed_plan_names_a_code_at_each_corner():
    assert sizing.read_swing_code("tt") == (0, 7)
    assert sizing.read_swing_code("ss") == (0, 6)
    assert sizing.read_swing_code("ff") == (1, 6)


@pytest.mark.parametrize("rows", [[(0, 7, 19.0, 2.2), (3, 2, 9.0, 2.4)], [(3, 2, 9.0, 2.4), (0, 7, 19.0, 2.2)]])
def test_swing_takes_the_code_of_highest_re_zin_in_either_order(rows, monkeypatch):
    condition = sizing.Condition("tt", 0.0, plan().l3, list(rows))
    monkeypatch.setattr(sizing, "evaluate", lambda *args, **kwargs: condition)
    found = sizing.swing(plan(), DEVICES["tt"])
    assert (found.var, found.par) == (0, 7)


def test_swing_without_a_real_code_fails(monkeypatch):
    monkeypatch.setattr(sizing, "evaluate", lambda *args, **kwargs: sizing.Condition("tt", 0.0, plan().l3, []))
    with pytest.raises(sizing.SizingError):
        sizing.swing(plan(), DEVICES["tt"])
