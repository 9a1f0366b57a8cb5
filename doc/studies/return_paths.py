"""DC resistance of the RF, X and VSS paths of each bit of the extracted tunebank.

python3 doc/studies/return_paths.py [FOLDER [NETLIST]] reads Magic's resistor
network (flat.res.ext, flat.ext) of signoff's extraction of tunebank and the
extracted netlist, and prints for every bit the resistance from the pin to
its capacitors (RF), from the drains to the capacitors of one branch (X) and
from the switch sources to the VSS pin (VSS), each with the current spread
evenly over the terminals. It then prints the VSS figure of the Cvar MSB
with every VSS node below a height joined to the pin, which shows where
along the block the return loses.
"""

import collections
import re
import sys
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "signoff" / "cahtune.extract" / "cells" / "tunebank" / "rc"
NETLIST = ROOT / "build" / "extracted" / "tunebank.spice"
UNIT = 0.005   # um, of the coordinates in flat.res.ext
# a node of Magic's network: a label or an area at its lower left corner (n for a negative coordinate), and its piece
PIECE = re.compile(r"(label\d+x|a_n?\d+_n?\d+)([nt]\d+)?")


def network(folder):
    """Resistors (node, node, ohm) and node places in um from Magic's files."""
    places, resistors = {}, []
    for line in (Path(folder) / "flat.res.ext").read_text().splitlines():
        words = line.split()
        if words and words[0] == "rnode":
            places[words[1].strip('"')] = (int(words[4]) * UNIT, int(words[5]) * UNIT)
        elif words and words[0] == "resist":
            resistors.append((words[1].strip('"'), words[2].strip('"'), float(words[3])))
    if not resistors:
        raise SystemExit(f"no resistors in {folder}/flat.res.ext")
    return resistors, places


def magic_name(node):
    """The name in flat.res.ext of a node of the netlist: VSS__label67xt12 is label67x.t12, and
    VSS__a_n120_4n3 is a_n120_4.n3; None for a node that Magic did not name."""
    if "__" not in node:
        return None
    found = PIECE.fullmatch(node.split("__", 1)[1])
    if not found:
        return None
    return found.group(1) + ("." + found.group(2) if found.group(2) else "")


def resistance(resistors, into, out_of):
    """P / I**2 of a network fed evenly at the nodes into and drained evenly at out_of (one node: the pin)."""
    nets = {node.split(".")[0] for node in list(into) + list(out_of)}
    index = {}
    for a, b, _ in resistors:
        if a.split(".")[0] in nets and b.split(".")[0] in nets:
            index.setdefault(a, len(index))
            index.setdefault(b, len(index))
    rows, columns, values = [], [], []
    for a, b, ohm in resistors:
        if a in index and b in index and a != b:
            g = 1.0 / max(ohm, 1e-6)
            i, j = index[a], index[b]
            rows += [i, j, i, j]
            columns += [i, j, j, i]
            values += [g, g, -g, -g]
    size = len(index)
    matrix = sparse.coo_matrix((values, (rows, columns)), shape=(size, size)).tocsr()
    current = np.zeros(size)
    for nodes, sign in ((into, 1.0), (out_of, -1.0)):
        missing = [node for node in nodes if node not in index]
        if missing:
            raise SystemExit(f"{len(missing)} terminals are not in the resistor network, such as {missing[0]}")
        for node in nodes:
            current[index[node]] += sign / len(nodes)
    ground = index[out_of[0]]
    keep = np.array([k for k in range(size) if k != ground])
    voltage = np.zeros(size)
    voltage[keep] = linalg.spsolve(matrix[keep][:, keep].tocsc(), current[keep])
    return float(current @ voltage)


def joined(resistors, places, root, below):
    """The network with every node of the root's net lower than below merged into the root."""
    net = root.split(".")[0]

    def merge(node):
        x, y = places.get(node, (0.0, 1e9))
        return root if node.split(".")[0] == net and y < below else node

    return [(merge(a), merge(b), ohm) for a, b, ohm in resistors]


def terminals(netlist):
    """Per branch (xv2_3 and the like): source, drain and capacitor terminals, and the label of each pin."""
    sources, drains, plates = (collections.defaultdict(list) for _ in range(3))
    pins = {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        for word in words[1:]:
            found = re.match(r"(VSS|RFV|RFP)__(label\d+x)", word)
            if found:
                pins[found.group(1)] = found.group(2)
        if words[-1].startswith("pre_layout") and "sg13_lv_nmos" in words:
            drain, _, source = words[1:4]
            for x, other in ((drain, source), (source, drain)):
                branch = re.match(r"(x[vp]\d_\d)_x", x)
                if branch and other.startswith("VSS"):
                    sources[branch.group(1)].append(magic_name(other))
                    drains[branch.group(1)].append(magic_name(x))
        elif "cap_cmim" in words:
            branch = re.match(r"(x[vp]\d_\d)_x", words[2])
            if branch and words[1].split("__")[0] in ("RFV", "RFP"):
                plates[branch.group(1)].append((magic_name(words[1]), magic_name(words[2])))
    return sources, drains, plates, pins


def main(argv):
    folder = Path(argv[0]) if argv else FOLDER
    netlist = Path(argv[1]) if len(argv) > 1 else NETLIST
    resistors, places = network(folder)
    sources, drains, plates, pins = terminals(netlist)
    bits = sorted({branch[1:3] for branch in sources})
    print("bit  branches  RF (mohm)  X of one branch (mohm)  VSS (mohm)")
    for bit in bits:
        members = sorted(branch for branch in sources if branch[1:3] == bit)
        pin = pins["RFV" if bit[0] == "v" else "RFP"]
        rf = resistance(resistors, [top for branch in members for top, _ in plates[branch] if top], [pin])
        x = resistance(resistors, drains[members[0]], [bottom for _, bottom in plates[members[0]] if bottom])
        vss = resistance(resistors, [node for branch in members for node in sources[branch]], [pins["VSS"]])
        print(f"{bit}   {len(members):8d}  {rf * 1e3:9.1f}  {x * 1e3:22.1f}  {vss * 1e3:10.1f}")

    msb = [node for branch in sources if branch[1:3] == "v2" for node in sources[branch]]
    print("\nVSS of the Cvar MSB with the VSS nodes below a height joined to the pin")
    for below in (0.0, 28.0, 100.0, 109.0, 113.0, 140.0, 160.0):
        merged = joined(resistors, places, pins["VSS"], below)
        fed = [pins["VSS"] if places.get(node, (0.0, 1e9))[1] < below else node for node in msb]
        share = [node for node in fed if node != pins["VSS"]]
        value = resistance(merged, share, [pins["VSS"]]) * len(share) ** 2 / len(fed) ** 2 if share else 0.0
        print(f"  below {below:5.1f} um: {value * 1e3:6.1f} mohm")


if __name__ == "__main__":
    main(sys.argv[1:])
