# Measurements

Every figure here comes from `make measure JOBS=8` on commit 8b7b2b5 (its eight measure runs, after `make cells`), run on 2026-12-20 on the 8-core development machine (4 min 23 s of wall time, 19.3 core-min). It runs `timecell measure` for each configured cell at the two locked corners, tt (1.2 V, 25 C) and ss (1.08 V, 125 C). Both the cell and its kit reference are simulated on the netlist that `signoff extract` wrote from their layouts, with the same bench, so the two columns are comparable. Areas are from the abstracts: ours from the LEF that `timecell layout` wrote, the kit's from its LEF.

## Benches

Each delay bench drives A with an ideal linear ramp, 0 to 100 % of VDD in 50 ps. Delays are taken from 50 % of the input to 50 % of the output. The energy is the charge drawn from the cell's own supply over one rise and one fall of the input, times VDD, less the leakage of each input state over its 1000 ps of the window. That leakage is the current of the cell's own supply at an operating point of the state, with the registers of the load in reset, because the current into a register's pins depends on what it stores.

| Cell | Load on the output |
|---|---|
| tdc_dly_1 | the next tdc_dly_1 and the D pin of a dfrbp_dice_1, CLK low, RESET_B high |
| inv_gr_4 | the CLK pins of four dfrbp_dice_1, two with D low and two with D high, reset before the first edge |
| dco_stage_1 | the next dco_stage_1 at the same trim code, its output open |

The registers are the extracted dfrbp_dice_1, as each tap and each STOP inverter sits in the TDC line, and they run from a supply of their own, so a stage's energy holds the charge that the register's pin draws and none of the register's internal switching. The kit references drive the same registers. Until 1816205 the benches took the register as 3.1 fF on D and 5.6 fF on each CLK, twice the kit flip-flop's Liberty capacitances. The third revision of the register drew 26.7 fF through D and 64.4 fF through CLK at tt, and the fourth draws 21.3 fF and 29.4 fF (dfrbp_dice_1 beside sg13g2_dfrbp_1, below). The earlier figures are in the notes at the end.

## Delay cells at tt

| Figure | tdc_dly_1 | sg13g2_buf_1 | inv_gr_4 | sg13g2_inv_4 | dco_stage_1, code 0 | sg13g2_inv_1 |
|---|---|---|---|---|---|---|
| delay_rise_ps | 105.3 | 93.83 | 97.44 | 96.53 | 50.82 | 27.13 |
| delay_fall_ps | 98.76 | 91.69 | 87.75 | 79.39 | 45.47 | 25.42 |
| mismatch_ps | 6.52 | 2.14 | 9.69 | 17.14 | 5.35 | 1.71 |
| mismatch_pct | 6.39 | 2.30 | 10.47 | 19.49 | 11.12 | 6.50 |
| vdd_sensitivity_pct (% per %) | -1.79 | -1.73 | -1.63 | -1.60 | -1.56 | -1.21 |
| energy_fj | 45.66 | 46.32 | 192.5 | 193.2 | 20.07 | 7.68 |
| area_um2 | 16.33 | 7.26 | 19.96 | 10.89 | 38.10 | 5.44 |

## Delay cells at ss

| Figure | tdc_dly_1 | sg13g2_buf_1 | inv_gr_4 | sg13g2_inv_4 | dco_stage_1, code 0 | sg13g2_inv_1 |
|---|---|---|---|---|---|---|
| delay_rise_ps | 161.4 | 142.2 | 145.0 | 143.6 | 72.75 | 35.75 |
| delay_fall_ps | 146.9 | 135.4 | 137.7 | 122.7 | 68.05 | 33.45 |
| mismatch_ps | 14.58 | 6.74 | 7.31 | 20.94 | 4.69 | 2.30 |
| mismatch_pct | 9.46 | 4.85 | 5.17 | 15.73 | 6.66 | 6.65 |
| vdd_sensitivity_pct (% per %) | -1.95 | -1.85 | -2.01 | -1.94 | -1.87 | -1.47 |
| energy_fj | 35.59 | 36.38 | 162.1 | 162.7 | 16.24 | 6.26 |

## Trim of dco_stage_1

The delay is the mean of rise and fall at each trim code. The unit step is the delay that code 7 adds, over 7.

| Code | tt (ps) | ss (ps) |
|---|---|---|
| 0 | 48.15 | 70.40 |
| 1 | 51.50 | 75.21 |
| 2 | 54.84 | 80.00 |
| 3 | 58.17 | 84.78 |
| 4 | 61.49 | 89.54 |
| 5 | 64.82 | 94.31 |
| 6 | 68.13 | 99.06 |
| 7 | 71.44 | 103.8 |
| unit step | 3.33 | 4.77 |
| trim_step_error_pct | 1.14 | 1.14 |
| trim_monotonic | 1 | 1 |

## dfrbp_dice_1 beside sg13g2_dfrbp_1

`benches/dfrbp_dice_1.sp` is a register bench: it sets the trial parameters, and `timecell measure` runs it in two parts, chosen by the deck's `.if` on `trials`. Every input is a 50 ps linear ramp, and Q and Q_N carry 10 fF each. The kit flip-flop runs the same deck, pins matched by name.

- The plain run (46.5 ns) clocks a main register every 4 ns, with D changing 0.6 ns after each falling CLK edge: CLK-to-Q and the 20-80 % transition of Q at the third and fourth edges, RESET_B-to-Q with CLK low and with CLK high, and the energy. Each reset starts from a settled Q = 1 and lasts until Q has cleared: `timecell measure` fails unless Q stands above 90 % of VDD where RESET_B falls through 90 % and below 10 % where it rises through 10 %. Beside it, two leakage registers sit with CLK low, RESET_B high and D equal to Q, one holding Q = 0 and one Q = 1.
- The trial runs (6 ns) hold four trial registers alone, one a trial: setup with D rising and falling before the CLK edge at 4 ns, and hold with D rising and falling after it. A trial captures in time when Q crosses 50 % no later than 1.1 times the plain run's CLK-to-Q of that edge and stands past 90 % or 10 % of VDD at 5.9 ns. The search checks that every trial captures at its bracket's high end and fails at its low end, then bisects all four together, 10 steps, to 2 ps (setup from -200 to 1200 ps, hold from -1200 to 600 ps), and reports the least time that captured. A run that fails its plain measures, or a bracket end on the wrong side, fails the command.

| Figure | Unit | Definition |
|---|---|---|
| clk_q_rise_ps, clk_q_fall_ps | ps | CLK 50 % to Q 50 %, for Q rising and falling |
| q_trans_rise_ps, q_trans_fall_ps | ps | Q 20 % to 80 %, the kit Liberty's slew thresholds |
| setup_rise_ps, setup_fall_ps | ps | least time from D 50 % to the CLK edge at which the capture is in time, D rising and falling |
| hold_rise_ps, hold_fall_ps | ps | least time from the CLK edge to the D edge that leaves the earlier capture in time, D rising and falling; negative when D may change before the edge |
| reset_q_clk_low_ps, reset_q_clk_high_ps | ps | RESET_B 50 % falling to Q 50 % falling, CLK low and CLK high |
| clk_charge_ff | fF | charge into CLK over its rising edge, over VDD |
| d_charge_ff | fF | charge into D over its rising edge with CLK low, over VDD |
| energy_toggle_fj | fJ | charge from VDD over two cycles with D toggling, plus the charge into CLK on each rising edge, times VDD, over two; leakage is not taken off |
| energy_const_fj | fJ | the same over one cycle with Q = 0 and one with Q = 1, D constant, over two |
| leak_q0_nw, leak_q1_nw | nW | VDD times the supply current of a register holding Q = 0 or 1, CLK low and D equal to Q, read 0.5 ns after its operating point |
| clk_q_ps, setup_ps, hold_ps | ps | the worse, the greater, of the two edges |

A window after a clock edge does not give the leakage: the floating stack nodes of either register still settle tens of ns later, and the kit flip-flop drew 4 to 6 nA 1.5 to 3 ns after its last edge against 0.36 to 0.44 nA at its operating point (tt; runs of the bench's first form, before 958c20e, outside the repository, with Gear integration so that the trapezoid's ringing did not hide the current; it was still 0.56 nA 160 ns on). So `timecell measure` sets each leakage register's storage nodes with `.ic` from the cell's storage list (ours for the kit cell, `benches/qcrit/sg13g2_dfrbp_1.storage.tcl`) and checks that Q sits at the state meant.

### At tt

| Figure | dfrbp_dice_1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|
| clk_q_rise_ps | 465.5 | 187.7 | 2.48 |
| clk_q_fall_ps | 698.6 | 185.5 | 3.77 |
| q_trans_rise_ps | 134.8 | 50.89 | 2.65 |
| q_trans_fall_ps | 99.84 | 40.24 | 2.48 |
| setup_rise_ps | 684.6 | 162.3 | 4.22 |
| setup_fall_ps | 516.4 | 148.6 | 3.47 |
| hold_rise_ps | -213.9 | -22.27 |  |
| hold_fall_ps | -213.9 | -34.57 |  |
| reset_q_clk_low_ps | 625.5 | 242.1 | 2.58 |
| reset_q_clk_high_ps | 860.1 | 253.2 | 3.40 |
| clk_charge_ff | 29.38 | 3.299 | 8.90 |
| d_charge_ff | 21.27 | 2.056 | 10.35 |
| energy_toggle_fj | 256.5 | 72.85 | 3.52 |
| energy_const_fj | 60.93 | 26.66 | 2.29 |
| leak_q0_nw | 0.4561 | 0.43 | 1.06 |
| leak_q1_nw | 0.6023 | 0.524 | 1.15 |
| area_um2 | 168.7 | 52.62 | 3.21 |

### At ss

| Figure | dfrbp_dice_1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|
| clk_q_rise_ps | 850.3 | 292.7 | 2.90 |
| clk_q_fall_ps | 1206 | 295.1 | 4.08 |
| q_trans_rise_ps | 220.9 | 78.5 | 2.81 |
| q_trans_fall_ps | 164.5 | 65.24 | 2.52 |
| setup_rise_ps | 1067 | 277.1 | 3.85 |
| setup_fall_ps | 848.6 | 244.3 | 3.47 |
| hold_rise_ps | -363.3 | -24.02 |  |
| hold_fall_ps | -326.4 | -46.88 |  |
| reset_q_clk_low_ps | 904.3 | 391.2 | 2.31 |
| reset_q_clk_high_ps | 1293 | 403.8 | 3.20 |
| clk_charge_ff | 29.27 | 3.195 | 9.16 |
| d_charge_ff | 21.08 | 1.998 | 10.55 |
| energy_toggle_fj | 212.1 | 58.85 | 3.61 |
| energy_const_fj | 49.65 | 21.53 | 2.31 |
| leak_q0_nw | 1.702 | 2.352 | 0.72 |
| leak_q1_nw | 3.042 | 2.887 | 1.05 |
| area_um2 | 168.7 | 52.62 | 3.21 |

- The CLK pin draws 8.9 times the kit's charge and D 10 times. The fourth revision has four clock inverters and one data gate where the third had eight and four, but most of both charges is now the wiring of CLK and D across the 44.64 um cell (the notes dfrbp_dice_1, Where the delay goes).
- CLK-to-Q is 2.5 to 3.8 times the kit's at tt and setup 3.5 to 4.2 times, both worse than the third revision's. The slave pulls its nodes down only, so a node that rises follows through one 0.30 um DICE PMOS, and s1, which drives Q, and m1 carry the most wiring. Hold is 214 ps negative at tt.
- Reset takes 625.5 ps with CLK low and 860.1 ps with CLK high at tt, and 904.3 and 1293 ps at ss, 2.3 to 3.4 times the kit's.
- Energy is 3.5 times the kit's with D toggling and 2.3 times with D constant. Leakage is within 15 % of the kit's at tt, and at ss 0.72 and 1.05 times.
- The kit's Liberty (typical, 1.2 V, 25 C) gives 2.80 fF on CLK, 1.55 fF on D, setup 112 and 115 ps and hold -56 and -32 ps at its smallest slews (18.6 ps). The bench reads 3.30 fF and 2.06 fF, which hold the Miller charge of the pins' first stages, and setup 162 and 149 ps, hold -22 and -35 ps, with 30 ps (20-80 %) input slews and the 10 % push-out.

## Against the specification

| Row | Limit | tt | ss |
|---|---|---|---|
| tdc_dly_mismatch | at most 3 % | 6.39 %, missed | 9.46 %, missed |
| clock_inverter_mismatch | at most 10 % | 10.47 %, missed | 5.17 % |
| dco_trim_monotonic | 1 | 1 | 1 |
| dco_trim_step | at most 20 % | 1.14 % | 1.14 % |

The two missed rows stand in `signoff/pending` with these figures. Signoff's spec check simulates the same benches, and in the run of `make test` on faf9191 it read the same values: 6.3914 % and 9.4618 % for tdc_dly_mismatch, 10.466 % and 5.1671 % for clock_inverter_mismatch.

## Second methods

`tests/register.test` holds the search against stand-in pass functions (a threshold at and just inside each bracket end, one just past the high end, none in the bracket), the worse of two edges in both orders, failed, missing, garbled and doubled trial figures, reset levels just inside and just past 90 % and 10 % of VDD, and checks that compare with something other than the bench:

- A stand-in register of ideal elements (`tests/cases/measure/standins.tcl`) whose every figure follows from its elements: CLK-to-Q 156.9 ps, transition 13.9 ps, pin charges 7 and 5 fF, toggling energy 24.48 fJ, leakage 1.2 and 1.8 nW, setup 100 ps and hold -100 ps. The whole bench and search read them within 1.5 ps, 1 ps, 0.05 fF, 0.1 fJ and 0.01 nW, and setup and hold within 6 ps, because the bench's 10 ps largest step moves the stand-in's sharp capture. A stand-in with a slower fall and one with a slower rise give the worse CLK-to-Q from each edge; one that never captures fails the run.
- On the extracted dfrbp_dice_1 at tt, against the figures of the measure run: a plain deck of its own (`tests/cases/measure/capture_dfrbp.sp`) 5 ps inside each setup and hold captures in time and 5 ps outside does not, judged by Q's level at 1.1 times the CLK-to-Q after the edge; and a DC operating point with `.nodeset` gives both leakages within 3 %.
- On the extracted dfrbp_dice_1 at ss, the plain run with measures of its own reads Q where RESET_B falls through 90 % at each reset (`register-7.4`), and Q must stand above 90 % of VDD there.

`tests/measure.test` compares the leakage that each delay bench takes off its energy, ours and the kit references', at tt and ss, with the current of the switching copy at the DC operating point of the same deck, every source held at its level 10 ps before the edge that ends the state and every register's RESET_B tied low (`measure-8.*`, within 2 %).

## Notes

- Before 1816205 the delay benches loaded each tap with 3.1 fF and each STOP inverter with 4 x 5.6 fF. On 7d641e2 tdc_dly_1 then read 70.80 and 71.16 ps with a mismatch of 0.50 % at tt and 0.20 % at ss, and inv_gr_4 36.40 and 34.69 ps, 4.80 % at tt and 1.58 % at ss. With the third revision's pins (`make measure` on 1816205) tdc_dly_1 read 7.02 % at tt and 9.98 % at ss, and inv_gr_4, carrying 256 fF, 0.34 % at tt and 18.21 % at ss. With the fourth revision's lighter pins tdc_dly_1 reads 6.39 % and 9.46 % and still misses its 3 % at both corners; the kit's sg13g2_buf_1 on the same load reads 2.30 % and 4.85 %. inv_gr_4 now rises slower than it falls at both corners, 10.47 % apart at tt, just past its 10 %, and 5.17 % at ss; sg13g2_inv_4 on the same load reads 19.49 % and 15.73 %.
- tdc_dly_1 met its mismatch only after its output PMOS went from 1.12 um to 1.00 um (two fingers). At 1.12 um (the layout of commit b4c39c1) the same bench, with the 3.1 fF load, read 4.8 % at tt through `timecell measure` and 4.2 % at ss in a plain ngspice run of the deck.
- tdc_dly_1 is 8 to 14 % slower than sg13g2_buf_1 on the same load, at 2.25 times its area. inv_gr_4 switches within 1 % of sg13g2_inv_4 rising and 11 to 12 % slower falling, at 1.83 times its area.
- At code 0 dco_stage_1 is about twice as slow as sg13g2_inv_1 and takes 2.6 times its energy. Most of that is the varactors, which load Y even with the trim inputs low. The same bench at tt on the extracted netlist with the seven varactor fingers deleted (commit 7d641e2, one run) gave 35.3 ps rise, 32.5 ps fall and 11.9 fJ. The kit cell has no trim, so this is the cost of the trim rather than of the rings. The area is 7 times the kit's, and the varactors take 6.4 um of the 10.08 um width.
- At code 0 dco_stage_1 rises 11 % slower than it falls at tt, against 6.5 % for sg13g2_inv_1, whose transistors have the same ratio. Without the varactors the run above gave 8.5 %. No row of the specification bounds it, and in a ring only the sum of the two delays counts.
