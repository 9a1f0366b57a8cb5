"""Magic Tcl writing for the cahtune cells, and a batch Magic runner."""

import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

GRID = 0.005
RCFILE = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


class LayoutError(ValueError):
    pass


def snap(value):
    """Return value in um on the 5 nm grid, refusing anything off it."""
    steps = round(value / GRID)
    if abs(steps * GRID - value) > 1e-6:
        raise LayoutError(f"{value} um is off the {GRID} um grid")
    return steps * GRID


def um(value):
    return f"{snap(value):.3f}um"


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if not (self.x2 > self.x1 and self.y2 > self.y1):
            raise LayoutError(f"empty or inverted rectangle {self}")

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def tcl_box(self):
        return f"box {um(self.x1)} {um(self.y1)} {um(self.x2)} {um(self.y2)}"


@dataclass
class Cell:
    name: str
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    names: list = field(default_factory=list)
    uses: list = field(default_factory=list)
    hints: dict = field(default_factory=dict)
    anchors: dict = field(default_factory=dict)
    extents: list = field(default_factory=list)

    def paint(self, layer, x1, y1, x2, y2):
        rect = Rect(x1, y1, x2, y2)
        self.shapes.append((layer, rect))
        return rect

    def ring(self, layer, outer, width):
        """Paint a closed ring of the given width inside the outer rectangle."""
        if 2 * width >= min(outer.width, outer.height):
            raise LayoutError(f"ring of {width} um does not fit {outer}")
        o = outer
        self.paint(layer, o.x1, o.y1, o.x2, o.y1 + width)
        self.paint(layer, o.x1, o.y2 - width, o.x2, o.y2)
        self.paint(layer, o.x1, o.y1, o.x1 + width, o.y2)
        self.paint(layer, o.x2 - width, o.y1, o.x2, o.y2)

    def port(self, name, layer, rect, direction="inout"):
        if any(label[0] == name for label in self.labels):
            raise LayoutError(f"port {name} is labelled twice in {self.name}")
        self.labels.append((name, layer, rect, direction))

    def name_net(self, name, layer, rect):
        """A label that is no port, so that the extraction keeps the net's name inside the block.

        One net may carry its name at several places; a port's name is refused.
        """
        if any(label[0] == name for label in self.labels):
            raise LayoutError(f"{name} is a port of {self.name}")
        self.names.append((name, layer, rect))

    def hint(self, layer, x1, y1, x2, y2):
        """A GDS layer that Magic writes only as a mask hint, such as EXTBLOCK over rppd."""
        rect = Rect(x1, y1, x2, y2)
        self.hints.setdefault(layer, []).append(rect)
        return rect

    def place(self, child, x, y, name=None):
        """Place child with its own origin at (x, y); Magic's getcell puts the lower-left corner there."""
        corner = child.bbox()
        self.uses.append((child.name, snap(x + corner.x1), snap(y + corner.y1),
                          name or f"{child.name}_{len(self.uses)}"))
        self.extents.append(Rect(x + corner.x1, y + corner.y1, x + corner.x2, y + corner.y2))

    def bbox(self):
        """The outline of the cell's own shapes and of every placed child."""
        rects = [rect for _, rect in self.shapes] + self.extents
        if not rects:
            raise LayoutError(f"{self.name} has no shapes")
        return Rect(min(r.x1 for r in rects), min(r.y1 for r in rects),
                    max(r.x2 for r in rects), max(r.y2 for r in rects))

    def tcl(self):
        lines = [f"load {self.name} -silent"]
        for layer, rect in self.shapes:
            lines += [rect.tcl_box(), f"paint {layer}"]
        for child, x, y, instance in self.uses:
            lines += [f"box {um(x)} {um(y)} {um(x)} {um(y)}", f"getcell {child}",
                      f"identify {instance}"]
        for index, (name, layer, rect, direction) in enumerate(self.labels, start=1):
            lines += [rect.tcl_box(), f"label {name} c {layer}",
                      f"port make {index}", f"port class {direction}"]
        for name, layer, rect in self.names:
            lines += [rect.tcl_box(), f"label {name} c {layer}"]
        lines += ["select clear", f"save {self.name}"]
        return "\n".join(lines) + "\n"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / RCFILE).is_file():
        raise LayoutError(f"no Magic set-up for ihp-sg13g2 under PDK_ROOT={root!r}")
    return Path(root)


def draw_script(cells, mag_dir):
    """Tcl that draws the cells in order, children first, and saves each as a .mag."""
    mag_dir = Path(mag_dir).resolve()
    lines = ["drc off", "snap internal", f"addpath {mag_dir}", f"cd {mag_dir}"]
    lines += [cell.tcl() for cell in cells]
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def write_script(top, mag_dir, gds_path, lef_path=None):
    """Tcl that reads the saved .mag files and writes the top cell to GDS, and with lef_path to LEF.

    The LEF keeps the labelled metal of each pin and covers every other shape
    of each layer by an obstruction (lef write -hide).
    """
    mag_dir = Path(mag_dir).resolve()
    lines = ["drc off", "gds readonly false", f"addpath {mag_dir}", f"cd {mag_dir}",
             f"load {top}", "select top cell", "expand", f"gds write {Path(gds_path).resolve()}"]
    if lef_path:
        lines.append(f"lef write {Path(lef_path).resolve()} -hide")
    return "\n".join(lines + ["quit -noprompt"]) + "\n"


def add_hints(mag, cell):
    """Put the cell's mask hints into its saved .mag, in Magic's internal units.

    The GDS is written from the .mag files, so a hint reaches it from here
    and reaches every parent cell that reads the .mag. Magic 8.3.629 saves a
    hint set by its property command without the value.
    """
    text = Path(mag).read_text()
    if not text.rstrip().endswith("<< end >>"):
        raise LayoutError(f"{mag} does not end in << end >>")
    lines = [f"string MASKHINTS_{layer} " + " ".join(str(round(snap(v) / GRID))
             for rect in rects for v in (rect.x1, rect.y1, rect.x2, rect.y2))
             for layer, rects in cell.hints.items()]
    if "<< properties >>\n" not in text:
        text = text.replace("<< end >>", "<< properties >>\n<< end >>")
    text = text.replace("<< properties >>\n", "<< properties >>\n" + "".join(line + "\n" for line in lines), 1)
    Path(mag).write_text(text)


def _magic(tcl, cwd, log):
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk_root() / RCFILE), str(tcl.resolve())],
                          capture_output=True, text=True, timeout=600, cwd=cwd)
    text = done.stdout + done.stderr
    with open(log, "a") as handle:
        handle.write(text)
    problems = [line for line in text.splitlines()
                if line.startswith(("Error", "Unknown", "Bad", "Cannot", "Couldn't"))]
    if done.returncode != 0 or problems:
        raise LayoutError(f"magic failed on {tcl.name}: {problems[:3] or done.returncode}")


def run(cells, build, lef=False):
    """Draw the cells with Magic in batch, then write build/gds/TOP.gds, and with lef build/lef/TOP.lef."""
    if shutil.which("magic") is None:
        raise LayoutError("magic is not on PATH")
    build = Path(build)
    top = cells[-1].name
    tcl_dir, mag_dir, gds_dir, log_dir = build / "tcl", build / "mag", build / "gds", build / "log"
    for folder in (tcl_dir, mag_dir, gds_dir, log_dir):
        folder.mkdir(parents=True, exist_ok=True)
    gds = gds_dir / f"{top}.gds"
    lef_path = build / "lef" / f"{top}.lef" if lef else None
    if lef_path:
        lef_path.parent.mkdir(parents=True, exist_ok=True)
    log = log_dir / f"{top}.magic.log"
    for stale in [gds, log] + ([lef_path] if lef_path else []) + [mag_dir / f"{cell.name}.mag" for cell in cells]:
        if stale.exists():
            stale.unlink()

    draw = tcl_dir / f"{top}.draw.tcl"
    draw.write_text(draw_script(cells, mag_dir))
    _magic(draw, mag_dir, log)
    for cell in cells:
        if cell.hints:
            add_hints(mag_dir / f"{cell.name}.mag", cell)

    write = tcl_dir / f"{top}.gds.tcl"
    write.write_text(write_script(top, mag_dir, gds, lef_path))
    _magic(write, mag_dir, log)
    for written in (gds, lef_path):
        if written and not written.is_file():
            raise LayoutError(f"magic wrote no {written}")
    return gds
