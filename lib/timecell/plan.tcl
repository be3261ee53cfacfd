namespace eval timecell::plan {
    variable kinds {cell fault row case}
    variable stages {central second next}
    variable infoKeys {about stage reference fails bench}
    variable layoutFigures {area_um2 width_um height_um wiring_fF}   ;# written by lvs and pex, not by a bench
    variable collected {}
}

namespace eval timecell::plan::toml {
    variable text ""
    variable at 0
    variable place ""
    variable nodes {}
}

# COMMAND

proc timecell::plan::run {args} {
    set options [timecell::options $args [list \
        pending [timecell::path signoff pending] \
        inventory [timecell::path signoff plan.tcl] \
        config [timecell::path signoff timecell.toml] \
        limits [timecell::path signoff timecell.limits.toml]]]
    if {[llength [dict get $options args]]} {
        timecell::fail "plan takes only options: [dict get $options args]"
    }

    set result [check [dict get $options pending] [dict get $options inventory] \
        [dict get $options config] [dict get $options limits]]
    set problems [dict get $result problems]
    foreach problem $problems {
        puts $problem
    }
    if {[llength $problems]} {
        timecell::fail "plan: [llength $problems] problem[expr {[llength $problems] == 1 ? "" : "s"}] in the plan rows"
    }
    puts [dict get $result summary]
}

# Compares the plan rows with the inventory and the configuration.
# Returns a dict: problems (one line each), built, pending, summary.
proc timecell::plan::check {pendingFile inventoryFile configFile limitsFile} {
    variable kinds

    set inventory [read_inventory $inventoryFile]
    set config [toml::read $configFile "config [display $configFile]"]
    set limits [toml::read $limitsFile "limits [display $limitsFile]"]
    set parsed [parse_pending $pendingFile]
    set problems [dict get $parsed problems]
    set built [built_items $inventory $config $configFile $limits $limitsFile]

    # inventory against the limits file
    set inventoryRows {}
    foreach {kind name info} $inventory {
        if {$kind eq "row"} {
            lappend inventoryRows $name
        }
    }
    foreach spec [dict get $built limitsRows] {
        if {$spec ni $inventoryRows} {
            lappend problems "limits [display $limitsFile]: spec row $spec is missing from the inventory [display $inventoryFile]"
        }
    }
    foreach name $inventoryRows {
        if {![dict exists $built specs $name]} {
            lappend problems "inventory [display $inventoryFile]: row $name is no \[\[spec\]\] of [display $limitsFile] or [display $configFile]"
        }
    }

    # plan rows against the inventory
    set where [display $pendingFile]
    set rowFor {}
    set others 0
    foreach row [dict get $parsed rows] {
        lassign $row key reason line
        if {[string range $key 0 4] ne "plan:"} {
            incr others
            continue
        }
        lassign [split_key $key] prefix kind name
        if {$kind ni $kinds} {
            lappend problems "$where line $line: $key: unknown plan kind '$kind' (cell, fault, row or case)"
            continue
        }
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            lappend problems "$where line $line: $key: a plan row names one item, as in plan:$kind:NAME"
            continue
        }
        if {![dict exists $built items $kind $name]} {
            lappend problems "$where line $line: $key names no $kind of the inventory [display $inventoryFile]"
            continue
        }
        dict set rowFor $kind $name $line
        lassign [dict get $built items $kind $name] isBuilt because
        if {$isBuilt} {
            lappend problems "$where line $line: stale row $key: $name is built ($because); remove the row"
        }
    }

    # unbuilt items need a row
    set builtCount 0
    set pendingCount 0
    set pendingByKind {cell 0 fault 0 row 0 case 0}
    foreach {kind name info} $inventory {
        lassign [dict get $built items $kind $name] isBuilt because
        if {$isBuilt} {
            incr builtCount
            continue
        }
        incr pendingCount
        dict incr pendingByKind $kind
        if {![dict exists $rowFor $kind $name]} {
            lappend problems "$where: missing row plan:$kind:$name: $name is not built ($because); add the row with its reason"
        }
    }

    set items [expr {[llength $inventory] / 3}]
    set summary "plan: $items items, $builtCount built, $pendingCount pending\
        (cells [dict get $pendingByKind cell], faults [dict get $pendingByKind fault],\
        rows [dict get $pendingByKind row], cases [dict get $pendingByKind case]); other rows in $where: $others"
    return [dict create problems $problems built $builtCount pending $pendingCount summary $summary]
}

# Which inventory item is built, with the words that say why.
# Returns a dict: items {kind {name {built because}}}, specs {name {bench value}}, limitsRows.
proc timecell::plan::built_items {inventory config configFile limits limitsFile} {
    variable layoutFigures
    set configWhere "config [display $configFile]"
    set limitsWhere "limits [display $limitsFile]"

    # configured names
    set cells [string_array $config {library cells} $configWhere]
    foreach name [table_strings $config cell name $configWhere 1] {
        if {$name ni $cells} {
            lappend cells $name
        }
    }
    set benches [table_strings $config bench name $configWhere 1]
    set faults [table_strings $config fault name $configWhere 0]

    # spec rows of both files
    set specs {}
    set limitsRows {}
    foreach {document where fromLimits} [list $limits $limitsWhere 1 $config $configWhere 0] {
        set names [table_strings $document spec name $where 1]
        set figures [table_strings $document spec figure $where 1]
        foreach name $names figure $figures {
            if {[dict exists $specs $name]} {
                timecell::fail "$where: spec row $name is defined twice"
            }
            if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} $figure -> bench value]} {
                timecell::fail "$where: spec row $name: cannot read figure '$figure' as BENCH.NAME"
            }
            dict set specs $name [list $bench $value]
            if {$fromLimits} {
                lappend limitsRows $name
            }
        }
    }

    set items {}
    foreach {kind name info} $inventory {
        switch -- $kind {
            cell {
                if {$name in $cells} {
                    set state [list 1 "a configured cell"]
                } else {
                    set state [list 0 "not in \[library\] cells nor a \[\[cell\]\] of [display $configFile]"]
                }
            }
            fault {
                if {$name in $faults} {
                    set state [list 1 "a \[\[fault\]\] is named $name"]
                } else {
                    set state [list 0 "no \[\[fault\]\] named $name in [display $configFile]"]
                }
            }
            case {
                set bench [dict get $info bench]
                if {$bench in $benches} {
                    set state [list 1 "\[\[bench\]\] $bench, which runs it, is configured"]
                } else {
                    set state [list 0 "no \[\[bench\]\] named $bench in [display $configFile]"]
                }
            }
            row {
                if {![dict exists $specs $name]} {
                    set state [list 0 "it has no \[\[spec\]\]"]
                } else {
                    lassign [dict get $specs $name] bench value
                    if {$value in $layoutFigures} {
                        if {$bench in $cells} {
                            set state [list 1 "cell $bench is configured"]
                        } else {
                            set state [list 0 "its figure needs cell $bench, which is not configured"]
                        }
                    } elseif {$bench in $benches} {
                        set state [list 1 "\[\[bench\]\] $bench is configured"]
                    } else {
                        set state [list 0 "no \[\[bench\]\] named $bench in [display $configFile]"]
                    }
                }
            }
        }
        dict set items $kind $name $state
    }
    return [dict create items $items specs $specs limitsRows $limitsRows]
}

# A string array at PATH, or an empty list when the key is absent.
proc timecell::plan::string_array {document path where} {
    if {![dict exists $document $path]} {
        return {}
    }
    lassign [dict get $document $path] kind value
    set key [join $path .]
    if {$kind ne "value" || [lindex $value 0] ne "array"} {
        timecell::fail "$where: $key must be an array of strings"
    }
    set result {}
    foreach element [lindex $value 1] {
        if {[lindex $element 0] ne "string"} {
            timecell::fail "$where: $key must be an array of strings"
        }
        lappend result [lindex $element 1]
    }
    return $result
}

# The string KEY of every [[ARRAY]] table; a table without it fails when REQUIRED, else is skipped.
proc timecell::plan::table_strings {document array key where required} {
    set count [toml::count $document [list $array] $where]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set path [list $array [toml::index $i] $key]
        if {![dict exists $document $path]} {
            if {$required} {
                timecell::fail "$where: \[\[$array\]\] number [expr {$i + 1}] has no $key"
            }
            continue
        }
        lassign [dict get $document $path] kind value
        if {$kind ne "value" || [lindex $value 0] ne "string"} {
            timecell::fail "$where: $key of \[\[$array\]\] number [expr {$i + 1}] must be a string"
        }
        lappend result [lindex $value 1]
    }
    return $result
}

proc timecell::plan::display {file} {
    set root $::timecell::root
    set full [file normalize $file]
    if {$root ne "" && [string first [file normalize $root]/ $full] == 0} {
        return [string range $full [string length [file normalize $root]/] end]
    }
    return $file
}

# INVENTORY

# Evaluates the inventory in a child interpreter where only cell, fault and row exist.
# Returns the flat list kind name info kind name info ...
proc timecell::plan::read_inventory {file} {
    variable collected
    set where "inventory [display $file]"
    if {![file isfile $file]} {
        timecell::fail "$where is missing"
    }
    set script [timecell::read_file $file]

    set collected {}
    set child [interp create -safe]
    foreach command [$child eval {info commands}] {
        $child hide $command
    }
    foreach kind {cell fault row case} {
        $child alias $kind [namespace current]::collect $kind
    }

    # one command at a time, so that an error names its line
    set command ""
    set first 0
    set number 0
    set status 0
    foreach line [split $script \n] {
        incr number
        if {$command eq ""} {
            set first $number
        }
        append command $line \n
        if {![info complete $command] || [regexp {(^|[^\\])(\\\\)*\\$} $line]} {
            continue
        }
        set status [catch {$child eval $command} message]
        if {$status} {
            break
        }
        set command ""
    }
    interp delete $child
    if {!$status && [string trim $command] ne ""} {
        set status 1
        set message "a command is not closed"
    }
    if {$status} {
        set collected {}
        timecell::fail "$where line $first: [lindex [split $message \n] 0]"
    }

    set result $collected
    set collected {}
    if {![llength $result]} {
        timecell::fail "$where holds no item"
    }
    return $result
}

proc timecell::plan::collect {kind args} {
    variable collected
    variable stages
    variable infoKeys
    if {[llength $args] != 2} {
        error "$kind needs a name and an info dict, as in: $kind NAME {about ...}"
    }
    lassign $args name info
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "bad $kind name '$name': lower case letters, digits and _"
    }
    if {[catch {dict size $info}]} {
        error "$kind $name: its info is not a dict"
    }
    foreach key [dict keys $info] {
        if {$key ni $infoKeys} {
            error "$kind $name: unknown info key '$key' ([join $infoKeys {, }])"
        }
    }
    if {![dict exists $info about] || [string trim [dict get $info about]] eq ""
            || [string first \n [dict get $info about]] >= 0} {
        error "$kind $name needs 'about', one line"
    }
    if {$kind eq "cell"} {
        if {![dict exists $info stage] || [dict get $info stage] ni $stages} {
            error "cell $name needs a stage: [join $stages {, }]"
        }
    } elseif {[dict exists $info stage]} {
        error "$kind $name: only a cell has a stage"
    }
    if {$kind eq "case"} {
        if {![dict exists $info bench] || ![regexp {^[A-Za-z0-9_]+$} [dict get $info bench]]} {
            error "case $name needs the bench that runs it: bench NAME"
        }
    } elseif {[dict exists $info bench]} {
        error "$kind $name: only a case names a bench"
    }
    foreach {other otherName otherInfo} $collected {
        if {$other eq $kind && $otherName eq $name} {
            error "$kind $name is listed twice"
        }
    }
    lappend collected $kind $name $info
    return
}

# PENDING LIST

# Every row of the pending list, in order, as {key reason}.
proc timecell::plan::read_pending {file} {
    set parsed [parse_pending $file]
    set problems [dict get $parsed problems]
    if {[llength $problems]} {
        timecell::fail [lindex $problems 0]
    }
    set result {}
    foreach row [dict get $parsed rows] {
        lappend result [lrange $row 0 1]
    }
    return $result
}

# Returns a dict: rows {key reason line} and problems, one line for each garbled row.
proc timecell::plan::parse_pending {file} {
    set where [display $file]
    if {![file isfile $file]} {
        timecell::fail "pending list $where is missing (an empty file stands for nothing pending)"
    }
    set rows {}
    set problems {}
    set seen {}
    set number 0
    foreach text [split [timecell::read_file $file] \n] {
        incr number
        set text [string trimright $text "\r"]
        set trimmed [string trim $text]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        set key [lindex [regexp -inline {^\S+} $trimmed] 0]
        set reason [string trim [string range $trimmed [string length $key] end]]

        if {[llength [split_key $key]] != 3} {
            lappend problems "$where line $number: bad key '$key': the form is NAME:CHECK or NAME:CHECK:ITEM"
            continue
        }
        if {[regexp -all {\S+} $reason] < 3} {
            lappend problems "$where line $number: $key needs its reason, three words or more, on the same line"
            continue
        }
        if {[dict exists $seen $key]} {
            lappend problems "$where line $number: duplicate key $key, first on line [dict get $seen $key]"
            continue
        }
        dict set seen $key $number
        lappend rows [list $key $reason $number]
    }
    return [dict create rows $rows problems $problems]
}

# NAME:CHECK[:ITEM] as {NAME CHECK ITEM}, or an empty list for a bad form.
# The item may hold further colons, as signoff splits at the first two.
proc timecell::plan::split_key {key} {
    if {![regexp {^([^:]+):([^:]+)(?::(.+))?$} $key -> name check item]} {
        return {}
    }
    return [list $name $check $item]
}

# TOML READER

# Reads a TOML file into a dict keyed by path, each entry {kind value}:
# kind table, implicit, dotted or inline for tables, array for an array of tables (value: its count),
# value for a key, whose value is typed: {string S}, {integer N}, {float F}, {boolean B},
# {datetime D}, {array {TYPED ...}}.
proc timecell::plan::toml::read {file where} {
    if {![file isfile $file]} {
        timecell::fail "$where is missing"
    }
    return [parse [timecell::read_file $file] $where]
}

# Element I of an array of tables, as a path segment led by a NUL, which no real key holds.
proc timecell::plan::toml::index {i} {
    return "\u0000$i"
}

proc timecell::plan::toml::count {document path where} {
    if {![dict exists $document $path]} {
        return 0
    }
    lassign [dict get $document $path] kind value
    if {$kind ne "array"} {
        timecell::fail "$where: [join $path .] must be an array of tables (\[\[[join $path .]\]\])"
    }
    return $value
}

proc timecell::plan::toml::parse {input where} {
    variable text $input
    variable at 0
    variable place $where
    variable nodes [dict create]

    set current {}
    while 1 {
        skip_blank
        if {$at >= [string length $text]} {
            break
        }
        if {[string range $text $at [expr {$at + 1}]] eq "\[\["} {
            incr at 2
            set path [parse_key]
            expect "\]\]"
            set current [open_array $path]
        } elseif {[string index $text $at] eq "\["} {
            incr at
            set path [parse_key]
            expect "\]"
            set current [open_table $path]
        } else {
            set path [parse_key]
            expect =
            skip_space
            assign $current $path [parse_value]
        }
        end_of_line
    }
    set result $nodes
    set nodes {}
    set text ""
    return $result
}

proc timecell::plan::toml::fail {message} {
    variable text
    variable at
    variable place
    set line [expr {[regexp -all {\n} [string range $text 0 [expr {$at - 1}]]] + 1}]
    timecell::fail "$place line $line: $message"
}

proc timecell::plan::toml::char {{offset 0}} {
    variable text
    variable at
    return [string index $text [expr {$at + $offset}]]
}

proc timecell::plan::toml::skip_space {} {
    variable text
    variable at
    while {[char] in {" " "\t"}} {
        incr at
    }
}

# Spaces, line ends and comments.
proc timecell::plan::toml::skip_blank {} {
    variable text
    variable at
    while 1 {
        set c [char]
        if {$c in {" " "\t" "\n" "\r"}} {
            incr at
        } elseif {$c eq "#"} {
            skip_comment
        } else {
            return
        }
    }
}

proc timecell::plan::toml::skip_comment {} {
    variable text
    variable at
    set end [string first \n $text $at]
    set at [expr {$end < 0 ? [string length $text] : $end}]
}

proc timecell::plan::toml::expect {word} {
    variable text
    variable at
    skip_space
    set length [string length $word]
    if {[string range $text $at [expr {$at + $length - 1}]] ne $word} {
        fail "'$word' is expected[found]"
    }
    incr at $length
}

proc timecell::plan::toml::found {} {
    set c [char]
    if {$c eq ""} {
        return " before the end of the file"
    }
    if {$c in {"\n" "\r"}} {
        return " before the end of the line"
    }
    return ", not '$c'"
}

proc timecell::plan::toml::end_of_line {} {
    variable at
    skip_space
    if {[char] eq "#"} {
        skip_comment
    }
    if {[char] eq "\r" && [char 1] eq "\n"} {
        incr at
    }
    if {[char] ni {"\n" ""}} {
        fail "a line end is expected after the value[found]"
    }
}

proc timecell::plan::toml::parse_key {} {
    variable text
    variable at
    set parts {}
    while 1 {
        skip_space
        set c [char]
        if {$c eq "\""} {
            lappend parts [basic_string]
        } elseif {$c eq "'"} {
            lappend parts [literal_string]
        } elseif {[regexp -start $at {\A[A-Za-z0-9_-]+} $text word]} {
            lappend parts $word
            incr at [string length $word]
        } else {
            fail "a key is expected[found]"
        }
        skip_space
        if {[char] ne "."} {
            return $parts
        }
        incr at
    }
}

# STRINGS

proc timecell::plan::toml::basic_string {} {
    variable text
    variable at
    if {[string range $text $at [expr {$at + 2}]] eq "\"\"\""} {
        return [multiline_basic]
    }
    incr at
    set result ""
    while 1 {
        set c [char]
        if {$c eq "" || $c eq "\n"} {
            fail "a string is not closed on its line"
        }
        incr at
        if {$c eq "\""} {
            return $result
        }
        if {$c eq "\\"} {
            append result [escape]
        } elseif {[control $c]} {
            fail "a control character in a string"
        } else {
            append result $c
        }
    }
}

proc timecell::plan::toml::multiline_basic {} {
    variable text
    variable at
    incr at 3
    if {[char] eq "\n"} {
        incr at
    } elseif {[char] eq "\r" && [char 1] eq "\n"} {
        incr at 2
    }
    set result ""
    while 1 {
        set c [char]
        if {$c eq ""} {
            fail "a multi-line string is not closed"
        }
        if {$c eq "\""} {
            if {[regexp -start $at {\A"{3,5}} $text quotes]} {
                incr at [string length $quotes]
                return $result[string range $quotes 3 end]
            }
            append result $c
            incr at
            continue
        }
        incr at
        if {$c eq "\\"} {
            if {[regexp -start $at {\A[ \t]*\r?\n[ \t\r\n]*} $text blank]} {
                incr at [string length $blank]
            } else {
                append result [escape]
            }
        } elseif {$c ne "\n" && $c ne "\r" && [control $c]} {
            fail "a control character in a string"
        } else {
            append result $c
        }
    }
}

proc timecell::plan::toml::literal_string {} {
    variable text
    variable at
    if {[string range $text $at [expr {$at + 2}]] eq "'''"} {
        incr at 3
        if {[char] eq "\n"} {
            incr at
        } elseif {[char] eq "\r" && [char 1] eq "\n"} {
            incr at 2
        }
        set end [string first ''' $text $at]
        if {$end < 0} {
            fail "a multi-line string is not closed"
        }
        for {set extra 0} {$extra < 2 && [string index $text [expr {$end + 3}]] eq "'"} {incr extra} {
            incr end
        }
        set result [string range $text $at [expr {$end - 1}]]
        set at [expr {$end + 3}]
        return $result
    }
    incr at
    set end [string first ' $text $at]
    set newline [string first \n $text $at]
    if {$end < 0 || ($newline >= 0 && $newline < $end)} {
        fail "a string is not closed on its line"
    }
    set result [string range $text $at [expr {$end - 1}]]
    set at [expr {$end + 1}]
    return $result
}

proc timecell::plan::toml::control {c} {
    scan $c %c code
    return [expr {($code < 32 && $code != 9) || $code == 127}]
}

# The character after a backslash.
proc timecell::plan::toml::escape {} {
    variable text
    variable at
    set c [char]
    incr at
    switch -- $c {
        b { return \b }
        t { return \t }
        n { return \n }
        f { return \f }
        r { return \r }
        "\"" { return "\"" }
        "\\" { return "\\" }
        u - U {
            set digits [expr {$c eq "u" ? 4 : 8}]
            set hex [string range $text $at [expr {$at + $digits - 1}]]
            if {![regexp "^\[0-9A-Fa-f\]{$digits}\$" $hex]} {
                fail "a bad \\$c escape"
            }
            incr at $digits
            return [format %c [expr {"0x$hex"}]]
        }
    }
    fail "a bad escape '\\$c'"
}

# VALUES

proc timecell::plan::toml::parse_value {} {
    variable text
    variable at
    set c [char]
    switch -- $c {
        "\"" { return [list string [basic_string]] }
        "'" { return [list string [literal_string]] }
        "\[" { return [parse_array] }
        "\{" { return [parse_inline] }
    }

    set patterns {
        datetime {\A\d{4}-\d{2}-\d{2}(?:[Tt ]\d{2}:\d{2}:\d{2}(?:\.\d+)?(?:[Zz]|[+-]\d{2}:\d{2})?)?}
        datetime {\A\d{2}:\d{2}:\d{2}(?:\.\d+)?}
        integer {\A0x[0-9A-Fa-f](?:_?[0-9A-Fa-f])*}
        integer {\A0o[0-7](?:_?[0-7])*}
        integer {\A0b[01](?:_?[01])*}
        float {\A[+-]?(?:0|[1-9](?:_?\d)*)(?:\.\d(?:_?\d)*)?[eE][+-]?\d(?:_?\d)*}
        float {\A[+-]?(?:0|[1-9](?:_?\d)*)\.\d(?:_?\d)*}
        float {\A[+-]?(?:inf|nan)}
        integer {\A[+-]?(?:0|[1-9](?:_?\d)*)}
        boolean {\A(?:true|false)}
    }
    foreach {type pattern} $patterns {
        if {[regexp -start $at $pattern $text word]} {
            set next [string index $text [expr {$at + [string length $word]}]]
            if {$next ni {"" " " "\t" "\n" "\r" "," "\]" "\}" "#"}} {
                continue
            }
            incr at [string length $word]
            if {$type eq "datetime"} {
                return [list $type $word]
            }
            return [list $type [string map {_ ""} $word]]
        }
    }
    fail "cannot read a value[found]"
}

proc timecell::plan::toml::parse_array {} {
    variable text
    variable at
    incr at
    set items {}
    while 1 {
        skip_blank
        if {[char] eq "\]"} {
            incr at
            break
        }
        if {[char] eq "" || [regexp -start $at {\A[A-Za-z_][A-Za-z0-9_-]*[ \t]*[.=]} $text]} {
            fail "an array is not closed"
        }
        lappend items [parse_value]
        skip_blank
        if {[char] eq ","} {
            incr at
        } elseif {[char] eq "\]"} {
            incr at
            break
        } else {
            fail "',' or '\]' is expected in an array[found]"
        }
    }
    return [list array $items]
}

# An inline table, on one line; its value is a list of {path typed} pairs.
proc timecell::plan::toml::parse_inline {} {
    variable at
    incr at
    set pairs {}
    skip_space
    if {[char] eq "\}"} {
        incr at
        return [list table $pairs]
    }
    while 1 {
        set path [parse_key]
        expect =
        skip_space
        lappend pairs $path [parse_value]
        skip_space
        if {[char] eq ","} {
            incr at
        } elseif {[char] eq "\}"} {
            incr at
            return [list table $pairs]
        } else {
            fail "',' or '\}' is expected in an inline table[found]"
        }
    }
}

# TABLES

# Walks SEGMENTS below BASE, making tables of kind MADE on the way and entering the last element
# of an array of tables. A header may not enter a table made by dotted keys.
proc timecell::plan::toml::walk {base segments {made implicit}} {
    variable nodes
    set path $base
    foreach segment $segments {
        lappend path $segment
        if {![dict exists $nodes $path]} {
            dict set nodes $path [list $made {}]
            continue
        }
        lassign [dict get $nodes $path] kind value
        if {$kind eq "array" && $made eq "implicit"} {
            lappend path [index [expr {$value - 1}]]
        } elseif {$kind ni [list table implicit $made]} {
            fail "[shown $path] is not a table that can be extended here"
        }
    }
    return $path
}

proc timecell::plan::toml::shown {path} {
    return [join [lmap segment $path {
        expr {[string index $segment 0] eq "\u0000" ? "\[[string range $segment 1 end]\]" : $segment}
    }] .]
}

proc timecell::plan::toml::open_table {path} {
    variable nodes
    set full [walk {} [lrange $path 0 end-1]]
    lappend full [lindex $path end]
    if {[dict exists $nodes $full]} {
        if {[lindex [dict get $nodes $full] 0] ne "implicit"} {
            fail "table \[[join $path .]\] is defined twice or is not a table"
        }
    }
    dict set nodes $full [list table {}]
    return $full
}

proc timecell::plan::toml::open_array {path} {
    variable nodes
    set full [walk {} [lrange $path 0 end-1]]
    lappend full [lindex $path end]
    set count 0
    if {[dict exists $nodes $full]} {
        lassign [dict get $nodes $full] kind count
        if {$kind ne "array"} {
            fail "\[\[[join $path .]\]\] names a key that is not an array of tables"
        }
    }
    incr count
    dict set nodes $full [list array $count]
    set element $full
    lappend element [index [expr {$count - 1}]]
    dict set nodes $element [list table {}]
    return $element
}

proc timecell::plan::toml::assign {current path value} {
    variable nodes
    set full [walk $current [lrange $path 0 end-1] dotted]
    lappend full [lindex $path end]
    if {[dict exists $nodes $full]} {
        fail "key [join $path .] is defined twice"
    }
    if {[lindex $value 0] eq "table"} {
        dict set nodes $full [list inline {}]
        foreach {inner innerValue} [lindex $value 1] {
            assign $full $inner $innerValue
        }
        return
    }
    dict set nodes $full [list value $value]
}
