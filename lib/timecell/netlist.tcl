namespace eval timecell::netlist {}

proc timecell::netlist::run {args} {
    set options [timecell::options $args {sizes "" build build}]
    set cell [lindex [dict get $options args] 0]
    if {[llength [dict get $options args]] != 1} {
        timecell::fail "usage: timecell netlist CELL \[-sizes FILE\] \[-build DIR\]"
    }
    set cdl [make $cell [dict get $options sizes] [timecell::build_root $options]]
    puts "wrote $cdl"
}

proc timecell::netlist::sizes_file {cell given} {
    if {$given eq ""} {
        return [timecell::path sizes $cell.tcl]
    }
    return [file normalize $given]
}

# Writes BUILD/cdl/CELL.cdl from cells/CELL/CELL.sch with the sizes of the given file.
proc timecell::netlist::make {cell sizesFile build} {
    set folder [timecell::require_cell $cell]
    set schematic [file join $folder $cell.sch]
    if {![file isfile $schematic]} {
        timecell::fail "schematic $schematic is missing"
    }
    set sizesFile [sizes_file $cell $sizesFile]
    set sizes [timecell::sizes::read $sizesFile]
    set xschem [timecell::require_tool xschem]
    set kit [file join [timecell::pdk_root] ihp-sg13g2]
    set rcfile [file join $kit libs.tech xschem xschemrc]
    if {![file isfile $rcfile]} {
        timecell::fail "the kit's xschemrc is missing: $rcfile"
    }

    # xschem may exit with no netlist when HOME has no .xschem folder
    set home [file join $build home $cell]
    file delete -force $home
    file mkdir [file join $home .xschem]

    set work [file join $build netlist $cell]
    file delete -force $work
    file mkdir $work
    set setup [file join $work setup.tcl]
    timecell::write_file $setup [string map [list @SIZES@ [list $sizesFile]] {
set ::timecell_sizes [apply {{name} {
    set channel [open $name]
    set text [read $channel]
    close $channel
    return $text
}} @SIZES@]
proc timecell_size {instance key} {
    set value [dict get $::timecell_sizes $instance $key]
    if {$key in {w l}} {
        return ${value}u
    }
    return $value
}
set lvs_netlist 1
set undo_type memory
}]

    global env
    set saved [array get env]
    set env(HOME) $home
    set env(PDK) ihp-sg13g2
    try {
        timecell::execute [file join $work xschem.log] $xschem -n -s -q -x \
            --rcfile $rcfile --tcl [list source $setup] \
            -o $work -N $cell.cdl $schematic
    } finally {
        array unset env
        array set env $saved
    }

    set produced [file join $work $cell.cdl]
    if {![file isfile $produced] || [file size $produced] == 0} {
        timecell::fail "xschem wrote no netlist for $cell, see [file join $work xschem.log]"
    }
    set text [timecell::read_file $produced]
    compare $cell $text $sizes $sizesFile

    set cdl [file join $build cdl $cell.cdl]
    timecell::write_file $cdl $text
    return $cdl
}

# Every device of the netlist carries the sizes file's values, and every entry is used.
proc timecell::netlist::compare {cell text sizes sizesFile} {
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} {
        timecell::fail "netlist of $cell has no .subckt $cell"
    }
    if {[regexp {tcleval|\[timecell_size} $text]} {
        timecell::fail "netlist of $cell holds an unevaluated size; see build/netlist/$cell/xschem.log"
    }
    set used {}
    foreach line [split $text \n] {
        if {![regexp {^M(\S+)\s} $line -> instance]} {
            continue
        }
        if {![dict exists $sizes $instance]} {
            timecell::fail "instance $instance of $cell has no entry in $sizesFile"
        }
        foreach key {w l ng} {
            if {![regexp "\\s$key=(\[0-9.eE+-\]+)(u?)" $line -> value unit]} {
                timecell::fail "netlist line of $instance has no $key: $line"
            }
            set want [dict get $sizes $instance $key]
            if {abs($value - $want) > 1e-9} {
                timecell::fail "netlist gives $instance $key=$value, sizes file says $want"
            }
        }
        lappend used $instance
    }
    foreach instance [dict keys $sizes] {
        if {$instance ni $used} {
            timecell::fail "$sizesFile names $instance, which $cell's schematic lacks"
        }
    }
}
