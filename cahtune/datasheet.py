"""The datasheet of tunebank from a finished signoff run, the plan and the crossings record."""

import argparse
import csv
import datetime
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402

from cahtune import crossings, figures, sizing, spice, tpmn, yparams  # noqa: E402
from cahtune.benches import sparam  # noqa: E402
from cahtune.markdown import table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "cahtune.toml"
CORNERS = spice.SPECIFIED
PLOTS = ("zin_smith", "bank_c_q", "compression", "wake", "sleep")
SMITH_Z0 = 10.0           # ohm; the real codes lie from 4 to 20 ohm
DPI = 100


class DatasheetError(RuntimeError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str = ""
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    samples: int = 0
    temp: float | None = None      # the row's own temperature, where it names one
    corners: tuple = CORNERS
    project: bool = False          # a row of the project's configuration, not of the specification
    values: dict = field(default_factory=dict)    # where -> value

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def bounded(self):
        return self.min is not None or self.max is not None

    def limit_text(self):
        parts = []
        if self.min is not None:
            parts.append(f"at least {self.min:g}")
        if self.max is not None:
            parts.append(f"at most {self.max:g}")
        return ", ".join(parts) if parts else "none"


# rows and values

def read_rows(config=CONFIG, cell="tunebank", parts=("nsw",)):
    """The rows of the block: the rows of the included specification that name no cell, the block or one of
    its parts, and the project's rows of the block; rows of other blocks (the PA driver, the spirals) are left out."""
    config = Path(config)
    try:
        own = tomllib.loads(config.read_text())
        included = config.parent.parent / own["include"] if "include" in own else None
        locked = tomllib.loads(included.read_text()) if included else {}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"no rows in {config}: {error!r}") from None
    rows = []
    for specs, project in ((locked.get("spec", []), False), (own.get("spec", []), True)):
        for spec in specs:
            if project and spec.get("cell") != cell:
                continue
            if not project and spec.get("cell", cell) not in (cell,) + tuple(parts):
                continue
            try:
                at = spec.get("at", {})
                rows.append(Row(spec["name"], spec["figure"], spec.get("about", ""), spec.get("unit", ""),
                                spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)),
                                int(spec.get("samples", 0)), at.get("temp"),
                                tuple(spec.get("corners", CORNERS)), project))
            except (KeyError, TypeError, ValueError, AttributeError) as error:
                raise DatasheetError(f"row {spec.get('name', '?')} of {config}: {error!r}") from None
    if not rows:
        raise DatasheetError(f"{config} and its specification have no rows")
    return rows


def parse_where(where):
    """(corner, temperature or None, sample or None) of a place as signoff's values.csv spells it."""
    match = re.fullmatch(r"([a-z_]+)(?: temp=(-?[0-9.]+))?(?: sample ([0-9]+))?", where)
    if not match:
        return None
    temp = float(match.group(2)) if match.group(2) else None
    return match.group(1), temp, int(match.group(3)) if match.group(3) else None


def read_values(path, rows):
    """Fill each row's values from values.csv; a row of the block with no value, or a garbled line, fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"no values file {path}: {error.strerror}") from None
    table = list(csv.reader(lines))
    if not table or table[0][:3] != ["row", "where", "value"]:
        raise DatasheetError(f"{path}: line 1 is not the header row,where,value,...")
    by_name = {row.name: row for row in rows}
    for number, line in enumerate(table[1:], start=2):
        if len(line) < 3:
            raise DatasheetError(f"{path} line {number}: {','.join(line)!r} has no value")
        name, where, text = line[:3]
        if name not in by_name:
            continue
        try:
            by_name[name].values[where] = crossings.number(text, f"row {name}")
        except crossings.CrossingsError as error:
            raise DatasheetError(f"{path} line {number}: {error}") from None
    for row in rows:
        wanted = expected_places(row)
        missing = [where for where in wanted if where not in row.values]
        if missing:
            raise DatasheetError(f"{path} has no value of row {row.name} at {', '.join(missing)}")
    return rows


def expected_places(row):
    if row.figure.endswith(".area_um2"):
        return [f"the bounding box of {row.figure.split('.')[0]}"]
    suffix = f" temp={row.temp:g}" if row.temp is not None else ""
    if row.samples:
        return [f"tt{suffix} sample {n}" for n in range(1, row.samples + 1)]
    return [f"{corner}{suffix}" for corner in row.corners]


def crossing_places(row):
    """Where the crossings record holds this row's figure, or [] for a row that has no crossings."""
    if row.samples or row.bench not in crossings.BENCHES or tuple(row.corners) != CORNERS:
        return []
    suffix = f" temp={row.temp:g}" if row.temp is not None else ""
    return [f"{name}{suffix}" for name in crossings.CROSSINGS]


def crossing_values(row, record, path):
    found = {}
    for where in crossing_places(row):
        key = (row.figure, where)
        if key not in record["values"]:
            raise DatasheetError(f"the crossings record {path} has no {row.figure} at {where}")
        found[where] = record["values"][key]
    return found


# worst and margin

def margin(row, value):
    """Distance of value inside the row's limit as a fraction of the limit; negative outside; None unbounded."""
    sides = []
    if row.min is not None:
        sides.append((value - row.min) / abs(row.min) if row.min else value)
    if row.max is not None:
        sides.append((row.max - value) / abs(row.max) if row.max else -value)
    return min(sides) if sides else None


def worst(row, values):
    """(where, value) of the least margin among values (where -> value), or None for an unbounded row."""
    if not values or not row.bounded:
        return None
    where = min(values, key=lambda place: (margin(row, values[place]), place))
    return where, values[where]


def status(row, measured, crossed):
    """Met or missed over the corners and samples, as signoff judges them, with any crossing that misses."""
    if not row.bounded:
        return "measured"
    missed = any(margin(row, value) < 0 for value in measured.values())
    text = "missed" if missed else "met"
    crossing_misses = [where.split()[0] for where, value in crossed.items() if margin(row, value) < 0]
    if len(crossing_misses) == len(crossed) and crossing_misses:
        text += ", and at every crossing" if missed else ", missed at every crossing"
    elif crossing_misses:
        text += f", {'also ' if missed else ''}missed at {', '.join(crossing_misses)}"
    return text + (" (stretch)" if row.stretch else "")


# data files of the benches

def folder(run, bench, where):
    return Path(run) / "spec" / bench / spice.run_folder(where)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"no file {path}: {error.strerror}") from None


def read_touchstone(path):
    try:
        return sparam.read_network(path)
    except spice.SimulationError as error:
        raise DatasheetError(str(error)) from None


def bank_y(run, corner):
    """(freq, Y of the eight codes k/k) from the sparam run's Touchstone files."""
    try:
        return sparam.read_touchstone(folder(run, "sparam", corner) / "touchstone")
    except spice.SimulationError as error:
        raise DatasheetError(str(error)) from None


def zin_at_2ghz(run, corner):
    """Zin at 2 GHz and the worst phase over the band of every code, (8, 8) each, from the Touchstone files."""
    place = folder(run, "sparam", corner) / "touchstone"
    zin = np.empty((figures.CODES, figures.CODES), dtype=complex)
    worst_phase = np.empty((figures.CODES, figures.CODES))
    for var in range(figures.CODES):
        for par in range(figures.CODES):
            network = read_touchstone(place / f"zin_{var}_{par}.s1p")
            try:
                z = network.z[:, 0, 0]
                zin[var, par] = z[figures.index_of(network.f, figures.FREQ)]
                worst_phase[var, par] = figures.worst_phase(z, network.f)
            except figures.FigureError as error:
                raise DatasheetError(f"{place / f'zin_{var}_{par}.s1p'}: {error}") from None
    return zin, worst_phase


CODE_LINE = re.compile(r"^\s*(\d)/(\d)\s+(\S+) ohm\s+(\S+) deg\s+(\S+) dB$")


def real_codes(run, corner):
    """[(var, par, Re(Zin), worst phase, loss)] of the sparam run's list of real codes."""
    path = folder(run, "sparam", corner) / "sparam_codes.txt"
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("real codes (var/par)"):
        raise DatasheetError(f"{path}: line 1 is not the heading of the real codes")
    found = []
    for line in lines[1:]:
        match = CODE_LINE.match(line)
        if not match:
            if CODE_START.match(line):
                raise DatasheetError(f"{path}: {line!r} is garbled")
            break
        try:
            found.append((int(match.group(1)), int(match.group(2))) + tuple(float(match.group(n)) for n in (3, 4, 5)))
        except ValueError:
            raise DatasheetError(f"{path}: {line!r} is garbled") from None
    return found


CODE_START = re.compile(r"^\s*\d/\d\s")
STEPS = re.compile(r"^driven codes \(var/par\), drain swing at 10 dBm, compression in dB at ([0-9, ]+) dBm$")
DRIVEN = re.compile(r"^\s*(\d)/(\d)\s+(\S+) V\s+([-0-9. ]+?)\s+P-1dB (\S+) dBm(?: \((lower|upper) bound\))?$")


def compression(run, corner):
    """(powers in dBm, [(code, [compression in dB], p1db, bound)]) of a compress run."""
    path = folder(run, "compress", corner) / "compress_codes.txt"
    lines = read_text(path).splitlines()
    match = STEPS.match(lines[0]) if lines else None
    if not match:
        raise DatasheetError(f"{path}: line 1 does not give the power steps")
    powers = [float(word) for word in match.group(1).split(",")]
    driven = []
    for line in lines[1:]:
        found = DRIVEN.match(line)
        if not found:
            if CODE_START.match(line):
                raise DatasheetError(f"{path}: {line!r} is garbled")
            continue
        steps = [float(word) for word in found.group(4).split()]
        if len(steps) != len(powers):
            raise DatasheetError(f"{path}: {line!r} has {len(steps)} steps for {len(powers)} powers")
        driven.append((f"{found.group(1)}/{found.group(2)}", steps, float(found.group(5)), found.group(6)))
    if not driven:
        raise DatasheetError(f"{path} names no driven code")
    return powers, driven


WAKE_CODE = re.compile(r"^\s*(\d)/(\d)\s+Zin_final (\S+) ohm\s+wake (\S+) ns$")
WAKE_SAMPLE = re.compile(r"^\s+(\S+) ns\s+(\S+)\s+(\S+)j ohm\s+(\S+) %$")


def wake_samples(run, corner):
    """[(code, Zin_final, wake ns, [(ns, error in %)])] of a wake run."""
    path = folder(run, "wake", corner) / "wake_samples.txt"
    codes = []
    for line in read_text(path).splitlines()[1:]:
        head = WAKE_CODE.match(line)
        sample = WAKE_SAMPLE.match(line)
        if not (head or sample) and (CODE_START.match(line) or re.match(r"^\s+[-0-9.]+ ns\s", line)):
            raise DatasheetError(f"{path}: {line!r} is garbled")
        try:
            if head:
                codes.append((f"{head.group(1)}/{head.group(2)}", complex(head.group(3).replace(" ", "")),
                               float(head.group(4)), []))
            elif sample and codes:
                codes[-1][3].append((float(sample.group(1)), float(sample.group(4))))
        except ValueError:
            raise DatasheetError(f"{path}: {line!r} is garbled") from None
    if len(codes) != 2 or any(not samples for *_, samples in codes):
        raise DatasheetError(f"{path} does not hold two codes with their samples")
    return codes


HELD = re.compile(r"^code (\d+): (\S+) nA held$")


def sleep_currents(run, corner, temp):
    """{code: nA} of the held codes of a sleep run."""
    path = folder(run, "sleep", f"{corner} temp={temp:g}") / "sleep_codes.txt"
    found = {}
    for line in read_text(path).splitlines():
        match = HELD.match(line)
        if not match and line.startswith("code "):
            raise DatasheetError(f"{path}: {line!r} is garbled")
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {line!r} is garbled") from None
    if sorted(found) != [0, 63]:
        raise DatasheetError(f"{path} does not give the held currents of codes 0 and 63")
    return found


# plots

def _save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def plot_smith(zin, real, path):
    """Zin at 2 GHz of all 64 codes on a Smith chart normalised to SMITH_Z0, the real codes marked."""
    fig, ax = plt.subplots(figsize=(5.5, 5.5))
    skrf.plotting.smith(ax=ax, draw_labels=True, ref_imm=SMITH_Z0)
    gamma = (zin - SMITH_Z0) / (zin + SMITH_Z0)
    mask = np.zeros(zin.shape, dtype=bool)
    for var, par in real:
        mask[var, par] = True
    ax.scatter(gamma.real.ravel(), gamma.imag.ravel(), s=14, color="0.55", label="code", zorder=3)
    ax.scatter(gamma.real[mask], gamma.imag[mask], s=46, facecolors="none", edgecolors="tab:red",
               linewidths=1.4, label=f"real code (|phase| <= {figures.PHASE_LIMIT_DEG:g} deg)", zorder=4)
    ax.set_title(f"Zin at RFP, 2 GHz, tt, normalised to {SMITH_Z0:g} ohm")
    ax.legend(loc="lower left", fontsize=8)
    _save(fig, path)
    return fig


def plot_bank(banks, path):
    """C and Q of each bank against code at each corner; banks is {corner: (c_var, q_var, c_par, q_par)}."""
    fig, (c_ax, q_ax) = plt.subplots(1, 2, figsize=(9, 3.8))
    codes = np.arange(figures.CODES)
    styles = {"tt": "-", "ss": "--", "ff": ":"}
    for corner, (c_var, q_var, c_par, q_par) in banks.items():
        for name, c, q, color in (("Cvar", c_var, q_var, "tab:blue"), ("Cpar", c_par, q_par, "tab:orange")):
            c_ax.plot(codes, c * 1e12, styles[corner], color=color, marker="o", ms=3, label=f"{name} {corner}")
            q_ax.plot(codes, q, styles[corner], color=color, marker="o", ms=3, label=f"{name} {corner}")
    c_ax.set(xlabel="code k of the bank (k/k)", ylabel="C at its port (pF)", title="capacitance at 2 GHz")
    q_ax.set(xlabel="code k of the bank (k/k)", ylabel="Q", title="quality factor at 2 GHz")
    q_ax.axhline(15, color="0.4", lw=0.8)
    for ax in (c_ax, q_ax):
        ax.grid(alpha=0.3)
    q_ax.legend(fontsize=7, ncol=2)
    _save(fig, path)


def plot_compression(found, path):
    """Compression of the ranked codes against available input power; found is {corner: (powers, driven)}."""
    fig, ax = plt.subplots(figsize=(6, 3.8))
    for corner, (powers, driven) in found.items():
        for code, steps, _, _ in driven:
            ax.plot(powers, steps, marker="o", ms=3, label=f"{code} {corner}")
    ax.axhline(1.0, color="tab:red", lw=0.8, label="1 dB")
    ax.set(xlabel="available input power (dBm)", ylabel="compression (dB)",
           title="gain compression of the two ranked real codes")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    _save(fig, path)


def plot_wake(found, path):
    """Zin(t) against Zin_final after enable; found is {corner: wake_samples}."""
    fig, ax = plt.subplots(figsize=(6, 3.8))
    for corner, codes in found.items():
        for code, _, wake, samples in codes:
            times, errors = zip(*sorted(samples))
            ax.plot(times, errors, marker="o", ms=3, label=f"{code} {corner}, {wake:.1f} ns")
    ax.axhline(5.0, color="tab:red", lw=0.8, label="5 %")
    ax.set_xscale("log")
    ax.set_ylim(0, None)
    ax.set(xlabel="time after EN crosses VDD/2 (ns)", ylabel="|Zin(t) - Zin_final| / |Zin_final| (%)",
           title="settling of Zin after enable")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7, ncol=2)
    _save(fig, path)


def plot_sleep(found, path, temp):
    """Held VDD current of codes 0 and 63; found is {corner: {code: nA}}."""
    fig, ax = plt.subplots(figsize=(6, 3.6))
    corners = list(found)
    x = np.arange(len(corners))
    for offset, code in ((-0.18, 0), (0.18, 63)):
        ax.bar(x + offset, [found[corner][code] for corner in corners], width=0.34, label=f"code {code}")
    ax.axhline(100, color="tab:red", lw=0.8, label="sleep row, 100 nA")
    ax.set_xticks(x, corners)
    ax.set(ylabel="VDD current (nA)", title=f"sleep current with the code held, {temp:g} C")
    ax.grid(alpha=0.3, axis="y")
    ax.legend(fontsize=8)
    _save(fig, path)


# text

def fmt(value, unit=""):
    if value is None:
        return "-"
    if value == 0:
        text = "0"
    elif abs(value) >= 1e4:
        text = f"{value:.0f}"
    else:
        text = f"{value:.4g}"
        if "e" in text:
            mantissa, exponent = text.split("e")
            text = f"{mantissa}e{int(exponent)}"
    return f"{text} {unit}".strip()


def sample_number(where):
    parsed = parse_where(where)
    return parsed[2] if parsed else None


@dataclass
class Source:
    commit: str
    date: str
    command: str


PORTS = [
    ("RFP", "inout", "PA-side RF node, Cpar bank to VSS"),
    ("RFV", "inout", "transformer-side RF node, Cvar bank to VSS"),
    ("D0 D1 D2", "input", "Cvar code, D0 is the LSB"),
    ("D3 D4 D5", "input", "Cpar code, D3 is the LSB"),
    ("LD", "input", "latch load, transparent while high, holds while low"),
    ("EN", "input", "1 active, 0 power-down with the code held"),
    ("VDD", "supply", "1.2 V (1.08 to 1.32 V)"),
    ("VSS", "supply", "ground, substrate and RF return"),
]

MODES = [
    ("load", "x", "1", "follow D while EN is 1", "transparent"),
    ("active", "1", "0", "the held code", "holds"),
    ("sleep", "0", "0", "all at 0 V", "holds"),
]


def render(rows, record, plan, source, real, currents, top_step):
    """The text of the datasheet."""
    by_name = {row.name: row for row in rows}
    out = [f"<!-- generated by python3 -m cahtune.datasheet from the signoff run of commit {source.commit} "
           f"({source.date}) and the crossings record of {record['date']}; edit cahtune/datasheet.py, "
           "not this file -->", "", "# tunebank datasheet", ""]
    out.append(
        "tunebank is the tunable part of a transformer and Pi-match network at the output of a 2 GHz power "
        "amplifier in IHP SG13G2. It holds two shunt capacitor banks of three binary bits each, Cvar on RFV and "
        "Cpar on RFP, every bit a group of MIM capacitors switched to VSS by an nmos switch, and a six-bit latch "
        "with the drivers of the switches. Cvar sets Re(Zin) and Cpar resonates Im(Yin), so the code picks the "
        "load that the amplifier sees. The latch keeps the code while the block sleeps on less than 100 nA, and "
        "the bank presents its tuned impedance within 200 ns of enable. The block contains no ideal element and "
        "no standard cell of the kit.")
    out += ["", "## Ports", "", table(["port", "direction", "description"], PORTS), ""]
    out += ["Code k of a bank means bits weighted 1, 2 and 4, and code v/p means Cvar code v and Cpar code p.", ""]
    out += ["## Modes", "", table(["mode", "EN", "LD", "switch gates", "latch"], MODES), ""]
    out.append(
        "Asleep, every switch has zero gate-source and drain-source voltage, so only the latch and the off "
        "pull-ups of the drivers leak. On enable the drivers charge the selected gates through Rbias, and the "
        "bank reaches its code without a reload of the latch. An off branch draws VDD/(Rx + Rx2), 40 uA at "
        "1.2 V, while active.")

    # limits
    stress = by_name.get("compress_stress")
    stress_text = "-"
    if stress is not None:
        where, value = worst(stress, stress.values)
        stress_text = f"{fmt(value, 'V')} at {where}, two ranked real codes at 10 dBm"
    out += ["", "## Operating range and absolute limits", ""]
    out.append(table(["quantity", "min", "max", "note"], [
        ("VDD", "1.08 V", "1.32 V", "the specification's supply range"),
        ("junction temperature", "-40 C", "85 C", "the specification's range; the sleep rows hold at 27 C"),
        ("voltage between two terminals of any switch", "", "1.5 V",
         f"the lv device rating of the kit's model library; greatest simulated {stress_text}"),
        ("available RF power at RFP, settled carrier", "", "10 dBm",
         "the level of X settles within 10 mV at 10 dBm; above it the compress figures hold for bursts of "
         "about 1 ns, not for a settled carrier"),
    ]))

    # specification
    out += ["", "## Specification", ""]
    out.append(
        "Every figure is taken on the extracted RC netlist of tunebank inside the lumped network below, at the "
        "corners of the specification (tt: 1.20 V, 27 C; ss: ss devices, res and cap wcs, 1.08 V, 85 C; ff: ff "
        "devices, res and cap bcs, 1.32 V, -40 C), over 40 mismatch samples at tt, and outside CI at the four "
        "crossings of the ranges (ss_cold, ff_hot_low, ss_passive_bcs and ff_passive_wcs). The margin is the "
        "distance of the worst value inside the limit, over the corners, the samples and the crossings, as a "
        "fraction of the limit. Status is the verdict at the corners and samples, as signoff judges it, with any "
        "crossing that misses named.")
    out.append("")
    out.append(spec_table([row for row in rows if not row.project], record, top_step))
    own = [row for row in rows if row.project and row.bounded]
    if own:
        out += ["", "Rows of the project's own configuration for the block:", "", spec_table(own, record, top_step)]
    p1db = by_name.get("p1db")
    if p1db is not None and any(value >= top_step for value in p1db.values.values()):
        out += ["", f"A P-1dB of {top_step:g} dBm is the highest power step of the compress bench, printed as a "
                "lower bound when no step of a driven code reaches 1 dB of compression, so its margin is a lower "
                "bound too."]

    # real codes
    out += ["", "## Real codes", ""]
    out.append(f"A code is real when abs(phase(Zin)) stays within {figures.PHASE_LIMIT_DEG:g} degrees at every "
               "10 MHz step from 1.95 to 2.05 GHz. Re(Zin) at 2 GHz in ohm, highest first:")
    out.append("")
    out.append(table(["corner", "real codes", "codes with Re(Zin)"], [
        (corner, len(real[corner]), ", ".join(f"{v}/{p} {re_zin:.2f}" for v, p, re_zin, _, _ in real[corner]))
        for corner in CORNERS]))

    # supply
    out += ["", "## Supply current", ""]
    out.append(supply_table(by_name, currents, record))

    # drains
    out += ["", "## Bias of the switch drains", ""]
    out.append(drain_table(by_name, record))

    # plots
    out += ["", "## Plots", ""]
    captions = {
        "zin_smith": f"Zin at RFP at 2 GHz of all 64 codes at tt, on a Smith chart normalised to {SMITH_Z0:g} ohm. "
                     "The real codes are circled.",
        "bank_c_q": "C and Q of each bank at its own port at 2 GHz against its code k/k, at tt (solid), ss "
                    "(dashed) and ff (dotted). The line at Q = 15 is the limit of the bank Q and bit Q rows.",
        "compression": "Compression of the two ranked real codes of each corner against the available input "
                       "power from a source of Re(Zin).",
        "wake": "Distance of Zin(t) from Zin_final after enable, for the two codes of the wake bench at each "
                "corner. The wake time is where a code last enters the 5 % band.",
        "sleep": "VDD current asleep with codes 0 and 63 held, which bound every code, at 27 C.",
    }
    for name in PLOTS:
        out += [f"![{name}](datasheet/{name}.png)", "", captions[name], ""]

    # conditions and sources
    out += ["## Test conditions", ""]
    t = plan.transformer
    out.append(table(["element", "value"], [
        ("transformer L1, R1", f"{t.l1 * 1e12:.0f} pH, {t.r1:g} ohm"),
        ("transformer L2, R2", f"{t.l2 * 1e9:.3g} nH, {t.r2:g} ohm"),
        ("coupling", f"{t.km:g}"),
        ("C2", f"{plan.c2 * 1e12:.3f} pF"),
        ("RL", f"{plan.rl:g} ohm"),
        ("L3", f"{plan.l3 * 1e12:.0f} pH with a Q of {plan.q3:g} at 2 GHz"),
    ]))
    out += ["", "These elements are lumped models of the benches and are not part of the block.", ""]
    out += ["## Source of the figures", ""]
    out.append(table(["figures", "made by", "commit", "date"], [
        ("corners and samples, data files and plots", f"`{source.command}`", source.commit, source.date),
        ("crossings", f"`{record['command']}` on {record['netlist']}", f"layout key {record['key']}",
         record["date"]),
    ]))
    out += ["", "The layout key is a hash of the drawing scripts of every cell, the schematics and the plan, and the "
            "generator fails unless the crossings record carries the key of the build that it documents.", ""]
    return "\n".join(out)


def spec_table(rows, record, top_step):
    lines = []
    for row in rows:
        unit = row.unit
        corners = {where: value for where, value in row.values.items() if sample_number(where) is None}
        samples = {where: value for where, value in row.values.items() if sample_number(where) is not None}
        crossed = crossing_values(row, record, "the record") if record is not None else {}
        cells = [f"{row.name}: {row.about}", row.limit_text() + (f" {unit}" if unit and row.bounded else "")]
        for corner in CORNERS:
            place = next((where for where in corners if parse_where(where) and parse_where(where)[0] == corner), None)
            cells.append(fmt(corners[place]) if place else "-")
        if samples:
            found = worst(row, samples)
            if found:
                cells.append(f"{fmt(found[1])} (sample {sample_number(found[0])})")
            else:
                cells.append(f"{fmt(min(samples.values()))} to {fmt(max(samples.values()))}")
        else:
            cells.append("-")
        found = worst(row, crossed)
        cells.append(f"{fmt(found[1])} ({found[0].split()[0]})" if found else "-")
        everything = {**row.values, **crossed}
        least = worst(row, everything)
        bound = row.figure == "compress.p1db_dbm" and least and least[1] >= top_step
        cells.append(("at least " if bound else "") + f"{margin(row, least[1]) * 100:.1f} %" if least else "-")
        cells.append(status(row, row.values, crossed))
        if row.figure.endswith(".area_um2"):
            cells[2] = fmt(next(iter(row.values.values())))
        lines.append(cells)
    return table(["row", "limit", "tt", "ss", "ff", "worst sample at tt", "worst crossing", "margin", "status"], lines)


def supply_table(by_name, currents, record):
    modes = [("active, every branch off (code 0/0, LD high)", "tunebank_idd_off", "uA"),
             ("active, every branch on (code 7/7, LD high)", "tunebank_idd_on", "uA"),
             ("EN low with LD high (code 7/7)", "tunebank_idd_load_asleep", "nA"),
             ("sleep, code held (worse of 0 and 63), 27 C", "sleep", "nA")]
    lines = []
    for label, name, unit in modes:
        row = by_name.get(name)
        if row is None:
            raise DatasheetError(f"the configuration has no row {name} for the supply table")
        cells = [label]
        for corner in CORNERS:
            place = next(where for where in row.values if parse_where(where)[0] == corner)
            cells.append(fmt(row.values[place], unit))
        crossed = crossing_values(row, record, "the record")
        cells.append(", ".join(f"{fmt(value, unit)} ({where.split()[0]})" for where, value in crossed.items()))
        lines.append(cells)
    hot = {}
    for name in crossings.CROSSINGS:
        key = ("sleep.sleep_na", name)
        if key not in record["values"]:
            raise DatasheetError(f"the crossings record has no sleep.sleep_na at {name}")
        hot[name] = record["values"][key]
    lines.append(["sleep, code held, at the crossing's own temperature", "-", "-", "-",
                  ", ".join(f"{fmt(value, 'nA')} ({name}, {spice.CORNERS[name].temp:g} C)"
                            for name, value in hot.items())])
    held = ", ".join(f"{corner}: {currents[corner][0]:.3g} and {currents[corner][63]:.3g} nA"
                     for corner in CORNERS)
    text = table(["mode", "tt", "ss", "ff", "crossings"], lines)
    text += (f"\n\nHeld currents of codes 0 and 63 at 27 C, {held}. The bias bench takes the first three "
             "modes with LD high so that the latch is decided, and the sleep row holds the code with LD low.")
    sleep = by_name["sleep"]
    for name, value in hot.items():
        if sleep.max is not None and value > sleep.max:
            corner = spice.CORNERS[name]
            text += (f" At {name} ({corner.process} devices, {corner.vdd:g} V, {corner.temp:g} C) the block draws "
                     f"{fmt(value, 'nA')} asleep, over the {sleep.max:g} nA that the sleep rows give at "
                     f"{sleep.temp:g} C. No row of the specification covers sleep at that temperature.")
    return text


def drain_table(by_name, record):
    """Least to greatest X of the off branches of each bank at each corner and crossing."""
    lines = []
    for bank, label in (("var", "Cvar"), ("par", "Cpar")):
        low, high = by_name.get(f"tunebank_x_{bank}_off_min"), by_name.get(f"tunebank_x_{bank}_off_max")
        if low is None or high is None:
            raise DatasheetError(f"the configuration has no rows of X of the off {label} branches")
        cells = [f"X of an off {label} branch"]
        for corner in CORNERS:
            cells.append(f"{low.values[corner]:.3f} to {high.values[corner]:.3f} V")
        lows, highs = crossing_values(low, record, "the record"), crossing_values(high, record, "the record")
        cells.append(", ".join(f"{lows[where]:.3f} to {highs[where]:.3f} V ({where})" for where in lows))
        lines.append(cells)
    return (table(["net", "tt", "ss", "ff", "crossings"], lines) +
            "\n\nAn off branch holds X at Rx2/(Rx + Rx2) of VDD through the divider from its GB driver, code 0/0 "
            "with EN and LD high in the bias bench. An on or sleeping branch holds X at VSS.")


# the whole datasheet

def checkout(run):
    """(root, commit) of the git checkout that holds the run folder, the commit marked when files differ."""
    def git(*words):
        return subprocess.run(["git", "-C", str(run), *words], capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        root = Path(git("rev-parse", "--show-toplevel"))
        commit = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"no git checkout holds {run}: {error}") from None
    return root, commit + (" with uncommitted changes" if changed else "")


def run_date(run):
    report = Path(run) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report} does not exist, so the run did not finish")
    return datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).date().isoformat()


def generate(run, out, source, record_path=crossings.RECORD, config=CONFIG, plan_path=sizing.PLAN_FILE, key=None):
    """Write OUT/datasheet.md and OUT/datasheet/*.png; any missing or damaged input fails before writing."""
    run, out = Path(run), Path(out)
    rows = read_values(run / "spec" / "values.csv", read_rows(config))
    try:
        record = crossings.read(record_path)
    except crossings.CrossingsError as error:
        raise DatasheetError(str(error)) from None
    if key is not None and record["key"] != key:
        raise DatasheetError(f"the crossings record {record_path} was taken on layout key {record['key']}, and this "
                             f"build has {key}; rerun python3 -m cahtune.crossings")
    for row in rows:
        crossing_values(row, record, record_path)
    try:
        plan = sizing.read_plan(plan_path)
    except sizing.SizingError as error:
        raise DatasheetError(str(error)) from None

    real = {corner: real_codes(run, corner) for corner in CORNERS}
    counts = {row.name: row for row in rows}["real_codes"].values
    for corner in CORNERS:
        if len(real[corner]) != round(counts[corner]):
            raise DatasheetError(f"the sparam run at {corner} lists {len(real[corner])} real codes and values.csv "
                                 f"gives {counts[corner]:g}")
    zin, worst_phase = zin_at_2ghz(run, "tt")
    composed = sorted((int(v), int(p)) for v, p in zip(*np.nonzero(figures.real_mask(worst_phase))))
    listed = sorted((v, p) for v, p, *_ in real["tt"])
    if composed != listed:
        raise DatasheetError(f"the Touchstone files of tt give the real codes {composed}, and sparam_codes.txt {listed}")
    banks = {}
    for corner in CORNERS:
        freq, y = bank_y(run, corner)
        c_var, q_var = yparams.capacitor_at(figures.FREQ, figures.port_y(freq, y, "var"))
        c_par, q_par = yparams.capacitor_at(figures.FREQ, figures.port_y(freq, y, "par"))
        banks[corner] = (c_var, q_var, c_par, q_par)
    compressed = {corner: compression(run, corner) for corner in CORNERS}
    woken = {corner: wake_samples(run, corner) for corner in CORNERS}
    temp = {row.name: row for row in rows}["sleep"].temp
    currents = {corner: sleep_currents(run, corner, temp) for corner in CORNERS}

    top_step = max(max(powers) for powers, _ in compressed.values())
    text = render(rows, record, plan, source, real, currents, top_step)
    plots = out / "datasheet"
    plots.mkdir(parents=True, exist_ok=True)
    plot_smith(zin, listed, plots / "zin_smith.png")
    plot_bank(banks, plots / "bank_c_q.png")
    plot_compression(compressed, plots / "compression.png")
    plot_wake(woken, plots / "wake.png")
    plot_sleep(currents, plots / "sleep.png", temp)
    (out / "datasheet.md").write_text(text + "\n")
    return out / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet of tunebank from a finished signoff run")
    parser.add_argument("run", help="the run's folder, build/signoff/cahtune")
    parser.add_argument("--out", default="build/datasheet", help="folder of datasheet.md and datasheet/*.png")
    parser.add_argument("--command", required=True, help="the command that made the run, as the datasheet names it")
    parser.add_argument("--crossings", default=str(crossings.RECORD))
    args = parser.parse_args(argv)
    try:
        date = run_date(args.run)
        root, commit = checkout(args.run)
        path = generate(args.run, args.out, Source(commit, date, args.command), args.crossings,
                        key=crossings.layout_key(root))
    except (DatasheetError, crossings.CrossingsError, tpmn.NetworkError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path} and {len(PLOTS)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
