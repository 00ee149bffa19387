namespace eval cp {
    variable track_pitch 0.7
    variable ring_width 0.53
}

# DEVICE GEOMETRY
# Terminal positions of one generated transistor, relative to its origin. s is +1 when its gate
# contacts face up (the channel above) and -1 when they face down.
proc cp::mos_shape {model w l nf s {lean 0}} {
    set tag [string map {. p} "${model}_w${w}_l${l}_nf${nf}_[expr {$s > 0 ? "u" : "d"}]"]
    set geo [device periph_$tag $model w $w l $l nf $nf topc [expr {$s > 0}] botc [expr {$s < 0}]]
    if {$lean} {
        set geo [lean_strip periph_$tag periph_${tag}_lean $geo]
        append tag _lean
    }
    set kind [string index $model 0]
    lassign [bbox [dict get $geo ${kind}diff]] dx1 dy1 dx2 dy2
    # a column may be stored as several rectangles
    set centres {}
    foreach r [dict get $geo ${kind}diffc] {
        set xc [expr {round(100 * ([lindex $r 0] + [lindex $r 2]) / 2.0) / 100.0}]
        if {$xc ni $centres} {lappend centres $xc}
    }
    set centres [lsort -real $centres]

    # column metal and gate pads
    set column_metal {}
    set pads {}
    foreach r [dict get $geo metal1] {
        lassign $r a b c d
        set yc [expr {($b + $d) / 2.0}]
        if {($s > 0 && $yc > $dy2) || ($s < 0 && $yc < $dy1)} {
            lappend pads $r
        } else {
            lappend column_metal $r
        }
    }
    if {$column_metal eq {}} {
        set column_metal [lmap span [lean_li $geo $centres] {list 0 [lindex $span 0] 0 [lindex $span 1]}]
    }
    lassign [bbox $column_metal] mx1 my1 mx2 my2
    lassign [bbox $pads] px1 py1 px2 py2

    set all {}
    dict for {layer rects} $geo {
        if {$layer ni {nwell} && ![string match label:* $layer]} {lappend all {*}$rects}
    }
    lassign [bbox $all] ex1 ey1 ex2 ey2

    set c0 [lindex $centres 0]
    set drain_y [expr {($dy1 + $dy2) / 2.0}]
    if {$lean} {
        # drain pads, then the source bar, beyond the diffusion's far edge
        set edge [expr {$s > 0 ? $dy1 : $dy2}]
        set drain_y [expr {$edge - $s * 0.4}]
        set bar [expr {$drain_y - $s * 0.62}]
    }
    if {$s > 0} {
        set gate_bar [list [expr {$c0 - 0.16}] $py1 $px2 [expr {max($py2, $py1 + 0.32)}]]
        set gate_via [list $c0 [expr {$py1 + 0.16}]]
        set far_bar [list [expr {$my1 - 0.49}] [expr {$my1 - 0.17}]]
        set near [expr {max($ey2, [lindex $gate_bar 3])}]
        set far [expr {min($ey1, $my1 - 0.49)}]
    } else {
        set gate_bar [list [expr {$c0 - 0.16}] [expr {min($py1, $py2 - 0.32)}] $px2 $py2]
        set gate_via [list $c0 [expr {$py2 - 0.16}]]
        set far_bar [list [expr {$my2 + 0.17}] [expr {$my2 + 0.49}]]
        set near [expr {min($ey1, [lindex $gate_bar 1])}]
        set far [expr {max($ey2, $my2 + 0.49)}]
    }
    if {$lean} {
        set far_bar [list [expr {$bar - 0.16}] [expr {$bar + 0.16}]]
        set far [expr {$s > 0 ? min($ey1, $bar - 0.16) : max($ey2, $bar + 0.16)}]
    }
    return [dict create cell periph_$tag s $s diff [list $dx1 $dy1 $dx2 $dy2] centres $centres \
        column_metal [list $my1 $my2] gate_bar $gate_bar gate_via $gate_via far_bar $far_bar \
        near $near far $far left [expr {$dx1 - 0.68}] right [expr {max($dx2, $ex2) + 0.07}] \
        lean $lean drain_y $drain_y li [lean_li $geo $centres]]
}

# Local interconnect extent of each contact column
proc cp::lean_li {geo centres} {
    set spans {}
    foreach c $centres {
        set y1 1e9; set y2 -1e9
        foreach layer {locali viali} {
            if {![dict exists $geo $layer]} continue
            foreach r [dict get $geo $layer] {
                lassign $r a b e f
                if {abs(($a + $e) / 2.0 - $c) < 0.02} {
                    set y1 [expr {min($y1, $b)}]; set y2 [expr {max($y2, $f)}]
                }
            }
        }
        lappend spans [list $y1 $y2]
    }
    return $spans
}

# A flat copy of a generated device without metal1 on its contact columns. The columns' metal1
# fringes onto the gates, so the input pairs join their columns on local interconnect beyond the
# diffusion instead, which takes about 1 fF off each input.
proc cp::lean_strip {source name geo} {
    variable lean_done
    if {[info exists lean_done($name)]} {return $lean_done($name)}
    set kind [expr {[dict exists $geo ndiffc] ? "n" : "p"}]
    set centres {}
    foreach r [dict get $geo ${kind}diffc] {
        set xc [expr {round(100 * ([lindex $r 0] + [lindex $r 2]) / 2.0) / 100.0}]
        if {$xc ni $centres} {lappend centres $xc}
    }
    set spans [lean_li $geo $centres]
    begin $source
    flatten $name
    begin $name
    foreach c $centres span $spans {
        lassign $span y1 y2
        box [u [expr {$c - 0.2}]] [u $y1] [u [expr {$c + 0.2}]] [u $y2]
        erase metal1
        erase viali
        rect locali [expr {$c - 0.085}] $y1 [expr {$c + 0.085}] $y2
    }
    save $name
    set lean_done($name) [read $name]
    return $lean_done($name)
}

# ROW PLANNING
# A row is {kind facing devices}; a device is {name model w l nf drain gate source ?lean?} or {tap}.
# The row's near line (gate side) is y = 0 and its tap strip lies on the far side.
proc cp::plan_row {row x0} {
    lassign $row kind facing devices
    set s [expr {$facing eq "up" ? 1 : -1}]
    set rail [expr {$kind eq "p" ? "vdda" : "vssa"}]
    set x $x0
    set depth 0.6
    set placed {}
    foreach d $devices {
        if {[lindex $d 0] eq "tap"} {
            lappend placed [dict create tap 1 x [expr {$x + 0.5}]]
            set x [expr {$x + 1.0}]
            continue
        }
        lassign $d name model w l nf drain gate source lean
        set shape [mos_shape $model $w $l $nf $s [expr {$lean eq "lean"}]]
        set ox [expr {$x - [dict get $shape left]}]
        set oy [expr {-[dict get $shape near]}]
        set depth [expr {max($depth, abs([dict get $shape far] - [dict get $shape near]))}]
        lappend placed [dict merge $shape [dict create tap 0 name $name ox $ox oy $oy \
            nets [list $drain $gate $source] rail [expr {$source eq $rail}]]]
        set x [expr {$ox + [dict get $shape right] + 0.05}]
    }
    # strip centre, from the near line
    set strip [expr {$depth + 0.25 + 0.265}]
    return [dict create kind $kind s $s rail $rail devices $placed width [expr {$x - $x0}] \
        strip $strip height [expr {$strip + 0.265 + 0.2}]]
}

# Terminals of a planned row: net, x, y from the near line
proc cp::row_terminals {plan} {
    set s [dict get $plan s]
    set terms {}
    foreach d [dict get $plan devices] {
        if {[dict get $d tap]} {
            lappend terms [list [dict get $plan rail] [dict get $d x] [expr {-$s * [dict get $plan strip]}]]
            continue
        }
        lassign [dict get $d nets] drain gate source
        set ox [dict get $d ox]; set oy [dict get $d oy]
        set centres [dict get $d centres]
        lassign [dict get $d diff] dx1 dy1 dx2 dy2
        lassign [dict get $d gate_via] gx gy
        lappend terms [list $gate [expr {$ox + $gx}] [expr {$oy + $gy}]]
        lappend terms [list $drain [expr {$ox + [lindex $centres 1]}] [expr {$oy + [dict get $d drain_y]}]]
        if {![dict get $d rail]} {
            lassign [dict get $d far_bar] b1 b2
            lappend terms [list $source [expr {$ox + $dx1 - 0.45}] [expr {$oy + ($b1 + $b2) / 2.0}]]
        }
    }
    return $terms
}

# CHANNEL ROUTING
# Left-edge track assignment. A net whose stub comes down from above must sit above a net whose stub
# comes up from below at nearly the same x.
proc cp::assign_tracks {spans above below} {
    set before [dict create]
    foreach a $above {
        lassign $a net_a xa
        foreach b $below {
            lassign $b net_b xb
            if {$net_a ne $net_b && abs($xa - $xb) < 0.55} {dict lappend before $net_b $net_a}
        }
    }
    set remaining [dict keys $spans]
    set tracks {}
    while {[llength $remaining] > 0} {
        set ready {}
        foreach net $remaining {
            set blocked 0
            if {[dict exists $before $net]} {
                foreach p [dict get $before $net] {if {$p in $remaining} {set blocked 1}}
            }
            if {!$blocked} {lappend ready [list $net {*}[dict get $spans $net]]}
        }
        if {$ready eq {}} {error "channel has a cycle of vertical constraints among $remaining"}
        set row {}
        set end -1e9
        foreach item [lsort -real -index 1 $ready] {
            lassign $item net x1 x2
            if {$x1 > $end + 0.3} {
                lappend row $net
                set end $x2
            }
        }
        lappend tracks $row
        set left {}
        foreach net $remaining {if {$net ni $row} {lappend left $net}}
        set remaining $left
    }
    return $tracks
}

# BLOCK
# Rows of devices face routing channels. Every terminal drops a metal2 stub into its channel, each
# net runs on a metal3 track there, and a net found in more than one channel joins its tracks with a
# metal4 column. Rows are listed top to bottom; a port is {net side channel}.
proc cp::route {cell rows ports offsets} {
    variable ring_width
    set x0 [expr {$ring_width + 0.9}]

    # plan rows
    set plans {}
    set inner 0
    foreach row $rows offset $offsets {
        set plan [plan_row $row [expr {$x0 + $offset}]]
        lappend plans $plan
        set inner [expr {max($inner, [dict get $plan width] + $offset)}]
    }
    set x_end [expr {$x0 + $inner}]
    set width [expr {$x_end + 0.9 + $ring_width}]
    set nrows [llength $rows]

    # terminals by channel: channel i lies below row i
    set channel_terms [lrepeat [expr {$nrows - 1}] {}]
    for {set i 0} {$i < $nrows} {incr i} {
        set plan [lindex $plans $i]
        set c [expr {[dict get $plan s] > 0 ? $i - 1 : $i}]
        if {$c < 0 || $c >= $nrows - 1} {error "row $i of $cell faces no channel"}
        set side [expr {[dict get $plan s] > 0 ? "below" : "above"}]
        foreach t [row_terminals $plan] {
            lset channel_terms $c [linsert [lindex $channel_terms $c] end [list $side $i {*}$t]]
        }
    }
    foreach p $ports {
        lassign $p net side c
        set x [expr {$side eq "left" ? 0.0 : $width}]
        lset channel_terms $c [linsert [lindex $channel_terms $c] end [list port -1 $net $x 0]]
    }

    # metal4 columns for nets in several channels
    set net_channels [dict create]
    set net_x [dict create]
    for {set c 0} {$c < $nrows - 1} {incr c} {
        foreach t [lindex $channel_terms $c] {
            lassign $t side row net x
            if {![dict exists $net_channels $net] || $c ni [dict get $net_channels $net]} {
                dict lappend net_channels $net $c
            }
            if {$side ne "port"} {dict lappend net_x $net $x}
        }
    }
    set columns [dict create]
    set taken {}
    dict for {net chans} $net_channels {
        if {[llength $chans] < 2} continue
        set xs [lsort -real [dict get $net_x $net]]
        set want [lindex $xs [expr {[llength $xs] / 2}]]
        for {set k 0} {$k < 200} {incr k} {
            set try [expr {$want + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.4}]
            if {$try < $x0 || $try > $x_end} continue
            set clear 1
            foreach other $taken {if {abs($other - $try) < 0.8} {set clear 0}}
            if {$clear} break
        }
        if {!$clear} {error "no metal4 column for $net in $cell"}
        lappend taken $try
        dict set columns $net $try
    }

    # tracks
    set channel_tracks {}
    set channel_spans {}
    for {set c 0} {$c < $nrows - 1} {incr c} {
        set spans [dict create]
        set above {}
        set below {}
        foreach t [lindex $channel_terms $c] {
            lassign $t side row net x
            set lo [expr {$x - 0.3}]; set hi [expr {$x + 0.3}]
            if {$side eq "port"} {set lo $x; set hi $x}
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                set lo [expr {min($a, $lo)}]; set hi [expr {max($b, $hi)}]
            }
            if {$hi - $lo < 1.0} {
                set mid [expr {($lo + $hi) / 2.0}]
                set lo [expr {$side eq "port" ? $lo : $mid - 0.5}]
                set hi [expr {$side eq "port" ? $hi : $mid + 0.5}]
            }
            dict set spans $net [list $lo $hi]
            if {$side eq "above"} {lappend above [list $net $x]}
            if {$side eq "below"} {lappend below [list $net $x]}
        }
        dict for {net col} $columns {
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $col - 0.3)}] [expr {max($b, $col + 0.3)}]]
            }
        }
        lappend channel_spans $spans
        if {[catch {assign_tracks $spans $above $below} tracks]} {
            return -code error -errorcode [list CHANNEL $c] $tracks
        }
        lappend channel_tracks $tracks
    }
    return [dict create plans $plans x0 $x0 x_end $x_end width $width nrows $nrows \
        channel_terms $channel_terms columns $columns channel_tracks $channel_tracks \
        channel_spans $channel_spans]
}

# A vertical-constraint cycle is broken by sliding the lower row of its channel to the right.
proc cp::block {cell rows ports} {
    variable track_pitch
    variable ring_width
    set offsets [lrepeat [llength $rows] 0.0]
    for {set attempt 0} {$attempt < 40} {incr attempt} {
        if {![catch {route $cell $rows $ports $offsets} plan opts]} break
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHANNEL"} {return -options $opts $plan}
        set row [expr {[lindex $code 1] + 1}]
        lset offsets $row [expr {[lindex $offsets $row] + 0.3}]
    }
    if {$attempt == 40} {error "no channel order found for $cell: $plan"}
    dict with plan {}

    # vertical stack, bottom up
    set near_y [lrepeat $nrows 0]
    set track_y [lrepeat [expr {$nrows - 1}] {}]
    set y [expr {$ring_width + 0.6}]
    for {set i [expr {$nrows - 1}]} {$i >= 0} {incr i -1} {
        set plan [lindex $plans $i]
        set h [dict get $plan height]
        if {[dict get $plan s] > 0} {
            lset near_y $i [expr {$y + $h}]
        } else {
            lset near_y $i $y
        }
        set y [expr {$y + $h}]
        if {$i > 0} {
            set c [expr {$i - 1}]
            set n [llength [lindex $channel_tracks $c]]
            set top [expr {$y + 0.55 + ($n - 1) * $track_pitch}]
            set ys {}
            for {set k 0} {$k < $n} {incr k} {lappend ys [expr {$top - $k * $track_pitch}]}
            lset track_y $c $ys
            set y [expr {$y + max(1.2, 1.1 + ($n - 1) * $track_pitch)}]
        }
    }
    set height [expr {$y + 0.6 + $ring_width}]

    # DRAWING
    begin $cell

    # devices and their own wiring
    for {set i 0} {$i < $nrows} {incr i} {
        set plan [lindex $plans $i]
        set s [dict get $plan s]
        set base [lindex $near_y $i]
        set strip_y [expr {$base - $s * [dict get $plan strip]}]
        foreach d [dict get $plan devices] {
            if {[dict get $d tap]} {
                set x [dict get $d x]
                via 1 $x $strip_y
                rect metal2 [expr {$x - 0.1}] $strip_y [expr {$x + 0.1}] $base
                continue
            }
            set ox [dict get $d ox]
            set oy [expr {$base + [dict get $d oy]}]
            place [dict get $d cell] $ox $oy
            draw_mos $d $ox $oy $strip_y
        }
        draw_strip [dict get $plan kind] $x0 $x_end $width $strip_y
    }

    # channels
    set all_track_of {}
    for {set c 0} {$c < $nrows - 1} {incr c} {
        set tracks [lindex $channel_tracks $c]
        set ys [lindex $track_y $c]
        set spans [lindex $channel_spans $c]
        set track_of [dict create]
        set pads [dict create]
        foreach row $tracks ty $ys {
            foreach net $row {
                dict set track_of $net $ty
                lassign [dict get $spans $net] a b
                rect metal3 $a [expr {$ty - 0.15}] $b [expr {$ty + 0.15}]
            }
        }
        foreach t [lindex $channel_terms $c] {
            lassign $t side row net x ty0
            set ty [dict get $track_of $net]
            if {$side eq "port"} {
                label_port $net $x $ty
                continue
            }
            set start [expr {[lindex $near_y $row] + $ty0}]
            rect metal2 [expr {$x - 0.1}] $start [expr {$x + 0.1}] $ty
            via 2 $x $ty
            dict lappend pads $net [list $x metal2]
        }
        dict for {net col} $columns {
            if {[dict exists $track_of $net]} {dict lappend pads $net [list $col metal4]}
        }

        # close the gap between neighbouring pads of one net
        dict for {net xs} $pads {
            set ty [dict get $track_of $net]
            set stubs [lsort -real [lmap p $xs {if {[lindex $p 1] ne "metal2"} continue; lindex $p 0}]]
            set all [lsort -real [lmap p $xs {lindex $p 0}]]
            foreach layer {metal2 metal3} list [list $stubs $all] {
                foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
                    if {$b - $a < 0.9} {
                        rect $layer [expr {$a - 0.19}] [expr {$ty - 0.19}] [expr {$b + 0.19}] [expr {$ty + 0.19}]
                    }
                }
            }
        }
        dict for {net col} $columns {
            if {[dict exists $track_of $net]} {via 3 $col [dict get $track_of $net]}
        }
        lappend all_track_of $track_of
    }
    dict for {net col} $columns {
        set ys {}
        foreach track_of $all_track_of {
            if {[dict exists $track_of $net]} {lappend ys [dict get $track_of $net]}
        }
        rect metal4 [expr {$col - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$col + 0.15}] [tcl::mathfunc::max {*}$ys]
    }

    # wells and ring
    for {set i 0} {$i < $nrows} {incr i} {
        set plan [lindex $plans $i]
        if {[dict get $plan kind] ne "p"} continue
        set base [lindex $near_y $i]
        set far [expr {$base - [dict get $plan s] * [dict get $plan height]}]
        set lo [expr {min($base, $far) - 0.2}]
        set hi [expr {max($base, $far) + 0.2}]
        # a P row next to another joins its well across the channel
        if {$i > 0 && [dict get [lindex $plans [expr {$i - 1}]] kind] eq "p"} {
            set up [lindex $plans [expr {$i - 1}]]
            set hi [expr {[lindex $near_y [expr {$i - 1}]] + ([dict get $up s] > 0 ? -[dict get $up height] : 0)}]
        }
        rect nwell [expr {$x0 - 0.55}] $lo [expr {$x_end + 0.55}] $hi
    }
    ring $width $height
    save $cell
    return [dict create width $width height $height]
}

proc cp::draw_mos {d ox oy strip_y} {
    set s [dict get $d s]
    lassign [dict get $d nets] drain gate source
    set centres [dict get $d centres]
    lassign [dict get $d diff] dx1 dy1 dx2 dy2
    lassign [dict get $d column_metal] my1 my2

    # gate
    lassign [dict get $d gate_bar] a b c e
    rect metal1 [expr {$ox + $a}] [expr {$oy + $b}] [expr {$ox + $c}] [expr {$oy + $e}]
    lassign [dict get $d gate_via] gx gy
    via 1 [expr {$ox + $gx}] [expr {$oy + $gy}]

    # lean devices reach their columns on local interconnect
    if {[dict get $d lean]} {
        set ya [expr {$oy + [dict get $d drain_y]}]
        lassign [dict get $d far_bar] b1 b2
        set yb [expr {$oy + ($b1 + $b2) / 2.0}]
        foreach c $centres span [dict get $d li] k [lsearch -all $centres *] {
            set x [expr {$ox + $c}]
            set y [expr {$k % 2 ? $ya : $yb}]
            set end [expr {$oy + ($s > 0 ? [lindex $span 0] : [lindex $span 1])}]
            rect locali [expr {$x - 0.085}] $y [expr {$x + 0.085}] $end
            via mcon $x $y
        }
    }

    # drain columns
    set ym [expr {$oy + [dict get $d drain_y]}]
    set odd [lmap {even odd} $centres {if {$odd eq ""} continue; expr {$ox + $odd}}]
    foreach x $odd {via 1 $x $ym}
    if {[llength $odd] > 1} {
        rect metal2 [lindex $odd 0] [expr {$ym - 0.16}] [lindex $odd end] [expr {$ym + 0.16}]
    }
    set x [lindex $odd 0]
    set edge [expr {$oy + [dict get $d near]}]
    rect metal2 [expr {$x - 0.1}] $ym [expr {$x + 0.1}] $edge

    # source columns
    lassign [dict get $d far_bar] b1 b2
    set b1 [expr {$oy + $b1}]; set b2 [expr {$oy + $b2}]
    set even [lmap {even odd} $centres {expr {$ox + $even}}]
    foreach x $even {
        if {[dict get $d lean]} break
        if {$s > 0} {
            rect metal1 [expr {$x - 0.085}] $b1 [expr {$x + 0.085}] [expr {$oy + $my1 + 0.05}]
        } else {
            rect metal1 [expr {$x - 0.085}] [expr {$oy + $my2 - 0.05}] [expr {$x + 0.085}] $b2
        }
    }
    set xl [expr {[lindex $even 0] - 0.085}]
    set xr [expr {[lindex $even end] + 0.085}]
    if {[dict get $d rail]} {
        rect metal1 $xl $b1 $xr $b2
        rect metal1 $xl [expr {($b1 + $b2) / 2.0}] $xr $strip_y
    } else {
        set xs [expr {$ox + $dx1 - 0.45}]
        rect metal1 [expr {$xs - 0.16}] $b1 $xr $b2
        via 1 $xs [expr {($b1 + $b2) / 2.0}]
        rect metal2 [expr {$xs - 0.1}] [expr {($b1 + $b2) / 2.0}] [expr {$xs + 0.1}] [expr {$oy + [dict get $d near]}]
    }
}

# Tap strip on a row's far side; a p-tap strip runs into the ring
proc cp::draw_strip {kind x0 x_end width y} {
    variable ring_width
    if {$kind eq "p"} {
        tap nsubdiff nsubdiffcont [expr {$x0 - 0.25}] $y [expr {$x_end + 0.25}]
    } else {
        tap psubdiff psubdiffcont 0 $y $width
    }
}

proc cp::tap {diff cont x1 y x2} {
    rect $diff $x1 [expr {$y - 0.265}] $x2 [expr {$y + 0.265}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.265}] $x2 [expr {$y + 0.265}]
    via mcon [expr {$x1 + 0.3}] $y [expr {$x2 - 0.3}] $y
    rect metal1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

proc cp::ring {width height} {
    variable ring_width
    foreach {x1 y1 x2 y2} [list 0 0 $width $ring_width 0 [expr {$height - $ring_width}] $width $height \
            0 0 $ring_width $height [expr {$width - $ring_width}] 0 $width $height] {
        rect psubdiff $x1 $y1 $x2 $y2
        set inset 0.18
        set cx1 [expr {$x1 + $inset}]; set cy1 [expr {$y1 + $inset}]
        set cx2 [expr {$x2 - $inset}]; set cy2 [expr {$y2 - $inset}]
        rect psubdiffcont $cx1 $cy1 $cx2 $cy2
        rect locali $x1 $y1 $x2 $y2
        via mcon [expr {$cx1 + 0.1}] [expr {$cy1}] [expr {$cx2 - 0.1}] [expr {$cy2}]
        rect metal1 $x1 $y1 $x2 $y2
    }
}

proc cp::label_port {net x y} {
    set x2 [expr {$x > 0 ? $x - 0.3 : $x + 0.3}]
    box [u [expr {min($x, $x2)}]] [u [expr {$y - 0.15}]] [u [expr {max($x, $x2)}]] [u [expr {$y + 0.15}]]
    label $net FreeSans 0 0 0 0 c metal3
    port make
}

# AMPLIFIER
# Both input pairs face the bottom channel, so that the two amplifiers, one of them flipped, meet
# vctrl close to their common edge. The pairs sit side by side at the left end of their rows,
# which keeps the inputs' wire shorter than a common-centroid pair would.
proc cp::amp {} {
    set pl pfet_01v8_lvt
    set nl nfet_01v8_lvt
    set rows [list \
        [list p down [list {tap} \
            {pdiode pfet_01v8 2 2 1 pbias pbias vdda} \
            {tail_p pfet_01v8 4 2 1 tail_p pbias vdda} \
            {casn_push pfet_01v8 1 2 1 casn pbias vdda} \
            {casp_diode pfet_01v8 1 2 1 casp casp vdda} \
            [list left_cascode $pl 4 0.5 1 left casp left_mid] \
            [list source_cascode $pl 4 0.5 2 out casp source_mid] \
            [list right_cascode $pl 4 0.5 1 right casp right_mid] \
            [list turn_cascode $pl 4 0.5 1 sink casp turn_mid]]] \
        [list n up [list {tap} \
            {bias nfet_01v8 5 2 2 ib ib vssa} \
            {tail_n nfet_01v8 4 2 1 tail_n ib vssa} \
            {pull nfet_01v8 2 2 1 pbias ib vssa} \
            {casp_pull nfet_01v8 1 2 1 casp ib vssa} \
            {casn_diode nfet_01v8 0.42 4 1 casn casn vssa} \
            [list sink_diode $nl 2 2 1 sink_mid sink vssa] \
            [list sink $nl 4 2 1 sink_low sink vssa] \
            [list sink_diode_cascode $nl 4 0.5 1 sink casn sink_mid] \
            [list sink_cascode $nl 4 0.5 2 out casn sink_low]]] \
        [list p down [list {tap} \
            [list p2 $pl 5 1.5 2 ndiode_n inn tail_p lean] \
            [list p1 $pl 5 1.5 2 ndiode_p inp tail_p lean] \
            [list source $pl 4 2 2 source_mid left vdda] \
            [list left $pl 4 2 1 left_mid left vdda] \
            [list right $pl 4 2 1 right_mid right vdda] \
            [list turn $pl 4 2 1 turn_mid right vdda]]] \
        [list n up [list {tap} \
            [list n2 $nl 4 1 2 right inn tail_n lean] \
            [list n1 $nl 4 1 2 left inp tail_n lean] \
            [list ndiode_p $nl 1 4 1 ndiode_p ndiode_p vssa] \
            [list cross_p $nl 1 4 1 right ndiode_p vssa] \
            [list cross_n $nl 1 4 1 left ndiode_n vssa] \
            [list ndiode_n $nl 1 4 1 ndiode_n ndiode_n vssa]]]]
    set ports {{vdda left 0} {vssa left 0} {out left 0} {ib left 0} {inn left 2} {inp left 2}}
    return [block bsc_cp_amp $rows $ports]
}

# CASCODE BIAS AND POWER-DOWN
# Each bias diode is a stack of six minimum-length devices along one row.
proc cp::bias {} {
    set p pfet_01v8
    set n nfet_01v8
    set diodes_p {}
    set diodes_n {}
    for {set k 0} {$k < 6} {incr k} {
        set below [expr {$k == 0 ? "vdda" : "bpc_x$k"}]
        set above [expr {$k == 5 ? "vbpc" : "bpc_x[expr {$k + 1}]"}]
        lappend diodes_p [list bpc_diode$k $p 0.84 0.15 1 $above vbpc $below]
        set top [expr {$k == 0 ? "vbnc" : "bnc_x$k"}]
        set bottom [expr {$k == 5 ? "vssa" : "bnc_x[expr {$k + 1}]"}]
        lappend diodes_n [list bnc_diode$k $n 0.63 0.15 1 $top vbnc $bottom]
    }
    set rows [list \
        [list p down [list {tap} {*}$diodes_p]] \
        [list p down [list {tap} \
            [list bnc_push $p 2.8 1.4 2 vbnc vbp vdda] \
            [list off_vbp $p 1 0.15 1 vbp pd_b vdda] \
            [list off_vbpc $p 1 0.15 1 vbpc pd_b vdda] \
            [list pdb_p $p 0.84 0.15 1 pd_b pd vdda]]] \
        [list n up [list {tap} \
            [list bpc_pull $n 2.8 1.4 1 vbpc ib_cp bpc_s] \
            [list bpc_sw $n 0.84 0.15 1 bpc_s vdda vssa] \
            [list off_vbn $n 1 0.15 1 vbn pd vssa] \
            [list off_vbd $n 1 0.15 1 vbd pd vssa]]] \
        [list n up [list {tap} \
            [list off_vbnc $n 1 0.15 1 vbnc pd vssa] \
            [list off_ibcp $n 1 0.15 1 ib_cp pd vssa] \
            [list pdb_n $n 0.42 0.15 1 pd_b pd vssa]]] \
        [list n up [list {tap} {*}$diodes_n]]]
    set ports {
        {vbnc left 0} {vbp left 1} {vbpc left 1} {pd left 1} {ib_cp left 1} {vbn left 1} {vbd left 1}
        {vdda left 3} {vssa left 3} {vbnc right 0} {vdda right 3} {vbpc right 3}
    }
    return [block bsc_cp_pbias $rows $ports]
}

# PERIPHERY
# Ports leave each block on metal3 at its left edge. A net used by more than one block runs on a
# metal4 trunk next to the pins.
proc cp::periph {} {
    set amp [amp]
    set bias [bias]
    device periph_mim20 cap_mim_m3_1 w 20 l 20
    set amp_geo [read bsc_cp_amp]
    set bias_geo [read bsc_cp_pbias]
    set mim [read periph_mim20]
    begin bsc_cp_periph

    set trunks {vdda 1.4 vbn 2.2 vbd 3.0 vctrl 4.2}
    set xb 4.9
    set gap 0.4
    set bias_w [dict get $bias width]
    set bias_h [dict get $bias height]
    set amp_h [dict get $amp height]

    # capacitor plates, from the generator's cell (origin at the plate centre)
    lassign [bbox [dict get $mim metal3]] m3x1 m3y1 m3x2 m3y2
    lassign [bbox [dict get $mim mimcapcontact]] tx1 ty1 tx2 ty2

    # right ports of the bias block
    set right [dict create]
    foreach net {vbnc vdda vbpc} {
        foreach r [dict get $bias_geo label:$net] {
            if {[lindex $r 0] > $bias_w / 2.0} {dict set right $net [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]}
        }
    }

    # capacitor stack: xcbpc (lower) takes vdda and vbpc, xcbnc (upper) takes vbnc
    set low_c [expr {([dict get $right vdda] + [dict get $right vbpc]) / 2.0}]
    set bias_y [expr {max(0.0, -$m3y1 - $low_c)}]
    set low_c [expr {$low_c + $bias_y}]
    set up_c [expr {max($low_c + ($m3y2 - $m3y1) + 1.5, [dict get $right vbnc] + $bias_y - $ty2 + 0.8)}]
    set mim_x [expr {$xb + $bias_w + 1.2 - $m3x1}]
    foreach {net centre} [list vdda $low_c vbpc $low_c vbnc $up_c] {
        set y [expr {[dict get $right $net] + $bias_y}]
        if {$y < $centre + $ty1 + 0.5 || $y > $centre + $ty2 - 0.5} {
            error "right port $net at $y misses its capacitor plate"
        }
    }

    # blocks
    place bsc_cp_pbias $xb $bias_y
    place periph_mim20 $mim_x $low_c
    place periph_mim20 $mim_x $up_c
    set region [expr {max($bias_y + $bias_h, $up_c + $m3y2) + $gap}]
    set dump_y $region
    set rep_y [expr {$dump_y + $amp_h + $gap}]
    place bsc_cp_amp $xb [expr {$dump_y + $amp_h}] v
    place bsc_cp_amp $xb $rep_y

    # capacitor terminals
    # The top plates' vias sit over the block's ring, to keep unrelated metal3 away from the plates.
    set x_edge [expr {$xb + $bias_w}]
    set plate_left [expr {$mim_x + $m3x1}]
    foreach net {vbnc vdda} centre [list $up_c $low_c] {
        set y [expr {[dict get $right $net] + $bias_y}]
        via 3 [expr {$x_edge - 0.25}] $y
        rect metal4 [expr {$x_edge - 0.44}] [expr {$y - 0.3}] [expr {$mim_x + $tx1 + 1.0}] [expr {$y + 0.3}]
    }
    set y [expr {[dict get $right vbpc] + $bias_y}]
    rect metal3 $x_edge [expr {$y - 0.15}] [expr {$plate_left + 0.5}] [expr {$y + 0.15}]

    # xcbnc's lower plate to the bias block's ring
    set y [expr {$up_c + $m3y1 + 1.5}]
    if {$y > $bias_y + $bias_h - 1.0} {error "no room for the vssa plate tap"}
    foreach net {vbnc vdda vbpc} {
        if {abs([dict get $right $net] + $bias_y - $y) < 1.0} {error "vssa plate tap meets $net"}
    }
    set xr [expr {$x_edge - 0.265}]
    via 1 $xr $y
    via 2 $xr $y
    rect metal3 [expr {$xr - 0.2}] [expr {$y - 0.15}] [expr {$plate_left + 0.5}] [expr {$y + 0.15}]

    # rings joined across the gaps, so that vssa needs no trunk
    set amp_w [dict get $amp width]
    rect metal1 $xb [expr {$dump_y + $amp_h - 0.3}] [expr {$xb + $amp_w}] [expr {$rep_y + 0.3}]
    rect metal1 $xb [expr {$bias_y + $bias_h - 0.3}] [expr {$xb + 2.0}] [expr {$dump_y + 0.3}]

    # left ports, pins and trunks
    set ports {}
    foreach {geo y0 flip map} [list \
            $amp_geo $rep_y 0 {inp rep inn vctrl out vbn ib ib_amp vdda vdda vssa vssa} \
            $amp_geo $dump_y $amp_h {inp dump inn vctrl out vbd ib ib_dump vdda vdda vssa vssa} \
            $bias_geo $bias_y 0 {vbnc vbnc vbp vbp vbpc vbpc pd pd ib_cp ib_cp vbn vbn vbd vbd vdda vdda vssa vssa}] {
        foreach {port net} $map {
            foreach r [dict get $geo label:$port] {
                if {[lindex $r 0] > 0.01} continue
                set y [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
                if {$flip > 0} {set y [expr {$flip - $y}]}
                lappend ports [list $net [expr {$y0 + $y}]]
            }
        }
    }
    set pinned {}
    set trunk_ys [dict create]
    foreach p $ports {
        lassign $p net y
        set x_end $xb
        if {$net ni $pinned} {
            lappend pinned $net
            set x_end 0.5
            via 2 0.5 $y
            pin $net metal2 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
            port make
        }
        if {[dict exists $trunks $net]} {
            set xt [dict get $trunks $net]
            via 3 $xt $y
            if {$x_end > 0.5} {set x_end $xt}
            dict lappend trunk_ys $net $y
        }
        if {$x_end == $xb} continue
        rect metal3 $x_end [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
    }
    dict for {net ys} $trunk_ys {
        set xt [dict get $trunks $net]
        rect metal4 [expr {$xt - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$xt + 0.15}] [tcl::mathfunc::max {*}$ys]
    }
    save bsc_cp_periph
    select top cell
    set b [lmap v [box values] {expr {$v / 200.0}}]
    select clear
    lassign $b x1 y1 x2 y2
    if {$x2 - $x1 > 45.0 || $y2 - $y1 > 170.0} {error "bsc_cp_periph is [expr {$x2 - $x1}] x [expr {$y2 - $y1}] um"}
    return $b
}
