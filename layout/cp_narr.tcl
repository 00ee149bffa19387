# NMOS ARRAY
namespace eval cp {
    variable narr_width 90.0
    variable narr_columns 26
    variable narr_rows 7
    variable narr_pitch 3.32     ;# unit width: the steering strip and the diffusion space
    variable narr_track 0.42     ;# track pitch; metal1 0.14 wide, 0.23 at the contacts
    # Row origin to the first track on the steering side. A ground track any nearer would meet the
    # vbnc contacts beside the ring, which Magic's DRC passes as one shape.
    variable narr_edge_steer 1.65
    variable narr_edge_sink 4.85  ;# and on the sink side
    variable narr_lines {
        O {0.275 {G2 G4} steer} D {1.2 {G1 G3} steer} K {-4.385 GK sink} L {-0.145 C0 steer}
    }
    variable narr_clear_steer 2.95 ;# least distance of two rows whose steering sides face
    # The pump's periphery is placed from the channel above this array; with a shorter array its left
    # pins come down to the rails in the gap under the array and short them.
    variable narr_least_height 55.45

    # Steering strip, left to right: contact C0, casc, C1, dummya, C2, out, C3, dump, C4, dummyb,
    # C5, cascd, C6. Gate centres and widths; contacts lie halfway between.
    # A contact region where the width steps is 0.325 um long, for the 0.25 um overhang beyond the
    # wider gate and the 0.075 um poly space from the narrower one.
    variable narr_gates {0.495 0.63 0.97 0.42 1.445 0.84 1.875 0.84 2.35 0.42 2.825 0.63}
    variable narr_contacts {0.28 0.73 1.21 1.66 2.11 2.59 3.04}
    variable narr_strip {0.135 3.185}
    variable narr_vbnc_x {1.2 88.8} ;# vbnc poly lines end in contacts beside the ring

    # Top edge pins and their trunks, x from the left edge. The bias nets have a trunk over each run
    # of their units in the outer rows, clear of the segments' trunks.
    variable narr_top {
        vdda 30.0 vbn {13.5 76.5} rep 43.5 vctrl 45.0 ib_cp {8.8 81.2} vbd {16.8 73.2 83.7}
        vbp {12.0 78.0} dump 58.5 vssa 88.0
    }
}

# PLACEMENT
# Rows r1..r5 and columns c1..c24 inside the dummy ring. Opposite slots about the centre, (r, c) and
# (6 - r, 25 - c), hold the same kind, except the single unit of segment 0, which faces a dump
# master. Digits are segments; R rep, M master, S dump sink, D dump master, F reference, P pull,
# X dummy. A segment's gate lines run along its row and meet the segment's trunk where they cross
# it, so each segment keeps to the columns under its pins or leaves a free run of other units
# (which have no gate lines) between its units and its pins: segment 5 in two rows with the dump
# sinks beside it, segments 3 and 4 in the middle row, segments 0 to 2 under their own pins.
proc cp::narr_plan {} {
    set r1 [concat 0 X P P 1 D X X 2 2 [lrepeat 8 R] [lrepeat 4 M] F F]
    set r2 [concat [lrepeat 8 S] [lrepeat 16 5]]
    set r3 [concat [lrepeat 8 4] [lrepeat 8 3] [lrepeat 8 4]]
    set r5 [lreverse $r1]
    lset r5 end D
    return [list $r1 $r2 $r3 [lreverse $r2] $r5]
}

# Nets of one unit: stubs on the steering side and the sink side (terminal, net), gate lines, and
# the class, which sets the locali bridges. Unused switch slots of the always-on units are shorted across
# (drain and source on one net), and their gates join the vbnc line, so LVS drops them.
proc cp::narr_kind {kind} {
    switch -regexp -- $kind {
        {^[0-5]$} {
            return [dict create class unit steer {C0 vctrl C6 dump} sink {GS vbn VS vssa} \
                lines [list O ng_out$kind D ng_dump$kind K code$kind]]
        }
        {^[RMSD]$} {
            set gate [dict get {R vbn M vbn S vbd D vbd} $kind]
            set out [dict get {R rep M vbn S dump D vbd} $kind]
            if {$out eq "dump"} {
                return [dict create class sink steer {C0 dump G2 vdda} sink [list GS $gate GK vdda VS vssa] \
                    lines {}]
            }
            return [dict create class sink steer {G2 vdda} sink [list GS $gate GK vdda VS vssa] \
                lines [list L $out]]
        }
        {^[FP]$} {
            set out [dict get {F ib_cp P vbp} $kind]
            return [dict create class bare steer {G2 vdda} sink [list GS ib_cp GK vdda VS vssa] \
                lines [list L $out]]
        }
        default {
            return [dict create class dummy steer {} sink [list VS vssa] lines {}]
        }
    }
}

# Terminal -> x in the unit (left aligned) and y from the row origin, steering side up
proc cp::narr_term {term} {
    variable narr_gates
    switch -regexp -- $term {
        {^C[06]$} {return [list [lindex $cp::narr_contacts [string index $term 1]] -0.31]}
        {^G[13]$} {return [list [lindex $narr_gates [expr {2 * [string index $term 1]}]] 0.74]}
        {^G[24]$} {return [list [lindex $narr_gates [expr {2 * [string index $term 1]}]] 0.19]}
        GS {return {1.315 -4.30}}
        GK {return {2.45 -4.30}}
        VS {return {2.855 -1.37}}
    }
    error "unknown terminal $term"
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

# A rectangle in unit coordinates: x from the unit's left edge (mirrored units count from the right),
# y from the row origin with the steering side up
proc cp::nr {layer x1 y1 x2 y2} {
    variable narr_at
    lassign $narr_at ux uy dir mirror
    variable narr_pitch
    if {$mirror} {
        set x1 [expr {$narr_pitch - $x1}]
        set x2 [expr {$narr_pitch - $x2}]
    }
    rect $layer [expr {$ux + $x1}] [expr {$uy + $dir * $y1}] [expr {$ux + $x2}] [expr {$uy + $dir * $y2}]
}

# Hand-drawn unit, all devices in two strips of shared diffusion: the steering strip along the row and,
# under it, the sink with its code switch, joined at node r without a contact. Node d reaches the
# sink's drain by locali round the strip's end. The ring rows draw only the strip that faces the
# array (part steer or sink).
proc cp::narr_unit {kind ux uy dir mirror {part both}} {
    variable narr_at [list $ux $uy $dir $mirror]
    variable narr_gates
    variable narr_contacts
    variable narr_pitch
    variable narr_strip
    lassign $narr_strip sx0 sx1
    set class [dict get [narr_kind $kind] class]

    if {$part ne "sink"} {
        # steering strip: channels, then the contact regions, stepped where the width changes
        set gx {}; set gw {}
        foreach {x w} $narr_gates {lappend gx $x; lappend gw $w}
        for {set i 0} {$i < 6} {incr i} {
            set x [lindex $gx $i]
            nr ndiff [expr {$x - 0.075}] [expr {-[lindex $gw $i]}] [expr {$x + 0.075}] 0
        }
        for {set j 0} {$j <= 6} {incr j} {
            set cl [expr {$j == 0 ? $sx0 : [lindex $gx $j-1] + 0.075}]
            set cr [expr {$j == 6 ? $sx1 : [lindex $gx $j] - 0.075}]
            set wl [expr {$j == 0 ? 0 : [lindex $gw $j-1]}]
            set wr [expr {$j == 6 ? 0 : [lindex $gw $j]}]
            if {$j == 0} {set wl $wr}
            if {$j == 6} {set wr $wl}
            set lo [expr {min($wl, $wr)}]
            nr ndiff $cl [expr {-$lo}] $cr 0
            if {$wl > $wr} {nr ndiff $cl [expr {-$wl}] [expr {$cr - 0.075}] [expr {-$lo}]}
            if {$wr > $wl} {nr ndiff [expr {$cl + 0.075}] [expr {-$wr}] $cr [expr {-$lo}]}
        }

        # Gates: pads with stubs for the live gates (O, D rows), pads tied down to the bridge below for the
        # slots drawn only for matching (lower case), or a poly run up into the vbnc line (V). LVS drops
        # a device only when its gate, drain and source are one net.
        set pads [dict get {unit {V D O D O V} sink {V d O d o d} bare {o d O d o d} dummy {o d o d o d}} $class]
        for {set i 0} {$i < 6} {incr i} {
            set x [lindex $gx $i]
            set bottom [expr {-[lindex $gw $i] - 0.13}]
            set pad [lindex $pads $i]
            if {$pad eq "V"} {
                nr poly [expr {$x - 0.075}] $bottom [expr {$x + 0.075}] 1.37
                continue
            }
            set yc [expr {[string toupper $pad] eq "O" ? 0.275 : 0.825}]
            nr poly [expr {$x - 0.075}] $bottom [expr {$x + 0.075}] $yc
            nr poly [expr {$x - 0.135}] [expr {$yc - 0.165}] [expr {$x + 0.135}] [expr {$yc + 0.165}]
            nr polycont [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
            nr locali [expr {$x - 0.165}] [expr {$yc - 0.085}] [expr {$x + 0.165}] [expr {$yc + 0.085}]
            # the dump phase line runs over the vbnc line, farther from the out phase line
        if {$pad eq "D"} {
            nr locali [expr {$x - 0.085}] $yc [expr {$x + 0.085}] 1.2
        }
        if {$pad in {o d}} {
                # the cascode's tie runs beside a C0 stub of the same net, so they merge
                set left [expr {$class in {bare dummy} && $i == 0 ? 0.195 : $x - 0.085}]
                nr locali $left 0.02 [expr {$x + 0.085}] $yc
            }
        }
        if {$part eq "both"} {
            nr poly 0 1.20 $narr_pitch 1.37
        }

        # strip contacts and bridges
        foreach c $narr_contacts {
            nr ndiffc [expr {$c - 0.085}] -0.23 [expr {$c + 0.085}] -0.06
        }
        set bridges [switch $class {
            unit {list {1 2} {4 5}}
            sink {list {1 2} {3 6}}
            bare {list {0 2} {3 6}}
            default {list {0 6}}
        }]
        if {$class eq "sink"} {
            set c [lindex $narr_contacts 0]
            nr locali [expr {$c - 0.085}] -0.31 [expr {$c + 0.085}] 0.02
        }
        foreach b $bridges {
            lassign $b a z
            nr locali [expr {[lindex $narr_contacts $a] - 0.085}] -0.31 [expr {[lindex $narr_contacts $z] + 0.085}] 0.02
        }
    }

    if {$part eq "both"} {
        # node d round to the sink's drain
        nr locali 1.575 -1.10 1.745 0.02
        nr locali 0.39 -1.10 1.745 -0.93
        nr locali 0.39 -1.29 0.56 -0.93
    }

    if {$part ne "steer"} {
        # sink strip: drain, sink, r, code switch, source
        nr ndiff 0.33 -4.11 2.30 -1.31
        nr ndiff 2.30 -2.31 2.81 -1.31
        nr poly 0.615 -4.55 2.015 -1.18
        nr poly 2.375 -4.22 2.525 -1.18
        nr poly 2.315 -4.55 2.585 -4.22
        foreach y {-1.37 -1.80 -2.23} {nr ndiffc 0.39 [expr {$y - 0.17}] 0.56 $y}
        nr locali 0.39 -2.48 0.56 -1.29
        foreach y {-1.37 -1.80} {nr ndiffc 2.58 [expr {$y - 0.17}] 2.75 $y}
        nr locali 2.50 -1.97 2.94 -1.37
        nr polycont 1.23 -4.47 1.40 -4.30
        nr polycont 2.365 -4.47 2.535 -4.30
        nr locali 1.23 -4.55 1.40 -4.22
        nr locali 2.365 -4.55 2.535 -4.22

        # substrate tap under the source stub; it meets the mirrored neighbour's
        nr psubdiff 2.60 -3.05 $narr_pitch -2.64
        nr psubdiffcont 2.77 -2.93 2.94 -2.76
        nr locali 2.77 -3.01 2.94 -2.68

        # a dummy has every node on vssa
        if {$class eq "dummy"} {
            nr ndiffc 2.11 -1.54 2.28 -1.37
            nr locali 0.39 -1.54 2.94 -1.37
            nr locali 1.23 -4.47 2.94 -4.30
        }
    }
}
# ARRAY
# Each unit's inner nodes stay inside it, so the channels between rows carry shared nets only:
# metal1 tracks, reached by locali stubs. Rows alternate, and a channel holds the steering sides or
# the sink sides of the two rows beside it. Metal2 trunks join the tracks to the edge pins.
proc cp::narr {} {
    variable narr_width
    variable narr_columns
    variable narr_rows
    variable narr_pitch
    variable narr_track
    variable narr_edge_steer
    variable narr_edge_sink
    variable narr_clear_steer
    variable narr_top
    variable narr_vbnc_x
    variable narr_lines
    variable narr_least_height

    begin bsc_cp_narr
    set plan [narr_plan]
    set x0 [expr {($narr_width - $narr_pitch * $narr_columns) / 2.0}]

    # UNITS AND STUBS
    # Row i has its steering side up when i is even; channel j lies below row j. Odd columns are
    # mirrored, so that neighbours turn the same ends to each other.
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
    set pads [dict create]
    for {set j 0} {$j <= $narr_rows} {incr j} {dict set stubs $j lo {}; dict set stubs $j hi {}}
    for {set i 0} {$i < $narr_rows} {incr i} {
        set dir [expr {$i % 2 ? -1 : 1}]
        for {set c 0} {$c < $narr_columns} {incr c} {
            set ux [expr {$x0 + $c * $narr_pitch}]
            set k [narr_kind [lindex $kinds $i $c]]
            if {$i == 0} {set k [dict create class dummy steer {C0 vssa} sink {} lines {}]}
            foreach {side list} [list steer [dict get $k steer] sink [dict get $k sink]] {
                set up [expr {($side eq "steer") == ($dir > 0)}]
                set j [expr {$up ? $i + 1 : $i}]
                set where [expr {$up ? "lo" : "hi"}]
                foreach {term net} $list {
                    lassign [narr_term $term] tx ty
                    if {$c % 2} {set tx [expr {$narr_pitch - $tx}]}
                    dict with stubs $j {lappend $where [list [expr {$ux + $tx}] $net $i [expr {$dir * $ty}]]}
                }
            }
            foreach {line net} [dict get $k lines] {
                lassign [dict get $narr_lines $line] yl terms
                foreach term $terms {
                    lassign [narr_term $term] tx ty
                    if {$c % 2} {set tx [expr {$narr_pitch - $tx}]}
                    dict lappend pads $i,$line [list [expr {$ux + $tx}] $net $ty]
                }
            }
        }
    }

    # Neighbours turn their C0 or C6 ends to each other; where both ends are vctrl or both dump, one
    # stub between them serves the pair, joined to both contacts by locali.
    set joins {}
    for {set j 0} {$j <= $narr_rows} {incr j} {
        foreach side {lo hi} {
            set kept {}
            set list [lsort -real -index 0 [dict get $stubs $j $side]]
            for {set n 0} {$n < [llength $list]} {incr n} {
                lassign [lindex $list $n] x net i ty
                set next [lindex $list [expr {$n + 1}]]
                if {$net in {vctrl dump} && [llength $next] && [lindex $next 1] eq $net && [lindex $next 2] == $i
                        && abs([lindex $next 0] - $x - 0.56) < 0.01} {
                    set xm [expr {$x + 0.28}]
                    lappend kept [list $xm $net $i $ty]
                    lappend joins [list $i $xm]
                    incr n
                    continue
                }
                lappend kept [lindex $list $n]
            }
            dict set stubs $j $side $kept
        }
    }

    # GATE LINES
    # Pads of one line in a row, grouped into pieces of one net. A piece runs on to its trunk when
    # no other piece lies between; otherwise its pad nearest the trunk takes a stub to a channel.
    set x_end [expr {$x0 + $narr_columns * $narr_pitch}]
    set pieces {}
    dict for {key list} $pads {
        lassign [split $key ,] i line
        set dir [expr {$i % 2 ? -1 : 1}]
        lassign [dict get $narr_lines $line] yl terms side
        set up [expr {($side eq "steer") == ($dir > 0)}]
        set j [expr {$up ? $i + 1 : $i}]
        set where [expr {$up ? "lo" : "hi"}]
        set list [lsort -real -index 0 $list]
        set groups {}
        foreach p $list {
            lassign $p x net ty
            if {[llength $groups] && [lindex $groups end 0] eq $net} {
                lset groups end 2 $x
                set g [lindex $groups end]
                lset groups end 3 [concat [lindex $g 3] [list [list $x $ty]]]
            } else {
                lappend groups [list $net $x $x [list [list $x $ty]]]
            }
        }
        set limit [expr {$x0 + 0.3}]
        for {set g 0} {$g < [llength $groups]} {incr g} {
            lassign [lindex $groups $g] net xa xb list
            set next [expr {$g + 1 < [llength $groups] ? [lindex $groups $g+1 1] - 0.6 : $x_end - 0.3}]
            set t ""
            foreach x [lsort -real -command [list cp::narr_nearer [expr {($xa + $xb) / 2.0}]] [narr_trunk $net]] {
                set a [expr {min($xa - 0.3, $x - 0.2)}]
                set b [expr {max($xb + 0.3, $x + 0.2)}]
                if {$a >= $limit && $b <= $next} {set t $x; break}
            }
            if {$t ne ""} {
                lappend pieces [list $i $line $net $a $b [lmap p $list {lindex $p 0}] $t]
            } else {
                set a [expr {$xa - 0.3}]
                set b [expr {$xb + 0.3}]
                lappend pieces [list $i $line $net $a $b [lmap p $list {lindex $p 0}] ""]
                set t [lindex [lsort -real -command [list cp::narr_nearer [expr {($xa + $xb) / 2.0}]] [narr_trunk $net]] 0]
                set near [lindex [lsort -real -index 0 [lmap p $list {list [expr {abs([lindex $p 0] - $t)}] {*}$p}]] 0]
                lassign $near - x ty
                dict with stubs $j {lappend $where [list $x $net $i [expr {$dir * $ty}]]}
            }
            set limit [expr {$b + 0.4}]
        }
    }

    # TRACKS
    # A segment's track at the edge of a channel gets a ground track between it and the rows' gate
    # lines, and a steering channel keeps a free track between the gate lines and vctrl or dump.
    set channels {}
    set static {vssa vdda vbn vbp vbd rep ib_cp}
    for {set j 0} {$j <= $narr_rows} {incr j} {
        set tracks [narr_order [dict get $stubs $j lo] [dict get $stubs $j hi] {}]
        if {[llength $tracks]} {
            foreach end {0 end} {
                set net [lindex $tracks $end 0]
                set pad ""
                if {[narr_segment $net] ne ""} {
                    set pad {vssa shield}
                } elseif {$j % 2 && $net ni $static} {
                    set pad {"" gap}
                }
                if {$pad eq ""} continue
                if {$end eq "0"} {set tracks [linsert $tracks 0 $pad]} else {lappend tracks $pad}
            }
        }
        lappend channels $tracks
    }

    # Y PLAN
    # The bottom ring row has only its steering strip, and the top ring row only its sink strip.
    set y 1.2
    set centres {}
    set tracky {}
    for {set j 0} {$j <= $narr_rows} {incr j} {
        set n [llength [lindex $channels $j]]
        set ys {}
        for {set t 0} {$t < $n} {incr t} {lappend ys [expr {$y + $t * $narr_track}]}
        lappend tracky $ys
        if {$j == $narr_rows} break
        set dir [expr {$j % 2 ? -1 : 1}]
        set below [expr {$dir > 0 ? $narr_edge_sink : $narr_edge_steer}]
        set above [expr {$dir > 0 ? $narr_edge_steer : $narr_edge_sink}]
        set yc [expr {$y + max($n - 1, 0) * $narr_track + $below}]
        if {$j == 0} {set yc 2.1}
        if {$j > 0 && $dir < 0} {
            set yc [expr {max($yc, [lindex $centres end] + $narr_clear_steer)}]
        }
        lappend centres $yc
        set y [expr {$yc + $above}]
    }
    set height [expr {max([lindex $centres end] - 1.18 + 1.1, $narr_least_height)}]

    # UNITS
    for {set i 0} {$i < $narr_rows} {incr i} {
        set dir [expr {$i % 2 ? -1 : 1}]
        for {set c 0} {$c < $narr_columns} {incr c} {
            set part [expr {$i == 0 ? "steer" : $i == $narr_rows - 1 ? "sink" : "both"}]
            narr_unit [lindex $kinds $i $c] [expr {$x0 + $c * $narr_pitch}] [lindex $centres $i] $dir [expr {$c % 2}] $part
        }
    }

    set spans [dict create]
    foreach p $pieces {
        lassign $p i line net a b xs t
        set dir [expr {$i % 2 ? -1 : 1}]
        set y [expr {[lindex $centres $i] + $dir * [lindex [dict get $narr_lines $line] 0]}]
        rect metal1 $a [expr {$y - 0.07}] $b [expr {$y + 0.07}]
        foreach x $xs {narr_mcon $x $y}
        if {$t ne ""} {
            via 1 $t $y
            dict lappend spans $net,$t $y
            foreach x $xs {
                if {abs($x - $t) < 0.6} {
                    rect metal1 [expr {min($x - 0.145, $t - 0.16)}] [expr {$y - 0.16}] \
                        [expr {max($x + 0.145, $t + 0.16)}] [expr {$y + 0.16}]
                }
            }
        }
    }

    foreach jn $joins {
        lassign $jn i xm
        set dir [expr {$i % 2 ? -1 : 1}]
        set yc [lindex $centres $i]
        rect locali [expr {$xm - 0.365}] [expr {$yc - $dir * 0.31}] [expr {$xm + 0.365}] [expr {$yc + $dir * 0.02}]
    }

    # VBNC LINES
    # The poly line of each inner row ends in a contact at both sides, on metal2 trunks to the top
    # edge. The bottom ring row has no line, so its vssa track runs on to the guard ring.
    set vbnc_low $height
    for {set i 1} {$i < $narr_rows - 1} {incr i} {
        set dir [expr {$i % 2 ? -1 : 1}]
        set yc [expr {[lindex $centres $i] + $dir * 1.235}]
        set vbnc_low [expr {min($vbnc_low, $yc)}]
        foreach xc $narr_vbnc_x edge [list $x0 $x_end] {
            # a little below the line's centre, clear of a ground track above the row
            set yl [expr {[lindex $centres $i] + $dir * 1.37}]
            rect poly [expr {min($xc, $edge)}] [expr {min($yc - 0.085, $yl)}] [expr {max($xc, $edge)}] \
                [expr {max($yc + 0.085, $yl)}]
            rect poly [expr {$xc - 0.135}] [expr {$yc - 0.165}] [expr {$xc + 0.135}] [expr {$yc + 0.165}]
            rect polycont [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
            rect locali [expr {$xc - 0.085}] [expr {$yc - 0.165}] [expr {$xc + 0.085}] [expr {$yc + 0.165}]
            narr_mcon $xc $yc
            via 1 $xc $yc
        }
    }
    foreach xc $narr_vbnc_x {
        rect metal2 [expr {$xc - 0.1}] [expr {$vbnc_low - 0.16}] [expr {$xc + 0.1}] $height
        pin vbnc metal2 [expr {$xc - 0.2}] [expr {$height - 1.0}] [expr {$xc + 0.2}] $height
    }

    # STUBS AND TRACKS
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
                # stubs from both rows that meet a track side by side share one contact
                set shared ""
                if {[dict exists $xs $t]} {
                    foreach ox [dict get $xs $t] {
                        if {abs($ox - $x) < 0.45} {set shared $ox}
                    }
                }
                if {$shared ne ""} {
                    rect locali [expr {min($x, $shared) - 0.085}] [expr {$yt - 0.085}] \
                        [expr {max($x, $shared) + 0.085}] [expr {$yt + 0.085}]
                    rect metal1 [expr {min($x, $shared) - 0.145}] [expr {$yt - 0.115}] \
                        [expr {max($x, $shared) + 0.145}] [expr {$yt + 0.115}]
                } else {
                    narr_mcon $x $yt
                }
                dict lappend xs $t $x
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
            set mean [expr {[tcl::mathfunc::min {*}$txs] / 2.0 + [tcl::mathfunc::max {*}$txs] / 2.0}]
            # the nearest trunk whose via stays clear of the stub pads on the tracks beside
            set candidates [lsort -real -command [list cp::narr_nearer $mean] [narr_trunk $net]]
            set tx [lindex $candidates 0]
            foreach x $candidates {
                set clear 1
                foreach u [list [expr {$t - 1}] [expr {$t + 1}]] {
                    if {![dict exists $xs $u]} continue
                    foreach sx [dict get $xs $u] {
                        if {abs($sx - $x) < 0.45} {set clear 0}
                    }
                }
                if {$clear} {set tx $x; break}
            }
            lappend txs $tx
            rect metal1 [expr {[tcl::mathfunc::min {*}$txs] - 0.2}] [expr {$yt - 0.07}] \
                [expr {[tcl::mathfunc::max {*}$txs] + 0.2}] [expr {$yt + 0.07}]
            via 1 $tx $yt
            dict lappend spans $net,$tx $yt
            foreach sx $txs {
                if {abs($sx - $tx) < 0.6} {
                    rect metal1 [expr {min($sx - 0.145, $tx - 0.16)}] [expr {$yt - 0.16}] \
                        [expr {max($sx + 0.145, $tx + 0.16)}] [expr {$yt + 0.16}]
                }
            }
        }
    }

    # TRUNKS AND PINS
    dict for {key ys} $spans {
        lassign [split $key ,] net x
        # vias of one trunk closer than their pads allow are joined
        set ys [lsort -real $ys]
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            if {$yb - $ya < 0.6} {
                rect metal1 [expr {$x - 0.16}] [expr {$ya - 0.16}] [expr {$x + 0.16}] [expr {$yb + 0.16}]
                rect metal2 [expr {$x - 0.16}] [expr {$ya - 0.16}] [expr {$x + 0.16}] [expr {$yb + 0.16}]
            }
        }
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

# Trunk x of a net (a list for some top edge nets): top edge nets from the table, segment nets
# under their bottom pins
proc cp::narr_nearer {x a b} {
    return [expr {abs($a - $x) < abs($b - $x) ? -1 : abs($a - $x) > abs($b - $x) ? 1 : 0}]
}

proc cp::narr_trunk {net} {
    variable narr_top
    if {[dict exists $narr_top $net]} {return [dict get $narr_top $net]}
    regexp {^(ng_out|ng_dump|code)(\d)$} $net -> kind k
    return [expr {15 * $k + [dict get {ng_out 5.0 ng_dump 7.5 code 10.0} $kind]}]
}
