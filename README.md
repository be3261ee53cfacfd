# timecell-sizer

timecell-sizer is a small library of timing cells for IHP SG13G2 and `timecell`, the Tcl tool that builds them. The cells serve a detector read-out: delay stages for a time-to-digital converter, clock inverters, trimmed DCO stages and DICE storage cells. Every cell is a 1.2 V cell with sg13_lv devices, drawn in the 3.78 um rows of sg13g2_stdcell so that it abuts the kit's cells. Each NMOS sits inside a closed p+ ring and each PMOS inside a closed n+ ring, in place of the enclosed-gate transistors of the radiation-tolerant designs that the library follows.

## Cells

| Cell | Function | Pins | Kit reference | State |
|---|---|---|---|---|
| tdc_dly_1 | delay stage, X = A | A, X | sg13g2_buf_1 | drawn, in sign-off, views |
| inv_gr_4 | clock inverter, Y = !A | A, Y | sg13g2_inv_4 | drawn, in sign-off, views |
| dco_stage_1 | inverting delay stage, three binary-weighted trim inputs | A, T0, T1, T2, Y | sg13g2_inv_1 | drawn, in sign-off, views |
| dfrbp_dice_1 | DICE flip-flop, rising edge, active-low reset | CLK, D, RESET_B, Q, Q_N | sg13g2_dfrbp_1 | drawn, in sign-off, critical-charge bench; no timing bench and no views yet |

`views/` holds the committed Liberty at tt and ss (`views/lib/`), the Verilog models, the LEF abstracts and a datasheet for each cell with views (`views/datasheet/CELL.md`), each beside its kit reference.

Every item of the plan that is not built yet has a row in `signoff/pending`, with its reason.

## Quick start

On a machine with the tools below and `PDK_ROOT` pointing at the kits:

```
make          # netlist, layout and extracted netlist of every configured cell, into build/
make measure  # the above, then timecell measure for every cell at every corner
make characterise  # the cells, then timecell views into build/views and build/kit_reference
make views    # the above, then copies build/views into the committed views/
make test     # all of it but make views, then the unit tests, the guard deck, the plan check and both sign-off runs
make qcrit    # the full critical-charge run of dfrbp_dice_1 and sg13g2_dfrbp_1 at every corner, into build/qcrit
make route-registers  # sixteen dfrbp_dice_1 beside kit cells, placed and routed by OpenROAD with the platform's tracks
```

`make` first checks its tools and stops with a message that names a missing tool, an unset `PDK_ROOT` or a missing Tcl package. Everything it writes goes under `build/`. `make test` prints the wall time of each step, then `signoff/pending`, and fails when any step fails. The unit tests run `JOBS` at a time (`make test JOBS=4`, default all cores). A test file may split its slow tests into jobs of their own with `# shard PATTERN` lines, and each job writes under its own `build/tests/JOB/`. CI runs `.ci/run`, which installs the Debian packages the tests need (tcl, tcllib, make, patch, z3) and calls `make test` with an empty HOME.

`timecell loop` is not built yet. `make views` is the only target that writes outside `build/`, and CI never runs it. After a change to a cell or to the characteriser, run `make views` and commit `views/`, or sign-off's rebuilt check fails.

## Sign-off

Sign-off is the machine's `signoff` command, configured by `signoff/timecell.toml`, which includes the specification's locked limits in `signoff/timecell.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A second configuration, `signoff/kit_reference.toml`, runs sign-off's model checks on the Liberty that our characteriser writes for the kit references, and compares it with the kit's own; `make test` runs both. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. The project never writes its own DRC or LVS runner; `timecell check` calls signoff for one cell.

## Tools

| Tool | Used for | Version here |
|---|---|---|
| tclsh 8.6 with tcllib | `timecell`, tests (tcltest, json, sha256) | 8.6.16, tcllib 2.0 |
| xschem | CDL from the schematics | 3.4.7 (the plan names 3.4) |
| Magic | layouts, with the kit's device generators | 8.3.629 |
| KLayout, and its Python module in `$PYTHON_EXE` | guard deck, row template reader, storage node spacings | 0.30.8 |
| Netgen | signoff's lvs | 1.5.321 |
| signoff | sign-off | 1.6c |
| ngspice | `timecell measure`, `views` and `qcrit` (in pipe mode), signoff's spec benches and model checks | 45 |
| Python 3.11 in `$PYTHON_EXE` | reads the TOML files for `timecell plan` and `timecell measure` (tomllib) | 3.11 |
| GNU make | the build, and the job list of `timecell views` | 4.4.1 |
| OpenSTA, Yosys, Icarus | signoff's liberty and logic checks of the views | 3.1.0, 0.69, 13.0 |
| OpenROAD, with OpenROAD-flow-scripts at `$FLOW_HOME` | `timecell access` (pin access sweep), `make route-registers`; the TDC block in later issues | 26Q2 |
| Z3 | the track plan of `tc::columns` (an SMT problem, solved with a fixed resource limit) | 4.13.3 |

The kit is ihp-sg13g2 under `$PDK_ROOT`. The machine's default `$PDK` is sky130A, so the tool sets `PDK=ihp-sg13g2` itself wherever a kit script reads it (xschem's xschemrc and ngspice's `.spiceinit`).

## Commands

| Command | Does |
|---|---|
| `timecell netlist CELL [-sizes FILE] [-build DIR]` | writes `build/cdl/CELL.cdl` from `cells/CELL/CELL.sch` with the sizes of `sizes/CELL.tcl` or FILE |
| `timecell layout CELL [-sizes FILE] [-build DIR]` | runs `cells/CELL/layout.tcl` in Magic and writes `build/layout/CELL.mag`, `.gds` and `.lef`, and `CELL.nodes` for a cell with a storage list |
| `timecell guard CELL ... \| -gds FILE [-top NAME]` | runs the guard deck `rules/guard.drc`; any marker fails |
| `timecell check CELL [-build DIR]` | the guard deck, then signoff's drc and lvs for that cell alone, reported in `build/check/CELL/` |
| `timecell plan` | compares the `plan:` rows of `signoff/pending` with `signoff/plan.tcl` and the configuration |
| `timecell measure CELL -corner C [-vdd V] [-bench FILE] [-build DIR]` | runs `benches/CELL.sp` on the extracted cell and on its kit reference, and prints their figures side by side; a register bench adds the setup and hold search |
| `timecell views CELL ... [-jobs N] [-build DIR]` | characterises the cells and their kit references at every corner and writes Liberty, Verilog, LEF and datasheets into `build/views/`, as the notes Characterisation and views describe |
| `timecell access CELL [-lef FILE] [-offsets LIST] [-orients LIST] [-build DIR]` | places the cell's LEF at every offset of the site grid against the platform's Metal2 tracks, in R0 and MX, and runs OpenROAD's pin access at each; a pin with no access point at some placement fails |
| `timecell qcrit CELL -pulse trap\|dexp\|trap,dexp [-run full\|short] [-corner C] [-jobs N] [-netlist F] [-header F -vdd V] [-storage F] [-nodes F]` | hits the nets of the cell's storage list on the extracted netlist with current pulses that follow each net's diffusions, and prints one line a case, the least charge per node and pair, and the figures of the `dice_*` rows; signoff's bench `qcrit_dfrbp_dice_1` runs it with `-run short` |

## Critical charge of dfrbp_dice_1

`timecell qcrit` runs each case and pulse as one ngspice session in pipe mode, fed one hit at a time, so that a ladder ends at its first flip and a bisection picks its next charge from the last result. CI runs it only as signoff's bench, the short run: every listed net at 20 fC, 500 fC and 6 pC and every pair of the holding latch at 6 pC, stopping at the first lone flip. `make qcrit` is the full run (every rung of the 1-2-5 ladder, the pair and cross-pair bisections with their spacings, and the kit flip-flop), too long for CI; `doc/dfrbp_dice_1.md` gives its result with the hash of the netlist it ran on, and a unit test fails when the built netlist differs.

`make probe` is the pre-layout probe: 6 pC on every net of `cells/dfrbp_dice_1/storage.tcl` on the schematic netlist at tt after a real clock sequence, with the same strike directions as qcrit. CI runs only its short tests (`tests/probe.test`).

## Measurement

A bench in `benches/` is a plain ngspice deck that serves both `timecell measure` and signoff's spec check, so each figure has one definition. It instantiates the cell by name, takes its supply from `{vdd}` and prints figures as `name = number`. Its first lines name a tt corner and the extracted netlist, so it also runs on its own from `benches/` beside a copy of the kit's `.spiceinit`.

`timecell measure` reads the corner from the locked limits, puts the corner's models, temperature, supply and the netlist from `signoff extract` in place of those lines, and runs ngspice with one thread in `build/measure/CELL/CORNER/NAME/`. The kit reference runs the same bench with every instance of the cell replaced by the reference, pins matched by name. Trim pins, which the reference lacks, are left open and the trim measures are dropped from its deck. Any ngspice error, failed measure, missing or garbled figure, or a delay, energy, charge or power printed without its unit's prefix fails the command. A bench that instantiates other cells of the library, as the delay benches load their outputs with dfrbp_dice_1, gets their extracted netlists too. The table is also written to `table.txt` in the corner's folder, and the figures one a line to `figures.txt`. `doc/measurements.md` holds the figures of the last full run.

A register bench (`benches/dfrbp_dice_1.sp`) sets the trial parameters `ts_rise`, `ts_fall`, `th_rise`, `th_fall` and their brackets. `timecell measure` runs it once plainly (`trials=0`: CLK-to-Q, transitions, reset, pin charges, energy, and leakage from two registers whose storage nodes it sets with `.ic` from the cell's storage list), then with the trial registers alone (`trials=1`), bisecting setup and hold for D rising and falling together to 2 ps. A trial captures in time when Q crosses 50 % within 1.1 times the plain run's CLK-to-Q and settles past 90 % or 10 % of VDD. A bracket end on the wrong side, a plain run whose register does not capture, or a reset that starts before Q has settled or ends before Q has cleared, fails the command.

## Layout of a ringed cell

Stage cells are placed by `tc::stages`, and cells with stacks, gates on different nets and wiring across columns by `tc::columns`. Its track plan is solved by Z3: each net's part takes one of seven Metal2 tracks, a Metal1 run or Metal3, and each pin keeps a corridor free for a router's access. A cell script declares its pins with `tc::pins`. The rows, rails and tap contacts follow `tech/row.tcl`, which `tech/read_kit_row.py` writes from the kit's GDS and LEF. It holds keep-outs over every kit cell rather than edges, because the kit has no single NWell or pSD edge. `rules/guard.tcl` holds every number of the guard rules and the kit rules that the vertical stack is built from, and `guard::stack` turns the widest NMOS and PMOS fingers of a cell into that stack. The notes in `doc/layout.md` give the stack and the keep-outs.

## Repository

```
bin/timecell        command entry
lib/timecell/       Tcl package, one file a command
lib/magic/          placement, ring and routing procedures for the layout scripts
lib/klayout/        storage node reader of the layout (nodes.py)
tech/               row template and its generator
rules/              guard rules and their deck
cells/CELL/         schematic, layout script, and the function file of a cell with views
sizes/              device sizes
benches/            ngspice benches for timecell measure and signoff's spec rows
views/              committed Liberty, Verilog, LEF and datasheets, written by make views
signoff/            configuration, locked limits, plan inventory, pending list
tests/              unit tests, cases, faults
doc/                design notes, the review table, the CI budget
```
