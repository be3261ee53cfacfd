namespace eval timecell::liberty {
    variable timingTables {cell_rise rise_transition cell_fall fall_transition}
    variable powerTables {rise_power fall_power}
}

# LIBERTY

# A whole library at one corner from the characteriser's cell dicts. The
# units and thresholds are the kit's, so that its tables and ours compare.
proc timecell::liberty::library {name corner cells} {
    if {![llength $cells]} {
        timecell::fail "library $name has no cell"
    }
    foreach cell $cells {
        check_index [dict get $cell name] "input slew index" [dict get $cell slews]
        check_index [dict get $cell name] "load index" [dict get $cell loads]
    }
    set slews [dict get [lindex $cells 0] slews]
    set loads [dict get [lindex $cells 0] loads]

    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set lines [list "library ($name) \{"]
    foreach {key value} [list \
        comment "\"timecell-sizer cells at [dict get $corner name]: process [dict get $corner process], $vdd V, $temp C; written by timecell views from ngspice runs on the extracted netlists\"" \
        delay_model table_lookup \
        capacitive_load_unit (1,pf) \
        current_unit "\"1uA\"" \
        leakage_power_unit "\"1pW\"" \
        pulling_resistance_unit "\"1kohm\"" \
        time_unit "\"1ns\"" \
        voltage_unit "\"1V\"" \
        default_cell_leakage_power 0 \
        default_fanout_load 1 \
        default_inout_pin_cap 0.006 \
        default_input_pin_cap 0.006 \
        default_output_pin_cap 0 \
        default_max_transition [lindex $slews end] \
        input_threshold_pct_fall 50 \
        input_threshold_pct_rise 50 \
        output_threshold_pct_fall 50 \
        output_threshold_pct_rise 50 \
        slew_derate_from_library 1 \
        slew_lower_threshold_pct_fall 20 \
        slew_lower_threshold_pct_rise 20 \
        slew_upper_threshold_pct_fall 80 \
        slew_upper_threshold_pct_rise 80 \
        nom_process 1 \
        nom_temperature $temp \
        nom_voltage $vdd] {
        if {[string index $value 0] eq "("} {
            lappend lines "  $key$value;"
        } else {
            lappend lines "  $key : $value;"
        }
    }
    lappend lines "  operating_conditions ($name) \{" "    process : 1;" "    temperature : $temp;" "    voltage : $vdd;" "  \}"
    lappend lines "  default_operating_conditions : $name;"
    lappend lines "  lu_table_template (delay_5x5) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[numbers $slews]\");" \
        "    index_2 (\"[numbers $loads]\");" \
        "  \}"
    lappend lines "  power_lut_template (energy_5x5) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[numbers $slews]\");" \
        "    index_2 (\"[numbers $loads]\");" \
        "  \}"
    foreach cell $cells {
        lappend lines {*}[cell $cell]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc timecell::liberty::numbers {values} {
    set words {}
    foreach value $values {
        lappend words [format %.6g $value]
    }
    return [join $words ", "]
}

proc timecell::liberty::cell {cell} {
    variable timingTables
    variable powerTables
    set name [dict get $cell name]
    set slews [dict get $cell slews]
    set loads [dict get $cell loads]

    set leakage [dict get $cell leakage]
    set sum 0.0
    foreach state $leakage {
        set value [dict get $state value]
        if {![finite $value]} {
            timecell::fail "$name: the leakage when [dict get $state when] is '$value'"
        }
        set sum [expr {$sum + $value}]
    }
    set lines [list "  cell ($name) \{" \
        "    area : [format %.6g [dict get $cell area]];" \
        "    cell_leakage_power : [format %.6g [expr {$sum / [llength $leakage]}]];"]
    foreach state $leakage {
        lappend lines "    leakage_power () \{" \
            "      value : [format %.6g [dict get $state value]];" \
            "      when : \"[dict get $state when]\";" \
            "    \}"
    }

    foreach pin [dict get $cell inputs] {
        set rise [dict get $cell pins $pin rise]
        set fall [dict get $cell pins $pin fall]
        foreach value [list $rise $fall] {
            if {![finite $value] || $value <= 0} {
                timecell::fail "$name: the capacitance of $pin is '$value'"
            }
        }
        lappend lines "    pin ($pin) \{" \
            "      direction : input;" \
            "      capacitance : [format %.6g [expr {($rise + $fall) / 2}]];" \
            "      rise_capacitance : [format %.6g $rise];" \
            "      fall_capacitance : [format %.6g $fall];" \
            "      max_transition : [format %.6g [lindex $slews end]];" \
            "    \}"
    }

    foreach {output function} [dict get $cell outputs] {
        lappend lines "    pin ($output) \{" \
            "      direction : output;" \
            "      function : \"$function\";" \
            "      max_capacitance : [format %.6g [lindex $loads end]];"
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc output] ne $output} {
                continue
            }
            set label "[dict get $arc related] to $output"
            if {[dict get $arc when] ne ""} {
                append label " when [dict get $arc when]"
            }
            lappend lines "      timing () \{" "        related_pin : \"[dict get $arc related]\";"
            if {[dict get $arc when] ne ""} {
                lappend lines "        sdf_cond : \"[dict get $arc sdf_cond]\";"
            }
            lappend lines "        timing_sense : [dict get $arc sense];" "        timing_type : combinational;"
            if {[dict get $arc when] ne ""} {
                lappend lines "        when : \"[dict get $arc when]\";"
            }
            foreach table $timingTables {
                lappend lines {*}[table $name $label $table delay_5x5 $slews $loads [dict get $arc tables $table]]
            }
            lappend lines "      \}"
        }
        foreach arc [dict get $cell arcs] {
            if {[dict get $arc output] ne $output} {
                continue
            }
            set label "[dict get $arc related] to $output"
            lappend lines "      internal_power () \{" "        related_pin : \"[dict get $arc related]\";"
            if {[dict get $arc when] ne ""} {
                append label " when [dict get $arc when]"
                lappend lines "        when : \"[dict get $arc when]\";"
            }
            foreach table $powerTables {
                lappend lines {*}[table $name $label $table energy_5x5 $slews $loads [dict get $arc tables $table] 0]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}

proc timecell::liberty::finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}]
}

# An index must rise strictly, as written with six digits, and hold
# positive numbers.
proc timecell::liberty::check_index {cell what values} {
    if {[llength $values] < 2} {
        timecell::fail "$cell: the $what has [llength $values] points"
    }
    set previous ""
    set position 0
    foreach value $values {
        if {![finite $value] || $value <= 0} {
            timecell::fail "$cell: point $position of the $what is '$value'"
        }
        set written [format %.6g $value]
        if {$previous ne "" && $written <= $previous} {
            timecell::fail "$cell: the $what does not rise at point $position ($previous, then $written)"
        }
        set previous $written
        incr position
    }
}

# A table is complete, has a number at every point, and delays and slews
# are positive. A failure names the cell, the arc and the point.
proc timecell::liberty::check_table {cell arc table slews loads rows {positive 1}} {
    if {[llength $rows] != [llength $slews]} {
        timecell::fail "$cell, arc $arc, $table: [llength $rows] rows for [llength $slews] input slews"
    }
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set row [lindex $rows $i]
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set where "$cell, arc $arc, $table at slew [lindex $slews $i] ns, load [lindex $loads $j] pF"
            if {$j >= [llength $row] || [lindex $row $j] eq ""} {
                timecell::fail "$where: the point is missing"
            }
            set value [lindex $row $j]
            if {[string match -nocase *nan* $value]} {
                timecell::fail "$where: the measure failed (NaN)"
            }
            if {![finite $value]} {
                timecell::fail "$where: '$value' is no number"
            }
            if {$positive && $value <= 0} {
                timecell::fail "$where: $value is not positive"
            }
        }
        if {[llength $row] != [llength $loads]} {
            timecell::fail "$cell, arc $arc, $table: row $i has [llength $row] points for [llength $loads] loads"
        }
    }
}

proc timecell::liberty::table {cell arc table template slews loads rows {positive 1}} {
    check_table $cell $arc $table $slews $loads $rows $positive
    set lines [list "        $table ($template) \{" \
        "          index_1 (\"[numbers $slews]\");" \
        "          index_2 (\"[numbers $loads]\");" \
        "          values ( \\"]
    set count [llength $rows]
    set index 0
    foreach row $rows {
        incr index
        lappend lines "            \"[numbers $row]\"[expr {$index < $count ? ", \\" : " \\"}]"
    }
    lappend lines "          );" "        \}"
    return $lines
}

# VERILOG

# A model with the function and a specify block whose delays are the tt
# Liberty's default arc at one table point, stated in a comment that
# compare_specify reads back.
proc timecell::liberty::verilog {cell library} {
    set name [dict get $cell name]
    set slews [dict get $cell slews]
    set loads [dict get $cell loads]
    lassign $::timecell::views::point i j
    set outputs [dict keys [dict get $cell outputs]]
    set inputs [dict get $cell inputs]
    set lines [list "// $name, written by timecell views; delays from $library" \
        "`timescale 1ns/1ps" "`celldefine" \
        "module $name ([join [concat $outputs $inputs] {, }]);"]
    foreach pin $outputs {
        lappend lines "    output $pin;"
    }
    foreach pin $inputs {
        lappend lines "    input $pin;"
    }
    lappend lines ""
    foreach {pin function} [dict get $cell outputs] {
        lappend lines "    assign $pin = [timecell::views::verilog_expression $function];"
    }
    lappend lines "" "    specify"
    foreach arc [dict get $cell arcs] {
        if {[dict get $arc when] ne ""} {
            continue
        }
        set related [dict get $arc related]
        set output [dict get $arc output]
        set rise [lindex [dict get $arc tables cell_rise] $i $j]
        set fall [lindex [dict get $arc tables cell_fall] $i $j]
        lappend lines [format "        // %s to %s: cell_rise and cell_fall at slew %.6g ns, load %.6g pF" \
            $related $output [lindex $slews $i] [lindex $loads $j]]
        lappend lines [format "        (%s => %s) = (%.4f, %.4f);" $related $output $rise $fall]
    }
    lappend lines "    endspecify" "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

# Each specify delay against the Liberty point that its comment names,
# read from the written texts, so that a swapped edge or a wrong point fails.
proc timecell::liberty::compare_specify {verilog liberty cell {paths ""}} {
    set lines [split $verilog \n]
    set compared 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {![regexp {^\s*//\s*(\w+) to (\w+): cell_rise and cell_fall at slew (\S+) ns, load (\S+) pF\s*$} \
                $line -> related output slew load]} {
            continue
        }
        set next [lindex $lines [expr {$index + 1}]]
        if {![regexp {^\s*\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([-0-9.eE+]+)\s*,\s*([-0-9.eE+]+)\s*\)\s*;} \
                $next -> from to rise fall] || $from ne $related || $to ne $output} {
            timecell::fail "$cell: the specify line after '[string trim $line]' is not the path $related => $output"
        }
        foreach {table value} [list cell_rise $rise cell_fall $fall] {
            set expected [point $liberty $cell $related $output $table $slew $load]
            if {abs($value - $expected) > 0.0005} {
                timecell::fail "$cell: specify gives $table of $related to $output as $value ns, the Liberty [format %.4f $expected] ns at slew $slew ns, load $load pF"
            }
        }
        incr compared
    }
    if {!$compared} {
        timecell::fail "$cell: the Verilog names no Liberty point for its specify delays"
    }
    if {$paths ne "" && $compared != $paths} {
        timecell::fail "$cell: the Verilog has $compared specify paths for $paths arcs without a when"
    }
    return $compared
}

# A table entry of the default arc (no when) of a cell, read from Liberty text.
proc timecell::liberty::point {liberty cell related output table slew load} {
    set body [group $liberty cell $cell]
    if {$body eq ""} {
        timecell::fail "the Liberty has no cell $cell"
    }
    set pin [group $body pin $output]
    if {$pin eq ""} {
        timecell::fail "the Liberty has no pin $output in $cell"
    }
    foreach timing [groups $pin timing] {
        if {![regexp {related_pin\s*:\s*"(\w+)"} $timing -> pinName] || $pinName ne $related} {
            continue
        }
        if {[regexp {\mwhen\s*:} $timing]} {
            continue
        }
        set tableBody [group $timing $table *]
        if {$tableBody eq ""} {
            timecell::fail "$cell: the arc $related to $output has no $table"
        }
        set template [group_argument $timing $table]
        set indices [template_indices $liberty $template $tableBody]
        lassign $indices slews loads
        set i [lsearch -real $slews $slew]
        set j [lsearch -real $loads $load]
        if {$i < 0 || $j < 0} {
            timecell::fail "$cell: slew $slew ns and load $load pF are no point of $table"
        }
        if {![regexp {values\s*\((.*?)\)\s*;} $tableBody -> values]} {
            timecell::fail "$cell: $table of $related to $output has no values"
        }
        set rows [regexp -all -inline {"[^"]*"} $values]
        set row [split [string trim [lindex $rows $i] {"}] ,]
        return [string trim [lindex $row $j]]
    }
    timecell::fail "$cell: the Liberty has no default arc from $related to $output"
}

# The body of the first group KIND (NAME), NAME a glob, or "".
proc timecell::liberty::group {text kind name} {
    set start 0
    while {[regexp -indices -start $start "\\m$kind\\s*\\(\\s*\"?(\[^)\"\]*)\"?\\s*\\)\\s*\\\{" $text match argument]} {
        set found [string range $text {*}$argument]
        set open [lindex $match 1]
        set close [closing $text $open]
        if {[string match $name $found]} {
            return [string range $text [expr {$open + 1}] [expr {$close - 1}]]
        }
        set start [expr {$close + 1}]
    }
    return ""
}

proc timecell::liberty::groups {text kind} {
    set result {}
    set start 0
    while {[regexp -indices -start $start "\\m$kind\\s*\\(\[^)\]*\\)\\s*\\\{" $text match]} {
        set open [lindex $match 1]
        set close [closing $text $open]
        lappend result [string range $text [expr {$open + 1}] [expr {$close - 1}]]
        set start [expr {$close + 1}]
    }
    return $result
}

proc timecell::liberty::group_argument {text kind} {
    if {![regexp "\\m$kind\\s*\\(\\s*(\\w*)\\s*\\)" $text -> argument]} {
        return ""
    }
    return $argument
}

proc timecell::liberty::closing {text open} {
    set depth 0
    for {set index $open} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {!$depth} {
                    return $index
                }
            }
        }
    }
    timecell::fail "a Liberty group is not closed"
}

# Indices of a table: its own, or else its template's.
proc timecell::liberty::template_indices {liberty template table} {
    set source $table
    if {![regexp {index_1} $table]} {
        set source [group $liberty lu_table_template $template]
        if {$source eq ""} {
            timecell::fail "the Liberty has no template $template"
        }
    }
    set result {}
    foreach index {index_1 index_2} {
        if {![regexp "$index\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)" $source -> values]} {
            timecell::fail "the template $template has no $index"
        }
        set numbers {}
        foreach value [split $values ,] {
            lappend numbers [string trim $value]
        }
        lappend result $numbers
    }
    return $result
}
