dco_stage_1: trim table, delay, rise and fall mismatch, VDD sensitivity and switching energy

* STANDALONE CORNER
* signoff and timecell measure put their own corner and netlists in place of these lines
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/dco_stage_1.spice
.param vdd=1.2

* STIMULUS AND LOAD
* A is an ideal linear ramp, 0 to 100 % in 50 ps, rising at 200 ps and falling
* at 1200 ps. In the ring each stage drives the next stage, which shares its
* trim code, so the load is one more dco_stage_1 at the same code with its
* output left open. One copy runs at each code; code 0 also runs at VDD +-5 %.
.param ramp=50p rise_at=200p fall_at=1200p

* CODE 0, NOMINAL SUPPLY
* the stage under test has a source of its own, whose charge gives the energy
Vdut vdut 0 {vdd}
Vnom vnom 0 {vdd}
Vin a 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
Xdut0 a 0 0 0 y0 vdut 0 dco_stage_1
Xnext0 y0 0 0 0 z0 vnom 0 dco_stage_1

* CODES 1 TO 7
Xdut1 a vnom 0 0 y1 vnom 0 dco_stage_1
Xnext1 y1 vnom 0 0 z1 vnom 0 dco_stage_1
Xdut2 a 0 vnom 0 y2 vnom 0 dco_stage_1
Xnext2 y2 0 vnom 0 z2 vnom 0 dco_stage_1
Xdut3 a vnom vnom 0 y3 vnom 0 dco_stage_1
Xnext3 y3 vnom vnom 0 z3 vnom 0 dco_stage_1
Xdut4 a 0 0 vnom y4 vnom 0 dco_stage_1
Xnext4 y4 0 0 vnom z4 vnom 0 dco_stage_1
Xdut5 a vnom 0 vnom y5 vnom 0 dco_stage_1
Xnext5 y5 vnom 0 vnom z5 vnom 0 dco_stage_1
Xdut6 a 0 vnom vnom y6 vnom 0 dco_stage_1
Xnext6 y6 0 vnom vnom z6 vnom 0 dco_stage_1
Xdut7 a vnom vnom vnom y7 vnom 0 dco_stage_1
Xnext7 y7 vnom vnom vnom z7 vnom 0 dco_stage_1

* CODE 0, SUPPLY 5 % HIGH
Vup vup 0 {vdd*1.05}
Vinup aup 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd*1.05} {fall_at} {vdd*1.05} {fall_at+ramp} 0)
Xdutup aup 0 0 0 yup vup 0 dco_stage_1
Xnextup yup 0 0 0 zup vup 0 dco_stage_1

* CODE 0, SUPPLY 5 % LOW
Vdown vdown 0 {vdd*0.95}
Vindown adown 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd*0.95} {fall_at} {vdd*0.95} {fall_at+ramp} 0)
Xdutdown adown 0 0 0 ydown vdown 0 dco_stage_1
Xnextdown ydown 0 0 0 zdown vdown 0 dco_stage_1

* LEAKAGE OF EACH INPUT STATE AT CODE 0
* Each state's leakage is the current of the stage's own source at the
* operating point, the transient's first point: with A low it is the
* switching copy's own, and a copy of the stage and the next stage holds A
* high.
Vleakhigh vleakhigh 0 {vdd}
Xleakhigh vnom 0 0 0 yhigh vleakhigh 0 dco_stage_1
Xnexthigh yhigh 0 0 0 zhigh vnom 0 dco_stage_1

.tran 0.5p 2200p

* DELAYS, 50 % TO 50 %
* The output rises on the falling input.
.meas tran rise_0_s trig v(a) val={vdd/2} fall=1 targ v(y0) val={vdd/2} rise=1
.meas tran fall_0_s trig v(a) val={vdd/2} rise=1 targ v(y0) val={vdd/2} fall=1
.meas tran rise_1_s trig v(a) val={vdd/2} fall=1 targ v(y1) val={vdd/2} rise=1
.meas tran fall_1_s trig v(a) val={vdd/2} rise=1 targ v(y1) val={vdd/2} fall=1
.meas tran rise_2_s trig v(a) val={vdd/2} fall=1 targ v(y2) val={vdd/2} rise=1
.meas tran fall_2_s trig v(a) val={vdd/2} rise=1 targ v(y2) val={vdd/2} fall=1
.meas tran rise_3_s trig v(a) val={vdd/2} fall=1 targ v(y3) val={vdd/2} rise=1
.meas tran fall_3_s trig v(a) val={vdd/2} rise=1 targ v(y3) val={vdd/2} fall=1
.meas tran rise_4_s trig v(a) val={vdd/2} fall=1 targ v(y4) val={vdd/2} rise=1
.meas tran fall_4_s trig v(a) val={vdd/2} rise=1 targ v(y4) val={vdd/2} fall=1
.meas tran rise_5_s trig v(a) val={vdd/2} fall=1 targ v(y5) val={vdd/2} rise=1
.meas tran fall_5_s trig v(a) val={vdd/2} rise=1 targ v(y5) val={vdd/2} fall=1
.meas tran rise_6_s trig v(a) val={vdd/2} fall=1 targ v(y6) val={vdd/2} rise=1
.meas tran fall_6_s trig v(a) val={vdd/2} rise=1 targ v(y6) val={vdd/2} fall=1
.meas tran rise_7_s trig v(a) val={vdd/2} fall=1 targ v(y7) val={vdd/2} rise=1
.meas tran fall_7_s trig v(a) val={vdd/2} rise=1 targ v(y7) val={vdd/2} fall=1
.meas tran rise_up_s trig v(aup) val={vdd*1.05/2} fall=1 targ v(yup) val={vdd*1.05/2} rise=1
.meas tran fall_up_s trig v(aup) val={vdd*1.05/2} rise=1 targ v(yup) val={vdd*1.05/2} fall=1
.meas tran rise_down_s trig v(adown) val={vdd*0.95/2} fall=1 targ v(ydown) val={vdd*0.95/2} rise=1
.meas tran fall_down_s trig v(adown) val={vdd*0.95/2} rise=1 targ v(ydown) val={vdd*0.95/2} fall=1

* ENERGY AT CODE 0
* The window holds 1000 ps in each input state, so the leakage of each state
* is taken off for 1000 ps.
.meas tran charge integ i(vdut) from={rise_at-50p} to={fall_at+950p}
.meas tran leak_low find i(vdut) at=0
.meas tran leak_high find i(vleakhigh) at=0

* FIGURES AT CODE 0
.meas tran delay_rise_ps param='rise_0_s*1e12'
.meas tran delay_fall_ps param='fall_0_s*1e12'
.meas tran mismatch_ps param='abs(rise_0_s-fall_0_s)*1e12'
.meas tran mismatch_pct param='abs(rise_0_s-fall_0_s)/((rise_0_s+fall_0_s)/2)*100'
.meas tran vdd_sensitivity_pct param='((rise_up_s+fall_up_s)-(rise_down_s+fall_down_s))/(rise_0_s+fall_0_s)/0.1'
.meas tran energy_fj param='vdd*(-charge+(leak_low+leak_high)*1e-9)*1e15'

* TRIM TABLE
* Mean delay at each code. The unit step is the delay added by code 7 over 7,
* and each code's error is its added delay less K unit steps, over one step.
.meas tran trim_delay_ps_0 param='(rise_0_s+fall_0_s)/2*1e12'
.meas tran trim_delay_ps_1 param='(rise_1_s+fall_1_s)/2*1e12'
.meas tran trim_delay_ps_2 param='(rise_2_s+fall_2_s)/2*1e12'
.meas tran trim_delay_ps_3 param='(rise_3_s+fall_3_s)/2*1e12'
.meas tran trim_delay_ps_4 param='(rise_4_s+fall_4_s)/2*1e12'
.meas tran trim_delay_ps_5 param='(rise_5_s+fall_5_s)/2*1e12'
.meas tran trim_delay_ps_6 param='(rise_6_s+fall_6_s)/2*1e12'
.meas tran trim_delay_ps_7 param='(rise_7_s+fall_7_s)/2*1e12'
.meas tran trim_monotonic param='(trim_delay_ps_1>trim_delay_ps_0)*(trim_delay_ps_2>trim_delay_ps_1)*(trim_delay_ps_3>trim_delay_ps_2)*(trim_delay_ps_4>trim_delay_ps_3)*(trim_delay_ps_5>trim_delay_ps_4)*(trim_delay_ps_6>trim_delay_ps_5)*(trim_delay_ps_7>trim_delay_ps_6)'
.meas tran trim_unit_ps param='(trim_delay_ps_7-trim_delay_ps_0)/7'
.meas tran trim_error_1 param='abs(trim_delay_ps_1-trim_delay_ps_0-1*trim_unit_ps)/trim_unit_ps'
.meas tran trim_error_2 param='abs(trim_delay_ps_2-trim_delay_ps_0-2*trim_unit_ps)/trim_unit_ps'
.meas tran trim_error_3 param='abs(trim_delay_ps_3-trim_delay_ps_0-3*trim_unit_ps)/trim_unit_ps'
.meas tran trim_error_4 param='abs(trim_delay_ps_4-trim_delay_ps_0-4*trim_unit_ps)/trim_unit_ps'
.meas tran trim_error_5 param='abs(trim_delay_ps_5-trim_delay_ps_0-5*trim_unit_ps)/trim_unit_ps'
.meas tran trim_error_6 param='abs(trim_delay_ps_6-trim_delay_ps_0-6*trim_unit_ps)/trim_unit_ps'
.meas tran trim_step_error_pct param='max(trim_error_1,max(trim_error_2,max(trim_error_3,max(trim_error_4,max(trim_error_5,trim_error_6)))))*100'

.end
