"""mosrow: analog rows of sg13_lv_nmos fingers on one diffusion, each finger given to a device by a pattern.

A pattern such as "DAABBBBAAD" names the device of each finger from left to
right, D being a dummy. Neighbouring fingers share their diffusion, and every
device shares the row's one source net, so the two fingers on either side of
a drain stripe must belong to the same device. Dummies sit between source
stripes with their gates on the source net.
"""

from dataclasses import dataclass

from . import magic, parts
from .nsw import contact_x
from . import rules as r

DUMMY = "D"
SOURCE = "source"

TRACK = 0.36          # metal2 track, under the 0.39 um at which M2.e asks for 0.24 um of space
TRACK_SPACE = 0.30    # M2.b is 0.21
PAD = r.CONT + 2 * r.M1_CONT_ENC
MIN_LENGTH = 0.40     # a gate pad in the finger keeps M1_SPACE from the source straps on both sides
DRAIN_GAP = 0.40      # diffusion to the first drain track
BUS_GAP = 0.30        # lowest gate pad to the source bus, over M1_WIDE_SPACE
BUS_HEIGHT = 0.60


@dataclass(frozen=True)
class Device:
    drain: str
    gate: str


@dataclass
class Row:
    cell: magic.Cell
    drains: dict          # net: its metal2 track above the row
    gates: dict           # net: its metal2 track below the row
    source: magic.Rect    # metal1 bus below the gate tracks
    outer: magic.Rect     # outline of the guard ring
    gate_x: list          # left edge of each finger's gate, in pattern order


def stripe_roles(pattern):
    """Role of each diffusion stripe left to right: SOURCE, or the letter of the device whose drain it is."""
    if not pattern or not pattern.isalpha() or not pattern.isupper():
        raise magic.LayoutError(f"pattern {pattern!r} must be capital letters")
    if set(pattern) == {DUMMY}:
        raise magic.LayoutError(f"pattern {pattern!r} has no device")
    for first in (SOURCE, pattern[0]):
        roles = [first]
        for finger in pattern:
            if finger == DUMMY:
                if roles[-1] != SOURCE:
                    break
                roles.append(SOURCE)
            elif roles[-1] == SOURCE:
                roles.append(finger)
            elif roles[-1] == finger:
                roles.append(SOURCE)
            else:
                break
        else:
            return roles
    raise magic.LayoutError(f"pattern {pattern!r} puts fingers of two devices on one drain stripe, "
                            f"or a dummy beside a drain")


def counts(pattern):
    """Fingers of each device in the pattern."""
    found = {}
    for finger in pattern:
        if finger != DUMMY:
            found[finger] = found.get(finger, 0) + 1
    return found


def centroids(pattern):
    """Mean finger position of each device, fingers numbered from 0."""
    places = {}
    for index, finger in enumerate(pattern):
        if finger != DUMMY:
            places.setdefault(finger, []).append(index)
    return {device: sum(found) / len(found) for device, found in places.items()}


def common_centroid(pattern):
    """True when every device has the same finger count and the same centroid."""
    return len(set(counts(pattern).values())) == 1 and len(set(centroids(pattern).values())) == 1


def geometry(pattern, length):
    """Stripes as (x1, x2, role) and the left edge of each gate, from x = 0."""
    roles = stripe_roles(pattern)
    inner = r.CONT_GATE_SPACE + r.CONT + r.CONT_GATE_SPACE
    outer = r.CONT_ACTIVE_ENC + r.CONT + r.CONT_GATE_SPACE
    stripes, gates, x = [], [], 0.0
    for index, role in enumerate(roles):
        end = index in (0, len(roles) - 1)
        width = outer if end else inner
        stripes.append((x, x + width, role))
        x += width
        if index < len(pattern):
            gates.append(x)
            x += length
    return stripes, gates


def tracks(nets, first, step):
    """One metal2 track per net, in order, starting at y = first and stepping by step."""
    placed, y = {}, first
    for net in nets:
        if net in placed:
            continue
        placed[net] = (y, y + TRACK) if step > 0 else (y - TRACK, y)
        y += step
    return placed


def via_at(centre_x, track):
    """A via square on the middle of a track, at centre_x."""
    y = (track[0] + track[1]) / 2
    return magic.Rect(centre_x - r.VIA1 / 2, y - r.VIA1 / 2, centre_x + r.VIA1 / 2, y + r.VIA1 / 2)


def build(name, pattern, devices, source, width, length, bulk="VSS"):
    """Draw the row in a new cell with its metal2 tracks, source bus and guard ring.

    devices maps each letter of the pattern to a Device. Drain tracks run above
    the row in the order of the devices, gate tracks below it, and a net on
    more than one device gets one track.
    """
    if length < MIN_LENGTH:
        raise magic.LayoutError(f"gate length {length} um is under the {MIN_LENGTH} um that a gate pad needs")
    if DUMMY in devices:
        raise magic.LayoutError(f"{DUMMY} stands for a dummy and can't name a device")
    if width < r.CONT + 2 * r.CONT_ACTIVE_ENC:
        raise magic.LayoutError(f"finger width {width} um leaves no room for a contact")
    used = set(counts(pattern))
    if used != set(devices):
        raise magic.LayoutError(f"pattern {pattern!r} has devices {sorted(used)}, not {sorted(devices)}")
    stripes, gates = geometry(pattern, length)
    total = stripes[-1][1]
    cell = magic.Cell(name)
    enc = r.M1_CONT_ENC

    # diffusion, channels and contact columns
    cell.paint("ndiff", 0, 0, total, width)
    for x in gates:
        cell.paint("nmos", x, 0, x + length, width)
    contact_top = width - r.CONT_ACTIVE_ENC
    for stripe in stripes:
        cx = contact_x(stripe, total)
        cell.paint("ndiffc", cx, r.CONT_ACTIVE_ENC, cx + r.CONT, contact_top)

    # drain tracks above, gate tracks below, source bus under the gate tracks
    letters = sorted(devices)
    pitch = TRACK + TRACK_SPACE
    drain_y = tracks([devices[letter].drain for letter in letters], width + DRAIN_GAP, pitch)
    polycont_top = -r.POLYCONT_ACTIVE
    polycont_bottom = polycont_top - r.CONT
    gate_y = tracks([devices[letter].gate for letter in letters], polycont_bottom - TRACK_SPACE, -pitch)
    lowest_pad = min(y1 for y1, _ in gate_y.values()) + (TRACK - r.VIA1) / 2 - r.VIA_END_ENC
    bus = cell.paint("metal1", 0, lowest_pad - BUS_GAP - BUS_HEIGHT, total, lowest_pad - BUS_GAP)
    drains = {net: cell.paint("metal2", 0, y1, total, y2) for net, (y1, y2) in drain_y.items()}
    gate_tracks = {net: cell.paint("metal2", 0, y1, total, y2) for net, (y1, y2) in gate_y.items()}

    # vias go in last, over the metal that they join
    vias = []

    # stripes: sources down to the bus, drains up to their track
    for stripe in stripes:
        cx = contact_x(stripe, total)
        role = stripe[2]
        if role == SOURCE:
            cell.paint("metal1", cx, bus.y2 - 0.1, cx + r.CONT, contact_top + enc)
        else:
            track = drain_y[devices[role].drain]
            via = via_at(cx + r.CONT / 2, track)
            vias.append(via)
            cell.paint("metal1", cx, r.CONT_ACTIVE_ENC - enc, cx + r.CONT, via.y1)
            cell.paint("metal1", via.x1 - r.VIA1_M1_ENC, via.y1 - r.VIA_END_ENC, via.x2 + r.VIA1_M1_ENC,
                       via.y2 + r.VIA_END_ENC)

    # gates: poly down to a contact head, metal1 pad down to its track or, for a dummy, to the bus
    head_bottom = polycont_bottom - r.CONT_POLY_ENC
    for x, finger in zip(gates, pattern):
        centre = x + length / 2
        cell.paint("poly", x, width, x + length, width + r.GATE_ENDCAP)
        cell.paint("poly", x, head_bottom, x + length, 0)
        cell.paint("polycont", centre - r.CONT / 2, polycont_bottom, centre + r.CONT / 2, polycont_top)
        pad_top = polycont_top + enc
        if finger == DUMMY:
            cell.paint("metal1", centre - PAD / 2, bus.y2 - 0.1, centre + PAD / 2, pad_top)
        else:
            via = via_at(centre, gate_y[devices[finger].gate])
            vias.append(via)
            cell.paint("metal1", centre - PAD / 2, via.y1 - r.VIA_END_ENC, centre + PAD / 2, pad_top)

    for via in vias:
        cell.paint("via1", via.x1, via.y1, via.x2, via.y2)

    outer = magic.Rect(0, bus.y1, total, max(rect.y2 for rect in drains.values())).grown(r.TAP_GAP + r.TAP_WIDTH)
    parts.guard_ring(cell, outer, port=bulk)
    return Row(cell, drains, gate_tracks, bus, outer, gates)


def join(cell, x, rects):
    """A metal3 strap at x from the lowest to the highest of some metal2 tracks, with a via2 on each."""
    centre = [(rect.y1 + rect.y2) / 2 for rect in rects]
    half = TRACK / 2
    strap = cell.paint("metal3", x - half, min(centre) - half, x + half, max(centre) + half)
    for y in centre:
        cell.paint("via2", x - r.VIA1 / 2, y - r.VIA1 / 2, x + r.VIA1 / 2, y + r.VIA1 / 2)
    return strap


def label(cell, name, layer, rect, direction="inout"):
    """Port on a 0.4 um piece at the middle of rect."""
    middle = (rect.x1 + rect.x2) / 2
    cell.port(name, layer, magic.Rect(middle - 0.2, rect.y1, middle + 0.2, rect.y2), direction)
