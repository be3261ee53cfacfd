# Checks the table indices of timecell views between their points: every
# arc is run at the grid and at the 16 centres of its cells, and each centre
# is compared with the mean of its four corners, which is what linear
# interpolation gives there. Usage: tclsh grid_study.tcl FOLDER JOBS CELL...
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root lib]
package require timecell
set timecell::root $root

lassign $argv out jobs
set cells [lrange $argv 2 end]
if {$out eq "" || ![string is integer -strict $jobs] || ![llength $cells]} {
    puts stderr "usage: tclsh grid_study.tcl FOLDER JOBS CELL..."
    exit 2
}
set build [file join $root build]
set corners [timecell::views::corners [timecell::path signoff timecell.limits.toml]]
set kit [timecell::views::read_kit_functions [timecell::path signoff kit_reference.function.tcl]]
set work [file normalize $out]

proc centres {values} {
    set result {}
    for {set k 0} {$k < [llength $values] - 1} {incr k} {
        lappend result [expr {([lindex $values $k] + [lindex $values [expr {$k + 1}]]) / 2.0}]
    }
    return $result
}

# RUNS
set jobList {}
set studied {}
foreach cell $cells {
    if {[dict exists $kit $cell]} {
        set netlist [timecell::views::netlist $build [file join kit_reference extracted] $cell]
        set description [timecell::views::describe $cell $netlist [dict get $kit $cell]]
    } else {
        set netlist [timecell::views::netlist $build extracted $cell]
        set description [timecell::views::describe $cell $netlist \
            [timecell::views::read_functions [timecell::path cells $cell function.tcl]]]
    }
    set centre [dict replace $description slews [centres [dict get $description slews]] \
        loads [centres [dict get $description loads]]]
    lappend studied $description
    foreach {corner info} $corners {
        foreach arc [dict get $description arcs] {
            set job [timecell::views::arc_name $arc]
            lappend jobList [list $cell $corner $job [file join $work $cell $corner $job grid] \
                [timecell::views::arc_deck $description $info $arc]]
            lappend jobList [list $cell $corner $job [file join $work $cell $corner $job centre] \
                [timecell::views::arc_deck $centre $info $arc]]
        }
    }
}
timecell::views::run_jobs $work $jobList $jobs

# COMPARISON
# An error is given as a share of signoff's allowance, 5 % or 2 ps.
puts [format "%-14s %-6s %-22s %-16s %8s %8s %8s" cell corner arc table "slew" "load" "share"]
set overall 0
foreach description $studied {
    set cell [dict get $description name]
    foreach {corner info} $corners {
        foreach arc [dict get $description arcs] {
            set folder [file join $work $cell $corner [timecell::views::arc_name $arc]]
            set grid [timecell::views::read_log [file join $folder grid run.log]]
            set centre [timecell::views::read_log [file join $folder centre run.log]]
            foreach table {cell_rise cell_fall rise_transition fall_transition} {
                set worst {0 - -}
                for {set i 0} {$i < 4} {incr i} {
                    for {set j 0} {$j < 4} {incr j} {
                        set corners4 {}
                        foreach {a b} [list $i $j [expr {$i + 1}] $j $i [expr {$j + 1}] [expr {$i + 1}] [expr {$j + 1}]] {
                            lappend corners4 [dict get $grid ${table}_${a}_$b]
                        }
                        set interpolated [expr {[tcl::mathop::+ {*}$corners4] / 4.0}]
                        set simulated [dict get $centre ${table}_${i}_$j]
                        set share [expr {abs($interpolated - $simulated) / max(0.05 * abs($simulated), 2e-12)}]
                        if {$share > [lindex $worst 0]} {
                            set worst [list $share $i $j]
                        }
                    }
                }
                lassign $worst share i j
                set overall [expr {max($overall, $share)}]
                puts [format "%-14s %-6s %-22s %-16s %8s %8s %8.2f" $cell $corner [timecell::views::arc_name $arc] $table \
                    [format %.4g [lindex [centres [dict get $description slews]] $i]] \
                    [format %.4g [lindex [centres [dict get $description loads]] $j]] $share]
            }
        }
    }
}
puts [format "largest share of the allowance: %.2f" $overall]
