source [file join [file dirname [file normalize [info script]]] common.tcl]

set script [file join $projectRoot tech read_kit_row.py]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set work [scratch read_kit_row]

# Runs the reader; returns {exitcode output}.
proc read_kit_row {args} {
    set status [catch {exec $::python $::script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        set code [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc slurp {name} {
    set channel [open $name]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the reader into a fresh folder and returns the path of its row.tcl.
proc row_file {name args} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    set out [file join $folder row.tcl]
    lassign [read_kit_row {*}$args --out $out] code output
    if {$code != 0} {
        error "read_kit_row.py failed: $output"
    }
    return $out
}

# Every variable of a row.tcl as a dict, read in an interpreter of its own.
proc row_values {file} {
    set interp [interp create]
    $interp eval [list source $file]
    set values {}
    foreach name [lsort [$interp eval {info vars ::row::*}]] {
        dict set values [namespace tail $name] [$interp eval [list set $name]]
    }
    interp delete $interp
    return $values
}

# The cell names in the comment after each variable.
proc row_cells {file} {
    set cells {}
    foreach line [split [slurp $file] \n] {
        if {[regexp {^\s*variable\s+(\S+)\s+\S+\s*;#\s*(.*)$} $line -> name comment]} {
            dict set cells $name [string trim $comment]
        }
    }
    return $cells
}

# Differences between expected values and a row.tcl, or "" when they agree.
proc compare {file expected} {
    set values [row_values $file]
    set differences {}
    dict for {name value} $expected {
        if {![dict exists $values $name]} {
            lappend differences "$name missing"
        } elseif {abs([dict get $values $name] - $value) > 1e-9} {
            lappend differences "$name [dict get $values $name] not $value"
        }
    }
    return $differences
}

proc files_in {folder} {
    return [lsort [concat \
        [glob -nocomplain -types f -directory $folder *] \
        [glob -nocomplain -types {f hidden} -directory $folder *]]]
}

# Runs the reader expecting a failure; returns {failed lines files-left output}.
proc failing_run {name args} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    lassign [read_kit_row {*}$args --out [file join $folder row.tcl]] code output
    return [list [expr {$code != 0}] [llength [split [string trim $output] \n]] [files_in $folder] $output]
}

set caseFolder [file join $work cases]
file mkdir $caseFolder
exec $python [file join $projectRoot tests cases row make_cases.py] $caseFolder
set caseGds [file join $caseFolder cases.gds]
set caseLef [file join $caseFolder cases.lef]

# VALUES FROM THE KIT CELLS
# Read once from the polygons of each cell in the kit GDS (um, cell origin at
# the lower left of prBoundary).
set fixed {
    height 3.78 site 0.48 rail_width 0.44 tap_height 0.30
    tap_contact_pitch 0.48 tap_contact_offset 0.24
    m1_track_pitch 0.48 m1_track_offset 0.0
}
set dlhqDfrbp {
    nwell_bottom_min 1.595 nwell_bottom_max 1.74 nwell_top 4.17
    nwell_side_reach 0.30 nwell_side_reach_min 0.24 nwell_side_bottom_min 1.75
    psd_side_overhang 0.08 psd_core_overhang 0.08 psd_side_bottom_min 1.76
    activ_side_min 0.19 nactiv_side_min 0.19 pactiv_side_min 0.19
    nactiv_top_max 1.78 metal1_side_min 0.21
}
# sg13g2_dlhq_1: NWell notch down to 1.595, NWell from -0.25 and to 8.46 in an
#   8.16 cell with its bottom at 1.75 there, core pSD from -0.07,
#   n+ Activ up to 1.385 (x 1.465..4.035).
# sg13g2_dfrbp_1: NWell bottom 1.74, NWell from -0.24 with its bottom at 1.75
#   past the sides, pSD to 14.00 in a 13.92 cell, n+ and p+ Activ from x 0.19,
#   n+ Activ up to 1.78 (x 3.475..4.91), Metal1 from x 0.21.
set dlhqDfrbpCells {
    nwell_bottom_min sg13g2_dlhq_1 nwell_bottom_max sg13g2_dfrbp_1
    nwell_side_reach sg13g2_dlhq_1 psd_side_overhang sg13g2_dfrbp_1
    nwell_side_reach_min sg13g2_dfrbp_1 psd_core_overhang sg13g2_dfrbp_1
    activ_side_min sg13g2_dfrbp_1 nactiv_top_max sg13g2_dfrbp_1 metal1_side_min sg13g2_dfrbp_1
}
set bufDlhq {
    nwell_bottom_min 1.595 nwell_bottom_max 1.75 nwell_top 4.17
    nwell_side_reach 0.30 nwell_side_reach_min 0.24 nwell_side_bottom_min 1.75
    psd_side_overhang 0.24 psd_core_overhang 0.16 psd_side_bottom_min 1.76
    activ_side_min 0.135 nactiv_side_min 0.135 pactiv_side_min 0.14
    nactiv_top_max 1.385 metal1_side_min 0.16
}
# sg13g2_buf_8: NWell bottom 1.75, NWell from -0.24, VSS tap pSD from x -0.24,
#   core pSD from -0.16, n+ Activ from
#   x 0.135, p+ Activ from x 0.14, Metal1 from x 0.16.
set bufDlhqCells {
    nwell_bottom_min sg13g2_dlhq_1 nwell_bottom_max sg13g2_buf_8
    nwell_side_reach sg13g2_dlhq_1 psd_side_overhang sg13g2_buf_8
    nwell_side_reach_min sg13g2_buf_8 psd_core_overhang sg13g2_buf_8
    activ_side_min sg13g2_buf_8 pactiv_side_min sg13g2_buf_8
    nactiv_top_max sg13g2_dlhq_1 metal1_side_min sg13g2_buf_8
}

# TWO KIT CELLS
test read_kit_row-1.1 {dlhq_1 and dfrbp_1 give the values read from their polygons} -body {
    compare [row_file dlhq_dfrbp --cells sg13g2_dlhq_1,sg13g2_dfrbp_1] [dict merge $fixed $dlhqDfrbp]
} -result {}

test read_kit_row-1.2 {each worst case names the cell that sets it} -body {
    set cells [row_cells [file join $work dlhq_dfrbp row.tcl]]
    set wrong {}
    dict for {name cell} $dlhqDfrbpCells {
        if {[dict get $cells $name] ne $cell} {
            lappend wrong "$name [dict get $cells $name]"
        }
    }
    set wrong
} -result {}

test read_kit_row-1.3 {row.tcl defines exactly the template variables} -body {
    dict keys [row_values [file join $work dlhq_dfrbp row.tcl]]
} -result [lsort {height site rail_width tap_height tap_contact_pitch tap_contact_offset
    m1_track_pitch m1_track_offset nwell_bottom_min nwell_bottom_max nwell_top
    nwell_side_reach nwell_side_reach_min nwell_side_bottom_min psd_side_overhang
    psd_core_overhang psd_side_bottom_min activ_side_min nactiv_side_min pactiv_side_min
    nactiv_top_max metal1_side_min}]

test read_kit_row-1.4 {the first line says the file is generated, by what and from which files} -body {
    set first [lindex [split [slurp [file join $work dlhq_dfrbp row.tcl]] \n] 0]
    list [string match "# Generated by tech/read_kit_row.py from *sg13g2_stdcell.gds*sg13g2_stdcell.lef*; do not edit." $first]
} -result 1

test read_kit_row-2.1 {the same two cells in the other order give the same file} -body {
    set other [row_file dfrbp_dlhq --cells sg13g2_dfrbp_1,sg13g2_dlhq_1]
    expr {[slurp $other] eq [slurp [file join $work dlhq_dfrbp row.tcl]]}
} -result 1

# EACH CELL OF A PAIR SETS A WORST CASE
test read_kit_row-3.1 {buf_8 and dlhq_1 each set some of the worst cases} -body {
    set out [row_file buf_dlhq --cells sg13g2_buf_8,sg13g2_dlhq_1]
    set cells [row_cells $out]
    set wrong [compare $out $bufDlhq]
    dict for {name cell} $bufDlhqCells {
        if {[dict get $cells $name] ne $cell} {
            lappend wrong "$name [dict get $cells $name]"
        }
    }
    set wrong
} -result {}

test read_kit_row-3.2 {dlhq_1 before buf_8 gives the same file} -body {
    set other [row_file dlhq_buf --cells sg13g2_dlhq_1,sg13g2_buf_8]
    expr {[slurp $other] eq [slurp [file join $work buf_dlhq row.tcl]]}
} -result 1

# BROKEN INPUTS
test read_kit_row-4.1 {a missing GDS fails, names the file and writes nothing} -body {
    set missing [file join $work no_such.gds]
    lassign [failing_run missing_gds --gds $missing --cells sg13g2_inv_1] failed lines left output
    list $failed $lines $left [string match *no_such.gds* $output]
} -result {1 1 {} 1}

test read_kit_row-4.2 {a text file named .gds fails and writes nothing} -body {
    set garbled [file join $work garbled.gds]
    set channel [open $garbled w]
    puts $channel "this is not a stream file"
    close $channel
    lassign [failing_run garbled_gds --gds $garbled --cells sg13g2_inv_1] failed lines left output
    list $failed $lines $left [string match *garbled.gds* $output]
} -result {1 1 {} 1}

test read_kit_row-4.3 {a cell the GDS lacks fails, names the cell and writes nothing} -body {
    lassign [failing_run unknown_cell --cells sg13g2_inv_1,sg13g2_nosuch_1] failed lines left output
    list $failed $lines $left [string match *sg13g2_nosuch_1* $output]
} -result {1 1 {} 1}

test read_kit_row-4.4 {a missing LEF fails and names the file} -body {
    set missing [file join $work no_such.lef]
    lassign [failing_run missing_lef --lef $missing --cells sg13g2_inv_1] failed lines left output
    list $failed $lines $left [string match *no_such.lef* $output]
} -result {1 1 {} 1}

test read_kit_row-4.5 {a missing cell list fails and names the file} -body {
    set missing [file join $work no_such.celllist]
    lassign [failing_run missing_list --celllist $missing] failed lines left output
    list $failed $lines $left [string match *no_such.celllist* $output]
} -result {1 1 {} 1}

test read_kit_row-4.6 {a failed run leaves an earlier row.tcl as it was} -body {
    set out [row_file kept --cells sg13g2_inv_1]
    set before [slurp $out]
    lassign [read_kit_row --cells sg13g2_nosuch_1 --out $out] code
    list [expr {$code != 0}] [expr {[slurp $out] eq $before}] [llength [files_in [file dirname $out]]]
} -result {1 1 1}

# DRAWN CASES
test read_kit_row-5.1 {a cell with a broken VSS rail fails and is named} -body {
    lassign [failing_run norail --gds $caseGds --lef $caseLef --cells row_base,row_norail] failed lines left output
    list $failed $lines $left $output
} -result {1 1 {} {read_kit_row: row_norail: no Metal1 rail along its bottom side}}

test read_kit_row-5.2 {a prBoundary that differs from the LEF SIZE fails and names the cell} -body {
    lassign [failing_run wide --gds $caseGds --lef $caseLef --cells row_wide] failed lines left output
    list $failed $lines $left [string match {*row_wide*prBoundary*LEF SIZE*} $output]
} -result {1 1 {} 1}

test read_kit_row-5.3 {cells of another height or without CoreSite are left out and listed} -body {
    set out [row_file left_out --gds $caseGds --lef $caseLef --cells row_tall,row_base,row_nosite]
    lindex [split [slurp $out] \n] 1
} -result {# Read 1 row cell named with --cells; left out: row_nosite (site none), row_tall (height 7.56).}

test read_kit_row-5.4 {rails of different widths fail} -body {
    lassign [failing_run narrow --gds $caseGds --lef $caseLef --cells row_base,row_narrow] failed lines left output
    list $failed $lines $left [string match {*rail width*0.40 in row_narrow*0.44 in row_base*} $output]
} -result {1 1 {} 1}

test read_kit_row-5.5 {off-grid shapes round outward, not to the nearest step} -body {
    compare [row_file offgrid --gds $caseGds --lef $caseLef --cells row_offgrid] {
        activ_side_min 0.19 nactiv_side_min 0.19 pactiv_side_min 0.30
        nwell_side_reach 0.245 psd_side_overhang 0.075 nactiv_top_max 1.305
        metal1_side_min 0.40
    }
} -result {}

test read_kit_row-5.6 {the off-grid cell and the plain one agree in both orders} -body {
    set first [row_file base_offgrid --gds $caseGds --lef $caseLef --cells row_base,row_offgrid]
    set second [row_file offgrid_base --gds $caseGds --lef $caseLef --cells row_offgrid,row_base]
    list [expr {[slurp $first] eq [slurp $second]}] [compare $first {
        activ_side_min 0.19 pactiv_side_min 0.30 nwell_side_reach 0.245 metal1_side_min 0.40
    }] [dict get [row_cells $first] metal1_side_min]
} -result {1 {} row_base}

test read_kit_row-5.7 {Activ joined to a tap counts above the tap band} -body {
    compare [row_file stub --gds $caseGds --lef $caseLef --cells row_stub] {
        activ_side_min 0.10 nactiv_side_min 0.10 pactiv_side_min 0.10 nactiv_top_max 1.30
    }
} -result {}

test read_kit_row-5.8 {a cell without NWell leaves the NWell values to the others} -body {
    set out [row_file nowell --gds $caseGds --lef $caseLef --cells row_nowell,row_base]
    list [compare $out {nwell_bottom_min 1.75 nwell_side_reach 0.24}] \
        [dict get [row_cells $out] nwell_bottom_min]
} -result {{} row_base}

test read_kit_row-5.9 {NWell values that no cell gives fail} -body {
    lassign [failing_run nowell_only --gds $caseGds --lef $caseLef --cells row_nowell] failed lines left output
    list $failed $lines $left [string match *nwell* $output]
} -result {1 1 {} 1}

# COMMITTED TEMPLATE
test read_kit_row-6.1 {the committed tech/row.tcl is the reader's output on the full kit} -body {
    set fresh [row_file full]
    expr {[slurp $fresh] eq [slurp [file join $projectRoot tech row.tcl]]}
} -result 1

cleanupTests
