# CI budget

CI must end within 60 minutes on the smallest machine, so we keep the budget in core-minutes from measured runs. The counts do not shrink with the core count. `make test` prints the wall time of each step on every landing.

## Measured runs

### 14dafbd and b1a305d: settled resets and leakage at operating points

Both runs are `.ci/run` in a clean clone with an empty HOME, on 2026-12-20: the 8-core run on 14dafbd, the 2-core run under `taskset -c 0,1` on b1a305d, which changes only two comments. Beside the work of 5e1f2d6 they hold a static copy of each delay stage and its load for the leakage of each input state (four more registers in the inv_gr_4 bench, two in the tdc_dly_1 bench), a register bench whose plain run is 46.5 ns, and the new tests (`measure-8.*`, 24 operating points of the delay benches, 95 to 104 s; `register-7.4`, one plain run at ss; `views-second-3.*`).

| Step | 8 cores, wall (s) | 2 cores, wall (s) |
|---|---|---|
| build | 42 | 68 |
| measure | 269 | 641 |
| views | 52 | 164 |
| unit tests | 404 | 887 |
| guard deck | 18 | 18 |
| plan check | 1 | 0 |
| signoff run, whole | 430 | 1150 |
| signoff run of the kit references | 4 | 10 |
| all of `.ci/run` | 1220 | 2939 |
| CPU time of `.ci/run` (user + sys) | 5447 s, 90.8 core-min | 5359 s, 89.3 core-min |

Signoff's check times, 8 / 2 cores (s): drc 14.2 / 76.5, abutment 73.5 / 457.6, lvs 1.6 / 3.5, pex 1.6 / 3.5, logic 33.6 / 486.7, arcs 77.4 / 733.9, spec 252.5 / 844.0, faults 176.5 / 304.6, the rest under 2 each. The hour holds on 2 cores with 11 minutes to spare.

Most of the growth over 5e1f2d6 is not this work. Tests that it does not touch took longer on the same 8 cores: the columns tests of dfrbp_dice_1 (`layout-8.*`) 378 s against 274 s, the access sweep `access-4.1` 252 s against 120 s. On the idle machine, one ngspice run of the inv_gr_4 bench at tt took 113 s in the form of 5e1f2d6 and 147 s in the new form, both on the extracted cells that `make cells` built from 7cab331, whose layouts no later commit here changes. By that, the static copies, the longer register run and the new tests add some 7 to 8 core-minutes.

### 5e1f2d6: the fourth revision of dfrbp_dice_1

Both runs are `.ci/run` in a clean clone of commit 5e1f2d6 with an empty HOME, on 2026-12-20, the 2-core run under `taskset -c 0,1`. Beside the earlier work they hold the fourth revision of dfrbp_dice_1, whose track plan z3 solves in about 40 s of one core each time the cell is laid out, the register bench alone as a signoff bench (`dfrbp_dice_1`, tt and ss), a qcrit bench that no longer stops at ss, the cut-coupling fault counted, and the new tests (pin access sweeps, the register bench on a given netlist, column case layouts).

| Step | 8 cores, wall (s) | 2 cores, wall (s) |
|---|---|---|
| build | 33 | 55 |
| measure (4 cells, tt and ss, each beside its kit reference) | 140 | 410 |
| views | 33 | 120 |
| unit tests | 289 | 582 |
| guard deck | 13 | 11 |
| plan check | 0 | 0 |
| signoff run, whole | 287 | 663 |
| signoff run of the kit references | 3 | 6 |
| all of `.ci/run` | 798 | 1848 |
| CPU time of `.ci/run` (user + sys) | 3270 s, 54.5 core-min | 3357 s, 56.0 core-min |

Signoff's check times from `build/signoff/timecell/report.json` of the same runs, 8 / 2 cores (s): drc 15.9 / 343.0, abutment 59.5 / 335.8, lvs 0.9 / 2.0, pex 0.9 / 2.0, logic 53.1 / 350.8, arcs 69.9 / 445.1, spec 164.6 / 489.5, faults 121.2 / 172.5, the rest under 1 each. The checks run side by side, so on 2 cores each one's time holds the others' share of the cores. The qcrit bench runs 1568 transients at each corner, 30 listed nets against 50 before, and ss now runs to its end. The hour holds on 2 cores with 29 minutes to spare.

The unit step grew from 60 s to 289 s on 8 cores. Its longest jobs on 8 / 2 cores (s): the columns tests of dfrbp_dice_1 (`layout-8.*`, 13 tests, several of them lay the cell out again) 274 / 289, the access sweep of the third revision at offsets 0 and 4 (`access-4.1`) 120 / 149, the full sweep of the built cell (`access-5.1`) 91 / 117, the register bench on the extracted cell alone (`measure-alone-4.1`) 61 / 61, the column case layouts (`layout-9.*`) 44 / 83. The widest-finger jobs of dfrbp_dice_1 end at once, with no track plan (row D33). Before z3 the cell took about 2.5 s to lay out.

### 6dbde3a: the register bench and the loaded delay benches

Both runs are `.ci/run` in a clean clone of commit 6dbde3a with an empty HOME, on 2026-12-20. Beside the earlier work they hold `timecell measure dfrbp_dice_1` at tt and ss (the register bench, each beside sg13g2_dfrbp_1), the delay benches of tdc_dly_1 and inv_gr_4 with dfrbp_dice_1 registers as their loads, in `make measure` and in signoff's spec check, and the register tests. The 2-core run was under `taskset -c 0,1`.

| Step | 8 cores, wall (s) | 2 cores, wall (s) |
|---|---|---|
| build | 6 | 8 |
| measure (4 cells, tt and ss, each beside its kit reference) | 242 | 568 |
| views | 31 | 116 |
| unit tests | 60 | 228 |
| guard deck | 8 | 12 |
| plan check | 0 | 0 |
| signoff run, whole | 288 | 934 |
| signoff run of the kit references | 3 | 5 |
| all of `.ci/run` | 638 | 1871 |
| CPU time of `.ci/run` (user + sys) | 2883 s, 48.0 core-min | 3287 s, 54.8 core-min |

Signoff's check times from `build/signoff/timecell/report.json` of the same runs, 8 / 2 cores (s): drc 5.5 / 13.7, abutment 49.0 / 157.3, lvs 1.0 / 2.9, pex 0.9 / 2.9, logic 24.1 / 173.5, arcs 28.2 / 555.3, spec 214.3 / 779.1, faults 72.8 / 153.4, the rest under 1.5 each. The hour holds on 2 cores with 29 minutes to spare. The 2-core run of 4a5486a, before this work, took 2001 s with its spec check at 1197 s; the qcrit bench bounds that check on 2 cores, and the machine was shared then, so the two do not compare step by step.

The measure step grew from 24 s to 242 s on 8 cores and from 51 s to 568 s on 2. `make measure` alone on 1816205 took 245 s of wall time and 16.7 core-min with 8 jobs. Each job is one cell at one corner, the cell and its kit reference one after the other; the single runs of the same sources, four side by side on the 8-core machine, took (wall, one core each):

| Job | tt (s) | ss (s) | Runs |
|---|---|---|---|
| dfrbp_dice_1 and sg13g2_dfrbp_1 | 144 | 150 | a plain run (41.5 ns, three registers) and 12 trial runs (6 ns, four registers) each |
| inv_gr_4 and sg13g2_inv_4 | 234 | 207 | one run each: 2.2 ns at a 0.5 ps largest step, 12 registers |
| tdc_dly_1 and sg13g2_buf_1 | 122 | 112 | one run each, 6 registers |

In the 8-core run above, the plain run of dfrbp_dice_1 took 23 s and each trial run 6 to 7 s; the kit cell's took 7 s and 2 s. A first version ran every register in every run, 41.5 ns each time, and took 292 s a corner (review row D25). The delay benches cost what their registers cost: 104 extracted devices each, against 3 to 8 in a delay stage, at the 0.5 ps step the benches had before.

### 303daaa: the views

These runs are `.ci/run` in a clean clone of commit 303daaa with an empty HOME, on 2026-12-20, with the four central cells and the views of tdc_dly_1, inv_gr_4 and dco_stage_1. The 2-core run was under `taskset -c 0,1`, so that make, the tests (`JOBS` is the core count), ngspice and signoff saw two cores. The runs of 64854ad, before the views, are beside them.

| Step | 8 cores, wall (s) | 2 cores, wall (s) | 64854ad, 8 / 2 cores (s) |
|---|---|---|---|
| build (netlists, layouts, abstracts, node file, both extractions) | 8 | 11 | 5 / 9 |
| measure (3 cells with a bench, tt and ss, each beside its kit reference) | 25 | 54 | 17 / 32 |
| views (3 cells and 3 kit references, tt and ss, 50 ngspice jobs) | 47 | 185 | - |
| unit tests, 32 jobs | 78 | 284 | 57 / 152 |
| guard deck on the built cells | 14 | 17 | 12 / 9 |
| plan check | 0 | 0 | 0 / 0 |
| signoff run, whole | 82 | 168 | 42 / 84 |
| signoff run of the kit references | 4 | 7 | - |
| all of `.ci/run` | 258 | 728 | 134 / 287 |
| CPU time of `.ci/run` (user + sys) | 1242 s, 20.7 core-min | 1381 s, 23.0 core-min | 10.1 / 8.7 core-min |

Signoff's own check times, from `build/signoff/timecell/report.json` of the same runs (the checks run side by side, so they do not add up to the wall time of the run):

| Check | 8 cores (s) | 2 cores (s) | 64854ad, 8 / 2 cores (s) |
|---|---|---|---|
| drc | 11.8 | 29.2 | 6.8 / 33.6 |
| abutment | 51.3 | 112.0 | 26.1 / 50.1 |
| lvs | 1.8 | 4.5 | 0.9 / 2.3 |
| pex | 1.8 | 4.4 | 0.9 / 2.3 |
| lef, original, liberty, rebuilt | 0.6 or less each | 2.2 or less each | 0.2 / 1.2 or less each |
| logic (three cells at tt and ss) | 13.8 | 72.5 | stopped at once |
| arcs (three cells at tt and ss) | 15.4 | 110.8 | stopped at once |
| spec (three benches at tt and ss) | 28.6 | 80.9 | 15.9 / 43.4 |
| faults (open_ring, swapped_trim_lvs, swapped_trim_spec, swapped_d_clk_layout) | 29.3 | 54.9 | 14.6 / 33.7 |

## Characterisation

`timecell views` of the three cells and their kit references at tt and ss is 50 ngspice jobs: an arc a job (eight for each corner of dco_stage_1), and one job each for input capacitance and leakage. On 303daaa it took 45 s of wall time and 5.0 core-min (299 s of user and system time) with 8 jobs, and 185 s of wall time in the 2-core CI run. Two thirds of it is the 16 arc jobs of dco_stage_1, about 12 s each when one is timed alone (inv_gr_4 10 s, tdc_dly_1 7 s, sg13g2_inv_1 3 s an arc). The plan's estimate for the four central cells was 35 core-min; the three combinational cells take a seventh of that, and the sequential arcs of dfrbp_dice_1 are still to come. Signoff's logic and arcs checks, which simulate the views again, took 13.8 s and 15.4 s of wall time on 8 cores and 72.5 s and 110.8 s on 2 (the table above); their CPU time was not measured apart. The first version of the characteriser, before 3ed3f8e, ran all 25 points of an arc side by side in one transient at a 2 ps step and took 25 core-min for the same jobs with 8 jobs.

The views made the 8-core run 2 minutes longer and the 2-core run 7 minutes longer. On two cores the views step, the unit tests (now with the characteriser's short runs) and the simulating checks of signoff are bound by CPU time.

dfrbp_dice_1, 80.64 um wide, doubled the abutment check at 64854ad, which places every pair of row cells in every flip. The swapped_d_clk_layout fault redraws dfrbp_dice_1 and runs lvs, a few seconds. Between the two pairs of runs the drawn checks did not change; their times vary with the load of the machine.

The unit tests run as 32 jobs: one for each test file, and one for each `# shard` line, which splits off the widest-finger checks of each cell, the varactor and column cases, the probe runs, the characteriser's runs and parts of the guard and measure tests. On 8 cores the four widest-finger jobs (two `timecell check` runs each, 33 to 38 s) set the step's wall time. On 2 cores the step is bound by its CPU time. Laying out dfrbp_dice_1 takes about 2.5 s of one core, most of it the Metal2 track search, and its node file about 1 s.

Per job, on 8 and 2 cores at 303daaa (s):

| Job | 8 cores | 2 cores |
|---|---|---|
| layout.1 to layout.4, widest fingers of each cell (layout.4 is dfrbp_dice_1) | 43 to 54 | 60 to 74 |
| layout.5, varactor columns | 29 | 34 |
| layout.6, columns of dfrbp_dice_1 (finger limits, bad input, rebuilds) | 44 | 35 |
| guard and guard.1 to guard.4 | 23 to 29 | 18 to 23 |
| measure.1 and measure.2 | 18 to 31 | 17 to 24 |
| probe.1 to probe.3, one ngspice case each | 8 to 9 | 10 to 12 |
| views.1 and views.2, the characteriser on a two-point grid, and views_second.1 | 2 to 4 | 2 to 7 |
| nodes, read_kit_row, plan, layout, measure, probe, runner, views, views_second | 0 to 14 | 0 to 10 |

The 2-core run's widest-finger jobs took twice as long as at 64854ad. A short run of the views tests (about 10 s on two jobs) on the same machine overlapped the 2-core run, which accounts for only part of that. These runs do not explain the rest.

The full hit probe of dfrbp_dice_1 (`make probe`, 408 ngspice runs) is not part of CI. On main at 098d755 it took 227 s wall and 22.5 core-min with 6 jobs, and on bc3f774, with strikes that follow the diffusions, 510 s and 32.5 core-min with 4 jobs on a shared machine.

## Critical charge

The qcrit bench is signoff's bench `qcrit_dfrbp_dice_1`, the short run, at tt and ss side by side, each with half the cores. A corner is 16 sessions for the pairs (one reference run and 6 pair hits each) and 16 for the lone hits (one reference run and 150 hits each), 2528 transients when nothing flips. A session holds one ngspice in pipe mode, so the kit's models are read once a session. A transient costs about 0.3 s of one core with the trapezoid (50 ps largest step) and 0.5 to 0.6 s with the double exponential (15 ps), timed alone on the development machine, and a whole corner at tt took 21.6 core-min (below). At ss the run stops at its first lone flip (review row D21), after the 112 transients of the pair sessions and a few lone hits, so today ss costs about a minute and tt carries the bench.

| Run | Transients | Wall | CPU |
|---|---|---|---|
| `.ci/run` of e258371 on 8 cores: signoff's spec check (tt with 4 jobs, ss stopping at its flip) | 2720 (2528 at tt, 192 at ss) | 354 s | not measured apart |
| the same run: signoff's faults check, the cut-coupling fault's build and bench at both corners with the other faults | 234 (118 at tt, 116 at ss) | 124 s | not measured apart |
| `.ci/run` of 4a5486a on 2 cores (`taskset -c 0,1`): signoff's spec check (tt with 1 job, ss stopping at its flip) | 2804 (2528 at tt, 276 at ss) | 1197 s | not measured apart |
| the same run: signoff's faults check | 230 (115 at each corner) | 230 s | not measured apart |
| the short run alone, `timecell qcrit dfrbp_dice_1 -pulse trap,dexp -run short -corner tt -jobs 6` on d2d85bd, on 6 cores left free | 2528 | 283 s | 1295 s, 21.6 core-min |
| the same at ss, which stops at its first lone flip | 228 | 23 s | 100 s, 1.7 core-min |
| first bench run, 27c280d (one job a corner, review row D20), on a machine shared with the full run below | about 2,700 | 1511 s | |

With the bench, `.ci/run` in a clean clone with an empty HOME took 669 s on 8 cores (e258371) and 2001 s on 2 cores (4a5486a, under `taskset -c 0,1`, 45.4 core-min of user and system time). The steps, 8 cores / 2 cores, in seconds: build 9 / 14, measure 24 / 51, views 47 / 143, unit tests 92 / 338, guard 14 / 17, plan 0 / 0, signoff 479 / 1429, kit references 4 / 9. On 2 cores the bench gives each corner one job, and once ss stops at its flip one core idles while tt runs on, so signoff there is bound by tt's 2528 transients on one core. The hour holds on 2 cores with 27 minutes to spare; if ss stops flipping, both corners run side by side and the bench's wall time stays about the same.

The full run, `make qcrit JOBS=6` on 6814e31 (the ss half with the storage-list reader of 34e135e), is not part of CI. It ran on the 8-core machine beside other work, so its wall times are long.

| Cell and corner | Transients | Wall (s) | CPU, user and system (core-min) |
|---|---|---|---|
| dfrbp_dice_1, tt | 14566 | 1934 | 120.0 |
| dfrbp_dice_1, ss | 14820 | 1948 | 118.6 |
| sg13g2_dfrbp_1, tt | 1034 | 48 | 2.6 |
| sg13g2_dfrbp_1, ss | 1038 | 54 | 2.3 |

Of a dfrbp_dice_1 corner, the 13-rung ladder on 50 nets in 16 sessions is 10,400 transients; the pair and cross-pair bisections are the rest.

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

The drawn part thus fits inside the hour on two cores. The largest-width tests run as one job a cell, so on 8 cores they add wall time only past eight cells. Characterisation is measured above: 5 core-min for the three combinational cells and their references, and signoff's logic and arcs checks of them add under a minute of wall time on 8 cores and about 2 minutes on 2. The sequential arcs of dfrbp_dice_1 are not built yet. The qcrit bench is measured above: about 20 core-min a corner while nothing flips, which on two cores is about 20 minutes of wall time beside the rest of signoff.

Measurement with registers: a register cell measured beside its kit reference costs about 2.5 core-min a corner, and a delay bench that carries registers as its load costs what the registers cost, 2 to 4 core-min a corner for the stages today, once in `make measure` and once in signoff's spec check. Ten cells with benches would add about 40 to 60 core-min at two corners unless the loads shrink (the fourth revision of dfrbp_dice_1) or the delay benches share one register set.
