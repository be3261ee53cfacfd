# Characterisation and views

`timecell views CELL ... -jobs N` characterises our combinational cells and their kit references on the netlists that `signoff extract` writes, at the two locked corners (tt: 1.2 V, 25 C; ss: 1.08 V, 125 C). From the results it writes one Liberty file per corner for the library, a Verilog model per cell, a copy of the LEF that `timecell layout` wrote and a one-page datasheet per cell, all into `build/views/`. The kit references' own Liberty goes to `build/kit_reference/lib/`, for the second sign-off configuration. `make views` runs it and copies `build/views/` into the committed `views/`. CI never runs `make views`; sign-off's rebuilt check holds the committed Liberty, Verilog and LEF to the ones that CI has just built.

A cell takes part once it has `cells/CELL/function.tcl`, which gives the function of each output in Liberty's syntax and the cell's drive. tdc_dly_1, inv_gr_4 and dco_stage_1 have one. dfrbp_dice_1 has none yet, because its sequential arcs (setup, hold, recovery, removal, pulse width) need a search that this command does not have. Its logic, liberty and arcs items stand in `signoff/pending`.

## Runs

Each cell at each corner is a short list of ngspice jobs. An arc is one job, which holds all 25 points of its table in one ngspice session. A control loop sets the point's slew and load with `alterparam`, resets and runs its own transient. Input capacitance and leakage are one job each. dco_stage_1 has one arc for each of its eight trim codes, so it is ten jobs a corner, and the other cells three. The job list is a makefile, `build/characterise/jobs.mk`, that GNU make runs with `-k -j N`. Every job has its own run folder with the kit's `.spiceinit` and `num_threads=1`. A job that fails is named with its log, after every other job has run, and then nothing is written: no Liberty, Verilog or datasheet, and nothing that an earlier run left in `build/views/` either.

| Figure | How it is taken |
|---|---|
| input edge | a straight ramp from rail to rail, taking slew / 0.6, so that its 20 % to 80 % time is the table's slew |
| delay | 50 % of the input to 50 % of the output, for the rising and the falling output |
| transition | 20 % to 80 % of the output |
| internal energy | charge from VDD over the half period that follows the input edge, times VDD, less the leakage over that window; the rising output also takes off the load's CV2 |
| pin capacitance | charge from the input's source over the rise and over the fall, over VDD, at the second slew with the outputs at the first load; the largest over the states of the other inputs |
| leakage | power from every source at DC, in every input state (2 for a one-input cell, 16 for dco_stage_1) |

The units and thresholds in the Liberty header are the kit's (ns, pF, pW, 20 % and 80 % slew thresholds, derate 1). The half period of a point is its ramp plus 1 ns plus 20 ns/pF of load. The largest time step is a tenth of the least output transition that any of our cells gives at that load, from 1 ps at the lightest loads to 20 ps. In decks of sg13g2_inv_1 at tt, run before 3ed3f8e and not kept, a 10 ps step put the fastest transitions up to 1.7 ps off against a 0.5 ps run, and a 1 ps step kept them within 0.05 ps.

Where an input is in no function (the trim pins of dco_stage_1), its arcs carry one `when` for each state of those pins, with an `sdf_cond`, and a default arc without a `when` takes the slowest state at each point and edge: its delay, with that state's transition and energy. The default arc at tt gives the Verilog specify delays.

## Table indices

The tables are 5 by 5 with slews of 18.6, 45, 90, 170 and 300 ps and loads of 1, 4, 11, 25 and 50 fF, the loads multiplied by the cell's drive (4 for inv_gr_4 and sg13g2_inv_4). Sign-off's arcs check compares one grid point and any sharp bend of each table with ngspice, and for the kit references (kind models) also one point between grid points, where linear interpolation must lie within 5 % or 2 ps.

The first grid spanned the kit's own range (slews up to 1.4 ns, loads up to 250 fF). In a sign-off run of the kit-reference configuration on the characteriser as first written, before 3ed3f8e, it missed by up to 8.2 % between points on sg13g2_inv_1 and sg13g2_inv_4. Delay and transition bend where the output's time constant meets the input slew, and five points cannot follow that bend over a wide range. The grid was then chosen from a run of every arc on a 17 by 17 geometric grid and a search over five-point grids, both outside the repository, as the widest found whose cell centres stay well inside the allowance when loads scale with drive.

`tests/cases/views/grid_study.tcl` checks a grid directly: it runs every arc at the grid and at the 16 centres of its cells and compares each centre with the mean of its four corners. On 3ed3f8e (`tclsh tests/cases/views/grid_study.tcl build/grid2 8` with all six cells, 64 s on 8 jobs) the largest error was 0.74 of the allowance, on inv_gr_4 at tt (cell_rise at 67.5 ps and 10 fF). The kit references reach 0.72 (sg13g2_inv_4), our other cells stay below that. The study is not part of CI.

The range covers fast edges and light loads. At the last slew and load OpenSTA extrapolates, and Liberty's `max_transition` and `max_capacitance` are set to them, so that a block's electrical check flags a net beyond the tables.

## Second methods

- `signoff/kit_reference.toml` is a configuration of kind models on the three kit references, extracted from the kit's layout with capacitance only (`parasitics = "c"`), with the Liberty that our characteriser wrote for them. `make test` runs it after the main sign-off run. In the CI run of 43d4fcc it ended SIGNOFF PASS: liberty, arcs, logic and reference passed. The median error of our delays and slews against the kit's own Liberty was 4.7 % at tt and 3.9 % at ss (at most 10 %). sg13g2_inv_4 was furthest, at 9.1 % and 6.3 %. Its between-point items passed too, and our pin capacitance, leakage and energy agreed with sign-off's own runs within 0.5 %.
- `timecell views` compares each specify delay of the Verilog it has written with the Liberty point that the comment above it names, reading both texts back. A swapped rise and fall, or another point, fails the command.
- `tests/views_second.test` checks the rise energy of sg13g2_inv_1 at 45 ps and 50 fF, plus the load's CV2 that the characteriser takes off, against the supply energy of a plain one-edge run (`tests/cases/views/energy_inv_1.sp`) within 3 %. CV2 is 72 fJ and the cell's own share about 3 fJ, so a CV2 taken off the wrong edge or not at all shows. The same file reads delays, energy and capacitance of the committed datasheets back against the committed Liberty.

## What the views do not hold

- The datasheets name the run that made them (commit and whether the tree had changes), so they are not held to the rebuilt ones. Their figures come from the same results as the Liberty, which is held.
- Energy, capacitance and leakage are compared by sign-off only within a factor of 1.35. Our own bound for energy is the 3 % test above. Each state's leakage, in the Liberty of every cell and kit reference at both corners, must lie within 1 % of the DC operating point of its leakage deck (`views-second-3.*`). Capacitance has no tighter check of ours.
- The Liberty function may use ! & | ^, parentheses, 0 and 1. Liberty's AND by a space, and the ' and + and * forms, are refused with a message rather than read.
- Constraint tables, three-state pins and sequential arcs are not characterised yet.
