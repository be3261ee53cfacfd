package require tcltest
namespace import ::tcltest::*
set projectRoot [file dirname [file dirname [file normalize [info script]]]]

# tests/all.tcl gives each job its own -tmpdir; a file run alone writes
# under build/tests/FILE.
configure -tmpdir [file join $projectRoot build tests [file rootname [file tail $::argv0]]]
configure {*}$argv
lappend auto_path [file join $projectRoot lib]
package require timecell
set ::timecell::root $projectRoot

# Scratch folder under the job's -tmpdir.
proc scratch {name} {
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Runs bin/timecell; returns {exitcode output}.
proc timecell_cli {args} {
    set status [catch {
        exec tclsh [file join $::projectRoot bin timecell] {*}$args 2>@1
    } output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        set code [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# Calls a timecell procedure and returns the message of the TIMECELL error it raises, or "no error".
proc expect_fail {args} {
    if {[catch {uplevel 1 $args} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "TIMECELL"} {
            return $message
        }
        return "internal: $message"
    }
    return "no error"
}

# The DC operating point of a deck: its transient and measures give way to
# .op. Returns the current of every voltage source, lower case name -> A.
proc operating_point {folder deck} {
    set lines {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.meas} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.tran\s} $line]} {
            set line .op
        }
        lappend lines $line
    }
    set log [timecell::measure::simulate $folder [join $lines \n]]
    set currents [dict create]
    foreach line [split [timecell::read_file $log] \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice error in $log: [string trim $line]"
        }
        if {[regexp {^\s*(\S+)#branch\s+(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "garbled current in $log: [string trim $line]"
            }
            dict set currents [string tolower $name] $value
        }
    }
    if {![dict size $currents]} {
        error "no source current in $log"
    }
    return $currents
}
