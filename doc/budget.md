# CI budget

CI must end within 60 minutes on the smallest machine, so we keep the budget in core-minutes from measured runs. The counts do not shrink with the core count. `make test` prints the wall time of each step on every landing.

## Measured runs

Both runs are `.ci/run` in a clean clone of commit fdb00c8 with an empty HOME, on 2026-12-19, with the three cells tdc_dly_1, inv_gr_4 and dco_stage_1. An earlier 8-core run of the same commit took 237 s, 168 s of it in the unit tests. The 2-core run was under `taskset -c 0,1`, so that make, the tests, ngspice and signoff saw two cores.

| Step | 8 cores, wall (s) | 2 cores, wall (s) |
|---|---|---|
| build (netlists, layouts, abstracts, extraction) | 2 | 4 |
| measure (3 cells, tt and ss, each beside its kit reference) | 24 | 28 |
| unit tests | 187 | 197 |
| guard deck on the built cells | 8 | 8 |
| plan check | 0 | 0 |
| signoff run, whole | 45 | 86 |
| all of `.ci/run` | 267 | 323 |
| CPU time of `.ci/run` (user + sys) | 494 s, 8.2 core-min | 444 s, 7.4 core-min |

Signoff's own check times, from `build/signoff/timecell/report.json` of the same runs (the checks run side by side, so they do not add up to the wall time of the run):

| Check | 8 cores (s) | 2 cores (s) |
|---|---|---|
| drc | 9.8 | 25.4 |
| abutment | 14.9 | 37.7 |
| lvs | 0.7 | 1.3 |
| pex | 0.7 | 1.3 |
| lef, original, logic | 0.2 or less each | 0.1 each |
| spec (three benches at tt and ss) | 19.3 | 45.1 |
| faults (open_ring, swapped_trim_lvs, swapped_trim_spec) | 23.8 | 39.7 |

logic, liberty and arcs still stop at once, because no views exist. The spec benches are the first simulating step: each runs in 2 to 5 s of one core, and the dco_stage_1 bench, with ten copies of the stage, is the longest.

The unit tests are most of the time, and they still run one file at a time. The measurement tests add about 30 s (42 cases, most of them ngspice runs on stand-in cells, and five runs of the built tdc_dly_1). The layout tests grew by the dco_stage_1 cases, including two more `timecell check` runs at the widest fingers.

## Ten drawn cells

This is an extrapolation from the runs above, not a measurement, for ten cells of about this size before any simulation.

| Step | Basis | 10 cells, core-min | Wall on 8 cores | Wall on 2 cores |
|---|---|---|---|---|
| build | 0.5 s of Magic and 0.3 s of xschem a cell | 0.2 | under 1 min | under 1 min |
| guard deck | 2.5 s a cell, run one after another | 0.4 | 0.4 min | 0.4 min |
| unit tests, fixed part | guard, plan and row tests | 1.1 | 1.1 min | 1.1 min |
| unit tests, largest widths | two `timecell check` runs a cell, about 12 s each | 4 | 4 min serial | 4 min serial |
| signoff drc, lvs, pex | about 8 core-s a cell | 1.5 | 0.3 min | 0.8 min |
| signoff abutment | grows with the pairs of cells, 25 times the pairs of today | 5 to 8 (estimate) | 1 min | 3 to 4 min |
| faults without simulation | about 6 s each, six faults | 0.6 | 0.1 min | 0.3 min |
| total before simulation | | about 13 to 16 | about 7 min | about 10 min |

The drawn part thus fits well inside the hour on two cores. The largest-width tests run serially and should be run in parallel, or on a subset, once the library grows past the central cells. The simulating steps (characterisation at about 35 core-minutes for the central cells, the qcrit bench and the cut-coupling fault) are not built yet and are measured when they land.
