namespace eval timecell::check {}

# timecell guard CELL ... | -gds FILE [-top NAME]
proc timecell::check::guard_run {args} {
    set options [timecell::options $args {build build gds "" top ""}]
    set build [timecell::build_root $options]
    set cells [dict get $options args]
    set gds [dict get $options gds]

    if {$gds ne ""} {
        if {[llength $cells]} {
            timecell::fail "give either cells or -gds, not both"
        }
        set top [dict get $options top]
        if {$top eq ""} {
            set top [file rootname [file tail $gds]]
        }
        set targets [list $top [file normalize $gds] [file join $build guard $top]]
    } else {
        if {![llength $cells]} {
            timecell::fail "usage: timecell guard CELL ... | -gds FILE \[-top NAME\]"
        }
        set targets {}
        foreach cell $cells {
            timecell::require_cell $cell
            lappend targets $cell [file join $build layout $cell.gds] [file join $build guard $cell]
        }
    }

    set dirty {}
    foreach {name file out} $targets {
        if {![file isfile $file]} {
            timecell::fail "no layout for $name: $file is missing (run timecell layout $name)"
        }
        set result [timecell::guard::run_gds $file $name $out]
        puts [format "%-14s %s" $name [timecell::guard::describe $result]]
        if {[dict get $result markers] > 0} {
            lappend dirty "$name ([dict get $result markers] markers, [dict get $result report])"
        }
    }
    if {[llength $dirty]} {
        timecell::fail "guard rules broken in [join $dirty {, }]"
    }
}

# timecell check CELL: the guard deck, then signoff's drc and lvs for this cell alone.
proc timecell::check::run {args} {
    set options [timecell::options $args {build build}]
    if {[llength [dict get $options args]] != 1} {
        timecell::fail "usage: timecell check CELL \[-build DIR\]"
    }
    set cell [lindex [dict get $options args] 0]
    set build [timecell::build_root $options]
    timecell::require_cell $cell

    set guardFailure ""
    if {[catch {guard_run $cell -build $build} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "TIMECELL"} {
            return -options $options $message
        }
        set guardFailure $message
    }

    set signoffFailure ""
    if {[catch {signoff_cell $cell $build} message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "TIMECELL"} {
            return -options $options $message
        }
        set signoffFailure $message
    }

    set failures [lsearch -all -inline -not -exact [list $guardFailure $signoffFailure] ""]
    if {[llength $failures]} {
        timecell::fail [join $failures "; "]
    }
    puts "$cell: guard rules, drc and lvs pass"
}

# A copy of signoff/timecell.toml that keeps the library's defaults and this
# cell's own table, so that signoff judges the one cell.
proc timecell::check::narrowed_config {cell} {
    set source [timecell::path signoff timecell.toml]
    if {![file isfile $source]} {
        timecell::fail "signoff/timecell.toml is missing"
    }
    set blocks {}
    set header ""
    set lines {}
    foreach line [split [timecell::read_file $source] \n] {
        if {[regexp {^\s*\[} $line]} {
            lappend blocks $header $lines
            set header [string trim $line]
            set lines {}
        }
        lappend lines $line
    }
    lappend blocks $header $lines

    set kept {}
    set found 0
    foreach {header lines} $blocks {
        switch -- $header {
            "" - "\[vars\]" {
                lappend kept {*}$lines
            }
            "\[library\]" {
                set replaced 0
                foreach line $lines {
                    if {[regexp {^\s*cells\s*=} $line]} {
                        if {![regexp {^\s*cells\s*=\s*\[[^\]]*\]\s*$} $line]} {
                            timecell::fail "signoff/timecell.toml: keep the library's cells list on one line"
                        }
                        if {[lsearch -exact [regexp -all -inline {"[^"]*"} $line] "\"$cell\""] >= 0} {
                            set found 1
                        }
                        set line "cells = \[\"$cell\"\]"
                        set replaced 1
                    }
                    lappend kept $line
                }
                if {!$replaced} {
                    timecell::fail "signoff/timecell.toml has no cells list in \[library\]"
                }
            }
            "\[\[cell\]\]" {
                if {[regexp -line "^\\s*name\\s*=\\s*\"$cell\"\\s*$" [join $lines \n]]} {
                    lappend kept {*}$lines
                }
            }
        }
    }
    if {!$found} {
        timecell::fail "$cell is not in the library of signoff/timecell.toml"
    }
    return [join $kept \n]
}

proc timecell::check::signoff_cell {cell build} {
    set signoff [timecell::require_tool signoff]
    set folder [file join $build check $cell]
    file mkdir $folder
    set config [file join $folder timecell.toml]
    timecell::write_file $config [narrowed_config $cell]
    set out [file join $folder signoff]

    set relative [relative_to_root $build]
    set here [pwd]
    cd [timecell::path]
    set status [catch {
        exec $signoff run $config --only drc,lvs --out $out -D build=$relative 2>@1
    } output]
    cd $here
    timecell::write_file [file join $folder signoff.txt] $output

    set report [file join $out report.json]
    if {![file isfile $report]} {
        timecell::fail "signoff wrote no report for $cell, see [file join $folder signoff.txt]"
    }
    package require json
    if {[catch {json::json2dict [timecell::read_file $report]} data]} {
        timecell::fail "signoff's report for $cell is not JSON: $report"
    }
    set bad {}
    foreach name {drc lvs} {
        if {![dict exists $data checks $name status]} {
            timecell::fail "signoff's report for $cell has no $name check"
        }
        foreach item [dict get $data checks $name items] {
            set line [format "  %-4s %-6s %s: %s" $name [dict get $item status] \
                [dict get $item name] [dict get $item text]]
            puts $line
            if {[dict get $item status] ne "pass"} {
                lappend bad "$name [dict get $item name]"
            }
        }
        if {[dict get $data checks $name status] ne "pass"} {
            lappend bad $name
        }
    }
    if {[llength $bad]} {
        timecell::fail "signoff fails $cell: [join [lsort -unique $bad] {, }] (see $out)"
    }
}

proc timecell::check::relative_to_root {path} {
    set root [file split [file normalize [timecell::path]]]
    set parts [file split [file normalize $path]]
    if {[lrange $parts 0 [llength $root]-1] eq $root} {
        set rest [lrange $parts [llength $root] end]
        if {[llength $rest]} {
            return [file join {*}$rest]
        }
        return .
    }
    return [file normalize $path]
}
