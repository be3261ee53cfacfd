capture of dfrbp_dice_1 5 ps inside and outside its measured setup and hold

* STANDALONE CORNER
.lib cornerMOSlv.lib mos_tt
.include ../../../build/extracted/dfrbp_dice_1.spice
.param vdd=1.2

* A plain deck of its own, not the bench: each register makes one capture
* at 5 ns, with D placed from the setup or hold that timecell measure found,
* 5 ps more (in) or 5 ps less (out). The test sets the eight times and the
* deadline, 5 ns plus 1.1 times the CLK-to-Q of the edge, from the figures.
* Q is read at the deadline and at 6.8 ns.
*   sr  Q = 0 (reset), D rises t_sr before 5 ns
*   sf  D = 1 since 0, Q = 1 at 2 ns, D falls t_sf before 5 ns
*   hr  D = 1 since 0, Q = 1 at 2 ns, D falls at 3.5 ns, rises t_hr after 5 ns
*   hf  D = 0, Q = 0, D rises at 3.5 ns, falls t_hf after 5 ns
.param ramp=50p cq=10f
.param t_sr_in=1n t_sr_out=1n t_sf_in=1n t_sf_out=1n
.param t_hr_in=1n t_hr_out=1n t_hf_in=1n t_hf_out=1n
.param deadline_rise=6n deadline_fall=6n

Vdd vdd 0 {vdd}
Vclk clk 0 pwl(0 0 {2n-ramp/2} 0 {2n+ramp/2} {vdd} {3n-ramp/2} {vdd} {3n+ramp/2} 0
+ {5n-ramp/2} 0 {5n+ramp/2} {vdd} {7n-ramp/2} {vdd} {7n+ramp/2} 0)
Vrb rb 0 pwl(0 0 {0.3n-ramp/2} 0 {0.3n+ramp/2} {vdd})

Vd_sr_in d_sr_in 0 pwl(0 0 {5n-t_sr_in-ramp/2} 0 {5n-t_sr_in+ramp/2} {vdd})
Vd_sr_out d_sr_out 0 pwl(0 0 {5n-t_sr_out-ramp/2} 0 {5n-t_sr_out+ramp/2} {vdd})
Vd_sf_in d_sf_in 0 pwl(0 {vdd} {5n-t_sf_in-ramp/2} {vdd} {5n-t_sf_in+ramp/2} 0)
Vd_sf_out d_sf_out 0 pwl(0 {vdd} {5n-t_sf_out-ramp/2} {vdd} {5n-t_sf_out+ramp/2} 0)
Vd_hr_in d_hr_in 0 pwl(0 {vdd} {3.5n-ramp/2} {vdd} {3.5n+ramp/2} 0 {5n+t_hr_in-ramp/2} 0 {5n+t_hr_in+ramp/2} {vdd})
Vd_hr_out d_hr_out 0 pwl(0 {vdd} {3.5n-ramp/2} {vdd} {3.5n+ramp/2} 0 {5n+t_hr_out-ramp/2} 0 {5n+t_hr_out+ramp/2} {vdd})
Vd_hf_in d_hf_in 0 pwl(0 0 {3.5n-ramp/2} 0 {3.5n+ramp/2} {vdd} {5n+t_hf_in-ramp/2} {vdd} {5n+t_hf_in+ramp/2} 0)
Vd_hf_out d_hf_out 0 pwl(0 0 {3.5n-ramp/2} 0 {3.5n+ramp/2} {vdd} {5n+t_hf_out-ramp/2} {vdd} {5n+t_hf_out+ramp/2} 0)

X_sr_in clk d_sr_in rb q_sr_in qn_sr_in vdd 0 dfrbp_dice_1
X_sr_out clk d_sr_out rb q_sr_out qn_sr_out vdd 0 dfrbp_dice_1
X_sf_in clk d_sf_in rb q_sf_in qn_sf_in vdd 0 dfrbp_dice_1
X_sf_out clk d_sf_out rb q_sf_out qn_sf_out vdd 0 dfrbp_dice_1
X_hr_in clk d_hr_in rb q_hr_in qn_hr_in vdd 0 dfrbp_dice_1
X_hr_out clk d_hr_out rb q_hr_out qn_hr_out vdd 0 dfrbp_dice_1
X_hf_in clk d_hf_in rb q_hf_in qn_hf_in vdd 0 dfrbp_dice_1
X_hf_out clk d_hf_out rb q_hf_out qn_hf_out vdd 0 dfrbp_dice_1
C_sr_in q_sr_in 0 {cq}
C_sr_out q_sr_out 0 {cq}
C_sf_in q_sf_in 0 {cq}
C_sf_out q_sf_out 0 {cq}
C_hr_in q_hr_in 0 {cq}
C_hr_out q_hr_out 0 {cq}
C_hf_in q_hf_in 0 {cq}
C_hf_out q_hf_out 0 {cq}
Cn_sr_in qn_sr_in 0 {cq}
Cn_sr_out qn_sr_out 0 {cq}
Cn_sf_in qn_sf_in 0 {cq}
Cn_sf_out qn_sf_out 0 {cq}
Cn_hr_in qn_hr_in 0 {cq}
Cn_hr_out qn_hr_out 0 {cq}
Cn_hf_in qn_hf_in 0 {cq}
Cn_hf_out qn_hf_out 0 {cq}

.tran 10p 6.9n

* sr and hf capture 1 (Q rises), sf and hr capture 0 (Q falls)
.meas tran at_sr_in find v(q_sr_in) at={deadline_rise}
.meas tran at_sr_out find v(q_sr_out) at={deadline_rise}
.meas tran at_hf_in find v(q_hf_in) at={deadline_rise}
.meas tran at_hf_out find v(q_hf_out) at={deadline_rise}
.meas tran at_sf_in find v(q_sf_in) at={deadline_fall}
.meas tran at_sf_out find v(q_sf_out) at={deadline_fall}
.meas tran at_hr_in find v(q_hr_in) at={deadline_fall}
.meas tran at_hr_out find v(q_hr_out) at={deadline_fall}
.meas tran end_sr_in find v(q_sr_in) at=6.8n
.meas tran end_sr_out find v(q_sr_out) at=6.8n
.meas tran end_hf_in find v(q_hf_in) at=6.8n
.meas tran end_hf_out find v(q_hf_out) at=6.8n
.meas tran end_sf_in find v(q_sf_in) at=6.8n
.meas tran end_sf_out find v(q_sf_out) at=6.8n
.meas tran end_hr_in find v(q_hr_in) at=6.8n
.meas tran end_hr_out find v(q_hr_out) at=6.8n

.end
