"""Transformer-plus-Pi-match network (TPMN) of the thesis "Transformer-Based
Tunable Matching Networks implemented in Silicon CMOS", sections 3.2 and 4.2.

The Pi section is Cpar at RFP, L3 from RFP to RFV, and Cvar at RFV, which is
the primary of the transformer. The secondary carries C2 in parallel with RL.
Losses are positive decibels, -10 log10(P(RL)/P(in)).
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy import optimize


class NetworkError(ValueError):
    pass


@dataclass(frozen=True)
class Transformer:
    l1: float
    l2: float
    r1: float
    r2: float
    km: float

    def __post_init__(self):
        values = (self.l1, self.l2, self.r1, self.r2, self.km)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise NetworkError(f"transformer values must be finite numbers: {values}")
        if self.l1 <= 0 or self.l2 <= 0 or self.r1 < 0 or self.r2 < 0 or not 0 < self.km < 1:
            raise NetworkError(f"transformer out of range: {self}")

    @property
    def n(self):
        return math.sqrt(self.l2 / self.l1)

    @property
    def mutual(self):
        return self.km * math.sqrt(self.l1 * self.l2)


# thesis section 4.1.1, used for both of its networks
PLAN_TRANSFORMER = Transformer(l1=362e-12, l2=1.25e-9, r1=0.7, r2=1.87, km=0.65)
RL = 50.0
FREQ = 2e9
L3_Q = 10.0


@dataclass(frozen=True)
class Reduced:
    """The loaded transformer seen from its primary at one frequency."""
    freq: float
    l_par: float
    r_par: float
    rl_eff: float
    r2_eff: float
    r1: float
    m: float
    il_db: float


def positive(name, value, error=NetworkError):
    """value as a float, raising error unless it is a finite number above 0."""
    if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise error(f"{name} must be a positive number, not {value!r}")
    return float(value)


def reduce(t, c2, rl, f):
    """Equations 1a to 7: the loaded transformer as L_par in parallel with R_par at f."""
    c2, rl, f = positive("c2", c2), positive("rl", rl), positive("f", f)
    w = 2 * math.pi * f

    # secondary: C2 || RL to series, then (RL' + R2) with C2' back to parallel
    qp = w * c2 * rl
    rl_s = rl / (1 + qp ** 2)
    c2_s = c2 * (1 + qp ** -2)
    qs = 1 / (w * c2_s * (rl_s + t.r2))
    r_sec = (rl_s + t.r2) * (1 + qs ** 2)
    c2_p = c2_s / (1 + qs ** -2)

    # C2'' resonates part of L2, leaving L2' (negative where C2 over-resonates L2)
    l2_res = 1 / (w ** 2 * c2_p)
    if math.isclose(l2_res, t.l2, rel_tol=1e-12):
        raise NetworkError(f"C2 of {c2:.4g} F resonates L2 exactly at {f:.4g} Hz")
    l2_rest = t.l2 * l2_res / (l2_res - t.l2)

    # referred to the primary and turned into series form
    scale = t.km ** 2 / t.n ** 2
    qpri = r_sec / (w * l2_rest)
    fold = scale / (1 + qpri ** 2)
    rl_eff = rl * (1 + qs ** 2) / (1 + qp ** 2) * fold
    r2_eff = t.r2 * (1 + qs ** 2) * fold
    l_ref = l2_rest * scale * qpri ** 2 / (1 + qpri ** 2)

    # primary series network, leakage and R1 included, to parallel form
    r_series = t.r1 + rl_eff + r2_eff
    l_series = t.l1 * (1 - t.km ** 2) + l_ref
    q = w * l_series / r_series
    return Reduced(freq=f, l_par=l_series * (1 + q ** -2), r_par=r_series * (1 + q ** 2),
                   rl_eff=rl_eff, r2_eff=r2_eff, r1=t.r1, m=rl_eff / (r2_eff + t.r1),
                   il_db=10 * math.log10((rl_eff + r2_eff + t.r1) / rl_eff))


def transformer_impedance(t, c2, rl, freq):
    """Exact impedance into the primary, the secondary current per ampere of primary current, and the load."""
    w = 2 * math.pi * np.asarray(freq, dtype=float)
    load = rl / (1 + 1j * w * c2 * rl)
    secondary = t.r2 + 1j * w * t.l2 + load
    z = t.r1 + 1j * w * t.l1 + (w * t.mutual) ** 2 / secondary
    i2 = -1j * w * t.mutual / secondary
    return z, i2, load


def optimum_c2(t, rl, f):
    """The C2 that maximises M of equation 6, as (c2, il_db)."""
    rl, f = positive("rl", rl), positive("f", f)
    w = 2 * math.pi * f
    c_res = 1 / (w ** 2 * t.l2)

    def minus_m(log_c2):
        try:
            return -reduce(t, math.exp(log_c2), rl, f).m
        except NetworkError:
            return math.inf

    grid = np.linspace(math.log(c_res / 1000), math.log(c_res * 0.999), 400)
    values = [minus_m(x) for x in grid]
    best = int(np.argmin(values))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    found = optimize.minimize_scalar(minus_m, bounds=(low, high), method="bounded",
                                     options={"xatol": 1e-9})
    c2 = math.exp(found.x)
    return c2, reduce(t, c2, rl, f).il_db


def solve(t, c2, rl, freq, l3, q3, y11, y12, y22, f3=FREQ):
    """Zin at RFP, the loss, and V(RFV)/V(RFP) of the network around a bank given as a two-port.

    Port 1 of the bank is RFV and port 2 is RFP, both against VSS, and the
    arrays y11, y12 (taken as Y21 too) and y22 broadcast against freq. L3
    carries a fixed series resistance of 2 pi f3 L3 / q3.
    """
    freq = np.asarray(freq, dtype=float)
    w = 2 * math.pi * freq
    z_x, i2, load = transformer_impedance(t, c2, rl, freq)
    y3 = 1 / (2 * math.pi * f3 * l3 / q3 + 1j * w * l3)

    # nodal equations with nothing driven at RFV
    at_rfv = y11 + y3 + 1 / z_x
    across = y12 - y3
    ratio = -across / at_rfv
    y_in = y22 + y3 + across * ratio

    # with 1 V at RFP: power into the port, and into RL
    p_load = np.abs(ratio / z_x * i2) ** 2 * load.real
    p_in = y_in.real
    return 1 / y_in, 10 * np.log10(p_in / p_load), ratio


def network(t, c2, rl, freq, l3, q3, y_var, y_par, f3=FREQ):
    """Zin at RFP and the loss of the whole network over freq, with uncoupled banks.

    y_var and y_par are the bank admittances at RFV and RFP (arrays over freq,
    or scalars).
    """
    zin, loss, _ = solve(t, c2, rl, freq, l3, q3, y_var, 0.0, y_par, f3)
    return zin, loss


def rfv_ratio(t, c2, rl, freq, l3, q3, y_var, f3=FREQ):
    """V(RFV)/V(RFP) of the network, with the same L3 loss as network()."""
    return solve(t, c2, rl, freq, l3, q3, y_var, 0.0, 0.0, f3)[2]


def pi_sweep(t, c2, rl, f, l3, q3, cvar, q_var=math.inf):
    """For each Cvar, Re(Zin) with Im(Yin) resonated by Cpar at RFP, that Cpar, and the loss."""
    f, l3, q3 = positive("f", f), positive("l3", l3), positive("q3", q3)
    w = 2 * math.pi * f
    rows = []
    for value in np.atleast_1d(np.asarray(cvar, dtype=float)):
        if not (math.isfinite(value) and value >= 0):
            raise NetworkError(f"Cvar must be a finite number of at least 0, not {value!r}")
        y_var = 1j * w * value + (w * value / q_var if math.isfinite(q_var) else 0)
        zin, _ = network(t, c2, rl, f, l3, q3, y_var, 0.0, f3=f)
        y_open = 1 / complex(zin)
        cpar = -y_open.imag / w
        zin_tuned, il = network(t, c2, rl, f, l3, q3, y_var, 1j * w * cpar, f3=f)
        rows.append({"cvar": float(value), "re_zin": float(np.real(zin_tuned)), "cpar": float(cpar),
                     "il_db": float(il)})
    return rows


def negative_span(rows):
    """The Cvar range over which Cpar would have to be an inductor, or None."""
    negative = [row["cvar"] for row in rows if row["cpar"] < 0]
    return (min(negative), max(negative)) if negative else None


def main(argv=None):
    parser = argparse.ArgumentParser(description="TPMN Pi sweep over Cvar for four values of L3")
    parser.add_argument("--l3", type=float, nargs="+", default=[200e-12, 400e-12, 800e-12, 1500e-12])
    parser.add_argument("--q3", type=float, default=L3_Q)
    parser.add_argument("--points", type=int, default=16)
    args = parser.parse_args(argv)

    t = PLAN_TRANSFORMER
    c2, il_x = optimum_c2(t, RL, FREQ)
    reduced = reduce(t, c2, RL, FREQ)
    print(f"C2 = {c2 * 1e12:.3f} pF  transformer loss = {il_x:.3f} dB  "
          f"R_par = {reduced.r_par:.3f} ohm  L_par = {reduced.l_par * 1e12:.1f} pH")
    cvar = np.linspace(0.1e-12, 30e-12, args.points)
    for l3 in args.l3:
        rows = pi_sweep(t, c2, RL, FREQ, l3, args.q3, cvar)
        print(f"\nL3 = {l3 * 1e12:.0f} pH, Q = {args.q3:g}")
        print(f"{'Cvar (pF)':>10} {'Re(Zin) (ohm)':>14} {'Cpar (pF)':>10} {'loss (dB)':>10}")
        for row in rows:
            print(f"{row['cvar'] * 1e12:10.2f} {row['re_zin']:14.3f} {row['cpar'] * 1e12:10.3f} "
                  f"{row['il_db']:10.3f}")
        span = negative_span(pi_sweep(t, c2, RL, FREQ, l3, args.q3, np.linspace(0.1e-12, 30e-12, 300)))
        if span:
            print(f"Cpar is negative for Cvar of {span[0] * 1e12:.2f} to {span[1] * 1e12:.2f} pF")
        else:
            print("Cpar stays positive from 0.1 to 30 pF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
