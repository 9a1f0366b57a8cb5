import math
from pathlib import Path

import numpy as np
import pytest

from cahtune import figures, sizing, tpmn

BAND = figures.BAND
W = 2 * math.pi * BAND
NETWORK = figures.Network.of(sizing.read_plan())
AT = figures.index_of(BAND, figures.FREQ)
CASES = Path(__file__).resolve().parent / "cases"


def series(c, q):
    """Admittance over the band of C in series with the R that gives Q at 2 GHz."""
    r = 1 / (2 * math.pi * figures.FREQ * c * q)
    return 1 / (r + 1 / (1j * W * c))


def synthetic(c_var=None, c_par=None, q_var=None, q_par=None, coupling=1e-4):
    """Two-port Y (8, F, 2, 2) of banks of series RC at the codes k/k, near the plan's ranges."""
    c_var = np.linspace(6e-12, 23e-12, 8) if c_var is None else np.asarray(c_var)
    c_par = np.linspace(1.2e-12, 4.6e-12, 8) if c_par is None else np.asarray(c_par)
    q_var = [25.0] * 8 if q_var is None else q_var
    q_par = [30.0] * 8 if q_par is None else q_par
    y = np.zeros((8, BAND.size, 2, 2), dtype=complex)
    for code in range(8):
        y[code, :, 0, 0] = series(c_var[code], q_var[code])
        y[code, :, 1, 1] = series(c_par[code], q_par[code])
        y[code, :, 0, 1] = y[code, :, 1, 0] = coupling
    return y


def steps_to_c(steps, start=6e-12, lsb=2e-12):
    return start + lsb * np.concatenate([[0.0], np.cumsum(steps)])


# composition

def test_compose_takes_each_port_from_its_own_code_and_the_mean_coupling():
    y = np.zeros((8, 3, 2, 2), dtype=complex)
    for code in range(8):
        y[code, :, 0, 0] = 1 + code
        y[code, :, 1, 1] = 10 + code
        y[code, :, 0, 1] = 100 + code
        y[code, :, 1, 0] = 200 + code
    composed = figures.compose(y)
    assert composed.shape == (8, 8, 3, 2, 2)
    assert composed[5, 2, 0, 0, 0] == 6 and composed[5, 2, 0, 1, 1] == 12
    assert composed[2, 5, 0, 0, 0] == 3 and composed[2, 5, 0, 1, 1] == 15
    mean = (105 + 205 + 102 + 202) / 4
    assert composed[5, 2, 0, 0, 1] == composed[5, 2, 0, 1, 0] == mean


def test_network_with_no_coupling_equals_the_shunt_model():
    y = synthetic(coupling=0.0)
    composed = figures.compose(y)
    zin, loss = figures.network_zin(NETWORK, BAND, composed[3, 4])
    expected, expected_loss = tpmn.network(NETWORK.transformer, NETWORK.c2, NETWORK.rl, BAND, NETWORK.l3,
                                           NETWORK.q3, y[3, :, 0, 0], y[4, :, 1, 1])
    assert np.allclose(zin, expected, rtol=1e-12)
    assert np.allclose(loss, expected_loss, rtol=1e-12)


def test_coupling_moves_zin_both_ways_by_sign():
    y = synthetic(coupling=0.0)
    base, _ = figures.network_zin(NETWORK, BAND, figures.compose(y)[3, 4])
    for sign in (1, -1):
        moved, _ = figures.network_zin(NETWORK, BAND, figures.compose(synthetic(coupling=sign * 1e-3))[3, 4])
        assert abs(moved[AT] - base[AT]) > 1e-3 * abs(base[AT])


# real codes and phase

def phased(edge_deg, edge=0, rest_deg=1.0):
    angles = np.full(BAND.size, rest_deg)
    angles[edge] = edge_deg
    return 10 * np.exp(1j * np.radians(angles))


@pytest.mark.parametrize("edge", [0, -1])
@pytest.mark.parametrize("angle, real", [(7.99, True), (8.01, False), (-7.99, True), (-8.01, False)])
def test_a_code_is_real_only_within_8_degrees_at_each_band_edge(edge, angle, real):
    worst = figures.worst_phase(phased(angle, edge), BAND)
    assert figures.real_mask(worst) == real


def test_worst_phase_is_the_greatest_over_frequency_in_both_orders():
    rising = 10 * np.exp(1j * np.radians(np.linspace(1.0, 6.0, BAND.size)))
    falling = 10 * np.exp(1j * np.radians(np.linspace(6.0, 1.0, BAND.size)))
    assert figures.worst_phase(rising, BAND) == pytest.approx(6.0)
    assert figures.worst_phase(falling, BAND) == pytest.approx(6.0)


def test_phase_outside_the_band_does_not_count():
    freq = np.append(BAND, 2.5e9)
    zin = np.append(phased(2.0), 10 * np.exp(1j * np.radians(40.0)))
    assert figures.worst_phase(zin, freq) == pytest.approx(2.0)


def test_a_band_point_missing_fails():
    with pytest.raises(figures.FigureError, match="no single point"):
        figures.worst_phase(phased(2.0)[:-1], BAND[:-1])


# tuning ratio

def test_tuning_ratio_is_one_with_exactly_one_real_code():
    assert figures.tuning_ratio([12.0]) == 1.0
    assert figures.tuning_ratio([]) == 1.0


def test_tuning_ratio_in_both_orders():
    assert figures.tuning_ratio([5.0, 20.0, 10.0]) == pytest.approx(4.0)
    assert figures.tuning_ratio([20.0, 10.0, 5.0]) == pytest.approx(4.0)


@pytest.mark.parametrize("values", [[0.0, 10.0], [-3.0, 10.0], [math.nan, 10.0]])
def test_tuning_ratio_refuses_a_non_positive_resistance(values):
    with pytest.raises(figures.FigureError):
        figures.tuning_ratio(values)


# bank and bit Q

def test_bank_q_of_a_series_rc_is_its_own_q():
    y = synthetic(q_var=[20.0] * 8, q_par=[33.0] * 8)
    assert figures.bank_q(BAND, y, "var") == pytest.approx(20.0, rel=1e-9)
    assert figures.bank_q(BAND, y, "par") == pytest.approx(33.0, rel=1e-9)


def test_bit_q_of_an_ideal_bank_with_lossy_bits():
    """Each bit adds its own lossy branch to a base that does not change with the code."""
    y = synthetic(c_var=[6e-12] * 8)
    bits = {1: 21.0, 2: 17.0, 4: 26.0}
    for weight, q in bits.items():
        for code in range(8):
            if code & weight:
                y[code, :, 0, 0] += series(weight * 1e-12, q)
    found = figures.bit_qs(BAND, y)[:3]
    assert found == pytest.approx([21.0, 17.0, 26.0], rel=0.02)


@pytest.mark.parametrize("low_bit", [1, 4])
def test_least_bit_q_is_found_in_either_bank(low_bit):
    y = synthetic(q_var=[30.0] * 8, q_par=[30.0] * 8, coupling=0.0)
    port = figures.PORT["var" if low_bit < 3 else "par"]
    weight = figures.WEIGHTS[low_bit % 3]
    for code in range(8):
        if code & weight:
            y[code, :, port, port] += series(0.5e-12, 4.0)
    index, value = figures.least(figures.bit_qs(BAND, y))
    assert index == low_bit and value < 25


def test_least_picks_the_least_in_both_orders():
    assert figures.least([20.0, 14.0, 30.0]) == (1, 14.0)
    assert figures.least([30.0, 14.0, 20.0][::-1]) == (1, 14.0)
    assert figures.least([14.0, 20.0]) == (0, 14.0)
    with pytest.raises(figures.FigureError):
        figures.least([])
    with pytest.raises(figures.FigureError):
        figures.least([20.0, math.nan])


# step error

@pytest.mark.parametrize("step, error", [(1.51, 0.51), (1.49, 0.49)])
def test_step_error_just_either_side_of_half_an_lsb(step, error):
    c = steps_to_c([1, 1, 1, step, 2 - step, 1, 1])
    found = figures.step_errors(c)
    assert found.max() == pytest.approx(error, abs=1e-9)
    assert int(np.argmax(found)) + 1 in (4, 5)


@pytest.mark.parametrize("bank", ["var", "par"])
def test_worst_step_is_taken_over_both_banks(bank):
    even = steps_to_c([1] * 7)
    uneven = steps_to_c([1, 1, 1.3, 0.8, 0.9, 1, 1])
    slightly = steps_to_c([1, 1, 1, 1, 1.1, 0.9, 1])
    c_var, c_par = (uneven, slightly * 0.2) if bank == "var" else (slightly, uneven * 0.2)
    found = figures.figures(BAND, synthetic(c_var=c_var, c_par=c_par), NETWORK)
    assert found.cap_dnl == pytest.approx(0.3, abs=1e-6)
    assert found.worst_step == (bank, 3)
    assert figures.step_errors(even).max() < 1e-9


def test_step_error_of_a_bank_that_does_not_tune_is_refused():
    with pytest.raises(figures.FigureError, match="no LSB"):
        figures.step_errors([5e-12] * 8)
    with pytest.raises(figures.FigureError):
        figures.step_errors([5e-12] * 7)


def test_a_bank_out_of_order_gives_a_large_step_error():
    found = figures.step_errors(np.array([6, 8, 7, 9, 10, 11, 12, 5]) * 1e-12)
    assert found.max() > 0.5


# loss and its code

def test_loss_code_is_the_real_code_of_greatest_loss_in_both_orders():
    worst = np.full((8, 8), 20.0)
    loss = np.full((8, 8), 9.0)
    worst[1, 2] = worst[6, 5] = 3.0
    loss[1, 2], loss[6, 5] = 2.5, 2.9
    assert figures.loss_code(worst, loss) == ((6, 5), False)
    loss[1, 2], loss[6, 5] = 2.9, 2.5
    assert figures.loss_code(worst, loss) == ((1, 2), False)


def test_loss_code_without_a_real_code_is_the_least_worst_phase():
    worst = np.full((8, 8), 30.0)
    worst[4, 1] = 9.5
    worst[2, 7] = 12.0
    assert figures.loss_code(worst, np.zeros((8, 8))) == ((4, 1), True)
    worst[2, 7] = 9.0
    assert figures.loss_code(worst, np.zeros((8, 8))) == ((2, 7), True)


def test_loss_code_refuses_a_wrong_shape():
    with pytest.raises(figures.FigureError):
        figures.loss_code(np.zeros((8, 7)), np.zeros((8, 7)))


# whole set

def test_figures_of_a_plan_like_bank():
    found = figures.figures(BAND, synthetic(), NETWORK)
    assert found.real_codes == len(found.real) >= 4
    assert found.tuning_ratio == pytest.approx(max(r[2] for r in found.real) / min(r[2] for r in found.real))
    assert found.q_var == pytest.approx(25.0, rel=1e-6) and found.q_par == pytest.approx(30.0, rel=1e-6)
    assert found.cap_dnl < 1e-6
    assert not found.stand_in
    assert found.il_db == max(r[4] for r in found.real)


def test_a_bank_with_no_real_code_still_gives_figures():
    y = synthetic(c_var=np.linspace(60e-12, 80e-12, 8))
    found = figures.figures(BAND, y, NETWORK)
    assert found.real_codes == 0 and found.tuning_ratio == 1.0 and found.stand_in
    assert math.isfinite(found.il_db)


@pytest.mark.parametrize("change", ["shape", "nan", "frequency"])
def test_bank_data_that_is_wrong_fails(change):
    y = synthetic()
    freq = BAND.copy()
    if change == "shape":
        y = y[:7]
    elif change == "nan":
        y[3, 4, 0, 0] = np.nan
    else:
        freq = freq[::-1]
    with pytest.raises(figures.FigureError):
        figures.figures(freq, y, NETWORK)


# figure of merit

def lossy_bank(q_bits, c_bits=(1e-12, 2e-12, 4e-12), base=1.5e-12):
    """Y11 over the band of a lossless base with one series RC a bit, (8, F), each bit of its own Q."""
    y = np.zeros((8, BAND.size), dtype=complex)
    for code in range(8):
        y[code] = 1j * W * base
        for bit, (c, q) in enumerate(zip(c_bits, q_bits)):
            if code >> bit & 1:
                y[code] += series(c, q)
    return y


def bank_pair(q_var, q_par, c_var=(2.5e-12, 5e-12, 10e-12), c_par=(0.5e-12, 1e-12, 2e-12)):
    y = np.zeros((8, BAND.size, 2, 2), dtype=complex)
    y[:, :, 0, 0] = lossy_bank(q_var, c_var, base=6e-12)
    y[:, :, 1, 1] = lossy_bank(q_par, c_par, base=1.3e-12)
    return y


def merit_by_hand(y11):
    """Least Im/Re of the step of each bit at 2 GHz, times the series-equivalent C(7)/C(0) - 1."""
    at = y11[:, AT]
    steps = [at[weight] - at[0] for weight in (1, 2, 4)]
    q = min(step.imag / step.real for step in steps)
    c = -1 / (2 * math.pi * figures.FREQ * np.imag(1 / at))
    return q * (c[7] / c[0] - 1)


def test_merit_against_a_hand_calculation_of_a_synthetic_bank():
    y = bank_pair((24.0, 21.0, 19.0), (30.0, 28.0, 35.0))
    assert figures.merit(BAND, y, "var") == pytest.approx(merit_by_hand(y[:, :, 0, 0]), rel=1e-9)
    assert figures.merit(BAND, y, "par") == pytest.approx(merit_by_hand(y[:, :, 1, 1]), rel=1e-9)
    # the least bit Q of the Cvar bank is its MSB's 19, its ratio near 1 + 17.5/6
    assert 19.0 * 2.5 < figures.merit(BAND, y, "var") < 19.0 * 3.1


def test_merit_of_the_recorded_sparam_case_by_hand():
    from cahtune.benches import sparam
    rows = np.array([[float(word) for word in line.split()]
                     for line in (CASES / "sparam_tt.data").read_text().splitlines() if line.strip()])
    table = rows.reshape(8, BAND.size, 14)
    y11 = table[:, :, 3] + 1j * table[:, :, 4]
    y22 = table[:, :, 12] + 1j * table[:, :, 13]
    y = sparam.read_data((CASES / "sparam_tt.data").read_text())
    assert figures.merit(BAND, y, "var") == pytest.approx(merit_by_hand(y11), rel=1e-9)
    assert figures.merit(BAND, y, "par") == pytest.approx(merit_by_hand(y22), rel=1e-9)
    found = figures.figures(BAND, y, NETWORK)
    assert (found.fom_var, found.fom_par) == (figures.merit(BAND, y, "var"), figures.merit(BAND, y, "par"))


@pytest.mark.parametrize("order", ["var low", "par low"])
def test_merit_keeps_each_bank_to_its_own_port(order):
    low, high = (18.0, 18.0, 18.0), (30.0, 30.0, 30.0)
    y = bank_pair(low, high) if order == "var low" else bank_pair(high, low)
    var, par = figures.merit(BAND, y, "var"), figures.merit(BAND, y, "par")
    ratio_var = merit_by_hand(y[:, :, 0, 0]) / min(low if order == "var low" else high)
    ratio_par = merit_by_hand(y[:, :, 1, 1]) / min(high if order == "var low" else low)
    assert var == pytest.approx((18.0 if order == "var low" else 30.0) * ratio_var, rel=1e-9)
    assert par == pytest.approx((30.0 if order == "var low" else 18.0) * ratio_par, rel=1e-9)


@pytest.mark.parametrize("bits", [(16.0, 25.0, 30.0), (30.0, 25.0, 16.0)])
def test_merit_takes_the_least_bit_in_both_orders(bits):
    y = bank_pair(bits, (30.0, 30.0, 30.0))
    c = -1 / (2 * math.pi * figures.FREQ * np.imag(1 / y[:, AT, 0, 0]))
    assert figures.merit(BAND, y, "var") == pytest.approx(16.0 * (c[7] / c[0] - 1), rel=1e-9)


def aimed(target):
    """A bank pair whose Cvar figure of merit is target, by scaling every bit Q."""
    from scipy import optimize

    def off(q):
        return figures.merit(BAND, bank_pair((q, q, q), (30.0, 30.0, 30.0)), "var") - target
    q = optimize.brentq(off, 5.0, 60.0, xtol=1e-12)
    return bank_pair((q, q, q), (30.0, 30.0, 30.0))


@pytest.mark.parametrize("target, verdict", [(64.99, "is under"), (65.01, "reaches")])
def test_merit_just_under_and_just_over_the_aim(target, verdict):
    value = figures.merit(BAND, aimed(target), "var")
    assert value == pytest.approx(target, abs=1e-6)
    assert f"which {verdict} the aim of 65" in figures.merit_note("var", value)


def test_merit_of_a_bank_without_capacitance_at_code_0_fails():
    y = bank_pair((20.0, 20.0, 20.0), (30.0, 30.0, 30.0))
    y[0, :, 0, 0] = 1e-3
    with pytest.raises(figures.FigureError):
        figures.merit(BAND, y, "var")
    with pytest.raises(figures.FigureError):
        figures.merit_note("var", math.nan)
