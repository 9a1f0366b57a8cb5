"""Bounding box and MIM cover of a cell in a GDS: python3 -m cahtune.layout.cover GDS CELL [--min-cover F]."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import gds

MIM = (36, 0)


class FigureError(ValueError):
    pass


@dataclass(frozen=True)
class Cover:
    width: float
    height: float
    area: float
    mim: float

    @property
    def cover(self):
        return self.mim / self.area


def measure(layout, name):
    """Bounding box and merged MIM area of the flattened cell, in um and um2. Labels do not count."""
    top = layout.cell(name)
    if top is None:
        raise gds.GdsError(f"no cell {name}")
    if not top.is_top():
        raise gds.GdsError(f"cell {name} is not a top cell")

    mim = gds.flat(layout, top, MIM).merged()
    if mim.is_empty():
        raise gds.GdsError(f"no MIM ({MIM[0]}/{MIM[1]}) shape in cell {name}")

    box = db.Box()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        box += gds.flat(layout, top, (info.layer, info.datatype)).bbox()

    scale = layout.dbu
    return Cover(box.width() * scale, box.height() * scale, box.width() * box.height() * scale * scale,
                 mim.area() * scale * scale)


def measure_file(path, name):
    layout = gds.read(path)
    try:
        return measure(layout, name)
    except gds.GdsError as error:
        raise gds.GdsError(f"{path}: {error}") from None


# figures of the Floorplan section of a Markdown document

NUMBER = r"\d{1,3}(?:,\d{3})*(?:\.\d+)?"
ROWS = {
    "bounding box": re.compile(rf"({NUMBER}) x ({NUMBER}) um"),
    "MIM": re.compile(rf"({NUMBER}) um(?:2|²) \(({NUMBER}) %\)"),
}


@dataclass(frozen=True)
class Documented:
    width: float
    height: float
    mim: float
    percent: float


def number(text):
    return float(text.replace(",", ""))


def section(text, title):
    lines, inside = [], False
    for line in text.splitlines():
        if line.startswith("## "):
            inside = line[3:].strip() == title
        elif inside:
            lines.append(line)
    return lines


def documented(path, title="Floorplan"):
    """Bounding box and MIM area given by the rows "bounding box" and "MIM" of a table in one section."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    lines = section(path.read_text(), title)
    if not lines:
        raise FigureError(f"{path}: no section {title}")

    found = {}
    for line in lines:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not line.lstrip().startswith("|") or len(cells) != 2 or cells[0] not in ROWS:
            continue
        if cells[0] in found:
            raise FigureError(f"{path}: row {cells[0]} given twice in {title}")
        match = ROWS[cells[0]].fullmatch(cells[1])
        if match is None:
            raise FigureError(f"{path}: row {cells[0]} of {title} does not read as a figure: {cells[1]}")
        found[cells[0]] = [number(group) for group in match.groups()]
    missing = [row for row in ROWS if row not in found]
    if missing:
        raise FigureError(f"{path}: no row {', '.join(missing)} in {title}")

    (width, height), (mim, percent) = found["bounding box"], found["MIM"]

    # the document rounds the percent, so half a percent either way is allowed
    exact = 100 * mim / (width * height)
    if abs(exact - percent) > 0.5 + 1e-9:
        raise FigureError(f"{path}: MIM of {percent:g} % in {title} does not agree with {mim:g} um2 "
                          f"in {width:g} x {height:g} um ({exact:.2f} %)")
    return Documented(width, height, mim, percent)


def disagreements(figures, given, box_tolerance=0.01, mim_tolerance=1.0):
    """Lines naming every measured figure further from the documented one than its tolerance."""
    lines = []
    for name, measured, stated, tolerance, unit in [("width", figures.width, given.width, box_tolerance, "um"),
                                                    ("height", figures.height, given.height, box_tolerance, "um"),
                                                    ("MIM", figures.mim, given.mim, mim_tolerance, "um2")]:
        if not abs(measured - stated) <= tolerance:
            lines.append(f"{name} is {measured:.3f} {unit} in the layout against {stated:g} {unit} in the document")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="bounding box and MIM cover of a cell in a GDS")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--min-cover", type=float, help="fail when the MIM covers less of the box (a fraction)")
    args = parser.parse_args(argv)
    if args.min_cover is not None and not 0 < args.min_cover <= 1:
        parser.error(f"--min-cover must be a fraction above 0 and at most 1, not {args.min_cover:g}")
    try:
        figures = measure_file(args.gds, args.cell)
    except gds.GdsError as error:
        print(f"mim cover: fail, {args.cell} not measured: {error}")
        return 2

    print(f"bbox_um = {figures.width:.3f} x {figures.height:.3f}")
    print(f"area_um2 = {figures.area:.3f}")
    print(f"mim_um2 = {figures.mim:.3f}")
    print(f"mim_cover = {figures.cover:.6f}")
    if args.min_cover is not None and figures.cover < args.min_cover:
        print(f"mim cover: fail, {figures.cover:.6f} is under the least cover of {args.min_cover:g}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
