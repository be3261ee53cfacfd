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
