source [file join [file dirname [info script]] common.tcl]
source [file join $projectRoot tests cases measure standins.tcl]

set work [scratch measure]
set limits [file join $projectRoot signoff timecell.limits.toml]
set tt [timecell::measure::corner $limits tt]

proc write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# A build root holding stand-in netlists for a cell and its kit reference,
# and the stand-in register that loads the delay stages in their benches
# (5 fF on D, 7 fF on CLK).
proc standin_root {name cell cellText reference referenceText} {
    set root [file join $::work $name]
    file delete -force $root
    write [file join $root extracted $cell.spice] $cellText
    write [file join $root extracted $reference.spice] $referenceText
    write [file join $root extracted dfrbp_dice_1.spice] [standin_register dfrbp_dice_1]
    write [file join $root layout $cell.lef] [standin_lef $cell 4.32]
    return $root
}

# Figures of the cell alone (no reference run) from a build root.
proc cell_figures {cell root corner {bench ""} {extra {}}} {
    if {$bench eq ""} {
        set bench [file join $::projectRoot benches $cell.sp]
    }
    set lines [timecell::measure::read_bench $bench]
    set deck [timecell::measure::deck $lines $corner [list [file join $root extracted $cell.spice] \
        [file join $root extracted dfrbp_dice_1.spice]]]
    set log [timecell::measure::simulate [file join $root run $cell] $deck]
    return [timecell::measure::parse_figures $log [list {*}$timecell::measure::figures {*}$extra]]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected +- $tolerance"
}

# The built cell's extracted netlist and abstract, copied into a root of the
# test's own, with the stand-in register as the bench's load.
proc built_root {name cell reference} {
    set root [file join $::work $name]
    file delete -force $root
    foreach {from to} [list extracted/$cell.spice extracted/$cell.spice extracted/$reference.spice extracted/$reference.spice \
                           layout/$cell.lef layout/$cell.lef] {
        set source [file join $::projectRoot build $from]
        if {![file isfile $source]} {
            error "$source is missing: run make cells first"
        }
        file mkdir [file dirname [file join $root $to]]
        file copy $source [file join $root $to]
    }
    write [file join $root extracted dfrbp_dice_1.spice] [standin_register dfrbp_dice_1]
    return $root
}

# BAD INPUT

test measure-1.1 {an unknown corner fails on one line} -body {
    lassign [timecell_cli measure tdc_dly_1 -corner ff] code output
    list $code $output
} -result {1 {timecell: unknown corner 'ff' (timecell.limits.toml has tt, ss)}}

test measure-1.2 {no corner given fails} -body {
    timecell_cli measure tdc_dly_1
} -result {1 {timecell: measure needs -corner NAME}}

test measure-1.3 {a missing extracted netlist fails and names the file} -body {
    set root [file join $work empty]
    file mkdir $root
    lassign [timecell_cli measure tdc_dly_1 -corner tt -build $root] code output
    list $code [llength [split $output \n]] [string match "*no extracted netlist for tdc_dly_1: *tdc_dly_1.spice is missing*" $output]
} -result {1 1 1}

test measure-1.4 {a supply that is no number fails} -body {
    timecell_cli measure tdc_dly_1 -corner tt -vdd high
} -result {1 {timecell: -vdd must be a positive number of volts, not 'high'}}

test measure-1.5 {a missing bench fails} -body {
    lassign [timecell_cli measure tdc_dly_1 -corner tt -bench [file join $work nobench.sp]] code output
    list $code [string match "*no bench for tdc_dly_1*" $output]
} -result {1 1}

test measure-1.6 {a bench that ngspice refuses fails on one line} -body {
    set root [standin_root refused tdc_dly_1 [standin_gate tdc_dly_1 {A X VDD VSS} 50p 30p min 0] \
        sg13g2_buf_1 [standin_gate sg13g2_buf_1 {X A VDD VSS} 50p 30p min 0]]
    set bench [write [file join $work refused.sp] "refused bench\nXdut a x vdd 0 tdc_dly_1\nQbad 1 2\n.tran 1p 10p\n.end\n"]
    lassign [timecell_cli measure tdc_dly_1 -corner tt -build $root -bench $bench] code output
    list $code [llength [split $output \n]] [string match "timecell: ngspice *" $output]
} -result {1 1 1}

test measure-1.7 {a limits file without corners fails} -body {
    expect_fail timecell::measure::corner [write [file join $work nocorner.toml] "kind = \"cells\"\n"] tt
} -result {unknown corner 'tt' (nocorner.toml has no corner)}

test measure-1.8 {a garbled limits file fails with its name} -body {
    string match "badlimits.toml: *line 1*" \
        [expect_fail timecell::measure::corner [write [file join $work badlimits.toml] "kind = = 1\n"] tt]
} -result 1

test measure-1.9 {a cell without its abstract fails before simulating} -body {
    set root [standin_root noabstract tdc_dly_1 [standin_gate tdc_dly_1 {A X VDD VSS} 50p 30p min 0] \
        sg13g2_buf_1 [standin_gate sg13g2_buf_1 {X A VDD VSS} 50p 30p min 0]]
    file delete [file join $root layout tdc_dly_1.lef]
    lassign [timecell_cli measure tdc_dly_1 -corner tt -build $root] code output
    list $code $output [file exists [file join $root measure]]
} -result [list 1 "timecell: abstract [file join $work noabstract layout tdc_dly_1.lef] is missing" 0]

test measure-1.10 {an extracted netlist older than the layout fails} -body {
    set root [standin_root stale tdc_dly_1 [standin_gate tdc_dly_1 {A X VDD VSS} 50p 30p min 0] \
        sg13g2_buf_1 [standin_gate sg13g2_buf_1 {X A VDD VSS} 50p 30p min 0]]
    write [file join $root layout tdc_dly_1.gds] ""
    file mtime [file join $root extracted tdc_dly_1.spice] [expr {[clock seconds] - 60}]
    lassign [timecell_cli measure tdc_dly_1 -corner tt -build $root] code output
    list $code $output
} -result {1 {timecell: the extracted netlist of tdc_dly_1 is older than its layout: run signoff extract signoff/timecell.toml tdc_dly_1}}

# BENCH LOG PARSER

set good "delay_rise_ps       =  7.08010e+01
delay_fall_ps       =  7.11590e+01
mismatch_ps         =  3.57560e-01
mismatch_pct        =  5.03750e-01
vdd_sensitivity_pct =  -1.77650e+00
energy_fj           =  1.92120e+01
rise_s              =  7.080668e-11 targ=  2.942067e-10 trig=  2.250000e-10
"
proc parse {text} {
    set log [write [file join $::work parse.log] $text]
    timecell::measure::parse_figures $log $timecell::measure::figures
}

test measure-2.1 {a good log gives every figure} -body {
    set figures [parse $good]
    list [dict get $figures delay_rise_ps] [dict get $figures vdd_sensitivity_pct] [dict size $figures]
} -result {70.801 -1.7765 6}

test measure-2.2 {a garbled figure line fails} -body {
    expect_fail parse [string map {7.08010e+01 7.08e+0x1} $good]
} -result "garbled figure in [file join $work parse.log]: delay_rise_ps       =  7.08e+0x1"

test measure-2.3 {a missing figure fails} -body {
    expect_fail parse [string map {energy_fj extra_fj} $good]
} -result "the bench printed no energy_fj in [file join $work parse.log]"

test measure-2.4 {a delay in seconds lacks its prefix and fails} -body {
    expect_fail parse [string map {7.08010e+01 7.08010e-11} $good]
} -result "delay_rise_ps = 7.08010e-11 in [file join $work parse.log] seems to lack its unit's prefix (ps)"

test measure-2.5 {an energy in joules fails, one just above the prefix limit passes} -body {
    list [string match "*energy_fj*lack its unit's prefix (fj)" [expect_fail parse [string map {1.92120e+01 1.9212e-14} $good]]] \
        [dict get [parse [string map {1.92120e+01 1.1e-06} $good]] energy_fj] \
        [string match "*lack*" [expect_fail parse [string map {1.92120e+01 0.9e-06} $good]]]
} -result {1 1.1e-6 1}

test measure-2.6 {a failed measure fails} -body {
    expect_fail parse [string map {5.03750e-01 failed} $good]
} -result "failed measure in [file join $work parse.log]: mismatch_pct        =  failed"

test measure-2.7 {an ngspice error line fails} -body {
    expect_fail parse "Error: Bad value.\n$good"
} -result "ngspice error in [file join $work parse.log]: Error: Bad value."

test measure-2.8 {a figure printed twice must repeat its value} -body {
    list [dict get [parse "$good\nenergy_fj = 1.92120e+01\n"] energy_fj] \
        [expect_fail parse "$good\nenergy_fj = 2.0e+01\n"]
} -result [list 19.212 "energy_fj is printed twice in [file join $work parse.log], as 19.212 and 2.0e+01"]

test measure-2.9 {a missing log fails} -body {
    expect_fail timecell::measure::parse_figures [file join $work none.log] energy_fj
} -result "run log [file join $work none.log] is missing"

test measure-2.10 {a NaN figure fails} -body {
    string match "garbled figure*" [expect_fail parse [string map {1.92120e+01 nan} $good]]
} -result 1

# REFERENCE DECK

set dcoPorts [write [file join $work ports dco_stage_1.spice] ".subckt dco_stage_1 A T0 T1 T2 Y VDD VSS\n.ends\n"]
set invPorts [write [file join $work ports sg13g2_inv_1.spice] ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"]

test measure-3.1 {the reference takes the cell's nets by pin name, trim pins left open} -body {
    set deck [timecell::measure::reference_deck [list title "Xdut0 a 0 vnom 0 y0 vdut 0 dco_stage_1" ".end"] \
        $tt $invPorts dco_stage_1 sg13g2_inv_1 $dcoPorts]
    lsearch -inline [split $deck \n] Xdut0*
} -result {Xdut0 y0 a vdut 0 sg13g2_inv_1}

test measure-3.2 {the trim measures stay in the cell's deck and leave the reference's} -body {
    set lines [timecell::measure::read_bench [file join $projectRoot benches dco_stage_1.sp]]
    set cellDeck [timecell::measure::deck $lines $tt $dcoPorts]
    set referenceDeck [timecell::measure::reference_deck $lines $tt $invPorts dco_stage_1 sg13g2_inv_1 $dcoPorts]
    list [regexp {trim_monotonic} $cellDeck] [regexp {trim_} $referenceDeck] [regexp {dco_stage_1\n} $referenceDeck] \
        [regexp {delay_rise_ps} $referenceDeck]
} -result {1 0 0 1}

test measure-3.3 {a reference pin that the cell lacks fails} -body {
    set other [write [file join $work ports other.spice] ".subckt sg13g2_inv_1 Y A B VDD VSS\n.ends\n"]
    expect_fail timecell::measure::reference_deck [list title "Xdut a y vdd 0 tdc_dly_1"] $tt $other \
        dco_stage_1 sg13g2_inv_1 $dcoPorts
} -result {sg13g2_inv_1 has pin B, which dco_stage_1 lacks}

test measure-3.4 {an instance with the wrong net count fails} -body {
    expect_fail timecell::measure::reference_deck [list title "Xdut0 a y0 vdut 0 dco_stage_1"] $tt $invPorts \
        dco_stage_1 sg13g2_inv_1 $dcoPorts
} -result {bench instance Xdut0 has 4 nets, dco_stage_1 has 7 pins}

test measure-3.5 {a bench without the cell fails} -body {
    expect_fail timecell::measure::reference_deck [list title "R1 a 0 1k"] $tt $invPorts \
        dco_stage_1 sg13g2_inv_1 $dcoPorts
} -result {the bench has no instance of dco_stage_1}

test measure-3.6 {a netlist without the subcircuit fails} -body {
    expect_fail timecell::measure::ports $invPorts dco_stage_1
} -result {sg13g2_inv_1.spice has no .subckt dco_stage_1}

test measure-3.7 {the bench's own corner lines give way to the corner's} -body {
    set deck [timecell::measure::deck [list title ".lib cornerMOSlv.lib mos_tt" ".param vdd=1.2" ".include x.spice" ".param ramp=50p"] \
        [timecell::measure::corner $limits ss] $invPorts]
    list [regexp -all {mos_ss} $deck] [regexp -all {mos_tt} $deck] [regexp -all {vdd=1.08} $deck] \
        [regexp -all {vdd=1.2} $deck] [regexp -all {x.spice} $deck] [regexp -all {ramp=50p} $deck] [regexp {\.temp 125} $deck]
} -result {1 0 1 0 0 1 1}

# MISMATCH, KNOWN DELAYS
# shard measure-4.* measure-5.*

# Rise waits for the later of two copies with min, for the earlier with max.
# The kit's cells are 1.92 um (buf_1) and 2.88 um (inv_4) wide in its LEF.
foreach {number cell reference ports referencePorts pick invert rise fall kitWidth} {
    1 tdc_dly_1 sg13g2_buf_1 {A X VDD VSS} {X A VDD VSS} min 0 50 30 1.92
    2 tdc_dly_1 sg13g2_buf_1 {A X VDD VSS} {X A VDD VSS} max 0 30 50 1.92
    3 inv_gr_4 sg13g2_inv_4 {A Y VDD VSS} {Y A VDD VSS} min 1 30 50 2.88
    4 inv_gr_4 sg13g2_inv_4 {A Y VDD VSS} {Y A VDD VSS} max 1 50 30 2.88
} {
    test measure-4.$number "$cell bench reads rise $rise ps and fall $fall ps" -body {
        set root [standin_root mismatch$number $cell [standin_gate $cell $ports 50p 30p $pick $invert] \
            $reference [standin_gate $reference $referencePorts 50p 30p $pick $invert]]
        set result [timecell::measure::measure $cell $tt $root [file join $projectRoot benches $cell.sp]]
        set ours [dict get $result $cell]
        set kit [dict get $result $reference]
        list [near [dict get $ours delay_rise_ps] $rise 0.05] [near [dict get $ours delay_fall_ps] $fall 0.05] \
            [near [dict get $ours mismatch_ps] 20 0.05] [near [dict get $ours mismatch_pct] 50 0.1] \
            [near [dict get $kit delay_rise_ps] $rise 0.05] [near [dict get $ours area_um2] [expr {4.32 * 3.78}] 1e-6] \
            [near [dict get $kit area_um2] [expr {$kitWidth * 3.78}] 1e-6]
    } -result {ok ok ok ok ok ok ok}
}

# TRIM TABLE

set trimPorts {A T0 T1 T2 Y VDD VSS}
proc trim_figures {name table} {
    set root [standin_root trim_$name dco_stage_1 [standin_trim dco_stage_1 $::trimPorts $table] \
        sg13g2_inv_1 [standin_gate sg13g2_inv_1 {Y A VDD VSS} 40p 40p min 1]]
    cell_figures dco_stage_1 $root $::tt "" $timecell::measure::trimFigures
}

# 40 ps at code 0 and a unit step of 5 ps, with code K moved by the given
# fraction of a step.
proc linear_table {args} {
    set table {}
    for {set k 0} {$k < 8} {incr k} {
        set delay [expr {40.0 + 5.0 * $k}]
        if {[dict exists $args $k]} {
            set delay [expr {$delay + 5.0 * [dict get $args $k]}]
        }
        lappend table $delay
    }
    return $table
}

test measure-5.1 {a linear table is monotonic with no step error} -body {
    set figures [trim_figures linear [linear_table]]
    list [near [dict get $figures trim_delay_ps_0] 40 0.05] [near [dict get $figures trim_delay_ps_7] 75 0.05] \
        [dict get $figures trim_monotonic] [near [dict get $figures trim_step_error_pct] 0 0.2]
} -result {ok ok 1.0 ok}

test measure-5.2 {a step error just past 20 % reads past it} -body {
    near [dict get [trim_figures past [linear_table 3 0.205]] trim_step_error_pct] 20.5 0.1
} -result ok

test measure-5.3 {a step error just inside 20 % reads inside it} -body {
    near [dict get [trim_figures inside [linear_table 3 0.195]] trim_step_error_pct] 19.5 0.1
} -result ok

test measure-5.4 {the largest error counts, early or late in the table} -body {
    list [near [dict get [trim_figures early [linear_table 1 0.21 6 -0.15]] trim_step_error_pct] 21 0.1] \
        [near [dict get [trim_figures late [linear_table 1 0.15 6 -0.21]] trim_step_error_pct] 21 0.1]
} -result {ok ok}

test measure-5.5 {a table falling at its first step is not monotonic} -body {
    dict get [trim_figures first {40 39 50 55 60 65 70 75}] trim_monotonic
} -result 0.0

test measure-5.6 {a table falling at its last step is not monotonic} -body {
    dict get [trim_figures last {40 45 50 55 60 65 70 69}] trim_monotonic
} -result 0.0

test measure-5.7 {two equal neighbours are not monotonic} -body {
    dict get [trim_figures flat {40 45 50 55 55 65 70 75}] trim_monotonic
} -result 0.0

test measure-5.8 {a code whose output never switches fails the measurement} -body {
    regexp {^(ngspice error|failed measure) in .*rise_5_s} [expect_fail trim_figures stuck {40 45 50 55 60 stuck 70 75}]
} -result 1

# ENERGY
# shard measure-6.* measure-7.*

# Switched capacitance of the stand-in plus the D pin of the stand-in
# register on X (5 fF), times VDD squared; the leakage resistors draw 4.8 uA
# that must be taken off.
test measure-6.1 {energy of a switch stand-in is its node capacitance times VDD squared} -body {
    set root [standin_root energy tdc_dly_1 [standin_switches tdc_dly_1 {A X VDD VSS} 10f 8f 500k] \
        sg13g2_buf_1 [standin_switches sg13g2_buf_1 {X A VDD VSS} 10f 8f 500k]]
    set expected [expr {(10 + 8 + 5) * 1.2 * 1.2}]
    near [dict get [cell_figures tdc_dly_1 $root $tt] energy_fj] $expected [expr {0.02 * $expected}]
} -result ok

# 20 fF more on the output of the built cell must add 20 fF x VDD^2.
test measure-6.2 {an added node capacitance adds its energy on the built cell} -body {
    set root [built_root energy_built tdc_dly_1 sg13g2_buf_1]
    set before [dict get [cell_figures tdc_dly_1 $root $tt] energy_fj]
    set netlist [file join $root extracted tdc_dly_1.spice]
    set text [timecell::read_file $netlist]
    write $netlist [string map {".ends tdc_dly_1" "Cadded X VSS 20f\n.ends tdc_dly_1"} $text]
    set after [dict get [cell_figures tdc_dly_1 $root $tt] energy_fj]
    near [expr {$after - $before}] [expr {20 * 1.2 * 1.2}] [expr {0.05 * 20 * 1.2 * 1.2}]
} -result ok

# VDD SENSITIVITY

# Two plain runs of the whole bench at VDD +-5 % against the bench's own figure.
test measure-7.1 {VDD sensitivity agrees with two plain delay runs} -body {
    set root [built_root sensitivity tdc_dly_1 sg13g2_buf_1]
    set nominal [cell_figures tdc_dly_1 $root $tt]
    set mean {}
    foreach vdd {1.26 1.14} {
        set corner [dict replace $tt vdd $vdd]
        set figures [cell_figures tdc_dly_1 $root $corner]
        lappend mean [expr {[dict get $figures delay_rise_ps] + [dict get $figures delay_fall_ps]}]
    }
    set plain [expr {([lindex $mean 0] - [lindex $mean 1]) / ([dict get $nominal delay_rise_ps] + [dict get $nominal delay_fall_ps]) / 0.1}]
    set bench [dict get $nominal vdd_sensitivity_pct]
    list [expr {$bench < 0}] [near $bench $plain [expr {0.02 * abs($plain)}]]
} -result {1 ok}

# LEAKAGE OF THE DELAY BENCHES
# shard measure-8.*
# Against the runs of make measure, which the unit tests follow. Each delay
# bench takes the leakage of each input state off its energy: it must be
# the current of the stage's own source at the operating point of that
# state, every source of the bench held at its level 10 ps before the input
# edge that ends the state and every register's RESET_B held low, since
# the current into a register's pins depends on what it stores. A window
# of the transient that still carries the loads' charge is off by orders
# of magnitude.

# The deck's .param values, as text.
proc deck_params {deck} {
    set params [dict create]
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            foreach {- name value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*(\{[^\}]*\}|\S+)} $rest] {
                dict set params [string tolower $name] $value
            }
        }
    }
    return $params
}

# A SPICE number, or an expression in braces over numbers and parameters.
proc spice_value {text params} {
    set text [string trim $text "{} "]
    set tokens [regexp -all -inline {[A-Za-z_]\w*|[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?[A-Za-z]*|[-+*/()]|\S} $text]
    set words {}
    foreach token $tokens {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $params [string tolower $token]]} {
                error "unknown parameter $token in $text"
            }
            lappend words ([spice_value [dict get $params [string tolower $token]] $params])
        } elseif {[regexp {^[0-9.]} $token]} {
            lappend words [timecell::measure::spice_number $token]
        } elseif {$token in {+ - * / ( )}} {
            lappend words $token
        } else {
            error "cannot read '$token' in $text"
        }
    }
    return [expr [join $words]]
}

# Level of a pwl source at a time, held before its first point and after
# its last.
proc pwl_level {points params time} {
    set values [lmap word [regexp -all -inline {\{[^\}]*\}|\S+} $points] {spice_value $word $params}]
    if {[llength $values] < 2 || [llength $values] % 2} {
        error "pwl with an odd count of values: $points"
    }
    set before [lrange $values 0 1]
    foreach {at value} $values {
        if {$at > $time} {
            lassign $before from start
            if {$at == $from} {
                return $start
            }
            return [expr {$start + ($value - $start) * ($time - $from) / ($at - $from)}]
        }
        set before [list $at $value]
    }
    return [lindex $before 1]
}

# The deck with every pwl source held at its level at the time, and the
# RESET_B pin of every register tied low.
proc state_deck {deck time} {
    set params [deck_params $deck]
    set ports [timecell::measure::ports [file join $::projectRoot build extracted dfrbp_dice_1.spice] dfrbp_dice_1]
    set reset [expr {[lsearch -exact $ports RESET_B] + 1}]
    if {!$reset} {
        error "dfrbp_dice_1 has no RESET_B pin"
    }
    set lines {}
    foreach line [split $deck \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\s*(v\S*\s+\S+\s+\S+)\s+pwl\s*\((.*)\)\s*$} $line -> head points]} {
            set line "$head [pwl_level $points $params $time]"
        } elseif {[regexp -nocase {^x} [lindex $words 0]] && [lindex $words end] eq "dfrbp_dice_1"} {
            set line [join [lreplace $words $reset $reset 0]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Each name the bench ran at tt and ss, each input state: ok when the
# bench's leakage term is within 2 % of the operating point's current.
proc leakage_against_op {cell} {
    set result {}
    foreach corner {tt ss} {
        foreach name [list $cell [timecell::measure::reference $cell]] {
            set folder [file join $::projectRoot build measure $cell $corner $name]
            foreach file {deck.sp run.log} {
                if {![file isfile [file join $folder $file]]} {
                    error "[file join $folder $file] is missing: run make measure first"
                }
            }
            set deck [timecell::read_file [file join $folder deck.sp]]
            set bench [timecell::measure::parse_figures [file join $folder run.log] {leak_low leak_high}]
            set params [deck_params $deck]
            foreach {state edge} {low rise_at high fall_at} {
                set time [expr {[spice_value $edge $params] - 10e-12}]
                set op [dict get [operating_point [file join $::work op $cell $corner $name $state] [state_deck $deck $time]] vdut]
                set term [dict get $bench leak_$state]
                if {abs($term - $op) <= 0.02 * abs($op)} {
                    lappend result $name-$corner-$state-ok
                } else {
                    lappend result [format "%s-%s-%s-%.4g-against-%.4g" $name $corner $state $term $op]
                }
            }
        }
    }
    return $result
}

test measure-8.1 {the helpers read parameters and hold a pwl at its level} -body {
    set params [deck_params ".param vdd=1.2\n.param ramp=50p rise_at={100p+ramp}"]
    set points {0 0 {rise_at} 0 {rise_at+ramp} {vdd}}
    lmap value [list [spice_value {{rise_at+ramp/2}} $params] [pwl_level $points $params 0] \
        [pwl_level $points $params 175e-12] [pwl_level $points $params 1e-9]] {format %.6g $value}
} -result {1.75e-10 0 0.6 1.2}

test measure-8.2 {inv_gr_4 and sg13g2_inv_4: the bench's leakage is the operating point's} -body {
    leakage_against_op inv_gr_4
} -result {inv_gr_4-tt-low-ok inv_gr_4-tt-high-ok sg13g2_inv_4-tt-low-ok sg13g2_inv_4-tt-high-ok inv_gr_4-ss-low-ok inv_gr_4-ss-high-ok sg13g2_inv_4-ss-low-ok sg13g2_inv_4-ss-high-ok}

test measure-8.3 {tdc_dly_1 and sg13g2_buf_1: the bench's leakage is the operating point's} -body {
    leakage_against_op tdc_dly_1
} -result {tdc_dly_1-tt-low-ok tdc_dly_1-tt-high-ok sg13g2_buf_1-tt-low-ok sg13g2_buf_1-tt-high-ok tdc_dly_1-ss-low-ok tdc_dly_1-ss-high-ok sg13g2_buf_1-ss-low-ok sg13g2_buf_1-ss-high-ok}

test measure-8.4 {dco_stage_1 and sg13g2_inv_1: the bench's leakage is the operating point's} -body {
    leakage_against_op dco_stage_1
} -result {dco_stage_1-tt-low-ok dco_stage_1-tt-high-ok sg13g2_inv_1-tt-low-ok sg13g2_inv_1-tt-high-ok dco_stage_1-ss-low-ok dco_stage_1-ss-high-ok sg13g2_inv_1-ss-low-ok sg13g2_inv_1-ss-high-ok}

cleanupTests
