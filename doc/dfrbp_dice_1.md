# dfrbp_dice_1

dfrbp_dice_1 is a DICE flip-flop that takes D on the rising edge of CLK and has an active-low reset. The master latch stores on m1 to m4 and is transparent while CLK is low. The slave latch stores on s1 to s4 and is transparent while CLK is high. After a load, m1 = m3 = D and s1 = s3 = !D.

Each master node has its own data gate dn1 to dn4 (NAND of D and RESET_B), and nodes 2 and 4 add an inverter (dr2, dr4). Every write path has its own clock inverter (ckm1 to ckm4, cks1 to cks4), so no single internal net opens the write paths of two storage nodes of a holding latch. The slave write paths read m4, slave nodes 1 and 3 through the local inverters sr1 and sr3. Q is driven from s1 and Q_N from s4.

| Port | Direction | Function |
|---|---|---|
| CLK | input | clock, D is taken on the rising edge |
| D | input | data |
| RESET_B | input | reset, active low, sets Q to 0 |
| Q | output | stored value |
| Q_N | output | complement of Q |
| VDD, VSS | supply | 1.2 V and ground |

The storage nodes and every other internal net that a hit can reach are listed in `cells/dfrbp_dice_1/storage.tcl`.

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

With 50 nets in the storage list, a run is 400 cases and 8 reference runs, 408 ngspice runs of one thread each. Both runs below used 6 jobs on the 8-core machine while other work ran beside them. CPU time is the user and system time of the runner and its ngspice runs.

| Netlist | Cases | Flips | Wall time | CPU time |
|---|---|---|---|---|
| `tests/fixtures/dfrbp_dice_1.cir` | 400 | 6 | 259 s | 1374 s |
| CDL of the schematic | 400 | 6 | 201 s | 1198 s |

The first run was

    tclsh tests/cases/dfrbp_dice_1/probe.tcl tests/fixtures/dfrbp_dice_1.cir -jobs 6 -storage build/probe/storage_main.tcl -build build/probe/cir

on dice-probe at 44483df. That branch still carries the storage list of the first circuit revision (sr2 and sr4), so both runs read the list of main at 236b63d (`git show 236b63d:cells/dfrbp_dice_1/storage.tcl`). The second run used the same command on the CDL that `timecell netlist dfrbp_dice_1` wrote from the dice-schem schematic at a8e213d (MD5 1d27bf65d509a4a8758b4825651a1fca). Its 100 devices match those of the .cir one for one, and the two runs print the same case lines. With the lists merged, `make probe JOBS=6` runs the CDL and `make probe PROBE_NETLIST=tests/fixtures/dfrbp_dice_1.cir JOBS=6` the fixture.

### Flips

Every flip comes from charge pushed into a reset net that sits at 0 V while Q = 1.

| Net | Case | Charge (pC) | Hit net peak (V) | Flipped | Storage nodes beyond the rails (V) |
|---|---|---|---|---|---|
| rm2 | high-q1-equal | 6.000 | 34.69 | m1 to m4, s1 to s4 | m2 1.37, m3 -0.43 |
| rm2 | high-q1-opposite | 6.000 | 34.53 | m1 to m4, s1 to s4 | m2 1.39, m3 -0.35 |
| rm4 | high-q1-equal | 6.000 | 34.12 | m1 to m4, s1 to s4 | m1 -0.32 |
| rm4 | high-q1-opposite | 6.000 | 34.09 | m1 to m4, s1 to s4 | m1 -0.29 |
| rs1 | low-q1-equal | 6.000 | 34.63 | s1 to s4 | s1 1.21, s2 -0.33 |
| rs1 | low-q1-opposite | 6.000 | 34.55 | s1 to s4 | s1 1.26, s2 -0.26 |

rm2, rm4 and rs1 join a DICE NMOS to its reset NMOS and carry only n+ diffusion. Nothing clamps such a net when current is pushed in, so it rises to about 34 V. The DICE NMOS then conducts backwards from that net into its drain node (m2, m4 or s1, each at 0 when Q = 1), and its gate node (m3, m1 or s2) is pulled below 0 V through the gate capacitance as the net falls at the end of the pulse. Two nodes of one latch are disturbed at once, and the latch settles at the other state. With CLK high the slave is transparent and follows the master. rs3 takes the same hits without a flip.

Note that a strike on an n+ diffusion collects electrons and draws current out of the net. A push into a net with only n+ diffusion (the reset nets, dns, nwm and nws, up to 54.85 V) and a draw from a net with only p+ diffusion (pwm and pws, down to -90.85 V) follow the direction rule of the probe and not the physics of a strike. The models have no junction breakdown, so these voltages are far outside what the devices would reach.

### Every net

The hit net range spans every case of the net.

| Net | Group | Flips | Cases with another storage node past VDD/2 | Cases with the net between 0.3 and 0.7 VDD | Hit net range (V) |
|---|---|---|---|---|---|
| m1 | master | 0 | 8 | 0 | -1.36 to 2.56 |
| m2 | master | 0 | 8 | 0 | -1.37 to 2.44 |
| m3 | master | 0 | 8 | 0 | -1.36 to 2.56 |
| m4 | master | 0 | 8 | 0 | -1.38 to 2.45 |
| s1 | slave | 0 | 8 | 0 | -1.37 to 2.44 |
| s2 | slave | 0 | 8 | 0 | -1.36 to 2.56 |
| s3 | slave | 0 | 8 | 0 | -1.37 to 2.45 |
| s4 | slave | 0 | 8 | 0 | -1.36 to 2.56 |
| ckm1 | clock | 0 | 1 | 0 | -1.73 to 2.93 |
| ckm2 | clock | 0 | 1 | 0 | -1.73 to 2.93 |
| ckm3 | clock | 0 | 1 | 0 | -1.73 to 2.93 |
| ckm4 | clock | 0 | 1 | 0 | -1.73 to 2.93 |
| cks1 | clock | 0 | 1 | 0 | -1.73 to 2.93 |
| cks2 | clock | 0 | 0 | 0 | -1.73 to 2.93 |
| cks3 | clock | 0 | 1 | 0 | -1.73 to 2.93 |
| cks4 | clock | 0 | 0 | 0 | -1.73 to 2.93 |
| rm2 | reset | 2 | 8 | 0 | 0.00 to 34.69 |
| rm4 | reset | 2 | 8 | 0 | 0.00 to 34.67 |
| rs1 | reset | 2 | 8 | 0 | 0.00 to 34.67 |
| rs3 | reset | 0 | 4 | 0 | 0.00 to 34.65 |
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
| nwm1 | write | 0 | 5 | 3 | -1.37 to 54.83 |
| nwm2 | write | 0 | 5 | 3 | -1.37 to 54.85 |
| nwm3 | write | 0 | 5 | 3 | -1.37 to 54.83 |
| nwm4 | write | 0 | 2 | 3 | -1.37 to 54.85 |
| pwm1 | write | 0 | 6 | 3 | -90.82 to 2.57 |
| pwm2 | write | 0 | 6 | 3 | -90.85 to 2.57 |
| pwm3 | write | 0 | 6 | 3 | -90.82 to 2.57 |
| pwm4 | write | 0 | 6 | 3 | -90.85 to 2.57 |
| nws1 | write | 0 | 2 | 3 | -1.37 to 54.83 |
| nws2 | write | 0 | 2 | 3 | -1.37 to 54.82 |
| nws3 | write | 0 | 2 | 3 | -1.37 to 54.82 |
| nws4 | write | 0 | 2 | 3 | -1.37 to 54.82 |
| pws1 | write | 0 | 6 | 3 | -90.85 to 2.57 |
| pws2 | write | 0 | 7 | 3 | -90.79 to 2.57 |
| pws3 | write | 0 | 6 | 3 | -90.85 to 2.57 |
| pws4 | write | 0 | 7 | 3 | -90.79 to 2.57 |
| Q | output | 0 | 0 | 0 | -1.41 to 2.61 |
| Q_N | output | 0 | 0 | 0 | -1.41 to 2.61 |

The write-stack nets (nwm, pwm, nws, pws) float between two off devices in three of their eight cases each, 48 cases in all. Their level there lies between 0.3 and 0.7 VDD, and the direction of the current is taken at VDD/2.
