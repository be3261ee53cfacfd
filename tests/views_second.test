source [file join [file dirname [info script]] common.tcl]

set work [scratch views_second]
set limits [file join $projectRoot signoff timecell.limits.toml]
set tt [timecell::measure::corner $limits tt]

proc built {path} {
    set file [file join $::projectRoot {*}$path]
    if {![file isfile $file]} {
        error "$file is missing: run make cells first"
    }
    return $file
}

# A datasheet figure in a row that starts with the given cells.
proc datasheet_row {file first second} {
    foreach line [split [timecell::read_file $file] \n] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] eq $first && [lindex $cells 1] eq $second} {
            return $cells
        }
    }
    error "no row '$first | $second' in $file"
}

# ENERGY
# The characteriser's rise_power of sg13g2_inv_1 at 45 ps and 50 fF, plus
# the load's CV2 that it takes off, against the supply energy of a plain run
# with one edge. CV2 is 72 fJ against some 3 fJ inside the cell, so taking
# it off the wrong edge, or not at all, is far outside the 3 %.

# shard views-second-1.*
test views-second-1.1 {rise energy plus the load's CV2 is the supply energy of a plain run} -body {
    set netlist [built {build kit_reference extracted sg13g2_inv_1.spice}]
    set functions [dict create outputs {Y !A} drive 1]
    set description [timecell::views::describe sg13g2_inv_1 $netlist $functions]
    dict set description slews {0.045 0.09}
    dict set description loads {0.001 0.05}
    set arc [lindex [dict get $description arcs] 0]
    set log [timecell::measure::simulate [file join $work characteriser] \
        [timecell::views::arc_deck $description $tt $arc]]
    set figures [timecell::views::read_log $log]
    set rise [timecell::views::table_value $figures rise_power 0_1 1.2 0.045 0.05]
    set fall [timecell::views::table_value $figures fall_power 0_1 1.2 0.045 0.05]

    set bench [file join $projectRoot tests cases views energy_inv_1.sp]
    set deck [timecell::measure::deck [timecell::measure::read_bench $bench] $tt $netlist]
    set plain [timecell::measure::parse_figures [timecell::measure::simulate [file join $work plain] $deck] energy_rise_fj]
    set supply [dict get $plain energy_rise_fj]
    set ours [expr {($rise + 0.05e-12 * 1.2 * 1.2 / 1e-12) * 1000.0}]
    list [expr {abs($ours - $supply) / $supply < 0.03}] [expr {$supply > 70 && $supply < 85}] \
        [expr {abs($fall) * 1000.0 < 10}]
} -result {1 1 1}

# DATASHEET
# Figures of the committed datasheet against the committed Liberty, read
# from its text: a factor of 1000 or a swapped column shows.

test views-second-2.1 {datasheet delays and transitions are the Liberty's at the stated slew} -body {
    set liberty [timecell::read_file [built {views lib timecell_tt.lib}]]
    set row [datasheet_row [built {views datasheet tdc_dly_1.md}] tt 11]
    set wrong {}
    foreach {column table} {2 cell_rise 4 cell_fall 6 rise_transition 8 fall_transition} {
        set expected [expr {1000.0 * [timecell::liberty::point $liberty tdc_dly_1 A X $table 0.045 0.011]}]
        if {abs([lindex $row $column] - $expected) > 0.06} {
            lappend wrong "$table: [lindex $row $column] ps, Liberty $expected ps"
        }
    }
    set wrong
} -result {}

test views-second-2.2 {the datasheet's energy is the Liberty's rise and fall power at the first point} -body {
    set liberty [timecell::read_file [built {views lib timecell_tt.lib}]]
    set body [timecell::liberty::group $liberty cell inv_gr_4]
    set power [lindex [timecell::liberty::groups [timecell::liberty::group $body pin Y] internal_power] 0]
    set values {}
    foreach table {rise_power fall_power} {
        regexp {values\s*\(\s*\\?\s*"([^",]+)} [timecell::liberty::group $power $table *] -> first
        lappend values [string trim $first]
    }
    set expected [expr {1000.0 * ([lindex $values 0] + [lindex $values 1])}]
    # the energy row is the only one that starts with the corner and this figure
    set row [datasheet_row [built {views datasheet inv_gr_4.md}] tt [format %.2f $expected]]
    llength $row
} -result 5

test views-second-2.3 {the datasheet's pin capacitance is the Liberty's in fF} -body {
    set liberty [timecell::read_file [built {views lib timecell_tt.lib}]]
    set pin [timecell::liberty::group [timecell::liberty::group $liberty cell dco_stage_1] pin T2]
    regexp {\mcapacitance\s*:\s*([0-9.eE+-]+)} $pin -> capacitance
    set row [datasheet_row [built {views datasheet dco_stage_1.md}] T2 input]
    expr {abs([lindex $row 3] - 1000.0 * $capacitance) < 0.006}
} -result 1

# LEAKAGE
# Against the Liberty that timecell views wrote in this build, before the
# unit tests: each state's leakage must be VDD times the current of every
# source at the DC operating point of the characteriser's own leakage deck.
# A read while the transient still moves away from that point is off.

# shard views-second-3.*
proc leakage_against_op {name corner} {
    set limits [file join $::projectRoot signoff timecell.limits.toml]
    set info [timecell::measure::corner $limits $corner]
    set vdd [dict get $info vdd]
    if {[string match sg13g2_* $name]} {
        set functions [dict get [timecell::views::read_kit_functions [file join $::projectRoot signoff kit_reference.function.tcl]] $name]
        set netlist [built [list build kit_reference extracted $name.spice]]
        set liberty [built [list build kit_reference lib kit_reference_$corner.lib]]
    } else {
        set functions [timecell::views::read_functions [file join $::projectRoot cells $name function.tcl]]
        set netlist [built [list build extracted $name.spice]]
        set liberty [built [list build views lib timecell_$corner.lib]]
    }
    set description [timecell::views::describe $name $netlist $functions]
    set currents [operating_point [file join $::work op $name $corner] [timecell::views::leakage_deck $description $info]]

    set written [dict create]
    set cell [timecell::liberty::group [timecell::read_file $liberty] cell $name]
    foreach group [timecell::liberty::groups $cell leakage_power] {
        if {![regexp {\mvalue\s*:\s*([^;\s]+)\s*;} $group -> value] || ![regexp {\mwhen\s*:\s*"([^"]*)"} $group -> when]} {
            error "a leakage group of $name in $liberty lacks its value or when"
        }
        dict set written $when $value
    }
    set result {}
    set index 0
    foreach state [timecell::views::states [dict get $description inputs]] {
        set when [timecell::views::when $state]
        set current [dict get $currents vdd_$index]
        if {[dict exists $currents vhigh_$index]} {
            set current [expr {$current + [dict get $currents vhigh_$index]}]
        }
        set op [expr {-$current * $vdd * 1e12}]
        if {![dict exists $written $when]} {
            lappend result "$when-missing"
        } elseif {abs([dict get $written $when] - $op) > 0.01 * abs($op)} {
            lappend result [format "%s-%s-%.4g-against-%.4g" $corner $when [dict get $written $when] $op]
        }
        incr index
    }
    if {$index != [dict size $written]} {
        lappend result "[dict size $written]-groups-for-$index-states"
    }
    return $result
}

test views-second-3.1 {tdc_dly_1: every state's leakage in the Liberty is the DC operating point's} -body {
    concat [leakage_against_op tdc_dly_1 tt] [leakage_against_op tdc_dly_1 ss]
} -result {}

test views-second-3.2 {inv_gr_4 and dco_stage_1: every state's leakage is the DC operating point's} -body {
    concat [leakage_against_op inv_gr_4 tt] [leakage_against_op inv_gr_4 ss] \
        [leakage_against_op dco_stage_1 tt] [leakage_against_op dco_stage_1 ss]
} -result {}

test views-second-3.3 {the kit references: every state's leakage is the DC operating point's} -body {
    set result {}
    foreach name {sg13g2_buf_1 sg13g2_inv_4 sg13g2_inv_1} {
        foreach corner {tt ss} {
            lappend result {*}[lmap item [leakage_against_op $name $corner] {string cat $name- $item}]
        }
    }
    set result
} -result {}

cleanupTests
