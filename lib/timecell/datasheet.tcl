namespace eval timecell::datasheet {}

# One page in Markdown for a cell, beside its kit reference, from the
# characteriser's dicts of both (corner -> cell dict).
proc timecell::datasheet::page {cell reference run} {
    set tt [dict get $cell tt]
    set name [dict get $tt name]
    set kitName [dict get [dict get $reference tt] name]
    foreach corner [dict keys $cell] {
        if {![dict exists $reference $corner]} {
            timecell::fail "$kitName has no results at $corner for the datasheet of $name"
        }
        foreach key {slews loads} {
            if {[dict get $cell $corner $key] ne [dict get $reference $corner $key]} {
                timecell::fail "$name and $kitName have other $key at $corner, so the datasheet cannot set them side by side"
            }
        }
    }
    set slews [dict get $tt slews]
    set loads [dict get $tt loads]

    # the second slew, and the first, middle and last load
    set slewPoint [expr {min(1, [llength $slews] - 1)}]
    set last [expr {[llength $loads] - 1}]
    set loadPoints [lsort -integer -unique [list 0 [expr {$last / 2}] $last]]
    set middle [lindex $loadPoints end-1]

    set lines [list "# $name" "" [about $name] ""]
    set functions {}
    foreach {pin function} [dict get $tt outputs] {
        lappend functions "$pin = $function"
    }
    lappend lines "Function: [join $functions {, }] (Liberty syntax). The kit reference is $kitName, characterised by the same runs on its own layout, extracted the same way as ours. Figures come from `$run`, on the extracted netlists at tt (1.2 V, 25 C) and ss (1.08 V, 125 C)." ""

    # PINS
    set corners [dict keys $cell]
    set header "| Pin | Direction | Function |"
    set rule "|---|---|---|"
    foreach corner $corners {
        append header " Capacitance $corner (fF) | $kitName $corner (fF) |"
        append rule "---|---|"
    }
    lappend lines "## Pins" "" $header $rule
    foreach pin [dict get $tt inputs] {
        set row "| $pin | input | |"
        foreach corner $corners {
            append row " [capacitance [dict get $cell $corner] $pin] | [capacitance [dict get $reference $corner] $pin] |"
        }
        lappend lines $row
    }
    foreach {pin function} [dict get $tt outputs] {
        set row "| $pin | output | $function |"
        foreach corner $corners {
            append row " | |"
        }
        lappend lines $row
    }
    lappend lines ""

    # AREA
    set area [dict get $tt area]
    set kitArea [dict get [dict get $reference tt] area]
    lappend lines "## Area" "" "| | $name | $kitName | ratio |" "|---|---|---|---|" \
        [format "| area (um2) | %.2f | %.2f | %.2f |" $area $kitArea [expr {$area / $kitArea}]] ""

    # DELAY AND TRANSITION
    set slew [lindex $slews $slewPoint]
    lappend lines "## Delay and transition" "" \
        "At an input slew of [ps $slew] ps. Delays are taken from 50 % to 50 % and transitions from 20 % to 80 % of the swing, in ps; the kit reference is in the second column of each pair.[slowest_note $tt " Our figures are those of the slowest state of the side pins at each point."]" "" \
        "| Corner | Load (fF) | Delay rise | $kitName | Delay fall | $kitName | Transition rise | $kitName | Transition fall | $kitName |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set ours [default_arc [dict get $cell $corner]]
        set kit [default_arc [dict get $reference $corner]]
        foreach j $loadPoints {
            set row "| $corner | [ff [lindex $loads $j]] |"
            foreach table {cell_rise cell_fall rise_transition fall_transition} {
                append row " [ps [lindex [dict get $ours tables $table] $slewPoint $j]] | [ps [lindex [dict get $kit tables $table] $slewPoint $j]] |"
            }
            lappend lines $row
        }
    }
    lappend lines ""
    set when [when_arcs $tt]
    if {[llength $when]} {
        lappend lines "Delay at tt for each state of the side pins, at the same slew and [ff [lindex $loads $middle]] fF:" "" \
            "| When | Delay rise (ps) | Delay fall (ps) |" "|---|---|---|"
        foreach arc $when {
            lappend lines "| [dict get $arc when] | [ps [lindex [dict get $arc tables cell_rise] $slewPoint $middle]] | [ps [lindex [dict get $arc tables cell_fall] $slewPoint $middle]] |"
        }
        lappend lines ""
    }

    # ENERGY AND LEAKAGE
    lappend lines "## Energy and leakage" "" \
        "Energy is the internal energy of one rise and one fall of the output (from the supply, less leakage and the load's CV2) at an input slew of [ps [lindex $slews 0]] ps and [ff [lindex $loads 0]] fF. Leakage is the mean over all input states, with the least and the greatest state in brackets.[slowest_note $tt " Our energy is that of the slowest state."]" "" \
        "| Corner | Energy (fJ) | $kitName (fJ) | Leakage (pW) | $kitName (pW) |" "|---|---|---|---|---|"
    foreach corner $corners {
        lappend lines "| $corner | [energy [dict get $cell $corner]] | [energy [dict get $reference $corner]] | [leakage [dict get $cell $corner]] | [leakage [dict get $reference $corner]] |"
    }
    lappend lines ""

    # INDICES
    set drive [dict get $tt drive]
    lappend lines "## Table indices" "" \
        "The tables are 5 by 5, input slew by output load, the same at both corners: slews [join [lmap value $slews {ps $value}] {, }] ps and loads [join [lmap value $loads {ff $value}] {, }] fF (drive $drive). Between points, linear interpolation stays within 3.7 % of ngspice on our cells and the kit references, under the 5 % that sign-off allows there; grids of five points that reached further went over it at slow inputs and light loads (Characterisation and views, section Table indices). The last slew and load are the pins' max_transition and max_capacitance. The Verilog specify delays are the tt table's at [ps [lindex $slews [lindex $::timecell::views::point 0]]] ps and [ff [lindex $loads [lindex $::timecell::views::point 1]]] fF."
    return [join $lines \n]\n
}

proc timecell::datasheet::about {name} {
    set inventory [timecell::plan::read_inventory [timecell::path signoff plan.tcl]]
    foreach {kind item info} $inventory {
        if {$kind eq "cell" && $item eq $name && [dict exists $info about]} {
            set text [dict get $info about]
            return "[string toupper [string index $text 0]][string range $text 1 end]."
        }
    }
    timecell::fail "signoff/plan.tcl has no about for $name"
}

proc timecell::datasheet::ps {ns} {
    return [format %.1f [expr {$ns * 1000.0}]]
}

proc timecell::datasheet::ff {pf} {
    return [format %.4g [expr {$pf * 1000.0}]]
}

proc timecell::datasheet::capacitance {result pin} {
    if {![dict exists $result pins $pin]} {
        return "-"
    }
    set rise [dict get $result pins $pin rise]
    set fall [dict get $result pins $pin fall]
    return [format %.2f [expr {($rise + $fall) / 2 * 1000.0}]]
}

# The arc without a when: the only one, or the default over the states.
proc timecell::datasheet::default_arc {result} {
    foreach arc [dict get $result arcs] {
        if {[dict get $arc when] eq ""} {
            return $arc
        }
    }
    timecell::fail "[dict get $result name] has no arc without a when"
}

proc timecell::datasheet::when_arcs {result} {
    set arcs {}
    foreach arc [dict get $result arcs] {
        if {[dict get $arc when] ne ""} {
            lappend arcs $arc
        }
    }
    return $arcs
}

# A sentence for a cell whose arcs carry a when, or nothing.
proc timecell::datasheet::slowest_note {result sentence} {
    if {[llength [when_arcs $result]]} {
        return $sentence
    }
    return ""
}

proc timecell::datasheet::energy {result} {
    set arc [default_arc $result]
    set rise [lindex [dict get $arc tables rise_power] 0 0]
    set fall [lindex [dict get $arc tables fall_power] 0 0]
    return [format %.2f [expr {($rise + $fall) * 1000.0}]]
}

proc timecell::datasheet::leakage {result} {
    set values {}
    foreach state [dict get $result leakage] {
        lappend values [dict get $state value]
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    if {[llength $values] == 1} {
        return [format %.1f $mean]
    }
    return [format "%.1f (%.1f to %.1f)" $mean [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}
