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

## Drivers

Each bit has a driver for G and one for GB, sized for its own load from the inv_buf cells of the library (`cahtune.layout.tunebank.DRIVERS`, and the XD instances of `cells/tunebank.spice`):

| bit | G driver | G load | GB driver | GB load while active and off |
|---|---|---|---|---|
| Cvar 0 | inv_buf_1 | Rbias and gate of one branch | inv_buf_2 | 40 uA |
| Cvar 1 | inv_buf_2 | two branches | inv_buf_4 | 80 uA |
| Cvar 2 | inv_buf_4 | four branches | inv_buf | 160 uA |
| Cpar 3, 4, 5 | inv_buf_1 | one, two and four Cpar branches, a fifth of the Cvar gate network each | inv_buf_2, inv_buf_4, inv_buf | 40, 80 and 160 uA |

Asleep, every driver output is low, so each output stage leaks through its off pmos and the gate of its on nmos. The twelve drivers have 38 output fingers, against 96 when all twelve were of eight fingers, and draw 28.1 nA at ff and 27 C against 65.3 nA (operating points of the extracted cells, in Primitives). Every G driver charges its bit with about the same time constant, because its pull-up scales with the Rbias it drives, and every GB driver keeps two fingers for each branch, so an off X sits where it did with the eight-finger drivers (0.582 to 0.588 V in the Cvar bank at tt in the bias bench of `signoff run` on commit c3f5f04, against 0.582 to 0.592 V before).

## Floorplan

The bounding box and the MIM layer (36/0) of the flattened top cell, as `python3 -m cahtune.layout.cover build/gds/tunebank.gds tunebank` reads them, are:

| figure | value |
|---|---|
| bounding box | 390.44 x 188.8 um |
| MIM | 30,240 um2 (41 %) |

From left to right:

| region | contents |
|---|---|
| Cvar bank, upper row | the four branch_var of the MSB (bit 2), side by side with a 5 um gap |
| Cvar bank, lower row | the two branch_var of bit 1, the one of bit 0, and the latch and drivers in the fourth slot |
| gate lines | six Metal5 lines beside the Cpar column, which carry G and GB of bits 3 to 5 |
| Cpar bank | a column of seven branch_par, the four of the MSB (bit 5) on top, then bit 4 and bit 3 |

The MSB of each bank is nearest its RF pin. A TopMetal2 header runs along the top edge of the Cvar bank, and TopMetal2 strips drop from it over the main capacitors of each column, with a TopVia2 on every unit. The Cpar bank has one such strip. VSS rises from the rail of every branch row through Via4 and TopVia1 to TopMetal1, and runs to the footer on TopMetal2 strips over the Cbias units of each column, which sit over the resistors of their branch. Between two columns a narrower TopMetal2 strip over a TopMetal1 strip, from 5 um past the RF strip of the column on the left to 5 um short of the Cbias strip of the next, takes the VSS of the right source bars of the column on its left where it crosses the rails and the channel. A TopMetal1 strip beside the Cpar column joins the Cpar rails and runs from the footer to the top branch, under the Cpar VSS strip, which starts 5 um past the end of the Cvar header. The source bars of each branch are also tapped at their top end: the MSB row into a Metal4, Metal5 and TopMetal1 bus 8.4 um high along the top edge, the lower row into the channel between the two rows. No TopMetal2 shape is wider than 28 um, because wider TopMetal2 needs slits.

Each branch places its resistors at its left edge under its Cbias units, and carries its switch under its main capacitor as rows of 10 um fingers, three rows of 48, 48 and 46 fingers in branch_var and one row of 30 in branch_par. The drain and source buses of a Cvar row are 4.4 um high, which leaves room for three strips of three rows of Via1 to Via4 cuts each, and those of a Cpar row 2 um. The sources leave each row on a Metal3 and Metal4 sheet to a VSS bar of 7 um at each side, and both bars run the full height of the branch on Metal3 and Metal4 (Metal2 as well on the right), down to the rail and up to the top edge of the branch.

The rows keep fingers of 10 um collected at one end. Rows of 20 um fingers collected at both ends (`nsw.build` with `both_ends`, which adds a Metal2 bus with a Via1 on every stripe at its far end) were compared with them in `doc/studies/fingers.py`, run as `python3 doc/studies/fingers.py FOLDER` on 2026-12-24 at ss on rows of 200 um at the bus heights of both banks, extracted as the cells are, on the layout of commit ec83315. Every row was free of Magic DRC errors and matched its schematic in Netgen. With the far Metal2 buses joined to D and S at their middles, Ron Coff of the 20 um row was 809.5 fs against 716.1 fs for the 10 um row at a bus of 4.4 um (+19.0 %), and 762.4 fs against 718.0 fs at 2 um (+9.8 %), so 20 um fingers are not used and the rows keep their transistor count. The far buses push the near buses away from the active by their own height, which lengthens every stripe, and they add 3 to 8 % of off capacitance. Note that the extraction treats the diffusion under a stripe as one node, so it rates a 20 um finger fed from one end at about twice the wiring loss of a 10 um one (24 % against 13 % of Ron), not four times. The kit's KLayout DRC deck has not been run on a both-ends row, because no cell of the block uses one.

The latch and the twelve drivers sit in one closed p+ ring in the fourth slot of the lower row, at the far edge from both RF pins. Driver outputs reach the Cvar branches on Metal4 tracks in the 9 um channel between the two rows, under a Metal5 VSS shield where the RF strips cross, and drop to each branch on Metal2 (G) and Metal3 (GB) in the gap at its left edge. The Cpar branches take their lines from the Metal5 lines through via stacks. Every switch row keeps the closed p+ ring of its nsw.

## Named nets of the branches

The top cell labels G, GB, the switch gate behind Rbias and X of every branch (`cahtune.layout.tunebank.net_names`), so a bench reaches them in the extracted netlist as `x1.NAME` when the block is instanced as x1. The switch gate is the net between Rbias and the switch, held by Cbias, never the driver side. The extraction names a net after the schematic where the layout and the schematic match it uniquely, so the switch gate and X carry the schematic's flattened names (instance XV2_3, net X: `xv2_3_x`). G and GB of all branches of one bit are one net, the output of that bit's driver, so they carry the bit's name. The 56 names are 40 nets:

| branch | G | GB | switch gate | X |
|---|---|---|---|---|
| Cvar bit 0 | g0 | gb0 | xv0_0_gate | xv0_0_x |
| Cvar bit 1, branch k = 0, 1 | g1 | gb1 | xv1_k_gate | xv1_k_x |
| Cvar bit 2, branch k = 0 to 3 | g2 | gb2 | xv2_k_gate | xv2_k_x |
| Cpar bit 3 | g3 | gb3 | xp3_0_gate | xp3_0_x |
| Cpar bit 4, branch k = 0, 1 | g4 | gb4 | xp4_k_gate | xp4_k_x |
| Cpar bit 5, branch k = 0 to 3 | g5 | gb5 | xp5_k_gate | xp5_k_x |

`tests/test_tunebank.py::test_extracted_netlist_keeps_the_56_names` reads build/extracted/tunebank.spice and fails, naming the branch and the pin, when one of them is not a node of its own. A per-branch name for G or GB cannot exist in this netlist, because one net has one name; a label of another name on the driver's net is dropped by the extraction.

## Sign-off figures

From the `.ci/run` on a clean clone of commit 650d8bb ("netlist cost study and the DC study of the return paths"), 2026-12-23:

| figure | value |
|---|---|
| area (bounding box), tunebank.area_um2 | 85,723 um2 (86,919 um2 before the revision), against the 50,000 um2 of the bank_area stretch row, which stays missed |
| wiring capacitance, tunebank.wiring_fF | 5,947 fF |
| devices in the extracted netlist | 1,898: 1,425 sg13_lv_nmos, 165 sg13_lv_pmos, 210 cap_cmim, 98 rppd |
| parasitic elements in the extracted netlist | 16,807 resistors and about 4,090 capacitors, 9,240 circuit equations |
| DRC, LVS and pex of all eleven cells in `signoff run` | 36 s, 18 s and 53 s |
| whole `signoff run` and `make test` | 373 s and 480 s |
| own guard-ring check | 66 nmos regions, all inside closed p+ rings |

The drivers sized for their loads (commit c3f5f04) took out 58 nmos and 58 pmos, so a netlist extracted on 2026-12-23 holds 1,782 devices (1,367 sg13_lv_nmos, 107 sg13_lv_pmos, 210 cap_cmim, 98 rppd), 16,328 resistors and 3,928 capacitors.

The revision halved the device count and cut the resistors by a fifth (commit 5d3f2c0 had 2,685 nmos of 5 um fingers, 21,202 resistors and 6,617 fF of wiring capacitance). The 1,425 nmos are single 10 um fingers of the switches and their dummies, and the logic's transistors.

With the Cbias units over the resistors, the `.ci/run` on a clean clone of commit c2984bf with 6 cores (`taskset -c 2-7`, 2026-12-24) gave an area of 73,715 um2, 5,834 fF and 16,308 resistors of wiring in tunebank, DRC, LVS and pex of all cells in 44, 27 and 70 s, and 66 nmos regions inside closed p+ rings. Its extracted netlist holds the same 1,782 devices (1,367 sg13_lv_nmos, 107 sg13_lv_pmos, 210 cap_cmim, 98 rppd), 16,406 resistors and 4,016 capacitors, against 16,328 and 3,928 on commit dcf98da. `python3 doc/studies/netlist_cost.py` on the two netlists, pinned to one core on the same day, gave 8,638 and 8,602 circuit equations, an operating point of code 7/7 of 1.51 and 1.50 s, and a transient of 10 ns at 2 GHz of 25.5 and 27.2 s (the least of three runs each, which spread by up to 8 s while a `.ci/run` held two other cores).

Magic's extraction of one GDS is not the same from run to run. Eleven extractions of the first layout's tunebank, each a different file, held the same 23,861 wiring resistors and the same 6.011 pF in all, but 4,058 to 4,099 capacitors, tied to differently numbered nodes of the resistor networks. The sparam bench at ss gave the Cvar MSB a bit Q of 14.998 on nine of them and 15.005 on two. With ASLR off, two extractions in one folder agreed byte for byte, but a second folder or another environment gave a third netlist, so the spread is fixed by memory addresses inside Magic rather than by anything in the layout. On the revised layout the bit Q at ss of the Cvar MSB read 18.241 in CI and 18.241 on an extraction outside it.

## Bias of X

The bias bench (`python3 -m cahtune.benches.bias`, a `signoff run` bench with stretch rows) takes three operating points of the extracted block with LD high, so the latch is transparent and every state is decided: code 0/0 with EN high (every branch off), code 7/7 with EN high (every branch on), and code 7/7 with EN low (asleep). One ngspice process reads the netlist once and solves the three points in turn. D, LD and EN are driven by plain voltage sources, which are altered between the points, because controlled sources on D made the operating point of some extractions fail.

The bench probes X of all fourteen branches by the names that the extraction keeps (`cahtune.layout.tunebank.net_names`, for example `xv2_3_x` for the fourth Cvar MSB branch). For each state and bank it prints the least and the greatest X over the seven branches of the bank (`x_var_off_min_v`, `x_var_off_max_v` and so on to `x_par_sleep_max_v`), then the VDD current of each state (`idd_off_ua`, `idd_on_ua` and `idd_sleep_na`) and the wall time of the run in seconds (`seconds`). A table of X of every branch in every state is written to standard error. The bench exits 1 and prints no figure when the probe of any branch is missing from the output, when a value is not a finite number, or when VDD is outside 0.9 to 1.5 V.

The CI run of commit 5d3f2c0 took the bench when it probed only the LSB branch of each bank (`xv0_0_x` and `xp3_0_x`) in three ngspice processes. Its figures:

| corner | X of an off branch, Cvar and Cpar | X on | X asleep | VDD current, every branch off | every branch on | EN low, LD high |
|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | 0.592 V, 0.592 V | under 0.1 uV | under 0.1 uV | 558 uA | 0.44 uA | 11.3 nA |
| ss, 1.08 V, 85 C | 0.533 V, 0.533 V | under 0.1 uV | 0.15 uV | 454 uA | 0.08 uA | 23.2 nA |
| ff, 1.32 V, -40 C | 0.651 V, 0.651 V | 0.12 uV | under 0.1 uV | 685 uA | 1.99 uA | 21.7 nA |

Rx and Rx2 of 15 kOhm each put an off X at VDD/2 (0.60, 0.54 and 0.66 V). The switch's own leakage through Rx parallel Rx2 (7.5 kOhm) pulls it about 8 mV lower. Every off branch draws VDD/30 kOhm while active, 40 uA at 1.2 V, so a code with all fourteen branches off draws 558 uA at tt. The last column is not the sleep figure of the specification, which holds the code with LD low and belongs to the sleep bench.

The bias bench was run outside CI at the crossings of the corner ranges on the netlist of the first layout, on 2026-12-23, with the eight-finger drivers and only the LSB branch of each bank probed. At ff_hot_low (85 C, 1.08 V) it drew 475 nA with EN low and LD high. The bench as it stands, with every branch probed and the drivers sized for their loads, is in the crossings record of 2026-12-24 (`doc/crossings.csv`, Corner crossings below):

| crossing | X of an off branch, Cvar | X off, Cpar | X on, greatest | X asleep, greatest | VDD current, every branch off | every branch on | EN low, LD high |
|---|---|---|---|---|---|---|---|
| ss_cold, 1.08 V, -40 C | 0.525 to 0.529 V | 0.526 to 0.529 V | under 0.1 uV | under 0.1 uV | 460.8 uA | 0.035 uA | 0.24 nA |
| ff_hot_low, 1.08 V, 85 C | 0.503 to 0.509 V | 0.520 to 0.523 V | 0.11 uV | 1.7 uV | 559.5 uA | 1.48 uA | 233.9 nA |
| ss_passive_bcs, 1.08 V, 85 C | 0.520 to 0.526 V | 0.522 to 0.526 V | under 0.1 uV | 0.11 uV | 546.3 uA | 0.078 uA | 10.05 nA |
| ff_passive_wcs, 1.32 V, -40 C | 0.644 to 0.649 V | 0.645 to 0.649 V | 0.12 uV | under 0.1 uV | 565.3 uA | 2.01 uA | 10.64 nA |

At ff and 85 C the leakage of the fast transistors pulls an off X of the Cvar bank down to 0.503 V, 37 mV below the divider's 0.54 V, and the block draws 234 nA with EN low. The sleep rows of the specification are taken at 27 C, and at the ff corner (-40 C) the same state draws 10.6 nA, but a transmitter that sleeps hot with fast transistors draws more than twice the sleep row (Sleep current).

The bench as described, with all fourteen branches in one process, was run outside CI on 2026-12-23 at tt, ss and ff (`--corner NAME`) on a copy of `build/extracted/tunebank.spice`. The layout was being revised at the time, so that netlist belongs to no commit. The X columns give the least and the greatest value over the seven branches of the bank, and the on and asleep columns the greatest over both banks.

| corner | X off, Cvar | X off, Cpar | X on | X asleep | VDD current, every branch off | every branch on | EN low, LD high | seconds |
|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | 0.582 to 0.592 V | 0.584 to 0.592 V | 0.03 uV | 0.05 uV | 558 uA | 0.45 uA | 11.3 nA | 10.7 |
| ss, 1.08 V, 85 C | 0.524 to 0.533 V | 0.525 to 0.533 V | 0.01 uV | 0.15 uV | 454 uA | 0.09 uA | 23.2 nA | 9.7 |
| ff, 1.32 V, -40 C | 0.641 to 0.651 V | 0.642 to 0.651 V | 0.13 uV | 0.07 uV | 685 uA | 2.03 uA | 21.7 nA | 9.7 |

The LSB branches read as in the CI run. The off X of the other branches falls with the weight of their bit, because one driver output biases every branch of a bit and carries 40 uA for each off branch. At tt GB of bit 2 sat at 1.166 V and GB of bit 0 at 1.185 V, which put X of the Cvar MSB branches 8 to 10 mV below that of the LSB branch. The least off X at ss (0.524 V) is 3.0 % below VDD/2.

## Small-signal figures

The sparam bench (`python3 -m cahtune.benches.sparam`, `cahtune/benches/sparam.py` with `decks/sparam.sp.j2`) measures the bank in the lumped network of the sizing (transformer, C2, RL and L3 with its Q of 10, read from `cahtune/plan.toml`). One ngspice process loads the eight codes k/k through the latch, with LD and EN high, and takes a two-port `sp` analysis at each, RFV as port 1 and RFP as port 2, at 11 points from 1.95 to 2.05 GHz. Code v/p is composed from Y11 of v/v, Y22 of p/p and the mean of their Y12 and Y21 (`cahtune/figures.py`), and the network is solved in Python for all 64 codes. A run costs eight operating points and writes the bank's two-port at the eight codes and Zin of every code as Touchstone files into its run folder, and its list of real codes into `sparam_codes.txt`.

Figures of the `.ci/run` of commit 650d8bb on a clean clone (2026-12-23), and the worst of the 40 mismatch samples at tt:

| figure | row | tt | ss | ff | worst sample |
|---|---|---|---|---|---|
| real codes | at least 4 | 15 | 11 | 14 | 15 |
| tuning ratio | at least 3 (5, stretch) | 4.64 | 4.17 | 4.06 | 4.642 |
| Cvar bank Q, code 7/7 | at least 15 | 28.34 | 21.87 | 34.62 | 28.33 |
| Cpar bank Q, code 7/7 | at least 15 | 29.91 | 23.08 | 36.54 | 29.89 |
| least bit Q | at least 15 | 24.24 | 18.24 | 30.36 | 24.21 |
| step error (LSB) | at most 0.5 | 0.0027 | 0.0025 | 0.0030 | 0.0065 |
| worst loss of a real code (dB) | at most 3, stretch | 2.92 | 2.94 | 2.87 | no row |
| seconds of the run | | 33.4 | 31.6 | 27.1 | |

The Q of each bit, D0 to D5, from the notes of the same runs:

| corner | Cvar bit 0 | bit 1 | bit 2 | Cpar bit 3 | bit 4 | bit 5 |
|---|---|---|---|---|---|---|
| tt | 27.08 | 26.09 | 24.24 | 35.29 | 33.99 | 32.72 |
| ss | 19.93 | 19.35 | 18.24 | 23.29 | 22.68 | 22.08 |
| ff | 34.55 | 33.09 | 30.36 | 54.66 | 51.81 | 49.04 |

Every bit reaches the bit Q of 18 at ss that the sizing planned, the Cvar MSB by 1.3 %. Against commit 5d3f2c0 (real codes 12, 11 and 16, tuning ratios 4.54, 4.08 and 4.75, Cvar bank Q 25.33, 19.71 and 30.77, Cpar bank Q 30.01, 22.75 and 37.10, least bit Q 19.51, 15.11 and 23.86, worst loss 2.95, 2.99 and 2.89 dB at tt, ss and ff) every figure is as good or better except at ff, where the tuning ratio fell from 4.75 to 4.06 and the real codes from 16 to 14. The least tuning ratio over the three corners, the figure of the tuning_ratio row, went from 4.08 (ss) to 4.06 (ff). At ff code 0/7 misses the phase limit by 0.3 degrees (8.3 degrees at 19.5 ohm), so the highest real code there is 1/5 at 16.3 ohm. The sizing's rerun on the 10 um nsw moved L3 from 420 to 430 pH, and the Cvar bank's off capacitance is a little higher than the sizing's model, which together move the top of the Cpar range at ff. This is listed as a miss of the revision.

The worst step is at code 3 to 4 of the Cpar bank at every corner, far inside the row. The worst loss of a real code is at the real code of lowest Re(Zin) (6/4, 5/2 and 7/4).

Real codes with Re(Zin) at 2 GHz in ohm, from the same CI run (var/par, highest first):

| corner | codes |
|---|---|
| tt | 0/6 19.03, 1/4 15.46, 1/5 15.30, 2/1 12.15, 2/2 12.17, 2/3 12.05, 3/0 9.31, 3/1 9.25, 3/2 9.14, 4/0 6.95, 4/1 6.89, 5/0 5.25, 5/1 5.23, 6/3 4.11, 6/4 4.10 |
| ss | 0/5 18.50, 1/3 14.60, 1/4 14.43, 2/0 11.06, 2/1 11.08, 2/2 10.98, 3/0 8.12, 3/1 8.04, 4/0 5.91, 5/1 4.44, 5/2 4.43 |
| ff | 1/5 16.33, 1/6 16.25, 2/3 13.32, 2/4 13.24, 3/0 10.60, 3/1 10.61, 3/2 10.55, 3/3 10.43, 4/0 8.26, 4/1 8.20, 5/0 6.37, 6/0 4.99, 6/1 4.98, 7/4 4.02 |

### Bit Q of the revision

On the first layout the Cvar MSB reached a bit Q of 15.0 at ss, against 23.2 with every VSS node of its netlist joined to the pin, and a Metal4 sheet over the source sheets of every row took it to 15.11 (commit 5d3f2c0). The revision was measured step by step with the sparam bench at ss outside CI, each on one extraction, and with `doc/studies/return_paths.py`, which solves Magic's resistor network of the extraction at DC with the current spread evenly over the terminals of a bit:

| step | change | bit Q at ss, D0 to D5 | tuning ratio at ss | VSS of the MSB (mohm) |
|---|---|---|---|---|
| 5d3f2c0 | as landed | 19.04, 18.46, 15.13, 23.03, 22.40, 21.80 | 4.08 | 83 |
| attempt 1 | 10 um fingers, three Cvar rows, 2 um buses, sizing rerun | 17.43, 16.99, 13.70, 23.30, 22.67, 22.15 | 4.14 | 105 |
| attempt 2 | VSS bars of 7 um the full height of the branch, top bus of 8.4 um, TopVia1 on the upper rail, side strips out to the neighbour's RF strip | 17.37, 16.92, 15.96, 23.24, 22.62, 22.02 | 4.16 | 62 |
| attempt 3 | Cvar buses of 4 um | 19.50, 18.94, 17.81, 23.28, 22.66, 22.06 | 4.17 | 51 |
| landed | Cvar buses of 4.4 um | 19.94, 19.36, 18.19, 23.29, 22.68, 22.08 | 4.17 | 49 |

Two further tries were measured and dropped. Metal2 straps over every drain and source finger took Ron W of the nsw from 922 to 907 ohm um but Coff from 0.773 to 0.959 fF/um. Straps over the source fingers alone gave Coff of 0.791 fF/um and moved the MSB from 17.81 to 17.83 at ss while the tuning ratio fell from 4.169 to 4.152. A header of 22 um instead of 28 um left the VSS of the MSB at 51 mohm and raised the RF path of bit 0 from 65 to 72 mohm.

The 10 um fingers alone lost Q, because each row then carries 480 um of switch through the Via1 to Via4 stacks of its buses, at 9 ohm a cut in the kit's extraction. Magic cuts a via area in strips of at most 1.4 um, and a strip of 1.05 um or more holds three rows of cuts where one of 0.93 um holds two. A bus of 4.4 um gives three strips of three rows each, where one of 4 um gives three strips of two, so the last step added half the cuts of every bus stack for 0.4 um of height. The study gives, on the landed layout (`python3 doc/studies/return_paths.py`, 2026-12-23):

| bit | branches | RF path (mohm) | X of one branch (mohm) | VSS (mohm) |
|---|---|---|---|---|
| Cvar bit 0 | 1 | 65.1 | 74.7 | 110.9 |
| Cvar bit 1 | 2 | 38.7 | 74.7 | 60.6 |
| Cvar bit 2 | 4 | 15.4 | 74.7 | 48.5 |
| Cpar bit 3 | 1 | 92.1 | 543.8 | 710.2 |
| Cpar bit 4 | 2 | 63.2 | 543.8 | 382.2 |
| Cpar bit 5 | 4 | 22.7 | 543.8 | 235.3 |

With the VSS nodes below 113 um (the rail of the upper row) joined to the pin, the VSS of the MSB falls from 48.5 to 21.3 mohm, and below 28 um (the footer) to 41.6 mohm. So the return of the MSB is now held about equally by its own rows and bars and by the path from its rail down to the footer. The MSB as a whole has about 90 mohm of wiring (VSS, RF and a quarter of its X) against the 40 mohm of the sizing's budget. Its Q at ss now clears the planned 18, and the next steps, if a larger margin is wanted, are a VSS pin or TopMetal2 return nearer the upper row and bus stacks with more cuts.

### Figure of merit and the second revision

The sparam bench prints, for each bank, its least bit Q times C(7)/C(0) - 1 at its own port, as fom_var and fom_par. Both are stretch rows of the project's configuration with no bound, and the bench's notes say when one is under the aim of 65 (`MERIT_AIM` in `cahtune/figures.py`). A wider switch raises the one factor and lowers the other in proportion, so the figure measures the wiring whatever the sizing. `tests/test_figures.py` holds it against a hand calculation from a recorded case.

The second revision moved the Cbias units of every branch over its resistors (Floorplan). That took 12.7 um off each branch_var and each branch_par, narrowed the block from 454.04 to 390.44 um, cut its area from 85,723 to 73,715 um2 and raised the MIM cover from 35 to 41 %. The VSS strips between the columns and the TopMetal1 strip beside the Cpar column were redrawn for it. The sparam bench gave, outside CI on 2026-12-24, on the extraction of commit dcf98da before and on one of the revised layout after (`python3 -m cahtune.benches.sparam --corner NAME --netlist NETLIST --dir FOLDER`):

| figure | tt, before / after | ss, before / after | ff, before / after |
|---|---|---|---|
| fom_var | 64.88 / 65.07 | 52.38 / 52.50 | 74.94 / 75.22 |
| fom_par | 77.79 / 79.63 | 56.80 / 57.86 | 105.84 / 109.10 |
| least bit Q | 24.22 / 24.32 | 18.24 / 18.29 | 30.33 / 30.48 |
| Cvar bank Q | 28.34 / 28.56 | 21.87 / 22.01 | 34.62 / 34.92 |
| Cpar bank Q | 29.91 / 30.40 | 23.08 / 23.40 | 36.54 / 37.21 |
| tuning ratio | 4.643 / 4.642 | 4.173 / 4.173 | 4.062 / 4.061 |
| loss at the lowest real Re(Zin) (dB) | 2.924 / 2.921 | 2.944 / 2.939 | 2.875 / 2.871 |
| real codes | 15 / 15 | 11 / 11 | 14 / 14 |

The narrower header shortened the RF path of every Cvar bit (`doc/studies/return_paths.py` on the same extractions: 65.1, 38.7 and 15.4 mohm before, 60.1, 37.5 and 13.5 mohm after for bits 0 to 2). The VSS of the Cvar MSB went from 48.5 to 49.9 mohm, that of Cvar bit 0 from 110.9 to 109.0 mohm and that of the Cpar MSB from 235.3 to 234.2 mohm, while the Cpar LSB went from 710.2 to 747.0 mohm. Neither bank reaches the aim of 65 at ss, and the bank_area and tuning_ratio stretch rows stay missed.

#### The wiring taken apart by net

`doc/studies/wiring_classes.py` writes copies of the extracted netlist with the two nodes of every parasitic resistor of one class merged, and runs the sparam bench on each. RF is RFV, RFP and the MIM top plates, X is the switch drains of each branch, and VSS is the VSS net. The resistors of the gates, drivers and latch stay in every copy. Run on 2026-12-24 on the extraction of commit dcf98da (`python3 doc/studies/wiring_classes.py --corner ss --margins 0 2`, and `--corner tt`):

| shorted | resistors | fom_var at ss | fom_par at ss | least bit Q at ss, Cvar / Cpar | fom_var at tt | fom_par at tt |
|---|---|---|---|---|---|---|
| none | 0 | 52.4 | 56.8 | 18.2 / 21.9 | 64.9 | 77.8 |
| RF | 876 | 58.2 | 59.1 | 20.3 / 22.8 | 74.0 | 82.1 |
| X | 1,750 | 57.0 | 66.4 | 19.9 / 25.6 | 72.1 | 97.0 |
| VSS | 12,671 | 67.1 | 79.0 | 23.3 / 30.4 | 88.9 | 127.2 |
| RF, X and VSS | 15,297 | 91.8 | 110.9 | 32.0 / 42.7 | 137.9 | 233.4 |

VSS is the costliest class in both banks, worth 15 of the Cvar figure and 22 of the Cpar figure at ss. X costs the Cpar bank more than the Cvar bank, in line with the 544 mohm from the drains of a Cpar branch to its capacitors, where a Cpar row has one strip of three rows of cuts on each 2 um bus. The classes do not add, because each lies in series with the switch. With all three shorted the banks reach 92 and 111 at ss, above the ceiling of about 84 that the plan gives for the switch with no wiring, so part of what the plan counts as switch resistance lies in row metal and vias that the extraction puts in these classes.

The VSS class was also split on Magic's own resistor network of the same extraction. A resistor counts as inside the rows when both of its nodes lie in the rectangle of the drain and source terminals of one branch's switches. The source sheets and buses cross that edge, so the split depends on how far the rectangle is grown. Shorting the VSS inside the rows as drawn gave 55.2 and 56.8 at ss, and outside them 63.3 and 79.0. With the rectangle grown by 2 um the two gave 58.2 and 60.8, and 61.7 and 72.5. Either way two thirds or more of what VSS costs lies outside the switch rows, in the bars, the rails, the channel, the strips and the footer.

#### Attempts

Each attempt below was one change to the layout of commit dcf98da, built with `make all` in a worktree and measured at ss with the sparam bench and `doc/studies/return_paths.py` on 2026-12-24:

| attempt | change | figures at ss | kept |
|---|---|---|---|
| 1 | Cpar buses of 4.4 um with 10 um fingers | the Cpar column no longer fits between the top of the block and the footer, and its lowest branch shorts RFP to VSS in the extraction, so nothing was measured | no |
| 2 | a Cpar row of 60 fingers of 5 um on 4.4 um buses | Cpar bit Q from 23.15, 22.49 and 21.88 to 25.48, 24.67 and 24.04, and X of a Cpar branch from 543.8 to 215.0 mohm, but fom_par only from 56.80 to 58.48, because C(7)/C(0) of the Cpar bank fell, with 210 more nmos and a block 9.5 um wider | no |
| 3 | VSS bars of 9 um instead of 7 um | VSS of the Cvar MSB from 48.5 to 46.7 mohm and its bit Q from 18.24 to 18.26, but fom_var from 52.38 to 51.65 and fom_par from 56.80 to 56.00 | no |
| 4 | source sheets on Metal3 alone, one layer further from the Metal5 plate of X | fom_var 53.90 and fom_par 59.11, but the tuning ratio at the plan's L3 fell to 3.32, and the best L3 for it gave 4.10 against 4.20 for the layout as it was | no |
| 5 | a channel of 13 um instead of 9 um between the Cvar rows | VSS of the Cvar MSB 47.7 mohm, fom_var 52.52, fom_par 56.85 | no |
| 6 | the VSS label along the whole bottom edge instead of 2 um at its middle | the extraction still takes the pin at one point of the label, and the VSS of Cvar bit 1 rose from 60.6 to 67.7 mohm, fom_var 52.13 | no |
| 7 | Cbias units over the resistors | the table above | yes |

The plan's return through a plane directly below each row was not drawn. Each row lies under its own MIM, with X on the Metal5 plate and RF on TopMetal1 and TopMetal2 above, so its source current must leave the row sideways on the Metal3 and Metal4 sheets to the bars. Attempts 3, 5 and 6 changed the bars, the channel and the pin, and none moved either figure of merit by more than 0.8.

#### The 1:5 row

The tuning_ratio stretch row asks for 5. Its best figure is 4.061, at ff on the revised layout, and 4.062 before it. `doc/studies/l3_search.py` composes the 64 codes of the sparam bench's Touchstone files at tt, ss and ff with L3 on the sizing's grid and the plan's C2, and prints the least tuning ratio, the worst loss and the least count of real codes over the three for each L3. Run on 2026-12-24 on the runs of the table above, it gave:

| layout | best L3 within 3 dB and 5 real codes | least tuning ratio | worst loss (dB) | at the plan's 430 pH |
|---|---|---|---|---|
| commit dcf98da | 450 pH | 4.198 | 2.983 | 4.062 |
| revised | 430 pH | 4.061 | 2.939 | 4.061 |

No L3 of the grid gives more than 4.2 on either layout. L3 of 450 pH was not taken for the earlier layout, because the sizing's own check of it (`python3 -m cahtune.sizing_doc --check` on a copy of the plan) loses the margin of the tuning ratio at ff with -0.1 pF of wiring at RFP (3.389 against 3.6). As the plan's analysis says, 1:5 within 3 dB needs a figure of merit of about 85 at ss, and the revision reaches 52.5 and 57.9, so the row is printed as missed with its best figure.

### Corner crossings

From the crossings record of 2026-12-24 on the revised layout (`doc/crossings.csv`, Corner crossings below):

| crossing | real codes | tuning ratio | Cvar bank Q | Cpar bank Q | least bit Q | step error | worst loss (dB) |
|---|---|---|---|---|---|---|---|
| ss_cold (ss at -40 C) | 11 | 4.21 | 24.52 | 26.09 | 20.73 | 0.0028 | 2.89 |
| ff_hot_low (ff at 85 C and 1.08 V) | 19 | 4.76 | 27.97 | 29.78 | 23.33 | 0.0033 | 2.96 |
| ss_passive_bcs (ss transistors, res and cap bcs) | 19 | 4.71 | 26.84 | 28.56 | 21.84 | 0.0033 | 2.97 |
| ff_passive_wcs (ff transistors, res and cap wcs) | 10 | 3.38 | 28.63 | 30.49 | 25.14 | 0.0028 | 2.83 |

The record was made on the revised layout with the Cbias units over the resistors. On the layout before it (the record of commit dcf98da) the figures were within 0.02 of the tuning ratio, and the bank Q and bit Q were up to 0.55 lower, with 18 real codes at ss_passive_bcs. The figures of merit at the crossings are, fom_var and fom_par, 59.80 and 67.74 at ss_cold, 56.62 and 71.97 at ff_hot_low, 51.91 and 64.18 at ss_passive_bcs and 74.86 and 88.99 at ff_passive_wcs (59.64 and 66.37, 56.48 and 70.33, 51.79 and 62.80, 74.59 and 86.90 before).

Every row holds at the crossings, but the tuning ratio at ff_passive_wcs fell from 4.19 on commit 5d3f2c0 to 3.38, the lowest figure of the bench, 13 % above the tuning_ratio row and below the sizing's margin of 3.6. It is the same effect as at ff: the highest codes of the Cpar range are no longer real there. This is listed as a miss of the revision.

### Composition

Composing code v/p from the diagonal codes leaves out only the coupling through the shared VSS return, which depends on both codes. The direct deck shunts every node to ground with 1 Tohm (`.options rshunt`), because without it the operating point of code 5/2 inside the network failed every gmin and source stepping on one extraction of the revised layout while it converged on others. `tests/test_sparam.py` holds the composed Zin of code 5/2 within 0.5 % and 0.5 degrees of an AC run of the whole network with the extracted bank at tt (`decks/tunebank_direct.sp.j2`), its loss within 0.02 dB of P(RL)/P(RFP) from the same run, Re(Zin) and the Cpar that resonates it within 1 % of `tpmn.pi_sweep` fed with the C and Q of Y11, and the Cvar capacitances within 0.1 % of AC runs of the bank alone with RFP shorted.

`doc/studies/sparam_composition.py` runs every one of the 64 codes in the network by its own AC run and compares it with the composition of the same netlist. Run on 2026-12-23 at tt on the first layout (`python3 doc/studies/sparam_composition.py tt build/extracted/tunebank.spice FOLDER 8`, 12 minutes on 8 cores), the largest error of Zin over the band was 0.145 % of |Zin| and 0.046 degrees, both at code 0/7. The composed and the direct runs found the same 14 real codes. On the layout with the Metal4 source sheets the same study did not finish: the operating point of code 0/0 inside the network failed dynamic gmin, true gmin and source stepping, and after 27 minutes seven of the eight workers had not finished their first code, so it was stopped. A second try, with the 1 Tohm shunt from every node that the direct deck now carries, was stopped after 7 minutes in the same state. The operating points of the sparam bench itself, with the bank alone between its two ports, converged at every corner and sample of the CI run. Which drive of the D inputs is used also decides whether the extracted bank's operating point converges. On the revised layout the three shared controlled sources of the earlier sparam deck failed every stepping at code 2/2 and fell back to ngspice's transient operating point, while plain sources altered between the codes converged at every code by gmin stepping in 19.5 s for the eight, so the sparam deck now drives D with plain sources.

### Faults

Both faults of the sparam rows were caught in the `.ci/run` of commit 650d8bb, with their patches regenerated on the revised layout:

| fault | change | caught by |
|---|---|---|
| msb_finger_open_spec | the layout change of msb_finger_open_lvs: one of the four branches of the Cvar MSB off RFV | spec:cap_dnl, 0.9994 LSB at ss, 0.9988 to 0.9994 over tt, ss and ff |
| lsb_switch_half | the Cvar LSB switch halved to 710 um (5 um fingers in the same three rows) in schematic and layout | spec:bit_q, 12.23 at ss (12.23 to 22.67 over tt, ss and ff) |

Signoff extracts and simulates the patched copy of msb_finger_open_spec although its LVS fails.

## Large-signal figures

The compress bench (`python3 -m cahtune.benches.compress`, `cahtune/benches/compress.py` with `decks/compress.sp.j2`) measures the input P-1dB and the switch stress of the bank in the lumped network of the sparam bench. It runs one ngspice process in pipe mode (`cahtune.spice.Session`), because the transient depends on the result of the `sp` points taken before it in the same process:

1. Two-port `sp` at the eight codes k/k, as in the sparam bench, and the 64 codes composed and solved in Python.
2. The real codes ranked by the peak swing that 10 dBm puts on the drains of their off switches. That swing is the peak at the bank's RF port times 1 - C(0)/C(7) of the bank, the part of the port's swing that an off branch passes to X; a bank whose code is 7 has no off switch. With no real code, the code of least worst-case phase stands in, and the notes say so.
3. The two highest codes driven in turn at RFV and RFP by voltage sources, at the amplitudes and phases that the lumped network with the small-signal bank gives for 10, 16 and 20 dBm available from a source of Re(Zin). Each port is its `sp` source in series with three sine sources, one a power step, each starting at 0 V and adding the rise of amplitude of its step. The phase between the ports is carried as a delay of at most half a period on the port that lags, so both ports sit at 0 V in the operating point. Each step lasts two periods at 24 points a period (20.83 ps).
4. The fundamental of the voltage and current at each port over the last period of each step of the leading port gives Y11 and Y22 of the bank at that power (Y12 is the small-signal one), and the network then gives the transducer gain into RL. The compression is the small-signal gain from `sp` less that gain.
5. p1db_dbm is the least over the two codes of the power at which the compression first reaches 1 dB, interpolated between steps. When no step reaches it, the highest step (20 dBm) is printed as a lower bound, and when the first step is past it, the first step is printed as an upper bound. stress_v is the greatest of abs(Vx), abs(Vgate) and abs(Vgate - Vx) of every switch over the 10 dBm step, read from the fourteen labelled X and switch gate nets (VSS is the source).

The `sp` port sources keep their 50 ohm z0 in series in every analysis of ngspice, so the bench alters it to 1 uohm before the transients. A run costs ten operating points (the eight of `sp` and one at the start of each transient) and 6 ns of RF, and prints its seconds. The notes on standard error, also written to `compress_codes.txt` of the run folder, give each driven code's swing, its compression at every step, the switch of the greatest terminal peak and the greatest shift of the mean of X over the 10 dBm window against its operating point. A netlist that lacks a labelled net, as the planted cbias_shorted copy does because its gates are VSS, still prints p1db_dbm and leaves stress_v out, so the compress_stress row has no figure to judge. This departs from the rule that a bench with a missing value prints no figure, so that such a copy is judged on its p1db row by a printed figure rather than by a failed run.

The bench took six steps of 2 dB (10 to 20 dBm, 18 ns of RF) until the wake and sleep benches joined the CI budget. Four steps at 10, 14, 17 and 20 dBm, run outside CI on 2026-12-23 at tt, ss and ff (`--corner NAME`, one core each), drove the same ranked codes and printed the same p1db_dbm, stress_v and shift of X as the six steps of the 2-core `.ci/run` of commit 9ae40be, to the printed digits, in 43.6, 43.5 and 42.6 s against 61.3, 57.7 and 58.9 s.

The four steps of three periods each (12 ns of RF a run) spent, at ss, about 3 s reading the netlist and the models, 11 s in the `sp` points of the eight codes and 16 to 17 s in each of the two transients, nearly all of it in 309 points at 20 ps. The 10 dBm step carries stress_v, the level of X and the reference, and the 20 dBm step carries the bound, so one step at 16 dBm between them is enough to interpolate a crossing. The fundamental of a periodic response is exact over one whole period, so each step now lasts two periods and is read over its last one, and the port that lags still has half a period of its new amplitude before the window opens. A window of one period needs an even number of points a period, because each step starts a ringing of the trapezoidal rule that alternates in sign from point to point. Over 25 points that ringing added up to 0.03 dB to the compression of the first step at ff, and at 24 points (20.83 ps) it cancels. The `sp` points and the operating points stay, because the ranking and the small-signal Y need them, and ngspice sets the circuit up again for every analysis at about 0.45 s each. Run outside CI on 2026-12-24 at tt, ss and ff on the extracted bank of commit dcf98da (`python3 -m cahtune.benches.compress --corner NAME`, three at a time), the three steps drove the same codes as the four and printed p1db_dbm 20 dBm (lower bound) at every corner:

| corner | ranked codes | stress_v, four steps / three (V) | compression at 20 dBm, four steps / three (dB) | shift of X at 10 dBm, four steps / three (mV) | seconds, four steps / three |
|---|---|---|---|---|---|
| tt | 0/6, 1/4 | 1.20916 / 1.20917 | 0.004, 0.014 / 0.004, 0.016 | -3.67 / -3.83 | 50.5 / 34.8 |
| ss | 0/5, 1/3 | 1.09340 / 1.09339 | 0.033, 0.045 / 0.037, 0.051 | -2.84 / -2.95 | 52.9 / 33.5 |
| ff | 1/5, 1/6 | 1.32557 / 1.32554 | 0.001, 0.001 / 0.000, 0.000 | -4.07 / -4.35 | 53.9 / 37.2 |

Run one at a time at ss, the bench took 31.9 and 35.9 s against 49.9 and 51.9 s. No code of this bank reaches 1 dB of compression, so the wider spans of 6 and 4 dB between steps have not been exercised on a real crossing. For a compression that grows faster than linearly with power, linear interpolation reads the 1 dB point low, which is the safe side.

From the `.ci/run` on a clean clone of commit d27c70e, 2026-12-23, where the spec group took 579 s, the whole `signoff run` 765 s and `make test` 914 s:

| figure | row | tt | ss | ff | worst of 40 samples at tt |
|---|---|---|---|---|---|
| p1db_dbm | at least 10 | 20 (lower bound) | 20 (lower bound) | 20 (lower bound) | 20 (lower bound) in every sample |
| stress_v (V) | at most 1.5, the project's | 1.209 | 1.093 | 1.325 | 1.209 (sample 24) |
| driven codes | | 0/6, 1/4 | 0/5, 1/3 | 1/5, 1/6 | 0/6, 1/4 in every sample |
| greatest compression at 20 dBm (dB) | | 0.013 | 0.043 | 0.001 | |
| greatest shift of the mean of X at 10 dBm (mV) | | -3.73 | -2.95 | -4.39 | -3.75 (sample 31) |
| seconds of the run | | 66.5 | 69.7 | 63.8 | |

No real code loses 1 dB of gain up to 20 dBm at any corner, so P-1dB is above the highest step, and the bench prints 20 dBm as a lower bound. The greatest terminal peak is the gate of an on Cpar switch, which sits at VDD and carries a little of the RF on top. Off drains peak lower, at about Vx + Vpk = 1.06 V at tt (branch bench). Within each 1 ns step the level of X has no time to move under the larger swings, which the divider settles with a time constant of tens of ns, so figures above 10 dBm hold for bursts that short and not for a settled carrier. At 10 dBm the transient's Y agrees with the `sp` point to 0.6 % in Im(Y), the warp of the trapezoidal rule at 20.83 ps ((2/h) tan(wh/2) against w), which puts the compression of the first step at -0.007 to +0.004 dB instead of 0.

### Checks of the method

`tests/test_compress.py` holds the method against a full transient of the lumped network with the extracted branch_par at RFP and ideal capacitors for the rest of Cpar and for a Cvar of 2.5 pF (`tests/cases/compress_network.sp.j2`), at tt and 26 dBm, where the branch itself compresses (its Re(Y) rises from 0.087 to 1.95 mS). The full transient settles the network for 40 periods and takes the gain from the fundamental in RL, the method drives the branch alone for three periods with the small-signal RFP voltage, and the two must agree within 0.1 dB. In a run of the test's setup on 2026-12-23 they gave -2.459 and -2.508 dB, against a small-signal gain of -2.295 dB.

The same file holds, on the extracted bank at tt, the mean of each of the fourteen labelled X over the 10 dBm step of the first ranked code within 10 mV of its operating point. A copy of the drive with the lag given as the phase of the SIN source in place of a delay must fail that test. On 2026-12-23 the delayed drive of code 0/6 moved no X by more than 3.9 mV (XP3_0), while the SIN phase of -19.8 degrees on RFV moved the X of every off Cvar branch by +107.6 mV, near the 110 mV that the capacitive divider gives (1 - C(0)/C(7) of the Cvar bank, 0.728, times 0.446 V times sin(19.8 degrees)). It also compares stress_v with a hand reading of the recorded switch XP4_0 of code 0/6 (`tests/cases/compress_0_6_tt.data`), the larger of Vx + Vpk of X and the peak of the gate, within 1 %.

### Every real code

`doc/studies/compress_codes.py` drives every real code, in the order of the bench's ranking, in one ngspice process (`python3 doc/studies/compress_codes.py CORNER FOLDER`, run on 2026-12-23 at tt, ss and ff on build/extracted/tunebank.spice of the layout of commit ffbfabe, which the compress work did not change, with the four power steps the bench had then, three at a time, 378, 309 and 347 s):

| corner | real codes | greatest peak | least P-1dB | greatest compression at 20 dBm | the two ranked codes |
|---|---|---|---|---|---|
| tt | 15 | 1.2087 V at 0/6 | 20 dBm (lower bound) at every code | 0.013 dB at 1/4 | 0/6 and 1/4, peak 1.2087 V, compression 0.013 dB |
| ss | 11 | 1.0931 V at 0/5 | 20 dBm (lower bound) at every code | 0.043 dB at 1/3 | 0/5 and 1/3, peak 1.0931 V, compression 0.043 dB |
| ff | 14 | 1.3249 V at 1/6 | 20 dBm (lower bound) at every code | 0.011 dB at 7/4 | 1/5 and 1/6, peak 1.3249 V, compression 0.001 dB |

The ranked codes hold the greatest terminal peak and the least P-1dB at every corner. At ff the code of most compression at 20 dBm, 7/4, lies outside the ranked pair, but every code there stays within 0.011 dB of its small-signal gain, inside the offset that the integration step gives the method, so the ranking is not tested by compression at these powers. The terminal peaks of all codes lie within 8 mV of each other at each corner, because the on gate at VDD sets them.

### Corner crossings

From the crossings record of 2026-12-24 on the revised layout (`doc/crossings.csv`, Corner crossings below):

| crossing | driven codes | p1db_dbm | greatest compression at 20 dBm | stress_v (V) | greatest shift of X (mV) |
|---|---|---|---|---|---|
| ss_cold | 0/5, 1/3 | 20 (lower bound) | 0.014 dB | 1.0915 | -3.12 |
| ff_hot_low | 1/5, 1/6 | 20 (lower bound) | 0.131 dB | 1.0889 | -4.87 |
| ss_passive_bcs | 1/5, 1/6 | 20 (lower bound) | 0.012 dB | 1.0896 | -3.94 |
| ff_passive_wcs | 1/3, 1/4 | 20 (lower bound) | 0.013 dB | 1.3259 | -3.06 |

The ff crossing at 85 C and 1.08 V, the case of the first review that Cbias was added for, compresses most (0.131 dB at 20 dBm on code 1/5) and is still far from 1 dB.

### Faults

The patch tests/faults/cbias_shorted.patch shorts Cbias of every branch in the schematics and the layout, with a Metal5 strip from the VSS drop of the Cbias top plates onto the gate plate, so every switch gate sits at VSS. LVS of the patched copy matched (`signoff run --only lvs` on 2026-12-23). Two faults apply it:

| fault | must fail | result |
|---|---|---|
| cbias_shorted_codes | spec:real_codes | caught: the patched bank has no real code (real_codes = 0 at tt and ss in runs outside CI on 2026-12-24, every bit of the Cpar bank with a negative Q) |
| cbias_shorted | spec:p1db, as the plan first named it | a listed miss, out of reach (below) |

The plan expected the shorted Cbias to fail the P-1dB row, because the X of a bit coded on sits at 0 V with its switch off, and its drain swings below VSS. In this topology that cannot compress the gain. Cbias runs from the switch gate to VSS and holds the gate at VSS for RF, so a short only ties the gate to VSS for DC as well. Every switch is then off, whatever the code. On the negative half-cycle the drain of a switch falls below VSS, the channel conducts backwards and the drain junction forward-biases, but the charge that flows in within a period charges the branch capacitor, so X rises until its low point no longer turns the switch on (the mean of X rose 46 to 53 mV at 10 dBm at tt, ss, ff and over the samples below, and 5 to 116 mV at the crossings). The branch then acts as a clamp, and the only loss is the charge that Rx and Rx2 (7.5 kOhm in parallel) take away again, a few microwatts against the 10 mW of the drive. What is left of the compression, 0.17 to 0.21 dB at 20 dBm, follows the off capacitance of the switches as X moves. The bank loses its tuning instead: with every switch off its admittance barely depends on the code, and no code is real, which cbias_shorted_codes shows. The thesis "Transformer-Based Tunable Matching Networks implemented in Silicon CMOS" uses Cbias to couple the RF swing onto the gate (sections 4.1.1 and 4.2.1), where a short would tie the gate to the drain and clamp the swing, and that mechanism is absent here.

The three runs that the plan names were made on the patched copy outside CI, each with the compress bench on one extraction of the copy of commit b2ed54f with the patch applied (`make netlists`), on 2026-12-24 unless given otherwise. With no real code, the bench drove the stand-in code 7/7 every time:

| run | command | p1db_dbm | compression at 20 dBm | shift of the mean of X at 10 dBm |
|---|---|---|---|---|
| tt, ss and ff (first made on 2026-12-23: 0.189, 0.207 and 0.171 dB) | `python3 -m cahtune.benches.compress --corner NAME --dir FOLDER --netlist NETLIST` | 20 (lower bound) at each | 0.190, 0.209 and 0.171 dB | 51.5, 46.0 and 48.8 mV |
| the four crossings | `python3 -m cahtune.crossings --netlist NETLIST --dir FOLDER --out FILE --benches compress --jobs 2` | 20 (lower bound) at each | 0.173 (ss_cold), 0.196 (ff_hot_low), 0.180 (ss_passive_bcs) and 0.195 dB (ff_passive_wcs) | 5.2, 115.5, 35.0 and 62.6 mV |
| 40 mismatch samples at tt | the same with `--samples 40` in place of the crossings (the mismatch sections and seeds of signoff's samples 1 to 40, from `spice.header`) | 20 (lower bound) in every sample | 0.190 dB in every sample | 51.0 to 52.5 mV |

None of these runs could be expected to fail, and none did. The mechanism that would compress the gain is absent at every corner, crossing and sample. Mismatch moves thresholds by millivolts and cannot bring it back, and neither can a drive carried past 20 dBm, because 0.21 dB at 20 dBm is far from 1 dB and every coded-on branch of code 7/7 already clamps. The clean design's own codes cannot fail either, for the same reason. The entry cbias_shorted therefore stays in `signoff/pending` in the out_of_reach form, with its best figure, 20 dBm as a lower bound, and the row of spec:p1db that it names cannot be reached by this fault in this topology.

## Wake-up

The wake bench (`python3 -m cahtune.benches.wake`, `cahtune/benches/wake.py` with `decks/wake.sp.j2`) measures the time from EN rising through VDD/2 until Zin of the lumped network stays within 5 % of its final value, at code 7/7 and at the sizing's code of highest Re(Zin) at the run's MOS corner (`cahtune/plan.toml`, 0/7 at tt, 0/6 at ss and 1/6 at ff). The bias of the bank settles with time constants of 5 to 35 ns while an RF period is 0.5 ns, so the method is quasi-static and one ngspice process (`cahtune.spice.Session`) does the whole run:

1. One transient without RF carries both codes in turn. It starts from the operating point with LD high, EN low and D at 7/7, so the latch is loaded and the bank asleep. LD falls at 7 ns and EN rises at 12 ns, and the bank runs 255 ns enabled. EN then falls, and after 100 ns asleep D turns to the second code, LD rises 2 ns later for 5 ns, and EN rises again 5 ns after LD falls. Every edge takes 1 ns and the largest step is 10 ns. The switch gate behind Rbias and X of all fourteen branches are recorded by their labels (`xv2_3_gate`, `xv2_3_x`), and so is EN.
2. Zin_final of each code is an `sp` point at 2 GHz of the enabled bank, with LD and EN high, D at the code and every hold open, so it comes from the bank's own operating point and never from the end of the transient.
3. Each sample is an `sp` point at 2 GHz with every switch gate and X held at its recorded voltage, interpolated at the sample time. A hold is a source behind a resistor of 1 mOhm whose ac value is 1 Tohm, so it fixes the net in the operating point and is open at 2 GHz. The network Zin is solved in Python from the point's two-port Y (`cahtune.figures.network_zin`).
4. The first sample of a code is at 250 ns after enable. A code still outside 5 % there prints 250 ns, a failing figure. Otherwise the next sample goes to 20 ns, then to half the earliest time until one lies outside the band, and then into the bracket of the crossing, at the crossing of the error interpolated in its logarithm, kept between a fifth and four fifths of the bracket in the logarithm of time. A code takes at most six samples and stops once the bracket is within 15 % or 1 ns.
5. The wake time of a code is the crossing after its last sample outside the band, interpolated in the logarithm of the error. `wake_ns` is the worse of the two codes.

The holds are resistors with an ac value rather than the plan's inductor of 1 H, because an inductor slowed every held operating point to over 1,000 Newton iterations and 36 s, and in the transient, even behind 1 Tohm, it held the steps to tens of ps (a trial run was stopped after 10 minutes). The logic holds of the sparam bench are joined at every point too (Simulation cost). A run costs one transient of 634 ns without RF, two final points and up to twelve held points, and prints its seconds.

From the `.ci/run` on a clean clone of commit 9ae40be with its cores held to 2 (`taskset -c 0,1`), 2026-12-23:

| figure | row | tt | ss | ff | 40 samples at tt |
|---|---|---|---|---|---|
| wake_ns | at most 200 | 14.49 | 22.68 | 9.36 | 14.31 to 14.60 (sample 19 the slowest) |
| wake of 7/7 (ns) | | 14.49 | 22.68 | 9.36 | |
| wake of the code of highest Re(Zin) (ns) | | 5.44 (0/7) | 9.37 (0/6) | 5.05 (1/6) | |
| Zin_final of 7/7 (ohm) | | 3.442 + j0.367 | 3.107 + j0.953 | 3.994 - j0.268 | |
| seconds of the run | 30 at ss | 32.4 | 30.4 | 38.0 | |

The slower code is 7/7 at every corner. Its Cvar gates charge through Rbias from drivers that scale with their load, so the bits of the Cvar bank charge with about the same time constant. The code of highest Re(Zin) wakes first, because it has the fewest gates to charge, and its off X, which charge through Rx and Rx2 with a time constant of about 35 ns, move Zin by only a few percent (2.40 % at 20 ns for 0/6 at ss, in the run of the table).

### Checks of the method

`tests/test_wake.py` holds the method on one extracted branch_var with its driver inv_buf_1, GB at VSS (`tests/cases/wake_branch.sp.j2`):

- Finding 14 of the review: 5 ns after enable, holding the switch gate and X gives a capacitance under 90 % of the final one, while holding G and X instead gives the final one within 1 %, because the free switch gate then settles to G.
- A second simulation: with the branch at RFV of the lumped network, beside 0.5 pF of ideal Cvar and the Cpar that resonates it, Zin at RFP from the held `ac` point must agree within 1 % with V and I at RFP demodulated over one period of a transient with 10 mV at 2 GHz on RFP at 64 points a period, 3 and 10 ns after enable. In a run of the test's set-up at tt on 2026-12-23 they differed by 0.69 % at 3 ns (Zin 31 % from final) and 0.44 % at 10 ns, where the final value lies 1.9 % away, with 0.39 % of that from the trapezoidal step (0.03 to 0.10 % at 256 points a period). At 6 ns, where Zin swings fastest, they differ by 1.9 % (2.0 % at 256 points a period), because the network takes about 1.6 ns to follow the bank and the bank moves within it. The wake figure is set by code 7/7, whose crossings lie at 9 to 23 ns, where the state moves more slowly. The other code crosses at 5 to 9 ns, in the region where the two differ most. This limit of the method is listed as a weakness.
- On copies of the extracted bank at tt with every Rbias 10 and 30 times as long, the bench prints a slower figure. The thirtyfold copy prints a failing wake_ns (243.3 ns in a run on 2026-12-23). The tenfold copy woke in 85.2 ns (6 samples), several times the bank's 14.5 ns but inside the row, so the test that it prints a failing figure stays as a listed miss (`open:case:wake_rbias_tenfold` in `signoff/pending`), beside a test that it prints over 60 ns.
- The settling function is held with a last sample at 4.9 and 5.1 %, a curve that leaves the band again after entering it, samples in any order, two codes with unequal wake times in both orders, and missing or garbled records and points.

### Corner crossings

From the crossings record of 2026-12-24 on the revised layout (`doc/crossings.csv`, Corner crossings below):

| crossing | codes | wake_ns | 7/7 | other code |
|---|---|---|---|---|
| ss_cold, 1.08 V, -40 C | 7/7, 0/6 | 22.62 | 22.62 | 8.85 |
| ff_hot_low, 1.08 V, 85 C | 7/7, 1/6 | 12.73 | 12.73 | 6.63 |
| ss_passive_bcs, 1.08 V, 85 C | 7/7, 0/6 | 17.29 | 17.29 | 7.59 |
| ff_passive_wcs, 1.32 V, -40 C | 7/7, 1/6 | 12.46 | 12.46 | 7.13 |

None is slower than ss.

## Sleep current

The sleep bench (`python3 -m cahtune.benches.sleep`, `cahtune/benches/sleep.py` with `decks/sleep.sp.j2`) measures the VDD current with the state held and EN and LD low, at 27 C at every corner as the specification's rows say. One transient without RF starts from the operating point with LD high, EN low and D at code 0 (start values on the logic nets, so no gmin stepping), drops LD at 7 ns, turns D to the complement 2 ns later and holds 200 ns. D then turns to code 63, LD rises for 5 ns and the second hold follows. At every hold the deck measures the least and greatest level of the six latch outputs (`xl_q0` to `xl_q5`) after LD falls, the greatest of every G and GB, and the greatest of LD and EN. The bench exits non-zero, with no figure, unless each bit stays at its code's level throughout its hold (above 0.9 of VDD or under 0.1 of VDD), every driver output and LD and EN stay under 0.1 of VDD, and the current is positive. `sleep_na` is the worse of the two codes of the mean VDD current over the last 50 ns of each hold. The bench takes the mean itself from the supply current at the transient's own points, interpolated at the ends of the window, because ngspice's `meas avg` gave 0.248 for the mean of a step from 0 to 1 over a window whose exact mean was 0.385 in a trial. The transient uses Gear integration, because the trapezoidal rule rang the supply current by 4 uA either way from point to point at the 20 ns steps of the hold, around a mean of 40 nA.

Codes 0 and 63 bound every code. The latch and gating of the six bits are the same cells, and every driver output is low asleep whatever the code, so the current is linear in the number of bits held high. `tests/test_sleep.py` runs codes 0, 63, 21 and 42 in one transient at tt and requires 21 and 42 to lie between 0 and 63, and their sum within 5 % of the sum of 0 and 63. In a run of the test's set-up on 2026-12-23 they drew 5.75, 7.20, 6.45 and 6.76 nA, and 21 and 42 together 2.0 % more than 0 and 63.

From the same run, at 27 C:

| figure | row | tt | ss | ff | 40 samples at tt |
|---|---|---|---|---|---|
| sleep_na | at most 100 | 7.196 | 2.107 | 41.33 | 7.121 to 7.355 (sample 19 the highest) |
| code 0 (nA) | | 5.751 | 0.955 | 38.61 | |
| code 63 (nA) | | 7.196 | 2.107 | 41.33 | |
| seconds of the run | 18 at ss | 11.8 | 11.7 | 9.9 | |

The worst, 41.33 nA at ff, leaves 59 % of the row.

At ff and 27 C the twelve drivers take 28.1 nA of the 41.3 nA (Primitives), against 65.3 nA had they stayed at eight fingers each; a trial run of the sleep deck with the eight-finger drivers drew 76 and 79 nA at codes 0 and 63. The latch6 bench drew 12.3 nA at ff (2026-12-22), most of the remaining 13.2 nA. Code 63 draws 2.7 nA more than code 0 at ff.

### Corner crossings

From the crossings record of 2026-12-24 on the revised layout (`doc/crossings.csv`, Corner crossings below), at the crossing's own temperature and at 27 C (`--temp 27`):

| crossing | at its temperature (nA) | at 27 C (nA) |
|---|---|---|
| ss_cold, 1.08 V | 1.40 at -40 C | 2.11 |
| ff_hot_low, 1.08 V | 246.3 at 85 C | 27.5 |
| ss_passive_bcs, 1.08 V | 11.65 at 85 C | 2.11 |
| ff_passive_wcs, 1.32 V | 11.95 at -40 C | 41.33 |

At 27 C no crossing draws more than ff. At ff_hot_low, 85 C and 1.08 V, where the bias bench had drawn 475 nA with LD high and the eight-finger drivers, the bank draws 246 nA asleep, well over the 100 nA that the sleep rows give at 27 C. Subthreshold conduction of the off pmos of the drivers' output stages sets it. One output finger leaks 4.06 nA there against 0.37 nA at ff and 27 C, and its nmos gate current falls from 0.28 to 0.11 nA, and the twelve drivers draw 178 nA of the 246 nA (`python3 doc/studies/sleep_leakage.py ff_hot_low FOLDER`, 2026-12-23). The latch draws most of the rest (62 nA in the latch6 bench at ff_hot_low, 2026-12-22). A transmitter that sleeps hot at the fast corner therefore draws about 2.5 times the sleep row, which no row of the specification covers.

## Corner crossings

Before the corners count as closed, every bench of the bank runs once outside CI at the four crossings of the corner ranges: ss transistors at -40 C (ss_cold), ff transistors at 85 C and 1.08 V (ff_hot_low), ss transistors with res and cap bcs (ss_passive_bcs), and ff transistors with res and cap wcs (ff_passive_wcs). `python3 -m cahtune.crossings` (`cahtune/crossings.py`) runs the sparam, compress, wake, sleep and bias benches there, and the sleep bench at 27 C as well, one ngspice process a run, and writes every figure that they print into `doc/crossings.csv` with its command, date, netlist and layout key. The layout key is a hash of the drawing scripts of every cell, the schematics and the plan, with the checkout's own path taken out. The datasheet generator fails unless the record carries the key of the build that it documents, so a change of the layout, a schematic or the plan needs a new record. The command exits non-zero and writes nothing when a run fails or prints a line that is not a figure.

The record of 2026-12-24 was made with `python3 -m cahtune.crossings --netlist build/extracted/tunebank.spice --dir build/crossings --out doc/crossings.csv --jobs 4` on a netlist extracted that day from the revised layout, with the Cbias units over the resistors and the compress bench of three power steps. Its 24 runs took 133 s on four workers. The worst crossing of every binding row:

| row | limit | worst crossing |
|---|---|---|
| real_codes | at least 4 | 10 at ff_passive_wcs |
| tuning_ratio | at least 3 | 3.38 at ff_passive_wcs |
| bank_q_var | at least 15 | 24.52 at ss_cold |
| bank_q_par | at least 15 | 26.09 at ss_cold |
| bit_q | at least 15 | 20.73 at ss_cold |
| cap_dnl | at most 0.5 LSB | 0.0033 at ff_hot_low |
| p1db | at least 10 dBm | 20 (lower bound) at every crossing |
| compress_stress (the project's) | at most 1.5 V | 1.326 at ff_passive_wcs |
| wake | at most 200 ns | 22.62 at ss_cold |
| sleep, at 27 C | at most 100 nA | 41.33 at ff_passive_wcs |
| insertion_loss (stretch) | at most 3 dB | 2.97 at ss_passive_bcs |

No binding row misses at a crossing, so none needed mending. The 1:5 stretch row is missed at every crossing, as at every corner. Two figures are listed as weaknesses rather than rows, and the datasheet gives both: the tuning ratio of 3.38 at ff_passive_wcs, 13 % above its row and under the sizing's margin of 3.6 (Small-signal figures), and the sleep current at ff_hot_low's own temperature, 246 nA against the 100 nA that the sleep rows give at 27 C (Sleep current).

## Hand-over views

The symbol, the LEF abstract and the Verilog-A model of the block, with the model bench and its figures, are described in Hand-over views of tunebank, and so is its datasheet, which `python3 -m cahtune.datasheet` generates from a finished `signoff run` and the crossings record.

## Simulation cost

Every bench run pays for the extracted netlist, so the revision was also measured for cost. `doc/studies/netlist_cost.py` runs, at ss and one thread, an operating point of code 7/7 and a transient of code 7/0 with 10 ns of 2 GHz on both ports (RFV through 10 ohm, RFP through 25 ohm, the 10 dBm swings of the plan, 20 ps steps), on the netlist of the commit before the revision and on the new one, and reads ngspice's `rusage` (`cahtune/cost.py`). Each kind of run is repeated three times in turn and the least time counts. Run on 2026-12-23 on this machine with the netlist of commit cb4e57a (extracted in a worktree with `make netlists`) and a netlist of the landed layout, pinned to one core (`python3 doc/studies/netlist_cost.py --old OLD --new NEW --dir FOLDER`):

| netlist | run | analysis (s) | all three (s) | whole run (s) | equations | iterations | gmin stepping |
|---|---|---|---|---|---|---|---|
| cb4e57a | op, 7/7 | 1.92 | 2.02, 2.72, 1.92 | 7.7 | 14,593 | 68 | yes |
| landed | op, 7/7 | 1.14 | 1.26, 1.87, 1.14 | 4.2 | 9,240 | 70 | yes |
| landed | op, 7/7, logic start values | 0.60 | 0.66, 0.70, 0.60 | 3.7 | 9,240 | 25 | no |
| cb4e57a | transient, 7/0 | 44.39 | 57.65, 54.01, 44.39 | 50.0 | 14,593 | 1,657 | yes |
| landed | transient, 7/0 | 25.12 | 30.12, 26.11, 25.12 | 28.2 | 9,240 | 1,610 | yes |

The cost ratio is 1.77 for the transient and 1.68 for the operating point, or 3.17 with the start values, against the 2 of the revision's aim, so the transient misses it. In the transient the device load fell from 24.0 to 13.3 s and the factoring from 12.4 to 7.3 s (the middle runs), in proportion to the halved nmos count and to the equations, which the 4.4 um buses and the full-height bars keep at 9,240 with 16,807 resistors, 12,754 of them on VSS. A further halving of the switch devices (20 um fingers) is the next candidate. This is listed as a miss of the revision.

The direct Newton iteration of the operating point fails on every tunebank netlist, old and new, because the kit's PSP transistor models carry no voltage limiting. From 0 V the node voltages of the latch and the drivers reach about 1e25 V by the fourth iteration, the matrix turns singular at the fifth, and ngspice falls back to dynamic gmin stepping. The schematic of the latch with its drivers fails in the same way, and a chain of four minimum inverters already does, while the extracted latch alone, one driver alone and one branch alone converge. Neither the floating rppd nets (tied to ground by 1e15 ohm in the extraction), nor the rppd model, nor ngspice's tolerances change this. Start values (`.nodeset`) on the named logic nets at the levels of the code and EN (`cahtune.benches.common.logic_levels`) split the chain, and the operating point then converges directly in 25 to 37 iterations at every code k/k. A `.nodeset` holds for every analysis of an ngspice process, so it cannot serve a bench that changes the code between its points. In a trial on an earlier extraction of the revision, with the controlled sources on D of the earlier deck, one `.nodeset` for all eight points of the sparam bench made them slower (268 to 466 s of analysis against 19.5 s for plain sources without it), and holding the driver outputs by resistors to their levels perturbed the GB current of the off branches.

The benches that take several operating points in one process (sparam, compress and wake) therefore hold the logic instead (`decks/logic_holds.sp.j2`, `cahtune.benches.common.logic_hold_alters`). Each of the 75 nets of the latch and the driver inputs that `logic_levels` names, less the driver outputs G and GB, has a source behind a resistor of 1 mOhm with an ac value of 1 Tohm. Before each point the bench sets the sources to the levels of the code with EN high and joins them, and lets a net go that the state leaves floating. The latch then starts from its state, the operating point converges without gmin stepping, and the holds are open at 2 GHz, so the `sp` points see the bank alone. The compress bench keeps them joined through its RF transients too, where the code does not change, and the wake bench opens them for its transient, where the latch loads two codes. With them a sparam run at ss took 12.6 s against 25.0 s without, alone on this machine on 2026-12-23, and a compress run 53.8 s, where the `.ci/run` of commit 3bc9871 had printed 72.3 s for a run beside others, which is not measured alike. The two-port Y of the eight codes moved by at most 0.04 % of its real part, inside the tolerance of the operating point (reltol 1e-3), and the least bit Q at ss read 18.236 against 18.231.

With the wake and sleep benches, the `.ci/run` on a clean clone of commit d19a83a with its cores held to 2 (`taskset -c 0,1`) took 2,797 s (46.6 minutes) on 2026-12-24: pytest 121 s, `signoff run` 2,615 s, of which the spec group 2,315 s and the faults 300 s. At ss a sparam run took 12.2 s, a compress run 37.4 s, a wake run 25.9 s and a sleep run 8.6 s. The same run of commit 9ae40be, with six compress steps and four crossing runs beside it on the other cores, had taken 3,572 s, within 30 s of the 60 minutes, which is why compress went to four steps.

With the model bench (one run at tt) and the model_tables_exchanged fault, the `.ci/run` on a clean clone of commit 3d480a1 held to 2 cores took 2,916 s (48.6 minutes) on 2026-12-24: pytest 119 s, `signoff run` 2,737 s, of which the spec group 2,433 s and the faults 303 s. At ss a sparam run took 10.7 s, a compress run 42.8 s, a wake run 28.6 s and a sleep run 10.2 s, and the model run at tt 12.3 s.

With the datasheet in `make test` and the cbias_shorted_codes fault, the `.ci/run` on a clean clone of commit a011826 held to 2 cores, alone on the machine, took 3,407 s (56.8 minutes) on 2026-12-24: pytest 171 s, `signoff run` 3,152 s, of which the spec group 2,765 s and the faults 387 s. At ss a sparam run took 14.2 s, a compress run 54.7 s, a wake run 33.4 s and a sleep run 9.1 s, and the model run at tt 13.1 s. Over the 43 runs of each bench, compress took 2,252 s (43 to 65 s a run, 52 s the median, against the 45 s of its share), wake 1,465 s, sparam 651 s and sleep 456 s. A compress run at ss alone on one core took 40.7 s on the same day, so the two parallel runs of signoff slow each other by about a quarter. The margin to the 60 minutes is 3.2 minutes, and the second revision's cheaper netlist must widen it.

With the Cbias units over the resistors and the compress bench of three power steps, the `.ci/run` on a clean clone of commit c2984bf held to 2 cores took 3,127 s (52.1 minutes) on 2026-12-24, while a second `.ci/run` of the same commit and a one-core study ran on the other cores: pytest 188 s, `signoff run` 2,849 s, of which the spec group 2,481 s and the faults 368 s. At ss a sparam run took 13.6 s, a compress run 34.6 s, a wake run 36.2 s and a sleep run 9.9 s, and the model run at tt 14.8 s. Over the 43 runs of each bench, compress took 1,598 s (31 to 46 s a run, 37 s the median, against 2,252 s on commit a011826), wake 1,585 s, sparam 645 s and sleep 447 s. The margin to the 60 minutes is 7.9 minutes.

## Guard rings

`cahtune/checks/guard_ring.py` (run by `make check-guard-ring` and by `make test`) reads build/gds/tunebank.gds with KLayout's Python module. It fails, naming the instance path and place, unless every nmos active region lies inside a hole of the merged p+ tap. Two planted faults guard the block:

| fault | change | caught by |
|---|---|---|
| guard_ring_opened | the ring of the lowest switch row of the Cvar LSB opened by 0.5 um at its top, B label kept | the own guard-ring check, which names the instance path of the opened row |
| msb_finger_open_lvs | one of the four branches of the Cvar MSB left without its TopVia2 to RFV | lvs of tunebank |

An outer closed p+ ring around several switches would hide an opened ring of one of them. No such ring is drawn in tunebank.
