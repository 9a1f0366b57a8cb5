import argparse
import subprocess
import sys
from pathlib import Path

from cahtune import cost, sizing, spice
from cahtune.benches import common

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
CORNER = "ss"
TIMEOUT = 1800


def build_old(commit, folder):
    tree = Path(folder).resolve() / "old_tree"
    subprocess.run(["git", "worktree", "add", "--detach", str(tree), commit], cwd=ROOT, check=True)
    subprocess.run(["make", "-C", str(tree), "netlists"], check=True)
    return tree / "build" / "extracted" / "tunebank.spice"


# code 7/7 of the operating point and 7/0 of the transient, LD and EN high
CODES = {"op": [1] * 6, "tran": [1, 1, 1, 0, 0, 0]}


def measure(label, analysis, netlist, folder, swing, start=False, attempt=0):
    place = Path(folder) / f"{label}_{analysis}{'_start' if start else ''}_{attempt}"
    place.mkdir(parents=True, exist_ok=True)
    header = place / "header.spice"
    header.write_text(spice.header(spice.CORNERS[CORNER]))
    rfp, rfv = swing
    levels = common.logic_levels(CODES[analysis], True) if start else {}
    deck = spice.render("netlist_cost.sp.j2", place / "netlist_cost.sp", search=HERE, header=header,
                        netlist=Path(netlist).resolve(), mode=analysis, rfv=rfv, rfp=rfp, start=levels)
    return cost.read_rusage(spice.run(deck, timeout=TIMEOUT), analysis)


def table(rows):
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        print("  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip())


def main():
    parser = argparse.ArgumentParser(description="ngspice cost of an old and a new tunebank netlist at ss")
    old = parser.add_mutually_exclusive_group(required=True)
    old.add_argument("--old", help="old extracted netlist")
    old.add_argument("--old-commit", help="commit to extract the old netlist from, in a worktree under --dir")
    parser.add_argument("--new", required=True, help="new extracted netlist")
    parser.add_argument("--dir", required=True, help="folder of the runs")
    parser.add_argument("--repeat", type=int, default=3, help="runs of each kind, taken in turn; the least counts")
    args = parser.parse_args()

    try:
        folder = Path(args.dir)
        folder.mkdir(parents=True, exist_ok=True)
        netlists = {"old": Path(args.old) if args.old else build_old(args.old_commit, folder),
                    "new": Path(args.new)}
        swing = sizing.read_swing(CORNER)
        counts = {label: cost.netlist_counts(path.read_text()) for label, path in netlists.items()}

        # runs in turn, one process at a time, so that a busy moment of the machine falls on both
        # netlists; the least of the repeats counts
        kinds = [(label, analysis, False) for analysis in cost.ANALYSES for label in cost.LABELS]
        kinds.insert(2, ("new", "op", True))
        found, spread = {}, {}
        for attempt in range(args.repeat):
            for label, analysis, start in kinds:
                run = measure(label, analysis, netlists[label], folder, swing, start, attempt)
                key = (label, analysis + ("_start" if start else ""))
                spread.setdefault(key, []).append(run["analysis_s"])
                if key not in found or run["analysis_s"] < found[key]["analysis_s"]:
                    found[key] = run
        plain = {key: value["analysis_s"] for key, value in found.items() if not key[1].endswith("_start")}
        ratio = cost.ratios(plain)
        ratio["op_start"] = found["old", "op"]["analysis_s"] / found["new", "op_start"]["analysis_s"]
    except (spice.SimulationError, sizing.SizingError, subprocess.CalledProcessError, OSError) as error:
        print(f"netlist cost failed: {error}", file=sys.stderr)
        return 1

    print(f"rfp = {swing[0]} V, rfv = {swing[1]} V peak at {CORNER}")
    for label, path in netlists.items():
        print(f"{label} = {path}")
    print()

    models = sorted({model for count in counts.values() for model in count["models"]})
    table([["netlist", "resistors", "capacitors", *models]] +
          [[label, count["resistors"], count["capacitors"], *(count["models"].get(model, 0) for model in models)]
           for label, count in counts.items()])
    print()

    table([["netlist", "analysis", "analysis_s", "all runs", "elapsed_s", "equations", "iterations", "gmin",
            "source"]] +
          [[label, analysis, f"{run['analysis_s']:.3f}", " ".join(f"{value:.2f}" for value in spread[label, analysis]),
            f"{run['elapsed_s']:.3f}", run["equations"], run["iterations"], "yes" if run["gmin_stepping"] else "no",
            "yes" if run["source_stepping"] else "no"]
           for (label, analysis), run in sorted(found.items(), key=lambda item: cost.LABELS.index(item[0][0]))])
    print("op_start: the operating point of the new netlist started from the logic levels (.nodeset)")
    print()

    for analysis, value in ratio.items():
        print(f"{analysis}_ratio = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
