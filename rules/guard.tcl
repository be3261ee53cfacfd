namespace eval guard {
    # PROJECT RULES
    variable ring_width 0.25        ;# GR.3, least ring Activ width
    variable contact_reach 2.0      ;# GR.4, farthest ring point from a tie contact
    variable np_space 1.2           ;# GR.5, n+ to p+ source/drain Activ

    # KIT RULES THE LAYOUT STACKS UP
    variable act_a 0.15             ;# Act.a
    variable act_b 0.21             ;# Act.b
    variable gat_a 0.13             ;# Gat.a
    variable gat_c 0.18             ;# Gat.c, endcap
    variable gat_d 0.07             ;# Gat.d, GatPoly to Activ
    variable cnt_a 0.16             ;# Cnt.a
    variable cnt_c 0.07             ;# Cnt.c, Activ around Cont
    variable cnt_d 0.07             ;# Cnt.d, GatPoly around Cont
    variable cnt_e 0.14             ;# Cnt.e, Cont on GatPoly to Activ
    variable cnt_f 0.11             ;# Cnt.f, Cont on Activ to GatPoly
    variable m1_a 0.16              ;# M1.a
    variable m1_b 0.18              ;# M1.b
    variable m1_c1 0.05             ;# M1.c1, endcap around Cont
    variable nw_e 0.24              ;# NW.e, NWell around an n+ tie
    variable nw_f 0.24              ;# NW.f, NWell to a p+ tie
    variable nw_c 0.31              ;# NW.c, NWell around p+ Activ
    variable psd_a 0.31             ;# pSD.a
    variable psd_b 0.31             ;# pSD.b, space or notch
    variable psd_c1 0.03            ;# pSD.c1, pSD around a p+ tie
    variable psd_d 0.18             ;# pSD.d, pSD to n+ Activ in PWell
    variable psd_d1 0.03            ;# pSD.d1, pSD to n+ Activ in NWell
    variable psd_i 0.30             ;# pSD.i, pSD around a PFET gate
    variable psd_j 0.30             ;# pSD.j, pSD to an NFET gate
    variable finger_min 0.30        ;# one contact row: Cnt.a + 2 Cnt.c
    variable tie_width 0.30         ;# ring side that carries tie contacts: Cnt.a + 2 Cnt.c
}

# Rounds up to the 5 nm grid.
proc guard::grid {value} {
    return [expr {ceil($value * 200.0 - 1e-6) / 200.0}]
}

# The vertical stack of a ringed cell for its widest NMOS and PMOS fingers (um).
# With ties, the ring sides in the middle band are wide enough to take tie
# contacts. Needs tech/row.tcl. Fails when the fingers do not fit the row.
proc guard::stack {nmos pmos {ties 0}} {
    variable ring_width
    variable tie_width
    set inner [expr {$ties ? $tie_width : $ring_width}]
    foreach name {gat_d psd_b psd_c1 psd_d1 psd_i psd_j nw_e nw_f finger_min} {
        variable $name
    }
    foreach name {height tap_height nwell_side_bottom_min nwell_bottom_max nwell_side_reach
                  nwell_side_reach_min psd_side_bottom_min psd_core_overhang} {
        upvar #0 row::$name $name
    }

    foreach {kind width} [list NMOS $nmos PMOS $pmos] {
        if {$width < $finger_min - 1e-9} {
            error "$kind finger $width um is under the $finger_min um of one contact row"
        }
    }

    set tapTop [expr {$tap_height / 2.0}]
    set vddTapBottom [expr {$height - $tap_height / 2.0}]

    # p+ ring around the NMOS
    set nmosBottom [grid [expr {$tapTop + $psd_c1 + $psd_j}]]
    set nmosTop [grid [expr {$nmosBottom + $nmos}]]
    set ringTop [grid [expr {$nmosTop + $psd_j + $psd_c1 + $inner}]]

    # Near the sides the ring stays NW.f below a neighbour's NWell and
    # pSD.b below a neighbour's pSD, both of which reach into the cell.
    # Higher up the ring steps in (the ledge).
    set edgeTop [grid [expr {min($nwell_side_bottom_min - $nw_f, $psd_side_bottom_min - $psd_b - $psd_c1)}]]
    set ledge [expr {$ringTop > $edgeTop + 1e-9}]
    if {$ringTop > $edgeTop + $inner + 1e-9} {
        error "NMOS finger $nmos um is too wide for the row"
    }
    set ledgeInset [grid [expr {max($nwell_side_reach + $nw_f, $psd_core_overhang + $psd_b + $psd_c1)}]]

    # Our NWell reaches NW.e past the sides to cover the rail tap. It must
    # reach no farther than any kit cell's does.
    if {$nw_e > $nwell_side_reach_min + 1e-9} {
        error "NWell past the side ($nw_e um) reaches farther than the kit's ($nwell_side_reach_min um)"
    }

    # n+ ring around the PMOS. The NWell bottom is never below the kit's
    # highest, so that a narrow kit cell between two of ours leaves no notch.
    set nwellBottom [grid [expr {max($ringTop + $nw_f, $nwell_bottom_max)}]]
    set nringBottom [grid [expr {$nwellBottom + $nw_e}]]
    set nringTop [grid [expr {$nringBottom + $inner}]]
    set pmosBottom [grid [expr {$nringTop + $psd_d1 + $psd_i}]]
    set pmosTop [grid [expr {$pmosBottom + $pmos}]]
    set pmosLimit [expr {$vddTapBottom - $psd_d1 - $psd_i}]
    if {$pmosTop > $pmosLimit + 1e-9} {
        error "PMOS finger $pmos um does not fit beside an NMOS finger of $nmos um"
    }

    # gate combs between the devices and the rail taps
    set nmosCombBottom [grid [expr {$tapTop + $gat_d}]]
    set pmosCombTop [expr {$vddTapBottom - $gat_d}]

    return [dict create \
        tap_top $tapTop vdd_tap_bottom $vddTapBottom \
        nmos_bottom $nmosBottom nmos_top $nmosTop \
        pring_top $ringTop pring_bottom [expr {$ringTop - $inner}] ties $ties \
        ledge $ledge edge_top $edgeTop ledge_inset $ledgeInset \
        nwell_bottom $nwellBottom \
        nring_bottom $nringBottom nring_top $nringTop \
        pmos_bottom $pmosBottom pmos_top $pmosTop \
        nmos_comb_bottom $nmosCombBottom pmos_comb_top $pmosCombTop]
}

# Insets of the ring sides from a cell side: Activ and pSD space to the
# closest kit Activ, to the same cell mirrored beside it, and pSD.d1 from
# the farthest kit pSD in the NWell band.
proc guard::side_insets {} {
    variable act_b
    variable psd_b
    variable psd_c1
    variable psd_d
    variable psd_d1
    set p [expr {max(0.0, $act_b - $::row::activ_side_min, $psd_d + $psd_c1 - $::row::nactiv_side_min,
                     $act_b / 2.0, $psd_b / 2.0 + $psd_c1)}]
    set n [expr {max(0.0, $act_b - $::row::activ_side_min, $::row::psd_core_overhang + $psd_d1)}]
    return [dict create p [grid $p] n [grid $n]]
}

# Largest fingers that the row holds: each alone beside the least other finger,
# and the largest sum of one NMOS and one PMOS finger.
proc guard::finger_limits {{ties 0}} {
    variable finger_min
    set nmos [largest [list apply {{ties width} {guard::stack $width $::guard::finger_min $ties}} $ties]]
    set pmos [largest [list apply {{ties width} {guard::stack $::guard::finger_min $width $ties}} $ties]]
    set sum 0
    for {set n [expr {round($finger_min * 200)}]} {$n <= round($nmos * 200)} {incr n} {
        set width [expr {$n / 200.0}]
        set other [largest [list apply {{ties width nmos} {guard::stack $nmos $width $ties}} $ties] $width]
        set sum [expr {max($sum, $width + $other)}]
    }
    return [dict create nmos_max $nmos pmos_max $pmos sum_max [expr {round($sum * 200) / 200.0}]]
}

# Largest width on the 5 nm grid for which the command does not fail.
proc guard::largest {command args} {
    variable finger_min
    set best ""
    for {set n [expr {round($finger_min * 200)}]} {$n <= 1000} {incr n} {
        set width [expr {$n / 200.0}]
        if {[catch {{*}$command $width {*}$args}]} {
            break
        }
        set best $width
    }
    if {$best eq ""} {
        error "no finger fits the row"
    }
    return $best
}
