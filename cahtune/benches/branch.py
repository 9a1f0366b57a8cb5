"""Branch bench: one branch of a bank under the peak swing of that bank at 10 dBm.

The branch runs off (G at 0 V, GB at VDD) and on (G at VDD, GB at 0 V), each
driven at RF by a sine of the peak that the sizing gives for its bank node at
the bench's corner. The off transient runs for several time constants of the
X divider, so X settles under RF; an on X sits at 0 V and needs only a few
periods. The figures come from whole periods at the end of each run, and
the shift of X from the off branch's operating point before the drive.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from cahtune import sizing, spice
from cahtune.benches import common
from cahtune.layout import branch as layout

FREQ = 2e9
STEPS_PER_PERIOD = 40
WINDOW_PERIODS = 10
SETTLE_TIME_CONSTANTS = 4
ON_SETTLE_PERIODS = 20
# typical figures for the settling estimate only: unit cap_cmim and nsw off capacitance per um
UNIT_C = 218e-15
COFF_W = 0.77e-15
MIN_SWING = 1e-3         # V on X, below which the drive did not reach the branch
NODE = {"branch_var": "rfv", "branch_par": "rfp"}
COLUMNS = ("x_off", "gate_off", "x_on", "gate_on")
PRINTED = ["zon_re", "zon_im", "zoff_re", "zoff_im"]


def settle_periods(cell, plan):
    """Whole periods for SETTLE_TIME_CONSTANTS of (Rx || Rx2) times the capacitance at X."""
    sizes = layout.sizes_for(plan, cell.removeprefix("branch_"))
    divider = sizes.rx * sizes.rx2 / (sizes.rx + sizes.rx2)
    tau = divider * (sizes.units * UNIT_C + sizes.width * COFF_W)
    return math.ceil(SETTLE_TIME_CONSTANTS * tau * FREQ)


def fundamental(wave, periods):
    """Peak amplitude of the component at the period of a wave sampled over whole periods."""
    return abs(common.phasor(wave, periods))


terminal_peaks = common.terminal_peaks


def worst_stress(states):
    """(volts, state, pair) of the greatest terminal peak over the states, a dict of state -> peaks."""
    return max(((volts, state, pair) for state, peaks in states.items() for pair, volts in peaks.items()),
               key=lambda item: item[0])


def wave_figures(waves, periods=WINDOW_PERIODS):
    """Figures from the window of the transient, a dict of the four columns over whole periods."""
    lengths = {len(waves[name]) for name in COLUMNS}
    if len(lengths) != 1 or lengths.pop() < periods * 8:
        raise spice.SimulationError("the transient window is short or ragged")
    for name in COLUMNS:
        if not np.all(np.isfinite(waves[name])):
            raise spice.SimulationError(f"{name} is not finite")
    x_off, gate_off = np.asarray(waves["x_off"]), np.asarray(waves["gate_off"])
    swing = fundamental(x_off, periods)
    if swing < MIN_SWING:
        raise spice.SimulationError("X of the off branch does not swing")
    k = fundamental(gate_off, periods) / swing
    vx = float(np.mean(x_off))
    states = {"off": terminal_peaks(x_off, gate_off),
              "on": terminal_peaks(np.asarray(waves["x_on"]), np.asarray(waves["gate_on"]))}
    stress, state, pair = worst_stress(states)
    return {"k": k, "vx_v": vx, "vpk_v": swing, "x_low_v": vx - (1 - k) * swing, "stress_v": stress,
            "stress_at": f"{pair} of the {state} switch"}


def ac_figures(zon, zoff, freq=FREQ):
    """On Q, and on over off capacitance, from the impedances into RF."""
    for z in (zon, zoff):
        if not all(math.isfinite(part) for part in (z.real, z.imag)):
            raise spice.SimulationError(f"impedance {z} is not finite")
        if z.imag >= 0:
            raise spice.SimulationError(f"impedance {z} into RF is not capacitive")
    if zon.real <= 0:
        raise spice.SimulationError(f"on resistance {zon.real} ohm is not positive")
    w = 2 * math.pi * freq
    con, coff = -1 / (w * zon.imag), -1 / (w * zoff.imag)
    return {"q_on": -zon.imag / zon.real, "c_ratio": con / coff, "con_pf": con * 1e12, "coff_pf": coff * 1e12}


def x_shift_mv(vx, x_dc):
    """Mean level of X settled under RF less its DC level, in mV."""
    if not (math.isfinite(vx) and math.isfinite(x_dc)):
        raise spice.SimulationError(f"X of {vx} V under RF and {x_dc} V at DC are not both finite")
    return (vx - x_dc) * 1e3


def read_window(path, periods=WINDOW_PERIODS, steps=STEPS_PER_PERIOD):
    """X and the gate over the last whole periods, from wrdata with one time scale and vector names."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 3:
        raise spice.SimulationError(f"{path} has {table.shape[1]} columns, not 3")
    count = periods * steps
    if table.shape[0] < count:
        raise spice.SimulationError(f"{path} has {table.shape[0]} points, fewer than the {count} of the window")
    return table[-count:, 1], table[-count:, 2]


def transient(folder, header, netlist, cell, state, vpk, settle):
    period = 1 / FREQ
    data = Path(folder) / f"{cell}_{state}.txt"
    if data.exists():
        data.unlink()
    deck = spice.render("branch_tran.sp.j2", Path(folder) / f"{cell}_{state}.sp", header=header,
                        netlist=netlist, cell=cell, state=state, freq=FREQ, vpk=vpk,
                        step=period / STEPS_PER_PERIOD, start=settle * period,
                        stop=(settle + WINDOW_PERIODS) * period, data=data.name)
    x_dc = spice.values(spice.run(deck, timeout=3600), ["x_dc"])["x_dc"]
    return read_window(data) + (x_dc,)


def simulate(folder, header, netlist, cell, process, plan_file=sizing.PLAN_FILE):
    plan = sizing.read_plan(plan_file)
    rfp, rfv = sizing.read_swing(process, plan_file)
    vpk = rfv if NODE[cell] == "rfv" else rfp
    waves = {}
    waves["x_off"], waves["gate_off"], x_dc = transient(folder, header, netlist, cell, "off", vpk,
                                                        settle_periods(cell, plan))
    waves["x_on"], waves["gate_on"], _ = transient(folder, header, netlist, cell, "on", vpk, ON_SETTLE_PERIODS)
    found = wave_figures(waves)
    found["x_shift_mv"] = x_shift_mv(found["vx_v"], x_dc)
    deck = spice.render("branch_ac.sp.j2", folder / f"{cell}_ac.sp", header=header, netlist=netlist,
                        cell=cell, freq=FREQ)
    values = spice.values(spice.run(deck), PRINTED)
    found.update(ac_figures(complex(values["zon_re"], values["zon_im"]),
                            complex(values["zoff_re"], values["zoff_im"])))
    return found, vpk


def report(found):
    names = ["k", "x_low_v", "stress_v", "x_shift_mv", "vx_v", "vpk_v", "q_on", "c_ratio", "con_pf", "coff_pf"]
    return [f"{name} = {found[name]:.6g}" for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description="gate follow, low point of X and peak voltages of a branch")
    common.add_arguments(parser)
    args = parser.parse_args(argv)
    cell = args.cell or "branch_var"
    try:
        if cell not in NODE:
            raise spice.SimulationError(f"no bank node for cell {cell}")
        run = common.setup(args)
        found, vpk = simulate(run.folder, run.header, run.netlist, cell, run.process)
    except (spice.SimulationError, sizing.SizingError) as error:
        print(f"branch bench failed: {error}", file=sys.stderr)
        return 1
    print(f"* {cell} at {vpk:.4g} V peak on RF; the greatest terminal peak is on the {found['stress_at']}")
    print("\n".join(report(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
