# Run from the output folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc bsc_cp.tcl

# ARRAY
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

# PERIPHERY
namespace eval per {
    variable grid 200.0
    variable devices {}
    variable dev
    variable risers {}
    variable tracks {}
    variable external {}
    variable left_pins {}

    # Right-edge pins, each facing the array's left-edge pin of the same net: net y1 y2
    variable right_pins [dict create \
        vdda     {219.08 224.08} \
        code_pb0 {210.98 211.58}  code_pb1 {209.18 209.78}  code_pb2 {207.38 207.98} \
        code_pb3 {205.58 206.18}  code_pb4 {203.78 204.38}  code_pb5 {201.98 202.58} \
        code_n0  {200.18 200.78}  code_n1  {198.38 198.98}  code_n2  {196.58 197.18} \
        code_n3  {194.78 195.38}  code_n4  {192.98 193.58}  code_n5  {191.18 191.78} \
        upb_i    {189.38 189.98}  up_i     {187.58 188.18}  dn_i     {185.78 186.38} \
        dnb_i    {183.98 184.58} \
        vssa     {177.78 182.78} \
        hold_p   {174.58 176.58}  hold_n   {171.38 173.38} \
        vbpc     {169.58 170.18}  vbnc     {167.78 168.38} \
        vbp_main {165.98 166.58}  vbn_main {164.18 164.78} \
        vbp      {162.38 162.98}  vbn_rep  {160.58 161.18} \
        ib_cp    {158.78 159.38}  rep      {156.98 157.58} \
        vctrl    {153.78 155.78}]
    variable left_nets {up upb dn dnb code0 code1 code2 code3 code4 code5 en pd ib_amp}

    # Nets that switch while the pump runs
    variable switching {up upb dn dnb up_a up_b upb_a upb_b dn_a dn_b dnb_a dnb_b
        up_i upb_i dn_i dnb_i en code0 code1 code2 code3 code4 code5
        code_pb0 code_pb1 code_pb2 code_pb3 code_pb4 code_pb5
        code_n0 code_n1 code_n2 code_n3 code_n4 code_n5
        gate_x0 gate_x1 gate_x2 gate_x3 gate_x4 gate_x5}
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

# Rectangles of a device in part coordinates, by layer
proc per::rects {name layer} {
    variable dev
    set geo [dict get $dev $name geo]
    if {![dict exists $geo $layer]} {return {}}
    lassign [dict get $dev $name origin] ox oy
    return [shift [dict get $geo $layer] $ox $oy]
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
        upb  upb  upb_a  upb_b  up_i  3  18 4 8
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
    add mload_dn nmos $n {w 25.2 l 3.5 nf 5} {vssa dn_i vssa vssa}
    add mload_dnb nmos $n {w 25.2 l 3.5 nf 5} {vssa dnb_i vssa vssa}

    # CODE GATES
    # Fingers of at most 11.2 um keep the row as low as its smallest gates.
    foreach {i wn wp} {0 1.25 1.4 1 2.5 2.8 2 5 5.6 3 10 11.2 4 20 22.4 5 40 44.8} {
        set nf [expr {$wn > 10 ? int($wn / 10) : 1}]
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
    add mfollow_p pmos $pl {w 10 l 0.35 nf 16} {vssa gate_p hold_p hold_p}
    add rpull_p res $rh {l 7.8} {pull_p hold_p vssa}
    add mpull_p_off pmos $p {w 2 l 0.15 nf 1} {pull_p pd vdda vdda}
    add mgate_p_off pmos $p {w 1 l 0.15 nf 1} {gate_p pd_b vdda vdda}
    add mrep_n nmos $n {w 2 l 0.5 nf 1} {gate_n gate_n tap_n vssa}
    add mrep_n_source pmos $p {w 5.6 l 1.4 nf 1} {gate_n vbp vdda vdda}
    add mfollow_n nmos $n {w 10 l 0.5 nf 2} {vdda gate_n hold_n vssa}
    add rpull_n res $rh {l 16.4} {hold_n pull_n vssa}
    add mpull_n_off nmos $n {w 2 l 0.15 nf 1} {pull_n pd_b vssa vssa}
    add mgate_n_off nmos $n {w 1 l 0.15 nf 1} {gate_n pd vssa vssa}

    # GATE LINES
    add rgate_n res $rh {l 22.5} {vbn_rep vbn_main vssa}
    add rgate_p res $rh {l 22.5} {vbp vbp_main vssa}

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

    # MOS CAPACITORS
    # Fingers of 20 um keep every diffusion within the tap distance of its ring. The total widths are
    # the schematic's (gate_n 640, gate_p 960, hold 360 each, cascode 40 each).
    add mcgate_n_1 ncap $nl {w 20 l 10 nf 24} {vssa vbn_main vssa vssa}
    add mcgate_n_2 ncap $nl {w 20 l 10 nf 8} {vssa vbn_main vssa vssa}
    add mchold_p_1 ncap $n {w 20 l 10 nf 16} {vssa hold_p vssa vssa}
    add mchold_p_2 ncap $n {w 20 l 10 nf 2} {vssa hold_p vssa vssa}
    add mcbnc ncap $n {w 20 l 10 nf 2} {vssa vbnc vssa vssa}
    add mchold_n pcap $p {w 20 l 10 nf 18} {vdda hold_n vdda vdda}
    add mcbpc pcap $p {w 20 l 10 nf 2} {vdda vbpc vdda vdda}
    add mcgate_p_1 pcap $p {w 20 l 10 nf 24} {vdda vbp_main vdda vdda}
    add mcgate_p_2 pcap $p {w 20 l 10 nf 24} {vdda vbp_main vdda vdda}

    # MIM CAPACITORS
    add ccomp mim $cm {w 80 l 80} {rep vssa}
    add cgate_n mim $cm {w 40 l 40} {vbn_main vssa}
    add cgate_p mim $cm {w 40 l 40} {vdda vbp_main}
    add cbnc mim $cm {w 20 l 20} {vbnc vssa}
    add cbpc mim $cm {w 20 l 20} {vdda vbpc}
    add cgate_p_tap mim $cm {w 15 l 15} {gate_p vssa}
    add cgate_n_tap mim $cm {w 15 l 15} {gate_n vssa}
}

proc per::class {net} {
    variable switching
    if {$net in {vdda vssa}} {return supply}
    if {$net in $switching} {return switching}
    return bias
}

# Metal3 and metal4 widths of signal wiring
proc per::wire_width {net} {
    switch -- $net {
        vdda - vssa {return 0.6}
        up_i - upb_i - dn_i - dnb_i {return 1.0}
        vctrl - hold_p - hold_n {return 1.0}
        default {return 0.4}
    }
}

# DEVICE CELLS
# Generates the device's cell in a scratch cell and reads its geometry back; resistors lie on their
# side (rotated clockwise), so their geometry is turned the same way.
proc per::make {name} {
    variable dev
    set d [dict get $dev $name]
    set gen [dict get $d gen]
    set params [dict get $d params]
    switch [dict get $d kind] {
        nmos - pmos - ncap - pcap {set extra {topc 1 botc 0 min_allc 0 min_effl 0.3}}
        mim {set extra [list wmax [dict get $params w] lmax [dict get $params l]]}
        default {set extra {}}
    }
    set p [dict merge [sky130::${gen}_defaults] $params $extra]
    load per_scratch
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$p
    cellname rename [instance list celldef $name] per_$name
    writeall force per_$name
    set geo [read_mag per_$name.mag]
    if {[dict get $d kind] eq "res"} {
        set turned [dict create]
        dict for {layer rects} $geo {
            if {$layer eq "FIXED"} continue
            set out {}
            foreach rc $rects {
                lassign $rc a b c e
                lappend out [list $b [expr {-$c}] $e [expr {-$a}]]
            }
            dict set turned $layer $out
        }
        dict set turned FIXED {}
        set geo $turned
    }
    dict set dev $name geo $geo
    load bsc_cp_periph
    return $geo
}

# Places the generated cell with its origin at (ox, oy)
proc per::put {name ox oy} {
    variable dev
    set orient [expr {[dict get $dev $name kind] eq "res" ? "90" : "0"}]
    box values 0 0 0 0
    getcell per_$name $orient child 0 0 parent [u $ox] [u $oy]
    dict set dev $name origin [list $ox $oy]
}

# A riser is a metal3 line from (x, y) to the band track of net
proc per::riser {net x y {width {}}} {
    variable risers
    if {$width eq {}} {set width [wire_width $net]}
    lappend risers [list $net $x $y $width]
}

# TERMINAL WIRING OF ONE TRANSISTOR OR RESISTOR
# Even contact columns (and a resistor's left end) drop to a metal2 bar below the ring; odd
# columns (and the right end) join a metal2 bar inside the device. Both bars and the gate run to
# the right of the ring, where their risers start. The body rises from the ring's left side.
proc per::wire_device {name} {
    variable dev
    set d [dict get $dev $name]
    set kind [dict get $d kind]
    lassign [extent [dict get $d geo]] ex1 ey1 ex2 ey2
    lassign [dict get $d origin] ox oy
    set ex1 [expr {$ex1 + $ox}]; set ex2 [expr {$ex2 + $ox}]
    set ey1 [expr {$ey1 + $oy}]; set ey2 [expr {$ey2 + $oy}]
    set nets [dict get $d nets]

    if {$kind eq "res"} {
        lassign $nets net_a net_b net_body
        set cols [lsort -real -index 0 [rects $name xpolycontact]]
        set ring [rects $name psubdiffcont]
        set gate_net {}
    } else {
        lassign $nets net_d gate_net net_s net_body
        set net_a $net_d
        set net_b $net_s
        set ctype [expr {$kind eq "nmos" ? "ndiffc" : "pdiffc"}]
        set rtype [expr {$kind eq "nmos" ? "psubdiffcont" : "nsubdiffcont"}]
        set cols [lsort -real -index 0 [rects $name $ctype]]
        set ring [rects $name $rtype]
        set gates [rects $name polycont]
    }

    # ring sides
    set left [lindex [lsort -real -index 0 $ring] 0]
    lassign $left lx1 ly1 lx2 ly2
    lassign [bbox $ring] rx1 ry1 rx2 ry2

    set wa [wire_width $net_a]
    set wb [wire_width $net_b]
    # the last driver stages switch some 70 mA at an edge, so their supply risers are wider
    if {$kind ne "res"} {
        set params [dict get $d params]
        if {[dict get $params w] * [dict get $params nf] >= 60} {
            if {$net_a in {vdda vssa}} {set wa 1.2}
            if {$net_b in {vdda vssa}} {set wb 1.2}
        }
    }
    set ha [expr {max($wa, 0.45)}]
    set y_low [expr {$ey1 - 0.6 - $ha / 2.0}]
    set xr [expr {max($ex2, $rx2) + 0.5}]
    set x_b [expr {$xr + $wb / 2.0}]
    set x_a [expr {$x_b + $wb / 2.0 + 0.46 + $wa / 2.0}]
    set wg [expr {$gate_net eq {} ? 0.4 : [wire_width $gate_net]}]
    set x_g [expr {$x_a + $wa / 2.0 + 0.46 + $wg / 2.0}]
    if {$gate_net eq {}} {set x_g $x_a}

    # contact columns
    set ncol [llength $cols]
    set i 0
    set b_lo 1e9; set b_hi -1e9
    foreach c $cols {
        lassign $c cx1 cy1 cx2 cy2
        set cx [expr {($cx1 + $cx2) / 2.0}]
        set cy [expr {($cy1 + $cy2) / 2.0}]
        set h [expr {$cy2 - $cy1}]
        if {$kind eq "res"} {
            # the end contact lies along x; its via sits at the centre
            set v1 [expr {$cy - 0.13}]; set v2 [expr {$cy + 0.13}]
            set cx1 [expr {$cx - 0.8}]; set cx2 [expr {$cx + 0.8}]
            r metal1 $cx1 [expr {$cy - 0.16}] $cx2 [expr {$cy + 0.16}]
        } elseif {$ncol == 2} {
            set v1 [expr {$cy1 + 0.05}]; set v2 [expr {$cy2 - 0.05}]
            if {$v2 - $v1 < 0.26} {
                set v1 [expr {$cy - 0.13}]; set v2 [expr {$cy + 0.13}]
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
    riser $net_a $x_a $y_low $wa

    # bar B inside the device
    if {$b_hi - $b_lo > 3.0} {
        set b_lo [expr {$b_hi - 3.0}]
    }
    if {$b_hi - $b_lo < 0.45} {
        set bc [expr {($b_lo + $b_hi) / 2.0}]
        set b_lo [expr {$bc - 0.225}]; set b_hi [expr {$bc + 0.225}]
    }
    r metal2 $b_x1 $b_lo [expr {$x_b + $wb / 2.0 + 0.1}] $b_hi
    set yb [expr {($b_lo + $b_hi) / 2.0}]
    via 2 [expr {$x_b - $wb / 2.0 + 0.05}] [expr {$b_lo + 0.05}] \
        [expr {$x_b + $wb / 2.0 - 0.05}] [expr {$b_hi - 0.05}]
    riser $net_b $x_b $yb $wb

    # gate line over the top contacts
    if {$gate_net ne {}} {
        lassign [bbox $gates] gx1 gy1 gx2 gy2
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
    if {$sy2 - $sy1 < 0.6} {
        set sc [expr {($ly1 + $ly2) / 2.0}]
        set sy1 [expr {$sc - 0.3}]; set sy2 [expr {$sc + 0.3}]
    }
    r mcon $lx1 $sy1 $lx2 $sy2
    set lc [expr {($lx1 + $lx2) / 2.0}]
    r metal1 [expr {$lc - 0.145}] [expr {$sy1 - 0.06}] [expr {$lc + 0.145}] [expr {$sy2 + 0.06}]
    via 1 [expr {$lc - 0.13}] [expr {$sy1 + 0.1}] [expr {$lc + 0.13}] [expr {$sy2 - 0.1}]
    set top [expr {$ey2 + 0.6}]
    r metal2 [expr {$lc - 0.16}] [expr {$sy1 + 0.07}] [expr {$lc + 0.16}] [expr {$top + 0.2}]
    via 2 [expr {$lc - 0.14}] [expr {$top - 0.14}] [expr {$lc + 0.14}] [expr {$top + 0.14}]
    r metal2 [expr {$lc - 0.2}] [expr {$top - 0.2}] [expr {$lc + 0.2}] [expr {$top + 0.2}]
    riser $net_body $lc $top 0.4

    return [list $ex1 [expr {$y_low - $ha / 2.0 - 0.3}] [expr {$x_g + $wg / 2.0 + 0.2}] [expr {$top + 0.3}]]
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

# ROW OF DEVICES WITH ITS BAND
# Devices stand left to right beside a metal4 band with vssa on the devices' side, vdda on the far
# side and the signal nets in lanes between, several nets a lane where their spans leave room. Nets
# that leave the row run on to its end. With -below HEIGHT the band lies under the devices, -fixed
# puts nets on lanes of a given height (their pins') and -vssa gives the vssa rail's height and width.
proc per::row {devs x0 y0 args} {
    variable risers
    variable tracks
    variable external
    variable left_nets
    variable left_pins
    array set opt {-rail 2.0 -gap 0.2 -guard {} -left_vdda 0 -below 0 -fixed {} -vssa {}}
    array set opt $args
    set risers {}

    # devices
    set x $x0
    set y_dev [expr {$y0 + $opt(-below)}]
    set boxes [dict create]
    foreach name $devs {
        set geo [make $name]
        lassign [extent $geo] ex1 ey1 ex2 ey2
        if {[lsearch $opt(-guard) $name] == 0} {set x [expr {$x + 1.6}]}
        put $name [expr {$x - $ex1}] [expr {$y_dev + 2.0 - $ey1}]
        set b [wire_device $name]
        dict set boxes $name $b
        set x [expr {[lindex $b 2] + $opt(-gap)}]
        if {[lsearch $opt(-guard) $name] == [llength $opt(-guard)] - 1} {set x [expr {$x + 1.6}]}
    }
    set x_end $x

    # guard ring around a group, tied to vssa from its top left corner
    if {$opt(-guard) ne {}} {
        set gb {}
        foreach name $opt(-guard) {lappend gb [dict get $boxes $name]}
        lassign [bbox $gb] a1 a2 a3 a4
        guard [expr {$a1 - 1.2}] [expr {$a2 - 0.2}] [expr {$a3 + 0.2}] [expr {$a4 + 0.4}]
        riser vssa [expr {$a1 - 0.95}] [expr {$a4 + 0.1}] 0.4
        r mcon [expr {$a1 - 1.035}] [expr {$a4 - 2.0}] [expr {$a1 - 0.865}] [expr {$a4 - 0.2}]
        r metal1 [expr {$a1 - 1.1}] [expr {$a4 - 2.1}] [expr {$a1 - 0.8}] [expr {$a4 + 0.4}]
        via 1 [expr {$a1 - 1.08}] [expr {$a4 - 1.2}] [expr {$a1 - 0.82}] [expr {$a4 - 0.2}]
        r metal2 [expr {$a1 - 1.11}] [expr {$a4 - 1.26}] [expr {$a1 - 0.79}] [expr {$a4 + 0.3}]
        via 2 [expr {$a1 - 1.09}] [expr {$a4 - 0.04}] [expr {$a1 - 0.81}] [expr {$a4 + 0.24}]
        dict set boxes guard [list $a1 $a2 $a3 [expr {$a4 + 0.6}]]
    }
    set top -1e9
    dict for {name b} $boxes {set top [expr {max($top, [lindex $b 3])}]}

    # switching and bias nets never share a row
    set classes {}
    foreach rs $risers {
        set c [class [lindex $rs 0]]
        if {$c ne "supply" && $c ni $classes} {lappend classes $c}
    }
    if {[llength $classes] > 1} {error "row [lindex $devs 0] mixes switching and bias nets"}

    # risers must keep their spacing
    foreach r1 $risers {
        foreach r2 $risers {
            if {$r1 eq $r2} continue
            set gap [expr {abs([lindex $r1 1] - [lindex $r2 1]) - ([lindex $r1 3] + [lindex $r2 3]) / 2.0}]
            if {$gap < 0.45} {error "risers $r1 and $r2 overlap"}
        }
    }

    # spans of the signal nets
    set span [dict create]
    foreach rs $risers {
        lassign $rs net rx ry rw
        if {$net in {vdda vssa}} continue
        set a [expr {$rx - $rw / 2.0}]
        set b [expr {$rx + $rw / 2.0}]
        set w [expr {max($rw, 0.4)}]
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] s1 s2 sw
            dict set span $net [list [expr {min($s1, $a)}] [expr {max($s2, $b)}] [expr {max($sw, $w)}]]
        } else {
            dict set span $net [list $a $b $w]
        }
    }

    # lanes: fixed nets, then left ports a lane each, then the rest by their left end
    set ports {}
    set others {}
    set fixed [dict create {*}$opt(-fixed)]
    dict for {net s} $span {
        if {[dict exists $fixed $net]} continue
        if {$net in $left_nets && ![dict exists $left_pins $net]} {
            lappend ports [list $net 2.0 1e9 [lindex $s 2]]
            dict set left_pins $net {}
        } else {
            set a [lindex $s 0]
            set b [expr {$net in $external ? 1e9 : [lindex $s 1]}]
            lappend others [list $net $a $b [lindex $s 2]]
        }
    }
    set lanes {}
    set lane_of [dict create]
    foreach item $ports {
        lassign $item net a b w
        dict set lane_of $net [llength $lanes]
        lappend lanes [list $b $w 1]
    }
    foreach item [lsort -real -index 1 $others] {
        lassign $item net a b w
        set found -1
        set k 0
        foreach lane $lanes {
            if {[lindex $lane 0] + 0.6 < $a} {set found $k; break}
            incr k
        }
        if {$found < 0} {
            set found [llength $lanes]
            lappend lanes [list $b $w 0]
        } else {
            lassign [lindex $lanes $found] e lw lp
            lset lanes $found [list $b [expr {max($lw, $w)}] $lp]
        }
        dict set lane_of $net $found
    }

    # lane heights; left-port lanes keep 1.5 um between their pins
    if {$opt(-below)} {
        lassign $opt(-vssa) y_vssa w_vssa
        set y [expr {$y_vssa + $w_vssa / 2.0}]
        dict for {net yf} $fixed {set y [expr {max($y, $yf + [lindex [dict get $span $net] 2] / 2.0)}]}
    } else {
        set w_vssa $opt(-rail)
        set y_vssa [expr {$top + 0.3 + $w_vssa / 2.0}]
        set y [expr {$y_vssa + $w_vssa / 2.0}]
    }
    set lane_y {}
    set last_port -1e9
    foreach lane $lanes {
        lassign $lane e w is_port
        set yc [expr {$y + 0.35 + $w / 2.0}]
        if {$is_port && $yc < $last_port + 1.6} {set yc [expr {$last_port + 1.6}]}
        if {$is_port} {set last_port $yc}
        lappend lane_y $yc
        set y [expr {$yc + $w / 2.0}]
    }
    set y_vdda [expr {$y + 0.35 + $opt(-rail) / 2.0}]
    set band_top [expr {$y_vdda + $opt(-rail) / 2.0}]
    if {$opt(-below)} {
        if {$band_top > $y_dev + 0.2} {error "band of row [lindex $devs 0] needs [expr {$band_top - $y0}] um"}
        set band_top $top
    }

    # risers up or down to their tracks
    foreach rs $risers {
        lassign $rs net rx ry rw
        switch -- $net {
            vssa {set yt $y_vssa; set tw $w_vssa}
            vdda {set yt $y_vdda; set tw $opt(-rail)}
            default {
                if {[dict exists $fixed $net]} {
                    set yt [dict get $fixed $net]
                } else {
                    set yt [lindex $lane_y [dict get $lane_of $net]]
                }
                set tw [lindex [dict get $span $net] 2]
            }
        }
        set vh [expr {max($tw / 2.0 - 0.15, 0.16)}]
        set vw [expr {max($rw / 2.0 - 0.05, 0.16)}]
        set end [expr {$yt < $ry ? $yt - $vh - 0.03 : $yt + $vh + 0.03}]
        r metal3 [expr {$rx - $rw / 2.0}] $ry [expr {$rx + $rw / 2.0}] $end
        via 3 [expr {$rx - $vw}] [expr {$yt - $vh}] [expr {$rx + $vw}] [expr {$yt + $vh}]
    }

    # tracks, painted once the trunks are placed: net y x1 x2 width how (0 own span, 1 trunk, 2 pin)
    set x_left [expr {$opt(-left_vdda) ? 3.2 : $x0}]
    if {$opt(-left_vdda)} {
        variable left_rail
        lappend left_rail [list $y_vdda $opt(-rail)]
    }
    lappend tracks [list vssa $y_vssa $x0 $x_end $w_vssa 1]
    lappend tracks [list vdda $y_vdda $x_left $x_end $opt(-rail) 1]
    dict for {net s} $span {
        lassign $s a b w
        if {[dict exists $fixed $net]} {
            lappend tracks [list $net [dict get $fixed $net] $a $b $w 2]
            continue
        }
        set y [lindex $lane_y [dict get $lane_of $net]]
        if {[dict exists $left_pins $net] && [dict get $left_pins $net] eq {}} {
            dict set left_pins $net [list $y $w]
            set a 1.9
        }
        lappend tracks [list $net $y $a $b $w [expr {$net in $external}]]
    }
    return [list $band_top $x_end]
}

# CAPACITOR FIELD
# Rows of MOS capacitors under the MIM capacitors. Each MOS capacitor's diffusion and ring are
# covered by a metal2 plate of its supply, which also shields its gate from the MIM plates above.
# The gates leave on metal2 tracks in the channel above their row; the MIM plates land on the
# plates and tracks below them.
proc per::cap_field {x0 y0} {
    variable dev
    variable cap_rows
    variable cap_plates
    variable cap_chan
    variable cap_lanes
    set pitch 23.9
    set cap_plates {}
    set cap_chan {}
    set cap_lanes [dict create]
    set x_end $x0
    set k 0
    foreach row $cap_rows {
        set yr [expr {$y0 + $k * $pitch}]
        set x $x0
        set prev {}
        foreach name $row {
            set kind [dict get $dev $name kind]
            set geo [make $name]
            set rtype [expr {$kind eq "ncap" ? "psubdiffcont" : "nsubdiffcont"}]
            lassign [bbox [dict get $geo $rtype]] rx1 ry1 rx2 ry2
            # rings abut within a kind; nmos and pmos keep the well apart
            if {$prev ne {} && $prev ne $kind} {set x [expr {$x + 1.6}]}
            set ox [expr {$x - $rx1}]
            put $name $ox [expr {$yr - $ry1}]
            if {$kind eq "pcap" && $prev eq "pcap"} {
                r nwell [expr {$x - 0.8}] [expr {$yr - 0.18}] [expr {$x + 0.2}] [expr {$yr + $ry2 - $ry1 + 0.18}]
            }
            set x [expr {$rx2 + $ox + 0.6}]
            lappend cap_plates [wire_cap $name]
            set prev $kind
        }
        set x_end [expr {max($x_end, $x)}]
        lappend cap_chan [expr {$yr + 21.43 + 0.45}]
        incr k
    }
    return [list $x_end [expr {$y0 + [llength $cap_rows] * $pitch}]]
}

# Plate, body tie and gate exit of one MOS capacitor; returns the plate as net x1 y1 x2 y2
proc per::wire_cap {name} {
    variable dev
    set kind [dict get $dev $name kind]
    set supply [lindex [dict get $dev $name nets] 0]
    set ctype [expr {$kind eq "ncap" ? "ndiffc" : "pdiffc"}]
    set rtype [expr {$kind eq "ncap" ? "psubdiffcont" : "nsubdiffcont"}]
    set cols [lsort -real -index 0 [rects $name $ctype]]
    set ring [rects $name $rtype]
    lassign [bbox $ring] rx1 ry1 rx2 ry2
    set left [lindex [lsort -real -index 0 $ring] 0]
    lassign $left lx1 ly1 lx2 ly2

    # diffusion columns up to the plate
    set py1 1e9; set py2 -1e9
    foreach c $cols {
        lassign $c cx1 cy1 cx2 cy2
        set cx [expr {($cx1 + $cx2) / 2.0}]
        r metal1 [expr {$cx - 0.13}] $cy1 [expr {$cx + 0.13}] $cy2
        r via1 [expr {$cx - 0.13}] [expr {$cy1 + 0.05}] [expr {$cx + 0.13}] [expr {$cy2 - 0.05}]
        set py1 [expr {min($py1, $cy1 - 0.03)}]
        set py2 [expr {max($py2, $cy2 + 0.03)}]
    }

    # ring's left side tied to the plate
    set lc [expr {($lx1 + $lx2) / 2.0}]
    r mcon $lx1 [expr {$py1 + 0.2}] $lx2 [expr {$py2 - 0.2}]
    r metal1 [expr {$lc - 0.145}] [expr {$py1 + 0.14}] [expr {$lc + 0.145}] [expr {$py2 - 0.14}]
    r via1 [expr {$lc - 0.13}] [expr {$py1 + 0.3}] [expr {$lc + 0.13}] [expr {$py2 - 0.3}]
    r metal1 [expr {$lc - 0.145}] [expr {$py1 + 0.14}] [expr {$lc + 0.145}] [expr {$py2 - 0.14}]
    set x2 [expr {[lindex [lindex $cols end] 2] + 0.1}]
    r metal2 [expr {$lc - 0.16}] $py1 $x2 $py2

    # gate line over the top contacts, out to the channel at the right end
    lassign [bbox [rects $name polycont]] gx1 gy1 gx2 gy2
    r metal1 [expr {$gx1 - 0.06}] [expr {$gy1 - 0.03}] [expr {$gx2 + 0.06}] [expr {$gy2 + 0.03}]
    dict set dev $name gate_x [expr {$gx2 - 0.4}]
    dict set dev $name gate_y [expr {$gy1 - 0.03}]
    return [list $supply [expr {$lc - 0.16}] $py1 $x2 $py2]
}

# MIM CAPACITOR ON THE FIELD
# The capacitor's lower left corner of capm goes to (x, y). Its top plate leaves on metal4 to the
# left, to a metal3 island 1.44 um clear of capm that drops onto a channel track or a plate; its
# bottom plate drops through the rim on its right. A target is {plate} or {lane NET ROW}.
proc per::put_mim {name x y top_target bottom_target stub_y} {
    variable dev
    variable cap_plates
    variable cap_lanes
    variable cap_chan
    set geo [make $name]
    lassign [bbox [dict get $geo mimcap]] c1 c2 c3 c4
    put $name [expr {$x - $c1}] [expr {$y - $c2}]
    lassign [bbox [rects $name mimcap]] cx1 cy1 cx2 cy2
    lassign [bbox [rects $name mimcapcontact]] tx1 ty1 tx2 ty2
    lassign [bbox [rects $name metal3]] bx1 by1 bx2 by2
    lassign [bbox [rects $name via3]] vx1 vy1 vx2 vy2
    lassign [dict get $dev $name nets] net_top net_bottom

    # top plate
    set ix2 [expr {$cx1 - 1.44}]
    set ix1 [expr {$ix2 - 0.8}]
    set ic [expr {($ix1 + $ix2) / 2.0}]
    r metal4 $ix1 [expr {$stub_y - 0.6}] [expr {$tx1 - 0.005}] [expr {$stub_y + 0.6}]
    via 3 [expr {$ic - 0.2}] [expr {$stub_y - 0.2}] [expr {$ic + 0.2}] [expr {$stub_y + 0.2}]
    set yt [land $net_top $top_target $ic [expr {$stub_y - 1.0}]]
    r metal3 $ix1 [expr {min($yt, $stub_y) - 0.4}] $ix2 [expr {max($yt, $stub_y) + 0.4}]

    # bottom plate through its right rim
    set rx1 [expr {$cx2 + 0.13}]
    set rx2 [expr {$vx1 - 0.13}]
    if {[lindex $bottom_target 0] eq "plate"} {
        set n 0
        foreach plate $cap_plates {
            lassign $plate net px1 py1 px2 py2
            if {$net ne $net_bottom || $px1 > $rx1 || $px2 < $rx2} continue
            set y1 [expr {max($py1 + 0.2, $by1 + 0.3)}]
            set y2 [expr {min($py2 - 0.2, $by2 - 0.3)}]
            if {$y2 - $y1 < 1.0} continue
            r via2 $rx1 $y1 $rx2 $y2
            incr n
        }
        if {$n == 0} {error "no $net_bottom plate under the rim of $name"}
    } else {
        set yl [land $net_bottom $bottom_target [expr {($rx1 + $rx2) / 2.0}] {}]
        if {$yl < $by1 + 0.5 || $yl > $by2 - 0.5} {error "track of $net_bottom misses the rim of $name"}
        via 2 $rx1 [expr {$yl - 0.14}] $rx2 [expr {$yl + 0.14}]
    }
}

# Lands net at x on its target: a via2 onto a plate at y, or onto a channel track (returned y)
proc per::land {net target x y} {
    variable cap_plates
    variable cap_lanes
    if {[lindex $target 0] eq "plate"} {
        foreach plate $cap_plates {
            lassign $plate pnet px1 py1 px2 py2
            if {$pnet eq $net && $px1 < $x - 0.5 && $px2 > $x + 0.5 && $py1 < $y - 0.5 && $py2 > $y + 0.5} {
                via 2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                return $y
            }
        }
        error "no $net plate at $x $y"
    }
    lassign $target - lnet row
    if {$lnet ne $net} {error "landing of $net on a track of $lnet"}
    set yl [lane_y $row $net $x]
    via 2 [expr {$x - 0.2}] [expr {$yl - 0.14}] [expr {$x + 0.2}] [expr {$yl + 0.14}]
    return $yl
}

# Channel track of net above a capacitor row; each use widens its span to x
proc per::lane_y {row net x} {
    variable cap_lanes
    variable cap_chan
    set key "$row $net"
    if {![dict exists $cap_lanes $key]} {
        set used 0
        dict for {k v} $cap_lanes {if {[lindex $k 0] == $row} {incr used}}
        if {$used >= 4} {error "channel above capacitor row $row is full"}
        dict set cap_lanes $key [list [expr {[lindex $cap_chan $row] + 0.6 * $used}] $x $x]
    }
    lassign [dict get $cap_lanes $key] y a b
    dict set cap_lanes $key [list $y [expr {min($a, $x)}] [expr {max($b, $x)}]]
    return $y
}

# Gate exits of the MOS capacitors: metal1 up from the gate line to the channel track
proc per::cap_exits {} {
    variable dev
    variable cap_rows
    set k 0
    foreach row $cap_rows {
        foreach name $row {
            set net [lindex [dict get $dev $name nets] 1]
            set gx [dict get $dev $name gate_x]
            set gy [dict get $dev $name gate_y]
            set yl [lane_y $k $net $gx]
            r metal1 [expr {$gx - 0.15}] $gy [expr {$gx + 0.15}] [expr {$yl + 0.16}]
            via 1 [expr {$gx - 0.13}] [expr {$yl - 0.13}] [expr {$gx + 0.13}] [expr {$yl + 0.13}]
        }
        incr k
    }
}

# Nets that leave their group: crossing nets and nets of more than one group
proc per::externals {groups} {
    variable dev
    variable external
    variable right_pins
    set seen [dict create]
    dict for {group names} $groups {
        foreach name $names {
            set nets [dict get $dev $name nets]
            if {[dict get $dev $name kind] in {nmos pmos ncap pcap}} {set nets [lrange $nets 0 2]}
            foreach net $nets {
                if {$net in {vdda vssa}} continue
                dict lappend seen $net $group
            }
        }
    }
    set external {}
    dict for {net list} $seen {
        if {[llength [lsort -unique $list]] > 1 || [dict exists $right_pins $net]} {lappend external $net}
    }
}

# CAPACITOR PLATES TO THE SUPPLIES
# Plates of one net side by side are bridged. The vdda plates reach the rail on the left and the
# vssa plates the trunk on the right.
proc per::plate_supplies {x_rail x_vssa} {
    variable cap_plates
    variable cap_rail_y1
    set cap_rail_y1 1e9
    set rows [dict create]
    foreach plate $cap_plates {
        dict lappend rows [format %.1f [lindex $plate 2]] $plate
    }
    dict for {key list} $rows {
        set list [lsort -real -index 1 $list]
        set nets [lmap p $list {lindex $p 0}]
        set first [lsearch $nets vssa]
        if {$first >= 0 && [lsearch -not [lrange $nets $first end] vssa] >= 0} {
            error "capacitor plates of a row are not vdda then vssa: $nets"
        }
        for {set i 0} {$i < [llength $list] - 1} {incr i} {
            lassign [lindex $list $i] n1 a1 b1 c1 d1
            lassign [lindex $list [expr {$i + 1}]] n2 a2 b2 c2 d2
            if {$n1 eq $n2} {r metal2 $c1 [expr {max($b1, $b2)}] $a2 [expr {min($d1, $d2)}]}
        }
        lassign [lindex $list 0] n a b c d
        if {$n eq "vdda"} {
            set cap_rail_y1 [expr {min($cap_rail_y1, $b)}]
            r metal2 $x_rail [expr {$b + 0.5}] $a [expr {$d - 0.5}]
            r via2 [expr {$x_rail + 0.1}] [expr {$b + 0.6}] [expr {$x_rail + 1.9}] [expr {$d - 0.6}]
        }
        lassign [lindex $list end] n a b c d
        if {$n eq "vssa"} {
            r metal2 $c [expr {$b + 0.5}] [expr {$x_vssa + 1.1}] [expr {$d - 0.5}]
            r via2 [expr {$x_vssa - 1.1}] [expr {$b + 0.6}] [expr {$x_vssa + 1.1}] [expr {$d - 0.6}]
        }
    }
}

# TRUNKS AND PINS
# One metal3 trunk a net on the right joins its tracks and its right-edge pin. The supplies take the
# first two columns. A column holds several nets where their heights leave room, and no switching
# trunk stands beside a bias trunk over the same height.
proc per::finish {x_start y_shield} {
    variable tracks
    variable cap_lanes
    variable right_pins
    variable left_pins

    # taps of every net: y, layer, width
    set taps [dict create]
    set direct {}
    foreach t $tracks {
        lassign $t net y a b w how
        if {$how == 1} {dict lappend taps $net [list $y metal4 $w]}
        if {$how == 2} {lappend direct $net}
    }
    dict for {key lane} $cap_lanes {
        lassign $key row net
        dict lappend taps $net [list [lindex $lane 0] metal2 0.3]
    }

    # columns
    set x_vssa [expr {$x_start + 1.2}]
    set x_vdda [expr {$x_vssa + 3.0}]
    set nets [lsort [dict keys $taps]]
    dict for {net pin} $right_pins {
        if {$net ni $nets && $net ni {vdda vssa} && $net ni $direct} {error "crossing net $net reaches no trunk"}
    }
    set items {}
    foreach net $nets {
        if {$net in {vdda vssa}} continue
        set ys [lmap t [dict get $taps $net] {lindex $t 0}]
        if {[dict exists $right_pins $net]} {lappend ys {*}[dict get $right_pins $net]}
        set c [class $net]
        lappend items [list $net [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] $c]
    }
    set columns {}
    foreach item [lsort -index 3 [lsort -real -index 1 $items]] {
        lassign $item net y1 y2 c
        set k 0
        while 1 {
            set ok 1
            foreach j [list [expr {$k - 1}] $k [expr {$k + 1}]] {
                if {$j < 0 || $j >= [llength $columns]} continue
                foreach other [lindex $columns $j] {
                    lassign $other onet o1 o2 oc
                    set overlap [expr {$y1 < $o2 + 2.0 && $o1 < $y2 + 2.0}]
                    if {$j == $k && $overlap} {set ok 0}
                    if {$j != $k && $overlap && $oc ne $c} {set ok 0}
                }
            }
            if {$ok} break
            incr k
        }
        while {[llength $columns] <= $k} {lappend columns {}}
        lset columns $k [concat [lindex $columns $k] [list $item]]
    }
    set trunk [dict create vssa [list $x_vssa 2.4] vdda [list $x_vdda 2.4]]
    set x [expr {$x_vdda + 1.2 + 0.5}]
    foreach column $columns {
        set w 0.5
        foreach item $column {
            if {[wire_width [lindex $item 0]] > 0.5} {set w 1.0}
        }
        foreach item $column {dict set trunk [lindex $item 0] [list [expr {$x + $w / 2.0}] $w]}
        set x [expr {$x + $w + 0.5}]
    }
    set width [expr {$x + ([llength $direct] ? 2.2 : 0.6)}]

    # tracks: metal4 on to their trunk, or to the right edge where the pin lies on the track
    foreach t $tracks {
        lassign $t net y a b w how
        if {$how == 2} {
            set b [expr {$width - 1.2}]
            via 3 [expr {$b - 0.6}] [expr {$y - 0.2}] [expr {$b - 0.2}] [expr {$y + 0.2}]
            r metal3 [expr {$b - 1.5}] [expr {$y - 0.25}] [expr {$b - 0.1}] [expr {$y + 0.25}]
            via 2 [expr {$b - 1.4}] [expr {$y - 0.15}] [expr {$b - 1.0}] [expr {$y + 0.15}]
            lassign [dict get $right_pins $net] p1 p2
            r metal2 [expr {$b - 1.5}] $p1 $width $p2
            box values [u [expr {$width - 0.5}]] [u [expr {$p1 + 0.1}]] [u [expr {$width - 0.1}]] [u [expr {$p2 - 0.1}]]
            label $net center metal2
        }
        if {$how == 1} {
            lassign [dict get $trunk $net] tx tw
            set b [expr {$tx + $tw / 2.0}]
            via 3 [expr {$tx - $tw / 2.0 + 0.05}] [expr {$y - $w / 2.0 + 0.05}] \
                [expr {$tx + $tw / 2.0 - 0.05}] [expr {$y + $w / 2.0 - 0.05}]
        }
        r metal4 $a [expr {$y - $w / 2.0}] $b [expr {$y + $w / 2.0}]
    }

    # channel tracks of the capacitor field: metal2 on to their trunk
    dict for {key lane} $cap_lanes {
        lassign $key row net
        lassign $lane y a b
        lassign [dict get $trunk $net] tx tw
        r metal2 [expr {$a - 0.3}] [expr {$y - 0.15}] [expr {$tx + $tw / 2.0}] [expr {$y + 0.15}]
        via 2 [expr {$tx - $tw / 2.0 + 0.05}] [expr {$y - 0.14}] [expr {$tx + $tw / 2.0 - 0.05}] [expr {$y + 0.14}]
    }

    # trunks and right-edge pins
    dict for {net tk} $trunk {
        lassign $tk tx tw
        set ys {}
        if {[dict exists $taps $net]} {set ys [lmap t [dict get $taps $net] {lindex $t 0}]}
        if {$net eq "vssa"} {lappend ys 1.1 $y_shield}
        if {[dict exists $right_pins $net]} {
            lassign [dict get $right_pins $net] p1 p2
            lappend ys $p1 $p2
            r metal2 [expr {$tx - $tw / 2.0 - 0.05}] $p1 $width $p2
            via 2 [expr {$tx - $tw / 2.0 + 0.05}] [expr {$p1 + 0.1}] [expr {$tx + $tw / 2.0 - 0.05}] [expr {$p2 - 0.1}]
            box values [u [expr {$width - 0.5}]] [u [expr {$p1 + 0.1}]] [u [expr {$width - 0.1}]] [u [expr {$p2 - 0.1}]]
            label $net center metal2
        }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.6}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.6}]
        r metal3 [expr {$tx - $tw / 2.0}] $y1 [expr {$tx + $tw / 2.0}] $y2
    }

    # left-edge pins at their tracks
    dict for {net pin} $left_pins {
        if {$pin eq {}} {error "left port $net has no track"}
        lassign $pin y w
        via 3 2.05 [expr {$y - 0.16}] 2.55 [expr {$y + 0.16}]
        r metal3 1.15 [expr {$y - 0.2}] 2.6 [expr {$y + 0.2}]
        via 2 1.2 [expr {$y - 0.14}] 1.6 [expr {$y + 0.14}]
        r metal2 0 [expr {$y - 0.25}] 1.7 [expr {$y + 0.25}]
        box values [u 0.1] [u [expr {$y - 0.15}]] [u 0.5] [u [expr {$y + 0.15}]]
        label $net center metal2
    }
    return $width
}

# MAIN
proc bsc_cp_periph {} {
    set per::devices {}
    set per::dev [dict create]
    set per::tracks {}
    set per::left_pins [dict create]
    set per::left_rail {}
    per::table

    load bsc_cp_periph
    units internal
    snap internal
    drc off

    # GROUPS
    set drivers {}
    foreach stage {1 2 3} {
        foreach ph {up upb dn dnb} {lappend drivers m${ph}${stage}n m${ph}${stage}p}
    }
    lappend drivers mload_dnb mload_dn
    set codes {}
    foreach i {0 1 2 3 4 5} {
        lappend codes mgn${i}a mgn${i}b mgp${i}a mgp${i}b mgi${i}n mgi${i}p
    }
    set amp {amp_bias amp_tail_n amp_pull amp_n1 amp_n2 amp_pdiode amp_tail_p
        amp_load1 amp_load2 amp_out amp_p1 amp_p2}
    set parking {rtap1 rtap2 rtap3 mrep_p mrep_p_sink mfollow_p rpull_p mrep_n mrep_n_source mfollow_n rpull_n}
    # Every device that pd or pd_b drives stands at the left end of one row, next to the pd pin, so
    # the two logic lines stay short.
    set bias [concat {mpdb_n mpdb_p moff_vbp moff_vbpc moff_vbn moff_vbnc moff_ibcp
        mtap_off mpull_p_off mgate_p_off mpull_n_off mgate_n_off
        mbpc_pull mbpc_sw mbpc_diode mbnc_push mbnc_diode rgate_n rgate_p} $amp]
    set per::cap_rows {
        {mcgate_n_1}
        {mcgate_n_2 mchold_p_1}
        {mchold_n mcbpc mcbnc mchold_p_2}
        {mcgate_p_1}
        {mcgate_p_2}
    }
    set mims {ccomp cgate_n cgate_p cbnc cbpc cgate_p_tap cgate_n_tap}
    per::externals [dict create drivers $drivers codes $codes parking $parking bias $bias \
        caps [concat {*}$per::cap_rows $mims]]

    # CAPACITOR FIELD
    set x0 8.0
    lassign [per::cap_field $x0 0.18] cap_end cap_top
    per::cap_exits
    set ch [lmap y $per::cap_chan {expr {$y + 2.0}}]
    per::put_mim cgate_n [expr {$x0 + 4.5}] 2.5 {lane vbn_main 0} {plate} [lindex $ch 0]
    per::put_mim ccomp [expr {$x0 + 50.0}] 2.5 {lane rep 1} {plate} [lindex $ch 1]
    per::put_mim cgate_p [expr {$x0 + 4.5}] 76.0 {plate} {lane vbp_main 3} 90.0
    per::put_mim cbpc [expr {$x0 + 190.0}] 58.0 {plate} {lane vbpc 2} 66.0
    per::put_mim cbnc [expr {$x0 + 218.0}] 50.0 {lane vbnc 2} {plate} 68.5
    per::put_mim cgate_p_tap [expr {$x0 + 140.0}] 8.0 {lane gate_p 0} {plate} 21.0
    per::put_mim cgate_n_tap [expr {$x0 + 165.0}] 8.0 {lane gate_n 0} {plate} 21.0

    # BIAS ROWS
    lassign [per::row $parking $x0 [expr {$cap_top + 0.3}] -rail 1.5 -left_vdda 1] top_parking end_parking
    lassign [per::row $bias $x0 [expr {$top_parking + 0.3}] -rail 1.5 -left_vdda 1 -guard $amp] top_bias end_bias
    set y_shield 180.28
    if {$top_bias > $y_shield - 2.8} {error "bias rows reach [format %.2f $top_bias], above the vssa shield"}

    # SWITCHING ROWS
    # The drivers' band lies below them on the vssa shield, with their outputs at their pins' heights.
    set outputs {}
    foreach net {dnb_i dn_i up_i upb_i} {
        lassign [dict get $per::right_pins $net] p1 p2
        lappend outputs $net [expr {($p1 + $p2) / 2.0}]
    }
    lassign [per::row $drivers 3.2 [expr {$y_shield + 2.5}] -rail 2.0 -below 19.3 \
        -vssa [list $y_shield 5.0] -fixed $outputs] top_drv end_drv
    lassign [per::row $codes 3.2 [expr {$top_drv + 0.3}] -rail 2.0] top_codes end_codes

    # TRUNKS AND PINS
    set x_start [expr {max($cap_end, $end_parking, $end_bias, $end_drv, $end_codes) + 0.5}]
    per::plate_supplies 3.2 [expr {$x_start + 1.2}]
    per::finish $x_start $y_shield

    # vdda rail on the left for the pmos plates and the bias rows
    set rail_ys {}
    foreach t $per::left_rail {
        lassign $t y w
        lappend rail_ys $y
        per::via 3 3.3 [expr {$y - $w / 2.0 + 0.05}] 5.1 [expr {$y + $w / 2.0 - 0.05}]
    }
    per::r metal3 3.2 [expr {$per::cap_rail_y1}] 5.2 [expr {[tcl::mathfunc::max {*}$rail_ys] + 0.8}]

    cellname delete per_scratch
    load bsc_cp_periph
    select top cell
    save bsc_cp_periph
}

# TOP CELL
snap internal

# UNITS
# Magic's internal grid here is 5 nm.
proc um {value} { return [expr {round($value * 200)}] }
proc to_um {value} { return [expr {$value / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0 0 0 0 c $layer
}

# PINS
# Metal2 labels of a part, as name -> {x1 y1 x2 y2} in microns, and the part's bounding box.
proc part_pins {cell} {
    load $cell -silent
    select top cell
    set bounds [box values]
    select clear
    box {*}$bounds
    select area labels
    set pins {}
    foreach entry [lindex [what -list] 1] {
        lassign $entry name layer
        if {$layer ne "metal2"} { continue }
        findlabel $name
        set area [lmap value [box values] {to_um $value}]
        dict lappend pins $name $area
    }
    select clear
    return [list [lmap value $bounds {to_um $value}] $pins]
}

# Pins within 1.5 um of a part's left or right edge, as name -> {{y x} ...}, x the pin's outer side.
proc edge_pins {pins bounds side} {
    set edge [expr {$side eq "left" ? [lindex $bounds 0] : [lindex $bounds 2]}]
    set found {}
    dict for {name areas} $pins {
        foreach area $areas {
            lassign $area x1 y1 x2 y2
            set outer [expr {$side eq "left" ? $x1 : $x2}]
            if {abs($outer - $edge) < 1.5} {
                dict lappend found $name [list [expr {($y1 + $y2) / 2.0}] $outer]
            }
        }
    }
    return $found
}
# A via with 0.1 um of metal around it on both sides: the metals first, since paint over a contact replaces it.
proc via {x y size lower contact upper} {
    set half [expr {$size / 2.0}]
    set outer [expr {$half + 0.1}]
    foreach layer [list $lower $upper] {
        rect $layer [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    }
    rect $contact [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc bsc_cp {} {
    # PARTS
    bsc_cp_array
    bsc_cp_periph

    # PINS
    lassign [part_pins bsc_cp_array] array_bounds array_pins
    lassign [part_pins bsc_cp_periph] periph_bounds periph_pins

    set array_left [edge_pins $array_pins $array_bounds left]
    set periph_right [edge_pins $periph_pins $periph_bounds right]
    set periph_left [edge_pins $periph_pins $periph_bounds left]

    # CHANNEL
    # Each crossing net gets one metal3 track: metal2 from the periphery's pin, metal4 to the array's pin.
    # The tracks run vdda, the switching nets, vssa, then the bias nets, so a supply separates the groups.
    set wide {vdda 4.0 vssa 4.0 vctrl 1.0 hold_p 1.0 hold_n 1.0}
    set order {vdda code_pb0 code_pb1 code_pb2 code_pb3 code_pb4 code_pb5 code_n0 code_n1 code_n2 code_n3
        code_n4 code_n5 upb_i up_i dn_i dnb_i vssa hold_p hold_n vbpc vbnc vbp_main vbn_main vbp vbn_rep ib_cp
        rep vctrl}
    set nets [lmap name $order {expr {[dict exists $array_left $name] && [dict exists $periph_right $name] ? $name : [continue]}}]
    foreach name [dict keys $array_left] {
        if {$name ni $nets} { error "array pin $name has no pin on the periphery's right edge" }
    }
    foreach name [dict keys $periph_right] {
        if {$name ni $nets} { error "periphery pin $name has no pin on the array's left edge" }
    }

    set space 0.4
    set landing 2.0
    set track_x [expr {$space + 1.0}]
    set tracks {}
    foreach name $nets {
        set width [expr {[dict exists $wide $name] ? [dict get $wide $name] : 0.6}]
        dict set tracks $name [list [expr {[lindex $periph_bounds 2] + $track_x + $width / 2.0}] $width]
        set track_x [expr {$track_x + $width + $space}]
    }
    set channel [expr {$track_x + $landing + 1.0}]

    load bsc_cp -silent
    box 0 0 0 0
    getcell bsc_cp_periph
    # The array sits at the height where the mean of its pins meets the mean of the periphery's.
    set periph_mean 0.0
    set array_mean 0.0
    foreach name $nets {
        set periph_mean [expr {$periph_mean + [lindex [dict get $periph_right $name] 0 0] / [llength $nets]}]
        set array_mean [expr {$array_mean + [lindex [dict get $array_left $name] 0 0] / [llength $nets]}]
    }
    set array_rise [expr {round(($periph_mean - $array_mean) * 2.0) / 2.0}]
    set array_shift [expr {[lindex $periph_bounds 2] + $channel - [lindex $array_bounds 0]}]
    box [um $array_shift] [um $array_rise] [um $array_shift] [um $array_rise]
    getcell bsc_cp_array
    set xp [lindex $periph_bounds 2]
    set xa [expr {[lindex $array_bounds 0] + $array_shift}]

    dict for {name track} $tracks {
        lassign $track x width
        set half [expr {max($width, 0.6) / 2.0}]
        set strap [expr {min($width, 0.8) / 2.0}]
        set periph_ys {}
        set array_ys {}
        foreach pin [dict get $periph_right $name] {
            lassign $pin y outer
            rect metal2 $outer [expr {$y - $strap}] [expr {$x + $half}] [expr {$y + $strap}]
            lappend periph_ys $y
        }
        foreach pin [dict get $array_left $name] {
            lassign $pin y outer
            set y [expr {$y + $array_rise}]
            set outer [expr {$outer + $array_shift}]
            set drop [expr {$xa - $landing}]
            rect metal4 [expr {$x - $half}] [expr {$y - $strap}] [expr {$drop + 0.6}] [expr {$y + $strap}]
            rect metal3 [expr {$drop - 0.9}] [expr {$y - 0.3}] [expr {$drop + 0.6}] [expr {$y + 0.3}]
            rect metal2 [expr {$drop - 0.9}] [expr {$y - $strap}] $outer [expr {$y + $strap}]
            via [expr {$drop + 0.3}] $y 0.4 metal3 via3 metal4
            via [expr {$drop - 0.6}] $y 0.4 metal2 via2 metal3
            lappend array_ys $y
        }
        set ys [concat $periph_ys $array_ys]
        rect metal3 [expr {$x - $width / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - $half}] [expr {$x + $width / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + $half}]
        foreach y $periph_ys { via $x $y [expr {max($width - 0.2, 0.4)}] metal2 via2 metal3 }
        foreach y $array_ys { via $x $y [expr {max($width - 0.2, 0.4)}] metal3 via3 metal4 }
    }

    # PORTS
    foreach name {up upb dn dnb code0 code1 code2 code3 code4 code5 en pd ib_amp} {
        if {![dict exists $periph_left $name]} { error "the periphery has no left-edge pin $name" }
        lassign [lindex [dict get $periph_left $name] 0] y x
        port_label $name metal2 $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}]
    }
    foreach name {vdda vssa vctrl ib_cp} {
        lassign [dict get $tracks $name] x width
        set y [lindex [dict get $periph_right $name] 0 0]
        port_label $name metal3 [expr {$x - $width / 2.0}] [expr {$y - 0.2}] [expr {$x + $width / 2.0}] [expr {$y + 0.2}]
    }
    set order {vdda vssa up upb dn dnb code0 code1 code2 code3 code4 code5 en pd ib_cp ib_amp vctrl}
    foreach name $order {
        findlabel $name
        port make [expr {[lsearch $order $name] + 1}]
    }

    save bsc_cp
    gds write bsc_cp.gds
}

# A Tcl error leaves batch Magic at exit status 0, so it is caught here.
if {[catch bsc_cp message]} {
    puts stderr "bsc_cp.tcl: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
