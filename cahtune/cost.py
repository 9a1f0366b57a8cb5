import math
import re
from collections import Counter

from cahtune.spice import NUMBER, SimulationError

LABELS = ("old", "new")
ANALYSES = ("op", "tran")

TIMES = {
    "analysis_s": "Total analysis time (seconds)",
    "elapsed_s": "Total elapsed time (seconds)",
    "transient_s": "Transient analysis time",
}
COUNTS = {"equations": "Circuit Equations", "iterations": "Total iterations"}

# the op statistics are printed as "Matrix ...", those of a transient as "Transient ..."
STEPS = {"load_s": "load time", "factor_s": "factor time"}
STEP_PREFIX = {"op": "Matrix", "tran": "Transient"}

GMIN_STEPPING = re.compile(r"Starting (?:dynamic |true )?gmin stepping")
SOURCE_STEPPING = re.compile(r"Starting source stepping")


def _last(text, label):
    found = re.findall(rf"(?m)^[ \t]*{re.escape(label)}[ \t]*=[ \t]*(\S*)", text)
    if not found:
        raise SimulationError(f"no '{label}' line in the rusage output")
    return found[-1]


def _seconds(text, label):
    value = _last(text, label)
    if not re.fullmatch(NUMBER, value) or float(value) < 0:
        raise SimulationError(f"{label} = {value!r} is not a time")
    return float(value)


def _count(text, label):
    value = _last(text, label)
    if not re.fullmatch(r"\d+", value):
        raise SimulationError(f"{label} = {value!r} is not a count")
    return int(value)


def read_rusage(text, analysis="op"):
    """The figures of ngspice's 'rusage all' after one analysis, from the last line of each."""
    if analysis not in STEP_PREFIX:
        raise SimulationError(f"no rusage figures for analysis {analysis!r}")
    found = {name: _seconds(text, label) for name, label in TIMES.items()}
    found |= {name: _seconds(text, f"{STEP_PREFIX[analysis]} {label}") for name, label in STEPS.items()}
    found |= {name: _count(text, label) for name, label in COUNTS.items()}
    found["gmin_stepping"] = bool(GMIN_STEPPING.search(text))
    found["source_stepping"] = bool(SOURCE_STEPPING.search(text))
    return found


def _positive_time(runs, key):
    if key not in runs:
        raise SimulationError(f"no run of {key[0]} {key[1]}")
    value = runs[key]
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SimulationError(f"{key[0]} {key[1]} took {value!r} s, which is not a time to compare")
    return float(value)


def ratios(runs):
    """Old over new analysis seconds for each analysis of runs, keyed (label, analysis)."""
    strange = [label for label, _ in runs if label not in LABELS]
    if strange:
        raise SimulationError(f"netlist labels {strange} are neither old nor new")
    analyses = list(dict.fromkeys(analysis for _, analysis in runs))
    if not analyses:
        raise SimulationError("no runs to compare")
    return {analysis: _positive_time(runs, ("old", analysis)) / _positive_time(runs, ("new", analysis))
            for analysis in analyses}


def netlist_counts(text):
    """Resistors, capacitors and subcircuit instances by model in a SPICE netlist."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)

    resistors = capacitors = 0
    models = Counter()
    for card in cards:
        words = card.split()
        if not words:
            continue
        kind = words[0][0].upper()
        if kind == "R":
            resistors += 1
        elif kind == "C":
            capacitors += 1
        elif kind == "X":
            first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if first_parameter > 1:
                models[words[first_parameter - 1]] += 1
    return {"resistors": resistors, "capacitors": capacitors, "models": dict(sorted(models.items()))}
