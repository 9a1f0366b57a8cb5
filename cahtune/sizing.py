"""Sizing of the two 3-bit banks of tunebank from the TPMN model.

Every bit is a group of LSB branches, each a cap_cmim group from the RF node
to X in series with an nsw switch from X to VSS. Switch figures per
micrometre come from ngspice on the extracted nsw at each corner.
"""

import math
import re
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from cahtune import figures, spice, tpmn, yparams
from cahtune.figures import BAND, CODES, WEIGHTS, least, tuning_ratio

ROOT = Path(__file__).resolve().parent.parent
PLAN_FILE = ROOT / "cahtune" / "plan.toml"
DOC = ROOT / "doc" / "sizing.md"
NSW_SCHEMATIC = ROOT / "cells" / "nsw.spice"
NSW_EXTRACTED = ROOT / "build" / "extracted" / "nsw.spice"

FREQ = tpmn.FREQ
SIZING_CORNERS = ("tt", "ss", "ff")

# cap_cmim of the kit: area capacitance scaled by the cap corner, perimeter not
CMIM_AREA = 1.5e-15       # F/um2
CMIM_PERIMETER = 40e-18   # F/um
CMIM_SERIES = 0.055       # ohm per device
CMIM_AREA_MAX = 5625.0    # um2, MIM.g
CAP_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
# Metal5 bottom plate to substrate, from Magic's extraction rules of the kit
PLATE_AREA = 7.136e-18    # F/um2

FINGER = 10.0             # um
# nsw fingers come in pairs, so that both outer diffusion stripes are source
WIDTH_STEP = 2 * FINGER
# wiring from the RF port through the Cvar MSB and back to VSS; every other bit
# gets the resistance that costs it the same Q, so inverse to its capacitance
WIRE_VAR_MSB = 0.040      # ohm
WIRING_AT_RFP = (-0.1e-12, 0.0, 0.1e-12)

# binding rows of the specification with a 20 % margin
MARGIN = 1.2
REAL_CODES_MIN = math.ceil(4 * MARGIN)
TUNING_RATIO_MIN = 3 * MARGIN
BIT_Q_MIN = 15 * MARGIN
BANK_Q_MIN = 15 * MARGIN
# stretch rows aimed at where the trade allows
TUNING_RATIO_AIM = 5.0
LOSS_AIM_DB = 3.0
# input power of the large-signal rows, available from a source of resistance Re(Zin)
SWING_POWER_DBM = 10.0

# search grid
L3_GRID = np.round(np.arange(360e-12, 600.1e-12, 10e-12), 15)
SIDES = (12.0, 14.0, 16.0, 18.0, 20.0)
VAR_LSB_RANGE = (2.4e-12, 4.2e-12)
PAR_LSB_RANGE = (0.35e-12, 1.3e-12)
Q_VAR_TARGETS = (18.5, 19.5, 21.0, 22.5)
Q_PAR_TARGETS = (18.5, 21.0)


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """Switch and capacitor figures at one corner."""
    corner: str
    ron_w: float        # ohm um at Vgs = VDD of the corner
    coff_w: float       # F/um with the gate at 0 V and the drain at VDD/2
    cap_scale: float    # cap_cmim area capacitance against typ
    cgate_w: float = math.nan   # F/um with the gate at VDD, for the wake estimate

    def __post_init__(self):
        for name in ("ron_w", "coff_w", "cap_scale"):
            tpmn.positive(f"{self.corner}: {name}", getattr(self, name), SizingError)


@dataclass(frozen=True)
class Bank:
    name: str
    units: int          # cmim units of the LSB branch
    width: float        # um of switch in the LSB branch

    def __post_init__(self):
        if isinstance(self.units, bool) or not (isinstance(self.units, int) and self.units >= 1):
            raise SizingError(f"{self.name}: units must be a whole number of at least 1, not {self.units!r}")
        tpmn.positive(f"{self.name}: width", self.width, SizingError)


@dataclass(frozen=True)
class Plan:
    l3: float
    side: float         # um, side of the square cmim unit
    var: Bank
    par: Bank
    c2: float
    q3: float = tpmn.L3_Q
    transformer: tpmn.Transformer = tpmn.PLAN_TRANSFORMER
    rl: float = tpmn.RL

    def __post_init__(self):
        for name in ("l3", "side", "c2", "q3", "rl"):
            tpmn.positive(f"plan: {name}", getattr(self, name), SizingError)
        if self.side ** 2 > CMIM_AREA_MAX:
            raise SizingError(f"cmim unit of {self.side} um is over the MIM.g area")

    def unit_c(self, device):
        return CMIM_AREA * device.cap_scale * self.side ** 2 + CMIM_PERIMETER * 4 * self.side

    def bank(self, name):
        return {"var": self.var, "par": self.par}[name]


def wire_r(plan, bank):
    """Wiring resistance of the LSB of a bank; a bit of weight w gets 1/w of it."""
    msb = WEIGHTS[-1] * plan.var.units
    return WIRE_VAR_MSB * msb / bank.units


def bit_impedances(plan, bank, device, freq=FREQ):
    """On and off impedance of each bit, arrays of shape (bits, freq)."""
    w = 2 * math.pi * np.atleast_1d(np.asarray(freq, dtype=float))
    unit = plan.unit_c(device)
    on, off = [], []
    for weight in WEIGHTS:
        c = weight * bank.units * unit
        width = weight * bank.width
        series = (wire_r(plan, bank) + CMIM_SERIES / bank.units) / weight + 1 / (1j * w * c)
        on.append(series + device.ron_w / width)
        off.append(series + 1 / (1j * w * device.coff_w * width))
    return np.array(on), np.array(off)


def bank_admittance(plan, name, device, freq=FREQ):
    """Admittance of every code of a bank, shape (8, freq)."""
    bank = plan.bank(name)
    on, off = bit_impedances(plan, bank, device, freq)
    w = 2 * math.pi * np.atleast_1d(np.asarray(freq, dtype=float))
    plate = PLATE_AREA * sum(WEIGHTS) * bank.units * plan.side ** 2
    rows = []
    for code in range(CODES):
        y = 1j * w * plate
        for bit in range(len(WEIGHTS)):
            y = y + 1 / (on[bit] if code >> bit & 1 else off[bit])
        rows.append(y)
    return np.array(rows)


def capacitance(y):
    return yparams.capacitor_at(FREQ, y)[0]


def quality(y):
    return yparams.capacitor_at(FREQ, y)[1]


def bit_q(y_codes):
    """Im(dY)/Re(dY) of each bit alone against code 0, at one frequency."""
    y = np.asarray(y_codes)
    if y.shape != (CODES,) or not np.all(np.isfinite(y)):
        raise SizingError(f"bit Q needs 8 finite code admittances, not shape {y.shape}")
    return [float((y[1 << bit] - y[0]).imag / (y[1 << bit] - y[0]).real) for bit in range(len(WEIGHTS))]


def width_for_q(plan, name, device, target):
    """The least LSB switch width, in whole finger pairs, whose least bit Q at the device reaches target."""
    bank = plan.bank(name)

    def least_q(width):
        trial = replace(plan, **{name: replace(bank, width=width)})
        return least(bit_q(bank_admittance(trial, name, device)[:, 0]))[1]

    high = WIDTH_STEP
    while least_q(high) < target:
        high *= 2
        if high > 1e5:
            raise SizingError(f"{name}: no switch width reaches a bit Q of {target}")
    low = high / 2 if high > WIDTH_STEP else 0.0
    while high - low > FINGER / 4:
        middle = (low + high) / 2
        if least_q(middle) >= target:
            high = middle
        else:
            low = middle
    return math.ceil(high / WIDTH_STEP - 1e-9) * WIDTH_STEP


# grid of codes

@dataclass
class Condition:
    """The 64 codes at one corner and one wiring capacitance at RFP."""
    corner: str
    wiring: float
    l3: float
    real: list = field(default_factory=list)       # (var, par, re_zin, il_db), by code

    @property
    def real_codes(self):
        return len(self.real)

    @property
    def tuning_ratio(self):
        return tuning_ratio([row[2] for row in self.real])

    @property
    def lowest(self):
        """The real code of lowest Re(Zin), or None."""
        return min(self.real, key=lambda row: row[2]) if self.real else None

    @property
    def il_lowest(self):
        return self.lowest[3] if self.real else math.inf


def grid(plan, device, wiring, l3_values):
    """Zin over the band and at 2 GHz, and the loss at 2 GHz, for every L3 and code.

    Returns worst |phase| over the band (L, 8, 8), Re(Zin) at 2 GHz and loss at 2 GHz.
    """
    freq = np.append(BAND, FREQ)
    y_var = bank_admittance(plan, "var", device, freq)
    y_par = bank_admittance(plan, "par", device, freq) + 1j * 2 * math.pi * freq * wiring
    l3 = np.asarray(l3_values, dtype=float)[:, None, None, None]
    zin, loss = tpmn.network(plan.transformer, plan.c2, plan.rl, freq, l3, plan.q3,
                             y_var[None, :, None, :], y_par[None, None, :, :])
    worst = figures.worst_phase(zin[..., :-1], BAND)
    return worst, zin[..., -1].real, loss[..., -1]


def conditions(plan, device, wiring, l3_values):
    """Real codes of the 3-bit grid at one corner and wiring capacitance, for each L3."""
    worst, re_zin, loss = grid(plan, device, wiring, l3_values)
    found = []
    for index, l3 in enumerate(l3_values):
        condition = Condition(device.corner, wiring, float(l3))
        for var, par in np.argwhere(figures.real_mask(worst[index])):
            condition.real.append((int(var), int(par), float(re_zin[index, var, par]),
                                   float(loss[index, var, par])))
        found.append(condition)
    return found


def evaluate(plan, device, wiring=0.0):
    return conditions(plan, device, wiring, [plan.l3])[0]


@dataclass(frozen=True)
class Swing:
    """Peak voltages at RFP and RFV at 2 GHz at the real code of highest Re(Zin)."""
    corner: str
    var: int
    par: int
    re_zin: float
    rfp: float
    rfv: float


def swing(plan, device, power_dbm=SWING_POWER_DBM):
    """The swing at a corner with no wiring at RFP, for power_dbm available from a source of Re(Zin)."""
    condition = evaluate(plan, device)
    if not condition.real:
        raise SizingError(f"no real code at {device.corner}, so no swing")
    var, par, _, _ = max(condition.real, key=lambda row: row[2])
    y_var = bank_admittance(plan, "var", device)[var]
    y_par = bank_admittance(plan, "par", device)[par]
    zin, _ = tpmn.network(plan.transformer, plan.c2, plan.rl, FREQ, plan.l3, plan.q3, y_var, y_par)
    zin = complex(np.ravel(zin)[0])
    source = zin.real
    amplitude = math.sqrt(8 * source * 10 ** (power_dbm / 10) * 1e-3)
    rfp = abs(amplitude * zin / (zin + source))
    ratio = tpmn.rfv_ratio(plan.transformer, plan.c2, plan.rl, FREQ, plan.l3, plan.q3, y_var)
    return Swing(device.corner, var, par, zin.real, rfp, rfp * abs(complex(np.ravel(ratio)[0])))


# margins

@dataclass
class Report:
    plan: Plan
    conditions: list
    bit_q: dict        # bank -> least bit Q at ss
    bank_q: dict       # bank -> Q of code 7 at ss
    failures: list
    swings: list = field(default_factory=list)

    @property
    def worst(self):
        """The least real-code count and tuning ratio, and the greatest loss at the lowest real Re(Zin)."""
        return (min(c.real_codes for c in self.conditions), min(c.tuning_ratio for c in self.conditions),
                max(c.il_lowest for c in self.conditions))


def margin_failures(conditions, bits, banks):
    """Each binding margin lost, in words; empty when all hold."""
    failures = []
    for c in conditions:
        where = f"{c.corner} with {c.wiring * 1e12:+.1f} pF at RFP"
        if c.real_codes < REAL_CODES_MIN:
            failures.append(f"{c.real_codes} real codes at {where}, under {REAL_CODES_MIN}")
        if c.tuning_ratio < TUNING_RATIO_MIN:
            failures.append(f"tuning ratio {c.tuning_ratio:.3f} at {where}, under {TUNING_RATIO_MIN:g}")
    for name in ("var", "par"):
        if not bits[name] >= BIT_Q_MIN:
            failures.append(f"{name} bit Q {bits[name]:.2f} at ss, under {BIT_Q_MIN:g}")
        if not banks[name] >= BANK_Q_MIN:
            failures.append(f"{name} bank Q {banks[name]:.2f} at ss, under {BANK_Q_MIN:g}")
    return failures


def check(plan, devices):
    """Every margin of the plan over the corners and the wiring at RFP."""
    missing = [name for name in SIZING_CORNERS if name not in devices]
    if missing:
        raise SizingError(f"no device figures at {', '.join(missing)}")
    conditions = [evaluate(plan, devices[name], wiring) for name in SIZING_CORNERS for wiring in WIRING_AT_RFP]
    bits, banks = {}, {}
    for name in ("var", "par"):
        y = bank_admittance(plan, name, devices["ss"])[:, 0]
        bits[name] = least(bit_q(y))[1]
        banks[name] = float(quality(y[CODES - 1]))
    failures = margin_failures(conditions, bits, banks)
    swings = [] if failures else [swing(plan, devices[name]) for name in SIZING_CORNERS]
    return Report(plan, conditions, bits, banks, failures, swings)


# search

@dataclass(frozen=True)
class Candidate:
    plan: Plan
    q_var: float
    q_par: float
    real_codes: int
    tuning_ratio: float
    il_lowest: float

    @property
    def meets(self):
        return self.real_codes >= REAL_CODES_MIN and self.tuning_ratio >= TUNING_RATIO_MIN

    @property
    def switch(self):
        return sum(WEIGHTS) * (self.plan.var.width + self.plan.par.width)


def rank(candidate):
    """Sort key, best first: margins met, the loss aim met, greatest tuning ratio, least switch."""
    return (not candidate.meets, candidate.il_lowest > LOSS_AIM_DB, -candidate.tuning_ratio, candidate.switch)


def candidates(devices, c2):
    """Every sized design of the search grid at every L3, each judged at its worst condition.

    The worst condition also takes in both neighbours of L3 on the grid, so a
    design that is met only at one exact inductance is not chosen.
    """
    slow = devices["ss"]
    found = []
    for side in SIDES:
        probe = Plan(L3_GRID[0], side, Bank("var", 1, FINGER), Bank("par", 1, FINGER), c2)
        unit = probe.unit_c(Device("typ", 1.0, 1.0, 1.0))
        var_counts = range(math.ceil(VAR_LSB_RANGE[0] / unit), math.floor(VAR_LSB_RANGE[1] / unit) + 1)
        par_counts = range(max(1, math.ceil(PAR_LSB_RANGE[0] / unit)), math.floor(PAR_LSB_RANGE[1] / unit) + 1)
        for var_units in var_counts:
            for par_units in par_counts:
                for q_var in Q_VAR_TARGETS:
                    for q_par in Q_PAR_TARGETS:
                        plan = replace(probe, var=Bank("var", var_units, FINGER), par=Bank("par", par_units, FINGER))
                        plan = replace(plan, var=replace(plan.var, width=width_for_q(plan, "var", slow, q_var)),
                                       par=replace(plan.par, width=width_for_q(plan, "par", slow, q_par)))
                        found += _judge(plan, devices, q_var, q_par)
    return found


def _judge(plan, devices, q_var, q_par):
    counts = np.full(len(L3_GRID), np.inf)
    ratios = np.full(len(L3_GRID), np.inf)
    losses = np.full(len(L3_GRID), -np.inf)
    for name in SIZING_CORNERS:
        for wiring in WIRING_AT_RFP:
            for index, c in enumerate(conditions(plan, devices[name], wiring, L3_GRID)):
                counts[index] = min(counts[index], c.real_codes)
                ratios[index] = min(ratios[index], c.tuning_ratio)
                losses[index] = max(losses[index], c.il_lowest)

    # each L3 is judged with its neighbours
    judged = []
    for index, l3 in enumerate(L3_GRID):
        near = slice(max(index - 1, 0), min(index + 2, len(L3_GRID)))
        judged.append(Candidate(replace(plan, l3=float(l3)), q_var, q_par, int(counts[near].min()),
                                float(ratios[near].min()), float(losses[near].max())))
    return judged


def choose(found):
    """The best candidate by rank(); fails when none meets the margins."""
    if not found:
        raise SizingError("the search found no design")
    best = min(found, key=rank)
    if not best.meets:
        raise SizingError(f"no design meets the margins; best has {best.real_codes} real codes and "
                          f"a tuning ratio of {best.tuning_ratio:.3f}")
    return best


def trade(found):
    """For each Cvar Q target: the best design's tuning ratio and loss at the lowest real Re(Zin)."""
    rows = []
    for q_var in sorted({c.q_var for c in found}):
        group = [c for c in found if c.q_var == q_var and c.meets]
        if not group:
            rows.append((q_var, None))
            continue
        rows.append((q_var, min(group, key=lambda c: (-c.tuning_ratio, c.il_lowest))))
    return rows


# device figures

def nsw_width(schematic=NSW_SCHEMATIC):
    """Switch width of the nsw cell, from its schematic's active device."""
    try:
        text = Path(schematic).read_text()
    except OSError as error:
        raise SizingError(f"cannot read {schematic}: {error}") from None
    widths = re.findall(r"(?im)^X\S*\s+D\s+G\s+S\s+B\s+sg13_lv_nmos\s+w=([\d.]+)u\b", text)
    if len(widths) != 1:
        raise SizingError(f"{schematic}: expected one switch device from D to S, found {len(widths)}")
    return float(widths[0])


def device_figures(corner, folder, netlist=NSW_EXTRACTED):
    """Device figures at a corner from ngspice on the nsw netlist."""
    if not Path(netlist).is_file():
        raise SizingError(f"{netlist} does not exist; run make netlists")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    text = spice.run_template("device.sp.j2", folder, header=header, netlist=Path(netlist).resolve(),
                              cell="nsw", freq=FREQ)
    return device_from_output(corner, text, nsw_width())


def device_from_output(corner, text, width):
    found = spice.values(text, ["ron_dc", "coff", "cgate_on"])
    if corner.cap not in CAP_SCALE:
        raise SizingError(f"no cap_cmim scale for cap corner {corner.cap!r}")
    return Device(corner.name, found["ron_dc"] * width, found["coff"] / width, CAP_SCALE[corner.cap],
                  found["cgate_on"] / width)


def measure(folder, netlist=NSW_EXTRACTED):
    return {name: device_figures(spice.CORNERS[name], Path(folder) / name, netlist) for name in SIZING_CORNERS}


# plan file

def write_plan(plan, path=PLAN_FILE, swings=()):
    lines = [
        "# generated by make sizing (python3 -m cahtune.sizing_doc); edit cahtune/sizing.py, not this file",
        f"l3 = {plan.l3!r}",
        f"c2 = {plan.c2!r}",
        f"q3 = {plan.q3!r}",
        f"side = {plan.side!r}",
        "",
        "[var]",
        f"units = {plan.var.units}",
        f"width = {plan.var.width!r}",
        "",
        "[par]",
        f"units = {plan.par.units}",
        f"width = {plan.par.width!r}",
    ]
    for found in swings:
        lines += ["", f"# 10 dBm at the real code of highest Re(Zin), {found.var}/{found.par}",
                  f"[swing.{found.corner}]", f"var = {found.var}", f"par = {found.par}",
                  f"re_zin = {round(found.re_zin, 4)!r}",
                  f"rfp = {round(found.rfp, 4)!r}", f"rfv = {round(found.rfv, 4)!r}"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_swing(corner, path=PLAN_FILE):
    """Peak voltages at RFP and RFV of a corner from the plan, as (rfp, rfv)."""
    try:
        table = tomllib.loads(Path(path).read_text())["swing"][corner]
        values = float(table["rfp"]), float(table["rfv"])
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"no swing at {corner} in {path}: {error!r}") from None
    for value in values:
        tpmn.positive(f"swing at {corner}", value, SizingError)
    return values


def read_swing_code(corner, path=PLAN_FILE):
    """The real code of highest Re(Zin) at a corner from the plan, as (var, par)."""
    try:
        table = tomllib.loads(Path(path).read_text())["swing"][corner]
        code = table["var"], table["par"]
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"no code of highest Re(Zin) at {corner} in {path}: {error!r}") from None
    if not all(isinstance(bank, int) and not isinstance(bank, bool) and 0 <= bank < figures.CODES for bank in code):
        raise SizingError(f"the code of highest Re(Zin) at {corner} in {path} is {code!r}, not two codes of 0 to 7")
    return code


def read_plan(path=PLAN_FILE):
    try:
        table = tomllib.loads(Path(path).read_text())
        return Plan(l3=table["l3"], side=table["side"], c2=table["c2"], q3=table["q3"],
                    var=Bank("var", table["var"]["units"], table["var"]["width"]),
                    par=Bank("par", table["par"]["units"], table["par"]["width"]))
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"no plan in {path}: {error!r}") from None
