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

From the `.ci/run` on a clean clone of commit 5d3f2c0 ("branch: the switch sources reach the VSS bars on Metal4 as well as Metal3"), 2026-12-23:

| figure | value |
|---|---|
| area (bounding box), tunebank.area_um2 | 86,919 um2, against the 50,000 um2 of the bank_area stretch row |
| wiring capacitance, tunebank.wiring_fF | 6,617 fF, of which about 5,490 fF is inside the fourteen branches |
| devices in the extracted netlist | 3,158: 2,685 sg13_lv_nmos, 165 sg13_lv_pmos, 210 cap_cmim, 98 rppd |
| parasitic elements in the extracted netlist | 21,202 resistors and about 4,080 capacitors |
| DRC, LVS and pex of all eleven cells in `signoff run` | 35 s, 18 s and 61 s |
| whole `signoff run` and `make test` | 899 s and 1,071 s, with four bench runs outside CI sharing the 8 cores during the spec group |
| own guard-ring check | 80 nmos regions, all inside closed p+ rings |

The first layout (commit "tunebank laid out whole through DRC, LVS and extraction, with the own guard-ring check, its faults and the bias bench") had 6,011 fF of wiring capacitance and 23,861 wiring resistors. The Metal4 sheets over the switch sources took the resistor count down and added about 600 fF, most of it from X (the Metal5 plate) to VSS.

Magic's extraction of one GDS is not the same from run to run. Eleven extractions of the first layout's tunebank, each a different file, held the same 23,861 wiring resistors and the same 6.011 pF in all, but 4,058 to 4,099 capacitors, tied to differently numbered nodes of the resistor networks. The sparam bench at ss gave the Cvar MSB a bit Q of 14.998 on nine of them and 15.005 on two, on either side of the bit_q row. With ASLR off, two extractions in one folder agreed byte for byte, but a second folder or another environment gave a third netlist, so the spread is fixed by memory addresses inside Magic rather than by anything in the layout.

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

Figures of the `.ci/run` of commit 5d3f2c0 on a clean clone (2026-12-23), and the worst of the 40 mismatch samples at tt:

| figure | row | tt | ss | ff | worst sample |
|---|---|---|---|---|---|
| real codes | at least 4 | 12 | 11 | 16 | 12 in every sample |
| tuning ratio | at least 3 (5, stretch) | 4.54 | 4.08 | 4.75 | 4.535 (sample 16) |
| Cvar bank Q, code 7/7 | at least 15 | 25.33 | 19.71 | 30.77 | 25.32 (sample 20) |
| Cpar bank Q, code 7/7 | at least 15 | 30.01 | 22.75 | 37.10 | 30.00 (sample 33) |
| least bit Q | at least 15 | 19.51 | 15.11 | 23.86 | 19.50 (sample 20) |
| step error (LSB) | at most 0.5 | 0.0025 | 0.0023 | 0.0029 | 0.0077 (sample 12) |
| worst loss of a real code (dB) | at most 3, stretch | 2.95 | 2.99 | 2.89 | no row |
| seconds of the run | | 54.5 | 64.2 | 46.2 | 47.9 to 76.8 |

The least bit Q is the Cvar MSB (D2) at every corner, and at ss it clears the bit_q row by 0.7 %. The series resistance of that bit is mostly in the VSS return of the branch rows. On the first layout, a study of Y11 at RFV with RFP shorted (`doc/studies/tunebank_bits.py`), run at ss on copies of the extracted netlist of its first CI run, gave the MSB a Q of 15.0 as drawn, 23.2 with every VSS node joined to the pin, and 16.3 with every RFV node joined to its pin. Dividing the VSS resistors of that netlist by 100 in groups, in AC runs at ss with RFV driven and RFP shorted (14.98 as drawn), gave 23.1 with those under 16.1 ohm divided, 19.9 with those over 16.3 ohm, and 15.0 with the 1,571 resistors of 16.2 ohm alone, so the loss is not held by one group of resistors such as the vias. Adding a Metal4 sheet over the Metal3 sheet that carries the sources of each switch row to the VSS bars, with Via3 on every source bus, took the MSB from 15.00 to 15.11 at ss (the sparam bench at ss on one extraction of each gave 14.998 and 15.109). It also lowered the resistor count, and it added 4 to 5 % of off capacitance to each branch (branch_var 0.866 to 0.905 pF at tt), which took the tuning ratio at ss from 4.13 to 4.08. The planned bit Q of 18 at ss needs the revision of the VSS return, which is the next step of the layout.

The worst step is at code 3 to 4 of the Cpar bank at every corner, far inside the row. The worst loss of a real code is at the real code of lowest Re(Zin) at each corner (6/3, 5/2 and 7/3). Over the 40 mismatch samples the step error moved by at most 0.006 LSB and every other figure by less than 0.1 %.

On the first layout, before the Metal4 sheets, the `signoff run` of 2026-12-23 gave 14, 11 and 15 real codes, tuning ratios of 4.60, 4.13 and 4.04, Cvar bank Q of 24.39, 19.08 and 29.52, Cpar bank Q of 29.59, 22.49 and 36.53, a least bit Q of 19.32, 14.998 and 23.59, and a worst loss of 2.96, 3.002 and 2.91 dB at tt, ss and ff.

Real codes with Re(Zin) at 2 GHz in ohm, from the same CI run (var/par, highest first):

| corner | codes |
|---|---|
| tt | 0/6 18.55, 1/4 15.10, 1/5 14.91, 2/1 11.93, 2/2 11.92, 2/3 11.79, 3/0 9.17, 3/1 9.10, 4/0 6.87, 5/0 5.23, 6/2 4.09, 6/3 4.09 |
| ss | 0/5 18.00, 1/3 14.24, 1/4 14.03, 2/0 10.86, 2/1 10.85, 2/2 10.73, 3/0 7.99, 3/1 7.89, 4/0 5.85, 5/1 4.42, 5/2 4.41 |
| ff | 0/7 19.06, 1/5 15.97, 1/6 15.87, 2/3 13.06, 2/2 13.04, 2/4 12.97, 3/0 10.46, 3/1 10.45, 3/2 10.38, 3/3 10.24, 4/0 8.16, 4/1 8.10, 5/0 6.33, 6/0 4.98, 7/2 4.02, 7/3 4.01 |

### Corner crossings

The bench was run outside CI at the crossings of the corner ranges on the netlist of commit 5d3f2c0, each with `python3 -m cahtune.benches.sparam --corner NAME --dir FOLDER --netlist build/extracted/tunebank.spice` on 2026-12-23:

| crossing | real codes | tuning ratio | Cvar bank Q | Cpar bank Q | least bit Q | step error | worst loss (dB) |
|---|---|---|---|---|---|---|---|
| ss_cold (ss at -40 C) | 12 | 4.12 | 21.61 | 25.31 | 16.70 | 0.0024 | 2.95 |
| ff_hot_low (ff at 85 C and 1.08 V) | 18 | 4.65 | 25.14 | 29.27 | 19.08 | 0.0028 | 2.98 |
| ss_passive_bcs (ss transistors, res and cap bcs) | 17 | 4.60 | 24.03 | 27.78 | 17.90 | 0.0026 | 3.000 |
| ff_passive_wcs (ff transistors, res and cap wcs) | 11 | 4.19 | 25.24 | 30.39 | 19.95 | 0.0024 | 2.87 |

Every binding row holds at the crossings, and none is worse than the ss corner. On the first layout the same runs gave a tuning ratio of 3.30 at ss_cold, where code 0/5 was not real and the highest real Re(Zin) was 14.6 ohm; with the Metal4 sheets 0/5 is real there again (18.1 ohm, 6.2 degrees). The loss at ss_passive_bcs is 2.99984 dB, at the stretch row.

### Composition

Composing code v/p from the diagonal codes leaves out only the coupling through the shared VSS return, which depends on both codes. The direct deck shunts every node to ground with 1 Tohm (`.options rshunt`), because without it the operating point of code 5/2 inside the network failed every gmin and source stepping on one extraction of the revised layout while it converged on others. `tests/test_sparam.py` holds the composed Zin of code 5/2 within 0.5 % and 0.5 degrees of an AC run of the whole network with the extracted bank at tt (`decks/tunebank_direct.sp.j2`), its loss within 0.02 dB of P(RL)/P(RFP) from the same run, Re(Zin) and the Cpar that resonates it within 1 % of `tpmn.pi_sweep` fed with the C and Q of Y11, and the Cvar capacitances within 0.1 % of AC runs of the bank alone with RFP shorted.

`doc/studies/sparam_composition.py` runs every one of the 64 codes in the network by its own AC run and compares it with the composition of the same netlist. Run on 2026-12-23 at tt on the first layout (`python3 doc/studies/sparam_composition.py tt build/extracted/tunebank.spice FOLDER 8`, 12 minutes on 8 cores), the largest error of Zin over the band was 0.145 % of |Zin| and 0.046 degrees, both at code 0/7. The composed and the direct runs found the same 14 real codes. On the layout with the Metal4 source sheets the same study did not finish: the operating point of code 0/0 inside the network failed dynamic gmin, true gmin and source stepping, and after 27 minutes seven of the eight workers had not finished their first code, so it was stopped. A second try, with the 1 Tohm shunt from every node that the direct deck now carries, was stopped after 7 minutes in the same state. The operating points of the sparam bench itself, with the bank alone between its two ports, converged at every corner and sample of the CI run. Which drive of the D inputs is used also decides whether the extracted bank's operating point converges (six independent controlled sources failed where three shared ones, or plain sources, converged in 3 s), so the operating point of the extracted bank is fragile in general.

### Faults

Both faults of the sparam rows were caught in the `.ci/run` of commit 5d3f2c0:

| fault | change | caught by |
|---|---|---|
| msb_finger_open_spec | the layout change of msb_finger_open_lvs: one of the four branches of the Cvar MSB off RFV | spec:cap_dnl, 1.0007 LSB at ss, 0.9993 to 1.0007 over tt, ss and ff |
| lsb_switch_half | the Cvar LSB switch halved to 725 um (2.5 um fingers) in schematic and layout | spec:bit_q, 11.24 at ss (11.24 to 20.59 over tt, ss and ff) |

Signoff extracts and simulates the patched copy of msb_finger_open_spec although its LVS fails. On the first layout, where bit_q at ss sat at 14.998, signoff did not run lsb_switch_half, because its row failed without the fault too.

## Guard rings

`cahtune/checks/guard_ring.py` (run by `make check-guard-ring` and by `make test`) reads build/gds/tunebank.gds with KLayout's Python module. It fails, naming the instance path and place, unless every nmos active region lies inside a hole of the merged p+ tap. Two planted faults guard the block:

| fault | change | caught by |
|---|---|---|
| guard_ring_opened | one ring of a switch row of the Cvar LSB opened by 0.5 um at its top, B label kept | the own guard-ring check, which names tunebank/v0_0/sw0 |
| msb_finger_open_lvs | one of the four branches of the Cvar MSB left without its TopVia2 to RFV | lvs of tunebank |

An outer closed p+ ring around several switches would hide an opened ring of one of them. No such ring is drawn in tunebank.
