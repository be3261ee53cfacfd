# CI budget

CI must end within 60 minutes on the smallest machine, so we keep the budget in core-minutes from measured runs. The counts do not shrink with the core count. `make test` prints the wall time of each step on every landing.

## Measured runs

Both runs are `.ci/run` in a clean clone of commit 64854ad with an empty HOME, on 2026-12-19, with the four central cells tdc_dly_1, inv_gr_4, dco_stage_1 and dfrbp_dice_1. The 2-core run was under `taskset -c 0,1`, so that make, the tests (`JOBS` is the core count), ngspice and signoff saw two cores. The three-cell figures before are the runs of 4ef6cfc.

| Step | 8 cores, wall (s) | 2 cores, wall (s) | three cells, 8 / 2 cores (s) |
|---|---|---|---|
| build (netlists, layouts, abstracts, node file, extraction) | 5 | 9 | 3 / 4 |
| measure (3 cells with a bench, tt and ss, each beside its kit reference) | 17 | 32 | 20 / 32 |
| unit tests, 27 jobs | 57 | 152 | 44 / 159 |
| guard deck on the built cells | 12 | 9 | 8 / 7 |
| plan check | 0 | 0 | 0 / 0 |
| signoff run, whole | 42 | 84 | 42 / 70 |
| all of `.ci/run` | 134 | 287 | 117 / 272 |
| CPU time of `.ci/run` (user + sys) | 609 s, 10.1 core-min | 523 s, 8.7 core-min | 8.7 / 8.4 core-min |

Signoff's own check times, from `build/signoff/timecell/report.json` of the same runs (the checks run side by side, so they do not add up to the wall time of the run):

| Check | 8 cores (s) | 2 cores (s) | three cells, 8 / 2 cores (s) |
|---|---|---|---|
| drc | 6.8 | 33.6 | 7.3 / 25.9 |
| abutment | 26.1 | 50.1 | 12.3 / 32.8 |
| lvs | 0.9 | 2.3 | 0.9 / 1.3 |
| pex | 0.9 | 2.3 | 0.9 / 1.3 |
| lef, original, logic | 0.2 or less each | 1.2 or less each | 0.2 or less each |
| spec (three benches at tt and ss) | 15.9 | 43.4 | 21.9 / 39.1 |
| faults (open_ring, swapped_trim_lvs, swapped_trim_spec, swapped_d_clk_layout) | 14.6 | 33.7 | 18.6 / 29.9 |

dfrbp_dice_1, 80.64 um wide, doubled the abutment check, which places every pair of row cells in every flip. Its drc adds little. logic, liberty and arcs still stop at once, because no views exist, and dfrbp_dice_1 has no bench, so the spec check is unchanged. The swapped_d_clk_layout fault redraws dfrbp_dice_1 and runs lvs, a few seconds.

The unit tests run as 27 jobs: one for each test file, and one for each `# shard` line, which splits off the widest-finger checks of each cell, the varactor and column cases, the probe runs and parts of the guard and measure tests. On 8 cores the four widest-finger jobs (two `timecell check` runs each, 33 to 38 s) set the step's wall time. On 2 cores the step is bound by its CPU time. Laying out dfrbp_dice_1 takes about 2.5 s of one core, most of it the Metal2 track search, and its node file about 1 s.

Per job, on 8 and 2 cores (s):

| Job | 8 cores | 2 cores |
|---|---|---|
| layout.1 to layout.4, widest fingers of each cell (layout.4 is dfrbp_dice_1) | 33 to 38 | 29 to 39 |
| layout.5, varactor columns | 22 | 18 |
| layout.6, columns of dfrbp_dice_1 (finger limits, bad input, rebuilds) | 31 | 22 |
| guard and guard.1 to guard.4 | 19 to 27 | 10 to 15 |
| measure.1 and measure.2 | 14 to 20 | 9 to 14 |
| probe.1 to probe.3, one ngspice case each | 5 to 7 | 4 to 5 |
| nodes, read_kit_row, plan, layout, measure, probe, runner | 0 to 10 | 0 to 5 |

The full hit probe of dfrbp_dice_1 (`make probe`, 408 ngspice runs) is not part of CI. On main at 098d755 it took 227 s wall and 22.5 core-min with 6 jobs.

## Ten drawn cells

This is an extrapolation from the runs above, not a measurement, for ten cells, some of them as wide as dfrbp_dice_1, before any simulation.

| Step | Basis | 10 cells, core-min | Wall on 8 cores | Wall on 2 cores |
|---|---|---|---|---|
| build | 0.5 s of Magic for a stage cell, 3.5 s for a cell in columns, 0.3 s of xschem a cell | 0.5 | under 1 min | under 1 min |
| guard deck | 3 s a cell, run one after another | 0.5 | 0.5 min | 0.5 min |
| unit tests, fixed part | guard, plan, row, node and probe tests | 2 | 1.5 min | 2 min |
| unit tests, largest widths | two `timecell check` runs a cell, 25 to 35 core-s each, a job a cell | 10 | 2 min | 5 min |
| signoff drc, lvs, pex | about 8 core-s a cell | 1.5 | 0.3 min | 1 min |
| signoff abutment | grows with the pairs of cells, about 6 times the pairs of today | 8 to 12 (estimate) | 3 min | 5 to 6 min |
| faults without simulation | about 5 s each, seven faults | 0.6 | 0.2 min | 0.5 min |
| total before simulation | | about 23 to 27 | about 9 min | about 15 min |

The drawn part thus fits inside the hour on two cores. The largest-width tests run as one job a cell, so on 8 cores they add wall time only past eight cells. The simulating steps (characterisation at about 35 core-minutes for the central cells, the qcrit bench, which runs the probe's 400 cases and more at two corners, and the cut-coupling fault) are not built yet and are measured when they land. The probe alone costs 22.5 core-min at one corner, so the qcrit bench will need its own share of the budget.
