"""cmim_array: binary array of cmim_unit, bits of 1, 2 and 4 LSBs on a common bottom plate."""

from . import cmim_unit, magic
from . import rules as r

BITS = 3
GAP = 1.40  # between MIM edges; TopMetal1 of two bits then clears TM1.b


def slots(lsb_units):
    """Bit of each unit, row by row: the MSB fills the first row, the lower bits the second."""
    if lsb_units < 1:
        raise magic.LayoutError(f"an LSB needs at least one unit, not {lsb_units}")
    order = []
    for bit in reversed(range(BITS)):
        order += [bit] * (lsb_units << bit)
    return order


def origin(index, columns, side, gap=GAP):
    row, column = divmod(index, columns)
    return column * (side + gap), -row * (side + gap)


def build(side=10.0, lsb_units=1, name="cmim_array"):
    unit = cmim_unit.build(side)
    cell = magic.Cell(name)
    columns = 4 * lsb_units
    bits = slots(lsb_units)
    places = [origin(index, columns, side) for index in range(len(bits))]
    for (x, y), bit in zip(places, bits):
        cell.place(unit, x, y, f"c{bit}_{len(cell.uses)}")

    # common bottom plate under every unit
    enc = r.MIM_M5_ENC
    x1 = min(x for x, _ in places) - enc
    y1 = min(y for _, y in places) - enc
    x2 = max(x for x, _ in places) + side + enc
    y2 = max(y for _, y in places) + side + enc
    plate = cell.paint("metal5", x1, y1, x2, y2)

    # TopMetal1 bridges between neighbours of one bit
    bridge = max(r.TM1_WIDTH, side / 2)
    for index in range(1, len(bits)):
        (xa, ya), (xb, yb) = places[index - 1], places[index]
        if bits[index] == bits[index - 1] and ya == yb:
            middle = ya + side / 2
            cell.paint("metal6", xa + side - 1.0, middle - bridge / 2, xb + 1.0, middle + bridge / 2)

    for bit in range(BITS):
        x, y = places[bits.index(bit)]
        centre_x, centre_y = x + side / 2, y + side / 2
        cell.port(f"T{bit}", "metal6", magic.Rect(centre_x - 0.5, centre_y - 0.5, centre_x + 0.5, centre_y + 0.5))
    cell.port("C", "metal5", magic.Rect(plate.x1, plate.y2 - 1.0, plate.x1 + 0.5, plate.y2 - 0.5))
    return [unit, cell]

