#!/usr/bin/env tclsh
namespace eval probe {
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
    variable cell dfrbp_dice_1
    variable here [file dirname [file normalize [info script]]]
    variable ports {CLK D RESET_B Q Q_N VDD VSS}

    # trapezoid of 6 pC with a FWHM of 0.1 ns
    variable start 7e-9
    variable rise 20e-12
    variable top 80e-12
    variable fall 20e-12
    variable charge 6e-12
    variable before 10e-12   ;# levels before the hit are read this long ahead of it
    variable settle 2e-9   ;# the flip is read this long after the pulse ends
    variable tolerance 0.01   ;# integrated charge against FWHM x peak
}
lappend auto_path [file join $probe::root lib]
package require timecell
set timecell::root $probe::root

proc probe::usage {} {
    return "usage: probe.tcl NETLIST \[-build DIR\] \[-jobs N\] \[-nets LIST\] \[-cases LIST\] \[-storage FILE\] \[-corner NAME\]"
}

# CASES

# the cases of timecell qcrit, in its order
proc probe::case_names {} {
    return [timecell::qcrit::case_names]
}

# CLK, stored value and D at the hit
proc probe::case_settings {name} {
    set settings [timecell::qcrit::case_settings $name]
    return [dict create clkhit [dict get $settings clock] stored [dict get $settings stored] dhit [dict get $settings dhit]]
}

# Logic value of every storage node before the hit. The master holds the
# stored value while CLK is high and follows D while it is low; the slave
# holds the stored value. m1 = m3 = D and s1 = s3 = !D.
proc probe::expected {storage settings} {
    set stored [dict get $settings stored]
    set master [expr {[dict get $settings clkhit] ? $stored : [dict get $settings dhit]}]
    set values {}
    foreach node [dict get $storage master] value [list $master [expr {1 - $master}] $master [expr {1 - $master}]] {
        dict set values $node $value
    }
    foreach node [dict get $storage slave] value [list [expr {1 - $stored}] $stored [expr {1 - $stored}] $stored] {
        dict set values $node $value
    }
    return $values
}

# STORAGE LIST

# Returns master, slave (four nodes each) and nets, a list of net and group
# in the file's order, storage nodes first.
proc probe::read_storage {file} {
    set storage [timecell::storage::load $file $probe::cell]
    set latches [dict get $storage latches]
    if {[lsort [dict keys $latches]] ne {master slave}} {
        timecell::fail "storage list $file: latches must be master and slave, not '[dict keys $latches]'"
    }
    set result [dict create nets {}]
    foreach latch {master slave} {
        if {[llength [dict get $latches $latch]] != 4} {
            timecell::fail "storage list $file: latch $latch has [llength [dict get $latches $latch]] nodes, not the 4 of a DICE latch"
        }
        dict set result $latch [dict get $latches $latch]
        foreach node [dict get $latches $latch] {
            dict lappend result nets $node $latch
        }
    }
    dict for {group nets} [dict get $storage nets] {
        foreach net $nets {
            dict lappend result nets $net $group
        }
    }

    # ngspice folds case, so Q and q would share measures
    set seen {}
    foreach {net group} [dict get $result nets] {
        if {[string tolower $net] in $seen} {
            timecell::fail "storage list $file lists net $net twice, once in another case"
        }
        lappend seen [string tolower $net]
    }
    return $result
}

# NETLIST

# Ports and nets of the cell's subcircuit, and the text with every MOSFET
# line turned into an instance, because the kit's models are subcircuits.
proc probe::read_netlist {file} {
    variable cell
    variable ports
    set name [file tail $file]
    if {![file isfile $file]} {
        timecell::fail "netlist $file is missing"
    }
    set text [regsub -all {\n\+} [timecell::read_file $file] " "]

    set inside 0
    set found 0
    set subcktPorts {}
    set nets {}
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend subcktPorts $word
                lappend nets [string tolower $word]
            }
        } elseif {$first eq ".ends" && $inside} {
            set inside 0
        } elseif {$inside && [regexp {^[A-Za-z]} $first]} {
            set type [string index $first 0]
            set terminals {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend terminals $word
            }
            if {$type in {m x}} {
                set terminals [lrange $terminals 0 end-1]
            } elseif {$type in {r c l d v i}} {
                set terminals [lrange $terminals 0 1]
            } else {
                timecell::fail "$name: device line of unknown kind in $cell: [string trim $line]"
            }
            foreach terminal $terminals {
                lappend nets [string tolower $terminal]
            }
        }
        if {$first ne "" && [string index $first 0] eq "m"} {
            set line "X[string range [string trimleft $line] 1 end]"
        }
        lappend lines $line
    }
    if {!$found} {
        timecell::fail "$name has no .subckt $cell"
    }
    if {$inside} {
        timecell::fail "$name: .subckt $cell has no .ends"
    }
    foreach port $ports {
        if {$port ni $subcktPorts} {
            timecell::fail "$name: .subckt $cell has no port $port"
        }
    }
    return [dict create ports $subcktPorts nets [lsort -unique $nets] text [join $lines \n]]
}

proc probe::check_nets {storage netlist file} {
    foreach {net group} [dict get $storage nets] {
        if {[string tolower $net] ni [dict get $netlist nets]} {
            timecell::fail "net $net ($group) of the storage list is not in [file tail $file]"
        }
    }
}

# DECKS

# A port is probed on the testbench net of its own name.
proc probe::node {net netlist} {
    if {[string tolower $net] in [string tolower [dict get $netlist ports]]} {
        return $net
    }
    return x1.$net
}

proc probe::peak {} {
    variable rise
    variable top
    variable fall
    variable charge
    return [expr {$charge / ($top + ($rise + $fall) / 2.0)}]
}

proc probe::read_time {} {
    variable start
    variable rise
    variable top
    variable fall
    variable settle
    return [expr {$start + $rise + $top + $fall + $settle}]
}

# Current source and its 0 V sense source for one net; the sense current is
# positive when charge is pushed into the net.
proc probe::hit_lines {net netlist direction} {
    variable start
    variable rise
    variable top
    variable fall
    set node [node $net $netlist]
    set pulse "PULSE(0 [peak] $start $rise $fall $top 1)"
    if {$direction eq "push"} {
        return "Vsense 0 hit 0\nIhit hit $node $pulse"
    }
    return "Vsense 0 hit 0\nIhit $node hit $pulse"
}

# Measure lines and the names they print. Every run reads the level of
# every listed net before the hit and the storage nodes after it; a hit run
# adds the integrated charge and the swing of the hit net.
proc probe::measures {storage netlist hitNet} {
    variable start
    variable before
    set lines {}
    set names {}
    set ahead [expr {$start - $before}]
    set read [read_time]
    foreach {net group} [dict get $storage nets] {
        set label [string tolower $net]
        lappend lines ".meas tran pre_$label FIND v([node $net $netlist]) AT=$ahead"
        lappend names pre_$label
    }
    foreach node [concat [dict get $storage master] [dict get $storage slave]] {
        set label [string tolower $node]
        set voltage v([node $node $netlist])
        lappend lines ".meas tran post_$label FIND $voltage AT=$read" \
            ".meas tran low_$label MIN $voltage FROM=$start TO=$read" \
            ".meas tran high_$label MAX $voltage FROM=$start TO=$read"
        lappend names post_$label low_$label high_$label
    }
    if {$hitNet ne ""} {
        set voltage v([node $hitNet $netlist])
        lappend lines ".meas tran charge_hit INTEG i(Vsense) FROM=$ahead TO=$read" \
            ".meas tran low_hit MIN $voltage FROM=$start TO=$read" \
            ".meas tran high_hit MAX $voltage FROM=$start TO=$read"
        lappend names charge_hit low_hit high_hit
    }
    return [list [join $lines \n] $names]
}

proc probe::deck {template corner netlistFile netlist settings hitLines measureLines} {
    set kit [file join [timecell::pdk_root] ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    return [string map [list \
        @KIT@ $kit @PROCESS@ [dict get $corner process] @TEMP@ [dict get $corner temp] \
        @NETLIST@ $netlistFile @VDD@ [dict get $corner vdd] \
        @STORED@ [dict get $settings stored] @DHIT@ [dict get $settings dhit] \
        @CLKHIT@ [dict get $settings clkhit] @PORTS@ [join [dict get $netlist ports]] \
        @HIT@ [expr {$hitLines eq "" ? "* none, reference run" : $hitLines}] \
        @STOP@ [expr {[read_time] + 80e-12}] @MEASURES@ $measureLines] $template]
}

# JUDGING

# 0 below 0.3 VDD, 1 above 0.7 VDD, mid from 0.3 to 0.7 VDD.
proc probe::level {volts vdd} {
    if {$volts < 0.3 * $vdd} {
        return 0
    }
    if {$volts > 0.7 * $vdd} {
        return 1
    }
    return mid
}

# Directions of a hit by the diffusions on the net and its level, as
# timecell qcrit strikes it; none for a net that reaches only gates.
proc probe::directions {diffusions net volts vdd} {
    return [timecell::qcrit::directions [timecell::qcrit::kinds_of $diffusions $net] $volts $vdd]
}

proc probe::charge_agrees {integrated nominal} {
    variable tolerance
    return [expr {abs($integrated - $nominal) <= $tolerance * abs($nominal)}]
}

# Storage nodes must sit at their expected values before the hit, or the
# case did not set up what it claims.
proc probe::check_setup {figures expected vdd where} {
    dict for {node value} $expected {
        set volts [dict get $figures pre_[string tolower $node]]
        if {[level $volts $vdd] ne $value} {
            timecell::fail "$where: $node is at [format %.3f $volts] V before the hit, not at $value"
        }
    }
}

# Flipped nodes (after the hit at the other level or undecided) and crossed
# nodes (past VDD/2 at some time after the hit start), each with volts.
proc probe::judge {figures expected vdd} {
    set flips {}
    set crossed {}
    dict for {node value} $expected {
        set label [string tolower $node]
        set after [dict get $figures post_$label]
        if {[level $after $vdd] ne $value} {
            lappend flips $node $after
        }
        if {$value == 1} {
            set extreme [dict get $figures low_$label]
            set past [expr {$extreme < $vdd / 2.0}]
        } else {
            set extreme [dict get $figures high_$label]
            set past [expr {$extreme > $vdd / 2.0}]
        }
        if {$past} {
            lappend crossed $node $extreme
        }
    }
    return [dict create flips $flips crossed $crossed]
}

proc probe::format_nodes {pairs} {
    set words {}
    foreach {node volts} $pairs {
        lappend words "$node [number %.2f $volts]"
    }
    return [join $words ", "]
}

# rounds without the sign of a negative zero
proc probe::number {pattern value} {
    set text [format $pattern $value]
    if {[regexp {^\s*-[0.]+$} $text]} {
        set text [format $pattern 0.0]
    }
    return $text
}

proc probe::case_line {result} {
    set line [format "%-6s %-17s %6s V %-3s  %-4s %8s pC %8s pC  %6s %6s V" \
        [dict get $result net] [dict get $result case] [number %.3f [dict get $result level]] \
        [level [dict get $result level] [dict get $result vdd]] [dict get $result direction] \
        [number %.3f [expr {[dict get $result charge] * 1e12}]] [number %.3f [expr {[dict get $result nominal] * 1e12}]] \
        [number %.2f [dict get $result low]] [number %.2f [dict get $result high]]]
    set judgement [dict get $result judgement]
    if {[llength [dict get $judgement flips]]} {
        append line "  FLIP [format_nodes [dict get $judgement flips]]"
    } else {
        append line "  no flip"
    }
    if {[llength [dict get $judgement crossed]]} {
        append line "  crossed [format_nodes [dict get $judgement crossed]]"
    }
    return $line
}

proc probe::unhit_line {net} {
    return [format "%-6s %-17s  not hit, no drain or source on the net" $net "every case"]
}

proc probe::header {} {
    return [format "%-6s %-17s %12s  %-4s %11s %11s  %13s  %s" \
        net case before dir integrated FWHMxpeak "hit net swing" result]
}

# HIT JOBS

# A job for each direction of a hit on each net in each case, with the
# level of the net in the reference run of the case. Jobs of a net with
# two directions carry the direction in their names. Returns the jobs,
# the print order and the nets that no strike reaches.
proc probe::hit_jobs {nets cases levels diffusions vdd build} {
    set jobs {}
    set order {}
    set unhit {}
    foreach net $nets {
        if {![llength [timecell::qcrit::kinds_of $diffusions $net]]} {
            lappend order $net
            lappend unhit $net
            continue
        }
        foreach case $cases {
            set volts [dict get $levels $case pre_[string tolower $net]]
            set both [directions $diffusions $net $volts $vdd]
            foreach direction $both {
                set name $net/$case
                set folder [file join $build $net $case]
                if {[llength $both] > 1} {
                    append name /$direction
                    set folder [file join $folder $direction]
                }
                lappend jobs [dict create name $name folder $folder net $net case $case direction $direction]
                lappend order $name
            }
        }
    }
    return [list $jobs $order $unhit]
}

# RUNNING

proc probe::start {job} {
    variable ngspice
    variable running
    variable output
    set folder [dict get $job folder]
    set here [pwd]
    cd $folder
    set channel [open |[list env PDK_ROOT=[timecell::pdk_root] PDK=ihp-sg13g2 $ngspice -b deck.sp 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    set output($channel) ""
    dict set running $channel $job
    fileevent $channel readable [list probe::collect $channel]
}

proc probe::collect {channel} {
    variable running
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    set job [dict get $running $channel]
    dict unset running $channel
    set text $output($channel)
    unset output($channel)
    if {[catch {finish $job $text $status $options} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "TIMECELL"} {
            abort $message
        }
        abort "internal error: [dict get $options -errorinfo]"
    }
    launch
}

proc probe::finish {job text status options} {
    variable levels
    variable results
    variable vdd
    variable diffusions
    set folder [dict get $job folder]
    set log [file join $folder run.log]
    timecell::write_file $log $text
    set where [dict get $job name]
    if {$status} {
        set code [dict get $options -errorcode]
        set detail [lindex [regexp -inline -line -nocase {^.*error.*$} $text] 0]
        if {$detail eq ""} {
            set detail [lindex [split [string trim $text] \n] end]
        }
        set exit [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exited with [lindex $code 2]" : "failed"}]
        timecell::fail "ngspice $exit on $where ([string trim $detail]), see $log"
    }
    set figures [timecell::measure::parse_figures $log [dict get $job wanted]]
    set case [dict get $job case]
    set expected [dict get $job expected]
    check_setup $figures $expected $vdd $where

    if {[dict get $job net] eq ""} {
        dict set levels $case $figures
        return
    }

    set net [dict get $job net]
    set label pre_[string tolower $net]
    set reference [dict get $levels $case $label]
    set now [dict get $figures $label]
    if {[directions $diffusions $net $now $vdd] ne [directions $diffusions $net $reference $vdd]} {
        timecell::fail "$where: $net is at [format %.3f $now] V before the hit, the reference run had [format %.3f $reference] V"
    }
    set nominal [expr {[peak] * [fwhm] * ([dict get $job direction] eq "push" ? 1 : -1)}]
    set charge [dict get $figures charge_hit]
    if {![charge_agrees $charge $nominal]} {
        timecell::fail [format "%s: integrated charge %.4f pC differs from FWHM x peak %.4f pC by more than 1 %%" \
            $where [expr {$charge * 1e12}] [expr {$nominal * 1e12}]]
    }
    dict set results $where [dict create net $net case $case level $reference vdd $vdd direction [dict get $job direction] \
        charge $charge nominal $nominal low [dict get $figures low_hit] high [dict get $figures high_hit] \
        judgement [judge $figures $expected $vdd]]
    print_ready
}

proc probe::fwhm {} {
    variable rise
    variable top
    variable fall
    return [expr {$top + ($rise + $fall) / 2.0}]
}

# case lines in job order, as soon as the earlier ones are done
proc probe::print_ready {} {
    variable order
    variable printed
    variable results
    variable unhit
    while {$printed < [llength $order]} {
        set name [lindex $order $printed]
        if {$name in $unhit} {
            puts [unhit_line $name]
        } elseif {[dict exists $results $name]} {
            puts [case_line [dict get $results $name]]
        } else {
            break
        }
        flush stdout
        incr printed
    }
}

proc probe::launch {} {
    variable queue
    variable running
    variable jobs
    variable finished
    while {[dict size $running] < $jobs && [llength $queue]} {
        set queue [lassign $queue job]
        start [prepare $job]
    }
    if {![dict size $running] && ![llength $queue]} {
        set finished 1
    }
}

# runs the queue to its end
proc probe::run_queue {} {
    variable finished
    set finished 0
    launch
    if {!$finished} {
        vwait ::probe::finished
    }
}

proc probe::prepare {job} {
    variable template
    variable corner
    variable netlistFile
    variable netlist
    variable storage
    set net [dict get $job net]
    set settings [case_settings [dict get $job case]]
    set hitLines ""
    if {$net ne ""} {
        set hitLines [hit_lines $net $netlist [dict get $job direction]]
    }
    lassign [measures $storage $netlist $net] measureLines wanted
    dict set job wanted $wanted
    dict set job expected [expected $storage $settings]
    timecell::measure::run_folder [dict get $job folder] \
        [deck $template $corner $netlistFile $netlist $settings $hitLines $measureLines]
    return $job
}

# ends the ngspice runs this probe started, by their ids
proc probe::abort {message} {
    variable running
    foreach channel [dict keys $running] {
        foreach id [pid $channel] {
            catch {exec kill $id}
        }
    }
    puts stderr "probe: $message"
    exit 2
}

# MAIN

proc probe::split_words {text} {
    return [regexp -all -inline {[^\s,]+} $text]
}

proc probe::main {argv} {
    variable cell
    variable here
    variable template
    variable corner
    variable netlistFile
    variable netlist
    variable diffusions
    variable storage
    variable vdd
    variable ngspice
    variable queue
    variable order
    variable unhit
    variable jobs
    variable running
    variable levels
    variable results
    variable printed

    set options [timecell::options $argv [list build [file join build probe $cell] jobs 1 nets "" cases "" \
        storage [timecell::path cells $cell storage.tcl] corner tt]]
    if {[llength [dict get $options args]] != 1} {
        timecell::fail [usage]
    }
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        timecell::fail "-jobs needs a whole number of at least 1, not '$jobs'"
    }
    set ngspice [timecell::require_tool ngspice]
    set corner [timecell::measure::corner [timecell::path signoff timecell.limits.toml] [dict get $options corner]]
    set vdd [dict get $corner vdd]
    set template [timecell::read_file [file join $here probe.sp]]

    set storage [read_storage [file normalize [dict get $options storage]]]
    set source [file normalize [lindex [dict get $options args] 0]]
    set netlist [read_netlist $source]
    set diffusions [timecell::qcrit::read_netlist $source $cell]
    check_nets $storage $netlist $source

    set nets {}
    foreach {net group} [dict get $storage nets] {
        lappend nets $net
    }
    set chosen [split_words [dict get $options nets]]
    if {[llength $chosen]} {
        foreach net $chosen {
            if {$net ni $nets} {
                timecell::fail "-nets: $net is not in the storage list"
            }
        }
        set nets [lmap net $nets {expr {$net in $chosen ? $net : [continue]}}]
    }
    set cases [case_names]
    set chosen [split_words [dict get $options cases]]
    if {[llength $chosen]} {
        foreach case $chosen {
            case_settings $case
        }
        set cases [lmap case $cases {expr {$case in $chosen ? $case : [continue]}}]
    }

    set build [timecell::build_root $options]
    set netlistFile [file join $build netlist.spice]
    timecell::write_file $netlistFile "[dict get $netlist text]\n"

    # reference runs ahead of every hit
    set queue {}
    foreach case $cases {
        lappend queue [dict create name reference/$case folder [file join $build reference $case] net "" case $case]
    }
    set order {}
    set unhit {}
    set running {}
    set levels {}
    set results {}
    set printed 0
    run_queue

    lassign [hit_jobs $nets $cases $levels $diffusions $vdd $build] queue order unhit
    puts "$cell probe of [file tail $source], [llength $queue] cases, [llength $cases] reference runs, $jobs jobs"
    puts [header]
    print_ready
    run_queue

    set flips 0
    set middle 0
    set lowest 0.0
    set highest $vdd
    foreach name [dict keys $results] {
        set result [dict get $results $name]
        if {[llength [dict get $result judgement flips]]} {
            incr flips
        }
        if {[level [dict get $result level] $vdd] eq "mid"} {
            incr middle
        }
        set lowest [expr {min($lowest, [dict get $result low])}]
        set highest [expr {max($highest, [dict get $result high])}]
    }
    puts "cases whose hit net sat between 0.3 and 0.7 VDD before the hit: $middle"
    puts "hit net swing over every case: [number %.2f $lowest] V to [number %.2f $highest] V"
    if {[llength $unhit]} {
        puts "nets not hit, with no drain or source: [join $unhit {, }]"
    }
    puts "$cell: [dict size $results] cases, $flips flips"
    return [expr {$flips ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {probe::main $argv} code options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "TIMECELL"} {
            puts stderr "probe: $code"
        } else {
            puts stderr "probe: internal error: [dict get $options -errorinfo]"
        }
        exit 2
    }
    exit $code
}
