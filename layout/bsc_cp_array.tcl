namespace eval bsc_arr {
    variable pitch 3.6
    variable lane_x 1.4
    variable lane_w 0.3
    variable track_pitch 0.7
    variable track_w 0.3
    variable margin 0.8
    variable rail_h 5.0
    variable fan_pitch 0.9
    variable geometry
    variable tracks
    variable ymap
    variable pins {}
    variable ports {}

    # DEVICES
    # name kind w l gate-side
    variable device_list {
        pcode2  pfet_01v8     25   0.15 both
        pcode   pfet_01v8     25   0.15 top
        psw     pfet_01v8_lvt 20   0.35 bottom
        pdummy  pfet_01v8_lvt 10   0.35 bottom
        phold   pfet_01v8_lvt 3    0.35 top
        psource pfet_01v8     5.6  1.4  top
        pcasc   pfet_01v8     2    0.5  top
        ncasc   nfet_01v8     1    0.5  bottom
        nsink   nfet_01v8     2.8  1.4  bottom
        nhold   nfet_01v8     0.42 0.15 bottom
        ndummy  nfet_01v8     0.42 0.15 top
        nsw     nfet_01v8     0.84 0.15 top
        ncode   nfet_01v8     2    0.15 bottom
        pclamp  pfet_01v8     0.42 0.15 top
        nclamp  nfet_01v8     0.42 0.15 top
    }

    # Rows drawn with another row's device
    variable row_device {pcode_a pcode2 pcode_b pcode2 pcode_c pcode}

    # VERTICAL STACK
    # The unit's own nets are segment buses, one metal2 track a segment and net in the channel where
    # that net's lane passes.
    variable stack {
        rail vdda {}
        chan ch0  {code_pb0 code_pb1 code_pb2 code_pb3 code_pb4 code_pb5 vssa}
        row  pcode_a {}
        tap  tpa {}
        row  pcode_b {}
        tap  tpb {}
        row  pcode_c {}
        chan ch1  {up_r0 up_r1 up_r2 up_r3 up_r4 up_r5 prep_r pref_r}
        row  psw {}
        chan ch2  {upb_i vssa}
        row  pdummy {}
        chan ch3  {up_i hold_p up_s0 up_s1 up_s2 up_s3 up_s4 up_s5 prep_s pref_s}
        row  phold {}
        chan ch4  {vbp_main vbp}
        row  psource {}
        chan ch5  {vbpc up_d0 up_d1 up_d2 up_d3 up_d4 up_d5 prep_d pref_d}
        row  pcasc {}
        mid  mid  {vdda vctrl rep vbp vbn_rep ib_cp vssa}
        row  ncasc {}
        chan nch5 {vbnc dn_d0 dn_d1 dn_d2 dn_d3 dn_d4 dn_d5 rep_d ppull_d ref_d master_d}
        row  nsink {}
        chan nch4 {vbn_main vbn_rep ib_cp}
        row  nhold {}
        chan nch3 {dnb_i hold_n dn_s0 dn_s1 dn_s2 dn_s3 dn_s4 dn_s5 rep_s ppull_s ref_s master_s}
        row  ndummy {}
        chan nch2 {dn_i vdda}
        row  nsw {}
        chan nch1 {dn_r0 dn_r1 dn_r2 dn_r3 dn_r4 dn_r5 rep_r ppull_r ref_r master_r}
        row  ncode {}
        chan nch0 {code_n0 code_n1 code_n2 code_n3 code_n4 code_n5 vdda}
        rail vssa {}
    }

    # COLUMN ORDER
    # Units in one-dimensional common centroid: pair slot p (0 nearest the centre) holds segment
    # 5 - (trailing zeros of p); slot 0 holds segment 0 and the spare.
    variable side_order {dummy dummy nref nref pref pref master rep rep rep rep rep rep rep rep}

    # Pins on the left edge, top to bottom, with their heights
    variable pin_order {
        code_pb0 0.6 code_pb1 0.6 code_pb2 0.6 code_pb3 0.6 code_pb4 0.6 code_pb5 0.6
        code_n0 0.6 code_n1 0.6 code_n2 0.6 code_n3 0.6 code_n4 0.6 code_n5 0.6
        upb_i 0.6 up_i 0.6 dn_i 0.6 dnb_i 0.6
        vssa 5.0
        hold_p 2.0 hold_n 2.0 vbpc 0.6 vbnc 0.6 vbp_main 0.6 vbn_main 0.6
        vbp 0.6 vbn_rep 0.6 ib_cp 0.6 rep 0.6 vctrl 2.0
    }
}

# HELPERS
# Coordinates carry their unit, so the caller's snap and units settings do not matter
proc bsc_arr::u {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc bsc_arr::rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box [u $xa] [u $ya] [u $xb] [u $yb]
    paint $layer
}

proc bsc_arr::place {cell x y} {
    box 0um 0um 0um 0um
    getcell $cell child 0um 0um parent [u $x] [u $y]
}

proc bsc_arr::via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc bsc_arr::via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Reads the channel and gate-contact extents back from the saved device cell, because the generator
# shifts the device to centre its bounding box.
proc bsc_arr::measure {cell} {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    set scale 0.01
    if {[regexp {magscale 1 2} $text]} {set scale 0.005}
    set layer ""
    set gate {}
    set poly_contact {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        if {$layer in {nmos pmos pmoslvt nmoslvt}} {
            set gate [list [expr {$y1 * $scale}] [expr {$y2 * $scale}]]
        }
        if {$layer eq "polycont"} {
            lappend poly_contact [expr {($y1 + $y2) * $scale / 2.0}]
        }
    }
    if {$gate eq {} || $poly_contact eq {}} {
        error "device cell $cell has no channel or no gate contact"
    }
    return [list [lindex $gate 0] [lindex $gate 1] [lsort -real $poly_contact]]
}

proc bsc_arr::make_devices {} {
    variable device_list
    variable geometry
    load arr_scratch
    foreach {name kind w l side} $device_list {
        set top [expr {$side in {top both} ? 1 : 0}]
        set bottom [expr {$side in {bottom both} ? 1 : 0}]
        set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] \
            [list w $w l $l nf 1 guard 0 topc $top botc $bottom \
                 viasrc 0 viadrn 0 viagate 0]]
        set before [cellname list children arr_scratch]
        box 0um 0um 0um 0um
        magic::gencell sky130::sky130_fd_pr__$kind gen_$name {*}$params
        set made {}
        foreach cell [cellname list children arr_scratch] {
            if {[lsearch -exact $before $cell] < 0} {set made $cell}
        }
        if {$made eq ""} {error "generator made no cell for $name"}
        cellname rename $made arr_dev_$name
        load arr_dev_$name
        save arr_dev_$name
        lassign [measure arr_dev_$name] y0 y1 gy
        dict set geometry $name [dict create cell arr_dev_$name w $w l $l side $side \
            y0 $y0 y1 $y1 gy $gy]
        load arr_scratch
    }
}

# VERTICAL PLAN
# Every y is measured down from the top edge (0) and shifted when painted.
proc bsc_arr::plan {} {
    variable stack
    variable geometry
    variable ymap
    variable tracks
    variable rail_h
    variable margin
    variable track_pitch
    set ymap [dict create]
    set tracks [dict create]
    set y 0.0
    foreach {kind name content} [concat $stack [list end end end]] {
        if {$kind eq "end"} break
        switch $kind {
            rail {
                dict set ymap rail_$name.t $y
                dict set ymap rail_$name.b [expr {$y - $rail_h}]
                set y [expr {$y - $rail_h}]
            }
            chan - mid {
                dict set ymap $name.t $y
                set start [expr {$y - $margin}]
                if {$kind eq "mid"} {
                    # well taps of both rings, then the bus
                    dict set ymap ntap.t [expr {$y - 0.8}]
                    dict set ymap ntap.b [expr {$y - 1.4}]
                    dict set ymap nwell.b [expr {$y - 1.6}]
                    dict set ymap ptap.t [expr {$y - 2.0}]
                    dict set ymap ptap.b [expr {$y - 2.6}]
                    set start [expr {$y - 3.2}]
                }
                set index 0
                foreach net $content {
                    set ty [expr {$start - $track_pitch / 2.0 - $index * $track_pitch}]
                    dict lappend tracks $name [list $net $ty]
                    incr index
                }
                set y [expr {$start - $index * $track_pitch - $margin}]
                dict set ymap $name.b $y
                dict set ymap $name.center [expr {$start - $index * $track_pitch / 2.0}]
                dict set ymap $name.first [expr {$start - 0.1}]
                dict set ymap $name.last [expr {$start - $index * $track_pitch + 0.1}]
            }
            tap {
                dict set ymap $name.t $y
                dict set ymap $name.tap [expr {$y - 1.2}]
                set y [expr {$y - 2.4}]
                dict set ymap $name.b $y
            }
            row {
                set w [dict get $geometry [row_device $name] w]
                dict set ymap $name.t $y
                dict set ymap $name.b [expr {$y - $w}]
                set y [expr {$y - $w}]
            }
        }
    }
    dict set ymap bottom $y
}

proc bsc_arr::row_device {row} {
    variable row_device
    if {[dict exists $row_device $row]} {return [dict get $row_device $row]}
    return $row
}

proc bsc_arr::y {key} {
    variable ymap
    return [dict get $ymap $key]
}

proc bsc_arr::track_y {chan net} {
    variable tracks
    foreach entry [dict get $tracks $chan] {
        if {[lindex $entry 0] eq $net} {return [lindex $entry 1]}
    }
    error "no track $net in $chan"
}

# COLUMN CELLS
# Rows of a column: device, the channel its gate line reaches, and where each strip goes (L or R lane,
# or "bridge" to the other strip).
proc bsc_arr::gate_channel {row} {
    set map {pcode_a ch0 psw ch2 pdummy ch3 phold ch3 psource ch4 pcasc ch5
             ncasc nch5 nsink nch4 nhold nch3 ndummy nch3 nsw nch2 ncode nch0}
    return [dict get $map $row]
}

proc bsc_arr::device {row x yt {bridge 0}} {
    variable geometry
    variable lane_x
    variable lane_w
    set g [dict get $geometry [row_device $row]]
    set l [dict get $g l]
    set w [dict get $g w]
    set y0 [dict get $g y0]
    set y1 [dict get $g y1]
    set oy [expr {$yt - $y1}]
    place [dict get $g cell] $x $oy
    set yb [expr {$yt - $w}]

    # strips onto metal1
    set sx [expr {$l / 2.0 + 0.145}]
    foreach side {-1 1} {
        set cx [expr {$x + $side * $sx}]
        rect mcon [expr {$cx - 0.085}] [expr {$yb + 0.12}] [expr {$cx + 0.085}] [expr {$yt - 0.12}]
        rect metal1 [expr {$cx - 0.115}] [expr {$yb + 0.06}] [expr {$cx + 0.115}] [expr {$yt - 0.06}]
    }

    # jogs to the lanes
    set jy [expr {($yt + $yb) / 2.0}]
    set jh [expr {min(0.15, ($w - 0.12) / 2.0)}]
    if {$bridge} {
        rect metal1 [expr {$x - $sx}] [expr {$jy - $jh}] [expr {$x + $sx}] [expr {$jy + $jh}]
        rect metal1 [expr {$x - $lane_x}] [expr {$jy - $jh}] [expr {$x - $sx}] [expr {$jy + $jh}]
    } else {
        rect metal1 [expr {$x - $lane_x}] [expr {$jy - $jh}] [expr {$x - $sx}] [expr {$jy + $jh}]
        rect metal1 [expr {$x + $sx}] [expr {$jy - $jh}] [expr {$x + $lane_x}] [expr {$jy + $jh}]
    }

    # gate contact pads
    set pads {}
    foreach relative [dict get $g gy] {
        set gy [expr {$oy + $relative}]
        rect mcon [expr {$x - 0.085}] [expr {$gy - 0.085}] [expr {$x + 0.085}] [expr {$gy + 0.085}]
        rect metal1 [expr {$x - 0.115}] [expr {$gy - 0.145}] [expr {$x + 0.115}] [expr {$gy + 0.145}]
        lappend pads $gy
    }
    return $pads
}

proc bsc_arr::gate_stub {x gy chan} {
    if {$gy > ([y $chan.t] + [y $chan.b]) / 2.0} {
        # gate below its channel
        set far [y $chan.last]
    } else {
        set far [y $chan.first]
    }
    rect metal1 [expr {$x - 0.15}] $gy [expr {$x + 0.15}] $far
}

proc bsc_arr::lane {side x ytop ybot} {
    variable lane_x
    variable lane_w
    set cx [expr {$x + $side * $lane_x}]
    rect metal1 [expr {$cx - $lane_w / 2.0}] $ybot [expr {$cx + $lane_w / 2.0}] $ytop
}

proc bsc_arr::dummy_poly {rows x} {
    variable geometry
    foreach row $rows {
        set l [dict get $geometry [row_device $row] l]
        rect poly [expr {$x - $l / 2.0}] [y $row.b] [expr {$x + $l / 2.0}] [y $row.t]
    }
}

proc bsc_arr::column_cell {name pmos nmos} {
    load $name
    set pmos_rows {pcode_a pcode_b pcode_c psw pdummy phold psource pcasc}
    set nmos_rows {ncasc nsink nhold ndummy nsw ncode}

    # PMOS half
    if {$pmos eq "none"} {
        dummy_poly $pmos_rows 0
    } else {
        # The code switch is three devices in parallel, so that well taps reach every part of it
        set pending {}
        foreach row $pmos_rows {
            if {$pmos eq "ref" && $row in {pdummy phold}} continue
            set pads [device $row 0 [y $row.t] [expr {$row eq "pdummy"}]]
            if {$row in {pcode_a pcode_b pcode_c}} {
                set upper [lindex $pads end]
                if {$pending ne ""} {
                    rect metal1 -0.15 $pending 0.15 $upper
                } else {
                    gate_stub 0 $upper ch0
                }
                set pending [expr {[llength $pads] > 1 ? [lindex $pads 0] : ""}]
                continue
            }
            gate_stub 0 [lindex $pads 0] [gate_channel $row]
        }
        lane -1 0 [y rail_vdda.t] [y pcode_c.b]
        lane -1 0 [y psw.t] [y psource.b]
        lane 1 0 [y pcode_a.t] [y psw.b]
        if {$pmos eq "unit"} {lane 1 0 [expr {[y ch3.t] - 0.3}] [y phold.b]}
        lane 1 0 [y psource.t] [y pcasc.b]
        lane -1 0 [y pcasc.t] [y mid.b]
    }

    # NMOS half
    if {$nmos eq "none"} {
        dummy_poly $nmos_rows 0
    } else {
        foreach row $nmos_rows {
            if {$nmos eq "ref" && $row in {nhold ndummy}} continue
            set pads [device $row 0 [y $row.t] [expr {$row eq "ndummy"}]]
            gate_stub 0 [lindex $pads 0] [gate_channel $row]
        }
        if {$pmos eq "none"} {
            lane -1 0 [expr {[y mid.t] - 0.3}] [y ncasc.b]
        } else {
            lane -1 0 [y mid.t] [y ncasc.b]
        }
        lane 1 0 [y ncasc.t] [y nsink.b]
        lane -1 0 [y nsink.t] [y nsw.b]
        if {$nmos eq "unit"} {lane 1 0 [y nhold.t] [expr {[y nch3.b] + 0.3}]}
        lane 1 0 [y nsw.t] [y ncode.b]
        lane -1 0 [y ncode.t] [y rail_vssa.b]
    }
    save $name
}

# The clamps of segment k hang off the segment buses at the right end; their gates come from the far
# half over metal3.
proc bsc_arr::clamp_cell {} {
    variable geometry
    load arr_col_clamp
    set pt [expr {[y pcode_c.b] + 4.0}]
    set gy [device pclamp 0 $pt]
    set pb [expr {$pt - 0.42}]
    lane 1 0 $pt [expr {[y ch1.b] + 0.3}]
    lane -1 0 $pt [expr {[y ch3.b] + 0.3}]
    rect metal1 -0.15 $gy 0.15 [expr {$gy + 0.5}]
    via1 0 [expr {$gy + 0.35}]
    rect metal2 -0.8 [expr {$gy + 0.2}] 0.16 [expr {$gy + 0.5}]
    variable pclamp_via [expr {$gy + 0.35}]

    set nt [expr {([y nch2.t] + [y nch2.b]) / 2.0 - 0.1}]
    set gy [device nclamp 0 $nt]
    lane -1 0 [expr {[y nch3.t] - 0.3}] [expr {$nt - 0.42}]
    lane 1 0 $nt [expr {[y nch1.b] + 0.3}]
    rect metal1 -0.15 $gy 0.15 [expr {$gy + 0.5}]
    via1 0 [expr {$gy + 0.35}]
    rect metal2 -0.16 [expr {$gy + 0.2}] 0.8 [expr {$gy + 0.5}]
    variable nclamp_via [expr {$gy + 0.35}]
    save arr_col_clamp
}

# UNIT ORDER
proc bsc_arr::unit_order {} {
    set pairs {}
    for {set p 0} {$p < 32} {incr p} {
        if {$p == 0} {
            lappend pairs 0
            continue
        }
        set zeros 0
        set v $p
        while {($v & 1) == 0} {
            incr zeros
            set v [expr {$v >> 1}]
        }
        lappend pairs [expr {5 - $zeros}]
    }
    set left {}
    set right {}
    for {set p 31} {$p >= 0} {incr p -1} {
        lappend left [lindex $pairs $p]
    }
    for {set p 0} {$p < 32} {incr p} {
        if {$p == 0} {
            lappend right spare
        } else {
            lappend right [lindex $pairs $p]
        }
    }
    return [concat $left $right]
}

proc bsc_arr::column_list {} {
    variable side_order
    set columns {}
    foreach kind $side_order {lappend columns $kind}
    foreach segment [unit_order] {
        if {$segment eq "spare"} {
            lappend columns dummy
        } else {
            lappend columns unit$segment
        }
    }
    foreach kind [lreverse $side_order] {lappend columns $kind}
    return $columns
}

# Net of each track via, by column kind: channel lane net
proc bsc_arr::column_vias {kind} {
    if {[regexp {^unit(\d)$} $kind -> k]} {
        return [list ch0 G code_pb$k  ch1 R up_r$k  ch2 G upb_i  ch3 G up_i  ch3 R hold_p \
            ch3 L up_s$k  ch4 G vbp_main  ch5 G vbpc  ch5 R up_d$k  mid L vctrl \
            nch5 G vbnc  nch5 R dn_d$k  nch4 G vbn_main  nch3 G dnb_i  nch3 R hold_n \
            nch3 L dn_s$k  nch2 G dn_i  nch1 R dn_r$k  nch0 G code_n$k]
    }
    set pmos {}
    set nmos {}
    switch $kind {
        rep    {set pmos prep;  set nmos rep;    set middle rep;     set sink vbn_rep; set source vbp}
        pref   {set pmos pref;  set nmos ppull;  set middle vbp;     set sink ib_cp;   set source vbp}
        nref   {set nmos ref;   set middle ib_cp;   set sink ib_cp}
        master {set nmos master; set middle vbn_rep; set sink vbn_rep}
        default {return {}}
    }
    set vias {}
    if {$pmos ne ""} {
        lappend vias ch0 G vssa  ch1 R ${pmos}_r  ch2 G vssa  ch3 L ${pmos}_s  ch4 G $source \
            ch5 G vbpc  ch5 R ${pmos}_d
    }
    lappend vias mid L $middle  nch5 G vbnc  nch5 R ${nmos}_d  nch4 G $sink  nch3 L ${nmos}_s \
        nch2 G vdda  nch1 R ${nmos}_r  nch0 G vdda
    return $vias
}

# TOP CELL
proc bsc_arr::paint_tap {kind x1 y1 x2 y2 {metal 1}} {
    # kind nsub or psub; strip with contacts along its length
    set vertical [expr {abs($y2 - $y1) > abs($x2 - $x1)}]
    rect ${kind}diff $x1 $y1 $x2 $y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$vertical} {
        set c [list [expr {$cx - 0.085}] [expr {min($y1, $y2) + 0.2}] [expr {$cx + 0.085}] [expr {max($y1, $y2) - 0.2}]]
    } else {
        set c [list [expr {min($x1, $x2) + 0.2}] [expr {$cy - 0.085}] [expr {max($x1, $x2) - 0.2}] [expr {$cy + 0.085}]]
    }
    rect locali $x1 $y1 $x2 $y2
    rect ${kind}diffcont {*}$c
    if {$metal} {
        rect metal1 $x1 $y1 $x2 $y2
        rect mcon {*}$c
    }
}

proc bsc_arr::top {} {
    variable pitch
    variable tracks
    variable lane_x
    variable fan_pitch
    variable pin_order
    variable rail_h
    variable track_w

    set columns [column_list]
    set count [llength $columns]
    # The vssa line sits between the switching and the bias lines as a shield
    set fan_nets {vdda}
    foreach {net h} $pin_order {
        if {[lsearch -exact $fan_nets $net] < 0} {lappend fan_nets $net}
    }
    set fan_x [dict create]
    set index 0
    foreach net $fan_nets {
        dict set fan_x $net [expr {1.6 + $index * $fan_pitch}]
        incr index
    }
    set ring_l [expr {1.6 + $index * $fan_pitch + 0.6}]
    set x0 [expr {$ring_l + 0.6 + 2.2}]
    set last [expr {$x0 + ($count - 1) * $pitch}]
    set clamp0 [expr {$last + $pitch}]
    set clamp_last [expr {$clamp0 + 5 * $pitch}]
    set ring_r [expr {$clamp_last + 2.2}]
    set right [expr {$ring_r + 0.6 + 0.6}]
    set height [expr {-[y bottom]}]

    load bsc_cp_array

    # columns, all in the cell's own frame shifted up by the height
    set columnx {}
    for {set j 0} {$j < $count} {incr j} {
        set kind [lindex $columns $j]
        set x [expr {$x0 + $j * $pitch}]
        lappend columnx $x
        switch -glob $kind {
            unit* {set cell arr_col_unit}
            rep - pref {set cell arr_col_ref}
            nref - master {set cell arr_col_nmos}
            dummy {set cell arr_col_dummy}
        }
        place $cell $x $height
    }
    for {set k 0} {$k < 6} {incr k} {
        place arr_col_clamp [expr {$clamp0 + $k * $pitch}] $height
    }
    # The rest is painted in the top frame, so shift every y by the height
    variable shift $height

    # rails
    shifted_rect metal1 0 [y rail_vdda.t] $right [y rail_vdda.b]
    shifted_rect metal2 0 [y rail_vdda.t] $right [y rail_vdda.b]
    shifted_rect via1 0.2 [expr {[y rail_vdda.t] - 0.2}] [expr {$right - 0.2}] [expr {[y rail_vdda.b] + 0.2}]
    shifted_rect metal1 0 [y rail_vssa.t] $right [y rail_vssa.b]
    shifted_rect metal2 0 [y rail_vssa.t] $right [y rail_vssa.b]
    shifted_rect via1 0.2 [expr {[y rail_vssa.t] - 0.2}] [expr {$right - 0.2}] [expr {[y rail_vssa.b] + 0.2}]

    # guard rings and well
    set top_tap [expr {[y rail_vdda.t] - $rail_h / 2.0}]
    set bottom_tap [expr {[y rail_vssa.t] - $rail_h / 2.0}]
    shifted_rect nwell [expr {$ring_l - 0.3}] [expr {$top_tap + 0.6}] [expr {$ring_r + 0.9}] [y nwell.b]
    shifted_tap nsub $ring_l [expr {$top_tap + 0.3}] [expr {$ring_r + 0.6}] [expr {$top_tap - 0.3}]
    shifted_tap nsub $ring_l [y ntap.t] [expr {$ring_r + 0.6}] [y ntap.b] 0
    shifted_tap nsub $ring_l [expr {$top_tap + 0.3}] [expr {$ring_l + 0.6}] [y ntap.b]
    shifted_tap nsub $ring_r [expr {$top_tap + 0.3}] [expr {$ring_r + 0.6}] [y ntap.b]
    shifted_tap psub $ring_l [expr {$bottom_tap + 0.3}] [expr {$ring_r + 0.6}] [expr {$bottom_tap - 0.3}]
    shifted_tap psub $ring_l [y ptap.t] [expr {$ring_r + 0.6}] [y ptap.b] 0
    shifted_tap psub $ring_l [y ptap.t] [expr {$ring_l + 0.6}] [expr {$bottom_tap - 0.3}]
    shifted_tap psub $ring_r [y ptap.t] [expr {$ring_r + 0.6}] [expr {$bottom_tap - 0.3}]

    # Well taps within the latch-up distance of every device: li strips under the tracks of each channel,
    # and in the breaks of the code switch strips strapped on metal2 through islands between the lanes.
    foreach chan {ch0 ch1 ch2 ch3 ch4 ch5} {
        set cy [y $chan.center]
        shifted_tap nsub $ring_l [expr {$cy + 0.3}] [expr {$ring_r + 0.6}] [expr {$cy - 0.3}] 0
    }
    foreach chan {nch5 nch4 nch3 nch2 nch1 nch0} {
        set cy [y $chan.center]
        set xb [expr {$chan eq "nch2" ? $last + 1.8 : $ring_r + 0.6}]
        shifted_tap psub $ring_l [expr {$cy + 0.3}] $xb [expr {$cy - 0.3}] 0
    }
    foreach chan {tpa tpb} {
        set cy [y $chan.tap]
        shifted_tap nsub $ring_l [expr {$cy + 0.3}] [expr {$ring_r + 0.6}] [expr {$cy - 0.3}] 0
        shifted_rect metal2 $ring_l [expr {$cy + 0.3}] [expr {$ring_r + 0.6}] [expr {$cy - 0.3}]
        shifted_via1 [expr {$ring_l + 0.3}] $cy
        shifted_via1 [expr {$ring_r + 0.3}] $cy
        set islands [concat $columnx]
        for {set k 0} {$k < 6} {incr k} {lappend islands [expr {$clamp0 + $k * $pitch}]}
        foreach x $islands {
            foreach side {-1 1} {
                set ix [expr {$x + $side * 0.725}]
                shifted_rect metal1 [expr {$ix - 0.275}] [expr {$cy - 0.3}] [expr {$ix + 0.275}] [expr {$cy + 0.3}]
                shifted_rect mcon [expr {$ix - 0.085}] [expr {$cy - 0.085}] [expr {$ix + 0.085}] [expr {$cy + 0.085}]
                shifted_via1 $ix $cy
            }
        }
    }

    # tracks: internal buses span the columns, crossing nets reach their fan-out line
    set clamp_nets {code_pb0 code_pb1 code_pb2 code_pb3 code_pb4 code_pb5
                    code_n0 code_n1 code_n2 code_n3 code_n4 code_n5
                    up_r0 up_r1 up_r2 up_r3 up_r4 up_r5 dn_r0 dn_r1 dn_r2 dn_r3 dn_r4 dn_r5
                    hold_p hold_n}
    set fan_points [dict create]
    dict for {chan entries} $tracks {
        foreach entry $entries {
            lassign $entry net ty
            set xa [expr {$x0 - 1.8}]
            set xb [expr {$last + 1.8}]
            if {[lsearch -exact $clamp_nets $net] >= 0} {set xb [expr {$clamp_last + 1.8}]}
            if {[dict exists $fan_x $net]} {
                set xa [expr {[dict get $fan_x $net] - 0.2}]
                dict lappend fan_points $net $ty
                shifted_via2 [dict get $fan_x $net] $ty
            }
            shifted_rect metal2 $xa [expr {$ty - $track_w / 2.0}] $xb [expr {$ty + $track_w / 2.0}]
        }
    }

    # vias from the columns to their tracks
    set lanes {L -1 G 0 R 1}
    for {set j 0} {$j < $count} {incr j} {
        set x [lindex $columnx $j]
        foreach {chan lane net} [column_vias [lindex $columns $j]] {
            set lx [expr {$x + [dict get $lanes $lane] * $lane_x}]
            shifted_via1 $lx [track_y $chan $net]
        }
    }
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$clamp0 + $k * $pitch}]
        shifted_via1 [expr {$x + $lane_x}] [track_y ch1 up_r$k]
        shifted_via1 [expr {$x - $lane_x}] [track_y ch3 hold_p]
        shifted_via1 [expr {$x + $lane_x}] [track_y nch1 dn_r$k]
        shifted_via1 [expr {$x - $lane_x}] [track_y nch3 hold_n]
        variable pclamp_via
        variable nclamp_via
        set pg $pclamp_via
        set ng $nclamp_via
        set cn [track_y nch0 code_n$k]
        set cp [track_y ch0 code_pb$k]
        shifted_via2 [expr {$x - 0.6}] $cn
        shifted_via2 [expr {$x + 0.6}] $cp
        shifted_via2 [expr {$x - 0.6}] $pg
        shifted_via2 [expr {$x + 0.6}] $ng
        shifted_rect metal3 [expr {$x - 0.8}] [expr {$cn - 0.2}] [expr {$x - 0.4}] [expr {$pg + 0.2}]
        shifted_rect metal3 [expr {$x + 0.4}] [expr {$ng - 0.2}] [expr {$x + 0.8}] [expr {$cp + 0.2}]
    }

    # pins and fan-out
    set py [expr {[y pcode_a.t] - 1.0}]
    foreach {net h} $pin_order {
        set fx [dict get $fan_x $net]
        set yt $py
        set yb [expr {$py - $h}]
        shifted_rect metal2 0 $yt [expr {$fx + 0.2}] $yb
        shifted_via2 $fx [expr {$yt - 0.3}]
        dict lappend fan_points $net [expr {$yt - 0.3}]
        pin_label $net 0 $yt [expr {$fx + 0.2}] $yb
        set py [expr {$yb - 1.2}]
    }
    pin_label vdda 0 [y rail_vdda.t] 1.0 [y rail_vdda.b]
    pin_label vssa 0 [y rail_vssa.t] 1.0 [y rail_vssa.b]
    dict lappend fan_points vdda [expr {[y rail_vdda.b] + 0.5}]
    shifted_via2 [dict get $fan_x vdda] [expr {[y rail_vdda.b] + 0.5}]
    dict lappend fan_points vssa [expr {[y rail_vssa.t] - 0.5}]
    shifted_via2 [dict get $fan_x vssa] [expr {[y rail_vssa.t] - 0.5}]
    dict for {net points} $fan_points {
        set fx [dict get $fan_x $net]
        set ya [expr {[tcl::mathfunc::min {*}$points] - 0.2}]
        set yb [expr {[tcl::mathfunc::max {*}$points] + 0.2}]
        shifted_rect metal3 [expr {$fx - 0.2}] $ya [expr {$fx + 0.2}] $yb
    }
    save bsc_cp_array
    return [list $right $height]
}

proc bsc_arr::shifted_rect {layer x1 y1 x2 y2} {
    variable shift
    rect $layer $x1 [expr {$y1 + $shift}] $x2 [expr {$y2 + $shift}]
}

proc bsc_arr::shifted_tap {kind x1 y1 x2 y2 {metal 1}} {
    variable shift
    paint_tap $kind $x1 [expr {$y1 + $shift}] $x2 [expr {$y2 + $shift}] $metal
}

proc bsc_arr::shifted_via1 {x y} {
    variable shift
    via1 $x [expr {$y + $shift}]
}

proc bsc_arr::shifted_via2 {x y} {
    variable shift
    via2 $x [expr {$y + $shift}]
}

proc bsc_arr::pin_label {net x1 y1 x2 y2} {
    variable shift
    set ya [expr {min($y1, $y2) + $shift}]
    set yb [expr {max($y1, $y2) + $shift}]
    variable ports
    box [u $x1] [u $ya] [u $x2] [u $yb]
    variable pins
    lappend pins [list $net $ya $yb]
    label $net center metal2
    if {![info exists ports] || [lsearch -exact $ports $net] < 0} {
        port make
        lappend ports $net
    }
}

proc bsc_cp_array {} {
    set bsc_arr::pins {}
    set bsc_arr::ports {}
    drc off
    bsc_arr::make_devices
    bsc_arr::plan
    bsc_arr::column_cell arr_col_unit unit unit
    bsc_arr::column_cell arr_col_ref ref ref
    bsc_arr::column_cell arr_col_nmos none ref
    bsc_arr::column_cell arr_col_dummy none none
    bsc_arr::clamp_cell
    set size [bsc_arr::top]
    cellname delete arr_scratch
    load bsc_cp_array
    drc on
    return $size
}
