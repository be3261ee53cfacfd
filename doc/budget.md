# CI budget

CI must end within 60 minutes on the smallest machine, so we keep the budget in core-minutes from measured runs. The counts do not shrink with the core count. `make test` prints the wall time of each step on every landing.

## Measured runs

Both runs are `make test` on two cells (tdc_dly_1, inv_gr_4) on 2026-12-19. The 8-core run was in the work tree after `rm -rf build`. The 2-core run was `.ci/run` in a clean clone with an empty HOME, under `taskset -c 0,1`, so that make, the tests and signoff saw two cores.

| Step | 8 cores, wall (s) | 2 cores, wall (s) |
|---|---|---|
| build (netlists, layouts, abstracts) | 1 | 0 to 1 |
| unit tests | 91 | 102 |
| guard deck on the built cells | 4 | 5 |
| plan check | 1 | 0 |
| signoff run, whole | 13 | 27 |
| all of `make test` | 110 | 134 |
| CPU time of `make test` (user + sys) | 164 s, 2.7 core-min | 168 s, 2.8 core-min |

Signoff's own check times, from `build/signoff/timecell/report.json` of the same runs (the checks run side by side, so they do not add up to the wall time of the run):

| Check | 8 cores (s) | 2 cores (s) |
|---|---|---|
| drc | 5.4 | 16.8 |
| abutment | 7.1 | 19.6 |
| lvs | 0.5 | 1.1 |
| pex | 0.5 | 1.1 |
| lef, original, logic | 0.1 each | 0.1 each |
| faults (open_ring) | 5.7 | 6.6 |

Nothing simulates yet: logic, liberty, arcs and spec stop at once because their parts are missing.

The unit tests are most of the time. Run one file at a time on 8 cores, the guard deck tests took 51 s, because every KLayout start costs about 2.4 s, and the layout tests 47 s, of which the four runs of `timecell check` at the largest finger widths took 40 s. The plan and row template tests took 0.5 s and 5 s.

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
