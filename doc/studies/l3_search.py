"""L3 chosen on the extracted bank: the least tuning ratio over corners for each L3 of the sizing's grid.

python3 doc/studies/l3_search.py RUN [RUN ...] reads the Touchstone files of
the bank (bank_k_k.s2p) that the sparam bench writes into each run folder,
one folder a corner, and composes the 64 codes in the lumped network of
cahtune/plan.toml with L3 taken from the sizing's grid. C2 stays at the
plan's value, the one that minimises the insertion loss. It prints the least
tuning ratio, the worst loss of a real code and the least count of real
codes over the runs for every L3, and the L3 of highest least ratio whose
worst loss is inside the loss aim and whose real codes keep the sizing's
margin.
"""

import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cahtune import figures, sizing   # noqa: E402
from cahtune.benches import sparam    # noqa: E402


@dataclasses.dataclass(frozen=True)
class Point:
    l3: float             # H
    tuning_ratio: float   # least over the runs
    loss_db: float        # worst real code over the runs
    real_codes: int       # least over the runs


def sweep(banks, network, grid=sizing.L3_GRID):
    """One Point for each L3 of grid, from banks: a list of (freq, Y of the eight codes k/k)."""
    if not banks:
        raise SystemExit("no bank to sweep")
    points = []
    for l3 in grid:
        found = [figures.figures(freq, y, dataclasses.replace(network, l3=float(l3))) for freq, y in banks]
        points.append(Point(float(l3), min(f.tuning_ratio for f in found), max(f.il_db for f in found),
                            min(f.real_codes for f in found)))
    return points


def best(points, loss_db=sizing.LOSS_AIM_DB, real_codes=sizing.REAL_CODES_MIN):
    """The point of highest least tuning ratio inside the loss aim with enough real codes; None if none is."""
    kept = [point for point in points if point.loss_db <= loss_db and point.real_codes >= real_codes]
    return max(kept, key=lambda point: (point.tuning_ratio, -point.loss_db), default=None)


def main(argv):
    if not argv:
        raise SystemExit(__doc__)
    banks = []
    for run in argv:
        try:
            banks.append(sparam.read_touchstone(Path(run) / "touchstone"))
        except Exception as error:
            raise SystemExit(f"{run}: {error}") from None
    plan = sizing.read_plan()
    points = sweep(banks, figures.Network.of(plan))

    print("L3 (pH)  least tuning ratio  worst loss (dB)  least real codes")
    for point in points:
        mark = "  plan" if abs(point.l3 - plan.l3) < 1e-15 else ""
        print(f"{point.l3 * 1e12:7.0f}  {point.tuning_ratio:18.3f}  {point.loss_db:15.3f}  {point.real_codes:16d}{mark}")
    chosen = best(points)
    if chosen is None:
        print(f"no L3 keeps the loss within {sizing.LOSS_AIM_DB} dB with {sizing.REAL_CODES_MIN} real codes")
        return 1
    print(f"best within {sizing.LOSS_AIM_DB} dB and {sizing.REAL_CODES_MIN} real codes: L3 {chosen.l3 * 1e12:.0f} pH, "
          f"least tuning ratio {chosen.tuning_ratio:.3f}, worst loss {chosen.loss_db:.3f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
