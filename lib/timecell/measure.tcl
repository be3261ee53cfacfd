namespace eval timecell::measure {
    variable figures {delay_rise_ps delay_fall_ps mismatch_ps mismatch_pct vdd_sensitivity_pct energy_fj}
    variable trimFigures {trim_delay_ps_0 trim_delay_ps_1 trim_delay_ps_2 trim_delay_ps_3
                          trim_delay_ps_4 trim_delay_ps_5 trim_delay_ps_6 trim_delay_ps_7
                          trim_monotonic trim_step_error_pct}
    variable prefixed {ps fj}   ;# units whose figures must not come in the base unit
    variable differences {mismatch_ps}   ;# may round to zero, so no prefix check
}

# COMMAND

proc timecell::measure::run {args} {
    set options [timecell::options $args [list corner "" build build vdd "" bench "" \
        limits [timecell::path signoff timecell.limits.toml]]]
    set cell [lindex [dict get $options args] 0]
    if {[llength [dict get $options args]] > 1} {
        timecell::fail "measure takes one cell: [dict get $options args]"
    }
    timecell::require_cell $cell
    if {[dict get $options corner] eq ""} {
        timecell::fail "measure needs -corner NAME"
    }
    set corner [corner [dict get $options limits] [dict get $options corner]]
    if {[dict get $options vdd] ne ""} {
        set vdd [dict get $options vdd]
        if {![string is double -strict $vdd] || $vdd <= 0} {
            timecell::fail "-vdd must be a positive number of volts, not '$vdd'"
        }
        dict set corner vdd $vdd
    }
    set build [timecell::build_root $options]
    set bench [dict get $options bench]
    if {$bench eq ""} {
        set bench [timecell::path benches $cell.sp]
    }
    set result [measure $cell $corner $build $bench]
    puts [table $result]
    timecell::write_file [file join $build measure $cell [dict get $corner name] table.txt] "[table $result]\n"
}

# Measures a cell and its kit reference at one corner. Returns a dict:
# cell, reference, corner, and figures of each (a dict figure -> value).
proc timecell::measure::measure {cell corner build bench} {
    variable figures
    variable trimFigures
    set reference [reference $cell]
    if {![file isfile $bench]} {
        timecell::fail "no bench for $cell: $bench is missing"
    }
    set lines [read_bench $bench]

    # a bench that prints the trim figures must print the whole table
    set trimmed [expr {[lsearch -glob $lines {*trim_monotonic*}] >= 0}]

    set folder [file join $build measure $cell [dict get $corner name]]
    set result [dict create cell $cell reference $reference corner $corner]
    foreach name [list $cell $reference] {
        set netlist [file join $build extracted $name.spice]
        if {![file isfile $netlist]} {
            timecell::fail "no extracted netlist for $name: $netlist is missing (signoff extract signoff/timecell.toml $name)"
        }
        set layout [file join $build layout $name.gds]
        if {[file isfile $layout] && [file mtime $layout] > [file mtime $netlist]} {
            timecell::fail "the extracted netlist of $name is older than its layout: run signoff extract signoff/timecell.toml $name"
        }
        set area [area $name $build]
        set wanted $figures
        if {$name eq $cell} {
            set deck [deck $lines $corner $netlist]
            if {$trimmed} {
                lappend wanted {*}$trimFigures
            }
        } else {
            set deck [reference_deck $lines $corner $netlist $cell $reference [file join $build extracted $cell.spice]]
        }
        set log [simulate [file join $folder $name] $deck]
        set values [parse_figures $log $wanted]
        dict set values area_um2 $area
        dict set result $name $values
    }
    return $result
}

# CORNERS AND REFERENCES

# A corner of the limits file: name, process, vdd, temp.
proc timecell::measure::corner {limitsFile name} {
    set limits [timecell::read_toml $limitsFile]
    set names {}
    if {[dict exists $limits corner]} {
        foreach entry [dict get $limits corner] {
            lappend names [dict get $entry name]
            if {[dict get $entry name] eq $name} {
                foreach key {process vdd temp} {
                    if {![dict exists $entry $key]} {
                        timecell::fail "corner $name in [file tail $limitsFile] has no $key"
                    }
                }
                return [dict create name $name process [dict get $entry process] \
                    vdd [dict get $entry vdd] temp [dict get $entry temp]]
            }
        }
    }
    timecell::fail "unknown corner '$name' ([file tail $limitsFile] has [expr {[llength $names] ? [join $names {, }] : {no corner}}])"
}

proc timecell::measure::reference {cell} {
    set inventory [timecell::plan::read_inventory [timecell::path signoff plan.tcl]]
    foreach {kind name info} $inventory {
        if {$kind eq "cell" && $name eq $cell} {
            if {![dict exists $info reference]} {
                timecell::fail "signoff/plan.tcl names no kit reference for $cell"
            }
            return [dict get $info reference]
        }
    }
    timecell::fail "unknown cell '$cell'"
}

# Area of the abstract: the one timecell layout wrote, or the kit's LEF for a kit cell.
proc timecell::measure::area {name build} {
    if {[string match sg13g2_* $name]} {
        set lef [file join [timecell::pdk_root] ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
        set text [timecell::read_file $lef]
        set start [string first "MACRO $name\n" $text]
        set end [string first "END $name\n" $text $start]
        if {$start < 0 || $end < 0
            || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [string range $text $start $end] -> width height]} {
            timecell::fail "the kit's LEF has no SIZE for $name"
        }
    } else {
        set lef [file join $build layout $name.lef]
        set abstract [timecell::layout::read_abstract $lef $name]
        set width [dict get $abstract width]
        set height [dict get $abstract height]
    }
    return [expr {$width * $height}]
}

# DECKS

# The bench as lines, title first; continuation lines are joined.
proc timecell::measure::read_bench {file} {
    set lines {}
    set first 1
    foreach line [split [timecell::read_file $file] \n] {
        if {$first} {
            if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "."} {
                timecell::fail "bench [file tail $file] has no title line"
            }
            lappend lines $line
            set first 0
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 1} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    if {![llength $lines]} {
        timecell::fail "bench [file tail $file] is empty"
    }
    return $lines
}

# The bench's own corner lines give way to the corner and netlist given here.
proc timecell::measure::deck {lines corner netlist} {
    set kit [file join [timecell::pdk_root] ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set header [list \
        "* corner [dict get $corner name]: process [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C" \
        ".lib $kit mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".include [file normalize $netlist]"]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.(lib|include|inc|temp)(\s|$)} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*\S+\s*$} $line]} {
            continue
        }
        lappend body $line
    }
    return [join [list [lindex $lines 0] {*}$header {*}$body] \n]\n
}

# The same bench with every instance of the cell replaced by the kit
# reference, pins matched by name. Pins the reference lacks (the trim
# inputs) are left open, and the trim measures are dropped with them.
proc timecell::measure::reference_deck {lines corner netlist cell reference cellNetlist} {
    set cellPorts [ports $cellNetlist $cell]
    set referencePorts [ports $netlist $reference]
    foreach port $referencePorts {
        if {$port ni $cellPorts} {
            timecell::fail "$reference has pin $port, which $cell lacks"
        }
    }
    set rewritten {}
    set replaced 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $words 0]] && [lindex $words end] eq $cell} {
            set nets [lrange $words 1 end-1]
            if {[llength $nets] != [llength $cellPorts]} {
                timecell::fail "bench instance [lindex $words 0] has [llength $nets] nets, $cell has [llength $cellPorts] pins"
            }
            set byPort [dict create]
            foreach port $cellPorts net $nets {
                dict set byPort $port $net
            }
            set connected {}
            foreach port $referencePorts {
                lappend connected [dict get $byPort $port]
            }
            lappend rewritten "[lindex $words 0] [join $connected] $reference"
            incr replaced
            continue
        }
        if {[regexp -nocase {^\s*\.meas\w*\s+\w+\s+trim_} $line]} {
            continue
        }
        lappend rewritten $line
    }
    if {!$replaced} {
        timecell::fail "the bench has no instance of $cell"
    }
    return [deck $rewritten $corner $netlist]
}

# Port names of a subcircuit in a netlist, continuation lines joined.
proc timecell::measure::ports {netlist name} {
    set text [regsub -all {\n\+} [timecell::read_file $netlist] " "]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $name} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    timecell::fail "[file tail $netlist] has no .subckt $name"
}

# RUNNING

# A fresh run folder with the kit's .spiceinit, set to one thread, and the deck.
proc timecell::measure::run_folder {folder deck} {
    file delete -force $folder
    file mkdir $folder
    set init [timecell::read_file [file join [timecell::pdk_root] ihp-sg13g2 libs.tech ngspice .spiceinit]]
    timecell::write_file [file join $folder .spiceinit] "$init\nset num_threads=1\n"
    timecell::write_file [file join $folder deck.sp] $deck
}

# One run folder, ngspice in batch mode.
proc timecell::measure::simulate {folder deck} {
    set ngspice [timecell::require_tool ngspice]
    set pdkRoot [timecell::pdk_root]
    run_folder $folder $deck
    set log [file join $folder run.log]

    set here [pwd]
    cd $folder
    set status [catch {exec env PDK_ROOT=$pdkRoot PDK=ihp-sg13g2 $ngspice -b deck.sp >& run.log} message options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            timecell::fail "ngspice exited with [lindex $code 2] on [file join $folder deck.sp], see $log"
        }
        timecell::fail "ngspice failed on [file join $folder deck.sp] ($message), see $log"
    }
    return $log
}

# Figures of a run log as a dict. An ngspice error, a failed measure, or a
# wanted figure that is missing, printed twice with two values, not a
# number or in the base unit all fail.
proc timecell::measure::parse_figures {log wanted} {
    variable prefixed
    variable differences
    if {![file isfile $log]} {
        timecell::fail "run log $log is missing"
    }
    set found [dict create]
    foreach line [split [timecell::read_file $log] \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            timecell::fail "ngspice error in $log: [string trim $line]"
        }
        if {[regexp {^\s*meas.*\sfailed!?\s*$} $line] || [regexp {^\s*(\w+)\s*=\s*failed\s*$} $line]} {
            timecell::fail "failed measure in $log: [string trim $line]"
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            continue
        }
        if {$name ni $wanted} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            timecell::fail "garbled figure in $log: [string trim $line]"
        }
        if {[dict exists $found $name]} {
            # ngspice prints a measure that uses other parameter measures
            # once more at the end, with the same value
            if {[dict get $found $name] != $value} {
                timecell::fail "$name is printed twice in $log, as [dict get $found $name] and $value"
            }
            continue
        }
        set unit [lindex [split $name _] end]
        if {$unit in $prefixed && $name ni $differences && $value != 0 && abs($value) < 1e-6} {
            timecell::fail "$name = $value in $log seems to lack its unit's prefix ($unit)"
        }
        dict set found $name [expr {double($value)}]
    }
    foreach name $wanted {
        if {![dict exists $found $name]} {
            timecell::fail "the bench printed no $name in $log"
        }
    }
    return $found
}

# TABLE

proc timecell::measure::table {result} {
    variable figures
    variable trimFigures
    set cell [dict get $result cell]
    set reference [dict get $result reference]
    set corner [dict get $result corner]
    set ours [dict get $result $cell]
    set kit [dict get $result $reference]
    set lines [list "$cell at [dict get $corner name] ([dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C)"]
    lappend lines [format "%-20s %14s %14s %8s" figure $cell $reference ratio]
    foreach name [list {*}$figures area_um2 {*}$trimFigures] {
        if {![dict exists $ours $name]} {
            continue
        }
        set value [dict get $ours $name]
        if {[dict exists $kit $name]} {
            set other [dict get $kit $name]
            set ratio [expr {$other != 0 ? [format %.2f [expr {$value / $other}]] : "-"}]
            lappend lines [format "%-20s %14.4g %14.4g %8s" $name $value $other $ratio]
        } else {
            lappend lines [format "%-20s %14.4g %14s %8s" $name $value - -]
        }
    }
    return [join $lines \n]
}
