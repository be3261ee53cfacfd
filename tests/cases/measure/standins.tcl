# Stand-in cells for the measurement tests, written as "extracted" netlists.
# Their delays and capacitances are set here, so every figure has a known value.

# A lossless line into its own impedance: the input again, exactly delay later.
proc delayed {input output delay} {
    return "T_$output $input VSS $output VSS Z0=50 TD=$delay\nR_$output $output VSS 50\n"
}

# Buffer or inverter whose output follows the earlier or the later of two
# delayed copies of A: with min a rising output waits for the later copy.
proc standin_gate {name ports first second pick invert} {
    set text ".subckt $name $ports\n"
    append text [delayed A a1 $first] [delayed A a2 $second]
    set value "$pick\(v(a1,VSS),v(a2,VSS))"
    if {$invert} {
        set value "v(VDD,VSS)-$value"
    }
    append text "B_out Y VSS V=$value\n.ends $name\n"
    if {[lsearch $ports X] >= 0} {
        set text [string map {"B_out Y" "B_out X"} $text]
    }
    return $text
}

# Trimmed stage whose delay at code K is the K-th entry of the table (ps);
# an entry of "stuck" holds the output low at that code.
proc standin_trim {name ports table} {
    set text ".subckt $name $ports\n"
    set pick "0"
    for {set k 7} {$k >= 0} {incr k -1} {
        set delay [lindex $table $k]
        if {$delay eq "stuck"} {
            set value 0
        } else {
            append text [delayed A a$k ${delay}p]
            set value "v(VDD,VSS)-v(a$k,VSS)"
        }
        set pick "(abs(code-$k)<0.5) ? ($value) : ($pick)"
    }
    append text "B_code code VSS V=(v(T0,VSS)>v(VDD,VSS)/2)+2*(v(T1,VSS)>v(VDD,VSS)/2)+4*(v(T2,VSS)>v(VDD,VSS)/2)\n"
    append text "R_code code VSS 1e6\n"
    append text "B_out Y VSS V=[string map {code v(code,VSS)} $pick]\n"
    append text ".ends $name\n"
    return $text
}

# Two inverters of ideal switches with explicit node capacitances, and a
# leakage path in each. One rise and one fall of the input draw exactly
# (cmid + cout + the bench's load) x VDD^2 from VDD, besides leakage.
proc standin_switches {name ports cmid cout rleak} {
    set out [expr {[lsearch $ports X] >= 0 ? "X" : "Y"}]
    return ".subckt $name $ports
S_p1 mid VDD VDD A sw_on_high
S_n1 mid VSS A VSS sw_on_high
S_p2 $out VDD VDD mid sw_on_high
S_n2 $out VSS mid VSS sw_on_high
R_leak1 VDD VSS $rleak
R_leak2 VDD VSS $rleak
C_mid mid VSS $cmid
C_out $out VSS $cout
.model sw_on_high sw vt=0.6 vh=0 ron=10 roff=1e12
.ends $name
"
}

# Abstract with the row height, for the area figure.
proc standin_lef {name width} {
    return "MACRO $name\n  CLASS CORE ;\n  SIZE $width BY 3.78 ;\nEND $name\n"
}

# Register with known figures, pins as dfrbp_dice_1's. D reaches the master
# through a line of delay td, and Q leaves the slave through a line of delay
# tcq, then drives Q and Q_N through switches of rup and rdown from VDD and
# VSS, which never conduct together. The master follows D while CLK is below
# half VDD, the slave follows the master while CLK is above it, each through
# 1 kohm onto 1 fF, and RESET_B low clears both through 10 ohm. The master's
# gate is a smooth conductance, so that it closes where CLK crosses half VDD
# and not at the next time step, as a switch element would. Each line
# ends in its own impedance and feeds only sources that read it, so nothing
# reflects. CLK and D are the capacitors cclk and cd alone. VDD leaks
# through rleak, and through rleakq more while Q = 1. Storage nodes m1
# (master) and s2 (slave) are in phase with Q; m2 and s1 only carry the
# other names of standin_register.storage.tcl beside this file. With broken
# set the slave never follows, so Q never captures.
proc standin_register {name args} {
    set p [dict merge {td 100p tcq 150p rup 1k rdown 1k cclk 7f cd 5f rleak 1.2g rleakq 2.4g broken 0} $args]
    set slave [expr {[dict get $p broken] ? "zero" : "ck"}]
    return ".subckt $name CLK D RESET_B Q Q_N VDD VSS
C_clk CLK VSS [dict get $p cclk]
C_d D VSS [dict get $p cd]
B_ck ck VSS V=v(CLK,VSS)/v(VDD,VSS)
B_ckb ckb VSS V=0.5-0.5*tanh(50*(v(CLK,VSS)/v(VDD,VSS)-0.5))
B_rbn rbn VSS V=1-v(RESET_B,VSS)/v(VDD,VSS)
B_zero zero VSS V=0
B_din din VSS V=v(D,VSS)
R_din din dli 50
T_d dli VSS dl VSS Z0=50 TD=[dict get $p td]
R_dl dl VSS 50
B_dlb dlb VSS V=2*v(dl,VSS)
B_m dlb m1 I=(v(dlb,VSS)-v(m1,VSS))/1k*v(ckb,VSS)
C_m1 m1 VSS 1f
B_mb mb VSS V=v(m1,VSS)
S_s s2 mb $slave VSS sw_half
C_s2 s2 VSS 1f
S_rm m1 VSS rbn VSS sw_reset
S_rs s2 VSS rbn VSS sw_reset
B_qi qi VSS V=0.5+0.5*tanh(20*(v(s2,VSS)/v(VDD,VSS)-0.5))
T_q qi VSS qd VSS Z0=50 TD=[dict get $p tcq]
R_qd qd VSS 50
B_qdn qdn VSS V=1-v(qd,VSS)
S_qu Q VDD qd VSS sw_up
S_qd Q VSS qdn VSS sw_down
S_nu Q_N VDD qdn VSS sw_up
S_nd Q_N VSS qd VSS sw_down
R_leak VDD VSS [dict get $p rleak]
S_lk VDD lk qd VSS sw_half
R_lk lk VSS [dict get $p rleakq]
C_m2 m2 VSS 1f
R_m2 m2 VSS 1g
C_s1 s1 VSS 1f
R_s1 s1 VSS 1g
.model sw_half sw vt=0.5 vh=0 ron=1k roff=1e12
.model sw_reset sw vt=0.5 vh=0 ron=10 roff=1e12
.model sw_up sw vt=0.6 vh=0 ron=[dict get $p rup] roff=1e12
.model sw_down sw vt=0.6 vh=0 ron=[dict get $p rdown] roff=1e12
.ends $name
"
}
