# NMOS ARRAY
namespace eval cp {
    variable narr_width 90.0
    variable narr_columns 9
    variable narr_rows 20
    variable narr_track 0.42     ;# track pitch; metal1 0.14 wide, 0.23 at the contacts
    variable narr_sd_edge 1.72   ;# row centre to the first drain track
    variable narr_gate_edge 2.06 ;# row centre to the first gate track
    variable narr_island 6.1     ;# substrate tap in each gate channel, between two gate stubs

    # Slot, width, length, gate centre from the unit's left edge and from the row centre toward the
    # drains. The vctrl cascode sits at the drain edge of the row to keep its stub short.
    variable narr_slots {
        casc   0.63 0.15 0.665 0.95
        dummya 0.42 0.15 1.665 0
        out    0.84 0.15 2.665 0
        dump   0.84 0.15 3.665 0
        dummyb 0.42 0.15 4.665 0
        cascd  0.63 0.15 5.665 0
        sink   2.8  1.4  7.29  0
        code   1.0  0.15 8.915 0
    }

    # Top edge pins, x from the left edge
    variable narr_top {
        vbnc 30.0 vdda 31.5 vbn 42.0 rep 43.5 vctrl 45.0 dump 46.5 ib_cp 58.5 vbd 60.0 vbp 61.5 vssa 88.8
    }
}

# PLACEMENT
# Rows a0..a17 and columns c0..c6 inside the dummy ring. Opposite slots about the centre, (r, c) and
# (17 - r, 6 - c), hold the same kind, except the single unit of segment 0 and one dump master,
# which face a master. The segment units fill a4..a13 in row pairs that share drain channels, so few
# vctrl tracks are needed, with replicas and masters in the middle rows and on both sides, and
# segment 5 keeps to three gate channels. Digits are segments; R rep, M master, S dump sink,
# D dump master, F reference, P pull, X dummy.
proc cp::narr_plan {} {
    set lower {
        {X X X D X X X}
        {S F S P S F S}
        {S S R D P S S}
        {R R R R M R R}
        {5 5 5 5 5 5 5}
        {5 5 5 5 5 5 5}
        {4 4 3 R 3 4 4}
        {4 3 4 M 4 3 4}
        {5 2 M 0 1 2 5}
    }
    set rows $lower
    for {set r 8} {$r >= 0} {incr r -1} {
        lappend rows [lreverse [lindex $lower $r]]
    }
    lset rows 9 3 M
    lset rows 15 3 M
    return $rows
}

# Nets of one unit: drain stubs into the channel, the eight gates, the locali bridges inside the row
# (each a list of terminals), and the slots drawn only for matching, tied to their gate
proc cp::narr_kind {kind} {
    set vssa_b {dumpL dumpR dummybL dummybR cascdL cascdR}
    switch -regexp -- $kind {
        {^[0-5]$} {
            return [dict create sd [list cascL vctrl cascdR dump codeR vssa] \
                gates [list vbnc ng_dump$kind ng_out$kind ng_dump$kind ng_out$kind vbnc vbn code$kind] \
                bridges [list {cascR dummyaL dummyaR outL} {outR dumpL} {dumpR dummybL dummybR cascdL} {sinkR codeL}] \
                ties {}]
        }
        {^[RMSD]$} {
            set gate [dict get {R vbn M vbn S vbd D vbd} $kind]
            set out [dict get {R rep M vbn S dump D vbd} $kind]
            return [dict create sd [list cascL $out cascdR vssa codeR vssa] \
                gates [list vbnc vssa vdda vssa vssa vssa $gate vdda] \
                bridges [list {cascR outL} $vssa_b {sinkR codeL}] ties {dummya}]
        }
        {^[FP]$} {
            set out [dict get {F ib_cp P vbp} $kind]
            return [dict create sd [list outL $out cascdR vssa codeR vssa] \
                gates [list vssa vssa vdda vssa vssa vssa ib_cp vdda] \
                bridges [list $vssa_b {sinkR codeL}] ties {casc dummya}]
        }
        default {
            return [dict create sd [list cascL vssa cascdR vssa codeR vssa] \
                gates [lrepeat 8 vssa] \
                bridges [list {cascL cascR dummyaL dummyaR outL outR dumpL dumpR dummybL dummybR cascdL cascdR} \
                    {sinkR codeL codeR}] ties {}]
        }
    }
}

# DEVICES
# Two cells a size: gate contact below (drains up) and above (drains down). Offsets are from the gate
# centre, so that every device of a row shares one centre line.
proc cp::narr_devices {} {
    variable narr_slots
    variable narr_dev
    set narr_dev [dict create]
    foreach {slot w l x dy} $narr_slots {
        foreach dir {1 -1} {
            set name [format "bsc_cp_n%03d_%03d_%s" [expr {round($w * 100)}] [expr {round($l * 100)}] \
                [expr {$dir > 0 ? "u" : "d"}]]
            set geo [device $name nfet_01v8 w $w l $l viagate 0 topc [expr {$dir < 0}] botc [expr {$dir > 0}]]
            lassign [lindex [dict get $geo nmos] 0] gx1 gy1 gx2 gy2
            set gx [expr {($gx1 + $gx2) / 2.0}]
            set gy [expr {($gy1 + $gy2) / 2.0}]
            set contacts [lsort -real -index 0 [dict get $geo ndiffc]]
            lassign [bbox [lrange $contacts 0 0]] ax1 ay1 ax2 ay2
            lassign [bbox [lrange $contacts end end]] bx1 by1 bx2 by2
            lassign [bbox [dict get $geo polycont]] px1 py1 px2 py2
            dict set narr_dev $slot,$dir [dict create name $name dx [expr {-$gx}] dy [expr {-$gy}] \
                L [list [expr {($ax1 + $ax2) / 2.0 - $gx}] [expr {($ay1 + $ay2) / 2.0 - $gy}]] \
                R [list [expr {($bx1 + $bx2) / 2.0 - $gx}] [expr {($by1 + $by2) / 2.0 - $gy}]] \
                G [list [expr {($px1 + $px2) / 2.0 - $gx}] [expr {($py1 + $py2) / 2.0 - $gy}]]]
        }
    }
}

# Terminal name (casc, L) -> x offset in the unit and y offset from the row centre
proc cp::narr_term {term dir} {
    variable narr_dev
    variable narr_slots
    regexp {^(.*)([LRG])$} $term -> slot side
    foreach {s w l x dy} $narr_slots {if {$s eq $slot} break}
    lassign [dict get $narr_dev $slot,$dir $side] tx ty
    return [list [expr {$x + $tx}] [expr {$ty + $dir * $dy}]]
}

# CHANNELS
proc cp::narr_segment {net} {
    if {[regexp {^(?:ng_out|ng_dump|code)(\d)$} $net -> k]} {return $k}
    return ""
}

# Tracks of one channel, bottom to top, from the stubs of the row below (lo) and above (hi). A net
# reached from both sides gets one track unless two stubs of different nets would overlap, in which
# case the lower row's net must lie below the upper row's.
proc cp::narr_order {lo hi always} {
    set nlo [lsort -unique [concat [lmap s $lo {lindex $s 1}] $always]]
    set nhi [lsort -unique [concat [lmap s $hi {lindex $s 1}] $always]]
    set both [lmap n $nlo {expr {$n in $nhi ? $n : [continue]}}]
    while 1 {
        set edges {}
        foreach a $lo {
            lassign $a xa na
            if {$na ni $both} continue
            foreach b $hi {
                lassign $b xb nb
                if {$nb ni $both || $na eq $nb || abs($xa - $xb) >= 0.4} continue
                lappend edges [list $na $nb]
            }
        }
        set edges [lsort -unique $edges]
        # topological order, or the first net left in a cycle
        set order {}
        set left $both
        while {[llength $left]} {
            set free [lmap n $left {
                set blocked 0
                foreach e $edges {
                    if {[lindex $e 1] eq $n && [lindex $e 0] in $left} {set blocked 1; break}
                }
                expr {$blocked ? [continue] : $n}
            }]
            if {![llength $free]} break
            set n [lindex [lsort -command cp::narr_rank $free] 0]
            lappend order $n
            set left [lsearch -all -inline -not -exact $left $n]
        }
        if {![llength $left]} break
        set drop [lindex $left 0]
        if {$drop eq "vctrl" && [llength $left] > 1} {set drop [lindex $left 1]}
        set both [lsearch -all -inline -not -exact $both $drop]
    }
    set onlylo [narr_group [lmap n $nlo {expr {$n in $both ? [continue] : $n}}]]
    set onlyhi [lreverse [narr_group [lmap n $nhi {expr {$n in $both ? [continue] : $n}}]]]
    set tracks {}
    foreach n $onlylo {lappend tracks [list $n lo]}
    foreach n $order {lappend tracks [list $n both]}
    foreach n $onlyhi {lappend tracks [list $n hi]}

    # ground between the nets of two segments
    set shielded {}
    set last ""
    foreach t $tracks {
        set k [narr_segment [lindex $t 0]]
        if {$k ne "" && $last ne "" && $k ne $last} {lappend shielded {vssa shield}}
        lappend shielded $t
        set last $k
    }

    # vctrl kept one pitch clear of its neighbours
    set spaced {}
    foreach t $shielded {
        set prev [lindex $spaced end 0]
        if {[llength $spaced] && ([narr_quiet $prev] || [narr_quiet [lindex $t 0]])} {
            lappend spaced {"" gap}
        }
        lappend spaced $t
    }
    return $spaced
}

# Free nets of a channel go out from ng_out to ng_dump, so that each phase line lies at one edge
proc cp::narr_rank {a b} {
    set rank {}
    foreach n [list $a $b] {
        lappend rank [expr {[string match ng_out* $n] ? 0 : [string match code* $n] ? 1 : [string match ng_dump* $n] ? 3 : 2}]
    }
    if {[lindex $rank 0] != [lindex $rank 1]} {return [expr {[lindex $rank 0] - [lindex $rank 1]}]}
    return [string compare $a $b]
}

proc cp::narr_quiet {net} {
    return [expr {$net eq "vctrl"}]
}

# Nets of one side: segments in groups, split by the static nets
proc cp::narr_group {nets} {
    set groups [dict create]
    set static {}
    foreach n $nets {
        set k [narr_segment $n]
        if {$k eq ""} {lappend static $n} else {dict lappend groups $k $n}
    }
    set out {}
    foreach k [lsort [dict keys $groups]] {
        foreach n [lsort [dict get $groups $k]] {lappend out $n}
        if {[llength $static]} {
            lappend out [lindex $static 0]
            set static [lrange $static 1 end]
        }
    }
    return [concat $out $static]
}

# DRAWING
proc cp::narr_mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc cp::narr_tap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    set cx1 [expr {$x1 + 0.12}]; set cx2 [expr {$x2 - 0.12}]
    set cy1 [expr {$y1 + 0.12}]; set cy2 [expr {$y2 - 0.12}]
    rect psubdiffcont $cx1 $cy1 $cx2 $cy2
    rect locali $cx1 [expr {$cy1 - 0.08}] $cx2 [expr {$cy2 + 0.08}]
}

# One cell a kind of unit and row direction, with its origin on the left edge of the row centre line:
# the devices and the unit's own nodes
proc cp::narr_unit {kind dir} {
    variable narr_dev
    variable narr_slots
    set class [switch -regexp -- $kind {
        {^[0-5]$} {format unit}
        {^[RMSD]$} {format sink}
        {^[FP]$} {format bare}
        default {format dummy}
    }]
    set cell bsc_cp_narr_${class}_[expr {$dir > 0 ? "u" : "d"}]
    if {$cell in [cellname list allcells]} {return $cell}
    begin $cell
    set k [narr_kind $kind]
    foreach {slot w l x dy} $narr_slots {
        set d [dict get $narr_dev $slot,$dir]
        place [dict get $d name] [expr {$x + [dict get $d dx]}] [expr {$dir * $dy + [dict get $d dy]}]
    }

    # bridges above the small devices
    set yb1 [expr {$dir * 0.70}]
    set yb2 [expr {$dir * 0.87}]
    foreach bridge [dict get $k bridges] {
        set xs {}
        foreach term $bridge {
            lassign [narr_term $term $dir] tx ty
            lappend xs $tx
            rect locali [expr {$tx - 0.085}] $ty [expr {$tx + 0.085}] $yb2
        }
        rect locali [expr {[tcl::mathfunc::min {*}$xs] - 0.085}] $yb1 [expr {[tcl::mathfunc::max {*}$xs] + 0.085}] $yb2
    }

    # a dummy's drain and source joined to its gate across the device
    foreach slot [dict get $k ties] {
        lassign [narr_term ${slot}L $dir] lx ly
        lassign [narr_term ${slot}R $dir] rx ry
        lassign [narr_term ${slot}G $dir] gx gy
        rect locali [expr {$lx - 0.085}] $ly [expr {$rx + 0.085}] $gy
    }

    # d: the out switch's source to the sink's drain in metal1
    lassign [narr_term outR $dir] ox oy
    lassign [narr_term sinkL $dir] sx sy
    set ym [expr {$dir * 1.115}]
    rect locali [expr {$ox - 0.085}] $oy [expr {$ox + 0.085}] [expr {$ym + $dir * 0.085}]
    narr_mcon $ox $ym
    rect metal1 [expr {$ox - 0.145}] [expr {$ym - 0.115}] [expr {$sx + 0.115}] [expr {$ym + 0.115}]
    save $cell
    load bsc_cp_narr -silent
    return $cell
}

# Each unit's inner nodes stay inside its row, so the channels between rows carry shared nets only:
# metal1 tracks, reached by locali stubs. Rows alternate, and a channel holds the drains or the gates
# of the two rows beside it. Metal2 trunks join the tracks to the edge pins.
proc cp::narr {} {
    variable narr_width
    variable narr_columns
    variable narr_rows
    variable narr_track
    variable narr_sd_edge
    variable narr_gate_edge
    variable narr_island
    variable narr_top

    narr_devices
    begin bsc_cp_narr
    set plan [narr_plan]
    set pitch [expr {($narr_width - 2.7) / $narr_columns}]
    set x0 [expr {($narr_width - $pitch * $narr_columns) / 2.0}]

    # UNITS AND STUBS
    # Row i has its drains up when i is even; channel j lies below row j.
    set kinds {}
    for {set i 0} {$i < $narr_rows} {incr i} {
        set row {}
        for {set c 0} {$c < $narr_columns} {incr c} {
            if {$i == 0 || $i == $narr_rows - 1 || $c == 0 || $c == $narr_columns - 1} {
                lappend row X
            } else {
                lappend row [lindex $plan $i-1 $c-1]
            }
        }
        lappend kinds $row
    }
    set stubs [dict create]
    for {set j 0} {$j <= $narr_rows} {incr j} {dict set stubs $j lo {}; dict set stubs $j hi {}}
    for {set i 0} {$i < $narr_rows} {incr i} {
        set dir [expr {$i % 2 ? -1 : 1}]
        set sd [expr {$dir > 0 ? $i + 1 : $i}]
        set gc [expr {$dir > 0 ? $i : $i + 1}]
        set sdside [expr {$dir > 0 ? "lo" : "hi"}]
        set gside [expr {$dir > 0 ? "hi" : "lo"}]
        for {set c 0} {$c < $narr_columns} {incr c} {
            set ux [expr {$x0 + $c * $pitch}]
            set k [narr_kind [lindex $kinds $i $c]]
            foreach {term net} [dict get $k sd] {
                lassign [narr_term $term $dir] tx ty
                dict with stubs $sd {lappend $sdside [list [expr {$ux + $tx}] $net $i $ty]}
            }
            foreach slot {casc dummya out dump dummyb cascd sink code} net [dict get $k gates] {
                lassign [narr_term ${slot}G $dir] tx ty
                dict with stubs $gc {lappend $gside [list [expr {$ux + $tx}] $net $i $ty]}
            }
        }
    }

    # TRACKS
    set channels {}
    for {set j 0} {$j <= $narr_rows} {incr j} {
        set always [expr {$j % 2 == 0 ? {vssa} : {}}]
        lappend channels [narr_order [dict get $stubs $j lo] [dict get $stubs $j hi] $always]
    }

    # Y PLAN
    set y 1.2
    set centres {}
    set tracky {}
    for {set j 0} {$j <= $narr_rows} {incr j} {
        set n [llength [lindex $channels $j]]
        set ys {}
        for {set t 0} {$t < $n} {incr t} {lappend ys [expr {$y + $t * $narr_track}]}
        lappend tracky $ys
        if {$j == $narr_rows} break
        set top [expr {$y + ($n - 1) * $narr_track}]
        set edge [expr {$j % 2 == 0 ? $narr_gate_edge : $narr_sd_edge}]
        set next [expr {$j % 2 == 0 ? $narr_sd_edge : $narr_gate_edge}]
        set yc [expr {$top + $edge}]
        lappend centres $yc
        set y [expr {$yc + $next}]
    }
    set height [expr {[lindex $tracky end end] + 1.2}]

    # UNITS
    for {set i 0} {$i < $narr_rows} {incr i} {
        set dir [expr {$i % 2 ? -1 : 1}]
        for {set c 0} {$c < $narr_columns} {incr c} {
            place [narr_unit [lindex $kinds $i $c] $dir] [expr {$x0 + $c * $pitch}] [lindex $centres $i]
        }
    }

    # STUBS, TRACKS AND ISLANDS
    set spans [dict create]
    for {set j 0} {$j <= $narr_rows} {incr j} {
        set tracks [lindex $channels $j]
        set ys [lindex $tracky $j]
        set index [dict create]
        for {set t 0} {$t < [llength $tracks]} {incr t} {
            lassign [lindex $tracks $t] net side
            if {$side in {shield gap}} continue
            if {$side in {lo both} && ![dict exists $index lo,$net]} {dict set index lo,$net $t}
            if {$side in {hi both}} {dict set index hi,$net $t}
        }
        set xs [dict create]
        foreach side {lo hi} {
            foreach s [dict get $stubs $j $side] {
                lassign $s x net i ty
                set t [dict get $index $side,$net]
                set ty0 [expr {[lindex $centres $i] + $ty}]
                set yt [lindex $ys $t]
                rect locali [expr {$x - 0.085}] [expr {min($ty0, $yt - 0.085)}] [expr {$x + 0.085}] \
                    [expr {max($ty0, $yt + 0.085)}]
                narr_mcon $x $yt
                dict lappend xs $t $x
            }
        }
        if {$j % 2 == 0} {
            set t [lsearch -index 0 $tracks vssa]
            set yt [lindex $ys $t]
            for {set c 0} {$c < $narr_columns} {incr c} {
                set x [expr {$x0 + $c * $pitch + $narr_island}]
                narr_tap [expr {$x - 0.205}] [expr {$yt - 0.205}] [expr {$x + 0.205}] [expr {$yt + 0.205}]
                narr_mcon $x $yt
            }
        }
        for {set t 0} {$t < [llength $tracks]} {incr t} {
            set net [lindex $tracks $t 0]
            set yt [lindex $ys $t]
            if {$net eq ""} continue
            if {$net eq "vssa"} {
                rect metal1 0.3 [expr {$yt - 0.07}] [expr {$narr_width - 0.3}] [expr {$yt + 0.07}]
                continue
            }
            set txs {}
            if {[dict exists $xs $t]} {set txs [dict get $xs $t]}
            lappend txs [narr_trunk $net]
            rect metal1 [expr {[tcl::mathfunc::min {*}$txs] - 0.2}] [expr {$yt - 0.07}] \
                [expr {[tcl::mathfunc::max {*}$txs] + 0.2}] [expr {$yt + 0.07}]
            via 1 [narr_trunk $net] $yt
            dict lappend spans $net $yt
        }
    }

    # TRUNKS AND PINS
    dict for {net ys} $spans {
        set x [narr_trunk $net]
        # narrower than the pins, since a trunk's edges carry most of its capacitance
        if {[dict exists $narr_top $net]} {
            rect metal2 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.16}] [expr {$x + 0.1}] $height
            pin $net metal2 [expr {$x - 0.2}] [expr {$height - 1.0}] [expr {$x + 0.2}] $height
        } else {
            rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.16}]
            pin $net metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
        }
    }

    # GUARD RING
    set w $narr_width
    foreach r [list [list 0 0 $w 0.6] [list 0 [expr {$height - 0.6}] $w $height] \
            [list 0 0 0.6 $height] [list [expr {$w - 0.6}] 0 $w $height]] {
        lassign $r a b c d
        narr_tap $a $b $c $d
        rect mcon [expr {$a + 0.215}] [expr {$b + 0.215}] [expr {$c - 0.215}] [expr {$d - 0.215}]
        rect metal1 $a $b $c $d
    }
    set xt [dict get $narr_top vssa]
    via 1 $xt [expr {$height - 0.3}]
    pin vssa metal2 [expr {$xt - 0.2}] [expr {$height - 1.0}] [expr {$xt + 0.2}] $height
    via 1 1.2 0.3
    pin vssa metal2 1.0 0 1.4 1.0

    save bsc_cp_narr
}

# Trunk x of a net: top edge nets from the table, segment nets under their bottom pins
proc cp::narr_trunk {net} {
    variable narr_top
    if {[dict exists $narr_top $net]} {return [dict get $narr_top $net]}
    regexp {^(ng_out|ng_dump|code)(\d)$} $net -> kind k
    return [expr {15 * $k + [dict get {ng_out 5.0 ng_dump 7.5 code 10.0} $kind]}]
}
