source [file join [file dirname [info script]] common.tcl]

set work [scratch views]
set cases [file join $projectRoot tests cases views]
set tt [dict create name tt process tt vdd 1.2 temp 25]
set slews {0.05 0.2}
set loads {0.002 0.01}
set rise {{0.08 0.12} {0.1 0.2}}
set fall {{0.07 0.11} {0.09 0.15}}

proc write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# One arc of a hand-made cell; further table names and rows replace the defaults.
proc arc {related output state rise fall args} {
    set tables [dict create cell_rise $rise cell_fall $fall \
        rise_transition {{0.03 0.05} {0.04 0.06}} fall_transition {{0.02 0.04} {0.03 0.05}} \
        rise_power {{0.001 0.002} {0.0012 0.0022}} fall_power {{0.0009 0.0019} {0.0011 0.0021}}]
    foreach {table rows} $args {
        dict set tables $table $rows
    }
    return [dict create related $related output $output sense positive_unate state $state \
        when [timecell::views::when $state] sdf_cond [timecell::views::sdf_cond $state] tables $tables]
}

# A buffer cell dict as assemble gives it; keys given replace its own.
proc buffer {args} {
    set cell [dict create name buf_t corner $::tt inputs A outputs {X A} drive 1 \
        slews $::slews loads $::loads arcs [list [arc A X {} $::rise $::fall]] \
        pins {A {rise 0.0021 fall 0.0023}} leakage {{when !A value 10.0} {when A value 12.0}} area 5.5]
    return [dict merge $cell $args]
}

proc library {args} {
    timecell::liberty::library lib_tt $::tt [list [buffer {*}$args]]
}

# A buffer whose arc has one table replaced.
proc with_table {table rows} {
    library arcs [list [arc A X {} $::rise $::fall $table $rows]]
}

# LIBERTY WRITER

test views-1.1 {a good cell gives every group of the library} -body {
    set text [library]
    set missing {}
    foreach pattern {
        {^library \(lib_tt\) \{}
        {lu_table_template \(delay_5x5\) \{}
        {power_lut_template \(energy_5x5\) \{}
        {index_1 \("0.05, 0.2"\);}
        {index_2 \("0.002, 0.01"\);}
        {cell \(buf_t\) \{}
        {area : 5.5;}
        {cell_leakage_power : 11;}
        {leakage_power \(\) \{\s*value : 10;\s*when : "!A";}
        {pin \(A\) \{\s*direction : input;\s*capacitance : 0.0022;}
        {pin \(X\) \{\s*direction : output;\s*function : "A";}
        {timing \(\) \{\s*related_pin : "A";\s*timing_sense : positive_unate;}
        {cell_rise \(delay_5x5\) \{}
        {"0.08, 0.12", \\\n\s*"0.1, 0.2" \\}
        {fall_transition \(delay_5x5\) \{}
        {internal_power \(\) \{\s*related_pin : "A";}
        {rise_power \(energy_5x5\) \{}
        {fall_power \(energy_5x5\) \{}
    } {
        if {![regexp $pattern $text]} {
            lappend missing $pattern
        }
    }
    list $missing [regexp -all \{ $text] [regexp -all \} $text]
} -result {{} 17 17}

test views-1.2 {a missing point fails naming the cell, the arc and the point} -body {
    expect_fail with_table cell_fall {{0.07 0.11} {{} 0.15}}
} -result {buf_t, arc A to X, cell_fall at slew 0.2 ns, load 0.002 pF: the point is missing}

test views-1.3 {a short row fails at its missing point} -body {
    expect_fail with_table rise_transition {{0.03 0.05} {0.04}}
} -result {buf_t, arc A to X, rise_transition at slew 0.2 ns, load 0.01 pF: the point is missing}

test views-1.4 {a missing row and an extra point fail} -body {
    list [expect_fail with_table cell_rise {{0.08 0.12}}] \
        [expect_fail with_table cell_rise {{0.08 0.12 0.13} {0.1 0.2}}]
} -result {{buf_t, arc A to X, cell_rise: 1 rows for 2 input slews} {buf_t, arc A to X, cell_rise: row 0 has 3 points for 2 loads}}

test views-1.5 {a NaN from a failed measure fails naming its point} -body {
    list [expect_fail with_table cell_rise {{0.08 NaN} {0.1 0.2}}] \
        [expect_fail with_table fall_power {{0.0009 0.0019} {nan 0.0021}}]
} -result {{buf_t, arc A to X, cell_rise at slew 0.05 ns, load 0.01 pF: the measure failed (NaN)} {buf_t, arc A to X, fall_power at slew 0.2 ns, load 0.002 pF: the measure failed (NaN)}}

test views-1.6 {a value that is no number fails} -body {
    expect_fail with_table cell_fall {{0.07 0.11x} {0.09 0.15}}
} -result {buf_t, arc A to X, cell_fall at slew 0.05 ns, load 0.01 pF: '0.11x' is no number}

test views-1.7 {a zero delay or slew fails, a tiny positive one passes} -body {
    list [expect_fail with_table cell_rise {{0.08 0.12} {0 0.2}}] \
        [expect_fail with_table fall_transition {{0.02 -0.0001} {0.03 0.05}}] \
        [regexp {"1e-06, 0.12"} [with_table cell_rise {{1e-6 0.12} {0.1 0.2}}]]
} -result {{buf_t, arc A to X, cell_rise at slew 0.2 ns, load 0.002 pF: 0 is not positive} {buf_t, arc A to X, fall_transition at slew 0.05 ns, load 0.01 pF: -0.0001 is not positive} 1}

test views-1.8 {an energy may be zero or negative} -body {
    regexp {"0, -0.0002"} [with_table rise_power {{0 -0.0002} {0.0012 0.0022}}]
} -result 1

test views-1.9 {a when arc is named with its state} -body {
    expect_fail library inputs {A B} pins {A {rise 0.002 fall 0.002} B {rise 0.002 fall 0.002}} \
        arcs [list [arc A X {B 1} $rise {{0.07 0.11} {0.09 NaN}}]]
} -result {buf_t, arc A to X when B, cell_fall at slew 0.2 ns, load 0.01 pF: the measure failed (NaN)}

test views-1.10 {an index with equal neighbours or a falling point fails} -body {
    list [expect_fail library loads {0.002 0.002}] [expect_fail library loads {0.01 0.002}] \
        [expect_fail library slews {0.05 0.05}]
} -result {{buf_t: the load index does not rise at point 1 (0.002, then 0.002)} {buf_t: the load index does not rise at point 1 (0.01, then 0.002)} {buf_t: the input slew index does not rise at point 1 (0.05, then 0.05)}}

test views-1.11 {an index rising just above its last point passes} -body {
    list [timecell::liberty::check_index buf_t "load index" {0.002 0.0020001}] \
        [regexp {index_2 \("0.002, 0.0020001"\)} [library loads {0.002 0.0020001}]]
} -result {{} 1}

# The check passes 0.00200000001 after 0.002, but the Liberty prints six digits.
test views-1.12 {an index rising only past the sixth digit is not written with equal neighbours} -body {
    set index {0.002 0.00200000001}
    set message [expect_fail library loads $index]
    if {$message ne "no error"} {
        string match "buf_t: *load index*" $message
    } else {
        regexp {index_2 \("([^"]*)"\)} [library loads $index] -> written
        lassign [split [string map {" " ""} $written] ,] first second
        expr {$second > $first}
    }
} -result 1

test views-1.13 {an index of one point, or of a point not above zero, fails} -body {
    list [expect_fail timecell::liberty::check_index buf_t "load index" {0.002}] \
        [expect_fail timecell::liberty::check_index buf_t "load index" {0 0.01}] \
        [expect_fail timecell::liberty::check_index buf_t "input slew index" {0.05 NaN}]
} -result {{buf_t: the load index has 1 points} {buf_t: point 0 of the load index is '0'} {buf_t: point 1 of the input slew index is 'NaN'}}

test views-1.14 {a NaN leakage or a zero capacitance fails, a tiny capacitance passes} -body {
    list [expect_fail library leakage {{when !A value NaN} {when A value 12.0}}] \
        [expect_fail library pins {A {rise 0.0021 fall 0}}] \
        [regexp {fall_capacitance : 1e-09;} [library pins {A {rise 0.0021 fall 1e-9}}]]
} -result {{buf_t: the leakage when !A is 'NaN'} {buf_t: the capacitance of A is '0'} 1}

test views-1.15 {a library without cells fails} -body {
    expect_fail timecell::liberty::library lib_tt $tt {}
} -result {library lib_tt has no cell}

# DEFAULT ARCS

test views-2.1 {slowest takes the larger of two in either order and the first of equal ones} -body {
    list [timecell::views::slowest {0.1 0.2}] [timecell::views::slowest {0.2 0.1}] \
        [timecell::views::slowest {0.2 0.2}] [timecell::views::slowest {0.1 0.3 0.2}]
} -result {1 0 0 1}

test views-2.2 {slowest takes a NaN or a missing value wherever it stands} -body {
    list [timecell::views::slowest {0.5 NaN}] [timecell::views::slowest {NaN 0.5}] \
        [timecell::views::slowest {0.5 nan 0.9}] [timecell::views::slowest {0.5 {}}] [timecell::views::slowest {{} 0.5}]
} -result {1 0 1 1 0}

# Two states of A to Y. The rise of !B is slower at (0, 1), that of B at
# (0, 0) and (1, 1), both are equal at (1, 0); the fall of !B is slower
# everywhere. Transitions and energies mark their state.
set low [arc A Y {B 0} {{0.10 0.30} {0.20 0.40}} {{0.3 0.3} {0.3 0.3}} \
    rise_transition {{0.011 0.011} {0.011 0.011}} rise_power {{1.1 1.1} {1.1 1.1}} \
    fall_transition {{0.033 0.033} {0.033 0.033}} fall_power {{3.3 3.3} {3.3 3.3}}]
set high [arc A Y {B 1} {{0.20 0.25} {0.20 0.45}} {{0.1 0.1} {0.1 0.1}} \
    rise_transition {{0.022 0.022} {0.022 0.022}} rise_power {{2.2 2.2} {2.2 2.2}} \
    fall_transition {{0.044 0.044} {0.044 0.044}} fall_power {{4.4 4.4} {4.4 4.4}}]

proc default_tables {arcs} {
    set default [lindex [timecell::views::with_defaults $arcs] end]
    set result {}
    foreach table {cell_rise rise_transition rise_power cell_fall fall_transition fall_power} {
        lappend result [dict get $default tables $table]
    }
    return $result
}

test views-2.3 {the default arc takes the slower state at each point with its transition and energy} -body {
    default_tables [list $low $high]
} -result {{{0.20 0.30} {0.20 0.45}} {{0.022 0.011} {0.011 0.022}} {{2.2 1.1} {1.1 2.2}} {{0.3 0.3} {0.3 0.3}} {{0.033 0.033} {0.033 0.033}} {{3.3 3.3} {3.3 3.3}}}

test views-2.4 {the other order gives the same default, but the first state at the equal point} -body {
    default_tables [list $high $low]
} -result {{{0.20 0.30} {0.20 0.45}} {{0.022 0.011} {0.022 0.022}} {{2.2 1.1} {2.2 2.2}} {{0.3 0.3} {0.3 0.3}} {{0.033 0.033} {0.033 0.033}} {{3.3 3.3} {3.3 3.3}}}

test views-2.5 {the default arc follows the when arcs and carries no state} -body {
    set arcs [timecell::views::with_defaults [list $low $high]]
    set default [lindex $arcs end]
    list [llength $arcs] [lrange $arcs 0 1] [dict get $default related] [dict get $default output] \
        [dict get $default sense] [dict get $default state] [dict get $default when] [dict get $default sdf_cond]
} -result [list 3 [list $low $high] A Y positive_unate {} {} {}]

test views-2.6 {an arc without a when gets no default} -body {
    set plain [arc A X {} $rise $fall]
    expr {[timecell::views::with_defaults [list $plain]] eq [list $plain]}
} -result 1

proc with_cell_rise {arc i j value} {
    set rows [dict get $arc tables cell_rise]
    lset rows $i $j $value
    dict set arc tables cell_rise $rows
    return $arc
}

proc default_check {arcs} {
    set default [lindex [timecell::views::with_defaults $arcs] end]
    expect_fail timecell::liberty::check_table and_t "A to Y" cell_rise $::slews $::loads [dict get $default tables cell_rise]
}

test views-2.7 {a NaN in the faster state reaches the default table, in either order} -body {
    set failed [with_cell_rise $low 1 1 NaN]
    list [default_check [list $failed $high]] [default_check [list $high $failed]]
} -result {{and_t, arc A to Y, cell_rise at slew 0.2 ns, load 0.01 pF: the measure failed (NaN)} {and_t, arc A to Y, cell_rise at slew 0.2 ns, load 0.01 pF: the measure failed (NaN)}}

test views-2.8 {a missing value in the faster state reaches the default table, in either order} -body {
    set failed [with_cell_rise $high 0 1 {}]
    list [default_check [list $failed $low]] [default_check [list $low $failed]]
} -result {{and_t, arc A to Y, cell_rise at slew 0.05 ns, load 0.01 pF: the point is missing} {and_t, arc A to Y, cell_rise at slew 0.05 ns, load 0.01 pF: the point is missing}}

# The input capacitance takes the largest state of the other inputs.
test views-2.9 {largest picks the greater value in either order, and the first of equal ones} -body {
    list [timecell::views::largest {2.0e-15 3.5e-15}] [timecell::views::largest {3.5e-15 2.0e-15}] \
        [timecell::views::largest {1.0 1.0}] [timecell::views::largest {-3 -1 -2}] \
        [expect_fail timecell::views::largest {}]
} -result {1 0 0 1 {no value to pick the largest of}}

# VERILOG AGAINST LIBERTY

set bufferText [library]
set bufferVerilog [timecell::liberty::verilog [buffer] lib_tt.lib]

# The buffer's Verilog with its specify line for A to X replaced.
proc specify {rise fall} {
    regsub {\(A => X\) = \([^)]*\);} $::bufferVerilog "(A => X) = ($rise, $fall);" verilog
    return $verilog
}

test views-3.1 {the written Verilog and Liberty compare clean} -body {
    list [regexp -all -line {^\s*\(A => X\) = \(0.2000, 0.1500\);$} $bufferVerilog] \
        [regexp {// A to X: cell_rise and cell_fall at slew 0.2 ns, load 0.01 pF} $bufferVerilog] \
        [regexp {assign X = A;} $bufferVerilog] \
        [timecell::liberty::compare_specify $bufferVerilog $bufferText buf_t]
} -result {1 1 1 1}

test views-3.2 {rise and fall swapped fail} -body {
    expect_fail timecell::liberty::compare_specify [specify 0.1500 0.2000] $bufferText buf_t
} -result {buf_t: specify gives cell_rise of A to X as 0.1500 ns, the Liberty 0.2000 ns at slew 0.2 ns, load 0.01 pF}

test views-3.3 {a delay just over 0.0005 ns off fails either way, just under passes} -body {
    list [expect_fail timecell::liberty::compare_specify [specify 0.20051 0.1500] $bufferText buf_t] \
        [expect_fail timecell::liberty::compare_specify [specify 0.2000 0.14949] $bufferText buf_t] \
        [timecell::liberty::compare_specify [specify 0.20049 0.1500] $bufferText buf_t] \
        [timecell::liberty::compare_specify [specify 0.2000 0.14951] $bufferText buf_t]
} -result {{buf_t: specify gives cell_rise of A to X as 0.20051 ns, the Liberty 0.2000 ns at slew 0.2 ns, load 0.01 pF} {buf_t: specify gives cell_fall of A to X as 0.14949 ns, the Liberty 0.1500 ns at slew 0.2 ns, load 0.01 pF} 1 1}

test views-3.4 {a comment naming a point outside the index fails} -body {
    expect_fail timecell::liberty::compare_specify [string map {"slew 0.2 ns" "slew 0.1 ns"} $bufferVerilog] $bufferText buf_t
} -result {buf_t: slew 0.1 ns and load 0.01 pF are no point of cell_rise}

test views-3.5 {a Verilog without the comment fails} -body {
    regsub -line {^\s*//.*cell_rise and cell_fall.*\n} $bufferVerilog {} verilog
    expect_fail timecell::liberty::compare_specify $verilog $bufferText buf_t
} -result {buf_t: the Verilog names no Liberty point for its specify delays}

test views-3.6 {a comment followed by another path fails} -body {
    expect_fail timecell::liberty::compare_specify [string map {"(A => X)" "(B => X)"} $bufferVerilog] $bufferText buf_t
} -result {buf_t: the specify line after '// A to X: cell_rise and cell_fall at slew 0.2 ns, load 0.01 pF' is not the path A => X}

test views-3.8 {a Verilog with fewer specify paths than default arcs fails} -body {
    list [expect_fail timecell::liberty::compare_specify $bufferVerilog $bufferText buf_t 2] \
        [timecell::liberty::compare_specify $bufferVerilog $bufferText buf_t 1]
} -result {{buf_t: the Verilog has 1 specify paths for 2 arcs without a when} 1}

# The when arcs come first in the Liberty and differ from the default at the point.
test views-3.7 {with when arcs the specify delays are the default arc's} -body {
    set cell [buffer name and_t inputs {A B} outputs {Y A} \
        pins {A {rise 0.002 fall 0.002} B {rise 0.002 fall 0.002}} \
        leakage {{when !A&!B value 1.0} {when !A&B value 2.0} {when A&!B value 3.0} {when A&B value 4.0}} \
        arcs [timecell::views::with_defaults [list $low $high]]]
    set verilog [timecell::liberty::verilog $cell and_t.lib]
    list [regexp -all {=>} $verilog] [regexp {\(A => Y\) = \(0.4500, 0.3000\);} $verilog] \
        [timecell::liberty::compare_specify $verilog [timecell::liberty::library lib_tt $tt [list $cell]] and_t]
} -result {1 1 1}

# FUNCTIONS

test views-4.1 {tokens of a function} -body {
    timecell::views::tokens { !(A_1 & B) | C ^ 0 }
} -result {! ( A_1 & B ) | C ^ 0}

test views-4.2 {an unknown operator or an empty function fails} -body {
    list [expect_fail timecell::views::tokens {A + B}] [expect_fail timecell::views::tokens {A'}] \
        [expect_fail timecell::views::tokens {  }]
} -result {{function 'A + B' has '+', which timecell views does not read (use ! & | ^ and parentheses)} {function 'A'' has ''', which timecell views does not read (use ! & | ^ and parentheses)} {empty function}}

test views-4.3 {support names each pin once, in order} -body {
    list [timecell::views::support {!(B & A) | B ^ 1}] [timecell::views::support {1}]
} -result {{B A} {}}

proc truth {function pins} {
    set values {}
    foreach state [timecell::views::states $pins] {
        lappend values [timecell::views::evaluate $function $state]
    }
    return $values
}

test views-4.4 {evaluate keeps Liberty's order: inversion, then XOR, then AND, then OR} -body {
    list [truth {A & B} {A B}] [truth {!(A & B)} {A B}] [truth {!A & B} {A B}] [truth {A ^ B} {A B}] \
        [truth {A | B & C} {A B C}] [truth {A & B ^ C} {A B C}]
} -result {{0 0 0 1} {1 1 1 0} {0 1 0 0} {0 1 1 0} {0 0 0 1 1 1 1 1} {0 0 0 0 0 1 1 0}}

test views-4.5 {evaluate fails on a pin it is not given and on a function that does not parse} -body {
    list [expect_fail timecell::views::evaluate {A & Z} {A 1}] \
        [expect_fail timecell::views::evaluate {A &} {A 1}] \
        [expect_fail timecell::views::evaluate {(A | B} {A 1 B 0}]
} -result {{function 'A & Z' reads Z, which is no input} {function 'A &' does not parse} {function '(A | B' does not parse}}

# Liberty reads a space as AND; timecell views does not read it, so it must refuse it.
test views-4.6 {two names side by side fail} -body {
    string match "function 'A B' *" [expect_fail timecell::views::evaluate {A B} {A 1 B 0}]
} -result 1

test views-4.7 {verilog_expression writes Verilog's operators} -body {
    list [timecell::views::verilog_expression {!(A & B) | C}] [timecell::views::verilog_expression {A ^ !B}]
} -result {{~(A & B) | C} {A ^ ~B}}

# Verilog's & binds before ^, Liberty's ^ before &. A Verilog expression is
# evaluated here with Tcl's bitwise operators, whose order is Verilog's.
proc verilog_truth {function pins} {
    set expression [timecell::views::verilog_expression $function]
    set values {}
    foreach state [timecell::views::states $pins] {
        lappend values [expr "([string map $state $expression]) & 1"]
    }
    return $values
}

test views-4.8 {the Verilog assign has the Liberty function's truth table} -body {
    set differing {}
    foreach function {{!(A & B) | C} {A | B ^ C} {A & B ^ C} {A & B ^ 1}} {
        if {[verilog_truth $function {A B C}] ne [truth $function {A B C}]} {
            lappend differing $function
        }
    }
    set differing
} -result {}

test views-4.9 {states run from all low to all high, the first pin most significant} -body {
    list [timecell::views::states {A B}] [llength [timecell::views::states {}]] \
        [llength [timecell::views::states {A B C}]] [lindex [timecell::views::states {A B C}] 4]
} -result {{{A 0 B 0} {A 0 B 1} {A 1 B 0} {A 1 B 1}} 1 8 {A 1 B 0 C 0}}

test views-4.10 {when, sdf_cond and the run folder name of a state} -body {
    list [timecell::views::when {A 0 B 1}] [timecell::views::sdf_cond {A 0 B 1}] \
        [timecell::views::arc_name [arc A Y {B 1 C 0} $rise $fall]] [timecell::views::when {}]
} -result {!A&B {A == 1'b0 && B == 1'b1} arc_A_Y_B1_C0 {}}

# FUNCTION FILES

test views-4.11 {a function file gives outputs and drive} -body {
    timecell::views::read_functions [file join $cases and2.function.tcl]
} -result {outputs {Y {A & B}} drive 2}

test views-4.12 {a missing function file fails} -body {
    expect_fail timecell::views::read_functions [file join $cases none.function.tcl]
} -result {none.function.tcl is missing}

test views-4.13 {a file without drive or without output fails} -body {
    list [expect_fail timecell::views::function_lines f.tcl {{output Y !A}}] \
        [expect_fail timecell::views::function_lines f.tcl {{# only a comment} {drive 1}}]
} -result {{f.tcl gives no drive} {f.tcl names no output}}

test views-4.14 {a drive below 1 or not whole fails, drive 1 passes} -body {
    list [expect_fail timecell::views::function_lines f.tcl {{output Y !A} {drive 0}}] \
        [expect_fail timecell::views::function_lines f.tcl {{output Y !A} {drive 1.5}}] \
        [timecell::views::function_lines f.tcl {{output Y !A} {drive 1}}]
} -result {{f.tcl line 2: expected 'output PIN FUNCTION' or 'drive N', not 'drive 0'} {f.tcl line 2: expected 'output PIN FUNCTION' or 'drive N', not 'drive 1.5'} {outputs {Y !A} drive 1}}

test views-4.15 {an unquoted function with spaces, an unknown word and a garbled line fail with their line} -body {
    list [expect_fail timecell::views::function_lines f.tcl {{drive 1} {} {output Y A & B}}] \
        [expect_fail timecell::views::function_lines f.tcl {{input A}}] \
        [expect_fail timecell::views::function_lines f.tcl [list {drive 1} "output Y \{A"]]
} -result [list {f.tcl line 3: expected 'output PIN FUNCTION' or 'drive N', not 'output Y A & B'} \
    {f.tcl line 1: expected 'output PIN FUNCTION' or 'drive N', not 'input A'} \
    "f.tcl line 2: expected 'output PIN FUNCTION' or 'drive N', not 'output Y \{A'"]

test views-4.16 {the kit references' functions read, a block without 'cell' fails} -body {
    set kit [timecell::views::read_kit_functions [file join $projectRoot signoff kit_reference.function.tcl]]
    list [dict get $kit sg13g2_inv_4] \
        [expect_fail timecell::views::read_kit_functions [write [file join $work kit.tcl] "cel sg13g2_buf_1 {\n output X A\n drive 1\n}\n"]]
} -result {{outputs {Y !A} drive 4} {kit.tcl: expected 'cell', not 'cel'}}

# CELL DESCRIPTION

set and2 [file join $cases and2.spice]

proc arcs_of {description} {
    set result {}
    foreach arc [dict get $description arcs] {
        lappend result [list [dict get $arc related] [dict get $arc output] [dict get $arc sense] [dict get $arc when]]
    }
    return $result
}

test views-4.17 {an AND gives one arc a pin, each when its other pin is high} -body {
    set description [timecell::views::describe and2 $and2 [timecell::views::read_functions [file join $cases and2.function.tcl]]]
    list [dict get $description inputs] [arcs_of $description] [dict get $description loads] \
        [dict get [lindex [dict get $description arcs] 0] sdf_cond]
} -result {{A B} {{A Y positive_unate B} {B Y positive_unate A}} {0.002 0.008 0.022 0.05 0.1} {B == 1'b1}}

test views-4.18 {a NAND is negative in each pin, when its other pin is high} -body {
    arcs_of [timecell::views::describe and2 $and2 {outputs {Y {!(A & B)}} drive 1}]
} -result {{A Y negative_unate B} {B Y negative_unate A}}

test views-4.19 {a pin that no function reads is a side pin of every arc} -body {
    arcs_of [timecell::views::describe and2 $and2 {outputs {Y !A} drive 1}]
} -result {{A Y negative_unate !B} {A Y negative_unate B}}

test views-4.20 {a function that is not unate fails, one with XOR that is unate passes} -body {
    list [expect_fail timecell::views::describe and2 $and2 {outputs {Y {A ^ B}} drive 1}] \
        [expect_fail timecell::views::describe and2 $and2 {outputs {Y {A & B ^ 1}} drive 1}]
} -result {{and2/Y is not unate in A, which timecell views does not characterise} {no error}}

test views-4.21 {a function reading a pin that is no input fails} -body {
    list [expect_fail timecell::views::describe and2 $and2 {outputs {Y {A & Z}} drive 1}] \
        [expect_fail timecell::views::describe and2 $and2 {outputs {Y {A & VDD}} drive 1}]
} -result {{the function of and2/Y reads Z, which is no input of and2} {the function of and2/Y reads VDD, which is no input of and2}}

test views-4.22 {an unknown operator fails in describe} -body {
    expect_fail timecell::views::describe and2 $and2 {outputs {Y {A + B}} drive 1}
} -result {function 'A + B' has '+', which timecell views does not read (use ! & | ^ and parentheses)}

test views-4.24 {constants side by side fail like names, and parentheses set the order} -body {
    list [expect_fail timecell::views::evaluate {1 0} {}] \
        [timecell::views::verilog_expression {(A | B) & C}] [timecell::views::verilog_expression {A | B & C}] \
        [timecell::views::verilog_expression {!!A}]
} -result {{function '1 0' has two operands side by side; write & between them} {(A | B) & C} {A | (B & C)} ~~A}

test views-4.23 {a function for a port the cell lacks, a cell without VSS or a netlist without the cell fails} -body {
    list [expect_fail timecell::views::describe and2 $and2 {outputs {Z A} drive 1}] \
        [expect_fail timecell::views::describe and2 [file join $cases and2.nosupply.spice] {outputs {Y {A & B}} drive 1}] \
        [expect_fail timecell::views::describe and3 $and2 {outputs {Y {A & B}} drive 1}]
} -result {{and2 has no port Z, whose function is given} {and2 has no VSS port in and2.nosupply.spice} {and2.spice has no .subckt and3}}

# RUN LOGS

proc log {text} {
    read_figures [write [file join $::work run.log] $text]
}
proc read_figures {file} {
    timecell::views::read_log $file
}

set runLog {cell_rise_0_0       =  7.325425e-11 targ=  3.107543e-10 trig=  2.375000e-10
Error: measure  cell_fall_0_0  trig(TRIG) : out of interval
 meas tran cell_fall_0_0 trig v(in) val=0.6 fall=1 targ v(out) val=0.6 fall=1 failed!
 .meas tran rise_transition_0_0 trig v(out) val=0.24 rise=1 targ v(out) val=0.96 rise=1 failed!
CHARGE_RISE_0_0     =  -7.52699e-15 from=  1.50000e-10 to=  1.30500e-09
leak_rise_0_0       =  failed
}

test views-5.1 {a failed measure of either form is NaN, names are read in lower case} -body {
    log $runLog
} -result {cell_rise_0_0 7.325425e-11 cell_fall_0_0 NaN rise_transition_0_0 NaN charge_rise_0_0 -7.52699e-15 leak_rise_0_0 NaN}

test views-5.2 {a failed measure named in capitals is NaN under its lower-case name} -body {
    log "Error: measure  CELL_FALL_0_1  targ(TARG) : out of interval\n"
} -result {cell_fall_0_1 NaN}

test views-5.3 {an error of another kind fails naming the log} -body {
    expect_fail log "cell_rise_0_0 = 7.3e-11\nError: unknown subckt: x1 b 0 no_such_cell\n"
} -result "ngspice error in [file join $work run.log]: Error: unknown subckt: x1 b 0 no_such_cell"

test views-5.4 {a garbled figure is left out, so its point reads as missing} -body {
    dict exists [log "cell_rise_0_0 = 7.3e-1x1\n"] cell_rise_0_0
} -result 0

test views-5.5 {a missing log fails} -body {
    expect_fail read_figures [file join $work none.log]
} -result "run log [file join $work none.log] is missing"

# JOB LIST
# shard views-6.*

proc job_deck {name} {
    timecell::read_file [file join $::cases $name]
}

test views-6.1 {a run folder outside the work folder fails, one inside passes} -body {
    set deck [job_deck divider.sp]
    list [expect_fail timecell::views::makefile /w/characterise [list [list c tt j /w/characteriseX/j $deck]] ngspice /opt/pdk] \
        [regexp {all: j/done} [timecell::views::makefile /w/characterise [list [list c tt j /w/characterise/j $deck]] ngspice /opt/pdk]]
} -result {{run folder /w/characteriseX/j is outside /w/characterise} 1}

# Make runs the broken job first and, being given -k, the good one after it.
test views-6.2 {a broken deck fails naming its cell, corner and log after the good job has run} -body {
    set jobs [file join $work jobs]
    file delete -force $jobs
    set broken [file join $jobs broken_t tt broken]
    set good [file join $jobs good_t ss good]
    set message [expect_fail timecell::views::run_jobs $jobs [list \
        [list broken_t tt broken $broken [job_deck divider.broken.sp]] \
        [list good_t ss good $good [job_deck divider.sp]]] 1]
    list $message [file exists [file join $good done]] [file exists [file join $broken done]] \
        [regexp {no_such_cell} [timecell::read_file [file join $broken run.log]]]
} -result [list "1 of 2 runs failed, so no view is written:\n  broken_t at tt: ngspice failed in broken, see [timecell::views::display [file join $work jobs broken_t tt broken run.log]]" 1 0 1]

test views-6.3 {good jobs all run} -body {
    set jobs [file join $work goodjobs]
    file delete -force $jobs
    timecell::views::run_jobs $jobs [list [list a_t tt one [file join $jobs a_t tt one] [job_deck divider.sp]] \
        [list a_t ss one [file join $jobs a_t ss one] [job_deck divider.sp]]] 2
    list [file exists [file join $jobs a_t tt one done]] [file exists [file join $jobs a_t ss one done]]
} -result {1 1}

# WHOLE COMMAND

# The grid of the command's runs, two points each way.
proc small_grid {} {
    set ::savedGrid [list $::timecell::views::slews $::timecell::views::loads]
    set ::timecell::views::slews {0.045 0.09}
    set ::timecell::views::loads {0.004 0.011}
}
proc full_grid {} {
    lassign $::savedGrid ::timecell::views::slews ::timecell::views::loads
}

# A build root holding copies of the built tdc_dly_1 and its kit reference.
proc copied_root {name} {
    set root [file join $::work $name]
    file delete -force $root
    foreach path {extracted/tdc_dly_1.spice kit_reference/extracted/sg13g2_buf_1.spice layout/tdc_dly_1.lef} {
        set source [file join $::projectRoot build $path]
        if {![file isfile $source]} {
            error "$source is missing: run make cells and signoff extract signoff/kit_reference.toml --to build/kit_reference/extracted"
        }
        file mkdir [file dirname [file join $root $path]]
        file copy $source [file join $root $path]
    }
    return $root
}

proc libraries {root} {
    lsort [glob -nocomplain -tails -directory $root views/lib/* kit_reference/lib/*]
}

test views-6.4 {a netlist that ngspice refuses fails the command and leaves no Liberty} -setup small_grid -cleanup full_grid -body {
    set root [copied_root broken]
    set netlist [file join $root extracted tdc_dly_1.spice]
    write $netlist [string map {".ends tdc_dly_1" "M9 X A VSS VSS no_such_model w=1u l=0.13u\n.ends tdc_dly_1"} \
        [timecell::read_file $netlist]]
    write [file join $root views lib timecell_tt.lib] "library (stale) {\n}\n"
    write [file join $root kit_reference lib kit_reference_tt.lib] "library (stale) {\n}\n"
    set message [expect_fail timecell::views::run tdc_dly_1 -build $root -jobs 2]
    set lines [lrange [split $message \n] 1 end]
    list [lindex [split $message \n] 0] [llength $lines] [llength [lsearch -all -glob $lines "  tdc_dly_1 at *: ngspice failed in *, see *run.log"]] \
        [llength [glob -nocomplain -directory $root characterise/sg13g2_buf_1/*/*/done]] [libraries $root]
} -result {{6 of 12 runs failed, so no view is written:} 6 6 6 {}}

# shard views-7.*

# The lines that the command prints for the files it wrote.
proc written {root files} {
    set text ""
    foreach file $files {
        append text "wrote [timecell::views::display [file join $root $file]]\n"
    }
    return $text
}

test views-7.1 {a clean copy writes both corners' Liberty, the kit's and the Verilog} -setup small_grid -cleanup full_grid -body {
    set root [copied_root clean]
    write [file join $root views lib timecell_ff.lib] "library (stale) {\n}\n"
    timecell::views::run tdc_dly_1 -build $root -jobs 2
    set liberty [timecell::read_file [file join $root views lib timecell_tt.lib]]
    set verilog [timecell::read_file [file join $root views verilog tdc_dly_1.v]]
    list [libraries $root] [regexp {index_1 \("0.045, 0.09"\);\s*index_2 \("0.004, 0.011"\);} $liberty] \
        [regexp {// A to X: cell_rise and cell_fall at slew 0.09 ns, load 0.011 pF} $verilog] \
        [timecell::liberty::compare_specify $verilog $liberty tdc_dly_1] \
        [file exists [file join $root views lef tdc_dly_1.lef]]
} -result {{kit_reference/lib/kit_reference_ss.lib kit_reference/lib/kit_reference_tt.lib views/lib/timecell_ss.lib views/lib/timecell_tt.lib} 1 1 1 1} \
  -output [written [file join $work clean] {kit_reference/lib/kit_reference_ss.lib kit_reference/lib/kit_reference_tt.lib
    views/datasheet/tdc_dly_1.md views/lef/tdc_dly_1.lef views/lib/timecell_ss.lib views/lib/timecell_tt.lib views/verilog/tdc_dly_1.v}]

# The abstract is read only after the runs, for the area of the cell.
test views-7.2 {a missing abstract fails and leaves no Liberty} -setup small_grid -cleanup full_grid -body {
    set root [copied_root noabstract]
    file delete [file join $root layout tdc_dly_1.lef]
    set message [expect_fail timecell::views::run tdc_dly_1 -build $root -jobs 2 -limits [file join $cases tt.limits.toml]]
    list [string match "*[file join $root layout tdc_dly_1.lef] is missing*" $message] [libraries $root]
} -result {1 {}}

# COMMAND ARGUMENTS

# Every call names a scratch build root: a run clears the views of its root.
test views-8.1 {no cell, or a job count below 1, fails} -body {
    set root [file join $work arguments]
    list [expect_fail timecell::views::run -build $root] [expect_fail timecell::views::run tdc_dly_1 -jobs 0 -build $root] \
        [expect_fail timecell::views::run tdc_dly_1 -jobs two -build $root]
} -result {{views needs at least one cell} {-jobs must be a whole number of at least 1, not '0'} {-jobs must be a whole number of at least 1, not 'two'}}

test views-8.2 {a limits file without tt fails} -body {
    expect_fail timecell::views::run tdc_dly_1 -limits [file join $cases ss.limits.toml] -build [file join $work arguments]
} -result {the Verilog delays come from the tt corner, which ss.limits.toml lacks}

test views-8.3 {a cell without a function file, an unknown cell or a missing netlist fails} -body {
    set root [file join $work empty]
    file mkdir $root
    list [expect_fail timecell::views::run dfrbp_dice_1 -build $root] [expect_fail timecell::views::run no_cell -build $root] \
        [expect_fail timecell::views::run tdc_dly_1 -build $root]
} -result [list {dfrbp_dice_1 has no cells/dfrbp_dice_1/function.tcl, so it has no views yet} \
    {unknown cell 'no_cell' (signoff/plan.tcl lists the cells)} \
    "no extracted netlist for tdc_dly_1: [file join $work empty extracted tdc_dly_1.spice] is missing (signoff extract signoff/timecell.toml tdc_dly_1)"]

test views-8.4 {a cell named twice fails} -body {
    expect_fail timecell::views::run tdc_dly_1 tdc_dly_1 -build [copied_root twice]
} -result {tdc_dly_1 is named twice}

cleanupTests
