inv_gr_4: delay, rise and fall mismatch, VDD sensitivity and switching energy

* STANDALONE CORNER
* signoff and timecell measure put their own corner and netlists in place of these lines
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/inv_gr_4.spice
.include ../build/extracted/dfrbp_dice_1.spice
.param vdd=1.2

* STIMULUS AND LOAD
* A is an ideal linear ramp, 0 to 100 % in 50 ps, rising at 200 ps and falling
* at 1200 ps. The clock inverter drives the CLK inputs of four tap registers,
* each a dfrbp_dice_1 from its extracted netlist, as STOP does in the line.
* RESET_B is low at 0 s and rises at 75 ps, so every register starts with
* Q = 0; two hold D low and two D high, so the rising output, the capturing
* edge, changes two of them. The registers run from the supply of their
* inverter's copy but not from the source of the inverter under test, so the
* energy holds the charge that the CLK pins draw and none of the registers'
* own.
.param ramp=50p rise_at=200p fall_at=1200p

* NOMINAL SUPPLY
* the inverter under test has a source of its own, whose charge gives the energy
Vdut vdut 0 {vdd}
Vnom vnom 0 {vdd}
Vin a 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
Vrb rb 0 pwl(0 0 {75p-ramp/2} 0 {75p+ramp/2} {vdd})
Xdut a y vdut 0 inv_gr_4
Xreg0 y 0 rb qreg0 qnreg0 vnom 0 dfrbp_dice_1
Xreg1 y 0 rb qreg1 qnreg1 vnom 0 dfrbp_dice_1
Xreg2 y vnom rb qreg2 qnreg2 vnom 0 dfrbp_dice_1
Xreg3 y vnom rb qreg3 qnreg3 vnom 0 dfrbp_dice_1

* SUPPLY 5 % HIGH
Vup vup 0 {vdd*1.05}
Vinup aup 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd*1.05} {fall_at} {vdd*1.05} {fall_at+ramp} 0)
Vrbup rbup 0 pwl(0 0 {75p-ramp/2} 0 {75p+ramp/2} {vdd*1.05})
Xdutup aup yup vup 0 inv_gr_4
Xregup0 yup 0 rbup qregup0 qnregup0 vup 0 dfrbp_dice_1
Xregup1 yup 0 rbup qregup1 qnregup1 vup 0 dfrbp_dice_1
Xregup2 yup vup rbup qregup2 qnregup2 vup 0 dfrbp_dice_1
Xregup3 yup vup rbup qregup3 qnregup3 vup 0 dfrbp_dice_1

* SUPPLY 5 % LOW
Vdown vdown 0 {vdd*0.95}
Vindown adown 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd*0.95} {fall_at} {vdd*0.95} {fall_at+ramp} 0)
Vrbdown rbdown 0 pwl(0 0 {75p-ramp/2} 0 {75p+ramp/2} {vdd*0.95})
Xdutdown adown ydown vdown 0 inv_gr_4
Xregdown0 ydown 0 rbdown qregdown0 qnregdown0 vdown 0 dfrbp_dice_1
Xregdown1 ydown 0 rbdown qregdown1 qnregdown1 vdown 0 dfrbp_dice_1
Xregdown2 ydown vdown rbdown qregdown2 qnregdown2 vdown 0 dfrbp_dice_1
Xregdown3 ydown vdown rbdown qregdown3 qnregdown3 vdown 0 dfrbp_dice_1

* LEAKAGE OF EACH INPUT STATE
* Each state's leakage is the current of the stage's own source at an
* operating point with the registers in reset, so that what they store, and
* the current into their CLK pins with it, is set. RESET_B is low at the
* transient's first point, the operating point: with A low it is the
* switching copy's own, and a copy of the inverter and its registers holds
* A high. A window of the switching copy does not give the leakage: the
* CLK pins still draw charge there.
Vleakhigh vleakhigh 0 {vdd}
Xleakhigh vnom yhigh vleakhigh 0 inv_gr_4
Xreghigh0 yhigh 0 rb qreghigh0 qnreghigh0 vnom 0 dfrbp_dice_1
Xreghigh1 yhigh 0 rb qreghigh1 qnreghigh1 vnom 0 dfrbp_dice_1
Xreghigh2 yhigh vnom rb qreghigh2 qnreghigh2 vnom 0 dfrbp_dice_1
Xreghigh3 yhigh vnom rb qreghigh3 qnreghigh3 vnom 0 dfrbp_dice_1

.tran 0.5p 2200p

* DELAYS, 50 % TO 50 %
* The output rises on the falling input.
.meas tran rise_s trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.meas tran fall_s trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran rise_up_s trig v(aup) val={vdd*1.05/2} fall=1 targ v(yup) val={vdd*1.05/2} rise=1
.meas tran fall_up_s trig v(aup) val={vdd*1.05/2} rise=1 targ v(yup) val={vdd*1.05/2} fall=1
.meas tran rise_down_s trig v(adown) val={vdd*0.95/2} fall=1 targ v(ydown) val={vdd*0.95/2} rise=1
.meas tran fall_down_s trig v(adown) val={vdd*0.95/2} rise=1 targ v(ydown) val={vdd*0.95/2} fall=1

* ENERGY
* The window holds 1000 ps in each input state, so the leakage of each state
* is taken off for 1000 ps.
.meas tran charge integ i(vdut) from={rise_at-50p} to={fall_at+950p}
.meas tran leak_low find i(vdut) at=0
.meas tran leak_high find i(vleakhigh) at=0

* FIGURES
.meas tran delay_rise_ps param='rise_s*1e12'
.meas tran delay_fall_ps param='fall_s*1e12'
.meas tran mismatch_ps param='abs(rise_s-fall_s)*1e12'
.meas tran mismatch_pct param='abs(rise_s-fall_s)/((rise_s+fall_s)/2)*100'
.meas tran vdd_sensitivity_pct param='((rise_up_s+fall_up_s)-(rise_down_s+fall_down_s))/(rise_s+fall_s)/0.1'
.meas tran energy_fj param='vdd*(-charge+(leak_low+leak_high)*1e-9)*1e15'

.end
