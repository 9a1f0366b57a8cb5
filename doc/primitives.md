# Primitives

The primitives are drawn by the generators in `cahtune/layout/` and listed in `signoff/cahtune.toml`, where each passes the kit's KLayout DRC, LVS against its schematic in `cells/`, and extraction. `python3 -m cahtune.layout` draws them at the sizes below.

| cell | ports | signed-off instance | area (um2) |
|---|---|---|---|
| nsw | D G S B | sg13_lv_nmos, 20 fingers of 5 um at L = 0.13 um, one shorted dummy finger at each end, closed p+ guard ring on B | 130.7 |
| cmim_unit | T B | one cap_cmim of 10 x 10 um, top plate T on TopMetal1, bottom plate B on Metal5 | 125.4 |
| cmim_array | T0 T1 T2 C | seven 10 x 10 um units as bits of 1, 2 and 4 units, top plates T0 to T2 on TopMetal1, common bottom plate C on Metal5 | 1026 |
| rbias | R1 R2 B | rppd, 0.5 um wide and 9.345 um long (5 kOhm at typ), p+ guard ring on B | 27.3 |
| branch_var | RF G GB VSS | Cvar LSB branch: 15 units of 12 um from RF to X, 1450 um of switch in five rows of 58 fingers, Rbias 2 kOhm, Cbias of ten units, Rx and Rx2 of 15 kOhm | 6215 |
| branch_par | RF G GB VSS | Cpar LSB branch: 3 units of 12 um, 290 um of switch in one row, Rbias 2 kOhm, Cbias of two units, Rx and Rx2 of 15 kOhm | 1483 |
| inv_buf | A Y VDD VSS | two inverters, the last of eight fingers, 10 um nmos and 45.6 um pmos (L = 0.2 um) | 106.0 |
| inv_buf_4, inv_buf_2, inv_buf_1 | A Y VDD VSS | inv_buf with four, two and one output fingers | 68.2, 49.3, 39.9 |
| latch6 | D0..D5 LD EN G0..G5 GB0..GB5 VDD VSS | six static latches with the EN gating, 114 transistors | 461.6 |
| mirror | IN OUT VSS | 1:1 nmos mirror, 4 fingers of 1 um by 4 um a side, common centroid DAABBBBAAD | 284 |
| diffpair | INP INN DP DN TAIL VSS | nmos pair, 4 fingers of 4 um by 0.5 um a side, common centroid DAABBBBAAD | 107.2 |

## nsw

The fingers share their diffusion stripes, so the 21 inner stripes alternate source and drain and both ends are source. The drain stripes leave the device upward on Metal1 into a drain bus, and the source stripes leave downward into a source bus, so no drain metal lies over a source stripe. The gates are joined by a poly bar below the active area, contacted under each drain stripe and strapped on Metal2. Each dummy finger runs its poly down beside the bar to a contact under the source bus, so its gate, drain and source are all on S. Contacts sit at the minimum 0.11 um from the gate, because the wider stripe of a 0.14 um spacing added more junction capacitance than it saved in Metal1 coupling (811 fs against 789 fs at ss with the drain at 0 V, in runs of the switch bench on the extracted cell during layout).

The switch bench drives D with a 1 V AC source at 2 GHz and takes Ron as Re(Z) with the gate at VDD and D at 0 V, and Coff as -1/(wIm(Z)) with the gate at 0 V and D at VDD/2, the level at which the bias network holds the drain of an off branch. S and B are at 0 V.

| corner | Ron (ohm) | Coff (fF) | Ron x Coff (fs) | limit (fs) |
|---|---|---|---|---|
| tt | 6.90 | 76.9 | 530.9 | 800 |
| ss | 9.26 | 78.4 | 726.5 | 800 |
| ff | 5.70 | 75.5 | 430.7 | 800 |

These figures are from a local `signoff run signoff/cahtune.toml` of 2026-12-22 on the extracted netlist (build/signoff/cahtune/spec/switch/), and `.ci/run` on a clean clone printed the same range (430.69 to 726.53 fs). With the drain at 0 V in the off state the same layout gives 578 fs at tt and 789 fs at ss, so the margin at ss rests on the drain bias.

The bench was also run outside CI at the crossings of the ranges, with `python3 -m cahtune.benches.switch --corner NAME --dir DIR --netlist build/extracted/nsw.spice` on 2026-12-22. The passive corners do not reach the switch, so the last two repeat ss and ff. None of the crossings is worse than ss.

| crossing | MOS | VDD (V) | temperature (C) | Ron (ohm) | Coff (fF) | Ron x Coff (fs) |
|---|---|---|---|---|---|---|
| ss_cold | ss | 1.08 | -40 | 7.83 | 78.1 | 611.6 |
| ff_hot_low | ff | 1.08 | 85 | 8.54 | 76.9 | 656.8 |
| ss_passive_bcs | ss | 1.08 | 85 | 9.26 | 78.4 | 726.5 |
| ff_passive_wcs | ff | 1.32 | -40 | 5.70 | 75.5 | 430.7 |

Magic extracts every finger as its own device with pre_layout=0, while the kit's model of one 20-finger device with pre_layout=1 shares the finger fringe capacitance among the fingers. The schematic alone therefore gives a lower Coff (55.8 fF at tt with D at VDD/2) than the extracted cell without its wiring capacitance, and the extracted cell is the one that is signed off. Metal1 coupling between neighbouring drain and source stripes adds about 12 fF.

A second measurement in `tests/test_switch.py` takes Ron from a DC operating point with 1 mA into D and Coff from AC at 100 MHz, on the schematic at tt, and must agree with the bench within 10 %. It agreed within 0.5 % when written.

## branch

A branch is one LSB of a bank. The bank repeats it once for bit 0, twice for bit 1 and four times for bit 2, so every bit has the same Q and its off capacitance scales with its weight. The capacitor runs from RF (TopMetal1) to X (the Metal5 plate), and the switch rows sit under the MIM units, so each drain bus climbs through a via stack straight to the plate. The sources leave on Metal3 and Metal4 sheets to a VSS bar on each side of the rows and down to a Metal1 to Metal4 rail along the bottom edge, which carries the VSS label. The gate of every row is strapped on Metal2 to a 2 um gate bar, which a 2 um strap joins to the Metal5 bottom plates of Cbias. The top plates of Cbias reach VSS through TopVia1 at the rail. Rbias, Rx and Rx2 are folded rppd chains in one guard ring at the left, with G on Metal2 and GB on Metal3 at the left edge.

| element | branch_var | branch_par | reason |
|---|---|---|---|
| Rbias | 2 kOhm | 2 kOhm | Cbias holds the gate for RF, so Rbias only sets the gate time constant |
| Cbias | 10 units, 2.18 pF (1.50 fF/um) | 2 units, 0.44 pF (1.50 fF/um) | k of about 0.18, against 0.43 with no Cbias |
| Rx, Rx2 | 15 kOhm each | 15 kOhm each | an off X sits at VDD/2, and (Rx parallel Rx2) C is about 33 ns (var) and 7 ns (par) |
| gate time constant, Rbias (Cgate + Cbias) at tt | 2 kOhm x (2.24 + 2.18) pF = 8.8 ns | 2 kOhm x (0.45 + 0.44) pF = 1.8 ns | Cgate on of 1.547 fF/um from `make sizing` |

An off branch draws VDD/(Rx + Rx2), 40 uA at 1.2 V, while the bank is active, and nothing while it is on or asleep.

The branch bench (`python3 -m cahtune.benches.branch --cell CELL`) drives RF with a sine of the peak that `make sizing` gives for the bank's node at the bench's corner (RFV for branch_var, RFP for branch_par, at 10 dBm and the real code of highest Re(Zin), in cahtune/plan.toml). The off branch has G at 0 V and GB at VDD, and its transient runs four time constants of the X divider before a window of ten periods at 40 points a period. The on branch runs twenty periods. k is the ratio of the 2 GHz components of the gate and of X of the off branch, and x_low_v is Vx - (1 - k) Vpk with Vx the mean of X. stress_v is the greatest of abs(V) between drain, gate and source (bulk is on VSS) over both states. x_shift_mv is Vx less the level of X in the off branch's operating point before the drive, which the project's rows hold to 10 mV in magnitude, so that the short transients of the compress bench may start from the operating point. q_on and c_ratio come from AC at 2 GHz into RF.

| figure | row | branch_var tt | ss | ff | branch_par tt | ss | ff |
|---|---|---|---|---|---|---|---|
| peak on RF (V) | | 0.450 | 0.449 | 0.454 | 0.628 | 0.619 | 0.582 |
| k | at most 0.25 | 0.183 | 0.173 | 0.194 | 0.179 | 0.169 | 0.191 |
| x_low_v (V) | at least -0.2 | 0.326 | 0.260 | 0.394 | 0.223 | 0.157 | 0.323 |
| stress_v (V) | at most 1.5 | 1.207 | 1.091 | 1.325 | 1.210 | 1.094 | 1.327 |
| Vx settled (V) | | 0.598 | 0.538 | 0.658 | 0.599 | 0.539 | 0.659 |
| Vpk on X (V) | | 0.332 | 0.337 | 0.328 | 0.458 | 0.460 | 0.416 |
| q_on | stretch | 31.8 | 23.9 | 39.6 | 38.3 | 27.8 | 49.0 |
| c_ratio | stretch | 3.81 | 4.01 | 3.60 | 3.67 | 3.87 | 3.46 |

These figures are from runs of the bench with `--corner` on the extracted netlists of 2026-12-22 (build/extracted/branch_*.spice of the final layout), and `signoff run` prints the same rows. x_shift_mv was added later. In the `.ci/run` on a clean clone of commit d27c70e on 2026-12-23 it read -2.04, -1.18 and -1.60 mV for branch_var and -0.52, -0.60 and -0.29 mV for branch_par at tt, ss and ff. The greatest terminal peak is on the gate and drain of the on switch at every corner, where the gate sits at VDD and X at 0 V. The crossings of the corner ranges were run the same way (table below), and none is worse than the corners.

| crossing | branch_var k | x_low_v (V) | stress_v (V) | branch_par k | x_low_v (V) | stress_v (V) |
|---|---|---|---|---|---|---|
| ss_cold | 0.174 | 0.260 | 1.089 | 0.170 | 0.157 | 1.092 |
| ff_hot_low | 0.196 | 0.247 | 1.088 | 0.192 | 0.197 | 1.090 |
| ss_passive_bcs | 0.192 | 0.279 | 1.089 | 0.189 | 0.184 | 1.091 |
| ff_passive_wcs | 0.175 | 0.374 | 1.327 | 0.171 | 0.297 | 1.328 |

With the switches and capacitors replaced by shorts, the wiring from RF to VSS is 0.306 ohm in branch_var and 0.951 ohm in branch_par (a DC run of the extracted netlists). Of these, about 0.045 and 0.22 ohm lie in the fingers of the switch rows, which the Ron W of the sizing already holds. The rest, 0.26 ohm in branch_var, is over the 0.16 ohm that the sizing gives the wiring of a Cvar LSB, so the Cvar bit Q is lower than planned (see the review table). The Metal5 plate and the four levels of vias between Metal1 and Metal5 carry most of it. Taller buses lowered it only to 0.24 ohm at 14 % more area, and a via area taller than 1.42 um on both sides made Magic write six times as many resistors, so the buses stay at 2 um.

`tests/test_branch.py` compares q_on of both extracted branches at tt with 1/(wCR), where R is the Ron of the sizing plus its wiring budget, within 25 %, and k of the schematic branch_par at tt with the divider Cgd/(Cgd + Cgs + Cgb + Cbias) of its operating point, within 15 %.

## inv_buf

A buffer of two inverters drives each gate network through Rbias and each Rx of the off branches. The first stage (1 um nmos, 2 um pmos) loads the latch output lightly. The output stage is a row of fingers of 1.25 um nmos and 5.7 um pmos at L = 0.2 um, whose longer channel cuts the off leakage of the pmos in sleep (Y low) for the same on resistance. The generator draws it with any number of fingers, and the library holds four sizes, each a cell of its own through DRC, LVS and extraction:

| cell | output fingers | nmos, pmos (um) | drives in tunebank | asleep, ff 27 C (nA) | asleep, ff_hot_low (nA) |
|---|---|---|---|---|---|
| inv_buf | 8 | 10, 45.6 | GB of the Cvar and Cpar MSB | 5.44 | 34.9 |
| inv_buf_4 | 4 | 5, 22.8 | G of the Cvar MSB, GB of bits 1 and 4 | 2.88 | 18.3 |
| inv_buf_2 | 2 | 2.5, 11.4 | G of Cvar bit 1, GB of the LSBs | 1.59 | 10.0 |
| inv_buf_1 | 1 | 1.25, 5.7 | G of the Cvar LSB and of every Cpar bit | 0.95 | 5.87 |

A G driver charges the gates of its bit behind Rbias, so its fingers follow the bit's weight in the Cvar bank, and one finger serves every Cpar bit, whose gates and Cbias are a fifth of those of the Cvar bank. A G driver of one finger has about 770 ohm of pull-up at ss (an operating point of the schematic with Y 10 mV under VDD) against the 2 kOhm of Rbias of one branch, so every Cvar bit charges with about the same time constant. A GB driver carries 40 uA of Rx for each off branch of its bit while the bank is active, so it keeps two fingers for each branch, the pull-up that the MSB's GB had with eight fingers. The currents asleep are operating points of the extracted cells with A low (`python3 doc/studies/sleep_leakage.py ff FOLDER --temp 27` and `python3 doc/studies/sleep_leakage.py ff_hot_low FOLDER`, run on 2026-12-23). One output finger draws 0.37 nA of pmos off current and 0.28 nA of nmos gate current at ff and 27 C, and 4.06 and 0.11 nA at ff_hot_low, where subthreshold conduction of the off pmos takes over. The twelve drivers of tunebank come to 28.1 nA at ff and 27 C, against 65.3 nA for twelve of the eight-finger size, and to 178 nA at ff_hot_low.

The bench steps A with a 100 ps edge into four branches' gate networks of kit devices (Rbias, Cbias and a 1420 um sg13_lv_nmos gate each) and gives the delay from A to the MSB gate node and to Y, both at VDD/2. `signoff run` takes it on inv_buf (stretch rows inv_buf_rise and so on) and on inv_buf_4 (inv_buf_4_rise and inv_buf_4_fall), the size that drives that load in tunebank.

| figure | tt | ss | ff |
|---|---|---|---|
| rise_ns, A to the gate | 5.448 | 6.367 | 4.747 |
| fall_ns, A to the gate | 6.635 | 7.902 | 5.769 |
| out_rise_ns, A to Y | 0.2535 | 0.4161 | 0.1716 |
| out_fall_ns, A to Y | 0.3474 | 0.5570 | 0.2276 |

These are from `signoff sim` of the bench on the extracted inv_buf on 2026-12-22, when the load was four branches of 1450 um. At the crossings, run outside CI with `--corner` on the same day, rise_ns ran from 4.998 (ff_hot_low) to 6.128 (ff_passive_wcs) and fall_ns from 6.184 to 7.727 (ss_cold), inside the range of the corners. In the `.ci/run` on a clean clone of commit 9ae40be, with its cores held to 2, the bench read rise_ns 6.11, 7.21 and 5.26 and fall_ns 7.26, 8.72 and 6.25 for inv_buf, and 7.00, 8.60 and 5.84 and 8.60, 11.47 and 7.12 for inv_buf_4, at tt, ss and ff into four branches of 1420 um. The four Rbias of 2 kOhm in parallel dominate the smaller driver's pull-up, so it adds 0.9 to 1.4 ns to the rise.

## latch6

Each bit is a clocked input inverter, a clocked feedback inverter and an output inverter, holding q and qb, with G = NOR(qb, ENB) and GB = NOR(q, ENB), so both driver inputs are low while EN is low and the latch keeps its state. LD and EN are buffered once for the six bits. Every nmos is 0.5/0.13 um and every pmos 0.8/0.13 um. The cell has no guard ring of its own, its signal ports are on Metal2 and its supplies on Metal1 rails at the edges.

The bench loads code 21 and then code 42 with LD high and EN low, drops LD, turns D to the complement, holds 200 ns with EN and LD low, and then raises EN and reads G and GB back. It exits non-zero unless every G and GB is low while EN is low and the bits read back equal the code. hold_na is the mean VDD current over the last 50 ns of the hold, the worse of the two codes, at 27 C: 2.577 nA at tt, 1.128 nA at ss and 12.34 nA at ff (`signoff sim` on the extracted cell, 2026-12-22). At tt and ss the nodes between two off transistors are still settling at 200 ns, so these exceed the operating point (1.36 and 0.135 nA), and at ff they agree with it (11.74 nA). At the crossings of the corner ranges, run outside CI with `--corner` on 2026-12-22, every code read back, and hold_na was 0.620 nA (ss_cold), 61.97 nA (ff_hot_low, at 85 C, where no sleep row applies), 2.441 nA (ss_passive_bcs) and 3.507 nA (ff_passive_wcs). The load sequence is in `cahtune/benches/latch_load.py` and `decks/latch_load.sp.j2` for the sleep and wake benches of the bank.

## mirror and diffpair

Both are rows of `cahtune/layout/mosrow.py`, one diffusion with a finger pattern, a shorted dummy at each end and a closed p+ ring. Every device of a row shares its one source net, so the two fingers beside a drain stripe belong to one device, and a pattern such as DAABBBBAAD is common centroid with each letter one finger.

The mirror is long (L = 4 um, W/L = 1) because the Vds gap between IN (about 0.46 V) and OUT (VDD/2) sets its ratio error: +17.7 % at L = 1 um and W = 8 um against +2.4 % at L = 4 um in a schematic scan at tt. The pair runs in weak inversion at 20 uA of tail.

| figure | tt | ss | ff | 40 samples at tt, 3 sigma |
|---|---|---|---|---|
| mirror ratio_error_pct, 10 uA, OUT at VDD/2 | 2.417 | 0.523 | 4.824 | 3.58 (mean 2.70) |
| diffpair offset_mv, 20 uA, drains at VDD | -0.005 | -0.005 | -0.005 | 6.35 (mean -0.51) |

These are from `signoff sim` on the extracted cells on 2026-12-22. At the crossings, run outside CI with `--corner`, the ratio error was 0.686 % (ss_cold), 2.055 % (ff_hot_low), 0.522 % (ss_passive_bcs) and 4.824 % (ff_passive_wcs), and the offset about -0.005 mV at each. Signoff loads the kit's mismatch libraries for each sample with a fixed seed, and the extracted netlist draws each finger apart. The ratio error at the corners comes from the Vds gap, which a cascode would remove.
