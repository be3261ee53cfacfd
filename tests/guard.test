source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[info commands ::timecell::guard::run_gds] eq ""} {
    source [file join $projectRoot lib timecell guard.tcl]
}
source [file join $projectRoot rules guard.tcl]

set work [scratch guard]
set generator [file join $projectRoot tests cases guard ringed.py]

# CASE HELPERS

proc um {value} {
    return [format %.3f $value]
}

proc past {value step} {
    return [um [expr {$value + $step}]]
}

# Writes one case GDS with ringed.py; the arguments are its name=value words.
proc write_case {name args} {
    global env work generator
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set"
    }
    set gds [file join $work $name.gds]
    exec $env(PYTHON_EXE) $generator $gds {*}$args
    return $gds
}

# Each case runs once; KLayout's start-up alone is about 2.5 s a run.
proc check_case {name args} {
    global results
    if {![info exists results($name)]} {
        set gds [write_case $name {*}$args]
        set results($name) [timecell::guard::run_gds $gds guard_case [file join $::work $name]]
    }
    return $results($name)
}

# The default case, written once, for inputs that fail before any rule runs.
proc base_gds {} {
    set gds [file join $::work base.gds]
    if {![file exists $gds]} {
        write_case base
    }
    return $gds
}

proc counts {name args} {
    return [dict get [check_case $name {*}$args] rules]
}

# Counts with every rule at zero but the ones given.
proc expect {args} {
    set result {GR.1 0 GR.2 0 GR.3 0 GR.4 0 GR.5 0}
    foreach {rule count} $args {
        dict set result $rule $count
    }
    return $result
}

set width [um $guard::ring_width]
set thin [past $guard::ring_width -0.005]
set reach [um $guard::contact_reach]
set beyond [past $guard::contact_reach 0.005]
set space [um $guard::np_space]
set close [past $guard::np_space -0.005]

# Every project dimension at its limit in one layout.
set limits [list ties=bar pring_gap=0 nring_gap=0 \
    pring_left=$width pring_right=$width pring_top=$width \
    nring_left=$width nring_right=$width nring_bottom=$width \
    pring_reach=$reach nring_reach=$reach np_left=$space np_right=$space]

# CASE AT EVERY LIMIT

test guard-0.1 {the NMOS and PMOS case with every dimension at its limit has no marker} -body {
    set result [check_case limits {*}$limits]
    list [dict get $result markers] [dict get $result rules] \
        [file exists [dict get $result report]] [file exists [dict get $result log]]
} -result [list 0 [expect] 1 1]

# GR.1
# shard guard-1.* guard-2.*

test guard-1.1 {a closed p+ ring passes} -body {
    dict get [counts limits {*}$limits] GR.1
} -result 0

test guard-1.2 {a 5 nm slot in the p+ ring fails GR.1} -body {
    counts pring_slot pring_gap=0.005
} -result [expect GR.1 1]

test guard-1.3 {an NMOS across the p+ ring's inner side fails GR.1} -body {
    counts nmos_across nmos_across=1
} -result [expect GR.1 1]

test guard-1.4 {an NMOS outside every ring fails GR.1 once} -body {
    counts nmos_stray stray_nmos=1
} -result [expect GR.1 1]

# GR.2

test guard-2.1 {a closed n+ ring passes} -body {
    dict get [counts limits {*}$limits] GR.2
} -result 0

test guard-2.2 {a 5 nm slot in the n+ ring fails GR.2} -body {
    counts nring_slot nring_gap=0.005
} -result [expect GR.2 1]

test guard-2.3 {a PMOS across the n+ ring's inner side fails GR.2} -body {
    counts pmos_across pmos_across=1
} -result [expect GR.2 1]

# GR.3
# shard guard-3.* guard-5.*

test guard-3.1 {every ring side at ring_width passes} -body {
    dict get [counts limits {*}$limits] GR.3
} -result 0

test guard-3.2 {p+ ring left side 5 nm under ring_width fails GR.3} -body {
    counts pring_left_thin pring_left=$thin pring_right=$width
} -result [expect GR.3 1]

test guard-3.3 {p+ ring right side 5 nm under ring_width fails GR.3} -body {
    counts pring_right_thin pring_left=$width pring_right=$thin
} -result [expect GR.3 1]

test guard-3.4 {n+ ring inner side 5 nm under ring_width fails GR.3} -body {
    counts nring_bottom_thin nring_bottom=$thin
} -result [expect GR.3 1]

# GR.4
# shard guard-4.[1-6]

test guard-4.1 {both rings with their far sides at contact_reach pass} -body {
    dict get [counts limits {*}$limits] GR.4
} -result 0

test guard-4.2 {p+ ring 5 nm past contact_reach fails GR.4} -body {
    counts pring_beyond ties=bar pring_reach=$beyond nring_reach=$reach
} -result [expect GR.4 1]

test guard-4.3 {n+ ring 5 nm past contact_reach fails GR.4} -body {
    counts nring_beyond ties=bar pring_reach=$reach nring_reach=$beyond
} -result [expect GR.4 1]

test guard-4.4 {p+ ring contacts on Metal1 not joined to VSS fail GR.4} -body {
    counts pring_island pring_tie=island
} -result [expect GR.4 1]

test guard-4.5 {a ring without ties beside a tied ring fails GR.4} -body {
    counts bare_ring bare_ring=1
} -result [expect GR.4 1]

test guard-4.6 {rail labels on Metal1 pin shapes tie the rings} -body {
    counts pin_labels label_layer=2
} -result [expect]

# GR.4 DIAGONAL
# shard guard-4.[7-9] guard-4.1?

# Grid offsets from a tie corner at the given angle off the ring side normal:
# the inset and the first height past contact_reach (nm).
proc diagonal {degrees} {
    set reach [expr {round($guard::contact_reach * 1000)}]
    set inset [expr {5 * round($reach * sin($degrees * acos(-1) / 180) / 5.0)}]
    set height [expr {5 * int(sqrt($reach * $reach - $inset * $inset) / 5)}]
    while {$inset * $inset + $height * $height <= $reach * $reach} {
        incr height 5
    }
    set inside [expr {$height - 5}]
    return [dict create inset [um [expr {$inset / 1000.0}]] \
        past [um [expr {$height / 1000.0}]] inside [um [expr {$inside / 1000.0}]] \
        past_nm [expr {hypot($inset, $height) - $reach}] \
        inside_nm [expr {hypot($inset, $inside) - $reach}]]
}

# Bar ties inset from the left, which makes each ring's far outer corner on
# the left its farthest point. Each ring is placed just past or just inside.
proc slanted {degrees pring nring} {
    set offsets [diagonal $degrees]
    return [list ties=bar bar_inset=[dict get $offsets inset] \
        pring_reach=[dict get $offsets $pring] nring_reach=[dict get $offsets $nring]]
}

# An octagon sized around the circle overshoots it most near 22.5 degrees.
test guard-4.7 {the diagonal corners are under 5 nm past and under 5 nm inside contact_reach} -body {
    set result {}
    foreach degrees {22.5 45} {
        set offsets [diagonal $degrees]
        set past [dict get $offsets past_nm]
        set inside [dict get $offsets inside_nm]
        lappend result [expr {$past > 0 && $past < 5}] [expr {$inside < 0 && $inside > -5}]
    }
    set result
} -result {1 1 1 1}

test guard-4.8 {p+ ring corner at 22.5 degrees just past contact_reach fails GR.4} -body {
    counts pring_slant_past {*}[slanted 22.5 past inside]
} -result [expect GR.4 1]

test guard-4.9 {n+ ring corner at 22.5 degrees just past contact_reach fails GR.4} -body {
    counts nring_slant_past {*}[slanted 22.5 inside past]
} -result [expect GR.4 1]

test guard-4.10 {p+ and n+ ring corners at 22.5 degrees just inside contact_reach pass} -body {
    counts slant_inside {*}[slanted 22.5 inside inside]
} -result [expect]

test guard-4.11 {p+ and n+ ring corners at 45 degrees just past contact_reach fail GR.4 once each} -body {
    counts diagonal_past {*}[slanted 45 past past]
} -result [expect GR.4 2]

test guard-4.12 {p+ and n+ ring corners at 45 degrees just inside contact_reach pass} -body {
    counts diagonal_inside {*}[slanted 45 inside inside]
} -result [expect]

# GR.5

test guard-5.1 {n+ Activ at np_space on both sides of the PMOS passes} -body {
    dict get [counts limits {*}$limits] GR.5
} -result 0

test guard-5.2 {n+ Activ 5 nm under np_space on the left fails GR.5} -body {
    counts np_left_close np_left=$close np_right=$space
} -result [expect GR.5 1]

test guard-5.3 {n+ Activ 5 nm under np_space on the right fails GR.5} -body {
    counts np_right_close np_left=$space np_right=$close
} -result [expect GR.5 1]

test guard-5.4 {describe names every rule with its count on one line} -body {
    timecell::guard::describe [check_case np_right_close np_left=$space np_right=$close]
} -result {GR.1 0, GR.2 0, GR.3 0, GR.4 0, GR.5 1 (n+ and p+ source/drain Activ closer than np_space)}

# INPUTS THAT MUST FAIL

test guard-6.1 {a missing GDS fails} -body {
    expect_fail timecell::guard::run_gds [file join $work none.gds] guard_case $work
} -match glob -result {guard: GDS file */none.gds is missing}

test guard-6.2 {a garbled GDS fails} -body {
    set gds [file join $work garbled.gds]
    timecell::write_file $gds "not a stream file\n"
    expect_fail timecell::guard::run_gds $gds guard_case [file join $work garbled]
} -match glob -result {guard: */garbled.gds does not read as GDS (*) (see *garbled/guard_case.guard.log)}

test guard-6.3 {a top cell the GDS lacks fails} -body {
    expect_fail timecell::guard::run_gds [base_gds] nocell [file join $work top_cell]
} -match glob -result {guard: top cell nocell is not in */base.gds (see *)}

# Runs the deck with the given -rd words; returns the deck's message.
proc deck_message {name args} {
    set log [file join $::work $name.log]
    set command [list klayout -b -r [timecell::path rules guard.drc]]
    foreach define $args {
        lappend command -rd $define
    }
    if {![catch {timecell::execute $log {*}$command}]} {
        return "deck passed"
    }
    return [timecell::guard::deck_error $log]
}

test guard-6.4 {the deck fails without np_space} -body {
    deck_message rd_missing gds=[base_gds] topcell=guard_case report=[file join $work rd_missing.lyrdb] \
        ring_width=$width contact_reach=$reach
} -result {missing -rd np_space}

test guard-6.5 {a rules file without np_space fails} -body {
    set text [timecell::read_file [timecell::path rules guard.tcl]]
    regsub -line {^\s*variable np_space .*$} $text "" text
    set rules [file join $work no_np_space.tcl]
    timecell::write_file $rules $text
    expect_fail timecell::guard::run_gds [base_gds] guard_case $work $rules
} -match glob -result {guard rules file */no_np_space.tcl has no guard::np_space}

test guard-6.6 {klayout missing from PATH fails} -setup {
    set gds [base_gds]
    set savedPath $env(PATH)
    set env(PATH) [scratch guard_empty_path]
    unset -nocomplain ::auto_execs
} -body {
    expect_fail timecell::guard::run_gds $gds guard_case $work
} -cleanup {
    set env(PATH) $savedPath
    unset -nocomplain ::auto_execs
} -result {missing tool: klayout is not on PATH}

# A clean run's report with one category taken out.
proc trimmed_report {rule} {
    set result [check_case limits {*}$::limits]
    set text [timecell::read_file [dict get $result report]]
    set name [string map {. \\.} $rule]
    set pattern "<category>\\s*<name>$name</name>\\s*<description>\[^<\]*</description>\\s*<categories>\\s*</categories>\\s*</category>"
    regsub $pattern $text "" text
    set report [file join $::work no_$rule.lyrdb]
    timecell::write_file $report $text
    return $report
}

test guard-6.7 {a report without the GR.5 category fails} -body {
    expect_fail timecell::guard::read_report [trimmed_report GR.5]
} -match glob -result {guard: */no_GR.5.lyrdb has no category GR.5}

test guard-6.8 {a report that is not a report database fails} -body {
    set report [file join $work garbled.lyrdb]
    timecell::write_file $report "GR.1 0\n"
    expect_fail timecell::guard::read_report $report
} -match glob -result {guard: */garbled.lyrdb is not a KLayout report database}

test guard-6.9 {a missing report fails} -body {
    expect_fail timecell::guard::read_report [file join $work none.lyrdb]
} -match glob -result {guard: the deck wrote no report */none.lyrdb}

test guard-6.10 {the deck fails with contact_reach under one database unit} -body {
    deck_message tiny_reach gds=[base_gds] topcell=guard_case report=[file join $work tiny_reach.lyrdb] \
        ring_width=$width contact_reach=0.0004 np_space=$space
} -result {contact_reach 0.0004 um is under one database unit (0.001 um)}

cleanupTests
