# Primitives

The primitives are drawn by the generators in `cahtune/layout/` and listed in `signoff/cahtune.toml`, where each passes the kit's KLayout DRC, LVS against its schematic in `cells/`, and extraction. `python3 -m cahtune.layout` draws them at the sizes below.

| cell | ports | signed-off instance | area (um2) |
|---|---|---|---|
| nsw | D G S B | sg13_lv_nmos, 20 fingers of 5 um at L = 0.13 um, one shorted dummy finger at each end, closed p+ guard ring on B | 130.7 |
| cmim_unit | T B | one cap_cmim of 10 x 10 um, top plate T on TopMetal1, bottom plate B on Metal5 | 125.4 |
| cmim_array | T0 T1 T2 C | seven 10 x 10 um units as bits of 1, 2 and 4 units, top plates T0 to T2 on TopMetal1, common bottom plate C on Metal5 | 1026 |
| rbias | R1 R2 B | rppd, 0.5 um wide and 9.345 um long (5 kOhm at typ), p+ guard ring on B | 27.3 |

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
