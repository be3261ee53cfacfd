dfrbp_dice_1: CLK-to-Q, Q transition, setup and hold trials, reset, pin charge, energy and leakage

* STANDALONE CORNER
* timecell measure puts its own corner and netlists in place of these lines;
* signoff does not run this bench
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/dfrbp_dice_1.spice
.param vdd=1.2

* STIMULUS AND LOAD
* Every input is an ideal linear ramp, 0 to 100 % in 50 ps; an edge's time is
* its 50 % point. Q and Q_N carry 10 fF each. Pins are matched by name, so the
* same deck serves the kit's sg13g2_dfrbp_1.
.param ramp=50p cq=10f

* RUNS AND SEARCH
* With trials=0 the deck is the plain run: the main and leakage registers,
* to tstop. With trials=1 it holds the four trial registers alone, run to
* trial_stop. ts_rise and ts_fall put a setup trial's D edge that long
* before the CLK edge at 4 ns, th_rise and th_fall a hold trial's that long
* after it. timecell measure bisects them between the bracket ends below.
* Every end keeps the D edge after 2.6 ns, when the hold trials set D for
* their capture, and before 5.9 ns, when Q is read; the hold bracket reaches
* 1.2 ns before the edge because dfrbp_dice_1 passes D to its master late.
* The trial times here are the high ends, at which every trial captures.
.param trials=0
.param ts_rise=1200p ts_fall=1200p th_rise=600p th_fall=600p
.param setup_lo=-200p setup_hi=1200p hold_lo=-1200p hold_hi=600p
.param tstop=46.5n trial_stop=6n

.if (trials == 0)

* MAIN REGISTER
* Its own supply, CLK and D sources, so that their charges are its own.
* CLK rises at 2, 6, ... 26 ns and at 38 ns and falls 2 ns later (at 46 ns
* the last time). D changes 0.6 ns after a falling CLK edge.
*   2 ns       D = 1 since 1 ns, Q rises (first capture after reset)
*   6 ns       D = 0, Q falls
*  10 ns       D = 1, Q rises: CLK-to-Q and transition for Q rising
*  14 ns       D = 0, Q falls: the same for Q falling
*              8.4 to 16.4 ns: two cycles with D toggling
*  18 ns       D = 0, Q = 0: one cycle with D constant, 16.4 to 20.4 ns
*  22 ns       D = 1 since 20.6 ns, Q rises
*  26 ns       D = 1, Q = 1: one cycle with D constant, 24.4 to 28.4 ns
*  31.5 ns     RESET_B falls with CLK low, Q falls; RESET_B rises at 33 ns
*  33.5 ns     D falls
*  38 ns       D = 1 since 37 ns, Q rises
*  42 ns       RESET_B falls with CLK high, Q falls; RESET_B rises at 45 ns
Vff vff 0 {vdd}
Vclk clk 0 pwl(0 0
+ {2n-ramp/2} 0 {2n+ramp/2} {vdd} {4n-ramp/2} {vdd} {4n+ramp/2} 0
+ {6n-ramp/2} 0 {6n+ramp/2} {vdd} {8n-ramp/2} {vdd} {8n+ramp/2} 0
+ {10n-ramp/2} 0 {10n+ramp/2} {vdd} {12n-ramp/2} {vdd} {12n+ramp/2} 0
+ {14n-ramp/2} 0 {14n+ramp/2} {vdd} {16n-ramp/2} {vdd} {16n+ramp/2} 0
+ {18n-ramp/2} 0 {18n+ramp/2} {vdd} {20n-ramp/2} {vdd} {20n+ramp/2} 0
+ {22n-ramp/2} 0 {22n+ramp/2} {vdd} {24n-ramp/2} {vdd} {24n+ramp/2} 0
+ {26n-ramp/2} 0 {26n+ramp/2} {vdd} {28n-ramp/2} {vdd} {28n+ramp/2} 0
+ {38n-ramp/2} 0 {38n+ramp/2} {vdd} {46n-ramp/2} {vdd} {46n+ramp/2} 0)
Vd d 0 pwl(0 0
+ {1n-ramp/2} 0 {1n+ramp/2} {vdd}
+ {4.6n-ramp/2} {vdd} {4.6n+ramp/2} 0
+ {8.6n-ramp/2} 0 {8.6n+ramp/2} {vdd}
+ {12.6n-ramp/2} {vdd} {12.6n+ramp/2} 0
+ {20.6n-ramp/2} 0 {20.6n+ramp/2} {vdd}
+ {33.5n-ramp/2} {vdd} {33.5n+ramp/2} 0
+ {37n-ramp/2} 0 {37n+ramp/2} {vdd})
Vrb rb 0 pwl(0 0
+ {0.5n-ramp/2} 0 {0.5n+ramp/2} {vdd}
+ {31.5n-ramp/2} {vdd} {31.5n+ramp/2} 0 {33n-ramp/2} 0 {33n+ramp/2} {vdd}
+ {42n-ramp/2} {vdd} {42n+ramp/2} 0 {45n-ramp/2} 0 {45n+ramp/2} {vdd})
Xff clk d rb q qn vff 0 dfrbp_dice_1
Cq q 0 {cq}
Cqn qn 0 {cq}

* LEAKAGE REGISTERS
* CLK low, RESET_B high and D equal to Q, never switched. xlk0 holds Q = 0
* and xlk1 Q = 1: timecell measure sets their storage nodes with .ic from
* the cell's storage list, so the operating point that starts the transient
* holds each state, and reads each supply's current at 0.5 ns, after the
* nodes are let go. Run on its own, the deck has no .ic and the two
* registers hold whatever state the operating point finds. A window after
* the main register's last clock would not do: its floating stack nodes
* still settle for tens of ns.
Vlk0 vlk0 0 {vdd}
Vlk1 vlk1 0 {vdd}
Vhigh high 0 {vdd}
Xlk0 0 0 high qlk0 qnlk0 vlk0 0 dfrbp_dice_1
Xlk1 0 high high qlk1 qnlk1 vlk1 0 dfrbp_dice_1
Cqlk0 qlk0 0 {cq}
Cqnlk0 qnlk0 0 {cq}
Cqlk1 qlk1 0 {cq}
Cqnlk1 qnlk1 0 {cq}

.else

* TRIAL REGISTERS
* One supply, CLK and RESET_B for the four, each with its own D. RESET_B
* rises at 0.2 ns; CLK rises at 1.5 and 4 ns and falls 1 ns and 2 ns later.
*   sr  Q = 0, D rises ts_rise before 4 ns: Q must rise
*   sf  D = 1 since 0 (Q = 1), D falls ts_fall before 4 ns: Q must fall
*   hr  D = 1 since 0, falls at 2.6 ns (Q falls at 4 ns), rises th_rise after 4 ns: Q must stay 0
*   hf  D = 0 until 2.6 ns (Q rises at 4 ns), falls th_fall after 4 ns: Q must stay 1
Vtr vtr 0 {vdd}
Vclkt clkt 0 pwl(0 0
+ {1.5n-ramp/2} 0 {1.5n+ramp/2} {vdd} {2.5n-ramp/2} {vdd} {2.5n+ramp/2} 0
+ {4n-ramp/2} 0 {4n+ramp/2} {vdd} {6n-ramp/2} {vdd} {6n+ramp/2} 0)
Vrbt rbt 0 pwl(0 0 {0.2n-ramp/2} 0 {0.2n+ramp/2} {vdd})
Vdsr dsr 0 pwl(0 0 {4n-ts_rise-ramp/2} 0 {4n-ts_rise+ramp/2} {vdd})
Vdsf dsf 0 pwl(0 {vdd} {4n-ts_fall-ramp/2} {vdd} {4n-ts_fall+ramp/2} 0)
Vdhr dhr 0 pwl(0 {vdd} {2.6n-ramp/2} {vdd} {2.6n+ramp/2} 0
+ {4n+th_rise-ramp/2} 0 {4n+th_rise+ramp/2} {vdd})
Vdhf dhf 0 pwl(0 0 {2.6n-ramp/2} 0 {2.6n+ramp/2} {vdd} {4n+th_fall-ramp/2} {vdd} {4n+th_fall+ramp/2} 0)
Xsr clkt dsr rbt qsr qnsr vtr 0 dfrbp_dice_1
Xsf clkt dsf rbt qsf qnsf vtr 0 dfrbp_dice_1
Xhr clkt dhr rbt qhr qnhr vtr 0 dfrbp_dice_1
Xhf clkt dhf rbt qhf qnhf vtr 0 dfrbp_dice_1
Cqsr qsr 0 {cq}
Cqnsr qnsr 0 {cq}
Cqsf qsf 0 {cq}
Cqnsf qnsf 0 {cq}
Cqhr qhr 0 {cq}
Cqnhr qnhr 0 {cq}
Cqhf qhf 0 {cq}
Cqnhf qnhf 0 {cq}

.endif

.tran 10p {tstop}

* CLK-TO-Q, 50 % TO 50 %, AND Q TRANSITION, 20 % TO 80 %
.meas tran cq_rise_s trig v(clk) val={vdd/2} td=9.5n rise=1 targ v(q) val={vdd/2} td=9.5n rise=1
.meas tran cq_fall_s trig v(clk) val={vdd/2} td=13.5n rise=1 targ v(q) val={vdd/2} td=13.5n fall=1
.meas tran tq_rise_s trig v(q) val={0.2*vdd} td=9.5n rise=1 targ v(q) val={0.8*vdd} td=9.5n rise=1
.meas tran tq_fall_s trig v(q) val={0.8*vdd} td=13.5n fall=1 targ v(q) val={0.2*vdd} td=13.5n fall=1

* RESET_B TO Q
* A reset must start from a settled Q = 1 and last until Q has cleared, at
* ss too, where the capture at 38 ns is slowest. timecell measure reads Q
* where RESET_B falls through 90 % and rises through 10 % of VDD.
.meas tran rq_low_s trig v(rb) val={vdd/2} td=31n fall=1 targ v(q) val={vdd/2} td=31n fall=1
.meas tran rq_high_s trig v(rb) val={vdd/2} td=41.5n fall=1 targ v(q) val={vdd/2} td=41.5n fall=1
.meas tran q_before_reset_low_v find v(q) when v(rb)={0.9*vdd} td=31n fall=1
.meas tran q_after_reset_low_v find v(q) when v(rb)={0.1*vdd} td=31n rise=1
.meas tran q_before_reset_high_v find v(q) when v(rb)={0.9*vdd} td=41.5n fall=1
.meas tran q_after_reset_high_v find v(q) when v(rb)={0.1*vdd} td=41.5n rise=1

* PIN CHARGE
* drawn by CLK over its rising edge at 10 ns, and by D over its rising edge
* at 8.6 ns with CLK low; a source's current is negative while it delivers
.meas tran qclk10 integ i(vclk) from=9.8n to=11.5n
.meas tran qd integ i(vd) from=8.4n to=9.8n

* ENERGY
* Charge from the register's supply over its cycles, and the charge that CLK
* draws on each rising edge inside them, times VDD, over the cycle count: two
* cycles with D toggling, one with Q = 0 and one with Q = 1 for D constant.
* Leakage is not taken off.
.meas tran qclk14 integ i(vclk) from=13.8n to=15.5n
.meas tran qclk18 integ i(vclk) from=17.8n to=19.5n
.meas tran qclk26 integ i(vclk) from=25.8n to=27.5n
.meas tran qtoggle integ i(vff) from=8.4n to=16.4n
.meas tran qconst0 integ i(vff) from=16.4n to=20.4n
.meas tran qconst1 integ i(vff) from=24.4n to=28.4n

* LEAKAGE, AND THE STATE IT WAS TAKEN IN
.meas tran ileak0 find i(vlk0) at=0.5n
.meas tran ileak1 find i(vlk1) at=0.5n
.meas tran leak_state_q0_v find v(qlk0) at=0.5n
.meas tran leak_state_q1_v find v(qlk1) at=0.5n

* TRIALS
* CLK-to-Q of each trial's capture at 4 ns, and Q at 5.9 ns. A trial that
* does not capture fails its first measure; timecell measure reads that as a
* failed trial. Each run's measures of the other part fail, and timecell
* measure reads only its own.
.meas tran try_setup_rise_s trig v(clkt) val={vdd/2} td=3.5n rise=1 targ v(qsr) val={vdd/2} td=3.5n rise=1
.meas tran try_setup_fall_s trig v(clkt) val={vdd/2} td=3.5n rise=1 targ v(qsf) val={vdd/2} td=3.5n fall=1
.meas tran try_hold_rise_s trig v(clkt) val={vdd/2} td=3.5n rise=1 targ v(qhr) val={vdd/2} td=3.5n fall=1
.meas tran try_hold_fall_s trig v(clkt) val={vdd/2} td=3.5n rise=1 targ v(qhf) val={vdd/2} td=3.5n rise=1
.meas tran end_setup_rise_v find v(qsr) at=5.9n
.meas tran end_setup_fall_v find v(qsf) at=5.9n
.meas tran end_hold_rise_v find v(qhr) at=5.9n
.meas tran end_hold_fall_v find v(qhf) at=5.9n

* FIGURES
.meas tran clk_q_rise_ps param='cq_rise_s*1e12'
.meas tran clk_q_fall_ps param='cq_fall_s*1e12'
.meas tran q_trans_rise_ps param='tq_rise_s*1e12'
.meas tran q_trans_fall_ps param='tq_fall_s*1e12'
.meas tran reset_q_clk_low_ps param='rq_low_s*1e12'
.meas tran reset_q_clk_high_ps param='rq_high_s*1e12'
.meas tran clk_charge_ff param='-qclk10/vdd*1e15'
.meas tran d_charge_ff param='-qd/vdd*1e15'
.meas tran energy_toggle_fj param='-vdd*(qtoggle+qclk10+qclk14)/2*1e15'
.meas tran energy_const_fj param='-vdd*(qconst0+qconst1+qclk18+qclk26)/2*1e15'
.meas tran leak_q1_nw param='-vdd*ileak1*1e9'
.meas tran leak_q0_nw param='-vdd*ileak0*1e9'

.end
