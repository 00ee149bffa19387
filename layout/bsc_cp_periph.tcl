# Periphery of bsc_cp: phase drivers, code gates, cascode bias, power-down, parking taps,
# gate lines, capacitors and the replica amplifier, each device a kit generator cell.
#
# Every device sits in its own guard ring in one of five rows. Each terminal leaves the device
# on metal2 and rises on metal3 to a metal4 track of its net in the band above the row. Nets
# that reach more than one band, or a pin, run on metal3 trunks at the part's edges.

namespace eval per {
    variable grid 200.0
    variable devices {}
    variable dev
    variable rows {}
    variable risers {}
    variable pins {}
    variable track_y
}

# GEOMETRY HELPERS
proc per::u {x} {
    variable grid
    return [expr {int(round($x * $grid))}]
}

proc per::r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# Cut areas carry their own minimum border; the pads add the wider end enclosure.
proc per::via {kind x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    switch $kind {
        1 {set lo metal1; set hi metal2; set e 0.03;  set m 0.26}
        2 {set lo metal2; set hi metal3; set e 0.045; set m 0.28}
        3 {set lo metal3; set hi metal4; set e 0.03;  set m 0.32}
    }
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 < $m} {set x1 [expr {$cx - $m / 2.0}]; set x2 [expr {$cx + $m / 2.0}]}
    if {$y2 - $y1 < $m} {set y1 [expr {$cy - $m / 2.0}]; set y2 [expr {$cy + $m / 2.0}]}
    r $lo [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    r $hi [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    r via$kind $x1 $y1 $x2 $y2
}

# Rectangles of a saved cell, by layer, in microns
proc per::read_mag {file} {
    variable grid
    set layers [dict create]
    set fixed {}
    set layer ""
    set fh [open $file r]
    while {[gets $fh line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            if {$layer ne "checkpaint"} {
                dict lappend layers $layer [list [expr {$a / $grid}] [expr {$b / $grid}] \
                    [expr {$c / $grid}] [expr {$d / $grid}]]
            }
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set fixed [list [expr {$a / $grid}] [expr {$b / $grid}] [expr {$c / $grid}] [expr {$d / $grid}]]
        }
    }
    close $fh
    dict set layers FIXED $fixed
    return $layers
}

proc per::bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rc $rects {
        lassign $rc a b c d
        if {$a < $x1} {set x1 $a}
        if {$b < $y1} {set y1 $b}
        if {$c > $x2} {set x2 $c}
        if {$d > $y2} {set y2 $d}
    }
    return [list $x1 $y1 $x2 $y2]
}

# DEVICE TABLE
# kind nmos|pmos|res|mim, generator, parameters, nets (d g s b | end_a end_b body | top bottom)
proc per::add {name kind gen params nets} {
    variable devices
    variable dev
    lappend devices $name
    dict set dev $name [dict create kind $kind gen $gen params $params nets $nets]
}

proc per::table {} {
    set n sky130_fd_pr__nfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8
    set pl sky130_fd_pr__pfet_01v8_lvt
    set rh sky130_fd_pr__res_high_po_0p35
    set cm sky130_fd_pr__cap_mim_m3_1

    # PHASE DRIVERS
    foreach {ph in a b out w2n w2p nf3n nf3p} {
        up   up   up_a   up_b   upb_i 10 20 6 12
        upb  upb  upb_a  upb_b  up_i  9  18 4 8
        dn   dn   dn_a   dn_b   dnb_i 10 20 6 12
        dnb  dnb  dnb_a  dnb_b  dn_i  10 20 6 12
    } {
        add m${ph}1n nmos $n {w 1 l 0.15 nf 1} [list $a $in vssa vssa]
        add m${ph}1p pmos $p {w 2 l 0.15 nf 1} [list $a $in vdda vdda]
        add m${ph}2n nmos $n [list w $w2n l 0.15 nf 1] [list $b $a vssa vssa]
        add m${ph}2p pmos $p [list w [expr {$w2p / 2.0}] l 0.15 nf 2] [list $b $a vdda vdda]
        add m${ph}3n nmos $n [list w 20 l 0.15 nf $nf3n] [list $out $b vssa vssa]
        add m${ph}3p pmos $p [list w 20 l 0.15 nf $nf3p] [list $out $b vdda vdda]
    }

    # NMOS GATE LOADS
    add mload_dn nmos $n {w 21 l 3.5 nf 6} {vssa dn_i vssa vssa}
    add mload_dnb nmos $n {w 21 l 3.5 nf 6} {vssa dnb_i vssa vssa}

    # CODE GATES
    foreach {i wn wp} {0 1.25 1.4 1 2.5 2.8 2 5 5.6 3 10 11.2 4 20 22.4 5 40 44.8} {
        set nf [expr {$wn > 25 ? 2 : 1}]
        set wnf [expr {$wn / $nf}]
        set wpf [expr {$wp / $nf}]
        add mgn${i}a nmos $n [list w $wnf l 0.15 nf $nf] [list code_pb$i code$i gate_x$i vssa]
        add mgn${i}b nmos $n [list w $wnf l 0.15 nf $nf] [list gate_x$i en vssa vssa]
        add mgp${i}a pmos $p [list w $wpf l 0.15 nf $nf] [list code_pb$i code$i vdda vdda]
        add mgp${i}b pmos $p [list w $wpf l 0.15 nf $nf] [list code_pb$i en vdda vdda]
        add mgi${i}n nmos $n {w 0.42 l 0.15 nf 1} [list code_n$i code_pb$i vssa vssa]
        add mgi${i}p pmos $p {w 0.84 l 0.15 nf 1} [list code_n$i code_pb$i vdda vdda]
    }

    # CASCODE BIAS
    add mbpc_pull nmos $n {w 2.8 l 1.4 nf 1} {vbpc ib_cp bpc_s vssa}
    add mbpc_sw nmos $n {w 0.84 l 0.15 nf 1} {bpc_s vdda vssa vssa}
    add mbpc_diode pmos $p {w 1.5 l 1.2 nf 1} {vbpc vbpc vdda vdda}
    add mbnc_push pmos $p {w 0.42 l 1.2 nf 1} {vbnc vbpc vdda vdda}
    add mbnc_diode nmos $n {w 0.42 l 3 nf 1} {vbnc vbnc vssa vssa}
    add mcbnc nmos $n {w 20 l 10 nf 2} {vssa vbnc vssa vssa}
    add mcbpc pmos $p {w 20 l 10 nf 2} {vdda vbpc vdda vdda}

    # POWER-DOWN
    add mpdb_n nmos $n {w 0.42 l 0.15 nf 1} {pd_b pd vssa vssa}
    add mpdb_p pmos $p {w 0.84 l 0.15 nf 1} {pd_b pd vdda vdda}
    add moff_vbp pmos $p {w 1 l 0.15 nf 1} {vbp pd_b vdda vdda}
    add moff_vbpc pmos $p {w 1 l 0.15 nf 1} {vbpc pd_b vdda vdda}
    add moff_vbn nmos $n {w 1 l 0.15 nf 1} {vbn_rep pd vssa vssa}
    add moff_vbnc nmos $n {w 1 l 0.15 nf 1} {vbnc pd vssa vssa}
    add moff_ibcp nmos $n {w 1 l 0.15 nf 1} {ib_cp pd vssa vssa}

    # PARKING VOLTAGES
    add rtap1 res $rh {l 16} {vdda tap_p vssa}
    add rtap2 res $rh {l 47} {tap_p tap_n vssa}
    add rtap3 res $rh {l 19} {tap_n tap_bottom vssa}
    add mtap_off nmos $n {w 2 l 0.15 nf 1} {tap_bottom pd_b vssa vssa}
    add mrep_p pmos $pl {w 8 l 0.35 nf 1} {gate_p gate_p tap_p tap_p}
    add mrep_p_sink nmos $n {w 2.8 l 1.4 nf 1} {gate_p ib_cp vssa vssa}
    add mfollow_p pmos $pl {w 20 l 0.35 nf 8} {vssa gate_p hold_p hold_p}
    add rpull_p res $rh {l 7.8} {pull_p hold_p vssa}
    add mpull_p_off pmos $p {w 2 l 0.15 nf 1} {pull_p pd vdda vdda}
    add mgate_p_off pmos $p {w 1 l 0.15 nf 1} {gate_p pd_b vdda vdda}
    add mrep_n nmos $n {w 2 l 0.5 nf 1} {gate_n gate_n tap_n vssa}
    add mrep_n_source pmos $p {w 5.6 l 1.4 nf 1} {gate_n vbp vdda vdda}
    add mfollow_n nmos $n {w 20 l 0.5 nf 1} {vdda gate_n hold_n vssa}
    add rpull_n res $rh {l 16.4} {hold_n pull_n vssa}
    add mpull_n_off nmos $n {w 2 l 0.15 nf 1} {pull_n pd_b vssa vssa}
    add mgate_n_off nmos $n {w 1 l 0.15 nf 1} {gate_n pd vssa vssa}
    # MOS capacitors are split so that no diffusion lies 15 um or more from its tap ring
    foreach k {1 2} {
        add mchold_n_$k pmos $p {w 20 l 10 nf 9} {vdda hold_n vdda vdda}
        add mchold_p_$k nmos $n {w 20 l 10 nf 9} {vssa hold_p vssa vssa}
    }

    # GATE LINES
    add rgate_n res $rh {l 22.5} {vbn_rep vbn_main vssa}
    add rgate_p res $rh {l 22.5} {vbp vbp_main vssa}
    foreach k {1 2 3 4} {
        add mcgate_n_$k nmos $nl {w 20 l 10 nf 8} {vssa vbn_main vssa vssa}
        add mcgate_p_$k pmos $p {w 24 l 10 nf 10} {vdda vbp_main vdda vdda}
    }

    # AMPLIFIER
    add amp_bias nmos $n {w 2 l 2 nf 1} {ib_amp ib_amp vssa vssa}
    add amp_tail_n nmos $n {w 2 l 2 nf 1} {amp_tail_n ib_amp vssa vssa}
    add amp_pull nmos $n {w 2 l 2 nf 1} {amp_pbias ib_amp vssa vssa}
    add amp_n1 nmos $nl {w 4 l 1 nf 1} {amp_left rep amp_tail_n vssa}
    add amp_n2 nmos $nl {w 4 l 1 nf 1} {amp_right vctrl amp_tail_n vssa}
    add amp_pdiode pmos $p {w 4 l 2 nf 1} {amp_pbias amp_pbias vdda vdda}
    add amp_tail_p pmos $p {w 4 l 2 nf 1} {amp_tail_p amp_pbias vdda vdda}
    add amp_load1 pmos $pl {w 2 l 1 nf 1} {amp_left amp_left vdda vdda}
    add amp_load2 pmos $pl {w 2 l 1 nf 1} {amp_right amp_right vdda vdda}
    add amp_out pmos $pl {w 2 l 1 nf 1} {vbn_rep amp_left vdda vdda}
    add amp_p1 pmos $pl {w 4 l 1 nf 1} {vssa rep amp_tail_p vdda}
    add amp_p2 pmos $pl {w 4 l 1 nf 1} {vbn_rep vctrl amp_tail_p vdda}

    # CAPACITORS
    add ccomp mim $cm {w 80 l 80} {rep vssa}
    add cgate_n mim $cm {w 40 l 40} {vbn_main vssa}
    add cgate_p mim $cm {w 40 l 40} {vdda vbp_main}
    add cbnc mim $cm {w 20 l 20} {vbnc vssa}
    add cbpc mim $cm {w 20 l 20} {vdda vbpc}
    add cgate_p_tap mim $cm {w 15 l 15} {gate_p vssa}
    add cgate_n_tap mim $cm {w 15 l 15} {gate_n vssa}
}

# Signal widths on metal3 and metal4
proc per::wire_width {net} {
    switch -- $net {
        vdda - vssa {return 2.0}
        up_i - upb_i - dn_i - dnb_i {return 1.5}
        vctrl - hold_p - hold_n {return 1.0}
        default {return 0.4}
    }
}

# DEVICE PLACEMENT
# Places the device with its generator origin at (ox, oy); returns its geometry in part coordinates.
proc per::place {name ox oy} {
    variable dev
    set d [dict get $dev $name]
    set gen [dict get $d gen]
    set params [dict get $d params]
    set defaults [sky130::${gen}_defaults]
    switch [dict get $d kind] {
        nmos - pmos {
            set extra {topc 1 botc 0 min_allc 0 min_effl 0.3}
        }
        mim {
            set extra [list wmax [dict get $params w] lmax [dict get $params l]]
        }
        default {set extra {}}
    }
    set p [dict merge $defaults $params $extra]
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$p
    set cell per_$name
    cellname rename [instance list celldef $name] $cell
    writeall force $cell
    set geo [read_mag $cell.mag]
    lassign [dict get $geo FIXED] fx fy
    select cell $name
    box values 0 0 0 0
    move to [u [expr {$ox + $fx}]] [u [expr {$oy + $fy}]]
    select clear
    dict set dev $name origin [list $ox $oy]
    dict set dev $name geo $geo
    return $geo
}

proc per::shift {rects dx dy} {
    set out {}
    foreach rc $rects {
        lassign $rc a b c d
        lappend out [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }
    return $out
}

# Paint extent of a device relative to its origin
proc per::extent {geo} {
    set all {}
    dict for {layer rects} $geo {
        if {$layer eq "FIXED"} continue
        lappend all {*}$rects
    }
    return [bbox $all]
}

# A riser is a metal3 line from (x, y) up to the band track of net
proc per::riser {net x y {width {}}} {
    variable risers
    if {$width eq {}} {set width [wire_width $net]}
    lappend risers [list $net $x $y $width]
}

# TERMINAL WIRING OF ONE TRANSISTOR OR RESISTOR
# Even contact columns (and a resistor's lower end) drop to a metal2 bar below the ring; odd
# columns (and the upper end) join a metal2 bar inside the device. Both bars and the gate run to
# the right of the ring, where their risers start. The body rises from the ring's left side.
proc per::wire_device {name} {
    variable dev
    set d [dict get $dev $name]
    set kind [dict get $d kind]
    set geo [dict get $d geo]
    lassign [dict get $d origin] ox oy
    lassign [extent $geo] ex1 ey1 ex2 ey2
    set ex1 [expr {$ex1 + $ox}]; set ex2 [expr {$ex2 + $ox}]
    set ey1 [expr {$ey1 + $oy}]; set ey2 [expr {$ey2 + $oy}]
    set nets [dict get $d nets]

    if {$kind eq "res"} {
        lassign $nets net_a net_b net_body
        set ends [lsort -real -index 1 [shift [dict get $geo xpolycontact] $ox $oy]]
        lassign [lindex $ends 0] ax1 ay1 ax2 ay2
        lassign [lindex $ends 1] bx1 by1 bx2 by2
        set cols [list [list $ax1 $ay1 $ax2 $ay2] [list $bx1 $by1 $bx2 $by2]]
        set ring [shift [dict get $geo psubdiffcont] $ox $oy]
        set gate_net {}
    } else {
        lassign $nets net_d gate_net net_s net_body
        set net_a $net_d
        set net_b $net_s
        set ctype [expr {$kind eq "nmos" ? "ndiffc" : "pdiffc"}]
        set rtype [expr {$kind eq "nmos" ? "psubdiffcont" : "nsubdiffcont"}]
        set cols [lsort -real -index 0 [shift [dict get $geo $ctype] $ox $oy]]
        set ring [shift [dict get $geo $rtype] $ox $oy]
        set gates [shift [dict get $geo polycont] $ox $oy]
    }

    # ring sides
    set left [lindex [lsort -real -index 0 $ring] 0]
    lassign $left lx1 ly1 lx2 ly2
    set rb [bbox $ring]
    lassign $rb rx1 ry1 rx2 ry2

    set wa [wire_width $net_a]
    set ha [expr {max($wa, 0.45)}]
    set y_low [expr {$ey1 - 0.6 - $ha / 2.0}]
    set xr [expr {max($ex2, $rx2) + 0.9}]
    set wa [wire_width $net_a]
    set wb [wire_width $net_b]
    set x_b [expr {$xr + $wb / 2.0}]
    set x_a [expr {$x_b + $wb / 2.0 + 0.7 + $wa / 2.0}]
    set wg [expr {$gate_net eq {} ? 0.4 : [wire_width $gate_net]}]
    set x_g [expr {$x_a + $wa / 2.0 + 0.8 + $wg / 2.0}]

    # contact columns
    set ncol [llength $cols]
    set i 0
    set b_lo 1e9; set b_hi -1e9
    foreach c $cols {
        lassign $c cx1 cy1 cx2 cy2
        set cx [expr {($cx1 + $cx2) / 2.0}]
        set h [expr {$cy2 - $cy1}]
        if {$kind eq "res"} {
            set v1 [expr {$cy1 + 0.1}]; set v2 [expr {$cy2 - 0.1}]
        } elseif {$ncol == 2} {
            set v1 [expr {$cy1 + 0.05}]; set v2 [expr {$cy2 - 0.05}]
            if {$v2 - $v1 < 0.26} {
                set cc [expr {($cy1 + $cy2) / 2.0}]
                set v1 [expr {$cc - 0.13}]; set v2 [expr {$cc + 0.13}]
            }
        } else {
            set part [expr {($h - 0.5) / 2.0}]
            if {$i % 2 == 0} {
                set v1 [expr {$cy1 + 0.05}]; set v2 [expr {$cy1 + 0.05 + $part}]
            } else {
                set v1 [expr {$cy2 - 0.05 - $part}]; set v2 [expr {$cy2 - 0.05}]
            }
        }
        # narrow pads keep minimum-pitch columns apart, the long sides carry the end enclosure
        r metal1 [expr {$cx - 0.13}] [expr {$v1 - 0.03}] [expr {$cx + 0.13}] [expr {$v2 + 0.03}]
        r metal2 [expr {$cx - 0.13}] [expr {$v1 - 0.03}] [expr {$cx + 0.13}] [expr {$v2 + 0.03}]
        r via1 [expr {$cx - 0.13}] $v1 [expr {$cx + 0.13}] $v2
        if {$i % 2 == 0} {
            r metal2 [expr {$cx - 0.13}] $y_low [expr {$cx + 0.13}] [expr {$v2 + 0.03}]
        } else {
            if {$v1 - 0.03 < $b_lo} {set b_lo [expr {$v1 - 0.03}]}
            if {$v2 + 0.03 > $b_hi} {set b_hi [expr {$v2 + 0.03}]}
            if {![info exists b_x1]} {set b_x1 [expr {$cx - 0.13}]}
        }
        incr i
    }

    # bar A below the ring
    set first [lindex $cols 0]
    set ax [expr {([lindex $first 0] + [lindex $first 2]) / 2.0 - 0.13}]
    r metal2 $ax [expr {$y_low - $ha / 2.0}] [expr {$x_a + $wa / 2.0 + 0.1}] [expr {$y_low + $ha / 2.0}]
    via 2 [expr {$x_a - $wa / 2.0 + 0.05}] [expr {$y_low - $ha / 2.0 + 0.05}] \
        [expr {$x_a + $wa / 2.0 - 0.05}] [expr {$y_low + $ha / 2.0 - 0.05}]
    riser $net_a $x_a $y_low

    # bar B inside the device
    if {$b_hi - $b_lo > 3.0} {
        set b_lo [expr {$b_hi - 3.0}]
    }
    r metal2 $b_x1 $b_lo [expr {$x_b + $wb / 2.0 + 0.1}] $b_hi
    set yb [expr {($b_lo + $b_hi) / 2.0}]
    via 2 [expr {$x_b - $wb / 2.0 + 0.05}] [expr {$b_lo + 0.05}] \
        [expr {$x_b + $wb / 2.0 - 0.05}] [expr {$b_hi - 0.05}]
    riser $net_b $x_b $yb

    # gate line over the top contacts
    if {$gate_net ne {}} {
        set gb [bbox $gates]
        lassign $gb gx1 gy1 gx2 gy2
        r metal1 [expr {$gx1 - 0.06}] [expr {$gy1 - 0.03}] [expr {$gx2 + 0.06}] [expr {$gy2 + 0.03}]
        set vx [expr {$gx2 - 0.085}]
        via 1 [expr {$vx - 0.13}] $gy1 [expr {$vx + 0.13}] [expr {$gy1 + 0.26}]
        set yg [expr {$gy1 + 0.13}]
        r metal2 [expr {$vx - 0.16}] [expr {$yg - 0.15}] [expr {$x_g + $wg / 2.0}] [expr {$yg + 0.15}]
        via 2 [expr {$x_g - $wg / 2.0 + 0.05}] [expr {$yg - 0.14}] [expr {$x_g + $wg / 2.0 - 0.05}] [expr {$yg + 0.14}]
        riser $gate_net $x_g $yg
    }

    # body from the ring's left side
    set sy1 [expr {$ly1 + ($ly2 - $ly1) * 0.3}]
    set sy2 [expr {$ly2 - 0.2}]
    r mcon $lx1 $sy1 $lx2 $sy2
    set lc [expr {($lx1 + $lx2) / 2.0}]
    r metal1 [expr {$lc - 0.145}] [expr {$sy1 - 0.06}] [expr {$lc + 0.145}] [expr {$sy2 + 0.06}]
    via 1 [expr {$lc - 0.13}] [expr {$sy1 + 0.1}] [expr {$lc + 0.13}] [expr {$sy2 - 0.1}]
    set top [expr {$ey2 + 0.6}]
    r metal2 [expr {$lc - 0.16}] [expr {$sy1 + 0.07}] [expr {$lc + 0.16}] [expr {$top + 0.2}]
    via 2 [expr {$lc - 0.14}] [expr {$top - 0.14}] [expr {$lc + 0.14}] [expr {$top + 0.14}]
    r metal2 [expr {$lc - 0.2}] [expr {$top - 0.2}] [expr {$lc + 0.2}] [expr {$top + 0.2}]
    riser $net_body $lc $top 0.4

    return [list $ex1 [expr {$y_low - $ha / 2.0 - 0.3}] [expr {$x_g + $wg / 2.0 + 0.4}] [expr {$top + 0.3}]]
}

# TERMINAL WIRING OF ONE MIM CAPACITOR
# The top plate leaves on metal4 to the left and rises on metal3 beside the bottom plate; the
# bottom plate leaves on metal3 to the right.
proc per::wire_mim {name} {
    variable dev
    set d [dict get $dev $name]
    set geo [dict get $d geo]
    lassign [dict get $d origin] ox oy
    lassign [dict get $d nets] net_top net_bottom
    lassign [bbox [shift [dict get $geo metal3] $ox $oy]] bx1 by1 bx2 by2
    lassign [bbox [shift [dict get $geo mimcapcontact] $ox $oy]] tx1 ty1 tx2 ty2
    set wt [wire_width $net_top]
    set wb [wire_width $net_bottom]

    # the stub meets the plate's own metal4 rim, never the plate contact
    set x_t [expr {$bx1 - 2.0 - $wt / 2.0}]
    set yt [expr {$ty2 - 1.5}]
    r metal4 [expr {$x_t - $wt / 2.0}] [expr {$yt - 0.6}] [expr {$tx1 - 0.005}] [expr {$yt + 0.6}]
    via 3 [expr {$x_t - $wt / 2.0 + 0.05}] [expr {$yt - 0.5}] [expr {$x_t + $wt / 2.0 - 0.05}] [expr {$yt + 0.5}]
    riser $net_top $x_t $yt

    set x_b [expr {$bx2 + 2.0 + $wb / 2.0}]
    set yb [expr {$by1 + 1.5}]
    r metal3 [expr {$bx2 - 1.0}] [expr {$yb - 0.6}] [expr {$x_b + $wb / 2.0}] [expr {$yb + 0.6}]
    riser $net_bottom $x_b $yb
    return [list [expr {$x_t - $wt / 2.0 - 0.5}] $by1 [expr {$x_b + $wb / 2.0 + 0.5}] $by2]
}

# ROWS
proc per::row_list {} {
    set drivers {}
    foreach ph {up upb dn dnb} {
        foreach s {1n 1p 2n 2p 3n 3p} {lappend drivers m$ph$s}
    }
    lappend drivers mload_dn mload_dnb
    set gates {}
    foreach i {0 1 2 3 4 5} {
        foreach s {n${i}a n${i}b p${i}a p${i}b i${i}n i${i}p} {lappend gates mg[subst $s]}
    }
    set bias {mpdb_n mpdb_p moff_vbp moff_vbpc moff_vbn moff_vbnc moff_ibcp
        mbpc_pull mbpc_sw mbpc_diode mbnc_push mbnc_diode mcbnc mcbpc
        rtap1 rtap2 rtap3 mtap_off mrep_p mrep_p_sink mfollow_p rpull_p mpull_p_off mgate_p_off
        mrep_n mrep_n_source mfollow_n rpull_n mpull_n_off mgate_n_off rgate_n rgate_p}
    set amp {amp_bias amp_tail_n amp_pull amp_n1 amp_n2 amp_pdiode amp_tail_p
        amp_load1 amp_load2 amp_out amp_p1 amp_p2}
    set caps_p {mcgate_p_1 mcgate_p_2 mcgate_p_3 mcgate_p_4}
    set caps_n {mcgate_n_1 mcgate_n_2 mcgate_n_3 mcgate_n_4}
    set caps_hold {mchold_n_1 mchold_n_2 mchold_p_1 mchold_p_2}
    set mims {ccomp cgate_n cgate_p cbnc cbpc cgate_p_tap cgate_n_tap}
    return [list $drivers $gates $bias $amp $caps_p $caps_n $caps_hold $mims]
}

# AMPLIFIER GUARD RING
# A substrate ring around the amplifier's devices, tied to vssa on metal1.
proc per::guard {x1 y1 x2 y2} {
    set t 0.5
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $t}] $x1 [expr {$y2 - $t}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + $t}] $y2 [expr {$x2 - $t}] $y1 $x2 $y2] {
        r psubdiff $a $b $c $d
        r locali $a $b $c $d
    }
    r psubdiffcont [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y1 + 0.335}]
    r psubdiffcont [expr {$x1 + 0.165}] [expr {$y2 - 0.335}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    r psubdiffcont [expr {$x1 + 0.165}] [expr {$y1 + 0.6}] [expr {$x1 + 0.335}] [expr {$y2 - 0.6}]
    r psubdiffcont [expr {$x2 - 0.335}] [expr {$y1 + 0.6}] [expr {$x2 - 0.165}] [expr {$y2 - 0.6}]
}

# MAIN
proc bsc_cp_periph {} {
    set per::devices {}
    set per::dev [dict create]
    set per::risers {}
    set per::pins {}
    per::table

    load bsc_cp_periph
    units internal
    snap internal
    drc off

    set left_nets {up upb dn dnb code0 code1 code2 code3 code4 code5 en pd ib_amp}
    set right_nets {vdda vssa vctrl up_i upb_i dn_i dnb_i code_pb0 code_pb1 code_pb2 code_pb3
        code_pb4 code_pb5 code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 hold_p hold_n
        vbp_main vbn_main vbpc vbnc ib_cp vbp vbn_rep rep}

    # left trunk zone
    set pitch_t 1.6
    set x_left_zone 2.0
    set trunk_x [dict create]
    set x $x_left_zone
    foreach net $left_nets {
        dict set trunk_x $net [expr {$x + 0.3}]
        set x [expr {$x + $pitch_t}]
    }
    set x0 [expr {$x + 3.0}]

    # ROWS AND BANDS
    set y 2.0
    set band_nets {}
    set band_y {}
    set xmax $x0
    set rowno 0
    set rows [per::row_list]
    if {[info exists ::per_rows]} {
        set sel {}
        foreach k $::per_rows {lappend sel [lindex $rows $k]}
        set rows $sel
    }
    foreach row $rows {
        set per::risers {}
        set x $x0
        set tops {}
        set placed {}
        set amp_box {}
        foreach name $row {
            set kind [dict get $per::dev $name kind]
            if {$name eq "amp_bias"} {set x [expr {$x + 1.5}]}
            if {$kind eq "mim"} {
                set margin 4.0
            } else {
                set margin 2.0
            }
            # place once at the origin to learn the extent, then move into the row
            set geo [per::place $name 0 0]
            lassign [per::extent $geo] ex1 ey1 ex2 ey2
            set ox [expr {$x + $margin - $ex1}]
            set oy [expr {$y + 4.5 - $ey1}]
            select cell $name
            box values 0 0 0 0
            move to [per::u $ox] [per::u $oy]
            select clear
            dict set per::dev $name origin [list $ox $oy]
            if {$kind eq "mim"} {
                set b [per::wire_mim $name]
            } else {
                set b [per::wire_device $name]
            }
            lappend tops [lindex $b 3]
            if {[string match amp_* $name]} {
                if {$amp_box eq {}} {set amp_box $b}
                lassign $amp_box a1 a2 a3 a4
                lassign $b b1 b2 b3 b4
                set amp_box [list [expr {min($a1, $b1)}] [expr {min($a2, $b2)}] \
                    [expr {max($a3, $b3)}] [expr {max($a4, $b4)}]]
            }
            set x [expr {[lindex $b 2] + 0.8}]
            if {[string match amp_* $name] && $name eq "amp_p2"} {set x [expr {$x + 1.5}]}
        }
        if {$amp_box ne {}} {
            lassign $amp_box a1 a2 a3 a4
            per::guard [expr {$a1 - 1.2}] [expr {$a2 - 0.2}] [expr {$a3 + 0.2}] [expr {$a4 + 0.4}]
            per::riser vssa [expr {$a1 - 0.95}] [expr {$a4 + 0.1}] 0.4
            per::r mcon [expr {$a1 - 1.035}] [expr {$a4 - 2.0}] [expr {$a1 - 0.865}] [expr {$a4 - 0.2}]
            per::r metal1 [expr {$a1 - 1.1}] [expr {$a4 - 2.1}] [expr {$a1 - 0.8}] [expr {$a4 + 0.4}]
            per::via 1 [expr {$a1 - 1.08}] [expr {$a4 - 1.2}] [expr {$a1 - 0.82}] [expr {$a4 - 0.2}]
            per::r metal2 [expr {$a1 - 1.11}] [expr {$a4 - 1.26}] [expr {$a1 - 0.79}] [expr {$a4 + 0.3}]
            per::via 2 [expr {$a1 - 1.09}] [expr {$a4 - 0.04}] [expr {$a1 - 0.81}] [expr {$a4 + 0.24}]
            set tops [lappend tops [expr {$a4 + 0.6}]]
        }
        if {$x > $xmax} {set xmax $x}
        set ytop [expr {max([tcl::mathfunc::max {*}$tops], $y) + 1.5}]

        # band: one metal4 track a net, supplies at both edges of the band
        set nets {}
        foreach rs $per::risers {
            set net [lindex $rs 0]
            if {[lsearch $nets $net] < 0} {lappend nets $net}
        }
        set order {}
        if {[lsearch $nets vssa] >= 0} {lappend order vssa}
        foreach net $nets {
            if {$net ne "vssa" && $net ne "vdda"} {lappend order $net}
        }
        if {[lsearch $nets vdda] >= 0} {lappend order vdda}
        set ty $ytop
        set tracks [dict create]
        foreach net $order {
            set w [expr {$net eq "vssa" || $net eq "vdda" ? 4.0 : max([per::wire_width $net], 0.6)}]
            set ty [expr {$ty + $w / 2.0}]
            dict set tracks $net $ty
            set ty [expr {$ty + $w / 2.0 + 0.7}]
        }
        foreach r1 $per::risers {
            foreach r2 $per::risers {
                if {$r1 eq $r2} continue
                set gap [expr {abs([lindex $r1 1] - [lindex $r2 1]) - ([lindex $r1 3] + [lindex $r2 3]) / 2.0}]
                if {$gap < 0.45} {puts "RISER CLASH $r1 / $r2"}
            }
        }
        foreach rs $per::risers {
            lassign $rs net rx ry rw
            set yt [dict get $tracks $net]
            set tw [expr {$net eq "vssa" || $net eq "vdda" ? 4.0 : max([per::wire_width $net], 0.6)}]
            set vh [expr {max($tw / 2.0 - 0.25, 0.16)}]
            per::r metal3 [expr {$rx - $rw / 2.0}] $ry [expr {$rx + $rw / 2.0}] [expr {$yt + $vh + 0.05}]
            per::via 3 [expr {$rx - $rw / 2.0 + 0.05}] [expr {$yt - $vh}] [expr {$rx + $rw / 2.0 - 0.05}] [expr {$yt + $vh}]
        }
        dict set band_nets $rowno $tracks
        set span [dict create]
        foreach rs $per::risers {
            lassign $rs net rx ry rw
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] s1 s2
                dict set span $net [list [expr {min($s1, $rx - $rw / 2.0)}] [expr {max($s2, $rx + $rw / 2.0)}]]
            } else {
                dict set span $net [list [expr {$rx - $rw / 2.0}] [expr {$rx + $rw / 2.0}]]
            }
        }
        dict set band_y $rowno $span
        set y [expr {$ty + 3.0}]
        incr rowno
    }
    set ymax $y

    # right trunk zone
    set counts [dict create]
    dict for {rowno tracks} $band_nets {
        dict for {net ty} $tracks {dict incr counts $net}
    }
    set x [expr {$xmax + 3.0}]
    set trunk_nets {}
    foreach net [concat {vssa vdda} $right_nets [dict keys $counts]] {
        if {[lsearch $left_nets $net] >= 0 || [lsearch $trunk_nets $net] >= 0} continue
        if {[lsearch $right_nets $net] < 0 && [dict get $counts $net] < 2} continue
        lappend trunk_nets $net
        set w [expr {$net eq "vssa" || $net eq "vdda" ? 6.0 : max([per::wire_width $net], 0.6)}]
        dict set trunk_x $net [expr {$x + $w / 2.0}]
        set x [expr {$x + $w + 1.0}]
    }
    set width [expr {$x + 1.5}]

    # pins: right edge for crossing nets, left edge for top-level ports
    set pin_y [dict create]
    set py 3.0
    foreach net $right_nets {
        switch -- $net {
            vdda - vssa {set h 6.0}
            vctrl - hold_p - hold_n {set h 2.5}
            default {set h 0.8}
        }
        dict set pin_y $net [list $py [expr {$py + $h}]]
        set py [expr {$py + $h + 1.6}]
    }
    set py 3.0
    foreach net $left_nets {
        dict set pin_y $net [list $py [expr {$py + 0.8}]]
        set py [expr {$py + 2.4}]
    }

    # trunks, their track ends and pins
    foreach net [concat $left_nets $trunk_nets] {
        set tx [dict get $trunk_x $net]
        set w [expr {$net eq "vssa" || $net eq "vdda" ? 6.0 : max([per::wire_width $net], 0.6)}]
        set ys {}
        dict for {rowno tracks} $band_nets {
            if {[dict exists $tracks $net]} {
                set ty [dict get $tracks $net]
                lappend ys $ty
                lassign [dict get $band_y $rowno $net] s1 s2
                set tw [expr {$net eq "vssa" || $net eq "vdda" ? 4.0 : max([per::wire_width $net], 0.6)}]
                set a [expr {min($s1, $tx - $w / 2.0)}]
                set b [expr {max($s2, $tx + $w / 2.0)}]
                per::r metal4 $a [expr {$ty - $tw / 2.0}] $b [expr {$ty + $tw / 2.0}]
                per::via 3 [expr {$tx - $w / 2.0 + 0.1}] [expr {$ty - $tw / 2.0 + 0.1}] \
                    [expr {$tx + $w / 2.0 - 0.1}] [expr {$ty + $tw / 2.0 - 0.1}]
                dict set band_y $rowno $net [list $a $b]
            }
        }
        if {![dict exists $pin_y $net]} {
            per::r metal3 [expr {$tx - $w / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 2.0}] \
                [expr {$tx + $w / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 2.0}]
            continue
        }
        lassign [dict get $pin_y $net] p1 p2
        lappend ys $p1 $p2
        set t1 [expr {[tcl::mathfunc::min {*}$ys] - 2.5}]
        set t2 [expr {[tcl::mathfunc::max {*}$ys] + 2.5}]
        per::r metal3 [expr {$tx - $w / 2.0}] $t1 [expr {$tx + $w / 2.0}] $t2
        if {[lsearch $left_nets $net] >= 0} {
            per::r metal2 0 $p1 [expr {$tx + $w / 2.0 + 0.1}] $p2
        } else {
            per::r metal2 [expr {$tx - $w / 2.0 - 0.1}] $p1 $width $p2
        }
        per::via 2 [expr {$tx - $w / 2.0 + 0.05}] [expr {$p1 + 0.1}] [expr {$tx + $w / 2.0 - 0.05}] [expr {$p2 - 0.1}]
        if {[lsearch $left_nets $net] >= 0} {
            box values [per::u 0.1] [per::u [expr {$p1 + 0.1}]] [per::u 0.5] [per::u [expr {$p2 - 0.1}]]
        } else {
            box values [per::u [expr {$width - 0.5}]] [per::u [expr {$p1 + 0.1}]] [per::u [expr {$width - 0.1}]] [per::u [expr {$p2 - 0.1}]]
        }
        label $net center metal2
    }

    # tracks of nets without trunks
    dict for {rowno tracks} $band_nets {
        dict for {net ty} $tracks {
            if {[dict exists $trunk_x $net]} continue
            lassign [dict get $band_y $rowno $net] s1 s2
            set tw [expr {max([per::wire_width $net], 0.6)}]
            per::r metal4 [expr {$s1 - 0.3}] [expr {$ty - $tw / 2.0}] [expr {$s2 + 0.3}] [expr {$ty + $tw / 2.0}]
        }
    }

    set per::extent [list 0 0 $width $ymax]
    puts "PERIPH SIZE $width x $ymax um"
    select top cell
    save bsc_cp_periph
}
