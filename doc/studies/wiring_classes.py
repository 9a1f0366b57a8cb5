"""Figures of merit of the extracted tunebank with one class of its wiring shorted.

python3 doc/studies/wiring_classes.py [--dir FOLDER] [--corner ss] [--netlist NETLIST] [--magic FOLDER]
    [--jobs 2] [--margins 0 2]

Every parasitic resistor of the netlist is classed by the net it lies on:
RF (RFV, RFP and the top plates of the capacitors on X), X (the switch
drains of each branch), VSS or other. A copy of the netlist is written for
each class with the two nodes of every resistor of the class merged, and the
sparam bench runs on each copy in a run folder of its own, at most --jobs at
once. The nodes are merged rather than joined by a tiny resistor, because
merging is exact and takes the nodes out of the matrix instead of adding
conductances many decades above gmin. A merged copy also runs in about half
the time.

The VSS wiring is also split by place, using Magic's own network of the same
extraction (flat.res.ext for the places, flat.spice for the values), because
the reduced network of the netlist has lost where its resistors lie. A
resistor is in the rows of a branch when both of its nodes lie in the
rectangle of that branch's switch terminals, grown by each of --margins. The
split is approximate. The source sheets and buses run across any such edge,
so about as many resistors cross it as lie inside. X is not split, because
its Metal5 plate lies over the rows and the network records no layer.
"""

import argparse
import collections
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cahtune import spice
from cahtune.layout import tunebank

sys.path.insert(0, str(Path(__file__).resolve().parent))
from return_paths import UNIT, magic_name  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "extracted" / "tunebank.spice"
MAGIC = ROOT / "build" / "signoff" / "cahtune.extract" / "cells" / "tunebank" / "rc"
FOLDER = ROOT / "build" / "wiring_classes"
CELL = "tunebank"
CLASSES = ("RF", "X", "VSS")
PINS = {"RFV": "RF", "RFP": "RF", "VSS": "VSS"}
X_NETS = tuple(tunebank.net_names(bank, bit, index)["x"] for bank, bit, index in tunebank.branches())
GROUND = ("0", "gnd")
SWITCH = "sg13_lv_nmos"
CAPACITOR = "cap_cmim"
# the extracted netlist holds no wire resistor under 1 mohm, so the copies that take Magic's own
# network floor it there too, and reproduce the netlist's figures with nothing shorted
FLOOR = 1e-3
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.I)


class StudyError(RuntimeError):
    pass


@dataclass
class Netlist:
    lines: list           # logical lines, continuations joined
    ports: list
    start: int            # index of the .subckt line of the cell
    end: int              # index of its .ends line
    resistors: list       # (line index, node, node, ohm)
    plates: list          # (top, bottom) of every MIM capacitor
    switches: list        # (drain, source) of every switch transistor


def spice_number(word):
    found = NUMBER.fullmatch(word)
    if not found:
        raise ValueError(word)
    return float(found.group(1)) * SCALE[(found.group(2) or "").lower()]


def net_of(node):
    return node.split("__", 1)[0]


def instance_nodes(words):
    """Nodes of an X line: the words up to its subcircuit name, which is the last before the first parameter."""
    count = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return words[1:count - 1]


def element_nodes(words):
    return instance_nodes(words) if words[0][0].upper() == "X" else words[1:3]


def read_netlist(text, cell=CELL):
    """The lines, ports and elements of one subcircuit; a garbled element line or a missing cell raises."""
    lines, numbers = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
            numbers.append(number)

    start = end = None
    ports, resistors, plates, switches = [], [], [], []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            start, ports = index, words[2:]
            continue
        if keyword == ".ends" and start is not None and end is None:
            end = index
            continue
        if start is None or end is not None or keyword.startswith("."):
            continue

        where = f"line {numbers[index]}"
        letter = keyword[0]
        if letter == "r":
            if len(words) != 4:
                raise StudyError(f"{where}: a resistor of {len(words)} words, not name, two nodes and a value")
            try:
                ohm = spice_number(words[3])
            except ValueError:
                raise StudyError(f"{where}: resistor value {words[3]!r} is not a number") from None
            if not (math.isfinite(ohm) and ohm > 0):
                raise StudyError(f"{where}: resistor value {words[3]!r} is not positive")
            resistors.append((index, words[1], words[2], ohm))
        elif letter == "c":
            if len(words) < 4:
                raise StudyError(f"{where}: a capacitor of {len(words)} words")
        elif letter == "x":
            nodes = instance_nodes(words)
            if not nodes:
                raise StudyError(f"{where}: an instance without nodes")
            model = words[len(nodes) + 1]
            if model == CAPACITOR and len(nodes) == 2:
                plates.append(tuple(nodes))
            elif model == SWITCH and len(nodes) == 4:
                switches.append((nodes[0], nodes[2]))
        else:
            raise StudyError(f"{where}: unknown element {words[0]!r}")

    if start is None or end is None:
        raise StudyError(f"no whole subcircuit {cell} in the netlist")
    return Netlist(lines, ports, start, end, resistors, plates, switches)


def net_classes(netlist, x_nets=X_NETS):
    """Class of each net of RF, X and VSS: the pins, the switch drains, and the top plates of the capacitors on X."""
    nets = {net_of(node) for _, a, b, _ in netlist.resistors for node in (a, b)}
    missing = [net for net in list(PINS) + list(x_nets) if net not in nets]
    if missing:
        raise StudyError(f"the netlist has no resistor on {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more nets" if len(missing) > 4 else ""))
    classes = dict(PINS) | {net: "X" for net in x_nets}
    for top, bottom in netlist.plates:
        if classes.get(net_of(bottom)) == "X":
            net = net_of(top)
            if classes.setdefault(net, "RF") != "RF":
                raise StudyError(f"a capacitor on {net_of(bottom)} has its top plate on {net}, a {classes[net]} net")
    return classes


def resistor_class(classes, a, b):
    """RF, X, VSS or other.

    A resistor to ground is the DC path that the extraction gives floating
    metal, so it is other and never shorted. A resistor between two nets
    that are both other is other. One that joins a net of a class to any
    other net raises, because shorting it would join two nets.
    """
    if a in GROUND or b in GROUND:
        return "other"
    first, second = net_of(a), net_of(b)
    kind = classes.get(first, "other")
    if first != second and (kind != "other" or classes.get(second, "other") != "other"):
        raise StudyError(f"a resistor joins {first} to {second}")
    return kind


def classify(netlist, classes):
    return [resistor_class(classes, a, b) for _, a, b, _ in netlist.resistors]


def merges(pairs, ports):
    """New name of every node that a shorted pair touches: its group's port, else its net's own name, else the least."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in pairs:
        parent[root(a)] = root(b)
    groups = collections.defaultdict(list)
    for node in list(parent):
        groups[root(node)].append(node)

    names = {}
    for members in groups.values():
        pins = sorted(set(members) & set(ports))
        if len(pins) > 1:
            raise StudyError(f"shorting would join the ports {' and '.join(pins)}")
        chosen = (pins or sorted(node for node in members if "__" not in node) or sorted(members))[0]
        names |= {node: chosen for node in members}
    return names


def variant(netlist, dropped, joined, added=(), title=""):
    """The netlist text with the resistors at the indices in dropped left out, the node pairs in joined merged,
    and the resistors (node, node, ohm) in added put in."""
    names = merges(joined, netlist.ports)
    text = [f"* written by doc/studies/wiring_classes.py{', ' + title if title else ''}"]
    for index, line in enumerate(netlist.lines):
        if index in dropped:
            continue
        if index == netlist.end:
            for number, (a, b, ohm) in enumerate(added):
                a, b = names.get(a, a), names.get(b, b)
                if a != b:
                    text.append(f"Rmagic{number} {a} {b} {ohm:.6g}")
        words = line.split()
        if netlist.start < index < netlist.end and words and words[0][0].upper() in "RCX":
            nodes = element_nodes(words)
            renamed = [names.get(node, node) for node in nodes]
            if words[0][0].upper() in "RC" and renamed[0] == renamed[1]:
                continue
            line = " ".join([words[0]] + renamed + words[len(nodes) + 1:])
        text.append(line)
    return "\n".join(text) + "\n"


def shorted(netlist, kinds, names, title):
    """The netlist with the resistors of the classes in names merged away."""
    chosen = [(index, a, b) for (index, a, b, _), kind in zip(netlist.resistors, kinds) if kind in names]
    return variant(netlist, {index for index, _, _ in chosen}, [(a, b) for _, a, b in chosen], title=title)


def read_magic(folder):
    """Places (um) of the nodes of Magic's network (flat.res.ext) and its resistors (node, node, ohm).

    The resistors are read from Magic's SPICE output of the same network
    (flat.spice), because ext2spice writes most of them 0.5 mohm above the
    value in flat.res.ext and the extracted netlist is made from its output.
    A missing file or a garbled line raises.
    """
    places, resistors = {}, []
    for name in ("flat.res.ext", "flat.spice"):
        path = Path(folder) / name
        if not path.is_file():
            raise StudyError(f"no {path}")
        for number, line in enumerate(path.read_text().splitlines(), 1):
            words = line.split()
            try:
                if name == "flat.res.ext" and words and words[0] == "rnode":
                    places[words[1].strip('"')] = (int(words[4]) * UNIT, int(words[5]) * UNIT)
                elif name == "flat.spice" and words and words[0][0] in "Rr":
                    if len(words) != 4:
                        raise ValueError(line)
                    if words[1] != words[2]:
                        resistors.append((words[1], words[2], spice_number(words[3])))
            except (IndexError, ValueError):
                raise StudyError(f"{path} line {number} is garbled: {line.strip()[:80]!r}") from None
    if not places or not resistors:
        raise StudyError(f"no {'node places' if not places else 'resistor'} in Magic's files in {folder}")
    return places, resistors


def netlist_name(node, nets):
    """The word of the netlist for a node of Magic's network, given the net of each of Magic's names."""
    base, _, piece = node.partition(".")
    net = nets.get(base)
    if net is None:
        return None
    return f"{net}__{base}{piece}" if piece else net


def magic_nets(netlist):
    """Net of each of Magic's node names that the netlist carries."""
    nets = {}
    for line in netlist.lines:
        for word in line.split()[1:]:
            name = magic_name(word)
            if name:
                base = name.split(".")[0]
                if nets.setdefault(base, net_of(word)) != net_of(word):
                    raise StudyError(f"Magic's node {base} lies on {nets[base]} and {net_of(word)}")
    return nets


def row_boxes(netlist, places, margin=0.0, x_nets=X_NETS):
    """Per X net, the rectangle (x1, y1, x2, y2) in um spanned by the drain and source terminals of its
    switches, grown by margin on every side."""
    corners = collections.defaultdict(list)
    for drain, source in netlist.switches:
        for net in {net_of(drain), net_of(source)} & set(x_nets):
            for node in (drain, source):
                place = places.get(magic_name(node))
                if place is None:
                    raise StudyError(f"switch terminal {node} has no place in Magic's network")
                corners[net].append(place)
    missing = [net for net in x_nets if net not in corners]
    if missing:
        raise StudyError(f"no switch on {', '.join(missing)}")
    return {net: (min(x for x, _ in found) - margin, min(y for _, y in found) - margin,
                  max(x for x, _ in found) + margin, max(y for _, y in found) + margin)
            for net, found in corners.items()}


def box_of(place, boxes):
    if place is None:
        return None
    x, y = place
    return next((net for net, (x1, y1, x2, y2) in boxes.items() if x1 <= x <= x2 and y1 <= y <= y2), None)


def net_network(netlist, places, resistors, net):
    """Magic's resistors of one net in the words of the netlist, floored, with the places of their nodes.

    Raises where a node of the netlist's own resistors of the net is missing
    from Magic's network, because then the two do not come from one extraction.
    """
    nets = magic_nets(netlist)
    found = []
    for a, b, ohm in resistors:
        words = netlist_name(a, nets), netlist_name(b, nets)
        if words[0] and net_of(words[0]) == net:
            found.append((*words, max(ohm, FLOOR), places.get(a), places.get(b)))
    own = {node for _, a, b, _ in netlist.resistors for node in (a, b) if net_of(node) == net}
    lost = own - {node for a, b, *_ in found for node in (a, b)}
    if lost:
        raise StudyError(f"{len(lost)} nodes of {net} in the netlist, such as {sorted(lost)[0]}, "
                         "are not in Magic's network")
    return found


def rows_of(network, boxes):
    """The row (X net) of each resistor whose two nodes lie in its rectangle, else None."""
    found = []
    for *_, first, second in network:
        row = box_of(first, boxes)
        found.append(row if row is not None and box_of(second, boxes) == row else None)
    return found


def split(netlist, kinds, network, rows, part, title):
    """The netlist with the resistors of the network's net replaced by the network, those of part merged:
    "in" the rows, "out" of them, or "none"."""
    net = net_of(network[0][0])
    dropped = {index for (index, a, _, _), kind in zip(netlist.resistors, kinds) if net_of(a) == net and kind != "other"}
    joined, kept = [], []
    for (a, b, ohm, *_), row in zip(network, rows):
        if part != "none" and (part == "in") == (row is not None):
            joined.append((a, b))
        else:
            kept.append((a, b, ohm))
    return variant(netlist, dropped, joined, kept, title=title)


def read_bench(out, err):
    """fom_var, fom_par and the least bit Q of each bank from the sparam bench's figures and notes."""
    found = {}
    for line in out.splitlines():
        match = re.fullmatch(r"(fom_var|fom_par) = (\S+)", line.strip())
        if match:
            if match.group(1) in found:
                raise StudyError(f"{match.group(1)} is printed twice")
            found[match.group(1)] = match.group(2)
    qs = [line for line in err.splitlines() if line.startswith("bit Q, D0 to D5:")]
    missing = [name for name in ("fom_var", "fom_par") if name not in found] + (["bit Q"] if not qs else [])
    if missing:
        raise StudyError(f"the bench printed no {', '.join(missing)}")
    if len(qs) > 1:
        raise StudyError("bit Q is printed twice")
    words = [word.strip() for word in qs[0].split(":", 1)[1].split(",")]
    try:
        values = {name: float(value) for name, value in found.items()}
        bits = [float(word) for word in words]
    except ValueError:
        raise StudyError(f"a figure is not a number: {found} {words}") from None
    if len(bits) != 6 or not all(math.isfinite(value) for value in bits + list(values.values())):
        raise StudyError(f"bit Q of {len(bits)} bits, or a figure that is not finite")
    return values | {"q_var": min(bits[:3]), "q_par": min(bits[3:])}


def run(name, text, folder, corner):
    place = folder / re.sub(r"\W+", "_", name).strip("_")
    place.mkdir(parents=True, exist_ok=True)
    netlist = place / f"{CELL}.spice"
    netlist.write_text(text)
    done = subprocess.run([sys.executable, "-m", "cahtune.benches.sparam", "--corner", corner,
                           "--netlist", str(netlist), "--dir", str(place / "run")], capture_output=True, text=True)
    (place / "bench.out").write_text(done.stdout)
    (place / "bench.err").write_text(done.stderr)
    if done.returncode:
        last = (done.stderr.strip().splitlines() or ["no message"])[-1]
        raise StudyError(f"{name}: the sparam bench gave {done.returncode}: {last}")
    return read_bench(done.stdout, done.stderr)


def bit_counts(kinds, netlist, rows):
    """Per bit: branches, X resistors of the netlist, VSS resistors of Magic's network inside its rows."""
    x_count = collections.Counter(net_of(a) for (_, a, _, _), kind in zip(netlist.resistors, kinds) if kind == "X")
    inside = collections.Counter(row for row in rows if row)
    counts = {}
    for bank, bit, index in tunebank.branches():
        net = tunebank.net_names(bank, bit, index)["x"]
        branches, x, vss = counts.get(bit, (0, 0, 0))
        counts[bit] = (branches + 1, x + x_count[net], vss + inside[net])
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of merit of tunebank with one class of wiring shorted")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--magic", type=Path, default=MAGIC,
                        help="folder of flat.res.ext and flat.spice of the same extraction")
    parser.add_argument("--corner", default="ss", choices=sorted(spice.CORNERS))
    parser.add_argument("--dir", type=Path, default=FOLDER)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--margins", type=float, nargs="+", default=[0.0],
                        help="um by which the rectangle of the switch terminals of a branch is grown")
    args = parser.parse_args(argv)

    try:
        if not args.netlist.is_file():
            raise StudyError(f"no {args.netlist}")
        netlist = read_netlist(args.netlist.read_text())
        kinds = classify(netlist, net_classes(netlist))
        places, resistors = read_magic(args.magic)
        network = net_network(netlist, places, resistors, "VSS")
        rows = {margin: rows_of(network, row_boxes(netlist, places, margin)) for margin in args.margins}
    except StudyError as error:
        print(f"wiring_classes: {error}", file=sys.stderr)
        return 1

    count = collections.Counter(kinds)
    variants = [("none", 0, shorted(netlist, kinds, (), "nothing shorted"))]
    variants += [(kind, count[kind], shorted(netlist, kinds, (kind,), f"{kind} shorted")) for kind in CLASSES]
    variants.append(("all three", sum(count[kind] for kind in CLASSES),
                     shorted(netlist, kinds, CLASSES, "RF, X and VSS shorted")))
    variants.append(("none, VSS of Magic", 0, split(netlist, kinds, network, rows[args.margins[0]], "none",
                                                    "VSS as in Magic's network")))
    for margin, found in rows.items():
        inside = sum(1 for row in found if row)
        variants += [(f"VSS in the rows +{margin:g}", inside,
                      split(netlist, kinds, network, found, "in", f"VSS in the rows (+{margin:g} um) shorted")),
                     (f"VSS outside +{margin:g}", len(network) - inside,
                      split(netlist, kinds, network, found, "out", f"VSS outside the rows (+{margin:g} um) shorted"))]

    folder = args.dir.resolve()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [(name, number, pool.submit(run, name, text, folder, args.corner)) for name, number, text in variants]
    failed = 0
    print(f"corner {args.corner}, netlist {args.netlist.resolve()}")
    print(f"{'shorted':22s} {'resistors':>9s} {'fom_var':>8s} {'fom_par':>8s} {'Q var':>7s} {'Q par':>7s}")
    for name, number, future in futures:
        try:
            found = future.result()
        except StudyError as error:
            print(f"wiring_classes: {error}", file=sys.stderr)
            print(f"{name:22s} {number:9d}   failed")
            failed += 1
            continue
        print(f"{name:22s} {number:9d} {found['fom_var']:8.2f} {found['fom_par']:8.2f} "
              f"{found['q_var']:7.2f} {found['q_par']:7.2f}")

    print(f"\nresistors in the netlist: RF {count['RF']}, X {count['X']}, VSS {count['VSS']}, other {count['other']}; "
          f"VSS in Magic's network {len(network)}")
    for margin, found in rows.items():
        print(f"\nbit  branches  X resistors  VSS resistors of Magic's network in the rows +{margin:g} um")
        for bit, (branches, x, inside) in sorted(bit_counts(kinds, netlist, found).items()):
            print(f"D{bit}   {branches:8d}  {x:11d}  {inside:10d}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
