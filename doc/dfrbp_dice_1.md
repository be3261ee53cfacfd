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

`cells/dfrbp_dice_1/storage.tcl` lists the storage nodes of each latch and every other internal net (clocks, reset, data, write-stack nodes, outputs) by schematic name. The input pins D, CLK and RESET_B are left out. Inside the cell they reach only gates, so a strike in the cell finds no junction on them to collect charge. A glitch from their drivers outside the cell (a clock buffer, say) would open every write path of one latch at once, and this is not probed.

## Pre-layout probe

The probe hits one net at a time with a current pulse and reads the eight storage nodes afterwards. It runs on the schematic netlist at tt (1.2 V, 25 C), so it shows whether the circuit keeps its state before any layout parasitics exist.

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

The pulse rises in 20 ps, stays at 60 mA for 80 ps and falls in 20 ps, so its FWHM is 0.1 ns and it carries 6 pC. A net at 1 has the current drawn out of it and a net at 0 has it pushed in. The level is read at VDD/2, 10 ps before the pulse, in a reference run of the same case without the pulse. The current flows through a 0 V source, and its integral over the run must agree with FWHM x peak within 1 %.

Each net takes eight cases:

- CLK high (master holds, slave transparent) or CLK low (slave holds, master transparent)
- Q = 0 or Q = 1 before the hit
- D equal to or opposite to the stored value, with the transparent latch settled to D

Before the pulse, every storage node must sit at the level that the case implies, or the run fails. A storage node counts as flipped when at 9.12 ns it is at the other level or anywhere from 0.3 to 0.7 VDD. The runner also lists every storage node that went past VDD/2 at some time after the pulse started ("crossed"). An ngspice error, a failed or missing measure, a charge outside 1 % or a storage node away from its level before the pulse ends the probe with exit code 2. Flips give exit code 1.

### Runs

Each run is 400 cases (50 nets, eight cases each) and 8 reference runs, 408 ngspice runs of one thread each. CPU time is the user and system time of the runner and its ngspice runs.

| Circuit | Run | Cases | Flips | Wall time | CPU time |
|---|---|---|---|---|---|
| third revision (104 devices) | `make probe JOBS=6` on main at 098d755 | 400 | 0 | 227 s | 1348 s |
| second revision (100 devices, series reset) | `probe.tcl` on the CDL of dice-schem at a8e213d, 6 jobs | 400 | 6 | 201 s | 1198 s |

The first run is the result for the circuit as committed: no lone hit on any listed net flips a storage node, in either clock phase, with either stored value, with D equal to or opposite to it. Both runs shared the 8-core machine with other work.

### Every net, third revision

The hit net range spans every case of the net. A storage node of the transparent latch follows a hit on the holding latch for a moment and then returns, which the "past VDD/2" column counts.

| Net | Group | Flips | Cases with another storage node past VDD/2 | Cases with the net between 0.3 and 0.7 VDD | Hit net range (V) |
|---|---|---|---|---|---|
| m1 | master | 0 | 8 | 0 | -1.24 to 2.56 |
| m2 | master | 0 | 8 | 0 | -1.36 to 2.56 |
| m3 | master | 0 | 6 | 0 | -1.24 to 2.56 |
| m4 | master | 0 | 8 | 0 | -1.38 to 2.57 |
| s1 | slave | 0 | 8 | 0 | -1.36 to 2.56 |
| s2 | slave | 0 | 8 | 0 | -1.24 to 2.57 |
| s3 | slave | 0 | 8 | 0 | -1.37 to 2.56 |
| s4 | slave | 0 | 6 | 0 | -1.24 to 2.56 |
| ckm1 | clock | 0 | 1 | 0 | -1.73 to 2.93 |
| ckm2 | clock | 0 | 1 | 0 | -1.73 to 2.93 |
| ckm3 | clock | 0 | 1 | 0 | -1.73 to 2.93 |
| ckm4 | clock | 0 | 1 | 0 | -1.73 to 2.93 |
| cks1 | clock | 0 | 0 | 0 | -1.73 to 2.93 |
| cks2 | clock | 0 | 0 | 0 | -1.73 to 2.93 |
| cks3 | clock | 0 | 0 | 0 | -1.73 to 2.93 |
| cks4 | clock | 0 | 0 | 0 | -1.73 to 2.93 |
| rm1 | reset | 0 | 4 | 0 | 0.00 to 2.90 |
| rm3 | reset | 0 | 4 | 0 | 0.00 to 2.90 |
| rs2 | reset | 0 | 4 | 0 | 0.00 to 2.90 |
| rs4 | reset | 0 | 4 | 0 | 0.00 to 2.90 |
| dn1 | data | 0 | 2 | 0 | -1.75 to 2.56 |
| dn2 | data | 0 | 2 | 0 | -1.75 to 2.56 |
| dn3 | data | 0 | 2 | 0 | -1.75 to 2.56 |
| dn4 | data | 0 | 0 | 0 | -1.75 to 2.56 |
| dns1 | data | 0 | 0 | 0 | -0.01 to 34.67 |
| dns2 | data | 0 | 0 | 0 | -0.01 to 34.60 |
| dns3 | data | 0 | 0 | 0 | -0.01 to 34.67 |
| dns4 | data | 0 | 0 | 0 | -0.01 to 34.60 |
| dr2 | data | 0 | 2 | 0 | -1.74 to 2.93 |
| dr4 | data | 0 | 2 | 0 | -1.74 to 2.93 |
| sr1 | data | 0 | 2 | 0 | -1.74 to 2.94 |
| sr3 | data | 0 | 2 | 0 | -1.74 to 2.94 |
| nwm1 | write | 0 | 4 | 3 | -1.37 to 54.83 |
| nwm2 | write | 0 | 5 | 3 | -1.37 to 54.85 |
| nwm3 | write | 0 | 5 | 3 | -1.37 to 54.83 |
| nwm4 | write | 0 | 2 | 3 | -1.37 to 54.85 |
| pwm1 | write | 0 | 6 | 3 | -90.83 to 2.57 |
| pwm2 | write | 0 | 6 | 3 | -90.85 to 2.57 |
| pwm3 | write | 0 | 6 | 3 | -90.83 to 2.57 |
| pwm4 | write | 0 | 6 | 3 | -90.85 to 2.57 |
| nws1 | write | 0 | 2 | 3 | -1.37 to 54.83 |
| nws2 | write | 0 | 2 | 3 | -1.36 to 54.82 |
| nws3 | write | 0 | 2 | 3 | -1.37 to 54.82 |
| nws4 | write | 0 | 2 | 3 | -1.36 to 54.82 |
| pws1 | write | 0 | 6 | 3 | -90.85 to 2.57 |
| pws2 | write | 0 | 7 | 3 | -90.80 to 2.57 |
| pws3 | write | 0 | 6 | 3 | -90.85 to 2.57 |
| pws4 | write | 0 | 7 | 3 | -90.80 to 2.57 |
| Q | output | 0 | 0 | 0 | -1.41 to 2.61 |
| Q_N | output | 0 | 0 | 0 | -1.41 to 2.61 |

The write-stack nets (nwm, pwm, nws, pws) float between two off devices in three of their eight cases each, 48 cases in all. Their level there lies between 0.3 and 0.7 VDD, and the direction of the current is taken at VDD/2.

Note that a strike on an n+ diffusion collects electrons and draws current out of the net. A push into a net with only n+ diffusion (dns, nwm and nws, up to 54.85 V) and a draw from a net with only p+ diffusion (pwm and pws, down to -90.85 V) follow the direction rule of the probe and not the physics of a strike. The models have no junction breakdown, so these voltages are far outside what the devices would reach.

### Flips of the second revision

All six flips of the second revision came from 6 pC pushed into a reset net at 0 V while Q = 1.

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

The spacing of a pair is the least edge-to-edge distance between any drain of one node and any drain of the other. Pairs that store the same value are the ones a shared hit can flip, and they are kept as far apart as the routing allowed.

| Pair | Stores | Spacing (um) | Pair | Stores | Spacing (um) |
|---|---|---|---|---|---|
| m1, m3 | same | 11.036 | s1, s3 | same | 9.212 |
| m2, m4 | same | 11.390 | s2, s4 | same | 9.350 |
| m1, m2 | opposite | 2.450 | s1, s2 | opposite | 2.440 |
| m1, m4 | opposite | 2.930 | s1, s4 | opposite | 2.930 |
| m2, m3 | opposite | 0.640 | s2, s3 | opposite | 2.460 |
| m3, m4 | opposite | 1.530 | s3, s4 | opposite | 1.050 |

The spacings come from `lib/klayout/nodes.py`, which `tests/nodes.test` compares with case layouts whose spacings are known to 1 nm.

## Area

| Cell | Size (um) | Area (um2) | Devices |
|---|---|---|---|
| dfrbp_dice_1 | 80.64 x 3.78 | 304.82 | 104 |
| sg13g2_dfrbp_1 (kit) | 13.92 x 3.78 | 52.62 | |

dfrbp_dice_1 is 5.8 times the kit's flip-flop. The DICE structure alone roughly doubles the device count of a flip-flop, and the circuit adds a clock inverter a write path, a data gate a master node and the reset inverters for hardness, which gives 104 devices. In the layout each column pays for its pad columns (0.29 um from a pad to Activ on each side, 0.48 um between two pads) and the rings, and the Metal2 routing allows at most seven nets across any column. The figures are from the LEF abstract that `timecell layout` wrote on main at 098d755 and the kit's LEF.
