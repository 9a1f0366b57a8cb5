"""Fail unless every nmos active region lies inside a closed p+ ring: python3 -m cahtune.checks.guard_ring [GDS]."""

import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from cahtune.layout import gds

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)

# Magic writes each instance name as GDS property 61; an unnamed instance goes by its cell name.
NAME = 61


@dataclass(frozen=True)
class Device:
    path: str
    cell: str
    x1: float
    y1: float
    x2: float
    y2: float


def holes(region):
    inner = db.Region()
    for polygon in region.each_merged():
        for hole in range(polygon.holes()):
            inner.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return inner


def instance_name(layout, element):
    instance = element.inst()
    name = instance.property(NAME) or layout.cell(instance.cell_index).name
    if instance.is_regular_array():
        index = [str(member) for member, size in ((element.ia(), instance.na), (element.ib(), instance.nb)) if size > 1]
        name += f"[{','.join(index)}]"
    return name


def holder(layout, top, polygon):
    """Instance path and cell name of the deepest cell that holds every Activ shape of the region."""
    target = db.Region(polygon)
    common = None
    shapes = top.begin_shapes_rec_overlapping(layout.find_layer(*ACTIV), polygon.bbox())
    shapes.shape_flags = gds.SHAPES
    while not shapes.at_end():
        piece = db.Region(shapes.shape().polygon.transformed(shapes.trans()))
        if not (piece & target).is_empty():
            path = [(instance_name(layout, element), element.inst().cell_index) for element in shapes.path()]
            if common is None:
                common = path
            else:
                size = 0
                while size < min(len(common), len(path)) and common[size] == path[size]:
                    size += 1
                common = common[:size]
        shapes.next()
    common = common or []
    cell = layout.cell(common[-1][1]).name if common else top.name
    return "/".join([top.name] + [name for name, _ in common]), cell


def check(layout):
    """Number of nmos active regions, and those outside every closed p+ ring."""
    tops = layout.top_cells()
    if not tops:
        raise gds.GdsError("no top cell")
    count, outside = 0, []
    for top in tops:
        active, poly = gds.flat(layout, top, ACTIV), gds.flat(layout, top, GATPOLY)
        psd, nwell = gds.flat(layout, top, PSD), gds.flat(layout, top, NWELL)

        # the tap stops under poly, because active under a gate gets no p+ implant, and sides that meet
        # only at a corner point leave the ring open
        tap = (active & psd) - nwell - poly
        tap.min_coherence = True
        tap = tap.merged()
        nmos = ((active - psd) - nwell).merged().overlapping(poly)
        count += nmos.count()

        scale = layout.dbu
        for polygon in nmos.not_inside(holes(tap)).each():
            path, cell = holder(layout, top, polygon)
            box = polygon.bbox()
            outside.append(Device(path, cell, box.left * scale, box.bottom * scale,
                                  box.right * scale, box.top * scale))
    if count == 0:
        raise gds.GdsError("no nmos active region")
    return count, sorted(outside, key=lambda device: (device.path, device.y1, device.x1))


def plural(count):
    return f"{count} nmos region" + ("" if count == 1 else "s")


def check_file(path):
    return check(gds.read(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description="fail unless every nmos active region lies inside a closed p+ ring")
    parser.add_argument("gds", nargs="?", default="build/gds/tunebank.gds")
    args = parser.parse_args(argv)
    try:
        count, outside = check_file(args.gds)
    except gds.GdsError as error:
        print(f"guard rings: fail, {args.gds} not checked: {error}")
        return 2

    for device in outside:
        print(f"{device.path} ({device.cell}): nmos active at {device.x1:.3f}, {device.y1:.3f} um "
              f"to {device.x2:.3f}, {device.y2:.3f} um is outside every closed p+ ring")
    if outside:
        print(f"guard rings: fail, {len(outside)} of {plural(count)} outside every closed p+ ring")
        return 1
    print(f"guard rings: pass, {plural(count)}, all inside closed p+ rings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
