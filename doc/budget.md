# CI budget

CI must end within 60 minutes on the smallest machine, so we keep the budget in core-minutes from measured runs. The counts do not shrink with the core count. `make test` prints the wall time of each step on every landing.

## Measured runs

Both runs are `.ci/run` in a clean clone of commit 4ef6cfc with an empty HOME, on 2026-12-19, with the three cells tdc_dly_1, inv_gr_4 and dco_stage_1. The 2-core run was under `taskset -c 0,1`, so that make, the tests (`JOBS` is the core count), ngspice and signoff saw two cores.

| Step | 8 cores, wall (s) | 2 cores, wall (s) |
|---|---|---|
| build (netlists, layouts, abstracts, extraction) | 3 | 4 |
| measure (3 cells, tt and ss, each beside its kit reference) | 20 | 32 |
| unit tests, 16 jobs | 44 | 159 |
| guard deck on the built cells | 8 | 7 |
| plan check | 0 | 0 |
| signoff run, whole | 42 | 70 |
| all of `.ci/run` | 117 | 272 |
| CPU time of `.ci/run` (user + sys) | 523 s, 8.7 core-min | 503 s, 8.4 core-min |

Signoff's own check times, from `build/signoff/timecell/report.json` of the same runs (the checks run side by side, so they do not add up to the wall time of the run):

| Check | 8 cores (s) | 2 cores (s) |
|---|---|---|
| drc | 7.3 | 25.9 |
| abutment | 12.3 | 32.8 |
| lvs | 0.9 | 1.3 |
| pex | 0.9 | 1.3 |
| lef, original, logic | 0.2 or less each | 0.2 or less each |
| spec (three benches at tt and ss) | 21.9 | 39.1 |
| faults (open_ring, swapped_trim_lvs, swapped_trim_spec) | 18.6 | 29.9 |

logic, liberty and arcs still stop at once, because no views exist. The spec benches are the first simulating step: each runs in 2 to 5 s of one core, and the dco_stage_1 bench, with ten copies of the stage, is the longest.

The unit tests run as 16 jobs: one for each test file, and one for each `# shard` line, which splits off the widest-finger checks of each cell, the varactor cases and parts of the guard and measure tests. On 8 cores the three widest-finger jobs (two `timecell check` runs each, 38 to 40 s) set the step's wall time. On 2 cores the step is bound by its CPU time. Run one job at a time (`tclsh tests/all.tcl -jobs 1`, same commit, 8 cores) the tests took 226 s wall and 5.1 core-min of CPU, and with 8 jobs, run alone on the same tests, 47 s and 5.7 core-min. A `timecell check` of inv_gr_4 alone takes 13 s wall and 22 core-s, so one check keeps more than one core busy.

Per job, on 8 and 2 cores (s):

| Job | 8 cores | 2 cores |
|---|---|---|
| layout.1 to layout.3, widest fingers of each cell | 38 to 40 | 49 to 59 |
| layout.4, varactor columns | 23 | 32 |
| guard and guard.1 to guard.4 | 19 to 28 | 14 to 20 |
| measure.1 and measure.2 | 17 to 20 | 10 to 13 |
| read_kit_row, plan, layout, measure, runner | 1 to 9 | 1 to 6 |

## Ten drawn cells

This is an extrapolation from the runs above, not a measurement, for ten cells of about this size before any simulation.

| Step | Basis | 10 cells, core-min | Wall on 8 cores | Wall on 2 cores |
|---|---|---|---|---|
| build | 0.5 s of Magic and 0.3 s of xschem a cell | 0.2 | under 1 min | under 1 min |
| guard deck | 2.5 s a cell, run one after another | 0.4 | 0.4 min | 0.4 min |
| unit tests, fixed part | guard, plan and row tests | 1.1 | 1.1 min | 1.1 min |
| unit tests, largest widths | two `timecell check` runs a cell, 22 core-s each, a job a cell | 7 | 1.5 min | 3.5 min |
| signoff drc, lvs, pex | about 8 core-s a cell | 1.5 | 0.3 min | 0.8 min |
| signoff abutment | grows with the pairs of cells, 25 times the pairs of today | 5 to 8 (estimate) | 1 min | 3 to 4 min |
| faults without simulation | about 6 s each, six faults | 0.6 | 0.1 min | 0.3 min |
| total before simulation | | about 13 to 16 | about 7 min | about 10 min |

The drawn part thus fits well inside the hour on two cores. The largest-width tests run as one job a cell, so on 8 cores they add wall time only past eight cells. The simulating steps (characterisation at about 35 core-minutes for the central cells, the qcrit bench and the cut-coupling fault) are not built yet and are measured when they land.
