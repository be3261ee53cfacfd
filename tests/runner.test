source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch runner]
set cases [file join $projectRoot tests cases runner]

# Runs tests/all.tcl on a suite of case files with a known_misses text.
# Returns the exit code, the summary line and the lines that flag a problem.
proc suite {name files misses args} {
    set dir [file join $::work $name]
    file mkdir $dir
    foreach file $files {
        file copy -force [file join $::cases $file.test] $dir
    }
    timecell::write_file [file join $dir known_misses] $misses
    set status [catch {
        exec tclsh [file join $::projectRoot tests all.tcl] -dir $dir \
            -build [file join $dir build] {*}$args 2>@1
    } output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    set flagged [lsort [regexp -all -inline -line {^(?:FAILED|BROKEN|SKIPPED|STALE|OVERLAP|known miss)[^\n]*} $output]]
    return [list $code [lindex [split [string trim $output] \n] end] $flagged]
}

test runner-1.1 {shards and a listed miss pass, each job in its own folder} -body {
    suite listed {sharded miss} "miss-1.1 fails on purpose\n" -jobs 2
} -result {0 {3 passed, 1 failed} {{known miss: miss-1.1: fails on purpose}}}

test runner-1.2 {a failure that is not listed fails the run} -body {
    suite unlisted {sharded miss} "" -jobs 2
} -result {1 {3 passed, 1 failed} {{FAILED: miss-1.1}}}

test runner-1.3 {a listed miss that passes now is stale} -body {
    suite stale {sharded} "sharded-2.2 listed though it passes\n" -jobs 2
} -result {1 {3 passed, 0 failed} {{STALE known miss, remove its row: sharded-2.2 (passes now)}}}

test runner-1.4 {a listed miss that did not run is stale} -body {
    suite gone {sharded} "gone-1.1 no such test\n" -jobs 2
} -result {1 {3 passed, 0 failed} {{STALE known miss, remove its row: gone-1.1 (did not run)}}}

test runner-1.5 {two shards that select one test fail} -body {
    suite overlap {overlap} "" -jobs 2
} -result {1 {2 passed, 0 failed} {{OVERLAP: 1 test(s) ran in two jobs; the shard patterns overlap}}}

test runner-1.6 {a shard that selects no test is broken} -body {
    suite empty {empty_shard} "" -jobs 2
} -result {1 {1 passed, 0 failed} {{BROKEN: empty_shard.1}}}

test runner-1.7 {a file that stops before its end is broken} -body {
    suite crash {crash sharded} "" -jobs 2
} -result {1 {4 passed, 0 failed} {{BROKEN: crash}}}

test runner-1.11 {a file that exits with an error after its summary is broken} -body {
    suite late_exit {late_exit} "" -jobs 1
} -result {1 {1 passed, 0 failed} {{BROKEN: late_exit}}}

test runner-1.8 {a skipped test fails the run} -body {
    suite skipped {skipped} "" -jobs 1
} -result {1 {0 passed, 0 failed} {{SKIPPED, which fails the run: skipped-1.1}}}

test runner-1.9 {one job at a time gives the same summary as three} -body {
    set serial [suite serial {sharded miss crash} "miss-1.1 fails on purpose\n" -jobs 1]
    set parallel [suite parallel {sharded miss crash} "miss-1.1 fails on purpose\n" -jobs 3]
    expr {$serial eq $parallel ? [lrange $serial 0 1] : "differ: $serial against $parallel"}
} -result {1 {4 passed, 1 failed}}

test runner-1.10 {a file whose tests are all in shards passes} -body {
    suite all_sharded {all_sharded} "" -jobs 2
} -result {0 {1 passed, 0 failed} {}}

test runner-2.1 {a job count of 0 is refused} -body {
    suite zero {sharded} "" -jobs 0
} -result {2 {all.tcl: -jobs needs a whole number of at least 1, not '0'} {}}

test runner-2.2 {a job count that is no number is refused} -body {
    suite word {sharded} "" -jobs many
} -result {2 {all.tcl: -jobs needs a whole number of at least 1, not 'many'} {}}

test runner-2.3 {a pattern that matches no file fails} -body {
    lrange [suite nomatch {sharded} "" -jobs 1 nofile] 0 1
} -match glob -result {1 {no test file matches nofile in *}}

test runner-2.4 {a known_misses row without a reason fails} -body {
    lrange [suite noreason {sharded} "miss-1.1\n" -jobs 1] 0 1
} -result {1 {known_misses: a row needs a test name and a reason: miss-1.1}}

cleanupTests
