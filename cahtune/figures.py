"""Figures of tunebank from its two-port Y against code and frequency.

Port 1 of the bank is RFV (Cvar) and port 2 is RFP (Cpar), both against VSS.
The measured codes are the eight diagonal codes k/k, so y[k] is the 2 x 2 Y
of code k/k at each frequency. Code v/p of the 64 is composed from Y11 of
v/v, Y22 of p/p and the mean of their Y12 and Y21, because the banks share
only the VSS return.
"""

import math
from dataclasses import dataclass

import numpy as np

from cahtune import tpmn, yparams

FREQ = tpmn.FREQ
BAND = np.linspace(1.95e9, 2.05e9, 11)
PHASE_LIMIT_DEG = 8.0
CODES = 8
WEIGHTS = (1, 2, 4)
BANKS = ("var", "par")
PORT = {"var": 0, "par": 1}
# figure of merit that the second revision of the layout aims at for each bank at ss
MERIT_AIM = 65.0


class FigureError(ValueError):
    pass


@dataclass(frozen=True)
class Network:
    """The lumped elements around the bank."""
    transformer: tpmn.Transformer
    c2: float
    rl: float
    l3: float
    q3: float

    @classmethod
    def of(cls, plan):
        return cls(plan.transformer, plan.c2, plan.rl, plan.l3, plan.q3)

    def elements(self):
        """Values of the deck elements of decks/lumped_network.sp.j2, L3's series resistance at 2 GHz."""
        t = self.transformer
        return dict(l1=t.l1, l2=t.l2, r1=t.r1, r2=t.r2, km=t.km, c2=self.c2, rl=self.rl, l3=self.l3,
                    r3=2 * math.pi * FREQ * self.l3 / self.q3)


def bank(freq, y):
    """freq (F,) and y (8, F, 2, 2) as checked arrays; anything else raises."""
    try:
        freq = np.asarray(freq, dtype=float)
        y = np.asarray(y, dtype=complex)
    except (TypeError, ValueError) as error:
        raise FigureError(f"bank data is not numeric: {error}") from None
    if freq.ndim != 1 or freq.size == 0 or y.shape != (CODES, freq.size, 2, 2):
        raise FigureError(f"bank Y of shape {y.shape} for {freq.size} frequencies, not ({CODES}, F, 2, 2)")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(y))):
        raise FigureError("bank data has non-finite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise FigureError("frequencies are not positive and increasing")
    return freq, y


def index_of(freq, f):
    """Index of frequency f in freq, within 1 Hz; f missing raises."""
    found = np.flatnonzero(np.abs(np.asarray(freq) - f) <= 1.0)
    if found.size != 1:
        raise FigureError(f"no single point at {f:.6g} Hz in the data")
    return int(found[0])


def band_indices(freq):
    return [index_of(freq, f) for f in BAND]


def compose(y):
    """Two-port Y of every code v/p, shape (8, 8, F, 2, 2), from the diagonal codes (8, F, 2, 2)."""
    y = np.asarray(y, dtype=complex)
    coupling = (y[:, :, 0, 1] + y[:, :, 1, 0]) / 2
    composed = np.empty((CODES, CODES) + y.shape[1:], dtype=complex)
    composed[..., 0, 0] = y[:, None, :, 0, 0]
    composed[..., 1, 1] = y[None, :, :, 1, 1]
    composed[..., 0, 1] = composed[..., 1, 0] = (coupling[:, None, :] + coupling[None, :, :]) / 2
    return composed


def network_zin(network, freq, y2):
    """Zin at RFP and the loss in dB of the network around bank two-ports y2 (..., F, 2, 2)."""
    zin, loss, _ = tpmn.solve(network.transformer, network.c2, network.rl, freq, network.l3, network.q3,
                              y2[..., 0, 0], (y2[..., 0, 1] + y2[..., 1, 0]) / 2, y2[..., 1, 1])
    return zin, loss


def worst_phase(zin, freq):
    """Greatest abs(phase(Zin)) in degrees over the band, for each code (..., F) -> (...)."""
    return np.degrees(np.abs(np.angle(np.asarray(zin)[..., band_indices(freq)]))).max(axis=-1)


def real_mask(worst):
    return np.asarray(worst) <= PHASE_LIMIT_DEG


def tuning_ratio(re_zin):
    """Greatest over least Re(Zin) of the real codes, 1 when fewer than two are real."""
    values = [float(value) for value in re_zin]
    if any(not (math.isfinite(value) and value > 0) for value in values):
        raise FigureError(f"Re(Zin) of a real code must be positive and finite: {values!r}")
    return max(values) / min(values) if len(values) >= 2 else 1.0


def port_y(freq, y, name):
    """Y11 of the Cvar bank or Y22 of the Cpar bank at 2 GHz for the eight codes k/k."""
    return y[:, index_of(freq, FREQ), PORT[name], PORT[name]]


def bank_q(freq, y, name):
    """Q of a bank at code 7/7 at its own port at 2 GHz."""
    return float(yparams.capacitor_at(FREQ, port_y(freq, y, name)[CODES - 1])[1])


def bit_qs(freq, y):
    """Im(dY)/Re(dY) of each of the six bits, in order D0 to D5, dY against code 0/0."""
    found = []
    for name in BANKS:
        at = port_y(freq, y, name)
        for weight in WEIGHTS:
            step = at[weight] - at[0]
            if step.real == 0:
                raise FigureError(f"bit of weight {weight} of the {name} bank adds no conductance")
            found.append(float(step.imag / step.real))
    return found


def least(values):
    """(index, value) of the least of values; an empty or non-finite list raises."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise FigureError(f"no least of {values!r}")
    index = min(range(len(values)), key=values.__getitem__)
    return index, values[index]


def capacitances(freq, y, name):
    """C(k) in F of a bank at its own port at 2 GHz, k = 0 to 7."""
    return yparams.capacitor_at(FREQ, port_y(freq, y, name))[0]


def merit(freq, y, name):
    """Figure of merit of a bank: its least bit Q times C(7)/C(0) - 1, both at its own port at 2 GHz.

    A wider switch raises the bit Q and lowers the capacitance ratio in
    about the same proportion, so the product measures the switch and its
    wiring apart from the sizing.
    """
    qs = bit_qs(freq, y)[3 * BANKS.index(name):3 * BANKS.index(name) + len(WEIGHTS)]
    try:
        c = capacitances(freq, y, name)
    except yparams.DataError as error:
        raise FigureError(f"the {name} bank has no capacitance at every code: {error}") from None
    if not (np.all(np.isfinite(c)) and c[0] > 0):
        raise FigureError(f"the {name} bank has no positive C(0): {c[0]!r}")
    return least(qs)[1] * (c[-1] / c[0] - 1)


def merit_note(name, value, aim=MERIT_AIM):
    """One line of the notes on a bank's figure of merit against the aim."""
    if not math.isfinite(value):
        raise FigureError(f"the figure of merit of the {name} bank is {value!r}")
    verdict = "reaches" if value >= aim else "is under"
    return f"figure of merit of the {name} bank {value:.2f}, which {verdict} the aim of {aim:g}"


def step_errors(c):
    """abs((C(k) - C(k-1))/LSB - 1) for k = 1 to 7, LSB = (C(7) - C(0))/7."""
    c = np.asarray(c, dtype=float)
    if c.shape != (CODES,) or not np.all(np.isfinite(c)):
        raise FigureError(f"step errors need eight finite capacitances, not {c!r}")
    lsb = (c[-1] - c[0]) / (CODES - 1)
    if lsb == 0:
        raise FigureError(f"C(7) equals C(0), {c[0]:.4g} F, so the bank has no LSB")
    return np.abs(np.diff(c) / lsb - 1)


def least_phase_code(worst):
    """The code (v, p) of least worst-case phase, which stands in when no code is real."""
    worst = np.asarray(worst, dtype=float)
    return tuple(int(i) for i in np.unravel_index(int(np.argmin(worst)), worst.shape))


def loss_code(worst, loss):
    """The code (v, p) of il_db and whether it stands in for the real codes.

    worst and loss are (8, 8) arrays of the worst phase over the band and the
    loss at 2 GHz. The code is the real code of greatest loss, or with no real
    code, the code of least worst phase.
    """
    worst, loss = np.asarray(worst, dtype=float), np.asarray(loss, dtype=float)
    if worst.shape != (CODES, CODES) or loss.shape != worst.shape:
        raise FigureError(f"phases of shape {worst.shape} and losses of shape {loss.shape}, not 8 x 8")
    mask = real_mask(worst)
    if not mask.any():
        return least_phase_code(worst), True
    masked = np.where(mask, loss, -np.inf)
    return tuple(int(i) for i in np.unravel_index(int(np.argmax(masked)), worst.shape)), False


@dataclass(frozen=True)
class Figures:
    real_codes: int
    tuning_ratio: float
    q_var: float
    q_par: float
    bit_q: float
    cap_dnl: float
    il_db: float
    real: list            # (var, par, Re(Zin) at 2 GHz, worst phase, loss) of each real code
    least_bit: int        # D0 to D5
    worst_step: tuple     # (bank, k) of the step from k-1 to k
    loss_code: tuple      # (var, par) of il_db
    stand_in: bool        # no real code, so il_db is taken at the code of least worst phase
    bit_qs: tuple = ()    # D0 to D5
    fom_var: float = math.nan
    fom_par: float = math.nan


def figures(freq, y, network):
    """Every sparam figure from the diagonal codes' two-port Y."""
    freq, y = bank(freq, y)
    composed = compose(y)
    zin, loss = network_zin(network, freq, composed)
    worst = worst_phase(zin, freq)
    at = index_of(freq, FREQ)
    mask = real_mask(worst)

    real = [(int(v), int(p), float(zin[v, p, at].real), float(worst[v, p]), float(loss[v, p, at]))
            for v, p in np.argwhere(mask)]
    code, stand_in = loss_code(worst, loss[..., at])

    steps = {name: step_errors(capacitances(freq, y, name)) for name in BANKS}
    worst_bank = max(BANKS, key=lambda name: steps[name].max())
    worst_k = int(np.argmax(steps[worst_bank])) + 1
    each_bit = tuple(bit_qs(freq, y))
    least_bit, bit_q = least(each_bit)

    return Figures(real_codes=len(real), tuning_ratio=tuning_ratio([row[2] for row in real]),
                   q_var=bank_q(freq, y, "var"), q_par=bank_q(freq, y, "par"), bit_q=bit_q,
                   cap_dnl=float(steps[worst_bank].max()), il_db=float(loss[code + (at,)]), real=real,
                   least_bit=least_bit, worst_step=(worst_bank, worst_k), loss_code=code, stand_in=stand_in,
                   bit_qs=each_bit, fom_var=merit(freq, y, "var"), fom_par=merit(freq, y, "par"))
