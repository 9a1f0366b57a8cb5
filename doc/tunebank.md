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

The bias bench is the shortest bench of tunebank, and it was run outside CI at the crossings of the corner ranges, each with `python3 -m cahtune.benches.bias --corner NAME --dir FOLDER --netlist build/extracted/tunebank.spice` on 2026-12-23 on the netlist of the first layout:

| crossing | X of an off branch, Cvar and Cpar | X on | X asleep | VDD current, every branch off | every branch on | EN low, LD high |
|---|---|---|---|---|---|---|
| ss_cold, 1.08 V, -40 C | 0.534 V, 0.533 V | under 0.1 uV | under 0.1 uV | 462 uA | 0.03 uA | 0.44 nA |
| ff_hot_low, 1.08 V, 85 C | 0.518 V, 0.529 V | 0.09 uV | 2.5 uV | 559 uA | 1.62 uA | 475 nA |
| ss_passive_bcs, 1.08 V, 85 C | 0.532 V, 0.532 V | under 0.1 uV | 0.15 uV | 548 uA | 0.08 uA | 23.2 nA |
| ff_passive_wcs, 1.32 V, -40 C | 0.653 V, 0.652 V | 0.12 uV | under 0.1 uV | 566 uA | 1.99 uA | 21.7 nA |

At ff and 85 C the leakage of the fast transistors pulls an off X of the Cvar bank 22 mV below the divider, and the block draws 475 nA with EN low. The sleep rows of the specification are taken at 27 C, where the same state draws 21.7 nA at ff, but a transmitter that sleeps hot at the fast corner draws several times the sleep row.

## Small-signal figures

The sparam bench (`python3 -m cahtune.benches.sparam`, `cahtune/benches/sparam.py` with `decks/sparam.sp.j2`) measures the bank in the lumped network of the sizing (transformer, C2, RL and L3 with its Q of 10, read from `cahtune/plan.toml`). One ngspice process loads the eight codes k/k through the latch, with LD and EN high, and takes a two-port `sp` analysis at each, RFV as port 1 and RFP as port 2, at 11 points from 1.95 to 2.05 GHz. Code v/p is composed from Y11 of v/v, Y22 of p/p and the mean of their Y12 and Y21 (`cahtune/figures.py`), and the network is solved in Python for all 64 codes. A run costs eight operating points and writes the bank's two-port at the eight codes and Zin of every code as Touchstone files into its run folder, and its list of real codes into `sparam_codes.txt`.

Figures of the `signoff run` of 2026-12-23 on the first layout, and the worst of the 40 mismatch samples at tt:

| figure | row | tt | ss | ff | worst sample |
|---|---|---|---|---|---|
| real codes | at least 4 | 14 | 11 | 15 | 14 in every sample |
| tuning ratio | at least 3 (5, stretch) | 4.60 | 4.13 | 4.04 | 4.600 (sample 16) |
| Cvar bank Q, code 7/7 | at least 15 | 24.39 | 19.08 | 29.52 | 24.38 (sample 20) |
| Cpar bank Q, code 7/7 | at least 15 | 29.59 | 22.49 | 36.53 | 29.58 (sample 33) |
| least bit Q | at least 15 | 19.32 | 14.998 | 23.59 | 19.31 (sample 20) |
| step error (LSB) | at most 0.5 | 0.0026 | 0.0023 | 0.0029 | 0.0077 (sample 12) |
| worst loss of a real code (dB) | at most 3, stretch | 2.96 | 3.002 | 2.91 | no row |
| seconds of the run | | 52 | 72 | 40 | 41 to 80 |

The least bit Q is the Cvar MSB (D2) at every corner, and it misses the bit_q row at ss by 0.002. The series resistance of that bit is mostly in the VSS return of the branch rows. A study of Y11 at RFV with RFP shorted (`doc/studies/tunebank_bits.py`), run at ss on copies of the extracted netlist of the first CI run of this layout, gave the MSB a Q of 15.0 as drawn, 23.2 with every VSS node joined to the pin, and 16.3 with every RFV node joined to its pin. The source bars of each branch are 6 um of Metal2 to Metal4, and Magic's extraction gives Via1 to Via4 9 ohm a cut. The revision of the layout for the VSS return is the cure; the row stands in `signoff/pending` until then.

The worst step is at code 3 to 4 of the Cpar bank at every corner, far inside the row. The loss row is missed by 0.002 dB at ss, at code 5/2, the real code of lowest Re(Zin). Over the 40 mismatch samples the step error moved by at most 0.005 LSB and every other figure by less than 0.1 %.

Real codes with Re(Zin) at 2 GHz in ohm, from the same run (var/par, highest first):

| corner | codes |
|---|---|
| tt | 0/6 18.91, 1/4 15.40, 1/5 15.27, 2/2 12.16, 2/1 12.13, 2/3 12.05, 3/0 9.33, 3/1 9.27, 3/2 9.15, 4/0 6.97, 4/1 6.91, 5/0 5.28, 6/2 4.11, 6/3 4.11 |
| ss | 0/5 18.37, 1/3 14.54, 1/4 14.40, 2/1 11.08, 2/0 11.06, 2/2 10.98, 3/0 8.14, 3/1 8.05, 4/0 5.94, 5/1 4.46, 5/2 4.45 |
| ff | 1/5 16.25, 1/6 16.21, 2/3 13.29, 2/4 13.23, 3/1 10.62, 3/0 10.61, 3/2 10.56, 3/3 10.44, 4/0 8.27, 4/1 8.21, 4/2 8.13, 5/0 6.39, 6/0 5.01, 6/1 4.99, 7/3 4.02 |

### Corner crossings

The bench was run outside CI at the crossings of the corner ranges on the same netlist, each with `python3 -m cahtune.benches.sparam --corner NAME --dir FOLDER --netlist build/extracted/tunebank.spice` on 2026-12-23:

| crossing | real codes | tuning ratio | Cvar bank Q | Cpar bank Q | least bit Q | step error | worst loss (dB) |
|---|---|---|---|---|---|---|---|
| ss_cold (ss at -40 C) | 11 | 3.30 | 20.86 | 24.98 | 16.53 | 0.0024 | 2.96 |
| ff_hot_low (ff at 85 C and 1.08 V) | 17 | 3.96 | 24.30 | 28.91 | 18.96 | 0.0028 | 2.99 |
| ss_passive_bcs (ss transistors, res and cap bcs) | 19 | 4.67 | 23.26 | 27.46 | 17.80 | 0.0027 | 3.01 |
| ff_passive_wcs (ff transistors, res and cap wcs) | 11 | 4.21 | 24.21 | 29.91 | 19.66 | 0.0025 | 2.89 |

Every binding row holds at the crossings. The least margin is the tuning ratio at ss_cold, where code 0/5 of the ss corner is no longer real and the highest real Re(Zin) is 14.6 ohm at 1/3.

### Composition

Composing code v/p from the diagonal codes leaves out only the coupling through the shared VSS return, which depends on both codes. `tests/test_sparam.py` holds the composed Zin of code 5/2 within 0.5 % and 0.5 degrees of an AC run of the whole network with the extracted bank at tt (`decks/tunebank_direct.sp.j2`), its loss within 0.02 dB of P(RL)/P(RFP) from the same run, Re(Zin) and the Cpar that resonates it within 1 % of `tpmn.pi_sweep` fed with the C and Q of Y11, and the Cvar capacitances within 0.1 % of AC runs of the bank alone with RFP shorted.

`doc/studies/sparam_composition.py` runs every one of the 64 codes in the network by its own AC run and compares it with the composition of the same netlist. Run on 2026-12-23 at tt (`python3 doc/studies/sparam_composition.py tt build/extracted/tunebank.spice FOLDER 8`, 12 minutes on 8 cores), the largest error of Zin over the band was 0.145 % of |Zin| and 0.046 degrees, both at code 0/7. The composed and the direct runs find the same 14 real codes.

### Faults

| fault | change | caught by |
|---|---|---|
| msb_finger_open_spec | the layout change of msb_finger_open_lvs: one of the four branches of the Cvar MSB off RFV | spec:cap_dnl, 1.0006 LSB at ss, 0.9993 to 1.0006 over tt, ss and ff |
| lsb_switch_half | the Cvar LSB switch halved to 725 um (2.5 um fingers) in schematic and layout | not caught: spec:bit_q already fails at ss without it, so signoff does not run it |

On the patched copy of lsb_switch_half the bench prints a least bit Q of 15.86 at tt, 11.28 at ss and 20.64 at ff, all at D0 (`python3 -m cahtune.benches.sparam --corner CORNER` on the extracted netlist of the patched copy, 2026-12-23). Once bit_q is met at ss, the figure of 11.28 at ss catches it.

## Guard rings

`cahtune/checks/guard_ring.py` (run by `make check-guard-ring` and by `make test`) reads build/gds/tunebank.gds with KLayout's Python module. It fails, naming the instance path and place, unless every nmos active region lies inside a hole of the merged p+ tap. Two planted faults guard the block:

| fault | change | caught by |
|---|---|---|
| guard_ring_opened | one ring of a switch row of the Cvar LSB opened by 0.5 um at its top, B label kept | the own guard-ring check, which names tunebank/v0_0/sw0 |
| msb_finger_open_lvs | one of the four branches of the Cvar MSB left without its TopVia2 to RFV | lvs of tunebank |

An outer closed p+ ring around several switches would hide an opened ring of one of them. No such ring is drawn in tunebank.
