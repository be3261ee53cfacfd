# dfrbp_dice_1

dfrbp_dice_1 is a DICE flip-flop that takes D on the rising edge of CLK and has an active-low reset. Master and slave are both DICE latches of four storage nodes, each node driven by a PMOS gated by one neighbour and an NMOS gated by the other, so that a lone upset node is restored by the other three. The master stores on m1 to m4 and is transparent while CLK is low. The slave stores on s1 to s4 and is transparent while CLK is high. After a load, m1 = m3 = D and s1 = s3 = !D. Q is driven from s1 and Q_N from s4.

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock, D is taken on the rising edge |
| D | input | data |
| RESET_B | input | reset, active low, sets Q to 0 |
| Q | output | stored value |
| Q_N | output | complement of Q |
| VDD, VSS | supply | 1.2 V and ground |

## Circuit

The schematic (`cells/dfrbp_dice_1/dfrbp_dice_1.sch`) has 104 devices, sized in `sizes/dfrbp_dice_1.tcl`. Every device has l = 0.13 um.

| Group | Devices | W (um), NMOS / PMOS |
|---|---|---|
| DICE cores, two latches | MNM1 to MNM4, MPM1 to MPM4, MNS1 to MNS4, MPS1 to MPS4 | 0.30 / 0.30 |
| write paths, one clocked inverter a node | MNWM1A to MPWS4B | 0.36 / 0.50, two in series |
| clock inverters, one a write path | MNCM1 to MPCS4 (ckm1 to ckm4, cks1 to cks4) | 0.30 / 0.45 |
| master data gates, NAND of D and RESET_B a node | MND1A to MPD4B (dn1 to dn4) | 0.36 / 0.30 |
| data inverters | MNDR2, MNDR4 (dr2, dr4), MNSR1, MNSR3 (sr1, sr3) and their PMOS | 0.30 / 0.45 |
| reset pull-downs and their inverters | MNRM1, MNRM3, MNRS2, MNRS4; MNIM1 to MPIS4 (rm1, rm3, rs2, rs4) | 0.30 / 0.30 |
| outputs | MNQ, MPQ, MNQN, MPQN | 2 x 0.36 / 2 x 0.56 |

The write paths are clocked inverters, so a data net reaches only gates and a hit on it cannot open a write path. Each write path has its own clock inverter, so no internal clock net opens the write paths of two storage nodes of one latch. The master's write paths take CLK on their PMOS and ckm1 to ckm4 on their NMOS, the slave's CLK on their NMOS and cks1 to cks4 on their PMOS. Each master node has its own data gate dn1 to dn4, a NAND of D and RESET_B, and nodes 2 and 4 add an inverter (dr2, dr4), so a reset holds every master write path at the reset state. The slave's write paths read m4, the master node next to the slave in the layout, nodes 1 and 3 through the local inverters sr1 and sr3.

Reset pulls down each node that is 0 after reset (m1 and m3 in the master, s2 and s4 in the slave) through an NMOS of its own, driven by an inverter of RESET_B of its own. No internal reset net reaches two nodes of one latch, and no reset device sits in series with a DICE device. The second revision of the circuit reset through an NMOS in series with the DICE NMOS of m2, m4, s1 and s3, which the probe below flipped (review row S3).

`cells/dfrbp_dice_1/storage.tcl` lists the storage nodes of each latch and every other internal net (clocks, reset, data, write-stack nodes, outputs) by schematic name. It also names the nodes that are high when Q is 1 (`in_phase`) and, for each node, the clock, write-stack and data nets of its own write path (`controls`), which qcrit pairs with the other nodes of the latch. The input pins D, CLK and RESET_B are left out. Inside the cell they reach only gates, so a strike in the cell finds no junction on them to collect charge. A glitch from their drivers outside the cell (a clock buffer, say) would open every write path of one latch at once, and this is not probed.

## Beside the kit flip-flop

`benches/dfrbp_dice_1.sp` measures the cell the way a library user compares it with sg13g2_dfrbp_1, on both extracted netlists with one deck; the notes Measurements (dfrbp_dice_1 beside sg13g2_dfrbp_1) give the method and both corners. At tt (`make measure` on 1816205):

| Figure | dfrbp_dice_1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|
| CLK-to-Q, worse edge (ps) | 359.3 | 187.7 | 1.91 |
| setup, worse edge (ps) | 577.9 | 162.3 | 3.56 |
| hold, worse edge (ps) | -293.0 | -22.27 | |
| charge into CLK over VDD (fF) | 64.38 | 3.30 | 19.5 |
| charge into D over VDD (fF) | 26.68 | 2.06 | 13.0 |
| energy a cycle, D toggling (fJ) | 300.0 | 72.85 | 4.12 |
| area (um2) | 304.8 | 52.62 | 5.79 |

The pins are what the TDC pays for: sixteen D pins on the delay line and sixteen CLK pins on the STOP inverters. With them in the delay benches tdc_dly_1 misses its mismatch at both corners and inv_gr_4 at ss (review row D22), so the fourth revision of the cell starts from its CLK and D loads, its setup and its area.

## Critical charge

`timecell qcrit` hits the nets of the storage list on the netlist that `signoff extract` writes from the layout, so every charge below includes the drawn cell's parasitic capacitance.

### Method

Each case holds the inputs at fixed levels: RESET_B high, CLK high (master holds, slave transparent) or low (slave holds, master transparent), and D at the case's value. The eight storage nodes are set by `.ic` to the levels of the case, and the operating point then settles every other net, including the floating write-stack nets, which sit at their leakage level. The transparent latch is thus settled to D before the pulse. Q and Q_N carry 10 fF each. A reference run without a hit reads every listed net 10 ps before the pulse time, and every storage node must sit at its level then and still 2 ns after; otherwise the case fails.

| Case | CLK | Stored Q | D | Holding latch |
|---|---|---|---|---|
| high-qV-equal | 1 | V | V | master |
| high-qV-opposite | 1 | V | not V | master |
| low-qV-equal | 0 | V | V | slave |
| low-qV-opposite | 0 | V | not V | slave |

The pulse starts at 100 ps. The trapezoid rises in 20 ps, stays flat for 80 ps and falls in 20 ps (FWHM 0.1 ns, peak = charge / 0.1 ns). The double exponential has a rise constant of 5 ps and a fall constant of 117.3 ps, which gives a FWHM of 0.1 ns, and carries the charge I0 x (117.3 ps - 5 ps). A strike draws current out of a net with only NMOS diffusion and pushes it into one with only PMOS diffusion; a net with both is struck against its level, both ways between 0.3 and 0.7 VDD (the rule of the probe above, from the same procedure). Every source current is integrated in ngspice up to the read time and must agree within 1 % with FWHM x peak for the trapezoid and with the analytic charge for the double exponential, or the run fails. The storage nodes are read 2.12 ns after the pulse starts, 2 ns after the trapezoid ends, for both pulses. A node at the other level or between 0.3 and 0.7 VDD is a flip.

| Hit | Nets | Charges |
|---|---|---|
| lone | every net of the storage list, in every case, in each direction a strike can take | 1-2-5 ladder from 1 fC to 6 pC, ending at the first flip; in the full run a flip is then bisected between the last rung that held and the one that flipped |
| pair | the six pairs of storage nodes of the holding latch, same and opposite values alike, each node in its own direction, equal charge | 1 fC and 6 pC, then bisected on a log scale to within 1 % (10 steps) |
| cross | each storage node of the holding latch with each clock, write-stack and data net of the other three nodes' write paths | as for a pair |

Each case and pulse is two ngspice sessions in pipe mode, one for the pairs and cross pairs and one for the lone hits, and every pair session runs before any lone one. The hits are sent one at a time with `alter` on the pulse vector of one current source for each listed net, so the kit's models are read once a session and each hit is read before the next is chosen. The largest time step is 50 ps for the trapezoid and 15 ps for the double exponential.

### The two runs

| Run | Where | Lone rungs | Pairs | Cross pairs | Stops |
|---|---|---|---|---|---|
| short | signoff's bench `qcrit_dfrbp_dice_1`, in CI, at tt and ss, both pulses | 20 fC, 500 fC, 6 pC | at 6 pC | none | at the first lone flip |
| full | `make qcrit` | the whole ladder, bisected where it flips | bisected | at 6 pC, bisected where they flip | never |

The short run is 32 sessions a corner, 16 of 7 transients for the pairs (a reference run and 6 pair hits) and 16 of 151 for the lone hits, 2528 transients in all. Because the pairs go first, a short run that stops at a lone flip has hit every pair whatever the job count. The full run adds the ladder's other ten rungs, the bisections and the cross pairs, and the kit flip-flop sg13g2_dfrbp_1, whose four storage nodes (net6 and net4 in the master, net5 and net2 in the slave, named in `benches/qcrit/sg13g2_dfrbp_1.storage.tcl`) take the same lone hits. The figures of the bench are:

| Figure | Meaning |
|---|---|
| single_node_flips | listed nets whose lone hit flipped a storage node in some case, at any charge read |
| pair_flips | storage node pairs that flipped in some case at or below 6 pC |
| pair_min_fc | least critical charge of any pair (full run) |
| largest_charge_pc | the least, over lone cases that did not flip, of the highest charge simulated and read; a case never run counts as 0 |

### Results

The full run is `make qcrit JOBS=6` on 6814e31, on the 8-core development machine shared with other work. That commit ran one session a case and pulse, with the lone hits first; each hit starts from the same operating point, so the order of the hits does not change a figure. Its ss half ran with the storage-list reader of 34e135e, which only checks the names against the netlist before `in_phase` and `controls`. It read the extracted netlist sha256 e14e45264f21d815271338be253f51d3694120d6909c8c0a8fa35351c3a31783, and the unit test `qcrit-10.1` fails when the netlist that the build extracts differs from it. At tt it took 14566 transients, 1934 s of wall time and 120 core-min with 6 jobs, and at ss 14820 transients, 1948 s and 119 core-min.

| Figure | tt | ss |
|---|---|---|
| single_node_flips | 0 | 2 (m4 and nwm4, double exponential only) |
| pair_flips | 12 | 12 |
| pair_min_fc | 9.997 (s2, s3) | 7.948 (s2, s3) |
| least cross pair (fC) | 14.04 (s2 with nws3, s3 with pws2) | 11.65 (s3 with cks2) |
| largest_charge_pc | 6 | 6 |
| lone cases | 800 | 800 |

At tt no lone hit on any of the 50 listed nets flips a storage node up to 6 pC, with either pulse, in any of the eight cases. Every pair of the holding latch flips, and at charges close to those of the kit's unhardened flip-flop below. Same-value pairs (m1, m3 at 24.2 fC) are no harder than opposite ones (m2, m3 at 11.5 fC), so the text's earlier claim that only same-value pairs could flip does not hold (review row Q2). The simulation has no model of how charge spreads in the substrate, so the spacing is what separates two struck drains: a single track must reach both. The spacing is taken between the drains that the pair's hit strikes in its least case, the NMOS drains of a node at 1 and the PMOS drains of a node at 0. As a second method, a plain deck of its own (`tests/cases/qcrit/pair_m2_m3.sp`, 5 ps largest step) holds m2, m3 at 11.2 fC and flips it at 11.7 fC in the least case at tt, around the 11.45 fC of the bisection (`qcrit-11.1`).

Pairs at both corners:

| Pair | Stores | tt: least charge (fC) | tt: case, pulse | ss: least charge (fC) | ss: case, pulse | Spacing struck in the least case (um) |
|---|---|---|---|---|---|---|
| m1, m2 | opposite | 15.29 | high-q0-equal, trap | 11.85 | high-q0-equal, trap | 9.651 |
| m1, m3 | same | 24.19 | high-q1-equal, trap | 19.56 | high-q0-equal, trap | 13.7 at tt, 14.08 at ss |
| m1, m4 | opposite | 19.39 | high-q1-equal, trap | 15.03 | high-q1-equal, trap | 22.181 |
| m2, m3 | opposite | 11.45 | high-q1-equal, trap | 9.028 | high-q1-equal, trap | 3.748 |
| m2, m4 | same | 23.58 | high-q0-equal, trap | 19.73 | high-q0-equal, trap | 14.18 |
| m3, m4 | opposite | 17.51 | high-q0-equal, trap | 13.69 | high-q0-equal, trap | 5.208 |
| s1, s2 | opposite | 13.23 | low-q1-equal, trap | 10.08 | low-q1-equal, trap | 6.847 |
| s1, s3 | same | 19.23 | low-q0-equal, trap | 16.23 | low-q0-equal, trap | 12.57 |
| s1, s4 | opposite | 14.9 | low-q0-equal, trap | 11.55 | low-q0-equal, trap | 17.372 |
| s2, s3 | opposite | 9.997 | low-q0-equal, trap | 7.948 | low-q0-equal, trap | 7.843 |
| s2, s4 | same | 17.22 | low-q1-equal, trap | 14.16 | low-q1-equal, trap | 9.35 |
| s3, s4 | opposite | 10.98 | low-q1-equal, trap | 8.58 | low-q1-equal, trap | 4.769 |

Cross pairs that flipped at tt, with their least charge in fC (the other cross pairs held to 6 pC). At ss the same 48 cross pairs flip, at 0.67 to 1.10 times their charge at tt, and ten more, all with the double exponential: m4 with nine nets of the other write paths (dn1, dns1, pwm1, dn2, dns2, dr2, ckm3, dn3, dns3) from 590 fC, and m1 with nwm4 at 5465 fC. These follow the lone flips of m4 and nwm4 at ss below.

| Storage node | Nets of the other write paths that flipped with it |
|---|---|
| m1 | ckm2 20.58, nwm2 20.06, ckm3 35.15, nwm3 35.15, pwm3 61.58, pwm4 30.17 |
| m2 | pwm1 24.39, ckm3 17.22, nwm3 16.36, ckm4 36.68, nwm4 36.06, pwm4 50.22 |
| m3 | ckm1 42.02, nwm1 41.66, pwm1 44.59, pwm2 17.51, ckm4 31.21, nwm4 27.95 |
| m4 | ckm1 29.16, nwm1 29.41, ckm2 46.53, nwm2 48.13, pwm2 58.03, pwm3 20.94 |
| s1 | nws2 17.07, cks3 49.38, nws3 27.71, pws3 44.59, cks4 20.06, pws4 21.11 |
| s2 | cks1 27.24, pws1 21.84, nws3 14.04, cks4 31.48, nws4 20.41, pws4 35.75 |
| s3 | cks1 42.38, nws1 30.68, pws1 40.96, cks2 14.16, pws2 14.04, nws4 15.82 |
| s4 | nws1 19.56, cks2 29.16, nws2 25.24, pws2 32.84, cks3 16.5, pws3 15.95 |

### The kit flip-flop

The same full run hit the four storage nodes of the extracted sg13g2_dfrbp_1 (lone hits bisected where they flip, and the one pair of each latch). It took 1034 transients and 48 s with 6 jobs at tt, and 1038 transients and 54 s at ss. Its pairs flip from 5.854 fC at tt and 4.423 fC at ss.

| Node | tt: least lone charge (fC), case, pulse | ss: least lone charge (fC), case, pulse |
|---|---|---|
| net6 (master) | 9.946, high-q0-equal, trap | 8.052, high-q0-equal, trap |
| net4 (master) | 44.91, high-q1-equal, trap | 39.48, high-q1-equal, trap |
| net5 (slave) | 11.64, low-q1-equal, trap | 9.68, low-q1-equal, trap |
| net2 (slave) | 11.64, low-q1-equal, trap | 8.364, low-q1-equal, trap |

A lone hit of 10 fC flips the kit's flip-flop, and none up to 6 pC flips dfrbp_dice_1 at tt, while a shared hit on two nodes of one DICE latch flips it from 10 fC. The thesis's 0.18 um figures are context only.

### The lone flip at ss

At ss the full run found lone flips on two nets, both with the double exponential and CLK high, Q = 0: m4 drawn from at 902.2 fC (high-q0-equal) and 927 fC (high-q0-opposite), and nwm4 drawn from at 5 pC (high-q0-equal). The trapezoid flips nothing up to 6 pC at ss. In every one of them the only storage node off its level is s1, at 0.755 V against the 0.756 V of 0.7 VDD, 2 ns after the pulse. s1 is a node of the slave, which is transparent with CLK high and whose four write paths all read m4. The tail of the double exponential (fall constant 117 ps) keeps m4 below its level for about a nanosecond, longer at ss, and the slave is still settling at the read time. A plain deck of its own (`tests/cases/qcrit/m4_recovery.sp`, the high-q0-equal case at ss with the double exponential drawn from m4, 2 ps largest step, read until 3.2 ns) shows the recovery; `qcrit-11.2` runs it at 2 pC:

| Charge on m4 | m4 at 1 ns (V) | m4 at 2.22 ns (V) | s1 at 2.22 ns (V) | s1 at 3 ns (V) | m1 at 3 ns (V) |
|---|---|---|---|---|---|
| 2 pC | -0.12 | 1.09 | 0.56 | 1.08 | 0.00 |
| 5 pC | -0.26 | 1.04 | 0.36 | 1.08 | 0.00 |
| 6 pC | -0.29 | 1.03 | 0.33 | 1.08 | 0.00 |

s1 is back at its level by 3 ns and the master keeps its value, so the stored value survives, but Q follows the slave, and by the flip rule this is a flip. The short bench in signoff finds the same flip at 6 pC and stops there, so `dice_single_node` (1) and `dice_largest_charge` (0 pC) miss at ss and stand in `signoff/pending` (review row D21). At tt every lone hit holds.

### The cut-coupling fault

The planted fault `tests/faults/cut_dice_coupling.patch` gates MNM1 from m4 in place of m2, in the schematic and the layout script, so m1 becomes a plain inverter of m4 and the latch still holds both states. Signoff's faults check in the 8-core CI run of e258371 ran the short bench on the patched copy: at tt and ss a push of 500 fC into m1 with CLK high and Q = 0 flips it, where the intact cell holds every lone hit to 6 pC at tt.

The full run of the storage nodes alone (`benches/qcrit/dfrbp_dice_1.nodes_only.tcl`) on the cut cell at tt bisects its lone flips. It was run in a copy of 54e0d90 with the patch applied, after `timecell netlist`, `timecell layout` and `signoff extract` of the cell there, as `timecell qcrit dfrbp_dice_1 -pulse trap,dexp -corner tt -jobs 2 -storage benches/qcrit/dfrbp_dice_1.nodes_only.tcl` (2608 transients, 1013 s).

| Cell | Least lone charge at tt (fC) |
|---|---|
| dfrbp_dice_1 | none to 6 pC, on every listed net |
| dfrbp_dice_1 with the coupling cut | m1 43.33 (pushed, high-q0-equal, trapezoid), m4 48.94 (pushed, high-q1-opposite, trapezoid), m3 545.3 (drawn, high-q1-equal, double exponential); the slave's nodes and m2 none to 6 pC |

Signoff cannot count the catch while `dice_single_node` already fails at ss on the intact cell, so the fault stands in `signoff/pending`.

## Pre-layout probe

The probe hits one net at a time with a current pulse and reads the eight storage nodes afterwards. It runs on the schematic netlist at tt (1.2 V, 25 C), so it shows whether the circuit keeps its state before any layout parasitics exist. It strikes each net as `timecell qcrit` does, through the same procedure.

### Testbench

The deck is `tests/cases/dfrbp_dice_1/probe.sp`, written out for each case by `tests/cases/dfrbp_dice_1/probe.tcl`. Every case runs the same sequence, with input edges of 50 ps:

| Time (ns) | Event |
|---|---|
| 0 to 1 | RESET_B low |
| 2 | CLK rises with D at the opposite of the stored value |
| 4.5 | CLK rises with D at the stored value |
| 5.5 | CLK falls in the low-phase cases, stays high in the others |
| 6 | D goes to the value of the case |
| 7 | pulse starts |
| 9.12 | storage nodes read, 2 ns after the pulse ends |

The pulse rises in 20 ps, stays at 60 mA for 80 ps and falls in 20 ps, so its FWHM is 0.1 ns and it carries 6 pC. Its direction follows the diffusions of the net, read from the netlist. A strike on an n+ drain or source collects electrons and can only draw current out of the net, and one on a p+ drain or source can only push current in. A net with only NMOS diffusion is therefore drawn from and one with only PMOS diffusion pushed into, whatever its level. A net with both is struck against its level (drawn from above 0.7 VDD, pushed into below 0.3 VDD, both ways in between), read 10 ps before the pulse in a reference run of the same case without the pulse. A net with no diffusion would not be hit. The current flows through a 0 V source, and its integral over the run must agree with FWHM x peak within 1 %.

Each net takes eight cases:

- CLK high (master holds, slave transparent) or CLK low (slave holds, master transparent)
- Q = 0 or Q = 1 before the hit
- D equal to or opposite to the stored value, with the transparent latch settled to D

Before the pulse, every storage node must sit at the level that the case implies, or the run fails. A storage node counts as flipped when at 9.12 ns it is at the other level or anywhere from 0.3 to 0.7 VDD. The runner also lists every storage node that went past VDD/2 at some time after the pulse started ("crossed"). An ngspice error, a failed or missing measure, a charge outside 1 % or a storage node away from its level before the pulse ends the probe with exit code 2. Flips give exit code 1.

### Runs

Each run is 400 cases (50 nets, eight cases each) and 8 reference runs, 408 ngspice runs of one thread each. CPU time is the user and system time of the runner and its ngspice runs.

| Circuit | Strike direction | Run | Cases | Flips | Wall time | CPU time |
|---|---|---|---|---|---|---|
| third revision (104 devices) | by diffusion | `make probe JOBS=4` on bc3f774 | 400 | 0 | 510 s | 1949 s |
| second revision (100 devices, series reset) | by diffusion | `probe.tcl` of fc212e6 on the CDL that a8e213d writes, 2 jobs | 400 | 0 | 1054 s | 1928 s |
| third revision | by level alone | `make probe JOBS=6` on main at 098d755 | 400 | 0 | 227 s | 1348 s |
| second revision | by level alone | `probe.tcl` on the CDL of dice-schem at a8e213d, 6 jobs | 400 | 6 | 201 s | 1198 s |

The first run is the result for the circuit as committed: no lone hit on any listed net flips a storage node, in either clock phase, with either stored value, with D equal to or opposite to it. The runs shared the 8-core machine with other work (the load stood at 7.5 when the first began), so their times are not comparable.

The second revision holds as well once the strikes follow the diffusions. Its six flips under the old rule came from pushes into nets with only n+ diffusion (below), so the reason given for the third revision rested on a case that no strike makes. The third revision is kept: it has no reset device in series with a DICE device and holds as well.

The two older runs followed an earlier rule that took the direction from the level alone. It pushed 6 pC into nets that carry only n+ diffusion (dns, nwm and nws, up to 54.85 V) and drew it from nets that carry only p+ diffusion (pwm and pws, down to -90.85 V), which no strike can do, and never ran the cases that a strike can cause there (review row Q1). The models have no junction breakdown, so those voltages were far outside what the devices would reach.

### Every net, third revision

No net of the list reaches only gates. The 48 cases whose hit net sat between 0.3 and 0.7 VDD are all on write-stack nets with one kind of diffusion, so no case ran both ways. A storage node of the transparent latch follows a hit on the holding latch for a moment and then returns, which the "past VDD/2" column counts. Nets in one row gave identical figures.

| Net | Group | Directions (cases) | Flips | Cases with another storage node past VDD/2 | Cases with the net between 0.3 and 0.7 VDD | Hit net range (V) |
|---|---|---|---|---|---|---|
| m1 | master | draw 4, push 4 | 0 | 8 | 0 | -1.24 to 2.56 |
| m2 | master | draw 4, push 4 | 0 | 8 | 0 | -1.36 to 2.56 |
| m3 | master | draw 4, push 4 | 0 | 6 | 0 | -1.24 to 2.56 |
| m4 | master | draw 4, push 4 | 0 | 8 | 0 | -1.38 to 2.57 |
| s1 | slave | draw 4, push 4 | 0 | 8 | 0 | -1.36 to 2.56 |
| s2 | slave | draw 4, push 4 | 0 | 8 | 0 | -1.24 to 2.57 |
| s3 | slave | draw 4, push 4 | 0 | 8 | 0 | -1.37 to 2.56 |
| s4 | slave | draw 4, push 4 | 0 | 6 | 0 | -1.24 to 2.56 |
| ckm1 to ckm4 | clock | draw 4, push 4 | 0 | 1 each | 0 | -1.73 to 2.93 |
| cks1 to cks4 | clock | draw 4, push 4 | 0 | 0 | 0 | -1.73 to 2.93 |
| rm1, rm3, rs2, rs4 | reset | push 8 | 0 | 4 each | 0 | 0.00 to 2.90 |
| dn1, dn2, dn3 | data | draw 4, push 4 | 0 | 2 each | 0 | -1.75 to 2.56 |
| dn4 | data | draw 4, push 4 | 0 | 0 | 0 | -1.75 to 2.56 |
| dns1, dns3, dns4 | data | draw 8 (n+ only) | 0 | 0 | 0 | -1.36 to 0.00 |
| dns2 | data | draw 8 (n+ only) | 0 | 2 | 0 | -1.36 to 0.00 |
| dr2, dr4 | data | draw 4, push 4 | 0 | 2 each | 0 | -1.74 to 2.93 |
| sr1, sr3 | data | draw 4, push 4 | 0 | 2 each | 0 | -1.74 to 2.94 |
| nwm1 to nwm4 | write | draw 8 (n+ only) | 0 | 4 each | 3 each | -1.37 to 0.81 |
| pwm1 to pwm4 | write | push 8 (p+ only) | 0 | 4 each | 3 each | 0.39 to 2.57 |
| nws1 to nws4 | write | draw 8 (n+ only) | 0 | 4 each | 3 each | -1.37 to 0.81 |
| pws1 to pws4 | write | push 8 (p+ only) | 0 | 4 each | 3 each | 0.39 to 2.57 |
| Q | output | draw 4, push 4 | 0 | 0 | 0 | -1.41 to 2.61 |
| Q_N | output | draw 4, push 4 | 0 | 0 | 0 | -1.41 to 2.61 |

The largest swings of another storage node were m1 to 1.86 V after a push into pwm1 (low-q0-equal), s1 to 1.84 V after a push into pws1 (high-q1-equal) and s1 to -0.90 V after a draw from nws1 (high-q0-equal). All of them recovered. Some floating write-stack nets sit just outside the rails before the hit (nwm1 at -0.218 V, pwm1 at 1.411 V).

### Flips of the second revision under the old rule

All six flips of the second revision came from 6 pC pushed into a reset net at 0 V while Q = 1. These nets carried only n+ diffusion, so a strike could only have drawn current out of them.

| Net | Case | Hit net peak (V) | Flipped |
|---|---|---|---|
| rm2 | high-q1-equal | 34.69 | m1 to m4, s1 to s4 |
| rm2 | high-q1-opposite | 34.53 | m1 to m4, s1 to s4 |
| rm4 | high-q1-equal | 34.12 | m1 to m4, s1 to s4 |
| rm4 | high-q1-opposite | 34.09 | m1 to m4, s1 to s4 |
| rs1 | low-q1-equal | 34.63 | s1 to s4 |
| rs1 | low-q1-opposite | 34.55 | s1 to s4 |

rm2, rm4 and rs1 joined a DICE NMOS to its series reset NMOS and carried only n+ diffusion. Nothing clamped them, so they rose to about 34 V. The DICE NMOS then conducted backwards into its drain node (m2, m4 or s1, each at 0 with Q = 1), and its gate node (m3, m1 or s2) was pulled below 0 V through the gate capacitance as the net fell at the end of the pulse. Two nodes of one latch were disturbed at once, and the latch settled at the other state. The pulse was not changed. The third revision removes the series devices, and its reset nets rm1, rm3, rs2 and rs4 are inverter outputs with both diffusions.

## Layout

The layout script `cells/dfrbp_dice_1/layout.tcl` is a list of 42 columns for `tc::columns` (`doc/layout.md`). The master comes first, node by node: each node's clock inverter, write path and data gate beside its DICE devices, in the order 1, 2, 3, 4. The PMOS of m1 and the NMOS of m3, both gated by m4, sit with node 4. The slave follows in the same way, then the two output inverters. Nets that cross columns run on the seven Metal2 tracks, and both rings are tied inside the cell.

`timecell layout` on main at 098d755 wrote the cell and its node file `build/layout/dfrbp_dice_1.nodes`. Signoff's drc, abutment, lvs, pex, lef and original pass on it, and the guard deck is clean. Each storage node carries a plain Metal1 label. The table gives the x of each node's drain diffusions (centre, um) in the NMOS (N) and PMOS (P) rows.

| Node | Drains | x of each drain |
|---|---|---|
| m1 | 5 | 2.51 N, 2.51 P, 7.14 N, 9.51 N, 42.60 P |
| m2 | 4 | 12.30 N, 12.30 P, 18.80 N, 20.19 P |
| m3 | 5 | 21.17 P, 23.55 N, 28.18 N, 28.18 P, 31.45 N |
| m4 | 4 | 31.92 P, 33.32 N, 39.33 N, 39.33 P |
| s1 | 4 | 45.38 N, 45.38 P, 49.50 N, 75.44 P |
| s2 | 5 | 52.28 N, 52.28 P, 54.53 N, 54.53 P, 57.38 N |
| s3 | 4 | 58.78 P, 62.41 N, 62.41 P, 65.68 N |
| s4 | 5 | 67.07 N, 67.07 P, 69.92 N, 72.17 N, 72.17 P |

A strike can only draw current out of an NMOS drain and push it into a PMOS drain, so the hit that upsets a pair strikes the NMOS drains of the node at 1 and the PMOS drains of the node at 0. The node file gives the least edge-to-edge distance for each pair of kinds, and the table gives the two that a hit strikes: both NMOS (n n) or both PMOS (p p) for a pair of the same value, n p or p n for opposite values, the first kind for the first node. The old figure, the least distance between any two drains, is beside them; for m2 and m3 it was two PMOS drains 0.64 um apart, which no single strike can pull the two ways that flip the pair.

| Pair | Stores | Struck, first node at 1 (um) | Struck, first node at 0 (um) | Least of any two drains (um) |
|---|---|---|---|---|
| m1, m3 | same | 13.700 (n n) | 14.080 (p p) | 11.036 |
| m2, m4 | same | 14.180 (n n) | 11.390 (p p) | 11.390 |
| m1, m2 | opposite | 3.175 (n p) | 9.651 (p n) | 2.450 |
| m1, m4 | opposite | 22.181 (n p) | 3.640 (p n) | 2.930 |
| m2, m3 | opposite | 3.008 (n p) | 3.748 (p n) | 0.640 |
| m3, m4 | opposite | 2.224 (n p) | 5.208 (p n) | 1.530 |
| s1, s3 | same | 12.570 (n n) | 12.690 (p p) | 9.212 |
| s2, s4 | same | 9.350 (n n) | 12.200 (p p) | 9.350 |
| s1, s2 | opposite | 3.168 (n p) | 6.847 (p n) | 2.440 |
| s1, s4 | opposite | 17.372 (n p) | 3.640 (p n) | 2.930 |
| s2, s3 | opposite | 2.460 (n p) | 7.843 (p n) | 2.460 |
| s3, s4 | opposite | 2.456 (n p) | 4.769 (p n) | 1.050 |

The struck spacings are from the node file that `timecell layout` wrote on 6814e31. Every pair flips in the bench at tens of fC (Critical charge), so these distances, not the circuit, keep a single track from upsetting a pair. The pairs with struck drains under 3 um are m3, m4 (2.224 um) and the slave's s2, s3 (2.460 um) and s3, s4 (2.456 um).

The spacings come from `lib/klayout/nodes.py`, which `tests/nodes.test` compares with case layouts whose spacings by kind are known to 1 nm, one of them with Magic's own pSD.

## Area

| Cell | Size (um) | Area (um2) | Devices |
|---|---|---|---|
| dfrbp_dice_1 | 80.64 x 3.78 | 304.82 | 104 |
| sg13g2_dfrbp_1 (kit) | 13.92 x 3.78 | 52.62 | |

dfrbp_dice_1 is 5.8 times the kit's flip-flop. The DICE structure alone roughly doubles the device count of a flip-flop, and the circuit adds a clock inverter a write path, a data gate a master node and the reset inverters for hardness, which gives 104 devices. In the layout each column pays for its pad columns (0.29 um from a pad to Activ on each side, 0.48 um between two pads) and the rings, and the Metal2 routing allows at most seven nets across any column. The figures are from the LEF abstract that `timecell layout` wrote on main at 098d755 and the kit's LEF.
