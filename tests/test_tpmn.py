import math

import pytest

from cahtune import spice, tpmn

T = tpmn.PLAN_TRANSFORMER
RL = 50.0
FREQ = 2e9
W = 2 * math.pi * FREQ
Q3 = 10.0
C2, _ = tpmn.optimum_c2(T, RL, FREQ)
NAMES = ["re_zin", "im_zin", "re_zx", "im_zx", "p_in", "p_x", "p_load"]


def simulate(folder, l3, cvar, cpar):
    branches = [{"node": "rfv", "c": cvar}, {"node": "rfp", "c": cpar}]
    deck = spice.render("tpmn_check.sp.j2", folder / "tpmn_check.sp", l1=T.l1, l2=T.l2, r1=T.r1, r2=T.r2,
                        km=T.km, c2=C2, rl=RL, l3=l3, r3=W * l3 / Q3, branches=branches,
                        points=3, fstart=0.99 * FREQ, fstop=1.01 * FREQ, index=1)
    return spice.values(spice.run(deck), NAMES)


def loss_db(power_in, power_load):
    return -10 * math.log10(power_load / power_in)


def parallel(z):
    y = 1 / z
    return 1 / y.real, -1 / (W * y.imag)


# ngspice against tpmn

@pytest.mark.parametrize("l3, cvar", [
    (440e-12, 1e-12), (440e-12, 8e-12), (440e-12, 16e-12), (440e-12, 25e-12), (200e-12, 20e-12),
])
def test_pi_sweep_agrees_with_ngspice(tools, tmp_path, l3, cvar):
    (row,) = tpmn.pi_sweep(T, C2, RL, FREQ, l3, Q3, cvar)
    if l3 == 200e-12:
        assert row["cpar"] < 0
    found = simulate(tmp_path, l3, cvar, row["cpar"])

    assert found["re_zin"] == pytest.approx(row["re_zin"], rel=0.01)
    assert abs(found["im_zin"]) <= 0.01 * abs(complex(found["re_zin"], found["im_zin"]))
    assert loss_db(found["p_in"], found["p_load"]) == pytest.approx(row["il_db"], abs=0.02)


def test_reduce_agrees_with_ngspice(tools, tmp_path):
    reduced = tpmn.reduce(T, C2, RL, FREQ)
    found = simulate(tmp_path, 440e-12, 0.0, 0.0)
    r_par, l_par = parallel(complex(found["re_zx"], found["im_zx"]))

    assert r_par == pytest.approx(reduced.r_par, rel=0.01)
    assert l_par == pytest.approx(reduced.l_par, rel=0.01)
    assert loss_db(found["p_x"], found["p_load"]) == pytest.approx(reduced.il_db, abs=0.02)


# tpmn alone

def test_optimum_c2_is_the_peak_of_m():
    c2, il_db = tpmn.optimum_c2(T, RL, FREQ)
    best = tpmn.reduce(T, c2, RL, FREQ)
    assert c2 == pytest.approx(3.78e-12, abs=0.01e-12)
    assert il_db == best.il_db
    for scale in (0.9, 1.1):
        assert best.m >= tpmn.reduce(T, c2 * scale, RL, FREQ).m


@pytest.mark.parametrize("c2", [1e-12, 3.77e-12, 4.5e-12])
def test_reduce_equals_the_exact_impedance(c2):
    reduced = tpmn.reduce(T, c2, RL, FREQ)
    z, _, _ = tpmn.transformer_impedance(T, c2, RL, FREQ)
    r_par, l_par = parallel(complex(z))
    assert reduced.r_par == pytest.approx(r_par, rel=1e-9)
    assert reduced.l_par == pytest.approx(l_par, rel=1e-9)


def rows(*pairs):
    return [{"cvar": cvar, "re_zin": 5.0, "cpar": cpar, "il_db": 2.0} for cvar, cpar in pairs]


def test_negative_span():
    pairs = [(1e-12, 2e-12), (12e-12, -0.2e-12), (20e-12, -9e-12), (25e-12, 1e-12)]
    assert tpmn.negative_span(rows(*pairs)) == (12e-12, 20e-12)
    assert tpmn.negative_span(rows(*reversed(pairs))) == (12e-12, 20e-12)
    assert tpmn.negative_span(rows((1e-12, 2e-12), (25e-12, 0.0))) is None


@pytest.mark.parametrize("change", [
    {"l1": math.nan}, {"l2": -1.25e-9}, {"km": 1.0}, {"km": 0.0}, {"r1": "0.7"},
])
def test_bad_transformer_fails(change):
    values = dict(l1=T.l1, l2=T.l2, r1=T.r1, r2=T.r2, km=T.km) | change
    with pytest.raises(tpmn.NetworkError):
        tpmn.Transformer(**values)


@pytest.mark.parametrize("c2", [0.0, -3.78e-12, math.nan, None])
def test_bad_c2_fails(c2):
    with pytest.raises(tpmn.NetworkError):
        tpmn.reduce(T, c2, RL, FREQ)


@pytest.mark.parametrize("cvar", [math.nan, -1e-12])
def test_bad_cvar_fails(cvar):
    with pytest.raises(tpmn.NetworkError):
        tpmn.pi_sweep(T, C2, RL, FREQ, 440e-12, Q3, [5e-12, cvar])


def test_output_without_re_zin_fails():
    text = "im_zin = -1.1e-14\np_in = 8.4e-02\np_load = 5.2e-02\n"
    with pytest.raises(spice.SimulationError):
        spice.values(text, NAMES)
