import math

import numpy as np
import pytest

from cahtune import figures, sizing, tpmn

BAND = figures.BAND
W = 2 * math.pi * BAND
NETWORK = figures.Network.of(sizing.read_plan())
AT = figures.index_of(BAND, figures.FREQ)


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
