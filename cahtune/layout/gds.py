"""GDS files read with KLayout's Python module."""

from pathlib import Path

import klayout.db as db

HEADER = b"\x00\x06\x00\x02"
SHAPES = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths


class GdsError(ValueError):
    pass


def read(path):
    """The layout in a GDS file; a missing, cut or garbled file raises GdsError."""
    path = Path(path)
    if not path.is_file():
        raise GdsError(f"{path}: no such file")

    # KLayout guesses the format from the contents, and a text file can read as CIF with no shapes,
    # so only a stream that opens with a GDS HEADER record is read.
    with path.open("rb") as stream:
        if stream.read(len(HEADER)) != HEADER:
            raise GdsError(f"{path}: not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path}: {error}") from None
    return layout


def flat(layout, top, pair):
    """Every box, polygon and path of (layer, datatype) pair under the cell top, flattened; empty when absent."""
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    shapes = top.begin_shapes_rec(index)
    shapes.shape_flags = SHAPES
    return db.Region(shapes)


def layers(path):
    """Set of (layer, datatype) of every box, polygon and path in any cell; labels do not count."""
    layout = read(path)
    found = set()
    for index in layout.layer_indexes():
        if any(True for cell in layout.each_cell() for _ in cell.shapes(index).each(SHAPES)):
            info = layout.get_info(index)
            found.add((info.layer, info.datatype))
    return found
