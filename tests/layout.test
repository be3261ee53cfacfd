source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [scratch layout]
timecell::load_rules
set limits [guard::finger_limits]

proc write_sizes {name text} {
    set file [file join $::work $name.tcl]
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
    return $file
}

# Every device of a cell at one NMOS and one PMOS finger width, keeping the
# committed finger counts and lengths. Varactors are PMOS, so they take the
# PMOS width too.
proc sizes_at {cell nmos pmos} {
    set sizes [timecell::sizes::read [timecell::path sizes $cell.tcl]]
    set text ""
    dict for {instance entry} $sizes {
        set ng [dict get $entry ng]
        set finger [expr {[string match MN* $instance] ? $nmos : $pmos}]
        append text "$instance {w [format %.3f [expr {$finger * $ng}]] l [dict get $entry l] ng $ng}\n"
    }
    return [write_sizes ${cell}_[string map {. p} $nmos]_[string map {. p} $pmos] $text]
}

proc build_cell {cell sizes root} {
    lassign [timecell_cli netlist $cell -sizes $sizes -build $root] code output
    if {$code} {
        return "netlist: $output"
    }
    lassign [timecell_cli layout $cell -sizes $sizes -build $root] code output
    if {$code} {
        return "layout: $output"
    }
    return ok
}

proc lef_width {root cell} {
    dict get [timecell::layout::read_abstract [file join $root layout $cell.lef] $cell] width
}

# The committed sizes of a cell with some entries replaced or, given as "", left out.
proc sizes_with {name cell changes} {
    set sizes [timecell::sizes::read [timecell::path sizes $cell.tcl]]
    set text ""
    dict for {instance entry} [dict merge $sizes $changes] {
        if {$entry ne ""} {
            append text "$instance {$entry}\n"
        }
    }
    return [write_sizes $name $text]
}

# A copy of the project's sources with one layout script replaced, for
# scripts that the committed cells do not have.
proc project_with_script {name cell script} {
    set root [file join $::work $name]
    file delete -force $root
    file mkdir $root
    foreach part {bin lib tech rules signoff sizes cells} {
        file copy [timecell::path $part] [file join $root $part]
    }
    set channel [open [file join $root cells $cell layout.tcl] w]
    puts -nonewline $channel $script
    close $channel
    return $root
}

# COMMANDS AND BAD INPUT
test layout-1.1 {an unknown cell fails and names it} -body {
    lassign [timecell_cli layout nosuchcell] code output
    list $code [string match "*unknown cell 'nosuchcell'*" $output]
} -result {1 1}

test layout-1.2 {a planned cell that is not drawn yet fails plainly} -body {
    lassign [timecell_cli layout tdc_dly_2] code output
    list $code [string match "*'tdc_dly_2' is not built yet*" $output]
} -result {1 1}

test layout-1.3 {a missing sizes file fails and names it} -body {
    lassign [timecell_cli layout inv_gr_4 -sizes [file join $work absent.tcl] -build $work/b13] code output
    list $code [string match "*absent.tcl is missing*" $output]
} -result {1 1}

test layout-1.4 {a sizes file that is no dict fails} -body {
    set file [write_sizes garbled "MN1 {w 2.7 l 0.13 ng 6}\nMP1"]
    lassign [timecell_cli layout inv_gr_4 -sizes $file -build $work/b14] code output
    list $code [string match "*garbled.tcl is not a Tcl dict*" $output]
} -result {1 1}

test layout-1.5 {an entry without ng fails} -body {
    set file [write_sizes nong "MN1 {w 2.7 l 0.13}\nMP1 {w 4.38 l 0.13 ng 6}\n"]
    lassign [timecell_cli layout inv_gr_4 -sizes $file -build $work/b15] code output
    list $code [string match "*MN1 needs exactly w, l and ng*" $output]
} -result {1 1}

test layout-1.6 {a width that is no number fails} -body {
    set file [write_sizes word "MN1 {w wide l 0.13 ng 6}\nMP1 {w 4.38 l 0.13 ng 6}\n"]
    lassign [timecell_cli layout inv_gr_4 -sizes $file -build $work/b16] code output
    list $code [string match "*MN1 w 'wide' is not a positive number*" $output]
} -result {1 1}

test layout-1.7 {a finger off the 5 nm grid fails} -body {
    set file [write_sizes offgrid "MN1 {w 2.701 l 0.13 ng 6}\nMP1 {w 4.38 l 0.13 ng 6}\n"]
    lassign [timecell_cli layout inv_gr_4 -sizes $file -build $work/b17] code output
    list $code [string match "*MN1 finger width * off the 5 nm grid*" $output]
} -result {1 1}

test layout-1.8 {an unknown command fails, and a later one says it is not built yet} -body {
    lassign [timecell_cli frobnicate] first firstOutput
    lassign [timecell_cli loop dfrbp_dice_1] second secondOutput
    list $first [string match "*unknown command 'frobnicate'*" $firstOutput] \
        $second [string match "*'loop' is not built yet*" $secondOutput]
} -result {2 1 2 1}

test layout-1.9 {a kit root without ihp-sg13g2 fails and names the kit} -body {
    file mkdir [file join $work kits nokit]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $work kits]
    try {
        lassign [timecell_cli layout inv_gr_4 -build $work/b19] code output
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    list $code [string match "*has no ihp-sg13g2 kit*" $output]
} -result {1 1}

test layout-1.10 {Magic missing from PATH fails and names it} -body {
    set bin [file join $work bin]
    file mkdir $bin
    file link -symbolic [file join $bin tclsh] [info nameofexecutable]
    set saved $::env(PATH)
    set ::env(PATH) $bin
    try {
        set status [catch {exec [file join $bin tclsh] [timecell::path bin timecell] layout inv_gr_4 -build $work/b110 2>@1} output]
    } finally {
        set ::env(PATH) $saved
    }
    list $status [string match "*missing tool: magic*" $output]
} -result {1 1}

test layout-1.11 {a failed layout leaves no GDS, LEF or .mag behind} -body {
    set root [file join $work b111]
    set first [build_cell inv_gr_4 [timecell::path sizes inv_gr_4.tcl] $root]
    set file [write_sizes toowide "MN1 {w 6.0 l 0.13 ng 6}\nMP1 {w 4.38 l 0.13 ng 6}\n"]
    lassign [timecell_cli layout inv_gr_4 -sizes $file -build $root] code output
    set left {}
    foreach suffix {gds lef mag} {
        if {[file exists [file join $root layout inv_gr_4.$suffix]]} {
            lappend left $suffix
        }
    }
    list $first $code $left
} -result {ok 1 {}}

# FINGER LIMITS
test layout-2.1 {an NMOS finger one step past the largest fails with a plain message} -body {
    set nmos [expr {[dict get $limits nmos_max] + 0.005}]
    set file [sizes_at inv_gr_4 $nmos $guard::finger_min]
    lassign [timecell_cli layout inv_gr_4 -sizes $file -build $work/b21] code output
    list $code [string match "*NMOS finger * too wide for the row*" $output]
} -result {1 1}

test layout-2.2 {a PMOS finger one step past the largest fails with a plain message} -body {
    set pmos [expr {[dict get $limits pmos_max] + 0.005}]
    set file [sizes_at inv_gr_4 $guard::finger_min $pmos]
    lassign [timecell_cli layout inv_gr_4 -sizes $file -build $work/b22] code output
    list $code [string match "*PMOS finger * does not fit*" $output]
} -result {1 1}

test layout-2.3 {a finger under one contact row fails} -body {
    set file [sizes_at inv_gr_4 [expr {$guard::finger_min - 0.005}] 0.5]
    lassign [timecell_cli layout inv_gr_4 -sizes $file -build $work/b23] code output
    list $code [string match "*under the * of one contact row*" $output]
} -result {1 1}

test layout-2.4 {the largest sum of fingers holds at both ends of the NMOS range} -body {
    set sum [dict get $limits sum_max]
    set nmos [dict get $limits nmos_max]
    set pmos [dict get $limits pmos_max]
    list [catch {guard::stack $nmos [expr {$sum - $nmos}]}] \
        [catch {guard::stack [expr {$sum - $pmos}] $pmos}] \
        [catch {guard::stack $nmos [expr {$sum - $nmos + 0.005}]}] \
        [catch {guard::stack [expr {$sum - $pmos + 0.005}] $pmos}]
} -result {0 0 1 1}

# Each cell at its largest fingers passes the guard deck and signoff's drc and lvs.
# Each cell runs as a job of its own in tests/all.tcl. A cell drawn in columns
# has tie contacts on its inner ring sides, which take some of the row.
# shard layout-3.inv_gr_4.*
# shard layout-3.tdc_dly_1.*
# shard layout-3.dco_stage_1.*
# shard layout-3.dfrbp_dice_1.*
set tieLimits [guard::finger_limits 1]
foreach cell {inv_gr_4 tdc_dly_1 dco_stage_1 dfrbp_dice_1} {
    foreach end {nmos pmos} {
        test layout-3.$cell.$end "$cell with its widest $end fingers is clean" -body {
            set cellLimits [expr {$cell eq "dfrbp_dice_1" ? $tieLimits : $limits}]
            set sum [dict get $cellLimits sum_max]
            if {$end eq "nmos"} {
                set nmos [dict get $cellLimits nmos_max]
                set pmos [expr {$sum - $nmos}]
            } else {
                set pmos [dict get $cellLimits pmos_max]
                set nmos [expr {$sum - $pmos}]
            }
            set root [file join $work largest_${cell}_$end]
            set built [build_cell $cell [sizes_at $cell $nmos $pmos] $root]
            lassign [timecell_cli check $cell -build $root] code output
            list $built $code [string match "*guard rules, drc and lvs pass*" $output]
        } -result {ok 0 1}
    }
}

# ABSTRACT
test layout-4.1 {one more finger widens the abstract by whole sites} -body {
    set six [write_sizes six "MN1 {w 2.70 l 0.13 ng 6}\nMP1 {w 4.38 l 0.13 ng 6}\n"]
    set seven [write_sizes seven "MN1 {w 3.15 l 0.13 ng 7}\nMP1 {w 5.11 l 0.13 ng 7}\n"]
    set first [build_cell inv_gr_4 $six [file join $work six]]
    set second [build_cell inv_gr_4 $seven [file join $work seven]]
    set before [lef_width [file join $work six] inv_gr_4]
    set after [lef_width [file join $work seven] inv_gr_4]
    set sites [expr {($after - $before) / $row::site}]
    list $first $second [expr {round($sites) >= 1}] [expr {abs($sites - round($sites)) < 1e-6}]
} -result {ok ok 1 1}

test layout-4.2 {an abstract off the site grid is refused} -body {
    set lef [file join $work offsite.lef]
    set channel [open $lef w]
    puts $channel "MACRO offsite\n  SIZE 1.000 BY 3.780 ;\nEND offsite"
    close $channel
    expect_fail timecell::layout::read_abstract $lef offsite
} -result "abstract [file join $work offsite.lef] is 1.000 um wide, not a whole number of sites"

test layout-4.3 {a rebuilt layout is the same file} -body {
    set sizes [timecell::path sizes tdc_dly_1.tcl]
    set first [build_cell tdc_dly_1 $sizes [file join $work again1]]
    set second [build_cell tdc_dly_1 $sizes [file join $work again2]]
    set one [timecell::read_file [file join $work again1 layout tdc_dly_1.gds]]
    set two [timecell::read_file [file join $work again2 layout tdc_dly_1.gds]]
    list $first $second [expr {$one eq $two}]
} -result {ok ok 1}

test layout-4.4 {a GDS with a broken record is refused, not passed on} -body {
    set gds [file join $work broken.gds]
    set channel [open $gds wb]
    puts -nonewline $channel [binary format Scc 40 1 2]
    close $channel
    expect_fail timecell::layout::clear_dates $gds
} -result "GDS [file join $work broken.gds] has a broken record at byte 0"

# NETLIST
test layout-5.1 {the netlist carries the sizes of the file given} -body {
    set file [write_sizes net "MN1 {w 2.25 l 0.13 ng 5}\nMP1 {w 3.50 l 0.15 ng 5}\n"]
    set root [file join $work net]
    lassign [timecell_cli netlist inv_gr_4 -sizes $file -build $root] code output
    set cdl [timecell::read_file [file join $root cdl inv_gr_4.cdl]]
    list $code [regexp {MMN1 Y A VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=5} $cdl] \
        [regexp {MMP1 Y A VDD VDD sg13_lv_pmos w=3\.50?u l=0\.15u ng=5} $cdl]
} -result {0 1 1}

test layout-5.2 {a sizes file naming an instance the schematic lacks fails} -body {
    set file [write_sizes extra "MN1 {w 2.7 l 0.13 ng 6}\nMP1 {w 4.38 l 0.13 ng 6}\nMN9 {w 1 l 0.13 ng 1}\n"]
    lassign [timecell_cli netlist inv_gr_4 -sizes $file -build $work/b52] code output
    list $code [string match "*names MN9, which inv_gr_4's schematic lacks*" $output] \
        [file exists [file join $work b52 cdl inv_gr_4.cdl]]
} -result {1 1 0}

test layout-5.3 {a sizes file missing an instance of the schematic fails} -body {
    set file [write_sizes short "MN1 {w 2.7 l 0.13 ng 6}\n"]
    lassign [timecell_cli netlist inv_gr_4 -sizes $file -build $work/b53] code output
    list $code [expr {[string match "*MP1*" $output] && $code != 0}]
} -result {1 1}

test layout-5.4 {a dfrbp_dice_1 device that the sizes file lacks fails in one line that names it} -body {
    set file [sizes_with no_mpws3b dfrbp_dice_1 {MPWS3B ""}]
    lassign [timecell_cli netlist dfrbp_dice_1 -sizes $file -build $work/b54] code output
    set lines [split [string trim $output] \n]
    list $code [llength $lines] \
        [string match "timecell: instance MPWS3B of dfrbp_dice_1 has no entry in *no_mpws3b.tcl" [lindex $lines 0]] \
        [file exists [file join $work b54 cdl dfrbp_dice_1.cdl]]
} -result {1 1 1 0}

test layout-5.5 {the netlist of dfrbp_dice_1 has the symbol's port order and 104 devices} -body {
    lassign [timecell_cli netlist dfrbp_dice_1 -build $work/b55] code output
    set cdl [timecell::read_file [file join $work b55 cdl dfrbp_dice_1.cdl]]
    set ports [lrange [lindex [regexp -inline -line {^\.subckt\s.*$} $cdl] 0] 2 end]
    list $code $ports [regexp -all -line {^M\S+\s} $cdl]
} -result {0 {CLK D RESET_B Q Q_N VDD VSS} 104}

# CHECK
test layout-6.1 {check refuses a cell that the configuration does not list} -body {
    expect_fail timecell::check::narrowed_config tdc_dly_2
} -result {tdc_dly_2 is not in the library of signoff/timecell.toml}

test layout-6.2 {the narrowed configuration keeps one cell and its own table} -body {
    set text [timecell::check::narrowed_config tdc_dly_1]
    list [regexp -line {^cells = \["tdc_dly_1"\]$} $text] [regexp {name = "inv_gr_4"} $text] \
        [regexp {name = "tdc_dly_1"} $text] [regexp {\[\[fault\]\]} $text]
} -result {1 0 1 0}

test layout-6.3 {guard on a missing layout fails and names the file} -body {
    lassign [timecell_cli guard inv_gr_4 -build $work/empty] code output
    list $code [string match "*no layout for inv_gr_4*" $output]
} -result {1 1}

# VARACTOR COLUMNS
# shard layout-7.*
test layout-7.1 {a varactor finger one step past the PMOS limit fails and names the varactor} -body {
    set finger [expr {[dict get $limits pmos_max] + 0.005}]
    set file [sizes_with varactor_wide dco_stage_1 [list MV2 "w [format %.3f [expr {4 * $finger}]] l 0.35 ng 4"]]
    lassign [timecell_cli layout dco_stage_1 -sizes $file -build $work/b71] code output
    list $code [string match "*PMOS finger $finger um does not fit beside an NMOS finger of 0.37 um*widest PMOS MV2)*" $output]
} -result {1 1}

test layout-7.2 {an inverter PMOS wider than the varactors is the one named} -body {
    set finger [expr {[dict get $limits pmos_max] + 0.005}]
    set file [sizes_with inverter_wide dco_stage_1 [list MP1 "w [format %.3f [expr {2 * $finger}]] l 0.13 ng 2"]]
    lassign [timecell_cli layout dco_stage_1 -sizes $file -build $work/b72] code output
    list $code [string match "*does not fit*widest PMOS MP1)*" $output]
} -result {1 1}

test layout-7.3 {a varactor that the sizes file lacks fails in one line that names it} -body {
    set file [sizes_with no_mv1 dco_stage_1 {MV1 ""}]
    lassign [timecell_cli layout dco_stage_1 -sizes $file -build $work/b73] code output
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    list $code [llength $lines] [string match "timecell: *sizes file has no entry for MV1 *" [lindex $lines 0]]
} -result {1 1 1}

test layout-7.4 {a varactor finger under one contact row fails and names it, though it is not the widest} -body {
    set file [sizes_with varactor_narrow dco_stage_1 {MV0 "w 0.295 l 0.35 ng 1"}]
    lassign [timecell_cli layout dco_stage_1 -sizes $file -build $work/b74] code output
    list $code [string match "*MV0 finger 0.295 um is under the 0.30 um of one contact row*" $output]
} -result {1 1}

test layout-7.5 {one more MV2 finger redraws the cell wider by whole sites} -body {
    set four [file join $work four_fingers]
    set five [file join $work five_fingers]
    set first [build_cell dco_stage_1 [timecell::path sizes dco_stage_1.tcl] $four]
    set second [build_cell dco_stage_1 [sizes_with five_fingers dco_stage_1 {MV2 "w 3.50 l 0.35 ng 5"}] $five]
    set sites [expr {([lef_width $five dco_stage_1] - [lef_width $four dco_stage_1]) / $row::site}]
    list $first $second [expr {round($sites) >= 1}] [expr {abs($sites - round($sites)) < 1e-6}]
} -result {ok ok 1 1}

test layout-7.6 {with one more MV2 finger the cell is still clean} -body {
    set root [file join $work five_fingers]
    if {![file isfile [file join $root layout dco_stage_1.gds]]} {
        build_cell dco_stage_1 [sizes_with five_fingers dco_stage_1 {MV2 "w 3.50 l 0.35 ng 5"}] $root
    }
    lassign [timecell_cli check dco_stage_1 -build $root] code output
    list $code [string match "*guard rules, drc and lvs pass*" $output]
} -result {0 1}

test layout-7.7 {a varactor list that is not pairs of instance and net fails} -body {
    set root [project_with_script odd_pairs dco_stage_1 "tc::begin dco_stage_1 \$sizes\ntc::stages {\n    {input A output Y nmos MN1 pmos MP1}\n    {gate Y varactors {MV0 T0 MV1}}\n}\n"]
    set status [catch {exec tclsh [file join $root bin timecell] layout dco_stage_1 -build [file join $root build] 2>@1} output]
    list $status [string match "*needs a gate net and pairs of instance and net*" $output]
} -result {1 1}

test layout-7.8 {a bus that would cross a trim strip fails and names the strip} -body {
    set root [project_with_script crossing dco_stage_1 "tc::begin dco_stage_1 \$sizes\ntc::stages {\n    {gate Y varactors {MV0 T0 MV1 T1 MV2 T2}}\n    {input A output Y nmos MN1 pmos MP1}\n}\n"]
    set status [catch {exec tclsh [file join $root bin timecell] layout dco_stage_1 -build [file join $root build] 2>@1} output]
    list $status [string match "*bus Y would cross the T0 strip of MV0*" $output]
} -result {1 1}

# COLUMNS OF CHAINS
# shard layout-8.*

# A copy of the project whose dfrbp_dice_1 script is edited, with the
# netlist built, ready for a layout run.
proc dice_project {name edit {storage ""}} {
    set script [timecell::read_file [timecell::path cells dfrbp_dice_1 layout.tcl]]
    set root [project_with_script $name dfrbp_dice_1 [{*}$edit $script]]
    if {$storage ne ""} {
        set channel [open [file join $root cells dfrbp_dice_1 storage.tcl] w]
        puts -nonewline $channel $storage
        close $channel
    }
    exec tclsh [file join $root bin timecell] netlist dfrbp_dice_1 -build [file join $root build]
    return $root
}

proc dice_layout {root} {
    set status [catch {exec tclsh [file join $root bin timecell] layout dfrbp_dice_1 -build [file join $root build] 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [llength $lines] [lindex $lines 0]]
}

test layout-8.1 {an NMOS finger one step past the tie rings' limit fails} -body {
    set nmos [expr {[dict get $tieLimits nmos_max] + 0.005}]
    set root [file join $work dice_wide_nmos]
    set built [build_cell dfrbp_dice_1 [sizes_at dfrbp_dice_1 $nmos $guard::finger_min] $root]
    list [string match "layout: *NMOS finger [format %.3f $nmos] um is too wide for the row*" $built]
} -result {1}

test layout-8.2 {a PMOS finger one step past the tie rings' limit fails, though the plain rings hold it} -body {
    set pmos [expr {[dict get $tieLimits pmos_max] + 0.005}]
    set root [file join $work dice_wide_pmos]
    set built [build_cell dfrbp_dice_1 [sizes_at dfrbp_dice_1 $guard::finger_min $pmos] $root]
    list [expr {$pmos <= [dict get $limits pmos_max]}] [string match "layout: *PMOS finger * does not fit*" $built]
} -result {1 1}

test layout-8.3 {a net that the schematic lacks fails in one line that names it} -body {
    set root [dice_project stray_net {apply {{text} {string map {"nwm1 {MNWM1B dn1}" "nwm1 {MNWM1B dnx}"} $text}}}]
    lassign [dice_layout $root] status lines first
    list $status $lines [string match "timecell: *net dnx is not in the schematic*" $first]
} -result {1 1 1}

test layout-8.4 {a storage node that the schematic lacks fails in one line that names it} -body {
    set storage [string map {"master {m1 m2 m3 m4}" "master {m1 m2 m3 m9}"} [timecell::read_file [timecell::path cells dfrbp_dice_1 storage.tcl]]]
    set root [dice_project stray_node {apply {{text} {set text}}} $storage]
    lassign [dice_layout $root] status lines first
    list $status $lines [string match "timecell: *m9*" $first] [file exists [file join $root build layout dfrbp_dice_1.nodes]]
} -result {1 1 1 0}

test layout-8.5 {Metal2 that would leave the cell fails in one line that names the net} -body {
    set root [dice_project metal2_out {apply {{text} {
        string map {"tc::pin CLK input" "tc::metal2 m1 -0.200 1.000 0.600 1.200\ntc::pin CLK input"} $text
    }}}]
    lassign [dice_layout $root] status lines first
    list $status $lines [string match "timecell: *Metal2 of m1 from (-0.200, 1.000) to (0.600, 1.200) leaves the cell*" $first]
} -result {1 1 1}

test layout-8.6 {a chain with gates on three nets fails and says why} -body {
    set root [dice_project three_nets {apply {{text} {
        string map {"{nmos {m1 {MNM1 m2} VSS}}" "{nmos {m1 {MNM1 m2} VSS {MNRM1 rm1} m1 {MNCM1 CLK} ckm1}}"} $text
    }}}]
    lassign [dice_layout $root] status lines first
    list $status $lines [string match "*gates on more than two nets (m2, rm1, CLK)*" $first]
} -result {1 1 1}

test layout-8.7 {an instance listed with fewer fingers than the sizes give fails} -body {
    set root [dice_project two_of_three {apply {{text} {
        string map {"{nmos {VSS {MNQ s1} Q} pmos {VDD {MPQ s1} Q}}"
                    "{nmos {VSS {MNQ s1} Q {MNQ s1} VSS} pmos {VDD {MPQ s1} Q}}"} $text
    }}}]
    set sizes [file join $root sizes dfrbp_dice_1.tcl]
    set text [string map {"MNQ {w 0.72 l 0.13 ng 2}" "MNQ {w 1.08 l 0.13 ng 3}"} [timecell::read_file $sizes]]
    set channel [open $sizes w]
    puts -nonewline $channel $text
    close $channel
    exec tclsh [file join $root bin timecell] netlist dfrbp_dice_1 -build [file join $root build]
    lassign [dice_layout $root] status lines first
    list $status $lines [string match "*MNQ has ng 3 in the sizes file and 2 fingers in the layout*" $first]
} -result {1 1 1}

test layout-8.11 {one more finger of each Q inverter device redraws dfrbp_dice_1 wider by whole sites} -body {
    set root [file join $work dice_three_fingers]
    set sizes [sizes_with dice_three_fingers dfrbp_dice_1 {MNQ "w 1.08 l 0.13 ng 3" MPQ "w 1.68 l 0.13 ng 3"}]
    set built [build_cell dfrbp_dice_1 $sizes $root]
    set before [file join $work dice_again1]
    if {![file isfile [file join $before layout dfrbp_dice_1.lef]]} {
        build_cell dfrbp_dice_1 [timecell::path sizes dfrbp_dice_1.tcl] $before
    }
    set sites [expr {([lef_width $root dfrbp_dice_1] - [lef_width $before dfrbp_dice_1]) / $row::site}]
    list $built [expr {round($sites) >= 1}] [expr {abs($sites - round($sites)) < 1e-6}]
} -result {ok 1 1}

test layout-8.12 {an even finger count in the middle of a chain fails and says to list the fingers} -body {
    set root [dice_project middle_pair {apply {{text} {
        string map {"{nmos {VSS {MNQ s1} Q} pmos {VDD {MPQ s1} Q}}"
                    "{nmos {Q_N {MNQN s4} VSS {MNQ s1} Q {MNQN s4} Q_N} pmos {VDD {MPQ s1} Q}}"
                    "{nmos {VSS {MNQN s4} Q_N} pmos {VDD {MPQN s4} Q_N}}" "{pmos {VDD {MPQN s4} Q_N}}"} $text
    }}}]
    lassign [dice_layout $root] status lines first
    list $status $lines [string match "*MNQ has 2 fingers, which end on the wrong net in the middle of a chain*" $first]
} -result {1 1 1}

test layout-8.8 {a rebuilt dfrbp_dice_1 is the same GDS and the same node file} -body {
    set sizes [timecell::path sizes dfrbp_dice_1.tcl]
    set first [build_cell dfrbp_dice_1 $sizes [file join $work dice_again1]]
    set second [build_cell dfrbp_dice_1 $sizes [file join $work dice_again2]]
    set same {}
    foreach suffix {gds nodes lef} {
        set one [timecell::read_file [file join $work dice_again1 layout dfrbp_dice_1.$suffix]]
        set two [timecell::read_file [file join $work dice_again2 layout dfrbp_dice_1.$suffix]]
        lappend same [expr {$one eq $two}]
    }
    list $first $second $same
} -result {ok ok {1 1 1}}

test layout-8.9 {the node file has every storage node and the six pairs of each latch, four kind combinations each} -body {
    set root [file join $work dice_again1]
    if {![file isfile [file join $root layout dfrbp_dice_1.nodes]]} {
        build_cell dfrbp_dice_1 [timecell::path sizes dfrbp_dice_1.tcl] $root
    }
    set nodes {}
    set pairs {}
    set combinations 0
    foreach line [split [timecell::read_file [file join $root layout dfrbp_dice_1.nodes]] \n] {
        if {[regexp {^node (\S+) (\S+) } $line -> latch node]} {
            lappend nodes $node
        } elseif {[regexp {^pair (\S+) (\S+) (\S+) } $line -> latch first second]} {
            lappend pairs $first,$second
            incr combinations
        }
    }
    list [lsort -unique $nodes] [llength [lsort -unique $pairs]] $combinations
} -result {{m1 m2 m3 m4 s1 s2 s3 s4} 12 48}

test layout-8.10 {the abstract has the cell's pins on Metal1 alone and keeps Metal2 as an obstruction} -body {
    set root [file join $work dice_again1]
    if {![file isfile [file join $root layout dfrbp_dice_1.lef]]} {
        build_cell dfrbp_dice_1 [timecell::path sizes dfrbp_dice_1.tcl] $root
    }
    set lef [file join $root layout dfrbp_dice_1.lef]
    set text [timecell::read_file $lef]
    set obstruction [expr {[regexp {OBS(.*?)END} $text -> body] && [regexp {LAYER Metal2} $body]}]
    set pinLayers {}
    foreach {match pin} [regexp -all -inline {PIN .*?END \S+} $text] {
        lappend pinLayers {*}[regexp -all -inline {LAYER \S+} $match]
    }
    list [lsort [dict get [timecell::layout::read_abstract $lef dfrbp_dice_1] pins]] $obstruction [lsort -unique $pinLayers]
} -result {{CLK D Q Q_N RESET_B VDD VSS} 1 {{LAYER Metal1}}}

test layout-8.13 {a failed layout of dfrbp_dice_1 leaves no node file behind} -body {
    set root [file join $work dice_failed]
    set first [build_cell dfrbp_dice_1 [timecell::path sizes dfrbp_dice_1.tcl] $root]
    set before [file exists [file join $root layout dfrbp_dice_1.nodes]]
    set wide [sizes_at dfrbp_dice_1 [expr {[dict get $tieLimits nmos_max] + 0.005}] $guard::finger_min]
    lassign [timecell_cli layout dfrbp_dice_1 -sizes $wide -build $root] code output
    set left {}
    foreach suffix {gds lef mag nodes} {
        if {[file exists [file join $root layout dfrbp_dice_1.$suffix]]} {
            lappend left $suffix
        }
    }
    list $first $before $code $left
} -result {ok 1 1 {}}

cleanupTests
