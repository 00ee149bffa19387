# Run from the output folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc bsc_cp.tcl
set here [file dirname [file normalize [info script]]]
foreach part {cp_prelude cp_parr cp_narr cp_gen cp_periph} {
    source [file join $here $part.tcl]
}

# FLOORPLAN
# The arrays and their generators stand in one column right of the code and enable bus, with the
# channel between the arrays; the periphery stands right of the channel.
namespace eval cp {
    variable bus_x 16.5
    variable bus_pitch 0.5
    variable gap 8.0
    variable pitch 0.8
    variable channel_order {vdda vbp vbpc ib_dump vbd rep vssa vctrl dump vbn vbnc ib_cp pd ib_amp}
    variable straps {vdda 0.3 vssa 1.6}
    variable placed [dict create]
    variable sizes [dict create]
    variable pins [dict create]
}

# Bus lines by segment, the segment's code first, and en before them all
proc cp::bus_order {a b} {
    set ka [list [regexp -inline {\d$} $a] [lsearch {code e eb} [regsub {\d$} $a ""]]]
    set kb [list [regexp -inline {\d$} $b] [lsearch {code e eb} [regsub {\d$} $b ""]]]
    return [string compare $ka $kb]
}

# A via2 or via3 whose metal3 and metal4 pads meet the minimum area
proc cp::land {kind x y} {
    via $kind $x $y
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    if {$kind == 3} {rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]}
}

# A part's labels in its own coordinates, each with the edge of its bounding box that it touches
proc cp::labels {part} {
    variable sizes
    lassign [dict get $sizes $part] x1 y1 x2 y2
    set found {}
    dict for {key rects} [read $part] {
        if {![string match label:* $key]} continue
        foreach r $rects {
            lassign $r a b c d
            set edge inner
            if {abs($b - $y1) < 0.01} {set edge bottom}
            if {abs($d - $y2) < 0.01} {set edge top}
            if {abs($a - $x1) < 0.01} {set edge left}
            if {abs($c - $x2) < 0.01} {set edge right}
            lappend found [list [string range $key 6 end] $edge {*}$r]
        }
    }
    return $found
}

# Places a part with its bounding box's lower-left corner at (x, y), and records its pins in the top
# cell's coordinates.
proc cp::put {part x y} {
    variable placed
    variable pins
    variable sizes
    lassign [dict get $sizes $part] x1 y1 x2 y2
    place $part [expr {$x - $x1}] [expr {$y - $y1}]
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    foreach p [labels $part] {
        lassign $p net edge a b c d
        dict lappend pins $part [list $net $edge [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }
    set box [list $x $y [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    dict set placed $part $box
    return $box
}

proc cp::edge_pins {part edge} {
    variable pins
    return [lsearch -all -inline -index 1 [dict get $pins $part] $edge]
}

# JUMPERS AND GAP RAILS
# Pins that face each other across a gap are joined by straight metal2; the others drop to a
# metal1 rail of their net in the gap, which runs to the bus or the supply straps.
proc cp::join_gap {upper lower rails_var} {
    upvar $rails_var rails
    set down [edge_pins $upper bottom]
    set up [edge_pins $lower top]
    set single {}
    foreach p $down {
        lassign $p net edge x1 y1 x2 y2
        set found 0
        foreach q $up {
            lassign $q qnet qedge qx1 qy1 qx2 qy2
            if {$qnet ne $net} continue
            set a [expr {max($x1, $qx1)}]
            set b [expr {min($x2, $qx2)}]
            if {$b - $a < 0.3} continue
            rect metal2 $a $qy2 $b $y1
            set found 1
        }
        if {!$found} {lappend single [list $net $x1 $x2 $y1]}
    }
    foreach q $up {
        lassign $q net edge x1 y1 x2 y2
        set found 0
        foreach p $down {
            lassign $p pnet pedge px1 py1 px2 py2
            if {$pnet eq $net && min($x2, $px2) - max($x1, $px1) >= 0.3} {set found 1}
        }
        if {!$found} {lappend single [list $net $x1 $x2 $y2]}
    }
    set nets [lsort -unique [lmap s $single {lindex $s 0}]]
    set y_low [lindex [dict get $cp::placed $lower] 3]
    set y_high [lindex [dict get $cp::placed $upper] 1]
    set level [expr {$y_low + 1.0}]
    foreach net $nets {
        if {$level > $y_high - 1.0} {error "gap above $lower has no room for a rail of $net"}
        set xs {}
        foreach s $single {
            lassign $s snet x1 x2 y
            if {$snet ne $net} continue
            set xc [expr {($x1 + $x2) / 2.0}]
            rect metal2 $x1 [expr {min($y, $level)}] $x2 [expr {max($y, $level)}]
            via 1 $xc $level
            lappend xs $xc
        }
        dict lappend rails $net [list [lindex [lsort -real $xs] 0] [lindex [lsort -real $xs] end] $level]
        set level [expr {$level + $cp::pitch}]
    }
}

# CHANNEL
# One metal3 track a net between the arrays, reached from the arrays' pins by metal2 and from the
# periphery by a metal4 riser in a column of its own.
proc cp::channel_tracks {y0} {
    variable channel_order
    variable pitch
    set nets {}
    foreach p [concat [edge_pins bsc_cp_parr bottom] [edge_pins bsc_cp_narr top]] {
        lappend nets [lindex $p 0]
    }
    set nets [lsort -unique $nets]
    set order [concat [lmap n $channel_order {expr {$n in $nets ? $n : [continue]}}] \
                   [lmap n $nets {expr {$n in $channel_order ? [continue] : $n}}]]
    set tracks [dict create]
    set y [expr {$y0 + 1.0}]
    foreach net [lreverse $order] {
        dict set tracks $net [dict create y $y xs {}]
        set y [expr {$y + $pitch}]
    }
    return $tracks
}

proc cp::crossing {stubs net x ya yb} {
    foreach s $stubs {
        lassign $s snet sx sa sb
        if {$snet ne $net && abs($sx - $x) < 0.6 && $sa < $yb + 0.5 && $sb > $ya - 0.5} {return 1}
    }
    return 0
}

proc cp::channel {tracks column_x0} {
    variable pitch
    set nets [dict keys $tracks]
    set stubs {}
    set jogs 0
    foreach p [concat [edge_pins bsc_cp_parr bottom] [edge_pins bsc_cp_narr top]] {
        lassign $p net edge x1 y1 x2 y2
        set ty [dict get $tracks $net y]
        set edge_y [expr {$edge eq "bottom" ? $y1 : $y2}]
        set xc [expr {($x1 + $x2) / 2.0}]
        set ya [expr {min($edge_y, $ty)}]
        set yb [expr {max($edge_y, $ty)}]
        if {[crossing $stubs $net $xc $ya $yb]} {
            # A stub that would run into another net's is moved sideways on metal1 next to its edge
            set step [expr {$edge eq "bottom" ? -1 : 1}]
            set jog [expr {$edge_y + $step * (0.6 + 0.5 * $jogs)}]
            incr jogs
            set moved ""
            foreach offset {0.8 -0.8 1.6 -1.6 2.4 -2.4 3.2 -3.2 4.0 -4.0} {
                set xn [expr {$xc + $offset}]
                set na [expr {min($jog, $ty)}]
                set nb [expr {max($jog, $ty)}]
                if {![crossing $stubs $net $xn $na $nb]} {set moved $xn; break}
            }
            if {$moved eq ""} {error "no room for the channel stub of $net at x = $xc"}
            rect metal2 $x1 [expr {min($edge_y, $jog)}] $x2 [expr {max($edge_y, $jog)}]
            via 1 $xc $jog
            rect metal1 [expr {min($xc, $moved) - 0.15}] [expr {$jog - 0.15}] [expr {max($xc, $moved) + 0.15}] [expr {$jog + 0.15}]
            via 1 $moved $jog
            lappend stubs [list $net $xc [expr {min($edge_y, $jog)}] [expr {max($edge_y, $jog)}]]
            set xc $moved
            set ya [expr {min($jog, $ty)}]
            set yb [expr {max($jog, $ty)}]
            set x1 [expr {$xc - 0.2}]
            set x2 [expr {$xc + 0.2}]
        }
        lappend stubs [list $net $xc $ya $yb]
        rect metal2 $x1 $ya $x2 $yb
        land 2 $xc $ty
        dict with tracks $net {lappend xs $xc}
    }

    # A pin level with the tracks drops to its track on metal2 in the leftmost columns, which no
    # other pin's stub reaches; the others rise on metal4.
    set ys [lmap t [dict values $tracks] {dict get $t y}]
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.8}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.8}]
    set level {}
    set rising {}
    foreach p [edge_pins bsc_cp_periph left] {
        lassign $p net edge x1 y1 x2 y2
        if {$net ni $nets} continue
        if {$y2 > $low && $y1 < $high} {lappend level $p} else {lappend rising $p}
    }
    set column $column_x0
    foreach p $level {
        lassign $p net edge x1 y1 x2 y2
        set ty [dict get $tracks $net y]
        rect metal2 $column $y1 $x1 $y2
        rect metal2 [expr {$column - 0.2}] [expr {min($y1, $ty)}] [expr {$column + 0.2}] [expr {max($y2, $ty)}]
        land 2 $column $ty
        dict with tracks $net {lappend xs $column}
        set column [expr {$column + $pitch}]
    }
    foreach p $rising {
        lassign $p net edge x1 y1 x2 y2
        set ty [dict get $tracks $net y]
        set yc [expr {($y1 + $y2) / 2.0}]
        rect metal2 $column $y1 $x1 $y2
        land 2 $column $yc
        land 3 $column $yc
        land 3 $column $ty
        rect metal4 [expr {$column - 0.2}] [expr {min($yc, $ty)}] [expr {$column + 0.2}] [expr {max($yc, $ty)}]
        dict with tracks $net {lappend xs $column}
        set column [expr {$column + $pitch}]
    }
    return $tracks
}

# Tracks are as wide as the landing pads, so that pads side by side leave no notch
proc cp::draw_tracks {tracks} {
    dict for {net t} $tracks {
        set xs [lsort -real [dict get $t xs]]
        set y [dict get $t y]
        rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
    }
}

# MIM CAPACITORS
# Each lies over an array with its bottom plate (vssa) as a shield; both plates come down into the
# channel on metal4 to their tracks.
proc cp::mim {name net x y_edge toward tracks_var} {
    upvar $tracks_var tracks
    set geo [dict get $cp::devices cp_mim80]
    lassign [bbox [dict get $geo metal3]] mx1 my1 mx2 my2
    set oy [expr {$toward eq "up" ? $y_edge - $my1 : $y_edge - $my2}]
    set ox [expr {$x - $mx1}]
    place cp_mim80 $ox $oy
    lassign [bbox [dict get $geo mimcapcontact]] tx1 ty1 tx2 ty2
    lassign [bbox [dict get $geo via3]] vx1 vy1 vx2 vy2
    foreach {plate_net px py} [list $net [expr {$ox + ($tx1 + $tx2) / 2.0}] [expr {$oy + ($toward eq "up" ? $ty1 : $ty2)}] \
                                   vssa [expr {$ox + ($vx1 + $vx2) / 2.0}] [expr {$oy + ($toward eq "up" ? $vy1 : $vy2)}]] {
        set ty [dict get $tracks $plate_net y]
        rect metal4 [expr {$px - 0.4}] [expr {min($py, $ty)}] [expr {$px + 0.4}] [expr {max($py, $ty)}]
        land 3 $px $ty
        dict with tracks $plate_net {lappend xs $px}
    }
}

# TOP CELL
proc cp::top {} {
    variable bus_x
    variable gap
    variable pitch
    variable straps
    variable placed

    # Every cell is made before the top cell is opened, because Magic's load stops moving the edit
    # cell once the kit's generators have run.
    variable sizes
    foreach part {parr narr gtop gbot periph} {
        $part
        select top cell
        dict set sizes bsc_cp_$part [lmap v [box values] {expr {$v / 200.0}}]
        select clear
    }
    device cp_mim80 cap_mim_m3_1 w 80 l 80 wmax 80 lmax 80
    begin bsc_cp

    set facing [concat [lsearch -all -inline -index 1 [labels bsc_cp_parr] bottom] [lsearch -all -inline -index 1 [labels bsc_cp_narr] top]]
    set n_channel [llength [lsort -unique [lmap p $facing {lindex $p 0}]]]
    lassign [put bsc_cp_gbot $bus_x 0] - - - y
    lassign [put bsc_cp_narr $bus_x [expr {$y + $gap}]] - - array_x2 y
    set channel_y $y
    set y [expr {$y + 2.0 + $n_channel * $pitch}]
    lassign [put bsc_cp_parr $bus_x $y] - parr_y - y
    lassign [put bsc_cp_gtop $bus_x [expr {$y + $gap}]] - - - top_y
    # The periphery's columns stand clear of every stacked part, the generators' supply pins included
    set right [lmap part {gbot narr parr gtop} {lindex [dict get $placed bsc_cp_$part] 2}]
    set column_x0 [expr {[tcl::mathfunc::max {*}$right] + 1.0}]
    set periph_x [expr {$column_x0 + 16 * $pitch + 1.0}]
    set tracks [channel_tracks $channel_y]
    set periph_vctrl [lindex [dict get [read bsc_cp_periph] label:vctrl] 0]
    lassign [dict get $sizes bsc_cp_periph] - periph_y0
    put bsc_cp_periph $periph_x [expr {[dict get $tracks vctrl y] - ([lindex $periph_vctrl 1] + [lindex $periph_vctrl 3]) / 2.0 + $periph_y0}]
    set tracks [channel $tracks $column_x0]
    mim cp_crep rep [expr {$bus_x + 4.0}] [expr {$parr_y + 0.5}] up tracks
    mim cp_cdump dump [expr {$bus_x + 4.0}] [expr {$channel_y - 0.5}] down tracks

    set rails [dict create]
    join_gap bsc_cp_gtop bsc_cp_parr rails
    join_gap bsc_cp_narr bsc_cp_gbot rails

    # CODE AND ENABLE BUS
    # A metal2 line a net left of the parts, met by metal1 from the generators' left pins
    set bus_nets {}
    foreach part {bsc_cp_gtop bsc_cp_gbot} {
        foreach p [edge_pins $part left] {lappend bus_nets [lindex $p 0]}
    }
    set bus_nets [lsort -unique $bus_nets]

    # A segment's lines stand together, with a vssa shield line between segments
    set x 3.0
    set lines [dict create]
    set shields {}
    set previous ""
    foreach net [lsort -command bus_order $bus_nets] {
        set group [regexp -inline {\d$} $net]
        if {$previous ne "" && $group ne $previous} {
            lappend shields $x
            set x [expr {$x + $cp::bus_pitch}]
        }
        set previous $group
        dict set lines $net [dict create x $x ys {}]
        set x [expr {$x + $cp::bus_pitch}]
    }
    if {$x > $bus_x - 0.5} {error "bus needs [expr {$x + 0.5}] um"}
    foreach part {bsc_cp_gtop bsc_cp_gbot} {
        foreach p [edge_pins $part left] {
            lassign $p net edge x1 y1 x2 y2
            set yc [expr {($y1 + $y2) / 2.0}]
            set lx [dict get $lines $net x]
            rect metal2 [expr {$x1 - 0.6}] [expr {$yc - 0.2}] [expr {$x1 + 0.2}] [expr {$yc + 0.2}]
            via 1 [expr {$x1 - 0.4}] $yc
            rect metal1 $lx [expr {$yc - 0.1}] [expr {$x1 - 0.4}] [expr {$yc + 0.1}]
            via 1 $lx $yc
            dict with lines $net {lappend ys $yc}
        }
    }
    dict for {net spans} $rails {
        foreach span $spans {
            lassign $span xa xb level
            if {[dict exists $lines $net]} {
                set lx [dict get $lines $net x]
                rect metal1 $lx [expr {$level - 0.15}] $xb [expr {$level + 0.15}]
                via 1 $lx $level
                dict with lines $net {lappend ys $level}
            } elseif {[dict exists $straps $net]} {
                set sx [expr {[dict get $straps $net] + 0.4}]
                rect metal1 $sx [expr {$level - 0.15}] $xb [expr {$level + 0.15}]
                via 1 $sx $level
                land 2 $sx $level
                land 3 $sx $level
            } else {
                error "gap rail of $net has nowhere to go"
            }
        }
    }
    set bus_top [lindex [dict get $cp::placed bsc_cp_gtop] 3]
    set sx [expr {[dict get $straps vssa] + 0.4}]
    foreach x $shields {
        rect metal2 [expr {$x - 0.15}] 0.1 [expr {$x + 0.15}] $bus_top
        via 1 $x 0.3
    }
    rect metal1 $sx 0.15 [lindex $shields end] 0.45
    via 1 $sx 0.3
    land 2 $sx 0.3
    land 3 $sx 0.3
    dict for {net line} $lines {
        set ys [lsort -real [dict get $line ys]]
        set lx [dict get $line x]
        rect metal2 [expr {$lx - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$lx + 0.15}] [expr {[lindex $ys end] + 0.2}]
        if {[regexp {^(code\d|en)$} $net]} {
            pin $net metal2 [expr {$lx - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$lx + 0.15}] [expr {[lindex $ys 0] + 0.8}]
        }
    }

    # SUPPLY STRAPS
    dict for {net sx} $straps {
        set ty [dict get $tracks $net y]
        dict with tracks $net {lappend xs [expr {$sx + 0.4}]}
        land 3 [expr {$sx + 0.4}] $ty
        land 2 [expr {$sx + 0.4}] $ty
        rect metal4 $sx 0 [expr {$sx + 0.8}] $top_y
        pin $net metal4 $sx 0 [expr {$sx + 0.8}] 2
    }
    dict with tracks vctrl {lappend xs [expr {$bus_x + 2.0}]}
    draw_tracks $tracks

    # PORTS
    foreach {part nets} {bsc_cp_gtop {up upb} bsc_cp_gbot {dn dnb} bsc_cp_periph {pd ib_amp ib_cp}} {
        foreach p [dict get $cp::pins $part] {
            lassign $p net edge x1 y1 x2 y2
            if {$net in $nets} {pin $net metal2 $x1 $y1 $x2 $y2}
        }
    }
    set ty [dict get $tracks vctrl y]
    pin vctrl metal3 [expr {$bus_x + 1.75}] [expr {$ty - 0.25}] [expr {$bus_x + 3.0}] [expr {$ty + 0.25}]

    save bsc_cp
    gds write bsc_cp
}

if {[catch cp::top message]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
