# Hand-over views of tunebank

A chip team places and simulates tunebank from three views in `views/`, without its layout: an xschem symbol, a LEF abstract and a Verilog-A model. A radio designer reads its datasheet first. The ports and modes are those of the tunebank document, in the order of `cells/tunebank.spice`:

```
.subckt tunebank RFP RFV D0 D1 D2 D3 D4 D5 LD EN VDD VSS
```

| view | file | made by | checked by |
|---|---|---|---|
| symbol | views/tunebank.sym | written by hand for xschem 3.4 | `tests/test_views.py`, which netlists it |
| LEF | views/tunebank.lef | Magic's `lef write -hide` on the tunebank layout (`make views` copies build/lef/tunebank.lef) | signoff's lef check, and a [[rebuilt]] entry against the build/lef/tunebank.lef that `make` writes |
| Verilog-A | views/tunebank.va | `python3 -m cahtune.model` (generated, committed) | the model rows, run by the model bench at tt |
| datasheet | doc/datasheet.md and doc/datasheet/*.png | `python3 -m cahtune.datasheet` from a finished `signoff run` (generated, committed from a clean-clone `.ci/run`) | `make test`, which writes it into build/datasheet/ from its own run and fails when an input is missing or damaged |

## Symbol

The RF pins RFP and RFV are on the left, the digital inputs D0 to D5, LD and EN on the right, VDD on top and VSS at the bottom. The symbol is of type subcircuit with the format `@name @pinlist @symname`, so it netlists as an `x` line in the port order above. It carries a `spice_sym_def`, which keeps xschem from writing an empty `.subckt tunebank` into the netlist, so the netlist of the block (`cells/tunebank.spice` or the extracted one) must be included by the testbench.

`tests/test_views.py` places the symbol in `tests/cases/tunebank_symbol.sch`, where a label named after each port sits on the pin drawn for it, netlists the schematic with xschem in batch, and requires the instance line to carry the ports in the `.subckt` order and the pins to be named in that order. Two case symbols must fail it: `tunebank_swapped_order.sym` defines RFP and RFV in each other's order, which moves the nets on the instance line, and `tunebank_swapped_names.sym` names D0 and D1 at each other's place, which leaves the instance line right but names the pins wrongly. xschem 3.4.7 exits with status 10 after every batch netlist, also when a symbol is missing, so the test judges the netlist that it writes and refuses one that reports a missing symbol.

## LEF

The abstract is a CLASS BLOCK of 390.44 by 188.8 um, the size of the layout. Each pin is the metal of its label, and every other shape of each layer, from GatPoly to TopMetal2, is covered by obstructions.

| pin | layer | place |
|---|---|---|
| RFP | TopMetal2 | top edge, x 354.94 to 382.94 um, 14.47 um deep |
| RFV | TopMetal2 | top edge, x 151.14 to 191.8 um, 28 um deep |
| D0 to D5 | Metal3 | bottom edge, 0.3 um wide at x 249.29 to 293.59 um on an 8.8 um pitch, 35.83 um deep |
| LD, EN | Metal3 | bottom edge, 0.3 um wide at x 245.29 and 247.69 um |
| VDD | Metal2 | bottom edge, 0.6 um wide at x 234.84 um, 39.95 um deep |
| VSS | TopMetal2 | the whole bottom edge, 3.5 um deep |

`make layout` writes build/lef/tunebank.lef with the GDS, so a layout change without a new committed LEF fails the [[rebuilt]] check of CI.

## Verilog-A model

The model is the bank as a system designer simulates it. A latch takes D0 to D5 while LD is high and holds them while LD is low. Each bank is a series resistance R(k) and capacitance C(k) from its RF port to VSS, chosen by the held code k of that bank, because the loss of a bank is mostly in series with its capacitors. With EN low every code takes the values of code 0, and the held code returns when EN rises. Logic levels are judged against V(VDD, VSS)/2.

The 8 + 8 pairs come from the two-port `sp` points of the sparam method on the extracted bank at tt, Y11 of the codes k/k for the Cvar bank and Y22 for the Cpar bank, each with the other port shorted. With Z = 1/Y at 2 GHz, R = Re(Z) and C = -1/(w Im(Z)), so each pair matches its bank's own-port admittance at 2 GHz exactly. The generator refuses a point that is not capacitive (Im(Z) at least 0), has no loss (Re(Z) at most 0), is not finite, or a set that lacks a code. `make views` reruns the simulation on build/extracted/tunebank.spice (about 12 s) and rewrites the file, whose first line names its source. After that, `python3 tests/faults/make_model_tables_exchanged.py` rewrites the planted fault against the new file.

Each held bit is an internal node that follows D through 1 mS while LD is high and is pulled to a rail by a regenerative 1 uS term while LD is low. The latch therefore holds its state through a transient, and an operating point taken with LD low keeps whatever state the iteration starts from (code 0 from 0 V). Simulations that need a code in an operating point load it with LD high.

`make` compiles the file with OpenVAF into build/tunebank.osdi, and the signoff configuration loads it through `[spice] osdi`. In ngspice, after `osdi build/tunebank.osdi` in .spiceinit:

```
.model tunebank_va tunebank
n1 rfp rfv d0 d1 d2 d3 d4 d5 ld en vdd vss tunebank_va
```

The model leaves out the supply current, the wake time after EN rises, the large-signal behaviour, every corner other than tt, and the coupling of the two banks through their shared VSS return. It draws no current from VDD.

### Model bench

The model bench (`python3 -m cahtune.benches.model`, `cahtune/benches/model.py`) runs in one ngspice process at tt. It takes the two-port `sp` points of the extracted bank at the eight codes k/k at 1.95, 2.00 and 2.05 GHz, as the sparam bench does, then sources a second circuit (`decks/model_network.sp.j2`) with the compiled model in the lumped network of `decks/lumped_network.sp.j2` and loads each of the 64 codes through D with LD and EN high. Zin of the extracted bank is composed from the eight codes and solved in Python, as in the sparam bench. The bench prints the worst over every code and frequency of abs(Zin_model - Zin_bank)/abs(Zin_bank) as `zin_error_pct` and of abs(phase(Zin_model/Zin_bank)) as `phase_error_deg`.

In the `.ci/run` of commit c3e0f54 on a clean clone with 8 cores (2026-12-24), the bench ran at tt only, as the rows say, and printed:

| figure | row | tt | worst at |
|---|---|---|---|
| zin_error_pct | at most 2 | 0.335907 | code 0/7, 1.95 GHz |
| phase_error_deg | at most 1 | 0.137813 | code 5/7, 1.95 GHz |
| seconds | | 11.9 | |

The `.ci/run` of commit 3d480a1 held to 2 cores printed 0.335909 % and 0.137813 degrees, in 12.3 s.

A run of the bench outside CI on build/extracted/tunebank.spice of the same layout (`python3 -m cahtune.benches.model --corner tt --dir FOLDER --netlist build/extracted/tunebank.spice`, 2026-12-24) printed 0.335906 % and 0.137813 degrees at the same codes and frequency, and its data files were read again in Python for the figures below. At 2.00 GHz the worst was 0.309 % and 0.134 degrees. With the bank's Y12 set to zero in the composition, the difference fell to 5e-8 % at 2.00 GHz and 0.059 % at 1.95 and 2.05 GHz, so nearly all of it is the coupling of the two banks through the shared VSS return, whose Z12 is 12.8 mOhm at code 7/7, and the rest is the frequency dependence that a fixed R and C leave out.

`tests/test_model.py` compiles a model made from `tests/cases/sparam_tt.data` through `make model` and holds:

- R and C of one code of each bank against a hand inversion of its Y at 2 GHz, and the refusal of an inductive point, a negative loss, a missing code and garbled data;
- `make` failing on a .va that OpenVAF refuses (an undeclared variable), with no compiled file left;
- the latch: D turned from 5/2 to 2/5 while LD is low leaves Zin within 1 % of code 5/2 (and more than 20 % from 2/5), with EN high throughout and with EN low for 3 ns in between, read from a 2 GHz transient of 10 mV on both ports; EN low with D at 7/7 gives the Y of code 0 at both ports, and EN high then gives code 7/7;
- the model's Zin in the network against a hand calculation of the same series R and C through `cahtune.tpmn` within 1e-6 at four codes, and the model against the recorded bank within the rows;
- the comparison taking the worst of unequal errors in either order, a 1.99 % and a 2.01 % error printed as such, and a missing, short or garbled output of the model failing.

The planted fault `model_tables_exchanged` (`tests/faults/model_tables_exchanged.patch`, written by `tests/faults/make_model_tables_exchanged.py`) exchanges the two banks' tables in the view, so that the Cvar code selects the Cpar values at RFV, and must fail spec:model_zin. In the same `.ci/run` it printed 523.97 % and was caught.

## Datasheet

The datasheet gives the ports and modes, the operating range and the limit that stress_v guards, every row of the specification with its limit, its values at tt, ss and ff, its worst mismatch sample and crossing, its margin and its status, the real codes with Re(Zin) at each corner, the supply current of each mode, and five plots: Zin of the 64 codes at tt on a Smith chart with the real codes circled, C and Q of each bank against code, the compression of the ranked codes against input power, the settling of Zin after enable, and the sleep current of the held codes. `python3 -m cahtune.datasheet RUN --out DIR --command CMD` (`cahtune/datasheet.py`) writes `DIR/datasheet.md` and `DIR/datasheet/*.png` from these inputs:

| input | gives |
|---|---|
| `RUN/spec/values.csv` | every row's value at every corner and sample, which report.json keeps only as the worst and the range |
| `RUN/spec/sparam/CORNER/touchstone/` and `sparam_codes.txt` | C and Q of each bank at the eight codes k/k, Zin of the 64 codes at tt, and the real codes |
| `RUN/spec/compress/CORNER/compress_codes.txt` | the compression of the two ranked codes at each power step |
| `RUN/spec/wake/CORNER/wake_samples.txt` | Zin(t) of the two codes at each held sample |
| `RUN/spec/sleep/CORNER_temp_27/sleep_codes.txt` | the held currents of codes 0 and 63 |
| `signoff/cahtune.toml` and the specification that it includes | the rows and their limits |
| `cahtune/plan.toml` | the lumped network of the benches |
| `doc/crossings.csv` | the figures of the bank benches at the four crossings (the tunebank document, Corner crossings) |
| the run's `report.json` and git | the date of the run and the commit of the checkout |

The margin of a row is the distance of its worst value, over the corners, the samples and the crossings, inside its limit, as a fraction of the limit; a row with both a least and a greatest value takes the nearer side. The status is met or missed at the corners and samples, as signoff judges them, and names any crossing that misses. The generator fails, naming the input and writing nothing, on a row of the block without a value at one of its corners or samples, a value that is not a finite number, a missing or unreadable Touchstone file or bench file, a crossing missing from the record, a record whose layout key is not that of the build, real codes that disagree between `sparam_codes.txt`, the Touchstone files and values.csv, and a run folder without report.json.

`make test` runs it (`make datasheet`) on its own finished run into `build/datasheet/`, and fails when it fails. The committed copy in `doc/` is the `build/datasheet/` of the clean-clone `.ci/run` of the commit that its first line names. The copy of 2026-12-24 comes from the run of commit 3c8e8c5 on six cores, which took 1,391 s and ended in SIGNOFF OPEN with only the listed cbias_shorted miss open; the commit that adds the copy changes nothing else that the run reads. `tests/test_datasheet.py` runs it on a recorded run in `tests/cases/datasheet_run/` (the data files of the run of commit 783c8a7 that the generator reads, with the crossings record), holds every section and plot (each a PNG under 300 kB), the Smith chart's 64 points and its circles on exactly the 15 real codes of that run, the margin of bit_q at ss against (18.2361 - 15)/15 by hand, the worst of unequal values in both orders, a value just past each kind of limit, and each damaged input above.

