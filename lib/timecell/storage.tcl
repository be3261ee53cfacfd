namespace eval timecell::storage {
    variable sizes {2 4}                ;# storage nodes of a plain and of a DICE latch
}

# Reads cells/CELL/storage.tcl. With a CDL file, every name in it must be a
# net of that file's .subckt CELL.
proc timecell::storage::read {cell {cdl ""}} {
    return [load [timecell::path cells $cell storage.tcl] $cell $cdl]
}

proc timecell::storage::load {file cell {cdl ""}} {
    variable sizes
    if {![file isfile $file]} {
        timecell::fail "storage list $file is missing"
    }
    set text [timecell::read_file $file]
    set where "storage list $file"
    pairs $where "" $text

    foreach key [dict keys $text] {
        if {$key ni {latches nets in_phase controls}} {
            timecell::fail "$where has an unknown entry '$key'"
        }
    }
    foreach key {latches nets} {
        if {![dict exists $text $key]} {
            timecell::fail "$where has no $key"
        }
    }

    # LATCHES AND NET GROUPS
    set latches [dict get $text latches]
    pairs $where latches $latches
    if {[dict size $latches] == 0} {
        timecell::fail "$where lists no latch"
    }
    set groups [dict get $text nets]
    pairs $where nets $groups

    set owner {}
    set result {latches {} nets {}}
    foreach {kind key entries} [list latch latches $latches group nets $groups] {
        dict for {name members} $entries {
            word $where "$kind name" $name
            if {[catch {llength $members}]} {
                timecell::fail "$where: $kind $name is not a list"
            }
            if {$kind eq "latch" && [llength $members] ni $sizes} {
                timecell::fail "$where: latch $name has [llength $members] nodes, not [join $sizes { or }]"
            }
            foreach member $members {
                word $where "net name" $member
                if {[dict exists $owner $member]} {
                    timecell::fail "$where lists $member twice ([dict get $owner $member] and $kind $name)"
                }
                dict set owner $member "$kind $name"
            }
            dict set result $key $name [list {*}$members]
        }
    }

    # AGAINST THE NETLIST
    if {$cdl ne ""} {
        set nets [netlist_nets $cdl $cell]
        dict for {member place} $owner {
            if {$member ni $nets} {
                timecell::fail "$where: $member of $place is not a net of $cell in $cdl"
            }
        }
    }

    # NODES IN PHASE WITH Q
    set storageNodes [concat {*}[dict values [dict get $result latches]]]
    if {[dict exists $text in_phase]} {
        set inPhase [dict get $text in_phase]
        if {[catch {llength $inPhase}]} {
            timecell::fail "$where: in_phase is not a list"
        }
        foreach node $inPhase {
            if {$node ni $storageNodes} {
                timecell::fail "$where: in_phase names $node, which is no storage node"
            }
        }
        if {[llength [lsort -unique $inPhase]] != [llength $inPhase]} {
            timecell::fail "$where: in_phase names a node twice"
        }
        dict set result in_phase [list {*}$inPhase]
    }

    # WRITE CONTROLS OF EACH NODE
    if {[dict exists $text controls]} {
        set controls [dict get $text controls]
        pairs $where controls $controls
        set otherNets [concat {*}[dict values [dict get $result nets]]]
        dict for {node nets} $controls {
            if {$node ni $storageNodes} {
                timecell::fail "$where: controls names $node, which is no storage node"
            }
            if {[catch {llength $nets}]} {
                timecell::fail "$where: controls of $node is not a list"
            }
            foreach net $nets {
                if {$net ni $otherNets} {
                    timecell::fail "$where: control $net of $node is in no net group"
                }
            }
        }
        dict set result controls $controls
    }

    return $result
}

# A dict whose keys each appear once; Tcl would keep the last of two quietly.
proc timecell::storage::pairs {where key value} {
    set label [expr {$key eq "" ? $where : "$where: $key"}]
    if {[catch {llength $value} length] || $length % 2} {
        timecell::fail "$label is not a Tcl dict"
    }
    set seen {}
    foreach {name member} $value {
        if {$name in $seen} {
            timecell::fail "$label names $name twice"
        }
        lappend seen $name
    }
}

proc timecell::storage::word {where kind name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        timecell::fail "$where: bad $kind '$name'"
    }
}

# Ports and device terminals of .subckt CELL in a CDL file.
proc timecell::storage::netlist_nets {cdl cell} {
    if {![file isfile $cdl]} {
        timecell::fail "netlist $cdl is missing"
    }

    # continuation lines joined
    set lines {}
    foreach line [split [timecell::read_file $cdl] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set nets {}
    set inside 0
    set found 0
    foreach line $lines {
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        lappend nets $word
                    }
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        set terminals [terminals $words]
        if {$terminals eq ""} {
            timecell::fail "netlist $cdl: cannot read the line '$line' of $cell"
        }
        lappend nets {*}$terminals
    }
    if {!$found} {
        timecell::fail "netlist $cdl has no .subckt $cell"
    }
    if {$inside} {
        timecell::fail "netlist $cdl: .subckt $cell has no .ends"
    }
    return [lsort -unique $nets]
}

# Terminal nets of one device line, or "" for a line that is not a known device.
proc timecell::storage::terminals {words} {
    set plain {}
    foreach word $words {
        if {[string first = $word] < 0} {
            lappend plain $word
        }
    }
    switch -- [string toupper [string index [lindex $words 0] 0]] {
        M {set count 4}
        R - C - D {set count 2}
        X {set count [expr {[llength $plain] - 2}]}
        default {return ""}
    }
    if {$count < 1 || [llength $plain] < $count + 1} {
        return ""
    }
    return [lrange $plain 1 $count]
}
