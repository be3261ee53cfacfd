namespace eval timecell::measure {
    variable figures {delay_rise_ps delay_fall_ps mismatch_ps mismatch_pct vdd_sensitivity_pct energy_fj}
    variable trimFigures {trim_delay_ps_0 trim_delay_ps_1 trim_delay_ps_2 trim_delay_ps_3
                          trim_delay_ps_4 trim_delay_ps_5 trim_delay_ps_6 trim_delay_ps_7
                          trim_monotonic trim_step_error_pct}
    # a register bench prints these in a plain run; the search adds setup
    # and hold, and the worse of each pair of edges
    variable registerFigures {clk_q_rise_ps clk_q_fall_ps q_trans_rise_ps q_trans_fall_ps
                              reset_q_clk_low_ps reset_q_clk_high_ps clk_charge_ff d_charge_ff
                              energy_toggle_fj energy_const_fj leak_q0_nw leak_q1_nw}
    # Q where each reset's RESET_B falls through 90 % and rises through 10 %
    # of VDD, and the Q it must stand at there
    variable resetLevels {q_before_reset_low_v 1 q_after_reset_low_v 0
                          q_before_reset_high_v 1 q_after_reset_high_v 0}
    variable searchFigures {setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps}
    variable worstFigures {clk_q_ps {clk_q_rise_ps clk_q_fall_ps}
                           setup_ps {setup_rise_ps setup_fall_ps}
                           hold_ps {hold_rise_ps hold_fall_ps}}
    # Each trial: the parameter that places its D edge, its bracket, the
    # CLK-to-Q it may push out by 10 % at most, and Q after the capture.
    variable trials {
        setup_rise {param ts_rise bracket setup reference clk_q_rise_ps q 1}
        setup_fall {param ts_fall bracket setup reference clk_q_fall_ps q 0}
        hold_rise  {param th_rise bracket hold reference clk_q_fall_ps q 0}
        hold_fall  {param th_fall bracket hold reference clk_q_rise_ps q 1}
    }
    variable pushout 1.1
    variable resolution 2e-12          ;# a search ends once its bracket is this narrow (s)
    # the leakage registers, and the Q each holds
    variable leakRegisters {xlk0 0 xlk1 1}
    variable trialRuns                 ;# trial runs so far, by run folder
    variable prefixed {ps fj ff nw}   ;# units whose figures must not come in the base unit
    variable differences {mismatch_ps}   ;# may round to zero, so no prefix check
}

# COMMAND

proc timecell::measure::run {args} {
    set options [timecell::options $args [list corner "" build build vdd "" bench "" netlist "" header "" \
        limits [timecell::path signoff timecell.limits.toml]]]
    set cell [lindex [dict get $options args] 0]
    if {[llength [dict get $options args]] > 1} {
        timecell::fail "measure takes one cell: [dict get $options args]"
    }
    timecell::require_cell $cell
    if {[dict get $options corner] eq ""} {
        timecell::fail "measure needs -corner NAME"
    }
    if {[dict get $options netlist] ne "" || [dict get $options header] ne ""} {
        alone $cell $options
        return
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
    set folder [file join $build measure $cell [dict get $corner name]]
    timecell::write_file [file join $folder table.txt] "[table $result]\n"
    timecell::write_file [file join $folder figures.txt] [figure_lines $result]
}

# The cell alone on a netlist and a model header that a sign-off bench
# gives, without its kit reference; figures are printed as NAME = VALUE.
proc timecell::measure::alone {cell options} {
    variable figures
    variable trimFigures
    foreach key {netlist header vdd} {
        if {[dict get $options $key] eq ""} {
            timecell::fail "measure with -netlist or -header needs -netlist, -header and -vdd"
        }
    }
    set vdd [dict get $options vdd]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        timecell::fail "-vdd must be a positive number of volts, not '$vdd'"
    }
    set netlist [file normalize [dict get $options netlist]]
    set header [file normalize [dict get $options header]]
    foreach file [list $netlist $header] {
        if {![file isfile $file]} {
            timecell::fail "$file is missing"
        }
    }
    # the supply the header sets is the one the figures are read against
    foreach line [split [timecell::read_file $header] \n] {
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*(\S+)} $line -> set]
                && (![string is double -strict $set] || abs($set - $vdd) > 1e-9 * $vdd)} {
            timecell::fail "[file tail $header] sets vdd=$set, but -vdd is $vdd"
        }
    }
    set build [timecell::build_root $options]
    set bench [dict get $options bench]
    if {$bench eq ""} {
        set bench [timecell::path benches $cell.sp]
    }
    if {![file isfile $bench]} {
        timecell::fail "no bench for $cell: $bench is missing"
    }
    set lines [read_bench $bench]
    set held [lsearch -all -inline -exact -not [instanced $lines] $cell]
    if {[llength $held]} {
        timecell::fail "measure on a given netlist takes a bench of $cell alone; this one also holds [join $held {, }]"
    }
    set deck [deck $lines [dict create name [dict get $options corner]] [list $netlist] [list ".include $header"]]
    set folder [file join $build measure $cell [dict get $options corner]]
    if {[register_bench $lines]} {
        set storage [timecell::storage::load [storage_file $cell] $cell $netlist]
        set values [measure_register $folder $deck $storage $vdd]
    } else {
        set wanted $figures
        if {[lsearch -glob $lines {*trim_monotonic*}] >= 0} {
            lappend wanted {*}$trimFigures
        }
        set values [parse_figures [simulate $folder $deck] $wanted]
    }
    set text ""
    dict for {name value} $values {
        append text "$name = $value\n"
    }
    puts -nonewline $text
    timecell::write_file [file join $folder figures.txt] $text
}

# One line a figure, "NAME FIGURE VALUE", for the cell and its reference.
proc timecell::measure::figure_lines {result} {
    set text ""
    foreach name [list [dict get $result cell] [dict get $result reference]] {
        dict for {figure value} [dict get $result $name] {
            append text "$name $figure $value\n"
        }
    }
    return $text
}

# Figures of one name from a figures file that timecell measure wrote.
proc timecell::measure::read_figure_lines {file name} {
    if {![file isfile $file]} {
        timecell::fail "figures file $file is missing: run timecell measure first"
    }
    set values {}
    foreach line [split [timecell::read_file $file] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]]} {
            timecell::fail "garbled line in $file: $line"
        }
        if {[lindex $line 0] eq $name} {
            dict set values [lindex $line 1] [lindex $line 2]
        }
    }
    if {![dict size $values]} {
        timecell::fail "$file holds no figure of $name"
    }
    return $values
}

# Measures a cell and its kit reference at one corner. Returns a dict:
# cell, reference, corner, and figures of each (a dict figure -> value).
# A bench that sets the trial parameters (ts_rise ...) is a register bench:
# its plain run gives the register figures and the search adds setup and hold.
proc timecell::measure::measure {cell corner build bench} {
    variable figures
    variable trimFigures
    set reference [reference $cell]
    if {![file isfile $bench]} {
        timecell::fail "no bench for $cell: $bench is missing"
    }
    set lines [read_bench $bench]
    set register [register_bench $lines]

    # a bench that prints the trim figures must print the whole table
    set trimmed [expr {[lsearch -glob $lines {*trim_monotonic*}] >= 0}]

    set folder [file join $build measure $cell [dict get $corner name]]
    set result [dict create cell $cell reference $reference corner $corner]
    foreach name [list $cell $reference] {
        # the extracted netlist of every cell that the deck holds
        set held [instanced $lines]
        if {$name ne $cell} {
            set held [lsearch -all -inline -exact -not $held $cell]
        }
        set netlists [list [extracted $name $build]]
        foreach used $held {
            if {$used ne $name} {
                lappend netlists [extracted $used $build]
            }
        }
        set area [area $name $build]
        set wanted $figures
        if {$name eq $cell} {
            set deck [deck $lines $corner $netlists]
            if {$trimmed} {
                lappend wanted {*}$trimFigures
            }
        } else {
            set deck [reference_deck $lines $corner $netlists $cell $reference [file join $build extracted $cell.spice]]
        }
        if {$register} {
            set storage [timecell::storage::load [storage_file $name] $name [file join $build extracted $name.spice]]
            set values [measure_register [file join $folder $name] $deck $storage [dict get $corner vdd]]
        } else {
            set log [simulate [file join $folder $name] $deck]
            set values [parse_figures $log $wanted]
        }
        dict set values area_um2 $area
        dict set result $name $values
    }
    return $result
}

# The extracted netlist of a cell, which must be newer than its layout.
proc timecell::measure::extracted {name build} {
    set netlist [file join $build extracted $name.spice]
    if {![file isfile $netlist]} {
        timecell::fail "no extracted netlist for $name: $netlist is missing (signoff extract signoff/timecell.toml $name)"
    }
    set layout [file join $build layout $name.gds]
    if {[file isfile $layout] && [file mtime $layout] > [file mtime $netlist]} {
        timecell::fail "the extracted netlist of $name is older than its layout: run signoff extract signoff/timecell.toml $name"
    }
    return $netlist
}

# Names of the subcircuits that the bench instantiates.
proc timecell::measure::instanced {lines} {
    set names {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $words 0]] && [llength $words] > 2} {
            lappend names [lindex $words end]
        }
    }
    return [lsort -unique $names]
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

# The bench's own corner lines give way to the corner and netlists given
# here, or to a header that carries the models, temperature and supply.
proc timecell::measure::deck {lines corner netlists {header {}}} {
    if {![llength $header]} {
        set kit [file join [timecell::pdk_root] ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
        set header [list \
            "* corner [dict get $corner name]: process [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C" \
            ".lib $kit mos_[dict get $corner process]" \
            ".temp [dict get $corner temp]" \
            ".param vdd=[dict get $corner vdd]"]
    }
    foreach netlist $netlists {
        lappend header ".include [file normalize $netlist]"
    }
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
proc timecell::measure::reference_deck {lines corner netlists cell reference cellNetlist} {
    set cellPorts [ports $cellNetlist $cell]
    # the reference's own netlist is the one named after it, or the only one
    set own [lsearch -inline -glob $netlists */$reference.spice]
    if {$own eq "" && [llength $netlists] == 1} {
        set own [lindex $netlists 0]
    }
    if {$own eq ""} {
        timecell::fail "no netlist named $reference.spice among [join $netlists {, }]"
    }
    set referencePorts [ports $own $reference]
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
    return [deck $rewritten $corner $netlists]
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

# The measure that line K of a log reports as failed, or "". An error line
# that names no measure belongs to the failed measure on the next line
# that is not blank, as ngspice prints "no such vector".
proc timecell::measure::failed_measure {lines index} {
    set line [lindex $lines $index]
    if {[regexp -nocase {^\s*error:?\s+measure\s+(\w+)} $line -> name]
        || [regexp {^\s*\.meas\w*\s+\w+\s+(\w+)\s.*\sfailed!?\s*$} $line -> name]
        || [regexp {^\s*(\w+)\s*=\s*failed\s*$} $line -> name]} {
        return $name
    }
    if {[regexp -nocase {^\s*error\M} $line]} {
        for {set next [expr {$index + 1}]} {$next < [llength $lines]} {incr next} {
            set following [lindex $lines $next]
            if {[string trim $following] ne ""} {
                if {[regexp {^\s*\.meas\w*\s+\w+\s+(\w+)\s.*\sfailed!?\s*$} $following -> name]} {
                    return $name
                }
                break
            }
        }
    }
    return ""
}

# Figures of a run log as a dict. An ngspice error, a failed measure, or a
# wanted figure that is missing, printed twice with two values, not a
# number or in the base unit all fail. The failures of measures named in
# ignored (another part of the bench's) are skipped.
proc timecell::measure::parse_figures {log wanted {ignored {}}} {
    variable prefixed
    variable differences
    if {![file isfile $log]} {
        timecell::fail "run log $log is missing"
    }
    set found [dict create]
    set lines [split [timecell::read_file $log] \n]
    set index -1
    foreach line $lines {
        incr index
        set failed [failed_measure $lines $index]
        if {$failed ne ""} {
            if {$failed in $ignored} {
                continue
            }
            timecell::fail "failed measure in $log: [string trim $line]"
        }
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

# REGISTER BENCHES

# 1 when the bench sets the trial parameters, 0 when it sets none of them;
# a bench that sets some fails.
proc timecell::measure::register_bench {lines} {
    variable trials
    set needed {trials setup_lo setup_hi hold_lo hold_hi tstop trial_stop}
    dict for {trial info} $trials {
        lappend needed [dict get $info param]
    }
    set found {}
    foreach name $needed {
        if {[param_lines $lines $name] ne ""} {
            lappend found $name
        }
    }
    if {![llength $found]} {
        return 0
    }
    set missing [lmap name $needed {expr {$name in $found ? [continue] : $name}}]
    if {[llength $missing]} {
        timecell::fail "the register bench sets no [join $missing {, }]"
    }
    return 1
}

# Indices of the .param lines that set a name.
proc timecell::measure::param_lines {lines name} {
    set found {}
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.param\s} $line] && [regexp "(^|\\s)$name\\s*=" $line]} {
            lappend found $index
        }
        incr index
    }
    return $found
}

# The value of a parameter that the deck sets once, as a number.
proc timecell::measure::param_value {deck name} {
    set lines [split $deck \n]
    set found [param_lines $lines $name]
    if {[llength $found] != 1} {
        timecell::fail "the bench sets $name [expr {[llength $found] ? "[llength $found] times" : "nowhere"}]"
    }
    if {![regexp "(?:^|\\s)$name\\s*=\\s*(\\S+)" [lindex $lines [lindex $found 0]] -> text]} {
        timecell::fail "cannot read $name in the bench"
    }
    return [spice_number $text]
}

# The deck with parameters set to new values, each on the one line that sets it.
proc timecell::measure::set_params {deck values} {
    set lines [split $deck \n]
    dict for {name value} $values {
        set found [param_lines $lines $name]
        if {[llength $found] != 1} {
            timecell::fail "the bench sets $name [expr {[llength $found] ? "[llength $found] times" : "nowhere"}]"
        }
        set index [lindex $found 0]
        lset lines $index [regsub "(^|\\s)$name\\s*=\\s*\\S+" [lindex $lines $index] "\\1$name=[format %.6g $value]"]
    }
    return [join $lines \n]
}

# A SPICE number with an optional scale suffix, such as 1.2n or -200p.
proc timecell::measure::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])[a-z]*$} $text -> number suffix]} {
        return [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    timecell::fail "'$text' is not a number"
}

# The storage list that sets the leakage registers' state: the cell's own,
# or ours for a kit cell.
proc timecell::measure::storage_file {name} {
    foreach file [list [timecell::path cells $name storage.tcl] [timecell::path benches qcrit $name.storage.tcl]] {
        if {[file isfile $file]} {
            return $file
        }
    }
    timecell::fail "no storage list for $name (cells/$name/storage.tcl or benches/qcrit/$name.storage.tcl): the leakage registers need it"
}

# .ic lines that put each leakage register in its state: CLK low, D equal
# to Q, so the master holds D and the slave Q.
proc timecell::measure::leakage_ics {storage vdd} {
    variable leakRegisters
    set lines {}
    foreach {instance q} $leakRegisters {
        set levels [timecell::qcrit::expected $storage [timecell::qcrit::case_settings low-q$q-equal]]
        dict for {node level} $levels {
            lappend lines ".ic v($instance.$node)=[expr {$level * $vdd}]"
        }
    }
    return $lines
}

# The deck with lines added before its .end.
proc timecell::measure::add_lines {deck added} {
    set lines [split $deck \n]
    set end [lsearch -regexp $lines {^\s*\.end\s*$}]
    if {$end < 0} {
        timecell::fail "the bench has no .end line"
    }
    return [join [linsert $lines $end {*}$added] \n]
}

# Runs a register bench: a plain run of the main and leakage registers, then
# the search for setup and hold with the trial registers alone. Returns its
# figures.
proc timecell::measure::measure_register {folder deck storage vdd} {
    variable registerFigures
    variable resetLevels
    variable leakRegisters
    variable trials
    variable worstFigures
    variable resolution
    variable trialRuns
    file delete -force $folder
    set trialRuns($folder) 0
    foreach name [list {*}[lmap {name value} $leakRegisters {set name}] xff xsr xsf xhr xhf] {
        if {![regexp -nocase -line "^\\s*$name\\s" $deck]} {
            timecell::fail "the register bench has no instance $name"
        }
    }
    set brackets {}
    dict for {trial info} $trials {
        set bracket [dict get $info bracket]
        dict set brackets $trial [list [param_value $deck ${bracket}_lo] [param_value $deck ${bracket}_hi]]
    }

    # the plain run: the main and leakage registers
    set plainDeck [add_lines [set_params $deck {trials 0}] [leakage_ics $storage $vdd]]
    set log [simulate [file join $folder plain] $plainDeck]
    set values [parse_figures $log [list {*}$registerFigures {*}[dict keys $resetLevels] \
        leak_state_q0_v leak_state_q1_v] [trial_measures]]
    set values [settled_resets $values $vdd $log]
    foreach {state q} {leak_state_q0_v 0 leak_state_q1_v 1} {
        set level [dict get $values $state]
        if {![q_settled $level $q $vdd]} {
            timecell::fail "the leakage register meant to hold Q = $q reads Q = $level V in $log"
        }
        dict unset values $state
    }

    # the trials, alone and short
    set trialDeck [set_params $deck [dict create trials 1 tstop [param_value $deck trial_stop]]]
    set evaluate [list [namespace current]::run_trials $folder $trialDeck $values $vdd]
    set found [search $brackets $evaluate $resolution]
    dict for {trial time} $found {
        dict set values ${trial}_ps [format %.6g [expr {$time * 1e12}]]
    }
    foreach {name pair} $worstFigures {
        dict set values $name [worst [lmap figure $pair {dict get $values $figure}]]
    }
    return $values
}

# The plain run's figures without the reset levels, once each level is
# past 90 % or 10 % of VDD as it must be. A reset that starts before Q has
# settled, or ends before Q has cleared, gives no RESET_B-to-Q.
proc timecell::measure::settled_resets {values vdd log} {
    variable resetLevels
    dict for {name q} $resetLevels {
        if {![dict exists $values $name]} {
            timecell::fail "the bench printed no $name in $log"
        }
        set level [dict get $values $name]
        if {![q_settled $level $q $vdd]} {
            set edge [expr {[string match *before* $name] ? "falls" : "rises"}]
            set clk [expr {[string match *high* $name] ? "high" : "low"}]
            timecell::fail "Q is at [format %.4g $level] V where RESET_B $edge with CLK $clk in $log, not [expr {$q ? "above 90" : "below 10"}] % of VDD"
        }
        dict unset values $name
    }
    return $values
}

# 1 when Q stands past 90 % of VDD for q = 1, or below 10 % for q = 0.
proc timecell::measure::q_settled {level q vdd} {
    expr {$q ? $level >= 0.9 * $vdd : $level <= 0.1 * $vdd}
}

# The greater of a list of figures: the worse of two edges.
proc timecell::measure::worst {values} {
    if {![llength $values]} {
        timecell::fail "no figure to take the worst of"
    }
    return [tcl::mathfunc::max {*}$values]
}

# Evaluates trials at the times given (trial -> s) in a run of the trials
# alone, in a folder named by its count. Returns trial -> 1 when it
# captured in time, else 0.
proc timecell::measure::run_trials {folder deck values vdd times} {
    variable trials
    variable trialRuns
    set count [incr trialRuns($folder)]
    set params {}
    dict for {trial time} $times {
        dict set params [dict get $trials $trial param] $time
    }
    set log [simulate [file join $folder [format trial%02d $count]] [set_params $deck $params]]
    return [trial_outcomes [parse_trials $log] $values $vdd $log]
}

# Names of the trials' measures.
proc timecell::measure::trial_measures {} {
    variable trials
    set names {}
    dict for {trial info} $trials {
        lappend names try_${trial}_s end_${trial}_v
    }
    return $names
}

# Whether each trial captured in time: Q crossed 50 % no later than the
# pushout times the plain run's CLK-to-Q for that edge, and stands on the
# captured side of 10 % or 90 % of VDD when read.
proc timecell::measure::trial_outcomes {parsed values vdd log} {
    variable trials
    variable pushout
    set outcomes {}
    dict for {trial info} $trials {
        set delay [dict get $parsed $trial delay]
        set level [dict get $parsed $trial level]
        set limit [expr {$pushout * [dict get $values [dict get $info reference]] * 1e-12}]
        set settled [q_settled $level [dict get $info q] $vdd]
        dict set outcomes $trial [expr {$delay ne "" && $delay <= $limit && $settled}]
    }
    return $outcomes
}

# Each trial's CLK-to-Q in s ("" when Q never crossed) and Q at the read,
# from a run log. Measures other than the trials' may fail: a trial run
# stops before their windows. An ngspice error that is not a measure's, a
# trial measure that is neither printed nor failed, or a garbled or doubled
# value fails.
proc timecell::measure::parse_trials {log} {
    variable trials
    if {![file isfile $log]} {
        timecell::fail "run log $log is missing"
    }
    set names [trial_measures]
    set found [dict create]
    set failed {}
    set lines [split [timecell::read_file $log] \n]
    set index -1
    foreach line $lines {
        incr index
        set name [failed_measure $lines $index]
        if {$name ne ""} {
            if {$name in $names} {
                lappend failed $name
            }
            continue
        }
        if {[regexp -nocase {^\s*error\M} $line]} {
            timecell::fail "ngspice error in $log: [string trim $line]"
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value] || $name ni $names} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            timecell::fail "garbled figure in $log: [string trim $line]"
        }
        if {[dict exists $found $name] && [dict get $found $name] != $value} {
            timecell::fail "$name is printed twice in $log, as [dict get $found $name] and $value"
        }
        dict set found $name [expr {double($value)}]
    }
    set result {}
    dict for {trial info} $trials {
        set delay ""
        if {[dict exists $found try_${trial}_s]} {
            if {"try_${trial}_s" in $failed} {
                timecell::fail "try_${trial}_s is both printed and failed in $log"
            }
            set delay [dict get $found try_${trial}_s]
        } elseif {"try_${trial}_s" ni $failed} {
            timecell::fail "the bench printed no try_${trial}_s in $log"
        }
        if {![dict exists $found end_${trial}_v]} {
            timecell::fail "the bench printed no end_${trial}_v in $log"
        }
        dict set result $trial [dict create delay $delay level [dict get $found end_${trial}_v]]
    }
    return $result
}

# Bisects every trial's time between its bracket ends (trial -> {low high},
# in s), all trials in each evaluation. A trial must fail at its low end and
# pass at its high end. The step count is fixed by the widest bracket; the
# result is the least passing time found (trial -> s), within resolution.
# evaluate is a command prefix that takes trial -> time and returns
# trial -> 0|1.
proc timecell::measure::search {brackets evaluate resolution} {
    set low {}
    set high {}
    set steps 0
    dict for {trial bracket} $brackets {
        lassign $bracket from to
        if {![string is double -strict $from] || ![string is double -strict $to] || $from >= $to} {
            timecell::fail "the bracket of $trial is not two rising numbers: $bracket"
        }
        dict set low $trial $from
        dict set high $trial $to
        set steps [expr {max($steps, int(ceil(log(($to - $from) / $resolution) / log(2))))}]
    }
    set outcomes [{*}$evaluate $high]
    dict for {trial to} $high {
        if {![dict get $outcomes $trial]} {
            timecell::fail "$trial does not capture in time at its bracket's high end ([format %.4g [expr {$to * 1e12}]] ps)"
        }
    }
    set outcomes [{*}$evaluate $low]
    dict for {trial from} $low {
        if {[dict get $outcomes $trial]} {
            timecell::fail "$trial captures in time at its bracket's low end ([format %.4g [expr {$from * 1e12}]] ps)"
        }
    }
    for {set step 0} {$step < $steps} {incr step} {
        set times {}
        set open {}
        dict for {trial from} $low {
            set to [dict get $high $trial]
            if {$to - $from > $resolution} {
                dict set times $trial [expr {($from + $to) / 2.0}]
                lappend open $trial
            } else {
                dict set times $trial $to
            }
        }
        if {![llength $open]} {
            break
        }
        set outcomes [{*}$evaluate $times]
        foreach trial $open {
            if {[dict get $outcomes $trial]} {
                dict set high $trial [dict get $times $trial]
            } else {
                dict set low $trial [dict get $times $trial]
            }
        }
    }
    return $high
}

# TABLE

proc timecell::measure::table {result} {
    variable figures
    variable trimFigures
    variable registerFigures
    variable searchFigures
    variable worstFigures
    set cell [dict get $result cell]
    set reference [dict get $result reference]
    set corner [dict get $result corner]
    set ours [dict get $result $cell]
    set kit [dict get $result $reference]
    set lines [list "$cell at [dict get $corner name] ([dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C)"]
    lappend lines [format "%-20s %14s %14s %8s" figure $cell $reference ratio]
    set order [list {*}$figures {*}$registerFigures {*}$searchFigures {*}[dict keys $worstFigures] area_um2 {*}$trimFigures]
    foreach name $order {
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
