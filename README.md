# cahtune

cahtune is a library of IHP SG13G2 layout primitives and the tunable Pi-match capacitor bank built from them, for the output match of 2 GHz burst-mode transmitters that sleep most of the time. The bank (`tunebank`) tunes the PA load with two 3-bit shunt banks, must present its tuned impedance within 200 ns of enable, and must draw under 100 nA asleep. The specification is `signoff/cahtune.limits.toml`, an exact copy of the locked table.

Each cell is drawn by a Python generator that writes Magic Tcl, and each has a SPICE schematic in `cells/`, written apart from the layout. Benches are Jinja2 SPICE templates in `decks/`, run by batch ngspice from the commands in `cahtune/benches/`.

## Commands

On a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make` | draws every layout from source (build/gds/CELL.gds, and build/lef/tunebank.lef), extracts every netlist (build/extracted/CELL.spice) and compiles the Verilog-A view into build/tunebank.osdi |
| `make views` | rewrites the committed hand-over views: views/tunebank.lef from the layout, and views/tunebank.va from the sparam points of the extracted bank at tt (`python3 -m cahtune.model`) |
| `make sizing` | sizes the banks from ngspice runs of the extracted nsw and writes cahtune/plan.toml and doc/sizing.md |
| `make test` | draws every layout, extracts every netlist and compiles the model, runs the guard-ring check on tunebank and pytest, runs `signoff run signoff/cahtune.toml` whole, writes the datasheet of that run into build/datasheet/ and prints signoff/pending |
| `make datasheet` | the datasheet of the last finished `signoff run` into build/datasheet/ (`python3 -m cahtune.datasheet`) |
| `python3 -m cahtune.crossings --netlist build/extracted/tunebank.spice --dir build/crossings --out doc/crossings.csv` | runs the bank benches outside CI at the four crossings of the corner ranges and records their figures for the datasheet |
| `make check-guard-ring` | draws the layouts and checks that every nmos of tunebank lies inside a closed p+ ring |
| `make layout` | the layouts alone |
| `bash .ci/run` | installs the Python dependencies and runs `make test`, as CI does |

## Tools

The project needs these on PATH, and none of them is installed by the project:

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC and LVS with the kit's KLayout decks, extraction, the specification rows and the planted faults |
| Magic 8.3 | drawing the cells from the generated Tcl |
| ngspice 45 | every bench, in batch with one thread |
| KLayout | run by `signoff` for DRC |
| OpenVAF | compiling views/tunebank.va for ngspice |
| xschem 3.4 | netlisting the symbol views/tunebank.sym in its test |
| patch | the test that the planted fault on the Verilog-A view still applies |

The kit is ihp-sg13g2 under `$PDK_ROOT` (default /opt/pdk). The Python dependencies (jinja2, numpy, scipy, scikit-rf, klayout for reading GDS, matplotlib for the plots of the datasheet, and pytest and docutils for the tests) are all served by PyPI under their own names and are installed by `.ci/run`.

Only a last line of `SIGNOFF PASS` from `signoff run` means the design is signed off. Until then the run ends in `SIGNOFF OPEN`, and every item still open is listed with its reason in `signoff/pending`, which `make test` prints.

## Layout

| path | contents |
|---|---|
| `cahtune/layout/` | one generator a cell, the Magic Tcl writer and the drawing values |
| `cahtune/benches/` | one command a bench, printing `name = value` |
| `cahtune/checks/` | the project's own guard-ring check of the tunebank GDS |
| `cahtune/spice.py` | deck rendering, batch ngspice runs, and the ngspice session in pipe mode of a bench whose later analyses depend on its first |
| `cahtune/tpmn.py` | the transformer reduction, the C2 of least loss and the Pi sweep (`python3 -m cahtune.tpmn`) |
| `cahtune/yparams.py` | equivalent L, C and Q from Y11 |
| `cahtune/figures.py` | the bank's figures from its two-port Y against code and frequency, and the composition of the 64 codes from the eight codes k/k |
| `cahtune/cost.py` | the reader of ngspice's `rusage` and the netlist counts of the cost study (`doc/studies/netlist_cost.py`) |
| `cahtune/model.py` | the generator of the Verilog-A view from the sparam points at tt, with its template in `cahtune/templates/` |
| `cahtune/sizing.py` | the bank sizing search, its margin check and the plan file `cahtune/plan.toml` (generated, committed) |
| `cahtune/datasheet.py` | the generator of the datasheet from a finished `signoff run`, the plan and the crossings record |
| `cahtune/markdown.py` | the Markdown table of the generated documents |
| `cahtune/crossings.py` | the runs of the bank benches at the crossings and the reader of their record `doc/crossings.csv` (generated, committed) |
| `cahtune/sizing_doc.py` | the command of `make sizing` (`python3 -m cahtune.sizing_doc`), which runs the search and writes the plan and `doc/sizing.md` |
| `cells/` | schematics, one .spice a cell |
| `decks/` | Jinja2 SPICE templates of the benches |
| `views/` | the hand-over views of tunebank: xschem symbol, LEF, and the Verilog-A model (generated, committed) |
| `signoff/` | the configuration, the locked specification and the open items |
| `tests/` | pytest, with `cases/` (inputs the project writes), `fixtures/` (files taken from elsewhere) and `faults/` (planted bugs) |
| `doc/` | the primitives, tunebank (`tunebank.md`), the hand-over views (`views.md`), the datasheet (`datasheet.md` and `datasheet/`, generated), the crossings record, the sizing (`sizing.md`, generated), the review of the plan, and `studies/` (decks and scripts of one-off runs named in the documents) |
