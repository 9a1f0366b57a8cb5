"""latch6: six static latches loaded while LD is high, with outputs gated by EN."""

from . import cmos

BITS = 6
SIZES = {"wn": 0.5, "wp": 0.8}
PORTS = ([f"D{bit}" for bit in range(BITS)] + ["LD", "EN"] + [f"G{bit}" for bit in range(BITS)]
         + [f"GB{bit}" for bit in range(BITS)] + ["VDD", "VSS"])


def gate(n, p=None):
    return cmos.Gate(n, n if p is None else p, **SIZES)


def buffers():
    """LD to ldb and ldp, EN to enb, shared by every bit."""
    return [cmos.Diff("ldb", "ldb"), gate("LD"), cmos.Diff("VSS", "VDD"), gate("ldb"), cmos.Diff("ldp", "ldp"),
            cmos.GAP,
            cmos.Diff("enb", "enb"), gate("EN"), cmos.Diff("VSS", "VDD")]


def bit(index):
    """Clocked input inverter, clocked feedback inverter, output inverter and the two EN gates."""
    d, q, qb, g, gb = f"D{index}", f"q{index}", f"qb{index}", f"G{index}", f"GB{index}"
    shared = cmos.UNCONTACTED
    return [
        # qb follows D while LD is high
        cmos.Diff("VSS", "VDD"), gate(d), cmos.Diff(shared, shared), gate("ldp", "ldb"), cmos.Diff(qb, qb),
        # q holds qb while LD is low
        gate("ldb", "ldp"), cmos.Diff(shared, shared), gate(q), cmos.Diff("VSS", "VDD"),
        gate(qb), cmos.Diff(q, q),
        cmos.GAP,
        # G = NOR(qb, enb), GB = NOR(q, enb)
        cmos.Diff("VSS", g), gate("enb"), cmos.Diff(g, shared), gate(qb), cmos.Diff("VSS", "VDD"),
        gate(q), cmos.Diff(gb, shared), gate("enb"), cmos.Diff("VSS", gb),
    ]


def columns(bits=BITS):
    row = buffers()
    for index in range(bits):
        row += [cmos.GAP] + bit(index)
    return row


def cells(name="latch6"):
    directions = {port: "input" for port in PORTS if port[0] in "DLE"}
    directions.update({port: "output" for port in PORTS if port[0] == "G"})
    return [cmos.build(name, columns(), PORTS, directions)]
