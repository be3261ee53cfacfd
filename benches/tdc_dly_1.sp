tdc_dly_1: delay, rise and fall mismatch, VDD sensitivity and switching energy

* STANDALONE CORNER
* signoff and timecell measure put their own corner and netlists in place of these lines
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/tdc_dly_1.spice
.include ../build/extracted/dfrbp_dice_1.spice
.param vdd=1.2

* STIMULUS AND LOAD
* A is an ideal linear ramp, 0 to 100 % in 50 ps, rising at 200 ps and falling
* at 1200 ps. Each stage drives the next stage of the line and the D input of
* its tap register, a dfrbp_dice_1 from its extracted netlist, waiting for
* STOP as in the line: CLK low, RESET_B high, Q and Q_N open. The registers
* run from the supply of their stage's copy but not from the source of the
* stage under test, so the energy holds the charge that the D pin draws and
* none of the register's own. The next stage carries the same register load.
.param ramp=50p rise_at=200p fall_at=1200p

* NOMINAL SUPPLY
* the stage under test has a source of its own, whose charge gives the energy
Vdut vdut 0 {vdd}
Vnom vnom 0 {vdd}
Vin a 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
Xdut a x vdut 0 tdc_dly_1
Xnext x y vnom 0 tdc_dly_1
Xreg 0 x vnom qreg qnreg vnom 0 dfrbp_dice_1
Xregnext 0 y vnom qregnext qnregnext vnom 0 dfrbp_dice_1

* SUPPLY 5 % HIGH
Vup vup 0 {vdd*1.05}
Vinup aup 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd*1.05} {fall_at} {vdd*1.05} {fall_at+ramp} 0)
Xdutup aup xup vup 0 tdc_dly_1
Xnextup xup yup vup 0 tdc_dly_1
Xregup 0 xup vup qregup qnregup vup 0 dfrbp_dice_1
Xregnextup 0 yup vup qregnextup qnregnextup vup 0 dfrbp_dice_1

* SUPPLY 5 % LOW
Vdown vdown 0 {vdd*0.95}
Vindown adown 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd*0.95} {fall_at} {vdd*0.95} {fall_at+ramp} 0)
Xdutdown adown xdown vdown 0 tdc_dly_1
Xnextdown xdown ydown vdown 0 tdc_dly_1
Xregdown 0 xdown vdown qregdown qnregdown vdown 0 dfrbp_dice_1
Xregnextdown 0 ydown vdown qregnextdown qnregnextdown vdown 0 dfrbp_dice_1

* LEAKAGE OF EACH INPUT STATE
* Each state's leakage is the current of the stage's own source at an
* operating point, the transient's first point, of a copy of the stage and
* its load, the next stage and the tap register, with A held low or high.
* Their registers are held in reset, so that what they store, and the
* current into their D pins with it, is set. A window of the switching copy
* does not give the leakage: at ss the D pin still draws charge there.
Vleaklow vleaklow 0 {vdd}
Xleaklow 0 xlow vleaklow 0 tdc_dly_1
Xnextlow xlow ylow vnom 0 tdc_dly_1
Xreglow 0 xlow 0 qreglow qnreglow vnom 0 dfrbp_dice_1
Vleakhigh vleakhigh 0 {vdd}
Xleakhigh vnom xhigh vleakhigh 0 tdc_dly_1
Xnexthigh xhigh yhigh vnom 0 tdc_dly_1
Xreghigh 0 xhigh 0 qreghigh qnreghigh vnom 0 dfrbp_dice_1

.tran 0.5p 2200p

* DELAYS, 50 % TO 50 %
.meas tran rise_s trig v(a) val={vdd/2} rise=1 targ v(x) val={vdd/2} rise=1
.meas tran fall_s trig v(a) val={vdd/2} fall=1 targ v(x) val={vdd/2} fall=1
.meas tran rise_up_s trig v(aup) val={vdd*1.05/2} rise=1 targ v(xup) val={vdd*1.05/2} rise=1
.meas tran fall_up_s trig v(aup) val={vdd*1.05/2} fall=1 targ v(xup) val={vdd*1.05/2} fall=1
.meas tran rise_down_s trig v(adown) val={vdd*0.95/2} rise=1 targ v(xdown) val={vdd*0.95/2} rise=1
.meas tran fall_down_s trig v(adown) val={vdd*0.95/2} fall=1 targ v(xdown) val={vdd*0.95/2} fall=1

* ENERGY
* The window holds 1000 ps in each input state, so the leakage of each state
* is taken off for 1000 ps.
.meas tran charge integ i(vdut) from={rise_at-50p} to={fall_at+950p}
.meas tran leak_low find i(vleaklow) at=0
.meas tran leak_high find i(vleakhigh) at=0

* FIGURES
.meas tran delay_rise_ps param='rise_s*1e12'
.meas tran delay_fall_ps param='fall_s*1e12'
.meas tran mismatch_ps param='abs(rise_s-fall_s)*1e12'
.meas tran mismatch_pct param='abs(rise_s-fall_s)/((rise_s+fall_s)/2)*100'
.meas tran vdd_sensitivity_pct param='((rise_up_s+fall_up_s)-(rise_down_s+fall_down_s))/(rise_s+fall_s)/0.1'
.meas tran energy_fj param='vdd*(-charge+(leak_low+leak_high)*1e-9)*1e15'

.end
