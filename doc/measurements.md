# Measurements

Every figure here comes from `make measure` on the sources of commit 1816205, run on 2026-12-20 on the 8-core development machine (4 min 5 s of wall time, 16.7 core-min). It runs `timecell measure` for each configured cell at the two locked corners, tt (1.2 V, 25 C) and ss (1.08 V, 125 C). Both the cell and its kit reference are simulated on the netlist that `signoff extract` wrote from their layouts, with the same bench, so the two columns are comparable. Areas are from the abstracts: ours from the LEF that `timecell layout` wrote, the kit's from its LEF.

## Benches

Each delay bench drives A with an ideal linear ramp, 0 to 100 % of VDD in 50 ps. Delays are taken from 50 % of the input to 50 % of the output. The energy is the charge drawn from the cell's own supply over one rise and one fall of the input, times VDD, less the leakage of each input state over its 1000 ps of the window.

| Cell | Load on the output |
|---|---|
| tdc_dly_1 | the next tdc_dly_1 and the D pin of a dfrbp_dice_1, CLK low, RESET_B high |
| inv_gr_4 | the CLK pins of four dfrbp_dice_1, two with D low and two with D high, reset before the first edge |
| dco_stage_1 | the next dco_stage_1 at the same trim code, its output open |

The registers are the extracted dfrbp_dice_1, as each tap and each STOP inverter sits in the TDC line, and they run from a supply of their own, so a stage's energy holds the charge that the register's pin draws and none of the register's internal switching. The kit references drive the same registers. Until 1816205 the benches took the register as 3.1 fF on D and 5.6 fF on each CLK, twice the kit flip-flop's Liberty capacitances; the drawn register draws 26.7 fF through D and 64.4 fF through CLK at tt (dfrbp_dice_1 beside sg13g2_dfrbp_1, below). The earlier figures are in the notes at the end.

## Delay cells at tt

| Figure | tdc_dly_1 | sg13g2_buf_1 | inv_gr_4 | sg13g2_inv_4 | dco_stage_1, code 0 | sg13g2_inv_1 |
|---|---|---|---|---|---|---|
| delay_rise_ps | 109.9 | 97.87 | 172.4 | 171.0 | 50.82 | 27.13 |
| delay_fall_ps | 102.4 | 95.21 | 171.8 | 153.4 | 45.47 | 25.42 |
| mismatch_ps | 7.45 | 2.66 | 0.59 | 17.65 | 5.35 | 1.71 |
| mismatch_pct | 7.02 | 2.76 | 0.34 | 10.88 | 11.12 | 6.50 |
| vdd_sensitivity_pct (% per %) | -1.77 | -1.71 | -1.67 | -1.66 | -1.56 | -1.21 |
| energy_fj | 51.85 | 52.82 | 744.8 | 746.8 | 20.07 | 7.68 |
| area_um2 | 16.33 | 7.26 | 19.96 | 10.89 | 38.10 | 5.44 |

## Delay cells at ss

| Figure | tdc_dly_1 | sg13g2_buf_1 | inv_gr_4 | sg13g2_inv_4 | dco_stage_1, code 0 | sg13g2_inv_1 |
|---|---|---|---|---|---|---|
| delay_rise_ps | 168.6 | 148.4 | 243.1 | 242.3 | 72.75 | 35.75 |
| delay_fall_ps | 152.6 | 141.0 | 291.8 | 256.9 | 68.05 | 33.45 |
| mismatch_ps | 16.03 | 7.47 | 48.71 | 14.58 | 4.69 | 2.30 |
| mismatch_pct | 9.98 | 5.16 | 18.21 | 5.84 | 6.66 | 6.65 |
| vdd_sensitivity_pct (% per %) | -1.89 | -1.79 | -2.09 | -2.01 | -1.87 | -1.47 |
| energy_fj | 34.49 | 35.30 | 542.5 | 546.2 | 16.24 | 6.26 |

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

- The plain run (41.5 ns) clocks a main register every 4 ns, with D changing 0.6 ns after each falling CLK edge: CLK-to-Q and the 20-80 % transition of Q at the third and fourth edges, RESET_B-to-Q with CLK low and with CLK high, and the energy. Beside it, two leakage registers sit with CLK low, RESET_B high and D equal to Q, one holding Q = 0 and one Q = 1.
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
| clk_q_rise_ps | 328.2 | 187.7 | 1.75 |
| clk_q_fall_ps | 359.3 | 185.5 | 1.94 |
| q_trans_rise_ps | 75.67 | 50.89 | 1.49 |
| q_trans_fall_ps | 74.77 | 40.24 | 1.86 |
| setup_rise_ps | 553.3 | 162.3 | 3.41 |
| setup_fall_ps | 577.9 | 148.6 | 3.89 |
| hold_rise_ps | -293.0 | -22.27 | |
| hold_fall_ps | -419.5 | -34.57 | |
| reset_q_clk_low_ps | 517.2 | 242.1 | 2.14 |
| reset_q_clk_high_ps | 966.0 | 253.0 | 3.82 |
| clk_charge_ff | 64.38 | 3.30 | 19.5 |
| d_charge_ff | 26.68 | 2.06 | 13.0 |
| energy_toggle_fj | 300.0 | 72.85 | 4.12 |
| energy_const_fj | 116.1 | 26.66 | 4.36 |
| leak_q0_nw | 0.742 | 0.430 | 1.73 |
| leak_q1_nw | 0.771 | 0.524 | 1.47 |
| area_um2 | 304.8 | 52.62 | 5.79 |

### At ss

| Figure | dfrbp_dice_1 | sg13g2_dfrbp_1 | ratio |
|---|---|---|---|
| clk_q_rise_ps | 532.9 | 292.7 | 1.82 |
| clk_q_fall_ps | 585.7 | 295.1 | 1.98 |
| q_trans_rise_ps | 119.1 | 78.50 | 1.52 |
| q_trans_fall_ps | 123.2 | 65.24 | 1.89 |
| setup_rise_ps | 933.4 | 277.1 | 3.37 |
| setup_fall_ps | 947.1 | 244.3 | 3.88 |
| hold_rise_ps | -438.9 | -24.02 | |
| hold_fall_ps | -565.4 | -46.88 | |
| reset_q_clk_low_ps | 879.3 | 391.2 | 2.25 |
| reset_q_clk_high_ps | 1704 | 403.2 | 4.23 |
| clk_charge_ff | 63.48 | 3.20 | 19.9 |
| d_charge_ff | 26.47 | 2.00 | 13.3 |
| energy_toggle_fj | 240.3 | 58.85 | 4.08 |
| energy_const_fj | 94.97 | 21.53 | 4.41 |
| leak_q0_nw | 3.686 | 2.352 | 1.57 |
| leak_q1_nw | 3.920 | 2.887 | 1.36 |
| area_um2 | 304.8 | 52.62 | 5.79 |

- The CLK pin draws 20 times the kit's charge and D 13 times: CLK drives the eight clock inverters of the write paths, and D the four data gates of the master. These are the loads under the delay stages above.
- Setup is 3.4 to 3.9 times the kit's and hold is 300 to 570 ps negative: D reaches the master nodes only through a data gate and a clocked inverter, so the capture window sits about 0.5 ns before the edge. The window (setup plus hold) is 260 ps for D rising and 158 ps for D falling at tt, against 140 ps and 114 ps for the kit.
- Reset with CLK high takes 966 ps at tt against 517 ps with CLK low. With CLK high the slave is transparent and its four write paths read m4, so its reset devices pull against them until m4 has reset too; no run here separates the two.
- Energy is 4.1 to 4.4 times the kit's. With D constant the clock alone costs 116 fJ a cycle at tt, 39 % of a toggling cycle. Leakage is 1.4 to 1.7 times the kit's.
- The kit's Liberty (typical, 1.2 V, 25 C) gives 2.80 fF on CLK, 1.55 fF on D, setup 112 and 115 ps and hold -56 and -32 ps at its smallest slews (18.6 ps). The bench reads 3.30 fF and 2.06 fF, which hold the Miller charge of the pins' first stages, and setup 162 and 149 ps, hold -22 and -35 ps, with 30 ps (20-80 %) input slews and the 10 % push-out.

## Against the specification

| Row | Limit | tt | ss |
|---|---|---|---|
| tdc_dly_mismatch | at most 3 % | 7.02 %, missed | 9.98 %, missed |
| clock_inverter_mismatch | at most 10 % | 0.34 % | 18.21 %, missed |
| dco_trim_monotonic | 1 | 1 | 1 |
| dco_trim_step | at most 20 % | 1.14 % | 1.14 % |

The two missed rows stand in `signoff/pending` with these figures. Signoff's spec check simulates the same benches, and in its run on the same build it read the same values: 7.0157 % and 9.9821 % for tdc_dly_mismatch, 0.34087 % and 18.213 % for clock_inverter_mismatch.

## Second methods

`tests/register.test` holds the search against stand-in pass functions (a threshold at and just inside each bracket end, one just past the high end, none in the bracket), the worse of two edges in both orders, failed, missing, garbled and doubled trial figures, and two checks that compare with something other than the bench:

- A stand-in register of ideal elements (`tests/cases/measure/standins.tcl`) whose every figure follows from its elements: CLK-to-Q 156.9 ps, transition 13.9 ps, pin charges 7 and 5 fF, toggling energy 24.48 fJ, leakage 1.2 and 1.8 nW, setup 100 ps and hold -100 ps. The whole bench and search read them within 1.5 ps, 1 ps, 0.05 fF, 0.1 fJ and 0.01 nW, and setup and hold within 6 ps, because the bench's 10 ps largest step moves the stand-in's sharp capture. A stand-in with a slower fall and one with a slower rise give the worse CLK-to-Q from each edge; one that never captures fails the run.
- On the extracted dfrbp_dice_1 at tt, against the figures of the measure run: a plain deck of its own (`tests/cases/measure/capture_dfrbp.sp`) 5 ps inside each setup and hold captures in time and 5 ps outside does not, judged by Q's level at 1.1 times the CLK-to-Q after the edge; and a DC operating point with `.nodeset` gives both leakages within 3 %.

## Notes

- Before 1816205 the delay benches loaded each tap with 3.1 fF and each STOP inverter with 4 x 5.6 fF. On 7d641e2 tdc_dly_1 then read 70.80 and 71.16 ps with a mismatch of 0.50 % at tt and 0.20 % at ss, and inv_gr_4 36.40 and 34.69 ps, 4.80 % at tt and 1.58 % at ss. With the drawn register's pins the stage is 1.5 times slower and misses its 3 % at both corners; the kit's sg13g2_buf_1 on the same load reads 2.76 % and 5.16 %. The clock inverter carries 256 fF and holds 0.34 % at tt but 18.2 % at ss, where its fall is 292 ps against a rise of 243 ps; sg13g2_inv_4 on the same load moves the same way, from 10.9 % rise-heavy at tt to 5.8 % fall-heavy at ss. Both rows wait for the lighter register of the fourth revision.
- tdc_dly_1 met its mismatch only after its output PMOS went from 1.12 um to 1.00 um (two fingers). At 1.12 um (the layout of commit b4c39c1) the same bench, with the 3.1 fF load, read 4.8 % at tt through `timecell measure` and 4.2 % at ss in a plain ngspice run of the deck.
- tdc_dly_1 is 8 to 14 % slower than sg13g2_buf_1 on the same load, at 2.25 times its area. inv_gr_4 switches within 1 % of sg13g2_inv_4 rising and 12 to 14 % slower falling, at 1.83 times its area.
- At code 0 dco_stage_1 is about twice as slow as sg13g2_inv_1 and takes 2.6 times its energy. Most of that is the varactors, which load Y even with the trim inputs low. The same bench at tt on the extracted netlist with the seven varactor fingers deleted (commit 7d641e2, one run) gave 35.3 ps rise, 32.5 ps fall and 11.9 fJ. The kit cell has no trim, so this is the cost of the trim rather than of the rings. The area is 7 times the kit's, and the varactors take 6.4 um of the 10.08 um width.
- At code 0 dco_stage_1 rises 11 % slower than it falls at tt, against 6.5 % for sg13g2_inv_1, whose transistors have the same ratio. Without the varactors the run above gave 8.5 %. No row of the specification bounds it, and in a ring only the sum of the two delays counts.
