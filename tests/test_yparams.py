import numpy as np
import pytest
import skrf

from cahtune import yparams
from cahtune.yparams import DataError

FREQUENCY = skrf.Frequency(1, 3, 201, "ghz")
OMEGA = 2 * np.pi * FREQUENCY.f


def one_port(z):
    return skrf.Network(frequency=FREQUENCY, y=(1 / z)[:, None, None])


RL = one_port(0.5 + 1j * OMEGA * 400e-12)
RC = one_port(0.2 + 1 / (1j * OMEGA * 2e-12))


def test_series_rl_gives_its_l_and_q():
    freq, inductance, quality = yparams.inductor(RL)
    assert freq == pytest.approx(FREQUENCY.f, rel=1e-12)
    assert inductance == pytest.approx(np.full(freq.size, 400e-12), rel=1e-9)
    assert quality == pytest.approx(OMEGA * 400e-12 / 0.5, rel=1e-9)


def test_series_rc_gives_its_c_and_q():
    freq, capacitance, quality = yparams.capacitor(RC)
    assert capacitance == pytest.approx(np.full(freq.size, 2e-12), rel=1e-9)
    assert yparams.at(freq, quality, 2e9) == pytest.approx(1 / (2 * np.pi * 2e9 * 0.2 * 2e-12), rel=1e-9)


def test_swapped_convention_gives_negative_values():
    _, inductance, quality = yparams.inductor(RC)
    assert np.all(inductance < 0) and np.all(quality < 0)
    _, capacitance, quality = yparams.capacitor(RL)
    assert np.all(capacitance < 0) and np.all(quality < 0)


def test_lossless_point_has_infinite_q():
    _, _, quality = yparams.inductor_from_y([1e9, 2e9], 1 / np.array([-0.0 + 2j, 0.1 + 4j]))
    assert quality[0] == np.inf and quality[1] == pytest.approx(40)


def test_resistive_point_has_no_capacitance():
    with pytest.raises(DataError, match="C is undefined"):
        yparams.capacitor_from_y([1e9, 2e9], [0.1 + 0.1j, 0.2 + 0j])


@pytest.mark.parametrize("freq, y11, match", [
    (None, None, "not numeric"),
    ([], [], "non-empty 1-D"),
    ([1e9, 2e9], [1j], "1 values of y11 for 2"),
    ([1e9, 2e9], [[1j, 2j]], "non-empty 1-D"),
    ([1e9, 2e9], [1j, np.nan], "non-finite"),
    ([0.0, 2e9], [1j, 2j], "strictly positive"),
    ([-1e9, 2e9], [1j, 2j], "strictly positive"),
    ([2e9, 1e9], [1j, 2j], "increasing"),
    ("1e9 2e9", [1j, 2j], "not numeric"),
    ([1e9, 2e9], [1j, 0], "open port"),
])
def test_bad_arrays_fail(freq, y11, match):
    with pytest.raises(DataError, match=match):
        yparams.inductor_from_y(freq, y11)
    with pytest.raises(DataError, match=match):
        yparams.capacitor_from_y(freq, y11)


@pytest.mark.parametrize("network, match", [
    (None, "not a scikit-rf network"),
    ("dut.s1p", "not a scikit-rf network"),
    (skrf.Network(), "no ports or no frequency points"),
    (skrf.Network(frequency=FREQUENCY, s=np.full((201, 1, 1), np.nan)), "non-finite"),
    (skrf.Network(frequency=FREQUENCY, s=np.zeros((201, 2, 2))), "2-port"),
])
def test_bad_networks_fail(network, match):
    with pytest.raises(DataError, match=match):
        yparams.inductor(network)
    with pytest.raises(DataError, match=match):
        yparams.capacitor(network)


def test_y11_of_takes_port_one_of_a_two_port():
    freq, y11 = yparams.y11_of(skrf.Network(frequency=FREQUENCY, s=np.zeros((201, 2, 2))))
    assert freq.size == 201 and y11 == pytest.approx(np.full(201, 1 / 50), rel=1e-12)


def test_at_inside_and_outside_the_data():
    freq, inductance, _ = yparams.inductor(RL)
    assert yparams.at(freq, inductance, freq[0]) == pytest.approx(400e-12, rel=1e-9)
    assert yparams.at(freq, inductance, freq[-1] * (1 - 1e-12)) == pytest.approx(400e-12, rel=1e-9)
    for f in (freq[0] * (1 - 1e-12), freq[-1] * (1 + 1e-12), np.nan):
        with pytest.raises(DataError, match="outside the data"):
            yparams.at(freq, inductance, f)
    with pytest.raises(DataError, match="not a number"):
        yparams.at(freq, inductance, "2e9")


def test_capacitor_at_one_frequency_of_many_admittances():
    z = np.array([[0.2 + 1 / (1j * OMEGA[100] * 2e-12), 0.1 + 1 / (1j * OMEGA[100] * 5e-12)]])
    capacitance, quality = yparams.capacitor_at(FREQUENCY.f[100], 1 / z)
    assert capacitance == pytest.approx(np.array([[2e-12, 5e-12]]), rel=1e-9)
    assert quality[0, 1] == pytest.approx(1 / (OMEGA[100] * 0.1 * 5e-12), rel=1e-9)
    for bad in ([], [np.nan], [0.0]):
        with pytest.raises(DataError):
            yparams.capacitor_at(2e9, bad)
