namespace eval timecell::sizes {}

# Reads sizes/CELL.tcl: a dict of instance name to {w W l L ng NG}, um, w the total width.
proc timecell::sizes::read {name} {
    if {![file isfile $name]} {
        timecell::fail "sizes file $name is missing"
    }
    set text [timecell::read_file $name]
    if {[catch {dict size $text}]} {
        timecell::fail "sizes file $name is not a Tcl dict"
    }
    if {[dict size $text] == 0} {
        timecell::fail "sizes file $name holds no instance"
    }
    dict for {instance entry} $text {
        check_entry $name $instance $entry
    }
    return $text
}

proc timecell::sizes::check_entry {name instance entry} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $instance]} {
        timecell::fail "sizes file $name: bad instance name '$instance'"
    }
    if {[catch {dict size $entry}] || [lsort [dict keys $entry]] ne {l ng w}} {
        timecell::fail "sizes file $name: $instance needs exactly w, l and ng"
    }
    set w [dict get $entry w]
    set l [dict get $entry l]
    set ng [dict get $entry ng]
    foreach {key value} [list w $w l $l] {
        if {![string is double -strict $value] || $value <= 0} {
            timecell::fail "sizes file $name: $instance $key '$value' is not a positive number"
        }
    }
    if {![string is integer -strict $ng] || $ng < 1} {
        timecell::fail "sizes file $name: $instance ng '$ng' is not a positive integer"
    }
    if {$l < 0.13} {
        timecell::fail "sizes file $name: $instance l $l is under the 0.13 um of sg13_lv devices"
    }
    set finger [expr {$w / $ng}]
    if {abs($finger * 200.0 - round($finger * 200.0)) > 1e-6} {
        timecell::fail "sizes file $name: $instance finger width $finger um is off the 5 nm grid"
    }
    if {abs($l * 200.0 - round($l * 200.0)) > 1e-6} {
        timecell::fail "sizes file $name: $instance l $l um is off the 5 nm grid"
    }
}

# Width of one finger, in um, rounded to the grid.
proc timecell::sizes::finger {entry} {
    set finger [expr {[dict get $entry w] / double([dict get $entry ng])}]
    return [expr {round($finger * 200.0) / 200.0}]
}
