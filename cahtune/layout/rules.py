"""SG13G2 drawing values used by the generators, in um.

Each value is at or above the kit's minimum (rule names from the kit's
KLayout deck). Where a value is larger, the margin keeps a cell clean when
a parameter moves it off its tested size.
"""

GATE_LENGTH = 0.13

CONT = 0.16               # Cnt.a
CONT_ACTIVE_ENC = 0.07    # Cnt.c
CONT_POLY_ENC = 0.07      # Cnt.d
CONT_GATE_SPACE = 0.11    # Cnt.f
POLYCONT_ACTIVE = 0.30    # Cnt.e is 0.14
GATE_ENDCAP = 0.20        # Gat.c is 0.18
POLY_SPACE = 0.18         # Gat.b
M1_CONT_ENC = 0.05        # M1.c1, on two opposite sides; M1.c is 0
M1_SPACE = 0.18          # M1.b
M1_WIDE_SPACE = 0.22     # M1.e, beside metal wider than 0.3

VIA1 = 0.20               # Magic paint; written as 0.19 cuts (V1.a)
VIA1_M1_ENC = 0.03        # V1.c is 0.01, V1.c1 0.05 on two opposite sides
M2_SPACE = 0.24           # Mn.b is 0.21, Mn.e 0.24 beside wide metal

TAP_WIDTH = 0.36
TAP_GAP = 0.50            # guard ring to the device it surrounds

MIM_MIN = 2.0             # MIM.a is 1.14; Magic's cap_cmim starts at 2
MIM_SPACE = 0.60          # MIM.b
MIM_M5_ENC = 0.60         # MIM.c
VMIM_INSET = 0.20         # mimcapcontact inside the MIM, as Magic's cap_cmim draws it
TM1_VMIM_ENC = 0.02
TM1_WIDTH = 1.64          # TM1.a and TM1.b
TV1 = 0.42                # TV1.a, TV1.b
TV1_M5_ENC = 0.10         # TV1.c
TV1_TM1_ENC = 0.42        # TV1.d

RPPD_WIDTH_MIN = 0.50     # Rppd.a

NWELL_PDIFF_ENC = 0.31    # NW.c
NWELL_NDIFF_SPACE = 0.31  # NW.d
NWELL_TAP_ENC = 0.24      # NW.e

VIA_END_ENC = 0.05        # V1.c1, V2.c1: metal past a via on two opposite sides
