tdc_dly_1 alone: the delay bench with capacitors in place of the tap registers

* STANDALONE CORNER
.lib cornerMOSlv.lib mos_tt
.include ../../../build/extracted/tdc_dly_1.spice
.param vdd=1.2

* STIMULUS AND LOAD
* As benches/tdc_dly_1.sp, but each tap register's D pin is a 5 fF
* capacitor, the stand-in register's, so the deck holds no cell but
* tdc_dly_1.
.param ramp=50p rise_at=200p fall_at=1200p cd=5f

* NOMINAL SUPPLY
Vdut vdut 0 {vdd}
Vnom vnom 0 {vdd}
Vin a 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd} {fall_at} {vdd} {fall_at+ramp} 0)
Xdut a x vdut 0 tdc_dly_1
Xnext x y vnom 0 tdc_dly_1
Creg x 0 {cd}
Cregnext y 0 {cd}

* SUPPLY 5 % HIGH
Vup vup 0 {vdd*1.05}
Vinup aup 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd*1.05} {fall_at} {vdd*1.05} {fall_at+ramp} 0)
Xdutup aup xup vup 0 tdc_dly_1
Xnextup xup yup vup 0 tdc_dly_1
Cregup xup 0 {cd}
Cregnextup yup 0 {cd}

* SUPPLY 5 % LOW
Vdown vdown 0 {vdd*0.95}
Vindown adown 0 pwl(0 0 {rise_at} 0 {rise_at+ramp} {vdd*0.95} {fall_at} {vdd*0.95} {fall_at+ramp} 0)
Xdutdown adown xdown vdown 0 tdc_dly_1
Xnextdown xdown ydown vdown 0 tdc_dly_1
Cregdown xdown 0 {cd}
Cregnextdown ydown 0 {cd}

* LEAKAGE OF EACH INPUT STATE
Vleaklow vleaklow 0 {vdd}
Xleaklow 0 xlow vleaklow 0 tdc_dly_1
Xnextlow xlow ylow vnom 0 tdc_dly_1
Creglow xlow 0 {cd}
Vleakhigh vleakhigh 0 {vdd}
Xleakhigh vnom xhigh vleakhigh 0 tdc_dly_1
Xnexthigh xhigh yhigh vnom 0 tdc_dly_1
Creghigh xhigh 0 {cd}

.tran 0.5p 2200p

* DELAYS, 50 % TO 50 %
.meas tran rise_s trig v(a) val={vdd/2} rise=1 targ v(x) val={vdd/2} rise=1
.meas tran fall_s trig v(a) val={vdd/2} fall=1 targ v(x) val={vdd/2} fall=1
.meas tran rise_up_s trig v(aup) val={vdd*1.05/2} rise=1 targ v(xup) val={vdd*1.05/2} rise=1
.meas tran fall_up_s trig v(aup) val={vdd*1.05/2} fall=1 targ v(xup) val={vdd*1.05/2} fall=1
.meas tran rise_down_s trig v(adown) val={vdd*0.95/2} rise=1 targ v(xdown) val={vdd*0.95/2} rise=1
.meas tran fall_down_s trig v(adown) val={vdd*0.95/2} fall=1 targ v(xdown) val={vdd*0.95/2} fall=1

* ENERGY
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
