"""The (layer, datatype) pairs of a GDS file, read from its records."""

import struct
from pathlib import Path

LAYER, DATATYPE, TEXTTYPE, ENDLIB = 0x0D02, 0x0E02, 0x1602, 0x0400
BOUNDARY, PATH, BOX, TEXT, ENDEL = 0x0800, 0x0900, 0x2D00, 0x0C00, 0x1100


class GdsError(ValueError):
    pass


def layers(path):
    """Set of (layer, datatype) of every boundary, path and box; a cut or garbled file raises."""
    data = Path(path).read_bytes()
    found, offset, layer, shape = set(), 0, None, False
    while offset + 4 <= len(data):
        size, kind = struct.unpack(">HH", data[offset:offset + 4])
        if size < 4 or size % 2 or offset + size > len(data):
            raise GdsError(f"{path}: bad record of {size} bytes at {offset}")
        body = data[offset + 4:offset + size]
        if kind in (BOUNDARY, PATH, BOX):
            shape = True
        elif kind == TEXT:
            shape = False
        elif kind == LAYER:
            layer = struct.unpack(">h", body)[0]
        elif kind == DATATYPE and shape:
            found.add((layer, struct.unpack(">h", body)[0]))
        elif kind == ENDEL:
            shape, layer = False, None
        elif kind == ENDLIB:
            return found
        offset += size
    raise GdsError(f"{path}: no ENDLIB record")
