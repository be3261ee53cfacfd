#!/usr/bin/env tclsh
# A failure listed in tests/known_misses is counted and printed but does not
# fail the run. A skipped test does fail it.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc read_misses {name} {
    set misses {}
    if {![file exists $name]} {
        return $misses
    }
    set channel [open $name]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> test reason]} {
            puts "known_misses: a row needs a test name and a reason: $line"
            exit 1
        }
        dict set misses $test $reason
    }
    close $channel
    return $misses
}

set misses [read_misses [file join $here known_misses]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
set files [lsort [glob -nocomplain -directory $here $pattern.test]]
if {![llength $files]} {
    puts "no test file matches $pattern"
    exit 1
}

set passed 0
set failed {}
set skipped {}
set broken {}
set seen {}
foreach file $files {
    set name [file tail $file]
    set status [catch {
        exec [info nameofexecutable] $file -verbose pse 2>@1
    } output options]
    set ran 0
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> test]} {
            incr passed
            incr ran
            dict set seen $test passed
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> test]} {
            lappend skipped $test
            incr ran
            dict set seen $test skipped
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            lappend failed $test
            incr ran
            dict set seen $test failed
        }
    }
    set closed [regexp {Total\s+\d+\s+Passed\s+\d+} $output]
    if {!$closed || $ran == 0} {
        lappend broken $name
        puts "---- $name did not run to its end:"
        puts $output
    } else {
        puts [format "%-28s %s" $name [lindex [regexp -inline {Total.*} $output] 0]]
    }
    # whole text of each failed test
    set inside 0
    foreach line [split $output \n] {
        if {[regexp {^==== \S+ .*FAILED$} $line]} {
            set inside 1
        }
        if {$inside} {
            puts "  $line"
        }
        if {[regexp {^==== \S+ FAILED$} $line]} {
            set inside 0
        }
    }
}

set unexpected {}
foreach test $failed {
    if {[dict exists $misses $test]} {
        puts "known miss: $test: [dict get $misses $test]"
    } else {
        lappend unexpected $test
    }
}
set stale {}
if {$pattern eq "*"} {
    dict for {test reason} $misses {
        if {![dict exists $seen $test]} {
            lappend stale "$test (did not run)"
        } elseif {[dict get $seen $test] eq "passed"} {
            lappend stale "$test (passes now)"
        }
    }
}

foreach test $unexpected {
    puts "FAILED: $test"
}
foreach name $broken {
    puts "BROKEN: $name"
}
foreach test $skipped {
    puts "SKIPPED, which fails the run: $test"
}
foreach row $stale {
    puts "STALE known miss, remove its row: $row"
}
puts "[set passed] passed, [llength $failed] failed"
exit [expr {[llength $unexpected] || [llength $broken] || [llength $stale] || [llength $skipped] ? 1 : 0}]
