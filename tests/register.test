source [file join [file dirname [info script]] common.tcl]
source [file join $projectRoot tests cases measure standins.tcl]

set work [scratch register]
set limits [file join $projectRoot signoff timecell.limits.toml]
set tt [timecell::measure::corner $limits tt]
set bench [file join $projectRoot benches dfrbp_dice_1.sp]

proc write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected +- $tolerance"
}

# SEARCH
# Stand-in pass functions: a trial captures in time once its time reaches
# its threshold. Every evaluation is counted.

set evaluations 0
proc threshold_pass {thresholds times} {
    incr ::evaluations
    set outcomes {}
    dict for {trial time} $times {
        dict set outcomes $trial [expr {$time >= [dict get $thresholds $trial]}]
    }
    return $outcomes
}

# The least passing time found, in ps, less the threshold: in (0, 2] unless
# the threshold is itself a time that the search tried.
proc found_above {low high threshold} {
    set found [timecell::measure::search [dict create t [list $low $high]] \
        [list threshold_pass [dict create t $threshold]] 2e-12]
    return [expr {([dict get $found t] - $threshold) * 1e12}]
}

proc within_step {excess} {
    expr {$excess >= -1e-6 && $excess <= 2.000001 ? "ok" : "$excess ps past the threshold"}
}

test register-1.1 {a threshold inside the bracket is found within 2 ps above it} -body {
    within_step [found_above -200e-12 1200e-12 347.3e-12]
} -result ok

test register-1.2 {a threshold just inside the low end is found} -body {
    within_step [found_above -200e-12 1200e-12 -199.5e-12]
} -result ok

test register-1.3 {a threshold at the low end passes there, which fails} -body {
    expect_fail found_above -200e-12 1200e-12 -200e-12
} -result {t captures in time at its bracket's low end (-200 ps)}

test register-1.4 {a threshold at the high end is found there} -body {
    within_step [found_above -200e-12 1200e-12 1200e-12]
} -result ok

test register-1.5 {a threshold just inside the high end is found} -body {
    within_step [found_above -200e-12 1200e-12 1199.5e-12]
} -result ok

test register-1.6 {a threshold just past the high end fails} -body {
    expect_fail found_above -200e-12 1200e-12 1200.5e-12
} -result {t does not capture in time at its bracket's high end (1200 ps)}

test register-1.7 {a trial that never captures fails} -body {
    expect_fail found_above -200e-12 1200e-12 1
} -result {t does not capture in time at its bracket's high end (1200 ps)}

test register-1.8 {a trial that always captures fails} -body {
    expect_fail found_above -200e-12 1200e-12 -1
} -result {t captures in time at its bracket's low end (-200 ps)}

test register-1.9 {four trials bisect together, each to its own threshold, in a fixed count} -body {
    set ::evaluations 0
    set thresholds {setup_rise 553.3e-12 setup_fall 577.9e-12 hold_rise -293e-12 hold_fall -419.5e-12}
    set found [timecell::measure::search \
        {setup_rise {-200e-12 1200e-12} setup_fall {-200e-12 1200e-12} hold_rise {-1200e-12 600e-12} hold_fall {-1200e-12 600e-12}} \
        [list threshold_pass $thresholds] 2e-12]
    set checks {}
    dict for {trial threshold} $thresholds {
        lappend checks [within_step [expr {([dict get $found $trial] - $threshold) * 1e12}]]
    }
    list {*}$checks $::evaluations
} -result {ok ok ok ok 12}

test register-1.10 {a bracket that does not rise fails} -body {
    expect_fail timecell::measure::search {t {1e-10 1e-10}} [list threshold_pass {t 0}] 2e-12
} -result {the bracket of t is not two rising numbers: 1e-10 1e-10}

# A trial that also captures in a window on the failing side, as a register
# near metastability might: the least passing time is -60 ps, but the
# bisection never tries a time inside the window and reports 300 ps. Listed
# in tests/known_misses.
proc window_pass {times} {
    set outcomes {}
    dict for {trial time} $times {
        dict set outcomes $trial [expr {$time >= 300e-12 || ($time >= -60e-12 && $time <= -20e-12)}]
    }
    return $outcomes
}

test register-1.11 {a capture window on the failing side is found, not bisected past} -body {
    set found [timecell::measure::search {t {-200e-12 1200e-12}} window_pass 2e-12]
    within_step [expr {([dict get $found t] + 60e-12) * 1e12}]
} -result ok

# WORSE OF TWO EDGES

test register-2.1 {the worse of two edges is the greater, in either order} -body {
    list [timecell::measure::worst {328.2 359.3}] [timecell::measure::worst {359.3 328.2}] \
        [timecell::measure::worst {-293 -419.5}] [timecell::measure::worst {-419.5 -293}]
} -result {359.3 359.3 -293 -293}

test register-2.2 {no figure to pick from fails} -body {
    expect_fail timecell::measure::worst {}
} -result {no figure to take the worst of}

# TRIAL OUTCOMES
# A trial captures in time when Q crossed no later than 1.1 times the plain
# run's CLK-to-Q for that edge and stands past 90 % or 10 % of VDD.

set plain {clk_q_rise_ps 100.0 clk_q_fall_ps 200.0}
proc outcome {trial delay level} {
    set parsed {}
    foreach name {setup_rise setup_fall hold_rise hold_fall} {
        dict set parsed $name [dict create delay 100e-12 level [expr {$name in {setup_rise hold_fall} ? 1.2 : 0.0}]]
    }
    dict set parsed $trial [dict create delay $delay level $level]
    dict get [timecell::measure::trial_outcomes $parsed $::plain 1.2 none.log] $trial
}

test register-3.1 {a capture at 1.1 times the CLK-to-Q is in time, just past it is late} -body {
    list [outcome setup_rise 110e-12 1.2] [outcome setup_rise 110.1e-12 1.2] \
        [outcome setup_fall 220e-12 0.0] [outcome setup_fall 220.2e-12 0.0]
} -result {1 0 1 0}

test register-3.2 {each trial is held to its own edge's CLK-to-Q} -body {
    # 150 ps is late against Q rising (100 ps) and in time against Q falling (200 ps)
    list [outcome setup_rise 150e-12 1.2] [outcome hold_fall 150e-12 1.2] \
        [outcome setup_fall 150e-12 0.0] [outcome hold_rise 150e-12 0.0]
} -result {0 0 1 1}

test register-3.3 {Q must stand past 90 % or 10 % of VDD when read} -body {
    list [outcome setup_rise 100e-12 1.08] [outcome setup_rise 100e-12 1.079] \
        [outcome setup_fall 100e-12 0.12] [outcome setup_fall 100e-12 0.121]
} -result {1 0 1 0}

test register-3.4 {a trial whose Q never crossed failed} -body {
    outcome hold_rise "" 1.2
} -result 0

# TRIAL LOGS

proc trial_log {name text} {
    write [file join $::work logs $name.log] $text
}

set trialLog "try_setup_rise_s    =  3.275565e-10 targ=  4.327557e-09 trig=  4.000000e-09
try_setup_fall_s    =  3.595179e-10 targ=  4.359518e-09 trig=  4.000000e-09
try_hold_rise_s     =  3.595680e-10 targ=  4.359568e-09 trig=  4.000000e-09
end_setup_rise_v    =  1.200000e+00
end_setup_fall_v    =  9.154733e-08
end_hold_rise_v     =  1.049476e-07
end_hold_fall_v     =  6.475361e-08
"
set holdFallFailed "Error: measure  try_hold_fall_s  trig(TARG) : out of interval
 .meas tran try_hold_fall_s trig v(clkt) val=0.6 td=3.5n rise=1 targ v(qhf) val=0.6 td=3.5n rise=1 failed!
"
set othersFailed "Error: measure  cq_rise_s  trig(TRIG) : out of interval
 .meas tran cq_rise_s trig v(clk) val=0.6 td=9.5n rise=1 targ v(q) val=0.6 td=9.5n rise=1 failed!
Error: no such vector as v(qlk0).
 .meas tran leak_state_q0_v find v(qlk0) at=0.5n failed!
clk_q_rise_ps       =   failed
"

test register-4.1 {a trial that failed its measure did not capture; other parts' failures are read past} -body {
    set parsed [timecell::measure::parse_trials [trial_log good "$trialLog$holdFallFailed$othersFailed"]]
    list [dict get $parsed hold_fall delay] [dict get $parsed setup_rise delay] [dict get $parsed hold_fall level]
} -result {{} 3.275565e-10 6.475361e-8}

test register-4.2 {a trial measure neither printed nor failed fails} -body {
    string match "the bench printed no try_hold_fall_s in *" [expect_fail timecell::measure::parse_trials [trial_log missing $trialLog]]
} -result 1

test register-4.3 {a missing level read fails} -body {
    set text [string map {"end_hold_fall_v     =  6.475361e-08\n" ""} "$trialLog$holdFallFailed"]
    string match "the bench printed no end_hold_fall_v in *" [expect_fail timecell::measure::parse_trials [trial_log nolevel $text]]
} -result 1

test register-4.4 {a garbled trial figure fails} -body {
    set text [string map {"3.275565e-10" "3.27x5565e-10"} "$trialLog$holdFallFailed"]
    string match "garbled figure in *try_setup_rise_s*" [expect_fail timecell::measure::parse_trials [trial_log garbled $text]]
} -result 1

test register-4.5 {a trial figure printed twice with two values fails} -body {
    set text "$trialLog${holdFallFailed}end_setup_rise_v    =  1.100000e+00\n"
    string match "end_setup_rise_v is printed twice in *" [expect_fail timecell::measure::parse_trials [trial_log twice $text]]
} -result 1

test register-4.6 {an ngspice error that is no measure's fails} -body {
    set text "$trialLog${holdFallFailed}Error: singular matrix: check node xsr.m1\n"
    string match "ngspice error in *singular matrix*" [expect_fail timecell::measure::parse_trials [trial_log error $text]]
} -result 1

test register-4.7 {a trial measure both printed and failed fails} -body {
    set text "$trialLog${holdFallFailed}try_hold_fall_s     =  3.0e-10\n"
    string match "try_hold_fall_s is both printed and failed in *" [expect_fail timecell::measure::parse_trials [trial_log both $text]]
} -result 1

test register-4.8 {a missing trial log fails} -body {
    string match "run log * is missing" [expect_fail timecell::measure::parse_trials [file join $work logs none.log]]
} -result 1

# The plain run reads past the trials' failures and no others.
set plainLog "clk_q_rise_ps       =  3.28153e+02
Error: no such vector as v(qsr).
 .meas tran end_setup_rise_v find v(qsr) at=5.9n failed!
"

test register-4.9 {the plain run reads past a failed trial measure} -body {
    timecell::measure::parse_figures [trial_log plain $plainLog] clk_q_rise_ps [timecell::measure::trial_measures]
} -result {clk_q_rise_ps 328.153}

test register-4.10 {the plain run fails on its own failed measure} -body {
    set text "${plainLog}Error: measure  rq_high_s  trig(TARG) : out of interval\n .meas tran rq_high_s trig v(rb) val=0.6 td=38.5n fall=1 targ v(q) val=0.6 td=38.5n fall=1 failed!\n"
    string match "failed measure in *rq_high_s*" \
        [expect_fail timecell::measure::parse_figures [trial_log plainfail $text] clk_q_rise_ps [timecell::measure::trial_measures]]
} -result 1

test register-4.11 {a charge in coulombs or a leakage in watts lacks its prefix and fails} -body {
    list [string match "clk_charge_ff = 6.4e-14 in * seems to lack its unit's prefix (ff)" \
            [expect_fail timecell::measure::parse_figures [trial_log coulomb "clk_charge_ff = 6.4e-14\n"] clk_charge_ff]] \
        [string match "leak_q0_nw = 7.4e-10 in * seems to lack its unit's prefix (nw)" \
            [expect_fail timecell::measure::parse_figures [trial_log watt "leak_q0_nw = 7.4e-10\n"] leak_q0_nw]]
} -result {1 1}

# RESET LEVELS
# Q where each RESET_B edge starts must be past 90 % of VDD before the
# reset and within 10 % after it, at VDD = 1.2 V.

set levels {q_before_reset_low_v 1.2 q_after_reset_low_v 0.0
            q_before_reset_high_v 1.2 q_after_reset_high_v 0.0 clk_q_rise_ps 300.0}

test register-4.12 {levels just inside 90 % and 10 % pass and leave the figures} -body {
    set just [dict merge $levels {q_before_reset_low_v 1.081 q_after_reset_low_v 0.119
                                  q_before_reset_high_v 1.081 q_after_reset_high_v 0.119}]
    timecell::measure::settled_resets $just 1.2 plain.log
} -result {clk_q_rise_ps 300.0}

test register-4.13 {Q just short of 90 % where RESET_B falls fails, with CLK high and with CLK low} -body {
    list [expect_fail timecell::measure::settled_resets [dict replace $levels q_before_reset_high_v 1.079] 1.2 plain.log] \
        [expect_fail timecell::measure::settled_resets [dict replace $levels q_before_reset_low_v 1.079] 1.2 plain.log]
} -result {{Q is at 1.079 V where RESET_B falls with CLK high in plain.log, not above 90 % of VDD} {Q is at 1.079 V where RESET_B falls with CLK low in plain.log, not above 90 % of VDD}}

test register-4.14 {Q just over 10 % where RESET_B rises fails} -body {
    list [expect_fail timecell::measure::settled_resets [dict replace $levels q_after_reset_high_v 0.121] 1.2 plain.log] \
        [expect_fail timecell::measure::settled_resets [dict replace $levels q_after_reset_low_v 0.121] 1.2 plain.log]
} -result {{Q is at 0.121 V where RESET_B rises with CLK high in plain.log, not below 10 % of VDD} {Q is at 0.121 V where RESET_B rises with CLK low in plain.log, not below 10 % of VDD}}

test register-4.15 {a missing level fails} -body {
    expect_fail timecell::measure::settled_resets [dict remove $levels q_after_reset_low_v] 1.2 plain.log
} -result {the bench printed no q_after_reset_low_v in plain.log}

# BENCH PARAMETERS

test register-5.1 {the register bench is one, the delay benches are not} -body {
    list [timecell::measure::register_bench [timecell::measure::read_bench $bench]] \
        [timecell::measure::register_bench [timecell::measure::read_bench [file join $projectRoot benches tdc_dly_1.sp]]]
} -result {1 0}

test register-5.2 {a bench with some trial parameters fails naming the rest} -body {
    expect_fail timecell::measure::register_bench {title {.param ts_rise=1n ts_fall=1n} {.param trials=0 tstop=1n}}
} -result {the register bench sets no setup_lo, setup_hi, hold_lo, hold_hi, trial_stop, th_rise, th_fall}

test register-5.3 {parameters are read and set on the one line that sets them} -body {
    set deck "title\n.param a=1 ts_rise=1200p  b=2\n.param tstop=41.5n\n.end"
    set deck [timecell::measure::set_params $deck {ts_rise 5.53e-10 tstop 6e-9}]
    list [timecell::measure::param_value $deck ts_rise] [timecell::measure::param_value $deck tstop] \
        [lindex [split $deck \n] 1]
} -result {5.53e-10 6e-9 {.param a=1 ts_rise=5.53e-10  b=2}}

test register-5.4 {a parameter set nowhere or twice fails} -body {
    list [expect_fail timecell::measure::param_value "t\n.param a=1\n" ts_rise] \
        [expect_fail timecell::measure::set_params "t\n.param ts_rise=1\n.param ts_rise=2\n" {ts_rise 3}]
} -result {{the bench sets ts_rise nowhere} {the bench sets ts_rise 2 times}}

test register-5.5 {SPICE numbers with and without a scale} -body {
    list [timecell::measure::spice_number -200p] [timecell::measure::spice_number 1.2n] \
        [timecell::measure::spice_number 41.5ns] [timecell::measure::spice_number 2meg] \
        [timecell::measure::spice_number 3e-9] [expect_fail timecell::measure::spice_number 1.2x]
} -result {-2e-10 1.2e-9 4.15e-8 2000000.0 3e-9 {'1.2x' is not a number}}

test register-5.6 {the storage list of a kit cell is ours, and a cell without one fails} -body {
    list [file tail [timecell::measure::storage_file sg13g2_dfrbp_1]] \
        [file tail [file dirname [timecell::measure::storage_file dfrbp_dice_1]]] \
        [expect_fail timecell::measure::storage_file nokit_dff]
} -result {sg13g2_dfrbp_1.storage.tcl dfrbp_dice_1 {no storage list for nokit_dff (cells/nokit_dff/storage.tcl or benches/qcrit/nokit_dff.storage.tcl): the leakage registers need it}}

# WHOLE BENCH ON THE STAND-IN REGISTER
# shard register-6.*
# Every figure of the stand-in is known (standins.tcl): CLK-to-Q is the
# line's 150 ps plus the output switch charging 10 fF, ln 2 x 10 ps with
# 1 kohm; the 20-80 % transition is ln 4 x that time constant; the pin
# charges are its capacitors; a toggling cycle raises Q or Q_N once, 10 fF
# x VDD^2, and CLK's 7 fF x VDD^2 counts in every cycle; leakage is VDD^2
# over the leak resistors; setup is the 100 ps line on D and hold its
# negative. The bench's 10 ps largest step moves the stand-in's sharp
# capture by a few ps, so setup and hold are held to 6 ps; a factor of two,
# a swapped edge or a wrong sign is far outside.

proc standin_figures {name args} {
    set netlist [write [file join $::work standin $name.spice] [standin_register dfrbp_dice_1 {*}$args]]
    set deck [timecell::measure::deck [timecell::measure::read_bench $::bench] $::tt [list $netlist]]
    set storage [timecell::storage::load [file join $::projectRoot tests cases measure standin_register.storage.tcl] dfrbp_dice_1]
    timecell::measure::measure_register [file join $::work standin $name] $deck $storage 1.2
}

test register-6.1 {the bench's figures of the stand-in register are its hand-calculated values} -body {
    set v [standin_figures plain]
    set cq [expr {150 + log(2) * 10}]
    list [near [dict get $v clk_q_rise_ps] $cq 1.5] [near [dict get $v clk_q_fall_ps] $cq 1.5] \
        [near [dict get $v q_trans_rise_ps] [expr {log(4) * 10}] 1] [near [dict get $v q_trans_fall_ps] [expr {log(4) * 10}] 1] \
        [near [dict get $v reset_q_clk_low_ps] $cq 1.5] [near [dict get $v reset_q_clk_high_ps] $cq 1.5] \
        [near [dict get $v clk_charge_ff] 7 0.05] [near [dict get $v d_charge_ff] 5 0.05] \
        [near [dict get $v energy_toggle_fj] [expr {(10 + 7) * 1.44}] 0.1] [near [dict get $v energy_const_fj] [expr {7 * 1.44}] 0.05] \
        [near [dict get $v leak_q0_nw] [expr {1.44 / 1.2}] 0.01] [near [dict get $v leak_q1_nw] [expr {1.44 / 1.2 + 1.44 / 2.4}] 0.01] \
        [near [dict get $v setup_rise_ps] 100 6] [near [dict get $v setup_fall_ps] 100 6] \
        [near [dict get $v hold_rise_ps] -100 6] [near [dict get $v hold_fall_ps] -100 6]
} -result {ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok ok}

test register-6.2 {a slower fall is the worse CLK-to-Q, and a slower rise in the other order} -body {
    set fall [standin_figures slowfall rdown 2k]
    set rise [standin_figures slowrise rup 2k]
    list [near [dict get $fall clk_q_fall_ps] [expr {150 + log(2) * 20}] 1.5] \
        [expr {[dict get $fall clk_q_ps] == [dict get $fall clk_q_fall_ps]}] \
        [near [dict get $rise clk_q_rise_ps] [expr {150 + log(2) * 20}] 1.5] \
        [expr {[dict get $rise clk_q_ps] == [dict get $rise clk_q_rise_ps]}]
} -result {ok 1 ok 1}

test register-6.3 {a register that never captures fails the run} -body {
    string match "failed measure in *" [expect_fail standin_figures broken broken 1]
} -result 1

test register-6.4 {a storage list set against the cell fails the leakage state} -body {
    set netlist [write [file join $work standin against.spice] [standin_register dfrbp_dice_1]]
    set deck [timecell::measure::deck [timecell::measure::read_bench $bench] $tt [list $netlist]]
    set against [write [file join $work standin against.tcl] "latches {\n    master {m1 m2}\n    slave {s2 s1}\n}\nin_phase {m2 s1}\nnets {}\n"]
    set storage [timecell::storage::load $against dfrbp_dice_1]
    string match "the leakage register meant to hold Q = 0 reads Q = 1.2 V in *" \
        [expect_fail timecell::measure::measure_register [file join $work standin against] $deck $storage 1.2]
} -result 1

# SECOND METHODS ON THE BUILT CELL
# shard register-7.*
# Against the figures of `timecell measure dfrbp_dice_1 -corner tt`, which
# make measure writes before the unit tests run.

proc measured {} {
    timecell::measure::read_figure_lines [file join $::projectRoot build measure dfrbp_dice_1 tt figures.txt] dfrbp_dice_1
}

proc built_netlist {} {
    set netlist [file join $::projectRoot build extracted dfrbp_dice_1.spice]
    if {![file isfile $netlist]} {
        error "$netlist is missing: run make cells first"
    }
    return $netlist
}

# Two plain runs, 5 ps inside and 5 ps outside each setup and hold found,
# judged by Q's level at 1.1 times the CLK-to-Q after the edge and at the
# end: inside must capture in time, outside must not. A swapped D edge or
# a sign error in the bench or the search puts one of them on the wrong side.
test register-7.1 {5 ps inside the measured setup and hold captures in time, 5 ps outside does not} -body {
    set m [measured]
    set params {}
    foreach {short figure} {sr setup_rise sf setup_fall hr hold_rise hf hold_fall} {
        set time [expr {[dict get $m ${figure}_ps] * 1e-12}]
        dict set params t_${short}_in [expr {$time + 5e-12}]
        dict set params t_${short}_out [expr {$time - 5e-12}]
    }
    dict set params deadline_rise [expr {5e-9 + 1.1 * [dict get $m clk_q_rise_ps] * 1e-12}]
    dict set params deadline_fall [expr {5e-9 + 1.1 * [dict get $m clk_q_fall_ps] * 1e-12}]
    set lines [timecell::measure::read_bench [file join $projectRoot tests cases measure capture_dfrbp.sp]]
    set deck [timecell::measure::set_params [timecell::measure::deck $lines $tt [list [built_netlist]]] $params]
    set wanted {}
    foreach short {sr sf hr hf} {
        foreach side {in out} {
            lappend wanted at_${short}_$side end_${short}_$side
        }
    }
    set v [timecell::measure::parse_figures [timecell::measure::simulate [file join $work capture] $deck] $wanted]
    set result {}
    foreach {short rises} {sr 1 sf 0 hr 0 hf 1} {
        foreach side {in out} {
            set at [dict get $v at_${short}_$side]
            set end [dict get $v end_${short}_$side]
            set captured [expr {$rises ? $at > 0.6 && $end > 1.08 : $at < 0.6 && $end < 0.12}]
            lappend result $short-$side-$captured
        }
    }
    set result
} -result {sr-in-1 sr-out-0 sf-in-1 sf-out-0 hr-in-1 hr-out-0 hf-in-1 hf-out-0}

# The bench holds the storage nodes with .ic and reads the supplies 0.5 ns
# later; a DC operating point with .nodeset is the second method.
test register-7.2 {leakage agrees with the operating point of the registers set by .nodeset} -body {
    set m [measured]
    set storage [timecell::storage::read dfrbp_dice_1]
    set nodesets {}
    foreach line [timecell::measure::leakage_ics $storage 1.2] {
        lappend nodesets [string map {.ic .nodeset} $line]
    }
    set lines [timecell::measure::read_bench [file join $projectRoot tests cases measure leakage_dfrbp.sp]]
    set deck [timecell::measure::add_lines [timecell::measure::deck $lines $tt [list [built_netlist]]] $nodesets]
    set log [timecell::measure::simulate [file join $work leakage] $deck]
    set values {}
    foreach line [split [timecell::read_file $log] \n] {
        if {[regexp {^\s*(i\(vlk[01]\)|v\(qlk[01]\))\s*=\s*(\S+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    list [expr {[dict get $values v(qlk0)] < 0.12}] [expr {[dict get $values v(qlk1)] > 1.08}] \
        [near [dict get $m leak_q0_nw] [expr {-[dict get $values i(vlk0)] * 1.2e9}] [expr {0.03 * [dict get $m leak_q0_nw]}]] \
        [near [dict get $m leak_q1_nw] [expr {-[dict get $values i(vlk1)] * 1.2e9}] [expr {0.03 * [dict get $m leak_q1_nw]}]]
} -result {1 1 ok ok}

test register-7.3 {a missing or garbled figures file fails} -body {
    set garbled [write [file join $work figures.txt] "dfrbp_dice_1 setup_rise_ps 55x3\n"]
    list [string match "figures file * is missing: run timecell measure first" \
            [expect_fail timecell::measure::read_figure_lines [file join $work none.txt] dfrbp_dice_1]] \
        [string match "garbled line in *" [expect_fail timecell::measure::read_figure_lines $garbled dfrbp_dice_1]]
} -result {1 1}

# The plain run at ss with measures of its own: Q where each RESET_B edge
# of the main register crosses 90 % falling, read apart from the bench's
# figures. A reset that starts while Q still rises from its capture gives a
# RESET_B-to-Q that no settled register has.
test register-7.4 {Q stands past 90 % of VDD when RESET_B falls, at ss} -body {
    set ss [timecell::measure::corner $limits ss]
    set vdd [dict get $ss vdd]
    set storage [timecell::storage::read dfrbp_dice_1]
    set deck [timecell::measure::deck [timecell::measure::read_bench $bench] $ss [list [built_netlist]]]
    set deck [timecell::measure::set_params $deck {trials 0}]
    set added [timecell::measure::leakage_ics $storage $vdd]
    foreach count {1 2} {
        lappend added ".meas tran q_at_reset_$count find v(q) when v(rb)=[expr {0.9 * $vdd}] fall=$count"
    }
    set log [timecell::measure::simulate [file join $work reset_ss] [timecell::measure::add_lines $deck $added]]
    set v [timecell::measure::parse_figures $log {q_at_reset_1 q_at_reset_2} [timecell::measure::trial_measures]]
    lmap count {1 2} {
        set level [dict get $v q_at_reset_$count]
        expr {$level >= 0.9 * $vdd ? "reset$count-settled" : "reset$count-at-[format %.3f [expr {$level / $vdd}]]-vdd"}
    }
} -result {reset1-settled reset2-settled}

cleanupTests
