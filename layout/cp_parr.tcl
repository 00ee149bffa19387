# PMOS ARRAY
# Each unit drops its via1 onto the metal2 trunk slots of its own nets. Every second column is mirrored,
# so that two columns share one vctrl trunk on their common edge, and the slots beside vctrl, dump and
# the phase lines stay empty outside the two middle columns.
namespace eval cp {
    variable parr_width 6.1
    variable parr_height 7.05
    variable parr_slot [dict create x1 1.25 vssa 1.75 codeb 2.25 x3 2.75 pg_out 3.25 x2 3.75 \
        pg_dump 4.25 vbp 4.75 dump 5.25 vctrl 6.1]
    variable parr_vbpc 6.2
    variable parr_vbp 6.72
}

# Strip centres and gate pad of a placed device, in the parent's coordinates
proc cp::parr_pins {geo x y} {
    set strips [lsort -real -index 0 [dict get $geo pdiffc]]
    lassign [lindex $strips 0] l1 l2 l3 l4
    lassign [lindex $strips end] r1 r2 r3 r4
    lassign [lindex [dict get $geo polycont] 0] p1 p2 p3 p4
    return [dict create \
        left [expr {$x + ($l1 + $l3) / 2.0}] right [expr {$x + ($r1 + $r3) / 2.0}] \
        bottom [expr {$y + $l2}] top [expr {$y + $l4}] \
        padx [expr {$x + ($p1 + $p3) / 2.0}] pady [expr {$y + ($p2 + $p4) / 2.0}]]
}

proc cp::parr_devices {} {
    set common {l 0.15 viasrc 0 viadrn 0}
    return [dict create \
        source [device parr_source pfet_01v8 w 5.6 l 1.4 topc 1 botc 0 viasrc 0 viadrn 0] \
        code [device parr_code pfet_01v8 w 1 topc 1 botc 0 {*}$common] \
        swup [device parr_swup pfet_01v8 w 0.84 topc 1 botc 0 {*}$common] \
        swdown [device parr_swdown pfet_01v8 w 0.84 topc 0 botc 1 {*}$common] \
        dmup [device parr_dmup pfet_01v8 w 0.42 topc 1 botc 0 {*}$common] \
        dmdown [device parr_dmdown pfet_01v8 w 0.42 topc 0 botc 1 {*}$common]]
}

# UNIT
# kind is punit (segment unit), psource (always-on unit, out on slot $out) or dummy. Netgen keeps a
# transistor whose terminals are all on one net, so a dummy unit and the missing dump branch of a psource
# are drawn as bare gate poly at the places of the devices.
proc cp::parr_unit {name kind {out ""}} {
    variable parr_width
    variable parr_slot
    variable parr_vbpc
    variable parr_vbp
    set devs [parr_devices]
    set w $parr_width
    parr_begin $name

    # Devices: source, code switch below the small rows, steering rows facing each other with each
    # phase's gates in one column
    set place {
        source source 1.19 3.78
        code code 3.75 1.38
        dummyb dmup 3.25 3.19
        dump swup 4.25 2.98
        cascd swup 5.25 2.98
        out swdown 3.25 5.0
        dummya dmdown 4.25 4.79
        casc swdown 5.25 5.0
    }
    # An always-on unit's cascode has its gate contact on top, next to the vbpc line
    if {$kind eq "psource"} {
        set place [string map {"casc swdown 5.25 5.0" "casc swup 5.25 5.36"} $place]
    }
    switch $kind {
        punit {set drawn {source code dump dummyb cascd out dummya casc}}
        psource {set drawn {source code out casc}}
        dummy {set drawn {}}
    }
    foreach {inst dev x y} $place {
        set geo [dict get $devs $dev]
        if {$inst in $drawn} {
            place parr_$dev $x $y
            set pins [parr_pins $geo $x $y]
            foreach k {left right bottom top padx pady} {set P($inst,$k) [dict get $pins $k]}
            if {$inst ne "source"} {
                rect metal1 [expr {$P($inst,padx) - 0.145}] [expr {$P($inst,pady) - 0.145}] [expr {$P($inst,padx) + 0.145}] [expr {$P($inst,pady) + 0.145}]
            }
        } else {
            lassign [lindex [dict get $geo pmos] 0] g1 g2 g3 g4
            rect poly [expr {$x + $g1}] [expr {$y + $g2 - 0.13}] [expr {$x + $g3}] [expr {$y + $g4 + 0.13}]
        }
    }

    # Rail and n-well tap
    rect nwell -0.2 -0.2 [expr {$w + 0.2}] 7.25
    rect nsubdiff 0 0 $w 0.34
    rect locali 0 0 $w 0.34
    rect metal1 0 0 $w 0.34
    for {set x 0.4} {$x < $w - 0.3} {set x [expr {$x + 0.8}]} {
        rect nsubdiffcont $x 0.085 [expr {$x + 0.17}] 0.255
        rect mcon $x 0.085 [expr {$x + 0.17}] 0.255
    }
    rect metal1 0 [expr {$parr_vbpc - 0.07}] $w [expr {$parr_vbpc + 0.07}]
    rect metal1 0 [expr {$parr_vbp - 0.07}] $w [expr {$parr_vbp + 0.07}]
    if {$kind eq "dummy"} {
        save $name
        return
    }

    # Code switch: vdda strip to the rail, r across to the source
    rect locali [expr {$P(code,right) - 0.085}] 0.2 [expr {$P(code,right) + 0.085}] $P(code,top)
    via mcon $P(code,left) 1.25
    via mcon $P(source,left) 1.25
    rect metal1 [expr {$P(source,left) - 0.145}] 1.18 [expr {$P(code,left) + 0.145}] 1.32

    # Node d from the source drain, node a from the switch to the cascode
    rect locali [expr {$P(source,right) - 0.085}] 5.095 [expr {$P(out,left) + 0.085}] 5.265
    rect locali [expr {$P(out,right) - 0.085}] 4.885 [expr {$P(casc,left) + 0.085}] 5.055

    # Cascode gate up to the vbpc line, in a segment unit left of the drain
    if {$kind eq "punit"} {
        set xg [expr {$P(casc,padx) - 0.15}]
        rect metal1 [expr {$xg - 0.07}] [expr {$P(casc,pady) - 0.07}] [expr {$P(casc,padx) + 0.07}] [expr {$P(casc,pady) + 0.07}]
        rect metal1 [expr {$xg - 0.07}] [expr {$P(casc,pady) - 0.07}] [expr {$xg + 0.07}] [expr {$parr_vbpc + 0.07}]
    } else {
        rect metal1 [expr {$P(casc,padx) - 0.145}] $P(casc,pady) [expr {$P(casc,padx) + 0.145}] [expr {$parr_vbpc + 0.07}]
    }

    if {$kind eq "psource"} {
        set yc $P(code,pady)
        set xv [dict get $parr_slot vssa]
        rect metal1 $xv [expr {$yc - 0.07}] $P(code,padx) [expr {$yc + 0.07}]
        via 1 $xv $yc
        rect metal1 $xv [expr {$P(out,pady) - 0.07}] $P(out,padx) [expr {$P(out,pady) + 0.07}]
        via 1 $xv $P(out,pady)
        if {$out eq "vbp"} {
            # The reference diode's drain reaches the vbp line through a short metal2 jumper
            set xj [dict get $parr_slot vbp]
            parr_drain $P(casc,right) 5.18 $xj
            rect metal2 [expr {$xj - 0.07}] 5.18 [expr {$xj + 0.07}] $parr_vbp
            via 1 $xj $parr_vbp
        } else {
            parr_drain $P(casc,right) 5.18 [dict get $parr_slot $out]
        }
        save $name
        return
    }

    # Node d to the dump switch, over the half-size device in metal1
    via mcon $P(source,right) 2.6
    via mcon $P(dump,left) 2.6
    rect metal1 $P(source,right) 2.53 $P(dump,left) 2.67

    # Node b: the half-size device's strips joined in locali and carried over the dump switch in metal1
    rect locali [expr {$P(dummyb,left) - 0.085}] 2.925 [expr {$P(dummyb,right) + 0.085}] 3.095
    rect locali [expr {$P(dump,right) - 0.085}] 2.925 [expr {$P(cascd,left) + 0.085}] 3.095
    via mcon $P(dummyb,right) 3.05
    via mcon $P(dump,right) 3.05
    rect metal1 $P(dummyb,right) 2.98 $P(dump,right) 3.12

    # Phase gates, each in one column between the rows
    foreach {top bottom} {out dummyb dummya dump} {
        set x $P($top,padx)
        rect locali [expr {$x - 0.085}] $P($bottom,pady) [expr {$x + 0.085}] $P($top,pady)
    }

    # Cascode gates joined between the rows
    set xc $P(casc,padx)
    rect locali [expr {$xc - 0.085}] $P(cascd,pady) [expr {$xc + 0.085}] $P(casc,pady)

    # Segment nets and outputs
    set yc $P(code,pady)
    rect metal1 [dict get $parr_slot codeb] [expr {$yc - 0.07}] $P(code,padx) [expr {$yc + 0.07}]
    via 1 [dict get $parr_slot codeb] $yc
    via 1 [dict get $parr_slot pg_out] $P(out,pady)
    via 1 [dict get $parr_slot pg_dump] $P(dummya,pady)
    parr_drain $P(casc,right) 5.18 [dict get $parr_slot vctrl]
    parr_drain $P(cascd,right) 2.6 [dict get $parr_slot dump]
    save $name
}

# A cascode drain onto the trunk at slot x, along the row's centre line
proc cp::parr_drain {x y slot} {
    via mcon $x $y
    rect metal1 [expr {min($x, $slot) - 0.07}] [expr {$y - 0.07}] [expr {max($x, $slot) + 0.07}] [expr {$y + 0.07}]
    via 1 $slot $y
}

# ARRANGEMENT
# Active units on a 12 x 10 grid (column, row) inside the dummy ring. Segments sit in column pairs
# symmetric about the centre, centred on the middle rows; the replica and master units fill the middle
# columns and the push and reference units the ends of the segment columns.
proc cp::parr_plan {} {
    set plan [dict create]
    foreach {k cols rows} {
        5 {0 2 9 11} {1 2 3 4 5 6 7 8}
        4 {1 10} {1 2 3 4 5 6 7 8}
        3 {3 8} {3 4 5 6}
        2 {4 7} {4 5}
        1 {5} {4 5}
        0 {6} {4}
    } {
        foreach c $cols {foreach r $rows {dict set plan $c,$r [list punit $k]}}
    }
    foreach c {4 7} {foreach r {0 1 2 3 6 7 8 9} {dict set plan $c,$r {psource rep x1}}}
    foreach {kind net slot cells} {
        master vbn x1 {5,0 6,9 5,9 6,0 5,3 6,6 5,6 6,3}
        dib ib_dump x2 {5,1 6,8 5,8 6,1}
        dmaster vbd x3 {5,2 6,7 6,5}
        ref vbp vbp {3,1 8,8 3,8 8,1}
        push dump dump {3,0 3,2 3,7 3,9 8,0 8,2 8,7 8,9 0,0 0,9 2,0 2,9 9,0 9,9 11,0 11,9}
    } {
        foreach cell $cells {dict set plan $cell [list psource $net $slot]}
    }
    return $plan
}

# TOP CELL
proc cp::parr {} {
    variable parr_width
    variable parr_height
    variable parr_slot
    variable parr_vbpc
    variable parr_vbp
    set w $parr_width
    set h $parr_height

    parr_unit bsc_cp_parr_unit punit
    parr_unit bsc_cp_parr_dummy dummy
    foreach slot {x1 x2 x3 vbp dump} {parr_unit bsc_cp_parr_src_$slot psource $slot}

    # Floor plan
    set width 90.0
    set x0 2.3
    set y0 7.6
    set ncol 14; set nrow 12
    set xu [expr {$x0 + $ncol * $w}]
    set yu [expr {$y0 + $nrow * $h}]
    set level0 [expr {$yu + 2.1}]
    set pitch 0.5

    parr_begin bsc_cp_parr

    # Units, and the via heights that each trunk must reach
    set plan [parr_plan]
    set need [dict create]
    for {set c 0} {$c < $ncol} {incr c} {
        for {set r 0} {$r < $nrow} {incr r} {
            set x [expr {$x0 + $c * $w}]
            set y [expr {$y0 + $r * $h}]
            set key [expr {$c - 1}],[expr {$r - 1}]
            if {![dict exists $plan $key]} {
                place bsc_cp_parr_dummy $x $y
                continue
            }
            lassign [dict get $plan $key] kind a b
            set mirrored [parr_mirrored $c $ncol]
            set xp [expr {$mirrored ? $x + $w : $x}]
            set orient [expr {$mirrored ? "h" : "0"}]
            if {$kind eq "punit"} {
                place bsc_cp_parr_unit $xp $y $orient
                set nets [list codeb codeb$a 2.02 pg_out pg_out$a 4.44 pg_dump pg_dump$a 4.44 \
                    vctrl vctrl 5.18 dump dump 2.6]
            } else {
                place bsc_cp_parr_src_$b $xp $y $orient
                set nets [list vssa vssa 2.02 vssa vssa 4.44]
                if {$b ne "vbp"} {lappend nets $b $a 5.18}
            }
            foreach {slot net dy} $nets {
                set yv [expr {$y + $dy}]
                set id $c,$slot
                if {[dict exists $need $id]} {
                    lassign [dict get $need $id] old lo hi
                    if {$old ne $net} {error "slot $id holds $old and $net"}
                    dict set need $id [list $net [expr {min($lo, $yv)}] [expr {max($hi, $yv)}]]
                } else {
                    dict set need $id [list $net $yv $yv]
                }
            }
        }
    }

    # Guard rings: n-well taps on vdda, substrate taps on vssa
    set nring [list [expr {$x0 - 0.7}] [expr {$y0 - 0.7}] [expr {$xu + 0.7}] [expr {$yu + 0.7}]]
    rect nwell [expr {$x0 - 0.95}] [expr {$y0 - 0.95}] [expr {$xu + 0.95}] [expr {$yu + 0.95}]
    parr_ring nsubdiff nsubdiffcont {*}$nring 0.4
    set pring [list 0.05 [expr {$y0 - 1.75}] [expr {$width - 0.05}] [expr {$yu + 1.75}]]
    parr_ring psubdiff psubdiffcont {*}$pring 0.4
    set yvssa [expr {$y0 - 1.55}]

    # Unit rails onto the n-well ring
    for {set r 0} {$r < $nrow} {incr r} {
        set y [expr {$y0 + $r * $h}]
        foreach {a b} [list [expr {$x0 - 0.4}] $x0 $xu [expr {$xu + 0.4}]] {
            rect locali $a $y $b [expr {$y + 0.34}]
            rect metal1 $a $y $b [expr {$y + 0.34}]
        }
    }

    # Top channel: one level a net, segment by segment, with a vdda line between segments. The order of
    # the segments is the first that leaves the fewest pin risers beside another net's trunk, and those
    # risers are moved aside and brought back to the pin above the last level.
    set pinx [dict create]
    for {set k 0} {$k < 6} {incr k} {
        dict set pinx pg_out$k [expr {15 * $k + 5.0}]
        dict set pinx pg_dump$k [expr {15 * $k + 7.5}]
        dict set pinx codeb$k [expr {15 * $k + 10.0}]
    }
    set xs_top [dict create]
    dict for {id v} $need {
        lassign [split $id ,] c slot
        set net [lindex $v 0]
        if {[dict exists $pinx $net]} {
            dict lappend xs_top $net [parr_x $c $slot $x0 $ncol]
        }
    }
    set levels ""
    set fewest 1e9
    foreach order [parr_orders {5 4 3 2 1 0}] {
        set trial [dict create]
        set y $level0
        foreach k $order {
            foreach net [list pg_dump$k pg_out$k codeb$k] {
                dict set trial $net $y
                set y [expr {$y + $pitch}]
            }
            if {$k != [lindex $order end]} {
                dict set trial shield$k $y
                set y [expr {$y + $pitch}]
            }
        }
        set hits 0
        dict for {net px} $pinx {
            if {[llength [parr_conflicts $xs_top $trial $net $px [dict get $trial $net]]]} {incr hits}
        }
        if {$hits < $fewest} {
            set fewest $hits
            set levels $trial
            set shields [lrange $order 0 end-1]
            set ylast [expr {$y - $pitch}]
        }
    }
    set ytop [expr {$ylast + 1.7}]
    set riser [dict create]
    dict for {net px} $pinx {
        set yl [dict get $levels $net]
        set found ""
        foreach d {0 -0.5 0.5 -1.0 1.0 -0.25 0.25 -0.75 0.75} {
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
    foreach net $bottom y {1.4 2.1 2.6 3.1 3.6 4.1 4.6 5.3} {
        dict set levels $net $y
    }

    # Trunks
    set trunks [dict create]
    dict for {id v} $need {
        lassign [split $id ,] c slot
        lassign $v net lo hi
        set x [parr_x $c $slot $x0 $ncol]
        dict lappend trunks $net $x
        if {$net eq "vssa"} {
            rect metal2 [expr {$x - 0.07}] $yvssa [expr {$x + 0.07}] $hi
            via 1 $x $yvssa
        } elseif {[dict exists $pinx $net]} {
            set yl [dict get $levels $net]
            rect metal2 [expr {$x - 0.07}] $lo [expr {$x + 0.07}] $yl
            via 1 $x $yl
        } else {
            set yl [dict get $levels $net]
            rect metal2 [expr {$x - 0.07}] $yl [expr {$x + 0.07}] $hi
            via 1 $x $yl
        }
    }

    # vbp and vbpc: risers in the dummy columns at both ends, on every row's line
    foreach {net slot yline} [list vbp 2.25 $parr_vbp vbpc 3.25 $parr_vbpc] {
        set yl [dict get $levels $net]
        foreach c [list 0 [expr {$ncol - 1}]] {
            set x [expr {$x0 + $c * $w + $slot}]
            dict lappend trunks $net $x
            rect metal2 [expr {$x - 0.07}] $yl [expr {$x + 0.07}] [expr {$y0 + ($nrow - 1) * $h + $yline}]
            via 1 $x $yl
            for {set r 0} {$r < $nrow} {incr r} {via 1 $x [expr {$y0 + $r * $h + $yline}]}
        }
    }

    # Top pins, each from its level up, with a jog back to the pin where the riser was moved aside
    dict for {net px} $pinx {
        set yl [dict get $levels $net]
        set xr [dict get $riser $net]
        set xs [concat [dict get $trunks $net] $xr]
        rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$yl - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$yl + 0.1}]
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

    # vdda: riser on the left from the n-well ring to both edges, shield lines across the top channel
    set xd [expr {$x0 - 0.5}]
    via 1 $xd [expr {$y0 - 0.5}]
    via 1 $xd [expr {$yu + 0.5}]
    rect metal2 [expr {$xd - 0.07}] 0 [expr {$xd + 0.07}] [expr {$y0 - 0.5}]
    rect metal2 [expr {$xd - 0.07}] [expr {$yu + 0.5}] [expr {$xd + 0.07}] $ytop
    pin vdda metal2 [expr {$xd - 0.2}] 0 [expr {$xd + 0.2}] 1.0
    pin vdda metal2 [expr {$xd - 0.2}] [expr {$ytop - 1.0}] [expr {$xd + 0.2}] $ytop
    foreach k $shields {
        set yl [dict get $levels shield$k]
        rect metal1 [expr {$xd - 0.16}] [expr {$yl - 0.1}] [expr {$xu - 0.3}] [expr {$yl + 0.1}]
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
        rect metal1 [expr {[lindex $xs 0] - 0.16}] [expr {$yl - 0.1}] [expr {[lindex $xs end] + 0.16}] [expr {$yl + 0.1}]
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

proc cp::parr_nearer {xm a b} {
    return [expr {abs($a - $xm) < abs($b - $xm) ? -1 : (abs($a - $xm) > abs($b - $xm) ? 1 : 0)}]
}

# Trunks of other nets that reach above a pin's level within a spacing of its riser
proc cp::parr_conflicts {trunks levels net px yl} {
    set hits {}
    dict for {n2 xs} $trunks {
        if {$n2 eq $net || ![dict exists $levels $n2]} continue
        if {[dict get $levels $n2] <= $yl || ![string match {*[0-9]} $n2]} continue
        foreach x $xs {if {abs($x - $px) < 0.45} {lappend hits $n2 $x}}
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

# Columns 2, 4 .. 12 are mirrored; the dummy columns at the ends are not
proc cp::parr_mirrored {c ncol} {
    return [expr {$c > 0 && $c < $ncol - 1 && $c % 2 == 0}]
}

# x of a column's trunk slot
proc cp::parr_x {c slot x0 ncol} {
    variable parr_width
    variable parr_slot
    set s [dict get $parr_slot $slot]
    if {[parr_mirrored $c $ncol]} {set s [expr {$parr_width - $s}]}
    return [expr {$x0 + $c * $parr_width + $s}]
}
