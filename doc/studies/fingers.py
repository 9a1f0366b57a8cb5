"""Ron and Coff at 2 GHz of nsw rows of 20 um fingers fed from both ends against 10 um fingers fed from one.

    python3 doc/studies/fingers.py FOLDER [--corner ss] [--width 200]

Each row holds the same switch width at a bus height of the bank's rows
(branch.BUSES). Magic draws it with nsw.build, reads its GDS back, counts
the errors of its full DRC style and extracts it as signoff's rc extraction
does. Netgen matches the extraction with a schematic of the row, and the
switch bench (decks/switch.sp.j2) gives Ron and Coff into D at the corner.

The feeds are "one" (the default row), "open" (both_ends as drawn, whose
far Metal2 buses reach D and S only through the stripes) and "both" (the
far buses also labelled D and S at their middles, which stands for the
via stacks that a branch must put on them).
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from cahtune import spice  # noqa: E402
from cahtune.benches import switch  # noqa: E402
from cahtune.layout import branch, magic, nsw  # noqa: E402

FEEDS = ("one", "open", "both")
MARGIN = 0.02           # of Ron x Coff, for a 20 um row fed from both ends to hold the figure of a 10 um row
NETGEN_SETUP = "ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl"
PORTS = ("D", "G", "S", "B")


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    fingers: int
    width: float        # um of one finger
    bus: float          # um, height of the drain and source buses
    feed: str

    @property
    def name(self):
        return f"nsw_{self.fingers}x{self.width:g}_bus{self.bus:g}_{self.feed}".replace(".", "p")

    @property
    def total(self):
        return self.fingers * self.width

    def cell(self):
        if self.feed not in FEEDS:
            raise StudyError(f"no feed {self.feed!r}")
        return nsw.build(self.name, fingers=self.fingers, width=self.width, bus=self.bus,
                         both_ends=self.feed != "one")


def cases(total, buses=None):
    found = []
    for bus in sorted(set((buses or branch.BUSES).values()), reverse=True):
        for width in (10.0, 20.0):
            fingers = total / width
            if fingers != int(fingers) or int(fingers) % 2:
                raise StudyError(f"{total:g} um is no even count of {width:g} um fingers")
            found += [Case(int(fingers), width, bus, feed) for feed in FEEDS]
    return found


def schematic(case):
    dummy = f"sg13_lv_nmos w={case.width:g}u l=0.13u ng=1"
    return "\n".join([
        f"* {case.name}: written by doc/studies/fingers.py",
        f".subckt {case.name} D G S B",
        f"XM1 D G S B sg13_lv_nmos w={case.total:g}u l=0.13u ng={case.fingers}",
        f"XMDL S S S B {dummy}",
        f"XMDR S S S B {dummy}",
        f".ends {case.name}", ""])


def far_labels(cell):
    """Port labels at the middles of the far buses, in the form of the cell's own port labels."""
    labels = []
    for port, key in (("D", "drain_metal2"), ("S", "source_metal2")):
        rect = cell.anchors[key]
        middle = (rect.x1 + rect.x2) / 2
        labels.append((port, magic.Rect(middle - 0.2, rect.y1, middle + 0.2, rect.y2)))
    return labels


def extract_script(gds, top, labels=(), resistance=False):
    """Tcl that reads the GDS and writes its netlists as signoff's c or rc extraction does.

    Without resistance it also counts DRC errors and writes the netlist for
    netgen; the rc extraction runs in a Magic of its own, as in signoff.
    """
    lines = ["crashbackups stop", "if {[catch {", "drc off", f'gds read "{Path(gds).resolve()}"',
             f'if {{[cellname list exists "{top}"] eq 0}} {{ error {{the cell was not read}} }}',
             f'load "{top}"', "select top cell", "expand"]
    if not resistance:
        lines += ["drc style drc(full)", "drc on", "drc check", "drc catchup",
                  'puts "cahtune_drc [drc list count total]"', 'puts "cahtune_drc_why [drc listall why]"', "drc off"]
    # far buses joined to their ports
    for port, rect in labels:
        lines += [rect.tcl_box(), f"label {port} c metal2"]
    lines += ["port makeall", "select top cell",
              "extract do local", "ext2spice lvs", "ext2spice hierarchy off", "ext2spice subcircuit top on"]
    if resistance:
        lines += ["ext2spice cthresh 0", "extresist simplify off", "extract all", "extresist threshold 0",
                  "extresist tolerance 1e-6", "extresist all", "ext2spice extresist on", f"ext2spice -o {top}.rc.spice"]
    else:
        lines += ["extract no resistance", "extract do aliases", "extract all", f"ext2spice -o {top}.lvs.spice",
                  "ext2spice cthresh 0", f"ext2spice -o {top}.c.spice"]
    lines += ['} problem]} { puts "Error: $problem" } else { puts "cahtune_done" }', "quit -noprompt"]
    return "\n".join(lines) + "\n"


def read_drc(text):
    """Magic's DRC count from the extraction log; no count, or one that is no number, raises."""
    found = re.findall(r"^cahtune_drc (\S+)\s*$", text, re.M)
    if len(found) != 1 or not found[0].isdigit():
        raise StudyError(f"no DRC count in the Magic log ({found or 'none'})")
    return int(found[0])


@dataclass
class Extracted:
    top: str
    ports: list
    devices: list       # (nodes, model, parameters)
    resistors: list     # (a, b, ohm)
    capacitors: list    # (a, b, text of the value)


def read_extracted(path, top):
    """Magic's ext2spice netlist of top; a missing file, an unknown line or a netlist without devices raises."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"no extracted netlist {path}: {error.strerror}") from None
    found = Extracted(top, [], [], [], [])
    inside = ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(" $ ")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt" and not inside and not ended and len(words) > 1 and words[1] == top:
            found.ports, inside = words[2:], True
        elif words[0] == ".ends" and inside:
            inside, ended = False, True
        elif inside and words[0][0] in "Xx" and len(words) >= 6 and all("=" in word for word in words[6:]):
            found.devices.append((words[1:5], words[5], words[6:]))
        elif inside and words[0][0] in "Rr" and len(words) == 4 and re.fullmatch(spice.NUMBER, words[3]):
            found.resistors.append((words[1], words[2], float(words[3])))
        elif inside and words[0][0] in "Cc" and len(words) == 4 and re.fullmatch(spice.NUMBER + "[fpn]?", words[3]):
            found.capacitors.append((words[1], words[2], words[3]))
        else:
            raise StudyError(f"{path} line {number} is not understood: {line.strip()[:60]}")
    if not ended:
        raise StudyError(f"{path} holds no whole subcircuit {top}")
    if sorted(found.ports) != sorted(PORTS):
        raise StudyError(f"{path} has ports {found.ports}, not {' '.join(PORTS)}")
    if not found.devices or any(model != "sg13_lv_nmos" for _, model, _ in found.devices):
        raise StudyError(f"{path} holds no sg13_lv_nmos devices alone")
    return found


def node(name):
    return name.replace(".", "__")


def simulation_netlist(rc, c, cell):
    """The rc extraction's devices and resistors with the c extraction's capacitors.

    extresist counts every coupling capacitor a second time, so its own
    capacitors are left out. Every MOS takes pre_layout=0, as in the netlists
    that signoff writes, because its wiring is drawn.
    """
    if len(rc.devices) != len(c.devices):
        raise StudyError(f"the rc extraction has {len(rc.devices)} devices and the c extraction {len(c.devices)}")
    lines = [f"* {cell}: written by doc/studies/fingers.py from Magic's extraction", f".subckt {cell} {' '.join(PORTS)}"]
    for index, (nodes, model, parameters) in enumerate(rc.devices):
        kept = [word for word in parameters if not word.startswith("pre_layout=")]
        lines.append(f"X{index} {' '.join(node(n) for n in nodes)} {model} {' '.join(kept)} pre_layout=0")
    lines += [f"R{index} {node(a)} {node(b)} {ohm!r}" for index, (a, b, ohm) in enumerate(rc.resistors)]
    lines += [f"C{index} {node(a)} {node(b)} {value}" for index, (a, b, value) in enumerate(c.capacitors)]
    return "\n".join(lines + [f".ends {cell}", ""])


def read_lvs(text):
    """True where netgen matched the circuits uniquely with equal pins and no property error."""
    if "Final result:" not in text:
        raise StudyError("netgen gave no final result")
    final = text.rsplit("Final result:", 1)[1]
    return ("Circuits match uniquely." in final and "Property errors" not in final
            and "Cell pin lists are equivalent." in text and "altered to match" not in text)


def read_bench(text):
    """(ron_ohm, coff_f) from the switch bench's output; a value missing, garbled or unphysical raises."""
    try:
        found = spice.values(text, switch.PRINTED)
        ron, coff, _ = switch.ron_coff(complex(found["zon_re"], found["zon_im"]),
                                       complex(found["zoff_re"], found["zoff_im"]))
    except spice.SimulationError as error:
        raise StudyError(f"switch bench: {error}") from None
    return ron, coff


def need(tool):
    if shutil.which(tool) is None:
        raise StudyError(f"{tool} is not on PATH")


def extract(case, folder):
    """Draw the row, count its DRC errors and extract it; returns (DRC count, folder of the netlists)."""
    need("magic")
    cell = case.cell()
    gds = magic.run([cell], folder)
    labels = far_labels(cell) if case.feed == "both" else ()
    work = Path(folder) / "extract"
    count = None
    for resistance in (False, True):
        part = work / ("rc" if resistance else "c")
        part.mkdir(parents=True, exist_ok=True)
        log = part / "extract.log"
        if log.exists():
            log.unlink()
        tcl = part / "extract.tcl"
        tcl.write_text(extract_script(gds, case.name, labels, resistance))
        magic._magic(tcl, part, log)
        text = log.read_text()
        if "cahtune_done" not in text:
            raise StudyError(f"the Magic script {tcl} did not finish")
        if not resistance:
            count = read_drc(text)
    return count, work


def lvs(layout, layout_top, schematic_path, schematic_top, folder):
    """Netgen with the kit's set-up; returns read_lvs of its report."""
    need("netgen")
    setup = magic.pdk_root() / NETGEN_SETUP
    if not setup.is_file():
        raise StudyError(f"no netgen set-up {setup}")
    for given in (layout, schematic_path):
        if not Path(given).is_file():
            raise StudyError(f"no netlist {given}")
    report = Path(folder) / "netgen.out"
    if report.exists():
        report.unlink()
    done = subprocess.run(["netgen", "-batch", "lvs", f"{Path(layout).resolve()} {layout_top}",
                           f"{Path(schematic_path).resolve()} {schematic_top}", str(setup), str(report.resolve())],
                          capture_output=True, text=True, cwd=folder)
    (Path(folder) / "netgen.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not report.is_file():
        raise StudyError(f"netgen failed on {layout_top} ({done.returncode})")
    return read_lvs(report.read_text())


@dataclass(frozen=True)
class Row:
    case: Case
    drc: int
    lvs: bool
    devices: int
    ron: float          # ohm
    coff: float         # F
    ron_bare: float     # ohm, the same row without wire resistance
    area: float         # um2 inside the guard ring's outer edge

    @property
    def product(self):
        return self.ron * self.coff


def measure(case, folder, header):
    folder = Path(folder)
    drc, work = extract(case, folder)

    # layout against schematic
    (folder / "schematic.spice").write_text(schematic(case))
    matched = lvs(work / "c" / f"{case.name}.lvs.spice", case.name, folder / "schematic.spice", case.name, work / "c")
    rc = read_extracted(work / "rc" / f"{case.name}.rc.spice", case.name)
    c = read_extracted(work / "c" / f"{case.name}.c.spice", case.name)
    netlist = folder / f"{case.name}.spice"
    netlist.write_text(simulation_netlist(rc, c, case.name))

    # the same row without wire resistance, for the share of Ron in the wires
    bare = folder / f"{case.name}.bare.spice"
    bare.write_text(simulation_netlist(c, c, case.name))
    values = {}
    for label, path in (("rc", netlist), ("bare", bare)):
        run = folder / label
        run.mkdir(exist_ok=True)
        values[label] = read_bench(switch.simulate(run, header, path.resolve(), cell=case.name))
    ring = case.cell().anchors["ring"]
    return Row(case, drc, matched, len(rc.devices), *values["rc"], values["bare"][0], ring.width * ring.height)


@dataclass(frozen=True)
class Verdict:
    bus: float
    reference: Row
    candidate: Row
    change: float       # Ron x Coff of the candidate over the reference, less 1

    @property
    def holds(self):
        clean = all(row.drc == 0 and row.lvs for row in (self.reference, self.candidate))
        return clean and self.change <= MARGIN


def compare(rows, bus):
    """The 20 um row fed from both ends against the 10 um row fed from one, at one bus height."""
    def pick(width, feed):
        found = [row for row in rows if row.case.width == width and row.case.feed == feed
                 and abs(row.case.bus - bus) < 1e-9]
        if len(found) != 1:
            raise StudyError(f"{len(found)} rows of {width:g} um fingers fed '{feed}' at a bus of {bus:g} um")
        return found[0]

    reference, candidate = pick(10.0, "one"), pick(20.0, "both")
    if reference.product <= 0 or candidate.product <= 0:
        raise StudyError("Ron x Coff is not positive")
    return Verdict(bus, reference, candidate, candidate.product / reference.product - 1)


def table(rows):
    w = 2 * math.pi * switch.FREQ
    lines = ["bus (um)  fingers  feed  DRC  LVS    devices  area (um2)  Ron*W (ohm um)  wire (%)  "
             "Coff/W (fF/um)  Ron*Coff (fs)  Q = 1/(w Ron Coff)"]
    for row in rows:
        case = row.case
        lines.append(f"{case.bus:8.1f}  {case.fingers:3d}x{case.width:<4g} {case.feed:>4}  {row.drc:3d}  "
                     f"{'match' if row.lvs else 'FAIL ':5}  {row.devices:7d}  {row.area:10.1f}  "
                     f"{row.ron * case.total:14.1f}  {100 * (row.ron / row.ron_bare - 1):8.2f}  "
                     f"{row.coff * 1e15 / case.total:14.4f}  {row.product * 1e15:13.2f}  {1 / (w * row.product):18.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("--corner", default="ss", choices=sorted(spice.CORNERS))
    parser.add_argument("--width", type=float, default=200.0, help="um of switch in every row")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    need("ngspice")
    header = folder / "header.spice"
    header.write_text(spice.header(spice.CORNERS[args.corner]) + ".options klu\n")

    rows = []
    try:
        for case in cases(args.width):
            rows.append(measure(case, folder / case.name, header.resolve()))
    except (StudyError, magic.LayoutError, spice.SimulationError) as error:
        raise SystemExit(f"fingers study failed: {error}") from None

    print(f"{args.width:g} um of switch at {args.corner}, {switch.FREQ / 1e9:g} GHz")
    print("\n".join(table(rows)))
    print()
    for bus in sorted({row.case.bus for row in rows}, reverse=True):
        verdict = compare(rows, bus)
        print(f"bus {bus:g} um: 20 um fed from both ends gives {100 * verdict.change:+.2f} % of Ron*Coff against "
              f"10 um fed from one, so it {'holds' if verdict.holds else 'does not hold'} "
              f"the figure within {100 * MARGIN:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
