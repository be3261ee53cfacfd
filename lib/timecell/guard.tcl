namespace eval timecell::guard {
    variable rules {
        GR.1 "NMOS channels outside a closed p+ ring"
        GR.2 "PMOS channels outside a closed n+ ring"
        GR.3 "ring Activ narrower than ring_width"
        GR.4 "ring Activ beyond contact_reach of a rail tie"
        GR.5 "n+ and p+ source/drain Activ closer than np_space"
    }
    variable numbers {ring_width contact_reach np_space}
}

# The deck's numbers from a rules file, read in a child interpreter so that
# the caller's ::guard namespace is left alone.
proc timecell::guard::numbers {{rulesFile ""}} {
    variable numbers
    if {$rulesFile eq ""} {
        set rulesFile [timecell::path rules guard.tcl]
    }
    if {![file isfile $rulesFile]} {
        timecell::fail "guard rules file $rulesFile is missing"
    }

    set child [interp create]
    try {
        if {[catch {$child eval [list source $rulesFile]} message]} {
            timecell::fail "guard rules file $rulesFile does not load: [lindex [split $message \n] 0]"
        }
        set result {}
        foreach name $numbers {
            if {![$child eval [list info exists ::guard::$name]]} {
                timecell::fail "guard rules file $rulesFile has no guard::$name"
            }
            set value [$child eval [list set ::guard::$name]]
            if {![string is double -strict $value] || $value <= 0} {
                timecell::fail "guard::$name in $rulesFile is not a positive number: '$value'"
            }
            dict set result $name $value
        }
    } finally {
        interp delete $child
    }
    return $result
}

# Runs rules/guard.drc on one top cell; returns markers, per-rule counts, report and log.
proc timecell::guard::run_gds {gds topcell outdir {rulesFile ""}} {
    variable numbers
    set values [timecell::guard::numbers $rulesFile]
    if {![file isfile $gds]} {
        timecell::fail "guard: GDS file $gds is missing"
    }
    if {$topcell eq ""} {
        timecell::fail "guard: no top cell given for $gds"
    }
    set klayout [timecell::require_tool klayout]

    file mkdir $outdir
    set report [file normalize [file join $outdir $topcell.guard.lyrdb]]
    set log [file normalize [file join $outdir $topcell.guard.log]]
    file delete -force $report

    set command [list $klayout -b -r [timecell::path rules guard.drc] \
        -rd gds=[file normalize $gds] -rd topcell=$topcell -rd report=$report]
    foreach name $numbers {
        lappend command -rd $name=[dict get $values $name]
    }
    if {[catch {timecell::execute $log {*}$command} message]} {
        set reason [deck_error $log]
        if {$reason eq ""} {
            timecell::fail "guard: $message"
        }
        timecell::fail "guard: $reason (see $log)"
    }

    set counts [read_report $report]
    set total 0
    foreach count [dict values $counts] {
        incr total $count
    }
    return [dict create markers $total rules $counts report $report log $log]
}

# The deck's own message from a failed run's log, or the first error KLayout printed.
proc timecell::guard::deck_error {log} {
    if {![file isfile $log]} {
        return ""
    }
    set first ""
    foreach line [split [timecell::read_file $log] \n] {
        if {[regexp {guard deck: (.*)$} $line -> reason]} {
            regsub { in Executable::execute$} $reason "" reason
            return $reason
        }
        if {$first eq "" && [regexp {^ERROR: (?:In [^:]*: )?(.*)$} $line -> reason]} {
            set first $reason
        }
    }
    return $first
}

# Marker count per rule from a KLayout report database; every rule must have its category.
proc timecell::guard::read_report {report} {
    variable rules
    if {![file isfile $report]} {
        timecell::fail "guard: the deck wrote no report $report"
    }
    set text [timecell::read_file $report]
    if {![regexp {<report-database>(.*)</report-database>\s*$} $text -> body]} {
        timecell::fail "guard: $report is not a KLayout report database"
    }

    set categories {}
    foreach {match name} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $body] {
        lappend categories [unescape $name]
    }
    set counts {}
    foreach rule [dict keys $rules] {
        if {$rule ni $categories} {
            timecell::fail "guard: $report has no category $rule"
        }
        dict set counts $rule 0
    }

    foreach item [regexp -all -inline {<item>.*?</item>} $body] {
        if {![regexp {<category>([^<]*)</category>} $item -> category]} {
            timecell::fail "guard: $report has an item without a category"
        }
        # Names with a dot are quoted, since a dot separates subcategories.
        set category [string map {' ""} [unescape $category]]
        if {[dict exists $counts $category]} {
            dict incr counts $category
        }
    }
    return $counts
}

proc timecell::guard::unescape {text} {
    return [string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $text]
}

# One line: each rule with its marker count, and what it found where it found any.
proc timecell::guard::describe {result} {
    variable rules
    set parts {}
    dict for {rule meaning} $rules {
        set count [dict get $result rules $rule]
        if {$count > 0} {
            lappend parts "$rule $count ($meaning)"
        } else {
            lappend parts "$rule 0"
        }
    }
    return [join $parts ", "]
}
