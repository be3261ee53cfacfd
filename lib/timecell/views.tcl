namespace eval timecell::views {
    # Table indices of every arc at both corners: slews are 20 to 80 % times
    # in ns, loads in pF for drive 1, times the drive for a stronger cell.
    # Linear interpolation between them stays within 3.7 % of ngspice.
    variable slews {0.0186 0.045 0.09 0.17 0.3}
    variable loads {0.001 0.004 0.011 0.025 0.05}
    variable point {1 1}          ;# slew and load index of the specify delays
    variable start 0.2            ;# ns before the first input edge
    variable supplies {VDD VSS}
    variable kitCells {sg13g2_buf_1 sg13g2_inv_4 sg13g2_inv_1}
}

# COMMAND

proc timecell::views::run {args} {
    set options [timecell::options $args [list jobs 1 build build \
        limits [timecell::path signoff timecell.limits.toml]]]
    set cells [dict get $options args]
    if {![llength $cells]} {
        timecell::fail "views needs at least one cell"
    }
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        timecell::fail "-jobs must be a whole number of at least 1, not '$jobs'"
    }
    set build [timecell::build_root $options]
    set corners [corners [dict get $options limits]]
    if {"tt" ni [dict keys $corners]} {
        timecell::fail "the Verilog delays come from the tt corner, which [file tail [dict get $options limits]] lacks"
    }

    # nothing of an earlier run may survive a failed one
    set out [file join $build views]
    set kitOut [file join $build kit_reference lib]
    set work [file join $build characterise]
    file delete -force $out $kitOut $work

    # cells and the kit references that their datasheets compare with
    set described [dict create]
    set references [dict create]
    foreach cell $cells {
        if {[dict exists $described $cell]} {
            timecell::fail "$cell is named twice"
        }
        timecell::require_cell $cell
        set file [timecell::path cells $cell function.tcl]
        if {![file isfile $file]} {
            timecell::fail "$cell has no cells/$cell/function.tcl, so it has no views yet"
        }
        set netlist [netlist $build extracted $cell]
        dict set described $cell [describe $cell $netlist [read_functions $file]]
        set reference [timecell::measure::reference $cell]
        dict set references $cell $reference
    }
    set kitFile [timecell::path signoff kit_reference.function.tcl]
    set kitFunctions [read_kit_functions $kitFile]
    set kitDescribed [dict create]
    foreach reference [lsort -unique [dict values $references]] {
        if {![dict exists $kitFunctions $reference]} {
            timecell::fail "[file tail $kitFile] gives no function for the kit reference $reference"
        }
        set netlist [netlist $build [file join kit_reference extracted] $reference]
        dict set kitDescribed $reference [describe $reference $netlist [dict get $kitFunctions $reference]]
    }

    # the abstracts are read before any run
    set areas [dict create]
    foreach name [dict keys [dict merge $described $kitDescribed]] {
        dict set areas $name [timecell::measure::area $name $build]
    }

    set jobList {}
    foreach {name description} [dict merge $described $kitDescribed] {
        foreach {corner info} $corners {
            lappend jobList {*}[cell_jobs $description $info $work]
        }
    }
    run_jobs $work $jobList $jobs

    set results [dict create]
    foreach {name description} [dict merge $described $kitDescribed] {
        foreach {corner info} $corners {
            set result [assemble $description $info $work]
            dict set result area [dict get $areas $name]
            dict set results $name $corner $result
            timecell::write_file [file join $work $name.$corner.tcl] "$result\n"
        }
    }

    # every view is made in memory first, so that a bad table writes nothing
    set files [dict create]
    foreach {corner info} $corners {
        set ours {}
        set kit {}
        foreach cell [dict keys $described] {
            lappend ours [dict get $results $cell $corner]
        }
        foreach reference [dict keys $kitDescribed] {
            lappend kit [dict get $results $reference $corner]
        }
        dict set files [file join $out lib timecell_$corner.lib] [timecell::liberty::library timecell_$corner $info $ours]
        dict set files [file join $kitOut kit_reference_$corner.lib] [timecell::liberty::library kit_reference_$corner $info $kit]
    }
    foreach cell [dict keys $described] {
        set verilog [timecell::liberty::verilog [dict get $results $cell tt] timecell_tt.lib]
        set paths [llength [lsearch -all -exact [lmap arc [dict get $results $cell tt arcs] {dict get $arc when}] ""]]
        timecell::liberty::compare_specify $verilog [dict get $files [file join $out lib timecell_tt.lib]] $cell $paths
        dict set files [file join $out verilog $cell.v] $verilog
        set reference [dict get $references $cell]
        dict set files [file join $out datasheet $cell.md] [timecell::datasheet::page \
            [dict get $results $cell] [dict get $results $reference] [run_name]]
        dict set files [file join $out lef $cell.lef] [timecell::read_file [file join $build layout $cell.lef]]
    }
    foreach {file text} $files {
        timecell::write_file $file $text
    }
    foreach file [lsort [dict keys $files]] {
        puts "wrote [display $file]"
    }
}

proc timecell::views::display {file} {
    set root [file normalize [timecell::path]]
    set file [file normalize $file]
    if {[string first $root/ $file] == 0} {
        return [string range $file [string length $root/] end]
    }
    return $file
}

# The commit that the views were made from, and whether the tree differed.
proc timecell::views::run_name {} {
    set here [pwd]
    cd [timecell::path]
    set status [catch {exec git rev-parse --short HEAD} commit]
    if {!$status} {
        set status [catch {exec git status --porcelain --untracked-files=no} changes]
    }
    cd $here
    if {$status} {
        return "timecell views outside a git checkout"
    }
    if {$changes ne ""} {
        return "timecell views on $commit with uncommitted changes"
    }
    return "timecell views on $commit"
}

# Every corner of the limits file, in its order, as name -> corner dict.
proc timecell::views::corners {limitsFile} {
    set limits [timecell::read_toml $limitsFile]
    set corners [dict create]
    if {[dict exists $limits corner]} {
        foreach entry [dict get $limits corner] {
            set name [dict get $entry name]
            dict set corners $name [timecell::measure::corner $limitsFile $name]
        }
    }
    if {![dict size $corners]} {
        timecell::fail "[file tail $limitsFile] has no corner"
    }
    return $corners
}

proc timecell::views::netlist {build folder name} {
    set netlist [file join $build $folder $name.spice]
    if {![file isfile $netlist]} {
        if {[string match sg13g2_* $name]} {
            timecell::fail "no extracted netlist for $name: $netlist is missing (signoff extract signoff/kit_reference.toml --to build/kit_reference/extracted)"
        }
        timecell::fail "no extracted netlist for $name: $netlist is missing (signoff extract signoff/timecell.toml $name)"
    }
    set layout [file join $build layout $name.gds]
    if {[file isfile $layout] && [file mtime $layout] > [file mtime $netlist]} {
        timecell::fail "the extracted netlist of $name is older than its layout: run signoff extract signoff/timecell.toml $name"
    }
    return [file normalize $netlist]
}

# FUNCTIONS

# A cell's function file: lines "output PIN FUNCTION", in Liberty's syntax,
# and "drive N", which scales the load index. Returns a dict of outputs and drive.
proc timecell::views::read_functions {file} {
    if {![file isfile $file]} {
        timecell::fail "[file tail $file] is missing"
    }
    return [function_lines [file tail $file] [split [timecell::read_file $file] \n]]
}

proc timecell::views::function_lines {where lines} {
    set outputs [dict create]
    set drive ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![catch {llength $line}] && [lindex $line 0] eq "output" && [llength $line] == 3} {
            dict set outputs [lindex $line 1] [lindex $line 2]
        } elseif {![catch {llength $line}] && [lindex $line 0] eq "drive" && [llength $line] == 2
                && [string is integer -strict [lindex $line 1]] && [lindex $line 1] >= 1} {
            set drive [lindex $line 1]
        } else {
            timecell::fail "$where line $number: expected 'output PIN FUNCTION' or 'drive N', not '$line'"
        }
    }
    if {![dict size $outputs]} {
        timecell::fail "$where names no output"
    }
    if {$drive eq ""} {
        timecell::fail "$where gives no drive"
    }
    return [dict create outputs $outputs drive $drive]
}

# The kit references' file: "cell NAME { output PIN FUNCTION ... }" blocks.
proc timecell::views::read_kit_functions {file} {
    if {![file isfile $file]} {
        timecell::fail "[file tail $file] is missing"
    }
    set text [timecell::read_file $file]
    if {[catch {llength $text}] || [llength $text] % 3} {
        timecell::fail "[file tail $file] is not a list of 'cell NAME {...}' blocks"
    }
    set result [dict create]
    foreach {word name body} $text {
        if {$word ne "cell"} {
            timecell::fail "[file tail $file]: expected 'cell', not '$word'"
        }
        dict set result $name [function_lines "[file tail $file], cell $name," [split $body \n]]
    }
    return $result
}

# Tokens of a Liberty function: names, ! & | ^ ( ) and the constants 0 and 1.
proc timecell::views::tokens {function} {
    set tokens {}
    set rest [string trim $function]
    while {$rest ne ""} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()])\s*(.*)$} $rest -> token rest]} {
            lappend tokens $token
        } else {
            timecell::fail "function '$function' has '[string index $rest 0]', which timecell views does not read (use ! & | ^ and parentheses)"
        }
    }
    if {![llength $tokens]} {
        timecell::fail "empty function"
    }
    return $tokens
}

proc timecell::views::support {function} {
    set names {}
    foreach token [tokens $function] {
        if {[regexp {^[A-Za-z_]} $token] && $token ni $names} {
            lappend names $token
        }
    }
    return $names
}

# A function as a tree: {name A}, {constant 1}, {not X}, and {and X Y},
# {xor X Y} and {or X Y}. Liberty inverts first, then XORs, then ANDs,
# then ORs.
proc timecell::views::parse {function} {
    set tokens [tokens $function]
    set position 0
    set tree [parse_binary $function $tokens position 0]
    if {$position < [llength $tokens]} {
        set next [lindex $tokens $position]
        if {[regexp {^([A-Za-z_]|[01(!])} $next]} {
            timecell::fail "function '$function' has two operands side by side; write & between them"
        }
        timecell::fail "function '$function' does not parse"
    }
    return $tree
}

# One level of binary operators, then the levels that bind tighter.
proc timecell::views::parse_binary {function tokens positionName level} {
    upvar 1 $positionName position
    set levels {{| or} {& and} {^ xor}}
    if {$level >= [llength $levels]} {
        return [parse_unary $function $tokens position]
    }
    lassign [lindex $levels $level] operator kind
    set tree [parse_binary $function $tokens position [expr {$level + 1}]]
    while {[lindex $tokens $position] eq $operator} {
        incr position
        set tree [list $kind $tree [parse_binary $function $tokens position [expr {$level + 1}]]]
    }
    return $tree
}

proc timecell::views::parse_unary {function tokens positionName} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    incr position
    if {$token eq "!"} {
        return [list not [parse_unary $function $tokens position]]
    }
    if {$token eq "("} {
        set tree [parse_binary $function $tokens position 0]
        if {[lindex $tokens $position] ne ")"} {
            timecell::fail "function '$function' does not parse"
        }
        incr position
        return $tree
    }
    if {$token in {0 1}} {
        return [list constant $token]
    }
    if {[regexp {^[A-Za-z_]} $token]} {
        return [list name $token]
    }
    timecell::fail "function '$function' does not parse"
}

# The function's value, 0 or 1, for a dict of pin values.
proc timecell::views::evaluate {function values} {
    return [evaluate_tree $function [parse $function] $values]
}

proc timecell::views::evaluate_tree {function tree values} {
    lassign $tree kind first second
    switch -- $kind {
        name {
            if {![dict exists $values $first]} {
                timecell::fail "function '$function' reads $first, which is no input"
            }
            return [expr {[dict get $values $first] ? 1 : 0}]
        }
        constant {return $first}
        not {return [expr {![evaluate_tree $function $first $values]}]}
        and {return [expr {[evaluate_tree $function $first $values] & [evaluate_tree $function $second $values]}]}
        xor {return [expr {[evaluate_tree $function $first $values] ^ [evaluate_tree $function $second $values]}]}
        or {return [expr {[evaluate_tree $function $first $values] | [evaluate_tree $function $second $values]}]}
    }
}

# The function in Verilog's operators. Verilog binds & before ^, so every
# operand that is itself an AND, XOR or OR goes in parentheses.
proc timecell::views::verilog_expression {function} {
    return [verilog_tree [parse $function]]
}

proc timecell::views::verilog_tree {tree} {
    lassign $tree kind first second
    switch -- $kind {
        name - constant {return $first}
        not {return "~[verilog_operand $first]"}
    }
    set operator [dict get {and & xor ^ or |} $kind]
    return "[verilog_operand $first] $operator [verilog_operand $second]"
}

proc timecell::views::verilog_operand {tree} {
    if {[lindex $tree 0] in {and xor or}} {
        return "([verilog_tree $tree])"
    }
    return [verilog_tree $tree]
}

# CELL DESCRIPTION

# Pins, functions and arcs of a cell. Every input other than the arc's own
# is a side pin; where there are side pins, each state that lets the input
# through gets its own arc with a when, and a default arc takes the slowest.
proc timecell::views::describe {name netlist functions} {
    variable supplies
    variable slews
    variable loads
    set outputs [dict get $functions outputs]
    set drive [dict get $functions drive]
    set scaled {}
    foreach load $loads {
        lappend scaled [expr {$load * $drive}]
    }
    set ports [timecell::measure::ports $netlist $name]
    foreach supply $supplies {
        if {$supply ni $ports} {
            timecell::fail "$name has no $supply port in [file tail $netlist]"
        }
    }
    set inputs {}
    foreach port $ports {
        if {$port ni $supplies && ![dict exists $outputs $port]} {
            lappend inputs $port
        }
    }
    foreach output [dict keys $outputs] {
        if {$output ni $ports} {
            timecell::fail "$name has no port $output, whose function is given"
        }
        foreach pin [support [dict get $outputs $output]] {
            if {$pin ni $inputs} {
                timecell::fail "the function of $name/$output reads $pin, which is no input of $name"
            }
        }
    }

    set arcs {}
    foreach output [dict keys $outputs] {
        set function [dict get $outputs $output]
        foreach related [support $function] {
            set side [lsearch -all -inline -not -exact $inputs $related]
            set senses {}
            set states {}
            foreach state [states $side] {
                set low [evaluate $function [dict merge $state [dict create $related 0]]]
                set high [evaluate $function [dict merge $state [dict create $related 1]]]
                if {$low == $high} {
                    continue
                }
                lappend senses [expr {$high > $low ? "positive_unate" : "negative_unate"}]
                lappend states $state
            }
            set senses [lsort -unique $senses]
            if {[llength $senses] != 1} {
                timecell::fail "$name/$output is not unate in $related, which timecell views does not characterise"
            }
            foreach state $states {
                lappend arcs [dict create related $related output $output sense [lindex $senses 0] \
                    state $state when [when $state] sdf_cond [sdf_cond $state]]
            }
        }
    }
    return [dict create name $name netlist $netlist ports $ports inputs $inputs outputs $outputs \
        drive $drive slews $slews loads $scaled arcs $arcs]
}

# Every assignment of 0 and 1 to the pins, the first pin the most significant.
proc timecell::views::states {pins} {
    set states {}
    set count [llength $pins]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [dict create]
        for {set index 0} {$index < $count} {incr index} {
            dict set state [lindex $pins $index] [expr {($code >> ($count - 1 - $index)) & 1}]
        }
        lappend states $state
    }
    return $states
}

proc timecell::views::when {state} {
    set terms {}
    foreach {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc timecell::views::sdf_cond {state} {
    set terms {}
    foreach {pin value} $state {
        lappend terms "$pin == 1'b$value"
    }
    return [join $terms " && "]
}

# A short name for an arc's run folder.
proc timecell::views::arc_name {arc} {
    set name arc_[dict get $arc related]_[dict get $arc output]
    foreach {pin value} [dict get $arc state] {
        append name _$pin$value
    }
    return $name
}

# DECKS

proc timecell::views::header {title corner netlist} {
    set kit [file join [timecell::pdk_root] ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    return [list $title \
        ".lib $kit mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" \
        ".include $netlist"]
}

# The instance line, pins connected as the dict says and the rest left open.
proc timecell::views::instance {instance description nets} {
    set words [list $instance]
    foreach port [dict get $description ports] {
        if {[dict exists $nets $port]} {
            lappend words [dict get $nets $port]
        } else {
            lappend words ${instance}_$port
        }
    }
    lappend words [dict get $description name]
    return [join $words]
}

# One arc, all points of the table in one ngspice session: a control loop
# sets each point's slew and load and runs its own transient. The input
# rises at $start and falls half a window later, and a straight ramp takes
# slew / 0.6 from rail to rail.
proc timecell::views::arc_deck {description corner arc} {
    variable start
    set slews [dict get $description slews]
    set loads [dict get $description loads]
    set name [dict get $description name]
    set related [dict get $arc related]
    set output [dict get $arc output]
    set vdd [dict get $corner vdd]
    set positive [expr {[dict get $arc sense] eq "positive_unate"}]
    set title "$name: arc $related to $output[expr {[dict get $arc when] ne "" ? " when [dict get $arc when]" : ""}] at [dict get $corner name]"
    set lines [header $title $corner [dict get $description netlist]]

    set nets [dict create $related in $output out VDD vdd VSS 0]
    foreach {pin value} [dict get $arc state] {
        dict set nets $pin [expr {$value ? "high" : "0"}]
    }
    lappend lines ".param slew=[lindex $slews 0]n load=[lindex $loads 0]p half=1n" \
        "Vhigh high 0 {vdd}" \
        "Vdd vdd 0 {vdd}" \
        "Vin in 0 pwl(0 0 ${start}n 0 {${start}n+slew/0.6} {vdd} {${start}n+half} {vdd} {${start}n+half+slew/0.6} 0)" \
        [instance Xcell $description $nets] \
        "Cload out 0 {load}" \
        "" ".control"

    set first [expr {$positive ? "rise" : "fall"}]
    set second [expr {$positive ? "fall" : "rise"}]
    set middle [expr {$vdd / 2}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set p ${i}_$j
            lassign [window [lindex $slews $i] [lindex $loads $j]] half step
            set stop [expr {$start + 2 * $half}]
            lappend lines "* slew [lindex $slews $i] ns, load [lindex $loads $j] pF" \
                "alterparam slew=[lindex $slews $i]n" \
                "alterparam load=[lindex $loads $j]p" \
                [format "alterparam half=%.6gn" $half] \
                "reset" \
                [format "tran %.6gp %.6gn 0 %.6gp" $step $stop $step] \
                "meas tran cell_${first}_$p trig v(in) val=$middle rise=1 targ v(out) val=$middle $first=1" \
                "meas tran cell_${second}_$p trig v(in) val=$middle fall=1 targ v(out) val=$middle $second=1" \
                "meas tran rise_transition_$p trig v(out) val=$low rise=1 targ v(out) val=$high rise=1" \
                "meas tran fall_transition_$p trig v(out) val=$high fall=1 targ v(out) val=$low fall=1"
            set edges [list $first [expr {$start - 0.05}] [expr {$start + $half - 0.05}] \
                $second [expr {$start + $half - 0.05}] [expr {$stop - 0.05}]]
            foreach {edge from to} $edges {
                lappend lines [format "meas tran charge_%s_%s integ i(Vdd) from=%.6gn to=%.6gn" $edge $p $from $to]
                lappend lines [format "meas tran leak_%s_%s avg i(Vdd) from=%.6gn to=%.6gn" $edge $p [expr {$to - 0.2}] $to]
            }
            lappend lines "destroy all"
        }
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Half a period and the largest time step of one table point. The output
# must settle within the half period in the slowest cell at ss, and the
# step is a tenth of the least output transition that any cell of ours
# gives at that load, so that a measured crossing is not off by a step.
proc timecell::views::window {slew load} {
    set half [expr {$slew / 0.6 + 1.0 + $load * 20.0}]
    set step [expr {min(20.0, max(1.0, (5.0 + $load * 800.0) / 10.0))}]
    return [list $half $step]
}

# Charge over swing of every input in every state of the other inputs:
# each input ramps at the second slew of the index with every output at the
# first load. The Liberty takes the largest state.
proc timecell::views::pin_deck {description corner} {
    variable start
    set slews [dict get $description slews]
    set loads [dict get $description loads]
    set name [dict get $description name]
    set lines [header "$name: input capacitance at [dict get $corner name]" $corner [dict get $description netlist]]
    lappend lines "Vhigh high 0 {vdd}"
    set ramp [expr {[lindex $slews 1] / 0.6}]
    lassign [window [lindex $slews 1] [lindex $loads 0]] half step
    set from [expr {$start - 0.05}]
    foreach pin [dict get $description inputs] {
        set others [lsearch -all -inline -not -exact [dict get $description inputs] $pin]
        set index 0
        foreach state [states $others] {
            set p ${pin}_$index
            set nets [dict create $pin in_$p VDD vdd_$p VSS 0]
            foreach {other value} $state {
                dict set nets $other [expr {$value ? "high" : "0"}]
            }
            set loaded {}
            foreach output [dict keys [dict get $description outputs]] {
                dict set nets $output out_${p}_$output
                lappend loaded "Cload_${p}_$output out_${p}_$output 0 [lindex $loads 0]p"
            }
            lappend lines "" "* $pin[expr {[llength $state] ? " when [when $state]" : ""}]" "Vdd_$p vdd_$p 0 {vdd}"
            lappend lines [format "Vin_%s in_%s 0 pwl(0 0 %.6gn 0 %.6gn {vdd} %.6gn {vdd} %.6gn 0)" \
                $p $p $start [expr {$start + $ramp}] [expr {$start + $half}] [expr {$start + $half + $ramp}]]
            lappend lines [instance Xcell_$p $description $nets] {*}$loaded
            lappend lines [format ".meas tran charge_rise_%s integ i(Vin_%s) from=%.6gn to=%.6gn" $p $p $from [expr {$start + $half - 0.05}]]
            lappend lines [format ".meas tran charge_fall_%s integ i(Vin_%s) from=%.6gn to=%.6gn" $p $p [expr {$start + $half - 0.05}] [expr {$start + 2 * $half - 0.05}]]
            incr index
        }
    }
    lappend lines "" [format ".tran %.6gp %.6gn 0 %.6gp" $step [expr {2 * $half + $start}] $step] ".end"
    return [join $lines \n]\n
}

# Power from every source in each input state, outputs open, read at the
# transient's first point, which is the DC operating point. The transient
# can leave that point for a while after it starts, so a read a few ps in
# is not the leakage.
proc timecell::views::leakage_deck {description corner} {
    set name [dict get $description name]
    set lines [header "$name: leakage at [dict get $corner name]" $corner [dict get $description netlist]]
    set index 0
    foreach state [states [dict get $description inputs]] {
        set nets [dict create VDD vdd_$index VSS 0]
        set high 0
        foreach {pin value} $state {
            dict set nets $pin [expr {$value ? "high_$index" : "0"}]
            incr high $value
        }
        lappend lines "" "* [when $state]"
        lappend lines "Vdd_$index vdd_$index 0 {vdd}"
        lappend lines [instance Xcell_$index $description $nets]
        lappend lines ".meas tran supply_$index find i(Vdd_$index) at=0"
        if {$high} {
            lappend lines "Vhigh_$index high_$index 0 {vdd}"
            lappend lines ".meas tran input_$index find i(Vhigh_$index) at=0"
        }
        incr index
    }
    lappend lines "" ".tran 1p 10p" ".end"
    return [join $lines \n]\n
}

# JOBS

# Every run of one cell at one corner: {cell corner job folder deck}.
proc timecell::views::cell_jobs {description corner work} {
    set name [dict get $description name]
    set folder [file join $work $name [dict get $corner name]]
    set jobs {}
    foreach arc [dict get $description arcs] {
        set job [arc_name $arc]
        lappend jobs [list $name [dict get $corner name] $job [file join $folder $job] [arc_deck $description $corner $arc]]
    }
    lappend jobs [list $name [dict get $corner name] pins [file join $folder pins] [pin_deck $description $corner]]
    lappend jobs [list $name [dict get $corner name] leakage [file join $folder leakage] [leakage_deck $description $corner]]
    return $jobs
}

# The job list as a makefile: one run folder and one ngspice thread a job.
proc timecell::views::makefile {work jobs ngspice pdkRoot} {
    set targets {}
    foreach job $jobs {
        set folder [lindex $job 3]
        if {[string first $work/ $folder] != 0} {
            timecell::fail "run folder $folder is outside $work"
        }
        lappend targets [string range $folder [string length $work/] end]/done
    }
    set lines [list \
        "# the job list of timecell views, written by it; one ngspice run a job" \
        "export PDK_ROOT := $pdkRoot" \
        "export PDK := ihp-sg13g2" \
        "" \
        "all: [join $targets " \\\n  "]" \
        "" \
        "%/done:" \
        "\tcd \$(@D) && $ngspice -b deck.sp > run.log 2>&1" \
        "\ttouch \$@"]
    return [join $lines \n]\n
}

# Runs the jobs under GNU make with -j. A job that fails fails its cell,
# named with its log, after every other job has run.
proc timecell::views::run_jobs {work jobs count} {
    set ngspice [timecell::require_tool ngspice]
    set make [timecell::require_tool make]
    set pdkRoot [timecell::pdk_root]
    file mkdir $work
    set work [file normalize $work]
    foreach job $jobs {
        timecell::measure::run_folder [lindex $job 3] [lindex $job 4]
    }
    timecell::write_file [file join $work jobs.mk] [makefile $work $jobs $ngspice $pdkRoot]
    set log [file join $work make.log]
    catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $make -k -j $count -C $work -f jobs.mk >& $log}

    set failed {}
    foreach job $jobs {
        lassign $job name corner id folder
        if {![file isfile [file join $folder done]]} {
            lappend failed "$name at $corner: ngspice failed in $id, see [display [file join $folder run.log]]"
        }
    }
    if {[llength $failed]} {
        timecell::fail "[llength $failed] of [llength $jobs] runs failed, so no view is written:\n  [join $failed "\n  "]"
    }
}

# RESULTS

# Named figures of a run log. A measure that ngspice could not make is NaN,
# so that the table check names its point; any other error fails the run.
proc timecell::views::read_log {log} {
    if {![file isfile $log]} {
        timecell::fail "run log $log is missing"
    }
    set found [dict create]
    foreach line [split [timecell::read_file $log] \n] {
        if {[regexp {^\s*Error: measure\s+(\w+)} $line -> name]} {
            dict set found [string tolower $name] NaN
            continue
        }
        if {[regexp {^\s*\.?meas\w*\s+\w+\s+(\w+)\s.*\sfailed!?\s*$} $line -> name]} {
            dict set found [string tolower $name] NaN
            continue
        }
        if {[regexp -nocase {^\s*error\M} $line]} {
            timecell::fail "ngspice error in $log: [string trim $line]"
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {[string match -nocase failed $value]} {
            dict set found $name NaN
        } elseif {[string is double -strict $value]} {
            dict set found $name [expr {double($value)}]
        }
    }
    return $found
}

# One cell at one corner as a dict of tables and figures, read back from
# its run logs. Delays and slews are in ns, energies in pJ, capacitances
# in pF and leakage in pW, as the Liberty header sets them.
proc timecell::views::assemble {description corner work} {
    set slews [dict get $description slews]
    set loads [dict get $description loads]
    set name [dict get $description name]
    set folder [file join $work $name [dict get $corner name]]
    set vdd [dict get $corner vdd]

    set arcs {}
    foreach arc [dict get $description arcs] {
        set figures [read_log [file join $folder [arc_name $arc] run.log]]
        set tables [dict create]
        foreach table {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            set rows {}
            for {set i 0} {$i < [llength $slews]} {incr i} {
                set row {}
                for {set j 0} {$j < [llength $loads]} {incr j} {
                    lappend row [table_value $figures $table ${i}_$j $vdd [lindex $slews $i] [lindex $loads $j]]
                }
                lappend rows $row
            }
            dict set tables $table $rows
        }
        lappend arcs [dict merge $arc [dict create tables $tables]]
    }
    set arcs [with_defaults $arcs]

    set pins [dict create]
    set figures [read_log [file join $folder pins run.log]]
    foreach pin [dict get $description inputs] {
        set rises {}
        set falls {}
        set count [expr {1 << ([llength [dict get $description inputs]] - 1)}]
        for {set index 0} {$index < $count} {incr index} {
            lappend rises [charge $figures charge_rise_${pin}_$index -1]
            lappend falls [charge $figures charge_fall_${pin}_$index 1]
        }
        set rise [lindex $rises [largest $rises]]
        set fall [lindex $falls [largest $falls]]
        dict set pins $pin [dict create rise [expr {$rise / $vdd * 1e12}] fall [expr {$fall / $vdd * 1e12}]]
    }

    set leakage {}
    set figures [read_log [file join $folder leakage run.log]]
    set index 0
    foreach state [states [dict get $description inputs]] {
        set current [charge $figures supply_$index 1]
        if {[dict exists $figures input_$index]} {
            set current [expr {$current + [charge $figures input_$index 1]}]
        }
        lappend leakage [dict create when [when $state] value [expr {-$current * $vdd * 1e12}]]
        incr index
    }

    return [dict create name $name corner $corner inputs [dict get $description inputs] \
        outputs [dict get $description outputs] drive [dict get $description drive] slews $slews loads $loads \
        arcs $arcs pins $pins leakage $leakage]
}

# A figure that must be there; a missing or failed one fails here, since
# no table point depends on it alone.
proc timecell::views::charge {figures name sign} {
    set name [string tolower $name]
    if {![dict exists $figures $name] || [dict get $figures $name] eq "NaN"} {
        timecell::fail "the run printed no $name"
    }
    return [expr {$sign * [dict get $figures $name]}]
}

# One table entry from the figures of its point, NaN where a measure
# failed, and missing (no entry) where the run printed nothing.
proc timecell::views::table_value {figures table point vdd slew load} {
    switch -- $table {
        cell_rise - cell_fall - rise_transition - fall_transition {
            if {![dict exists $figures ${table}_$point]} {
                return ""
            }
            set value [dict get $figures ${table}_$point]
            return [expr {$value eq "NaN" ? "NaN" : $value * 1e9}]
        }
        rise_power - fall_power {
            set edge [expr {$table eq "rise_power" ? "rise" : "fall"}]
            if {![dict exists $figures charge_${edge}_$point] || ![dict exists $figures leak_${edge}_$point]} {
                return ""
            }
            set charge [dict get $figures charge_${edge}_$point]
            set leak [dict get $figures leak_${edge}_$point]
            if {$charge eq "NaN" || $leak eq "NaN"} {
                return NaN
            }
            # the window is half a period long; the supply current is negative
            set half [lindex [window $slew $load] 0]
            set energy [expr {-$vdd * ($charge - $leak * $half * 1e-9)}]
            if {$edge eq "rise"} {
                set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
            }
            return [expr {$energy * 1e12}]
        }
    }
    timecell::fail "unknown table $table"
}

# Where arcs of one input and output carry a when, a default arc is added
# that takes, at each point and edge, the slowest state: its delay, its
# transition and its energy.
proc timecell::views::with_defaults {arcs} {
    set result {}
    set groups [dict create]
    foreach arc $arcs {
        lappend result $arc
        if {[dict get $arc when] ne ""} {
            dict lappend groups [list [dict get $arc related] [dict get $arc output]] $arc
        }
    }
    foreach key [dict keys $groups] {
        set members [dict get $groups $key]
        set tables [dict create]
        foreach edge {rise fall} {
            set delays {}
            set transitions {}
            set powers {}
            set first [dict get [lindex $members 0] tables]
            set rows [llength [dict get $first cell_$edge]]
            set columns [llength [lindex [dict get $first cell_$edge] 0]]
            for {set i 0} {$i < $rows} {incr i} {
                set delayRow {}
                set transitionRow {}
                set powerRow {}
                for {set j 0} {$j < $columns} {incr j} {
                    set values {}
                    foreach member $members {
                        lappend values [lindex [dict get $member tables cell_$edge] $i $j]
                    }
                    set slowest [slowest $values]
                    set tablesOfSlowest [dict get [lindex $members $slowest] tables]
                    lappend delayRow [lindex $values $slowest]
                    lappend transitionRow [lindex [dict get $tablesOfSlowest ${edge}_transition] $i $j]
                    lappend powerRow [lindex [dict get $tablesOfSlowest ${edge}_power] $i $j]
                }
                lappend delays $delayRow
                lappend transitions $transitionRow
                lappend powers $powerRow
            }
            dict set tables cell_$edge $delays
            dict set tables ${edge}_transition $transitions
            dict set tables ${edge}_power $powers
        }
        set template [lindex $members 0]
        lappend result [dict create related [dict get $template related] output [dict get $template output] \
            sense [dict get $template sense] state {} when "" sdf_cond "" tables $tables]
    }
    return $result
}

# Index of the largest of some numbers; the first of equal ones.
proc timecell::views::largest {values} {
    if {![llength $values]} {
        timecell::fail "no value to pick the largest of"
    }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    return $best
}

# Index of the largest value; the first of equal ones. A NaN or a missing
# value is taken, so that the table check names the point.
proc timecell::views::slowest {values} {
    set best 0
    for {set index 0} {$index < [llength $values]} {incr index} {
        set value [lindex $values $index]
        if {![string is double -strict $value] || [string equal -nocase $value nan]} {
            return $index
        }
        if {$value > [lindex $values $best]} {
            set best $index
        }
    }
    return $best
}
