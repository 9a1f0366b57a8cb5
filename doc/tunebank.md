# tunebank

tunebank is the core block of cahtune. It contains the Cvar bank on RFV, the Cpar bank on RFP, the six-bit state latch and a driver for the true and the complementary gate input of every bit. Each bank has three binary bits of weight 1, 2 and 4, and each bit repeats the LSB branch of its bank (branch_var or branch_par) by its weight. The schematic is `cells/tunebank.spice`, and the layout is drawn by `cahtune/layout/tunebank.py` and signed off with DRC, LVS and RC extraction in `signoff run`.

## Ports

| port | direction | pin | description |
|---|---|---|---|
| RFP | inout | TopMetal2, top edge of the Cpar column | PA-side RF node, Cpar bank to VSS |
| RFV | inout | TopMetal2, middle of the top edge of the Cvar bank | transformer-side RF node, Cvar bank to VSS |
| D0 D1 D2 | input | Metal3, bottom edge | Cvar code, D0 is the LSB |
| D3 D4 D5 | input | Metal3, bottom edge | Cpar code, D3 is the LSB |
| LD | input | Metal3, bottom edge | latch load, transparent while high, holds while low |
| EN | input | Metal3, bottom edge | 1 active, 0 power-down with the state held |
| VDD | supply | Metal2, bottom edge | 1.2 V (1.08 to 1.32 V) |
| VSS | supply | TopMetal2, middle of the bottom edge | ground, substrate and RF return |

The one VSS pin sits on a TopMetal2 and TopMetal1 footer that runs along the whole bottom edge. The RF return of every branch reaches that footer, so the user should join VSS along the footer rather than at one point where the layout allows it. The extracted netlist has VSS at the pin only, which makes the simulated losses an upper bound.

## Modes

| mode | EN | LD | switch gates (G) | GB and X of an off branch | latch |
|---|---|---|---|---|---|
| load | x | 1 | follow D while EN is 1 | as in active or sleep | transparent |
| active | 1 | 0 | latched code | GB at VDD, X at Rx2/(Rx + Rx2) of VDD | holds |
| sleep | 0 | 0 | all at 0 V | GB at 0 V, X at 0 V | holds |

A bit coded on has its gate driven to VDD through Rbias, and its GB and X at 0 V. Asleep, every switch has zero gate-source and drain-source voltage, and only the latch and the off pull-ups of the drivers leak.

## Floorplan

The block is 472.9 um wide and 183.8 um high. From left to right:

| region | contents |
|---|---|
| Cvar bank, upper row | the four branch_var of the MSB (bit 2), side by side with a 5 um gap |
| Cvar bank, lower row | the two branch_var of bit 1, the one of bit 0, and the latch and drivers in the fourth slot |
| gate lines | six Metal5 lines beside the Cpar column, which carry G and GB of bits 3 to 5 |
| Cpar bank | a column of seven branch_par, the four of the MSB (bit 5) on top, then bit 4 and bit 3 |

The MSB of each bank is nearest its RF pin. A TopMetal2 header runs along the top edge of the Cvar bank, and TopMetal2 strips drop from it over the main capacitors of each column, with a TopVia2 on every unit. The Cpar bank has one such strip. VSS rises from the rail of every branch row through Via4 and TopVia1 to TopMetal1, and runs to the footer on TopMetal2 strips over the Cbias units and over the gate drops and resistors of each column, with TopMetal1 under the latter. The source bars of each branch are also tapped at their top end: the MSB row into a Metal4, Metal5 and TopMetal1 bus along the top edge, the lower row into the channel between the two rows. No TopMetal2 shape is wider than 28 um, because wider TopMetal2 needs slits.

The latch and the twelve drivers sit in one closed p+ ring in the fourth slot of the lower row, at the far edge from both RF pins. Driver outputs reach the Cvar branches on Metal4 tracks in the 9 um channel between the two rows, under a Metal5 VSS shield where the RF strips cross, and drop to each branch on Metal2 (G) and Metal3 (GB) in the gap at its left edge. The Cpar branches take their lines from the Metal5 lines through via stacks. Every switch row keeps the closed p+ ring of its nsw.

## Sign-off figures

From the `.ci/run` on a clean clone of 2026-12-23 (commit "tunebank laid out whole through DRC, LVS and extraction, with the own guard-ring check, its faults and the bias bench"):

| figure | value |
|---|---|
| area (bounding box), tunebank.area_um2 | 86,919 um2, against the 50,000 um2 of the bank_area stretch row |
| wiring capacitance, tunebank.wiring_fF | 6,011 fF, of which about 4,880 fF is inside the fourteen branches |
| devices in the extracted netlist | 3,158: 2,685 sg13_lv_nmos, 165 sg13_lv_pmos, 210 cap_cmim, 98 rppd |
| parasitic elements in the extracted netlist | 23,959 resistors and 4,058 capacitors |
| signoff extract of tunebank alone | 48 s |
| DRC, LVS and pex of all eleven cells in `signoff run` | 35 s, 18 s and 52 s |
| whole `signoff run` and `make test` | 178 s and 265 s |
| own guard-ring check | 80 nmos regions, all inside closed p+ rings |

The 2,685 nmos of the extracted netlist are single 5 um fingers of the switches and the dummies, and the logic's transistors.

## Bias of X

The bias bench (`python3 -m cahtune.benches.bias`, a `signoff run` bench with stretch rows) takes three operating points of the extracted block with LD high, so the latch is decided: code 0/0 with EN high (every branch off), code 7/7 with EN high (every branch on), and code 7/7 with EN low (asleep). It probes X of the LSB branch of each bank. Figures from the same CI run:

| corner | X of an off branch, Cvar and Cpar | X on | X asleep | VDD current, every branch off | every branch on | EN low, LD high |
|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | 0.592 V, 0.592 V | under 0.1 uV | under 0.1 uV | 558 uA | 0.44 uA | 11.3 nA |
| ss, 1.08 V, 85 C | 0.533 V, 0.533 V | under 0.1 uV | 0.15 uV | 454 uA | 0.08 uA | 23.2 nA |
| ff, 1.32 V, -40 C | 0.651 V, 0.651 V | 0.12 uV | under 0.1 uV | 685 uA | 1.99 uA | 21.7 nA |

Rx and Rx2 of 15 kOhm each put an off X at VDD/2 (0.60, 0.54 and 0.66 V). The switch's own leakage through Rx parallel Rx2 (7.5 kOhm) pulls it about 8 mV lower. Every off branch draws VDD/30 kOhm while active, 40 uA at 1.2 V, so a code with all fourteen branches off draws 558 uA at tt. The last column is not the sleep figure of the specification, which holds the code with LD low and belongs to the sleep bench.

## Cvar bank Q before the sparam bench

`doc/studies/tunebank_bits.py` takes Y11 at RFV at 2 GHz with RFP shorted, on the extracted netlist of the CI run, outside signoff. Run on 2026-12-23 with `python3 doc/studies/tunebank_bits.py ss NETLIST FOLDER` (and tt), it gave:

| corner | bit 0 Q | bit 1 Q | bit 2 Q | bank Q at code 7 |
|---|---|---|---|---|
| tt | 25.2 | 24.5 | 19.3 | 24.4 |
| ss | 18.6 | 18.2 | 15.0 | 19.0 |

The MSB (bit 2) sits at the bit_q limit of 15 at ss. The loss is mostly in the VSS return of the branch rows. In the same study at ss, with every VSS node of the extracted netlist joined to the pin, the MSB reached a Q of 23.2, and with every RFV node joined to its pin, 16.3. The source bars of each branch are 6 um of Metal2 to Metal4, and Magic's extraction gives Via1 to Via4 9 ohm a cut, so the VSS path inside each branch is the largest part. The sparam bench, at every corner and over mismatch, decides the rows.

## Guard rings

`cahtune/checks/guard_ring.py` (run by `make check-guard-ring` and by `make test`) reads build/gds/tunebank.gds with KLayout's Python module. It fails, naming the instance path and place, unless every nmos active region lies inside a hole of the merged p+ tap. Two planted faults guard the block:

| fault | change | caught by |
|---|---|---|
| guard_ring_opened | one ring of a switch row of the Cvar LSB opened by 0.5 um at its top, B label kept | the own guard-ring check, which names tunebank/v0_0/sw0 |
| msb_finger_open_lvs | one of the four branches of the Cvar MSB left without its TopVia2 to RFV | lvs of tunebank |

An outer closed p+ ring around several switches would hide an opened ring of one of them. No such ring is drawn in tunebank.
