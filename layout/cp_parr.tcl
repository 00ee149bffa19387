# PMOS ARRAY
# A unit is two diffusion strips side by side. The source strip holds the code switch and the source,
# folded into two fingers of 2.8 um about its node d; the steering strip holds casc | a | dummya | a |
# out | d | dump | b | dummyb | b | cascd. Every gate is a vertical poly stripe. The source gates run
# through the whole column (vbp); the steering and code gates end in pads on three levels above the
# steering strip, whose locali bars reach the column's metal1 tracks over the source strip. Metal2
# carries the drains down the steering side. Columns are mirrored in pairs, so that two columns share
# a vctrl trunk on their common edge and the dump trunks stay 3 um away from it.
namespace eval cp {
    variable parr_w 7.79
    variable parr_h 3.08
    variable parr_levels {pd 1.58 po 2.08 vb 2.58}
    # Gate stripes (left edge) of the steering strip, from the dump end to the vctrl end
    variable parr_gates {g1 4.86 g2 5.34 g3 5.82 g4 6.25 g5 6.73 g6 7.21}
    # Metal2 slots of the always-on units' outputs, over the source strip or on the dump trunk
    variable parr_slots {dump 4.715 p2 1.70 p3 2.16 p4 2.62 p5 3.08 p6 3.54}
    variable parr_vctrl 7.505
    variable parr_dump 4.715
    variable parr_strip 0.615
}

proc cp::parr_erase {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    erase $layer
}

# A diffusion contact of 0.17 um centred on (x, y) with its locali
proc cp::parr_dc {x y {type pdiffc}} {
    rect $type [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# A gate pad on the stripe with left edge x, centred at height y
proc cp::parr_pad {x y} {
    set c [expr {$x + 0.075}]
    rect poly [expr {$c - 0.135}] [expr {$y - 0.165}] [expr {$c + 0.135}] [expr {$y + 0.165}]
    rect polycont [expr {$c - 0.085}] [expr {$y - 0.085}] [expr {$c + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$c - 0.165}] [expr {$y - 0.085}] [expr {$c + 0.165}] [expr {$y + 0.085}]
}

proc cp::parr_gx {g} {
    variable parr_gates
    return [expr {[dict get $parr_gates $g] + 0.075}]
}

# UNIT
# kind: punit, psource (output on slot $slot), dummy (every terminal on vbp through the source gates),
# side (source strip only, every terminal on vdda). The always-on unit has no dump branch; its dummya
# gate is tied to node a, so that netgen and the sign-off drop it.
proc cp::parr_unit {name kind {slot ""}} {
    variable parr_w
    variable parr_h
    variable parr_levels
    variable parr_gates
    variable parr_slots
    variable parr_vctrl
    variable parr_dump
    variable parr_strip
    parr_begin $name
    set w $parr_w
    set h $parr_h
    if {$kind eq "side"} {set w 4.435}
    set ys $parr_strip
    dict with parr_levels {}

    # Well, vdda track and n-well tap above the code switch
    rect nwell -0.2 -0.2 [expr {$w + 0.2}] [expr {$h + 0.2}]
    rect metal1 0.2 0 0.4 $h
    rect nsubdiff 0.15 1.5 0.365 1.95
    rect nsubdiffcont 0.1825 1.64 0.3525 1.81
    rect locali 0.1825 1.56 0.3525 1.89
    via mcon 0.2675 1.725

    # Source strip: vdda | code | r | source | d | source | r', the code switch 1 um wide. A spare
    # place inside the ring keeps only the source gates, which are vbp.
    if {$kind ne "spare"} {
        rect pdiff 0.15 0.2 0.665 1.2
        rect pdiff 0.665 0.2 4.30 3.0
    }
    if {$kind eq "side"} {
        rect poly 0.44 0 0.59 $h
    } elseif {$kind ne "spare"} {
        rect poly 0.44 0.07 0.59 2.745
        rect poly 0.21 [expr {$vb - 0.165}] 0.59 [expr {$vb + 0.165}]
        rect polycont 0.26 [expr {$vb - 0.085}] 0.43 [expr {$vb + 0.085}]
        rect locali 0.18 [expr {$vb - 0.085}] 0.51 [expr {$vb + 0.085}]
    }
    rect poly 0.93 0 2.33 $h
    rect poly 2.61 0 4.01 $h
    if {$kind ne "spare"} {
        foreach y {0.45 0.9} {parr_dc 0.295 $y}
        rect locali 0.21 0.285 0.38 1.065
        parr_dc 0.785 0.885
        parr_dc 2.47 0.385
        parr_dc 4.155 0.885
        rect locali 0.62 0.8 4.32 0.97
    }
    if {$kind eq "side"} {
        rect locali 0.21 0.8 0.62 0.97
        rect locali 2.385 0.385 2.555 0.97
        via mcon 0.2675 0.885
        save $name
        return
    }
    if {$kind in {punit psource}} {via mcon 0.2675 0.6}

    # Steering strip, the half-size devices on its lower half. The cascode gates run through the
    # column as one vbpc line, which the array contacts in its first and last row only.
    foreach g {g1 g6} {
        if {$kind eq "dummy"} continue
        set x [dict get $parr_gates $g]
        rect poly $x 0 [expr {$x + 0.15}] $h
    }
    if {$kind eq "spare"} {
        save $name
        return
    }
    rect pdiff 4.57 0.4 7.65 1.24
    set drawn {g1 g2 g3 g4 g5 g6}
    if {$kind eq "psource"} {
        set drawn {g4 g6}
        parr_erase pdiff 4.57 0.4 5.97 1.24
    }
    foreach g $drawn {
        set x [dict get $parr_gates $g]
        rect poly $x 0.27 [expr {$x + 0.15}] 1.4
        if {$g in {g2 g5} && $kind ne "psource"} {parr_erase pdiff [expr {$x - 0.075}] 0.82 [expr {$x + 0.225}] 1.24}
    }
    set contacts {vctrl 7.505 a1 7.045 a2 6.565 d 6.11}
    if {$kind ne "psource"} {lappend contacts b2 5.655 b1 5.175 dump 4.715}
    foreach {node x} $contacts {parr_dc $x $ys}

    # Pads: pg_dump on g3 and g5, pg_out on g2 and g4, vbpc on g1 and g6
    set pads {g1 vb g2 po g3 pd g4 po g5 pd g6 vb}
    foreach {g level} $pads {
        if {$g ni $drawn || ($g in {g1 g6} && $kind ne "dummy")} continue
        set x [dict get $parr_gates $g]
        rect poly $x 1.3 [expr {$x + 0.15}] [dict get $parr_levels $level]
        parr_pad $x [dict get $parr_levels $level]
    }

    # Node d from the source strip under the steering strip, nodes a and b across their dummies
    rect locali 2.385 0.05 2.555 0.47
    rect locali 2.385 0.05 6.195 0.22
    rect locali 6.025 0.05 6.195 0.78
    rect locali 6.48 0.53 7.13 0.70
    if {$kind ne "psource"} {rect locali 5.09 0.53 5.74 0.70}
    if {$kind eq "psource"} {
        # Node a in one piece, since the always-on unit has no dummya; the output rises in locali to
        # the free pad level and runs over to its slot
        rect locali 6.48 0.45 7.13 0.78
        set xs [dict get $parr_slots $slot]
        rect locali 7.42 0.45 7.59 [expr {$pd + 0.085}]
        rect locali [expr {$xs - 0.145}] [expr {$pd - 0.085}] 7.59 [expr {$pd + 0.085}]
        via mcon $xs $pd
        via 1 $xs $pd
    }

    if {$kind eq "dummy"} {
        # Every diffusion and gate on one net, which the source gates make vbp
        rect locali 4.57 0.53 7.65 0.70
        rect locali 0 [expr {$vb - 0.085}] $w [expr {$vb + 0.085}]
        rect locali 1.155 [expr {$po - 0.085}] [expr {[parr_gx g4] + 0.165}] [expr {$po + 0.085}]
        rect locali 1.155 [expr {$pd - 0.085}] [expr {[parr_gx g5] + 0.165}] [expr {$pd + 0.085}]
        rect locali 2.385 0.385 2.555 0.97
        rect locali 0.21 0.8 0.62 0.97
        foreach y [list 0.885 $pd $po $vb] {via mcon 1.24 $y}
        rect metal1 1.17 0.885 1.31 $vb
        # The bottom row's source gates are joined through the column to the top row's pads
        if {$name eq "bsc_cp_parr_dummyb"} {
            save $name
            return
        }
        foreach x {1.63 3.31} {
            rect polycont [expr {$x - 0.085}] 3.24 [expr {$x + 0.085}] 3.41
        }
        rect poly 0.93 $h 4.01 3.49
        rect locali 1.155 3.24 3.475 3.41
        via mcon 1.24 3.325
        rect metal1 1.17 $vb 1.31 3.325
        save $name
        return
    }

    # Drains: dump straight up to its trunk, vctrl to the trunk on the cell edge, an always-on unit's
    # output along the strip to its slot
    if {$kind eq "punit"} {
        via mcon $parr_dump $ys
        via 1 $parr_dump $ys
        # The via sits 0.5 um above the strip, clear of a neighbouring always-on unit's drain pad
        set yv [expr {$ys + 0.5}]
        via mcon $parr_vctrl $ys
        rect metal1 [expr {$parr_vctrl - 0.07}] $ys [expr {$parr_vctrl + 0.07}] $yv
        rect metal1 [expr {$parr_vctrl - 0.07}] [expr {$yv - 0.16}] $w [expr {$yv + 0.16}]
        via 1 $w $yv
    }
    save $name
}

# ARRANGEMENT
# Active units on a 10 x 12 grid (column, row) inside the dummy ring, columns mirrored in pairs. The
# segments take whole column runs about the array centre; the always-on units fill the rows above and
# below and the middle columns.
proc cp::parr_plan {} {
    set plan [dict create]
    foreach {k cols rows} {
        5 {0 2 7 9} {2 3 4 5 6 7 8 9}
        4 {1 8} {2 3 4 5 6 7 8 9}
        3 {3 6} {4 5 6 7}
        2 {4 5} {5 6}
        1 {4} {4}
        0 {3} {3}
    } {
        foreach c $cols {foreach r $rows {dict set plan $c,$r [list punit $k]}}
    }
    dict set plan 5,7 {punit 1}
    foreach {net slot cells} {
        rep p5 {4,0 4,1 4,2 4,3 4,8 4,9 4,10 4,11 5,0 5,1 5,2 5,3 5,8 5,9 5,10 5,11}
        vbn p5 {3,0 3,1 3,10 3,11 6,0 6,1 6,10 6,11}
        ib_dump p6 {3,2 3,9}
        ib_dump p4 {6,9 6,2}
        vbd p6 {4,7 5,4 6,3}
        vbp p5 {1,1 8,10 1,10 8,1}
        dump dump {0,0 0,1 0,10 0,11 2,0 2,1 2,10 2,11 7,0 7,1 7,10 7,11 9,0 9,1 9,10 9,11}
    } {
        foreach cell $cells {dict set plan $cell [list psource $net $slot]}
    }
    return $plan
}

# Metal1 tracks of a column (x in the A frame). The phase tracks of the top run lie over its own gates;
# a lower run's pass the upper run over the source strips. The free places over the source strips
# are the always-on units' metal2 slots.
proc cp::parr_track_plan {runs} {
    set k [lindex $runs end]
    set t [dict create vssa 0.78 codeb$k 1.24 vbpc 4.00 pg_out$k 5.415 pg_dump$k 6.805]
    if {[llength $runs] == 2} {
        # vssa between the two codeb tracks
        dict set t codeb$k 0.78
        dict set t vssa 1.24
        set k [lindex $runs 0]
        dict set t codeb$k 1.70
        dict set t pg_out$k 2.16
        dict set t pg_dump$k 2.62
    }
    return $t
}

# TOP CELL
proc cp::parr {} {
    variable parr_w
    variable parr_h
    variable parr_levels
    variable parr_slots
    variable parr_strip
    set w $parr_w
    set h $parr_h
    dict with parr_levels {}

    parr_unit bsc_cp_parr_unit punit
    parr_unit bsc_cp_parr_dummy dummy
    parr_unit bsc_cp_parr_dummyb dummy
    parr_unit bsc_cp_parr_side side
    parr_unit bsc_cp_parr_spare spare
    foreach slot [dict keys $parr_slots] {parr_unit bsc_cp_parr_src_$slot psource $slot}

    # Floor plan: bottom channel, rings, bottom dummy row, 12 rows, top dummy row, rings, top channel
    set width 90.0
    set ncol 10; set nrow 12
    set ws 4.435
    set x0 [expr {($width - $ncol * $w - 2 * $ws) / 2.0}]
    set xa [expr {$x0 + $ws}]
    set yb 5.8
    set yd0 [expr {$yb + 0.05}]
    set ya [expr {$yd0 + $h + 0.1}]
    set yt [expr {$ya + $nrow * $h}]
    set yu [expr {$yt + $h + 0.45}]
    set xu [expr {$xa + $ncol * $w + $ws}]

    parr_begin bsc_cp_parr

    # Units
    set plan [parr_plan]
    set runs [dict create]
    set units [dict create]
    for {set c 0} {$c < $ncol} {incr c} {
        set mirrored [expr {$c % 2}]
        set xc [expr {$xa + $c * $w}]
        set xp [expr {$mirrored ? $xc + $w : $xc}]
        set orient [expr {$mirrored ? "h" : "0"}]
        place bsc_cp_parr_dummyb $xp [expr {$yd0 + $h}] [expr {$mirrored ? "180" : "v"}]
        place bsc_cp_parr_dummy $xp $yt $orient
        foreach xl {0.93 2.61} {
            set a [parr_mx $xc $mirrored $xl]
            set b [parr_mx $xc $mirrored [expr {$xl + 1.4}]]
            rect poly $a [expr {$ya - 0.2}] $b [expr {$ya + 0.1}]
        }
        for {set r 0} {$r < $nrow} {incr r} {
            set y [expr {$ya + $r * $h}]
            if {![dict exists $plan $c,$r]} {
                place bsc_cp_parr_spare $xp $y $orient
                continue
            }
            set what [dict get $plan $c,$r]
            dict set units $c,$r $what
            if {[lindex $what 0] eq "punit"} {
                place bsc_cp_parr_unit $xp $y $orient
                set k [lindex $what 1]
                if {![dict exists $runs $c] || $k ni [dict get $runs $c]} {dict lappend runs $c $k}
            } else {
                place bsc_cp_parr_src_[lindex $what 2] $xp $y $orient
            }
        }
    }
    # Side dummy columns, each a mirror of its neighbour's source strip
    for {set r 0} {$r <= $nrow} {incr r} {
        set y [expr {$ya + $r * $h}]
        place bsc_cp_parr_side $xa $y h
        place bsc_cp_parr_side [expr {$xa + $ncol * $w}] $y 0
    }
    # The source gates of the bottom row end 0.13 um past its diffusion
    for {set c -1} {$c <= $ncol} {incr c} {
        foreach xl {0.93 2.61} {
            if {$c < 0} {
                set a [expr {$xa - $xl - 1.4}]
            } elseif {$c == $ncol} {
                set a [expr {$xa + $ncol * $w + $xl}]
            } else {
                set a [expr {min([parr_mx [expr {$xa + $c * $w}] [expr {$c % 2}] $xl], [parr_mx [expr {$xa + $c * $w}] [expr {$c % 2}] [expr {$xl + 1.4}]])}]
            }
            rect poly $a [expr {$yd0 - 0.06}] [expr {$a + 1.4}] [expr {$yd0 + 0.1}]
        }
    }
    # The bottom corners are turned over like the dummy row beside them, so that their taps line up
    place bsc_cp_parr_side $xa [expr {$ya - 0.1}] 180
    place bsc_cp_parr_side [expr {$xa + $ncol * $w}] [expr {$ya - 0.1}] v
    foreach {xs mir} [list $xa 1 [expr {$xa + $ncol * $w}] 0] {
        foreach xl {0.44 0.93 2.61 0.2} wl {0.15 1.4 1.4 0.2} layer {poly poly poly metal1} {
            set a [expr {$mir ? $xs - $xl - $wl : $xs + $xl}]
            rect $layer $a [expr {$ya - 0.2}] [expr {$a + $wl}] [expr {$ya + 0.1}]
        }
    }
    # Source gates of the side columns: pads at both ends, on the vdda track
    foreach {xs mir} [list $xa 1 [expr {$xa + $ncol * $w}] 0] {
        foreach yp [list [expr {$yu - 0.2}]] {
            foreach xl {0.44 0.93 2.61} wl {0.15 1.4 1.4} {
                set a [expr {$mir ? $xs - $xl - $wl : $xs + $xl}]
                set b [expr {$a + $wl}]
                if {$yp < $yd0} {
                    rect poly $a [expr {$yp - 0.17}] $b [expr {$ya - $h}]
                } else {
                    rect poly $a [expr {$yu - 0.45}] $b [expr {$yp + 0.17}]
                }
            }
            set a [expr {$mir ? $xs - 4.01 : $xs + 0.44}]
            set b [expr {$mir ? $xs - 0.44 : $xs + 4.01}]
            rect poly $a [expr {$yp - 0.17}] $b [expr {$yp + 0.17}]
            set cx [expr {$mir ? $xs - 1.63 : $xs + 1.63}]
            rect polycont [expr {$cx - 0.085}] [expr {$yp - 0.085}] [expr {$cx + 0.085}] [expr {$yp + 0.085}]
            set vx [expr {$mir ? $xs - 0.3 : $xs + 0.3}]
            rect locali [expr {min($vx, $cx) - 0.165}] [expr {$yp - 0.085}] [expr {max($vx, $cx) + 0.165}] [expr {$yp + 0.085}]
            via mcon $vx $yp
            rect metal1 [expr {$vx - 0.1}] [expr {min($yp, $ya - $h)}] [expr {$vx + 0.1}] [expr {max($yp, $yu - 0.45)}]
        }
    }

    # Column tracks: locali bars from the pads, metal1 over the source strips, metal2 beyond the block
    set level0 [expr {$yu + 1.75}]
    set xs_top [dict create]
    set need [dict create]
    dict for {key what} $units {
        lassign [split $key ,] c r
        set mirrored [expr {$c % 2}]
        set tp [parr_track_plan [dict get $runs $c]]
        set xc [expr {$xa + $c * $w}]
        set y [expr {$ya + $r * $h}]
        lassign $what kind a b
        # Each bar spans its pads (A frame) and its track
        if {$kind eq "punit"} {
            set bars [list codeb$a vb {0.18 0.51} pg_dump$a pd {5.73 6.97} pg_out$a po {5.25 6.49}]
        } else {
            set bars [list vssa vb {0.18 0.51} vssa po {6.16 6.49}]
        }
        foreach {net level span} $bars {
            set xt [dict get $tp $net]
            set yl [expr {$y + [dict get $parr_levels $level]}]
            lassign $span s1 s2
            set p [parr_mx $xc $mirrored [expr {min($s1, $xt - 0.145)}]]
            set q [parr_mx $xc $mirrored [expr {max($s2, $xt + 0.145)}]]
            rect locali [expr {min($p, $q)}] [expr {$yl - 0.085}] [expr {max($p, $q)}] [expr {$yl + 0.085}]
            set q [parr_mx $xc $mirrored $xt]
            via mcon $q $yl
            parr_need need $q $net $yl
        }
    }

    # vbpc lines: pads on both cascode lines in the first and the last row, a bar to the vbpc track
    for {set c 0} {$c < $ncol} {incr c} {
        set xc [expr {$xa + $c * $w}]
        set m [expr {$c % 2}]
        foreach r [list 0 [expr {$nrow - 1}]] {
            set yl [expr {$ya + $r * $h + $vb}]
            foreach g {g1 g6} {
                set cx [parr_mx $xc $m [parr_gx $g]]
                rect poly [expr {$cx - 0.135}] [expr {$yl - 0.165}] [expr {$cx + 0.135}] [expr {$yl + 0.165}]
                rect polycont [expr {$cx - 0.085}] [expr {$yl - 0.085}] [expr {$cx + 0.085}] [expr {$yl + 0.085}]
            }
            set p [parr_mx $xc $m 3.855]
            set q [parr_mx $xc $m 7.45]
            rect locali [expr {min($p, $q)}] [expr {$yl - 0.085}] [expr {max($p, $q)}] [expr {$yl + 0.085}]
            set xt [parr_mx $xc $m 4.00]
            via mcon $xt $yl
            parr_need need $xt vbpc $yl
        }
    }

    # Rings: n-well taps on vdda, substrate taps on vssa
    set nring [list [expr {$x0 - 0.7}] [expr {$yb - 0.7}] [expr {$xu + 0.7}] [expr {$yu + 0.7}]]
    rect nwell [expr {$x0 - 0.95}] [expr {$yb - 0.9}] [expr {$xu + 0.95}] [expr {$yu + 0.9}]
    parr_ring nsubdiff nsubdiffcont {*}$nring 0.4
    set pring [list 0.05 [expr {$yb - 1.45}] [expr {$width - 0.05}] [expr {$yu + 1.45}]]
    parr_ring psubdiff psubdiffcont {*}$pring 0.4
    set yvssa [expr {$yb - 1.25}]

    # vdda tracks of the unit columns on to both n-well ring sides
    for {set c 0} {$c < $ncol} {incr c} {
        set vx [parr_mx [expr {$xa + $c * $w}] [expr {$c % 2}] 0.3]
        rect metal1 [expr {$vx - 0.1}] [expr {$yb - 0.4}] [expr {$vx + 0.1}] $ya
        rect metal1 [expr {$vx - 0.1}] $yt [expr {$vx + 0.1}] [expr {$yu + 0.4}]
    }
    foreach vx [list [expr {$xa - 0.3}] [expr {$xa + $ncol * $w + 0.3}]] {
        rect metal1 [expr {$vx - 0.1}] [expr {$yb - 0.4}] [expr {$vx + 0.1}] [expr {$ya - $h}]
        rect metal1 [expr {$vx - 0.1}] [expr {$yu - 0.2}] [expr {$vx + 0.1}] [expr {$yu + 0.4}]
    }

    # Trunks of the drains, from each column's lowest unit of a net down to the bottom channel
    dict for {key what} $units {
        lassign [split $key ,] c r
        set mirrored [expr {$c % 2}]
        set xc [expr {$xa + $c * $w}]
        set y [expr {$ya + $r * $h + $parr_strip}]
        lassign $what kind a b
        if {$kind eq "punit"} {
            parr_need need [parr_mx $xc $mirrored $cp::parr_dump] dump $y
            parr_need need [expr {$mirrored ? $xc : $xc + $w}] vctrl [expr {$y + 0.5}]
        } else {
            parr_need need [parr_mx $xc $mirrored [dict get $parr_slots $b]] $a [expr {$y - $parr_strip + $pd}]
        }
    }
    # The top and bottom dummy rows are vbp through the source gates; vbp's trunks reach them
    dict for {x v} $need {
        lassign $v net lo hi
        if {$net ne "vbp"} continue
        foreach y [list [expr {$yd0 + $h - $vb}] [expr {$yt + $vb}]] {
            via mcon $x $y
            via 1 $x $y
            parr_need need $x vbp $y
        }
    }

    # Pin slots of the top edge
    set pinx [dict create]
    for {set k 0} {$k < 6} {incr k} {
        dict set pinx pg_out$k [expr {15 * $k + 5.0}]
        dict set pinx pg_dump$k [expr {15 * $k + 7.5}]
        dict set pinx codeb$k [expr {15 * $k + 10.0}]
    }
    dict for {x v} $need {
        lassign $v net lo hi
        if {[dict exists $pinx $net]} {dict lappend xs_top $net $x}
    }

    # Top channel: one level a net, each segment's codeb between its phases. A vdda line separates two
    # segments whose facing lines would run side by side for more than 10 um. Of the segment orders,
    # the one with the fewest such lines, then the fewest pin risers beside a higher line, is taken.
    set pitch 0.37
    set extent [dict create]
    dict for {net px} $pinx {
        set xs [concat [dict get $xs_top $net] $px]
        dict set extent $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set levels ""
    set fewest 1e9
    foreach order [parr_orders {5 4 3 2 1 0}] {
        set trial [dict create]
        set y $level0
        set shields {}
        set last ""
        foreach k $order {
            if {$last ne ""} {
                lassign [dict get $extent pg_out$last] a1 a2
                lassign [dict get $extent pg_dump$k] b1 b2
                if {min($a2, $b2) - max($a1, $b1) > 10.0} {
                    lappend shields $y [expr {max($a2, $b2)}]
                    set y [expr {$y + $pitch}]
                }
            }
            foreach net [list pg_dump$k codeb$k pg_out$k] {
                dict set trial $net $y
                set y [expr {$y + $pitch}]
            }
            set last $k
        }
        set hits 0
        dict for {net px} $pinx {
            if {[llength [parr_conflicts $xs_top $trial $net $px [dict get $trial $net]]]} {incr hits}
        }
        set score [expr {100 * [llength $shields] / 2 + $hits}]
        if {$score < $fewest} {
            set fewest $score
            set levels $trial
            set shield_lines $shields
            set ylast [expr {$y - $pitch}]
        }
    }
    set ytop [expr {$ylast + 1.3}]
    set riser [dict create]
    dict for {net px} $pinx {
        set yl [dict get $levels $net]
        set found ""
        foreach d {0 -0.5 0.5 -1.0 1.0 -0.25 0.25 -0.75 0.75 -1.5 1.5} {
            set xr [expr {$px + $d}]
            if {[llength [parr_conflicts $xs_top $levels $net $xr $yl]]} continue
            set near 0
            dict for {n2 p2} $pinx {if {$n2 ne $net && abs($p2 - $xr) < 0.7} {set near 1}}
            if {!$near} {set found $xr; break}
        }
        if {$found eq ""} {error "no clear riser for $net"}
        dict set riser $net $found
    }

    # Bottom channel: one level a net, vctrl lowest and dump highest, away from each other
    set bottom [list vctrl vbp vbpc rep vbn vbd ib_dump dump]
    foreach net $bottom y {1.1 1.75 2.12 2.49 2.86 3.23 3.6 3.97} {
        dict set levels $net $y
    }

    # Trunks and column tracks: metal1 inside the block, metal2 outside it
    set trunks [dict create]
    dict for {x v} $need {
        lassign $v net lo hi
        dict lappend trunks $net $x
        if {$net eq "vssa"} {
            rect metal1 [expr {$x - 0.07}] [expr {$ya + 0.2}] [expr {$x + 0.07}] $hi
            via 1 $x [expr {$ya + 0.2}]
            rect metal2 [expr {$x - 0.07}] $yvssa [expr {$x + 0.07}] [expr {$ya + 0.2}]
            via 1 $x $yvssa
        } elseif {$net eq "vbpc"} {
            set yl [dict get $levels $net]
            rect metal1 [expr {$x - 0.07}] [expr {$ya + 0.2}] [expr {$x + 0.07}] $hi
            via 1 $x [expr {$ya + 0.2}]
            rect metal2 [expr {$x - 0.07}] $yl [expr {$x + 0.07}] [expr {$ya + 0.2}]
            via 1 $x $yl
        } elseif {[dict exists $pinx $net]} {
            set yl [dict get $levels $net]
            set ye [expr {$yt - 0.2}]
            rect metal1 [expr {$x - 0.07}] $lo [expr {$x + 0.07}] $ye
            via 1 $x $ye
            rect metal2 [expr {$x - 0.07}] $ye [expr {$x + 0.07}] $yl
            via 1 $x $yl
        } else {
            set yl [dict get $levels $net]
            rect metal2 [expr {$x - 0.07}] $yl [expr {$x + 0.07}] $hi
            via 1 $x $yl
        }
    }

    # Top pins, each from its level up, with a jog back to the pin where the riser was moved aside
    dict for {net px} $pinx {
        set yl [dict get $levels $net]
        set xr [dict get $riser $net]
        set xs [concat [dict get $trunks $net] $xr]
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$yl - 0.07}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$yl + 0.07}]
        via 1 $xr $yl
        foreach x [dict get $trunks $net] {
            if {abs($x - $xr) < 0.6} {
                rect metal1 [expr {min($x, $xr) - 0.16}] [expr {$yl - 0.16}] [expr {max($x, $xr) + 0.16}] [expr {$yl + 0.16}]
                rect metal2 [expr {min($x, $xr) - 0.16}] [expr {$yl - 0.16}] [expr {max($x, $xr) + 0.16}] [expr {$yl + 0.16}]
            }
        }
        set yj [expr {$ylast + 0.4}]
        rect metal2 [expr {$xr - 0.07}] $yl [expr {$xr + 0.07}] [expr {$yj + 0.3}]
        rect metal2 [expr {min($xr, $px) - 0.07}] $yj [expr {max($xr, $px) + 0.07}] [expr {$yj + 0.3}]
        rect metal2 [expr {$px - 0.07}] $yj [expr {$px + 0.07}] $ytop
        pin $net metal2 [expr {$px - 0.2}] [expr {$ytop - 1.0}] [expr {$px + 0.2}] $ytop
    }

    # vdda: riser on the left from the n-well ring to both edges
    set xd [expr {$x0 - 0.5}]
    via 1 $xd [expr {$yb - 0.5}]
    via 1 $xd [expr {$yu + 0.5}]
    rect metal2 [expr {$xd - 0.07}] 0 [expr {$xd + 0.07}] [expr {$yb - 0.5}]
    rect metal2 [expr {$xd - 0.07}] [expr {$yu + 0.5}] [expr {$xd + 0.07}] $ytop
    pin vdda metal2 [expr {$xd - 0.2}] 0 [expr {$xd + 0.2}] 1.0
    pin vdda metal2 [expr {$xd - 0.2}] [expr {$ytop - 1.0}] [expr {$xd + 0.2}] $ytop
    foreach {yl xe} $shield_lines {
        rect metal1 [expr {$xd - 0.16}] [expr {$yl - 0.07}] [expr {$xe + 0.16}] [expr {$yl + 0.07}]
        via 1 $xd $yl
    }

    # vssa: riser on the left from the substrate ring to the bottom edge
    set xs 0.25
    via 1 $xs $yvssa
    rect metal2 [expr {$xs - 0.07}] 0 [expr {$xs + 0.07}] $yvssa
    pin vssa metal2 0.05 0 0.45 1.0

    # Bottom nets: buses, and a pin below the trunk nearest the middle
    set taken {}
    set xmid [expr {$width / 2.0}]
    foreach net $bottom {
        set yl [dict get $levels $net]
        set xs [lsort -real [dict get $trunks $net]]
        rect metal1 [expr {[lindex $xs 0] - 0.16}] [expr {$yl - 0.07}] [expr {[lindex $xs end] + 0.16}] [expr {$yl + 0.07}]
        set best ""
        foreach x [lsort -real -command [list parr_nearer $xmid] $xs] {
            set ok 1
            foreach t $taken {if {abs($t - $x) < 0.7} {set ok 0}}
            if {$ok} {set best $x; break}
        }
        lappend taken $best
        rect metal2 [expr {$best - 0.07}] 0 [expr {$best + 0.07}] $yl
        pin $net metal2 [expr {$best - 0.2}] 0 [expr {$best + 0.2}] 1.0
    }

    save bsc_cp_parr
}

# x of a unit's own coordinate in a column starting at xc, mirrored or not
proc cp::parr_mx {xc mirrored x} {
    variable parr_w
    return [expr {$mirrored ? $xc + $parr_w - $x : $xc + $x}]
}

# Records that a vertical line at x carries net and must reach height y
proc cp::parr_need {var x net y} {
    upvar $var need
    set id [format %.3f $x]
    if {[dict exists $need $id]} {
        lassign [dict get $need $id] old lo hi
        if {$old ne $net} {error "track at x = $id holds $old and $net"}
        dict set need $id [list $net [expr {min($lo, $y)}] [expr {max($hi, $y)}]]
    } else {
        dict set need $id [list $net $y $y]
    }
}

proc cp::parr_nearer {xm a b} {
    return [expr {abs($a - $xm) < abs($b - $xm) ? -1 : (abs($a - $xm) > abs($b - $xm) ? 1 : 0)}]
}

# Risers of other nets that reach above a pin's level within a spacing of its riser
proc cp::parr_conflicts {trunks levels net px yl} {
    set hits {}
    dict for {n2 xs} $trunks {
        if {$n2 eq $net || ![dict exists $levels $n2]} continue
        if {[dict get $levels $n2] <= $yl || ![string match {*[0-9]} $n2]} continue
        foreach x $xs {if {abs($x - $px) < 0.6} {lappend hits $n2 $x}}
    }
    return $hits
}

# A tap ring of width t with its contacts, locali and metal1
proc cp::parr_ring {diff cont x1 y1 x2 y2 t} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $t}] $x1 [expr {$y2 - $t}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $t}] $y2 [expr {$x2 - $t}] $y1 $x2 $y2] {
        rect $diff $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
        set horizontal [expr {$c - $a > $d - $b}]
        set len [expr {$horizontal ? $c - $a : $d - $b - 2 * $t}]
        set n [expr {int(($len - 0.6) / 0.5)}]
        for {set i 0} {$i <= $n} {incr i} {
            if {$horizontal} {
                set cx [expr {$a + 0.3 + $i * 0.5}]; set cy [expr {($b + $d) / 2.0}]
            } else {
                set cx [expr {($a + $c) / 2.0}]; set cy [expr {$b + $t + 0.3 + $i * 0.5}]
            }
            rect $cont [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
            rect mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
        }
    }
}

# A fresh cell: a copy left on disk by an earlier run would otherwise be loaded and painted over
proc cp::parr_begin {cell} {
    file delete -force $cell.mag
    begin $cell
}

# Every order of a list, the given order first
proc cp::parr_orders {items} {
    if {[llength $items] <= 1} {return [list $items]}
    set out {}
    foreach item $items {
        set rest [lsearch -all -inline -not -exact $items $item]
        foreach tail [parr_orders $rest] {lappend out [concat [list $item] $tail]}
    }
    return $out
}
