#!/usr/bin/env tclsh
# A failure listed in tests/known_misses is counted and printed but does not
# fail the run. A skipped test does fail it.

set root [file dirname [file dirname [file normalize [info script]]]]
set dir [file join $root tests]

proc usage {} {
    puts "usage: tclsh tests/all.tcl ?-jobs N? ?-dir DIR? ?-build DIR? ?PATTERN?"
    exit 2
}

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

# ARGUMENTS
set jobs 1
set pattern *
set build [file join $root build tests]
set words $argv
while {[llength $words]} {
    set words [lassign $words word]
    if {$word eq "-jobs"} {
        set words [lassign $words jobs]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            puts "all.tcl: -jobs needs a whole number of at least 1, not '$jobs'"
            exit 2
        }
    } elseif {$word in {-dir -build}} {
        if {![llength $words]} {
            usage
        }
        set words [lassign $words value]
        set [string range $word 1 end] [file normalize $value]
    } elseif {[string index $word 0] eq "-" || [llength $words]} {
        usage
    } else {
        set pattern $word
    }
}

# JOBS
# A file's "# shard PATTERN ..." lines each make a job of their own (tcltest
# -match); its other tests run in one more job (-skip). Every job writes
# under its own build/tests/NAME, given as tcltest's -tmpdir.
set misses [read_misses [file join $dir known_misses]]
set files [lsort [glob -nocomplain -directory $dir $pattern.test]]
if {![llength $files]} {
    puts "no test file matches $pattern in $dir"
    exit 1
}
set queue {}
foreach file $files {
    set base [file rootname [file tail $file]]
    set channel [open $file]
    set shards {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^# shard\s+(\S.*)$} $line -> patterns]} {
            lappend shards [string trim $patterns]
        }
    }
    close $channel
    set number 0
    foreach shard $shards {
        incr number
        lappend queue [dict create name "$base.$number" file $file select [list -match $shard] may_be_empty 0]
    }
    set rest {}
    if {[llength $shards]} {
        set rest [list -skip [concat {*}$shards]]
    }
    # a file whose tests are all in shards leaves its last job nothing to run
    lappend queue [dict create name $base file $file select $rest may_be_empty [llength $shards]]
}

# RUNNING
proc start {job} {
    global build running output
    set tmpdir [file join $build [dict get $job name]]
    set command [list [info nameofexecutable] [dict get $job file] -verbose pse \
        -tmpdir $tmpdir {*}[dict get $job select]]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    set output($channel) ""
    dict set job start [clock milliseconds]
    dict set running $channel $job
    fileevent $channel readable [list collect $channel]
}

proc collect {channel} {
    global running done output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set job [dict get $running $channel]
    dict set job output $output($channel)
    unset output($channel)
    dict unset running $channel
    dict set job seconds [expr {([clock milliseconds] - [dict get $job start]) / 1000.0}]
    dict set job status $status
    report $job
    lappend done $job
    launch
}

proc launch {} {
    global queue running jobs finished
    while {[llength $queue] && [dict size $running] < $jobs} {
        set queue [lassign $queue job]
        start $job
    }
    if {![dict size $running] && ![llength $queue]} {
        set finished 1
    }
}

# RESULTS
set passed 0
set failed {}
set skipped {}
set broken {}
set seen {}

proc report {job} {
    global passed failed skipped broken seen
    set name [dict get $job name]
    set output [dict get $job output]
    set ran 0
    set counts {passed 0 failed 0}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> test]} {
            incr passed
            incr ran
            dict incr counts passed
            dict set seen $test passed
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> test]} {
            lappend skipped $test
            incr ran
            dict set seen $test skipped
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            lappend failed $test
            incr ran
            dict incr counts failed
            dict set seen $test failed
        }
    }
    set closed [regexp {Total\s+\d+\s+Passed\s+\d+} $output]
    if {!$closed || [dict get $job status] || ($ran == 0 && ![dict get $job may_be_empty])} {
        lappend broken $name
        puts "---- $name did not run to its end, exited with an error, or ran no test:"
        puts $output
    } else {
        puts [format "%-20s %3d passed %3d failed %6.1f s" $name \
            [dict get $counts passed] [dict get $counts failed] [dict get $job seconds]]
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
    flush stdout
}

# an error in an event handler must end the run, not hang it
proc bgerror {message} {
    puts "all.tcl: $message"
    exit 1
}

set running {}
set done {}
set finished 0
launch
vwait finished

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
# a test that two jobs ran means two shards overlap
set twice {}
set counted [expr {$passed + [llength $failed] + [llength $skipped]}]
if {$counted != [dict size $seen]} {
    lappend twice "[expr {$counted - [dict size $seen]}] test(s) ran in two jobs; the shard patterns overlap"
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
foreach row $twice {
    puts "OVERLAP: $row"
}
puts "[set passed] passed, [llength $failed] failed"
exit [expr {[llength $unexpected] || [llength $broken] || [llength $stale] || [llength $skipped] || [llength $twice] ? 1 : 0}]
