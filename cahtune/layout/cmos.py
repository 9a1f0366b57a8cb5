"""CMOS gate rows: nmos over a p+ tap to VSS, pmos in an n-well with an n+ tap to VDD, on shared poly columns.

Nets other than the rails run on Metal2 tracks in the channel between the
nmos and the pmos, and reach their contacts down Metal1 strips. Where the
two sides of a column carry different nets, the nmos strip reaches only
the lower bank of tracks and the pmos strip only the upper bank.
"""

from dataclasses import dataclass

from . import magic
from . import rules as r

UNCONTACTED = "~"
RAILS = ("VDD", "VSS")

STRIP = 0.22              # Metal1 strip over contacts and under Via1
TRACK = 0.22              # Metal2 track
TRACK_PITCH = 0.46
TRACK_END = 0.15          # track and strip beyond the via centre (V1.c1 with the 0.19 cut)
TRACK_GAP = 0.25          # end to end on one track
STUB = 0.80               # least length of a track, for M2.d
BANK_GAP = 0.10           # extra pitch between the banks, for M1.b between split strips
DIFF_GATE = 0.335         # diffusion centre to gate edge
POLY_HEAD = r.CONT + 2 * r.CONT_POLY_ENC
FIRST_TRACK = 0.70        # above the nmos diffusion; the gate contact row sits below it
PMOS_ABOVE_TRACK = 0.70   # pmos diffusion above the top track; its gate contact row between
RAIL_GAP = r.TAP_GAP      # diffusion to tap, for pSD.j and Gat.d
EDGE = 0.60               # outer diffusion centre to the cell edge
TAP_END = 0.30            # taps stop short of the cell edge, inside the n-well by NW.e
WELL_BELOW_PMOS = r.NWELL_PDIFF_ENC + 0.09
WELL_ABOVE_TAP = r.NWELL_TAP_ENC + 0.06


@dataclass(frozen=True)
class Diff:
    """A diffusion column: the net of each side, UNCONTACTED between stacked gates, or None for no diffusion."""
    n: str | None
    p: str | None


@dataclass(frozen=True)
class Gate:
    """A gate column: the gate net of each side, or None where that side has no transistor."""
    n: str | None
    p: str | None
    wn: float = 0.5
    wp: float = 0.8
    ln: float = r.GATE_LENGTH
    lp: float = r.GATE_LENGTH

    @property
    def length(self):
        sides = [self.ln if self.n else 0, self.lp if self.p else 0]
        return max(sides + [r.GATE_LENGTH])


GAP = Gate(None, None)


@dataclass(frozen=True)
class Pin:
    """A strip that a net's track may reach: kind is 'any', 'low' (lower bank) or 'high' (upper bank)."""
    net: str
    x: float
    kind: str
    column: int
    side: str


@dataclass
class Track:
    net: str
    bank: str
    x1: float
    x2: float
    pins: list
    index: int = -1


def check(columns):
    """Refuse a row that is not diffusion, gate, ..., diffusion, or a gate side without diffusion on both sides."""
    if len(columns) < 3 or len(columns) % 2 == 0:
        raise magic.LayoutError("a row needs diffusion, gate, diffusion, ... with diffusion at both ends")
    for index, column in enumerate(columns):
        expected = Diff if index % 2 == 0 else Gate
        if not isinstance(column, expected):
            raise magic.LayoutError(f"column {index} is not a {expected.__name__}")
    for index in range(1, len(columns), 2):
        gate, left, right = columns[index], columns[index - 1], columns[index + 1]
        for side in ("n", "p"):
            if getattr(gate, side) and (getattr(left, side) is None or getattr(right, side) is None):
                raise magic.LayoutError(f"gate column {index} has no {side} diffusion beside it")
            if getattr(gate, side) in RAILS:
                raise magic.LayoutError(f"gate column {index} ties a gate to {getattr(gate, side)}")
    for index in range(0, len(columns), 2):
        column = columns[index]
        for side in ("n", "p"):
            if getattr(column, side) != UNCONTACTED:
                continue
            gates = [columns[i] for i in (index - 1, index + 1) if 0 <= i < len(columns)]
            if len(gates) < 2 or not all(getattr(gate, side) for gate in gates):
                raise magic.LayoutError(f"uncontacted {side} diffusion at column {index} is not between two gates")
        if column.n == "VDD" or column.p == "VSS":
            raise magic.LayoutError(f"column {index} puts a rail on the wrong diffusion")
    for side, width in (("n", "wn"), ("p", "wp")):
        for index in range(1, len(columns), 2):
            gate = columns[index]
            if getattr(gate, side) and getattr(gate, width) < r.CONT + 2 * r.CONT_ACTIVE_ENC:
                raise magic.LayoutError(f"gate column {index} is narrower than a contact")


def positions(columns):
    """Centre x of every column."""
    xs, x = [], 0.0
    for index, column in enumerate(columns):
        if index % 2:
            half = DIFF_GATE + column.length / 2
            xs.append(magic.snap(x + half))
            x += 2 * half
        else:
            xs.append(magic.snap(x))
    return xs


def contacted(net):
    return net is not None and net != UNCONTACTED


def signal(net):
    return contacted(net) and net not in RAILS


def pins(columns):
    """Every strip that a track can reach, with the bank it is limited to."""
    xs = positions(columns)
    found = []
    for index, column in enumerate(columns):
        x = xs[index]
        if index % 2 == 0:
            n, p = column.n, column.p
            if signal(n) and signal(p) and n != p:
                found += [Pin(n, x, "low", index, "n"), Pin(p, x, "high", index, "p")]
            elif signal(n) and n == p:
                found.append(Pin(n, x, "any", index, "np"))
            elif signal(n):
                found.append(Pin(n, x, "any", index, "n"))
            elif signal(p):
                found.append(Pin(p, x, "any", index, "p"))
        else:
            n, p = column.n, column.p
            if n and p and n != p:
                found += [Pin(n, x, "low", index, "n"), Pin(p, x, "high", index, "p")]
            elif n:
                found.append(Pin(n, x, "any", index, "n"))
            elif p:
                found.append(Pin(p, x, "any", index, "p"))
    return found


def segments(found, singles=()):
    """One track for each net, or a lower and an upper one joined by a strip that reaches both."""
    nets = {}
    for pin in found:
        nets.setdefault(pin.net, []).append(pin)
    tracks = []
    for net in sorted(nets):
        group = nets[net]
        if len(group) < 2 and net not in singles:
            raise magic.LayoutError(f"net {net} has one pin and no port")
        kinds = {pin.kind for pin in group}
        if not {"low", "high"} <= kinds:
            bank = "low" if "low" in kinds else "high" if "high" in kinds else "any"
            tracks.append(_span(net, bank, group))
            continue
        joints = [pin for pin in group if pin.kind == "any"]
        if not joints:
            raise magic.LayoutError(f"net {net} has lower and upper pins and no strip that reaches both")
        tracks.append(_span(net, "low", [pin for pin in group if pin.kind != "high"]))
        tracks.append(_span(net, "high", [pin for pin in group if pin.kind != "low"]))
    return tracks


def _span(net, bank, group):
    x1 = min(pin.x for pin in group) - TRACK_END
    x2 = max(pin.x for pin in group) + TRACK_END
    if x2 - x1 < STUB:
        middle = (x1 + x2) / 2
        x1, x2 = middle - STUB / 2, middle + STUB / 2
    return Track(net, bank, magic.snap(x1), magic.snap(x2), sorted(group, key=lambda pin: pin.x))


def assign(tracks):
    """Left-edge packing: lower-bank tracks first, then upper, then the rest wherever they fit.

    Returns the number of tracks in the lower and the upper bank; each
    track's index counts from the bottom of the channel.
    """
    banks = {"low": [], "high": []}
    order = sorted(tracks, key=lambda track: ({"low": 0, "high": 1, "any": 2}[track.bank], track.x1, track.net))
    for track in order:
        choices = [track.bank] if track.bank != "any" else ["low", "high"]
        for bank in choices:
            rows = banks[bank]
            free = next((row for row in rows if row[-1].x2 + TRACK_GAP <= track.x1), None)
            if free is not None:
                free.append(track)
                track.bank = bank
                break
        else:
            bank = choices[0]
            banks[bank].append([track])
            track.bank = bank
    low, high = banks["low"], banks["high"]
    if not low and not high:
        low.append([])
    for index, row in enumerate(low + high):
        for track in row:
            track.index = index
    return len(low), len(high)


def track_y(index, low):
    y = FIRST_TRACK + index * TRACK_PITCH
    if index >= low:
        y += BANK_GAP
    return magic.snap(y)


def build(name, columns, ports, directions=None):
    """Draw the row as a Magic cell; ports name the nets to label, in order."""
    check(columns)
    directions = directions or {}
    xs = positions(columns)
    found = pins(columns)
    tracks = segments(found, singles=set(ports))
    missing = [port for port in ports if port not in RAILS and port not in {track.net for track in tracks}]
    if missing:
        raise magic.LayoutError(f"ports {', '.join(missing)} are not nets of {name}")
    low, high = assign(tracks)
    count = max(low + high, 1)
    top_track = track_y(count - 1, low)
    cell = magic.Cell(name)
    enc = r.M1_CONT_ENC
    half = STRIP / 2
    contacts, vias = [], []

    # vertical frame
    n_cont = (r.POLYCONT_ACTIVE, r.POLYCONT_ACTIVE + r.CONT)
    p_bottom = magic.snap(top_track + PMOS_ABOVE_TRACK)
    p_cont = (p_bottom - r.POLYCONT_ACTIVE - r.CONT, p_bottom - r.POLYCONT_ACTIVE)
    gates = columns[1::2]
    n_depth = max([gate.wn for gate in gates if gate.n] + [0.0])
    p_height = max([gate.wp for gate in gates if gate.p] + [0.0])
    left, right = xs[0] - EDGE, xs[-1] + EDGE

    # strips reach their farthest via
    reach = {}
    for track in tracks:
        y = track_y(track.index, low)
        for pin in track.pins:
            key = (pin.column, pin.side)
            low_y, high_y = reach.get(key, (y, y))
            reach[key] = (min(low_y, y), max(high_y, y))
            vias.append(magic.Rect(pin.x - r.VIA1 / 2, y - r.VIA1 / 2, pin.x + r.VIA1 / 2, y + r.VIA1 / 2))
        cell.paint("metal2", track.x1, y - TRACK / 2, track.x2, y + TRACK / 2)

    # diffusion runs, one rectangle for each gate side
    for index in range(1, len(columns), 2):
        gate = columns[index]
        for side, net, width, length in (("n", gate.n, gate.wn, gate.ln), ("p", gate.p, gate.wp, gate.lp)):
            if not net:
                continue
            y1, y2 = (-width, 0.0) if side == "n" else (p_bottom, p_bottom + width)
            outer = r.CONT / 2 + r.CONT_ACTIVE_ENC
            x1 = xs[index - 1] - (outer if _run_end(columns, index - 1, side, -1) else 0.0)
            x2 = xs[index + 1] + (outer if _run_end(columns, index + 1, side, +1) else 0.0)
            cell.paint(f"{side}diff", x1, y1, x2, y2)
            xg = xs[index]
            cell.paint(f"{side}mos", xg - length / 2, y1, xg + length / 2, y2)

    # gate poly, with contact heads in the rows above the nmos and below the pmos
    for index in range(1, len(columns), 2):
        gate, xg = columns[index], xs[index]
        head = POLY_HEAD / 2
        if gate.n:
            cell.paint("poly", xg - gate.ln / 2, -gate.wn - r.GATE_ENDCAP, xg + gate.ln / 2, -gate.wn)
            cell.paint("poly", xg - gate.ln / 2, 0.0, xg + gate.ln / 2, n_cont[0])
            cell.paint("poly", xg - head, n_cont[0] - r.CONT_POLY_ENC, xg + head, n_cont[1] + r.CONT_POLY_ENC)
            contacts.append(("polycont", magic.Rect(xg - r.CONT / 2, n_cont[0], xg + r.CONT / 2, n_cont[1])))
        if gate.p:
            top = p_bottom + gate.wp
            cell.paint("poly", xg - gate.lp / 2, top, xg + gate.lp / 2, top + r.GATE_ENDCAP)
            if gate.n == gate.p:
                cell.paint("poly", xg - gate.lp / 2, n_cont[1], xg + gate.lp / 2, p_bottom)
            else:
                cell.paint("poly", xg - gate.lp / 2, p_cont[1], xg + gate.lp / 2, p_bottom)
                cell.paint("poly", xg - head, p_cont[0] - r.CONT_POLY_ENC, xg + head, p_cont[1] + r.CONT_POLY_ENC)
                contacts.append(("polycont", magic.Rect(xg - r.CONT / 2, p_cont[0], xg + r.CONT / 2, p_cont[1])))

        # gate strips
        if gate.n and (index, "n") in reach:
            cell.paint("metal1", xg - half, n_cont[0] - enc, xg + half,
                       max(n_cont[1] + enc, reach[(index, "n")][1] + TRACK_END))
        if gate.p and gate.p != gate.n:
            if (index, "p") in reach:
                cell.paint("metal1", xg - half, min(p_cont[0] - enc, reach[(index, "p")][0] - TRACK_END),
                           xg + half, p_cont[1] + enc)

    # diffusion contacts and their strips
    rail_low = -n_depth - RAIL_GAP - r.TAP_WIDTH
    rail_high = p_bottom + p_height + RAIL_GAP + r.TAP_WIDTH
    for index in range(0, len(columns), 2):
        column, x = columns[index], xs[index]
        n_width = _width(columns, index, "n") if contacted(column.n) else 0.0
        p_width = _width(columns, index, "p") if contacted(column.p) else 0.0
        if contacted(column.n):
            contact = magic.Rect(x - r.CONT / 2, -n_width + r.CONT_ACTIVE_ENC, x + r.CONT / 2, -r.CONT_ACTIVE_ENC)
            contacts.append(("ndiffc", contact))
        if contacted(column.p):
            contact = magic.Rect(x - r.CONT / 2, p_bottom + r.CONT_ACTIVE_ENC, x + r.CONT / 2,
                                 p_bottom + p_width - r.CONT_ACTIVE_ENC)
            contacts.append(("pdiffc", contact))
        n_low = -n_width + r.CONT_ACTIVE_ENC - enc
        p_high = p_bottom + p_width - r.CONT_ACTIVE_ENC + enc
        if column.n == "VSS":
            cell.paint("metal1", x - half, rail_low, x + half, -r.CONT_ACTIVE_ENC + enc)
        if column.p == "VDD":
            cell.paint("metal1", x - half, p_bottom + r.CONT_ACTIVE_ENC - enc, x + half, rail_high)
        if signal(column.n) and column.n == column.p:
            cell.paint("metal1", x - half, n_low, x + half, p_high)
            continue
        if signal(column.n) and (index, "n") in reach:
            cell.paint("metal1", x - half, n_low, x + half, reach[(index, "n")][1] + TRACK_END)
        if signal(column.p) and (index, "p") in reach:
            cell.paint("metal1", x - half, reach[(index, "p")][0] - TRACK_END, x + half, p_high)

    # taps and rails across the whole row, the n-well over the pmos and its tap
    vss = cell.paint("metal1", left, rail_low, right, rail_low + r.TAP_WIDTH)
    vdd = cell.paint("metal1", left, rail_high - r.TAP_WIDTH, right, rail_high)
    inset = (r.TAP_WIDTH - r.CONT) / 2
    tap_left, tap_right = left + TAP_END, right - TAP_END
    cell.paint("psubdiff", tap_left, rail_low, tap_right, rail_low + r.TAP_WIDTH)
    contacts.append(("psubdiffcont", magic.Rect(tap_left + inset, rail_low + inset, tap_right - inset,
                                                rail_low + inset + r.CONT)))
    well_bottom = p_bottom - WELL_BELOW_PMOS
    if well_bottom < r.NWELL_NDIFF_SPACE:
        raise magic.LayoutError(f"n-well of {name} comes within {well_bottom:.2f} um of the nmos")
    cell.paint("nwell", left, well_bottom, right, rail_high + WELL_ABOVE_TAP)
    cell.paint("nsubdiff", tap_left, rail_high - r.TAP_WIDTH, tap_right, rail_high)
    contacts.append(("nsubdiffcont", magic.Rect(tap_left + inset, rail_high - r.TAP_WIDTH + inset,
                                                tap_right - inset, rail_high - inset)))

    # contacts and vias last, so that no metal painted later replaces them
    for layer, rect in contacts:
        cell.paint(layer, rect.x1, rect.y1, rect.x2, rect.y2)
    for rect in vias:
        cell.paint("via1", rect.x1, rect.y1, rect.x2, rect.y2)

    # ports
    for port in ports:
        direction = directions.get(port, "inout")
        if port == "VDD":
            cell.port(port, "metal1", vdd, direction)
        elif port == "VSS":
            cell.port(port, "metal1", vss, direction)
        else:
            track = next(track for track in tracks if track.net == port)
            y = track_y(track.index, low)
            cell.port(port, "metal2", magic.Rect(track.x1, y - TRACK / 2, track.x2, y + TRACK / 2), direction)
    return cell


def _run_end(columns, index, side, step):
    """True where the diffusion of side stops at this column, looking in the direction of step."""
    beyond = index + step
    return beyond < 0 or beyond >= len(columns) or not getattr(columns[beyond], side)


def _width(columns, index, side):
    """Contact height at a diffusion column: the narrower of the gates on either side that have this side."""
    widths = [getattr(columns[i], "w" + side) for i in (index - 1, index + 1)
              if 0 <= i < len(columns) and getattr(columns[i], side)]
    if not widths:
        raise magic.LayoutError(f"diffusion column {index} has no {side} gate beside it")
    return min(widths)
