# PHASE GENERATORS
namespace eval cp::gen {
    namespace path ::cp
    variable slot 15.0
    variable pitch 0.56             ;# metal2 track pitch in a gap and line pitch of the bus
    variable jog 0.5                ;# metal1 track pitch in a band
}

# DEVICES
# A device cell without metal on its gate contacts, with the x of its diffusion strips and its gate
# contacts by end. A bare cell has no metal1 on its drain strips (0, 2, ...) either.
proc cp::gen::fet {type wf nf {bare 0}} {
    set name [format "gen_%s_%s_x%d%s" $type [string map {. p} [format %g $wf]] $nf [expr {$bare ? "_b" : ""}]]
    set geo [device $name ${type}fet_01v8 w $wf l 0.15 nf $nf viagate 0 viadrn [expr {$bare ? 0 : 100}]]
    set strips {}
    foreach r [dict get $geo ${type}diffc] {
        lassign $r x1 y1 x2 y2
        if {$y1 < 0 && $y2 > 0} {lappend strips [expr {round(($x1 + $x2) * 100.0) / 200.0}]}
    }
    set strips [lsort -real -unique $strips]
    set top {}; set bottom {}
    foreach r [dict get $geo polycont] {
        lassign $r x1 y1 x2 y2
        set c [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
        if {$y1 > 0} {lappend top $c} else {lappend bottom $c}
    }
    return [dict create name $name w $wf strips $strips top $top bottom $bottom]
}

# GATES
# A column is a PMOS over an NMOS with one gate, reached from the gap by a metal1 strip at xa.
# Fingers carry their gate contacts on alternate ends, so the bars at the outer ends meet on a
# connector at the right. Gate locali stays off the output strips, which keeps the Miller load low.
proc cp::gen::column {R p n x xa draw} {
    set strips [lmap s [dict get $p strips] {expr {$x + $s}}]
    if {!$draw} {return $strips}
    set yN [dict get $R yN]; set yP [dict get $R yP]
    place [dict get $p name] $x $yP
    place [dict get $n name] $x $yN
    set xs [lmap c [concat [dict get $p top] [dict get $p bottom]] {expr {$x + [lindex $c 0]}}]
    set left [expr {min($xa, [lindex $strips 0]) - 0.085}]
    set right [expr {max($xa + 0.085, [tcl::mathfunc::max {*}$xs] + 0.165)}]
    if {[llength $strips] > 2} {
        set xc [expr {[lindex $strips end] + 0.4}]
        set right [expr {$xc + 0.085}]
        rect locali [expr {$xc - 0.085}] [expr {$yN + [lindex [dict get $n bottom] 0 1]}] $right [expr {$yP + [lindex [dict get $p top] 0 2]}]
    }
    foreach {d y0} [list $p $yP $n $yN] {
        foreach end {top bottom} {
            set c [lindex [dict get $d $end] 0]
            rect locali $left [expr {$y0 + [lindex $c 1]}] $right [expr {$y0 + [lindex $c 2]}]
        }
    }
    set lo [expr {$yN + [lindex [dict get $n top] 0 1]}]
    set hi [expr {$yP + [lindex [dict get $p bottom] 0 2]}]
    rect locali [expr {$xa - 0.085}] $lo [expr {$xa + 0.085}] $hi
    via mcon $xa [expr {([dict get $R yb] + [dict get $R yt]) / 2.0}]
    rect metal1 [expr {$xa - 0.115}] [expr {[dict get $R yb] - 0.17}] [expr {$xa + 0.115}] [expr {[dict get $R yt] + 0.17}]
    return $strips
}

# Strip to its rail
proc cp::gen::torail {R s y w side} {
    if {$side eq "up"} {
        rect metal1 [expr {$s - 0.115}] [expr {$y + $w / 2.0 - 0.1}] [expr {$s + 0.115}] [expr {[dict get $R vdd] + 0.1}]
    } else {
        rect metal1 [expr {$s - 0.115}] [expr {[dict get $R vss] - 0.1}] [expr {$s + 0.115}] [expr {$y - $w / 2.0 + 0.1}]
    }
}

# Output strip across the gap
proc cp::gen::across {R s wn wp} {
    rect metal1 [expr {$s - 0.115}] [expr {[dict get $R yN] + $wn / 2.0 - 0.1}] [expr {$s + 0.115}] [expr {[dict get $R yP] - $wp / 2.0 + 0.1}]
}

# Inverter; returns its width and pins {net x}
proc cp::gen::inv {R x in out wp wn nfmax draw} {
    set nf [expr {max(1, int(ceil($wn / $nfmax - 1e-6)))}]
    set p [fet p [expr {$wp / $nf}] $nf 1]
    set n [fet n [expr {$wn / $nf}] $nf 1]
    set s0 [lindex [dict get $p strips] 0]
    set xc [expr {$x - $s0 + 0.28}]
    set xa [expr {$xc + $s0 - 0.06}]
    set strips [column $R $p $n $xc $xa $draw]
    set pins [list [list $in $xa]]
    set i 0
    foreach s $strips {
        if {$i % 2 == 0} {
            if {$draw} {
                # Rail strips get metal1 at the rail end only, away from the output strips
                set yP [dict get $R yP]; set yN [dict get $R yN]
                set hp [expr {[dict get $p w] / 2.0}]; set hn [expr {[dict get $n w] / 2.0}]
                via mcon $s [expr {$yP + $hp - 0.16}]
                via mcon $s [expr {$yN - $hn + 0.16}]
                torail $R $s $yP [dict get $p w] up
                torail $R $s $yN [dict get $n w] down
            }
        } else {
            if {$draw} {across $R $s [dict get $n w] [dict get $p w]}
            lappend pins [list $out $s]
        }
        incr i
    }
    if {$nf == 1} {set right [expr {[lindex $strips end] + 0.2}]} else {set right [expr {[lindex $strips end] + 0.5}]}
    return [list [expr {$right - $x}] $pins]
}

# NAND or NOR of two columns, input a next to the output in the stack
proc cp::gen::gate2 {R kind x a b out wp wn draw} {
    set p [fet p $wp 1]
    set n [fet n $wn 1]
    set s0 [lindex [dict get $p strips] 0]
    set x1 [expr {$x - $s0 + 0.28}]
    set x2 [expr {$x1 + 1.0}]
    set xa1 [expr {$x1 + $s0 - 0.06}]
    set xa2 [expr {$x2 - $s0 + 0.06}]
    lassign [column $R $p $n $x1 $xa1 $draw] s0 s1
    lassign [column $R $p $n $x2 $xa2 $draw] s2 s3
    if {$draw} {
        set yP [dict get $R yP]; set yN [dict get $R yN]
        set hp [expr {$wp / 2.0}]; set hn [expr {$wn / 2.0}]
        across $R $s1 $wn $wp
        if {$kind eq "nand"} {
            torail $R $s0 $yP $wp up
            torail $R $s3 $yP $wp up
            torail $R $s3 $yN $wn down
            rect metal1 $s1 [expr {$yP - 0.1}] $s2 [expr {$yP + 0.1}]
            # stack node
            set yb [expr {$yN - $hn - 0.32}]
            rect metal1 [expr {$s0 - 0.115}] $yb [expr {$s2 + 0.115}] [expr {$yb + 0.16}]
            foreach s [list $s0 $s2] {rect metal1 [expr {$s - 0.115}] $yb [expr {$s + 0.115}] [expr {$yN - $hn + 0.1}]}
        } else {
            torail $R $s0 $yN $wn down
            torail $R $s3 $yN $wn down
            torail $R $s3 $yP $wp up
            rect metal1 $s1 [expr {$yN - 0.1}] $s2 [expr {$yN + 0.1}]
            # stack node
            set yb [expr {$yP + $hp + 0.16}]
            rect metal1 [expr {$s0 - 0.115}] $yb [expr {$s2 + 0.115}] [expr {$yb + 0.16}]
            foreach s [list $s0 $s2] {rect metal1 [expr {$s - 0.115}] [expr {$yP + $hp - 0.1}] [expr {$s + 0.115}] [expr {$yb + 0.16}]}
        }
    }
    return [list [expr {$xa2 + 0.2 - $x}] [list [list $a $xa1] [list $b $xa2] [list $out $s1]]]
}

# ROWS
# A row is built like a standard-cell row: the vssa rail over substrate taps, the NMOS, a routing
# gap, the PMOS in one n-well and the vdda rail over well taps. Each net of the row has one metal2
# track in the gap. A net that leaves the row gets a via at the top or bottom level of the gap,
# beyond every track, so its metal2 vertical crosses none.
proc cp::gen::rowgates {R gates draw} {
    set pins {}
    foreach g $gates {
        set args [lassign $g kind x]
        switch $kind {
            inv {lassign [inv $R $x {*}$args $draw] w p}
            nand - nor {lassign [gate2 $R $kind $x {*}$args $draw] w p}
        }
        lappend pins {*}$p
    }
    return $pins
}

# Gate width
proc cp::gen::gatewidth {g} {
    set args [lassign $g kind]
    set R [dict create]
    switch $kind {
        inv {return [lindex [inv $R 0 {*}$args 0] 0]}
        default {return [lindex [gate2 $R $kind 0 {*}$args 0] 0]}
    }
}

# Left-edge track assignment
proc cp::gen::tracks {intervals {space 0.6}} {
    set ends {}
    set out [dict create]
    foreach iv [lsort -real -index 1 $intervals] {
        lassign $iv net lo hi
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + $space > $lo} {incr t}
        if {$t == [llength $ends]} {lappend ends $hi} else {lset ends $t $hi}
        dict set out $net $t
    }
    return $out
}

# Row with its bottom at y0; up and down map a leaving net to the x wanted for its vertical.
# Without draw only the heights and the verticals' x are found.
proc cp::gen::row {y0 x1 x2 gates wp wn up down draw} {
    variable pitch
    set pins [rowgates [dict create] $gates 0]
    set bynet [dict create]
    foreach p $pins {dict lappend bynet [lindex $p 0] [lindex $p 1]}
    set ivs {}
    dict for {net xs} $bynet {
        if {[llength $xs] < 2} continue
        lappend ivs [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set track [tracks $ivs]
    set T [expr {[llength $ivs] ? [tcl::mathfunc::max {*}[dict values $track]] + 1 : 0}]

    # Heights
    set yN [expr {$y0 + 1.15 + $wn / 2.0}]
    set yb [expr {$yN + $wn / 2.0 + 0.35}]
    set yt [expr {$yb + $pitch * ($T + 1)}]
    set yP [expr {$yt + 0.35 + $wp / 2.0}]
    set vdd [expr {$yP + $wp / 2.0 + 0.55}]
    set R [dict create y0 $y0 vss [expr {$y0 + 0.6}] yN $yN yb $yb yt $yt yP $yP vdd $vdd top [expr {$vdd + 0.7}]]

    # Verticals at the pins nearest the wanted x
    set vert [dict create up {} down {}]
    foreach {side req} [list up $up down $down] {
        dict for {net want} $req {
            set best {}
            foreach xp [dict get $bynet $net] {
                if {$best eq "" || abs($xp - $want) < abs($best - $want)} {set best $xp}
            }
            dict set vert $side $net $best
        }
    }
    if {!$draw} {return [list $R $vert]}

    # Rails, taps and well
    rect metal1 $x1 $y0 $x2 [dict get $R vss]
    rect psubdiff [expr {$x1 + 0.2}] [expr {$y0 + 0.12}] [expr {$x2 - 0.2}] [expr {$y0 + 0.48}]
    rect psubdiffcont [expr {$x1 + 0.4}] [expr {$y0 + 0.215}] [expr {$x2 - 0.4}] [expr {$y0 + 0.385}]
    rect locali [expr {$x1 + 0.3}] [expr {$y0 + 0.13}] [expr {$x2 - 0.3}] [expr {$y0 + 0.47}]
    rect mcon [expr {$x1 + 0.4}] [expr {$y0 + 0.215}] [expr {$x2 - 0.4}] [expr {$y0 + 0.385}]
    rect metal1 $x1 $vdd $x2 [expr {$vdd + 0.6}]
    rect nsubdiff [expr {$x1 + 0.2}] [expr {$vdd + 0.12}] [expr {$x2 - 0.2}] [expr {$vdd + 0.48}]
    rect nsubdiffcont [expr {$x1 + 0.4}] [expr {$vdd + 0.215}] [expr {$x2 - 0.4}] [expr {$vdd + 0.385}]
    rect locali [expr {$x1 + 0.3}] [expr {$vdd + 0.13}] [expr {$x2 - 0.3}] [expr {$vdd + 0.47}]
    rect mcon [expr {$x1 + 0.4}] [expr {$vdd + 0.215}] [expr {$x2 - 0.4}] [expr {$vdd + 0.385}]
    rect nwell $x1 [expr {$yt - 0.2}] $x2 [expr {$vdd + 0.7}]

    rowgates $R $gates 1

    # Tracks
    dict for {net t} $track {
        set y [expr {$yb + $pitch * ($t + 1)}]
        set xs [dict get $bynet $net]
        rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.07}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.07}]
        foreach xp $xs {via 1 $xp $y}
    }
    dict for {net xp} [dict get $vert up] {via 1 $xp $yt}
    dict for {net xp} [dict get $vert down] {via 1 $xp $yb}
    return [list $R $vert]
}

# BANDS
# A band joins each net's vertical from above (xu) to its vertical from below (xd) on a metal1 track.
# A net whose upper vertical stands over another's lower vertical needs the higher track.
proc cp::gen::bandtracks {reqs} {
    variable jog
    set nets [dict keys $reqs]
    set above [dict create]
    foreach a $nets {
        dict set above $a {}
        foreach b $nets {
            if {$a eq $b} continue
            if {abs([lindex [dict get $reqs $b] 0] - [lindex [dict get $reqs $a] 1]) < 0.5} {dict lappend above $a $b}
        }
    }

    # Order from the top, then pack
    set order {}
    set left $nets
    while {[llength $left]} {
        set picked ""
        foreach a $left {
            set ok 1
            foreach b [dict get $above $a] {if {$b in $left} {set ok 0}}
            if {$ok} {set picked $a; break}
        }
        if {$picked eq ""} {error "band: cyclic jogs among $left"}
        lappend order $picked
        set left [lsearch -all -inline -not -exact $left $picked]
    }
    set track [dict create]
    set used {}
    foreach a $order {
        lassign [dict get $reqs $a] xu xd
        set lo [expr {min($xu, $xd)}]; set hi [expr {max($xu, $xd)}]
        set t 0
        foreach b [dict get $above $a] {set t [expr {max($t, [dict get $track $b] + 1)}]}
        while 1 {
            set free 1
            foreach u $used {
                lassign $u tu ulo uhi
                if {$tu == $t && $lo < $uhi + 0.5 && $hi > $ulo - 0.5} {set free 0}
            }
            if {$free} break
            incr t
        }
        dict set track $a $t
        lappend used [list $t $lo $hi]
    }
    return $track
}

# Band height
proc cp::gen::bandheight {reqs} {
    variable jog
    if {![dict size $reqs]} {return 0.6}
    set track [bandtracks $reqs]
    return [expr {$jog * ([tcl::mathfunc::max {*}[dict values $track]] + 2)}]
}

# Band with its tracks below y1, the upper verticals reaching yu and the lower ones yd
proc cp::gen::band {reqs y1 yu yd} {
    variable jog
    if {![dict size $reqs]} return
    set track [bandtracks $reqs]
    dict for {net t} $track {
        lassign [dict get $reqs $net] xu xd
        set y [expr {$y1 - $jog * ($t + 1)}]
        rect metal2 [expr {$xu - 0.07}] $y [expr {$xu + 0.07}] $yu
        rect metal2 [expr {$xd - 0.07}] $yd [expr {$xd + 0.07}] $y
        if {abs($xu - $xd) < 0.5} {
            rect metal2 [expr {min($xu, $xd) - 0.07}] [expr {$y - 0.07}] [expr {max($xu, $xd) + 0.07}] [expr {$y + 0.07}]
        } else {
            rect metal1 [expr {min($xu, $xd)}] [expr {$y - 0.07}] [expr {max($xu, $xd)}] [expr {$y + 0.07}]
            via 1 $xu $y
            via 1 $xd $y
        }
    }
}

# BUS
# The control nets run from their left-edge pins on metal1 lines beside the logic row, never over
# another segment's gates, and drop to the row in metal2. A shield line tied to the rail separates
# the segments' groups. Lines are counted from y0 away from the row (dir 1 up, -1 down).
proc cp::gen::bus {lines drops y0 dir yrow rail} {
    variable pitch
    set i 0
    foreach line $lines {
        set y [expr {$y0 + $dir * (0.5 + $pitch * $i)}]
        incr i
        lassign $line net xend
        if {$net in {vdda vssa}} {
            rect metal1 0.3 [expr {$y - 0.07}] $xend [expr {$y + 0.07}]
            via 1 $xend $y
            via 1 $xend $rail
            rect metal2 [expr {$xend - 0.07}] [expr {min($y, $rail)}] [expr {$xend + 0.07}] [expr {max($y, $rail)}]
            continue
        }
        set xs [dict get $drops $net]
        rect metal1 0.5 [expr {$y - 0.07}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.07}]
        via 1 0.5 $y
        pin $net metal2 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
        foreach x $xs {
            via 1 $x $y
            rect metal2 [expr {$x - 0.07}] [expr {min($y, $yrow)}] [expr {$x + 0.07}] [expr {max($y, $yrow)}]
        }
    }
    return [expr {$y0 + $dir * ($pitch * $i + 0.5)}]
}

# GENERATORS
# Device widths from the pump's netlist
proc cp::gen::widths {} {
    variable widths
    if {[info exists widths]} {return $widths}
    variable netlist
    set widths [dict create]
    set fh [open $netlist]
    while {[gets $fh line] >= 0} {
        if {[regexp {^(xm\S+) .* w=([0-9.]+) } $line -> name w]} {dict set widths $name $w}
    }
    close $fh
    return $widths
}

proc cp::gen::devicewidth {name} {
    return [dict get [widths] $name]
}

# Segment k's generator from x as chain row (A) and logic row (B) gates. Side p is the up generator,
# with the segment's enable and code inverter, side q the dn generator.
proc cp::gen::generator {side k x} {
    set in [expr {$side eq "p" ? "up_i" : "dn_i"}]
    set inb [expr {$side eq "p" ? "upb_i" : "dnb_i"}]
    set logic {}
    if {$side eq "p"} {
        lappend logic [list nand code$k en@$k eb$k [devicewidth xmen${k}pa] [devicewidth xmen${k}na]]
        lappend logic [list inv eb$k e$k [devicewidth xmei${k}p] [devicewidth xmei${k}n] 1.0]
        lappend logic [list inv code$k codeb$k [devicewidth xmcb${k}p] [devicewidth xmcb${k}n] 1.0]
    }
    lappend logic [list nand $in e$k ${side}p$k [devicewidth xm${side}p${k}p1] [devicewidth xm${side}p${k}n1]]
    lappend logic [list nor eb$k $inb ${side}q$k [devicewidth xm${side}q${k}p2] [devicewidth xm${side}q${k}n2]]
    lappend logic [list nand ${side}p$k ${side}y$k ${side}x$k [devicewidth xm${side}x${k}p1] [devicewidth xm${side}x${k}n1]]
    lappend logic [list nand ${side}q$k ${side}x$k ${side}y$k [devicewidth xm${side}y${k}p1] [devicewidth xm${side}y${k}n1]]

    # Last stages side by side, near their pins
    set chains {}
    set stages [expr {$side eq "p" ? 3 : 2}]
    set outs [expr {$side eq "p" ? {pg_out pg_dump} : {ng_out ng_dump}}]
    foreach c {x y} out $outs {
        set net ${side}$c$k
        set chain {}
        for {set d 1} {$d <= $stages} {incr d} {
            set next [expr {$d == $stages ? "$out$k" : "${side}${c}_d$d$k"}]
            set dev xm${side}$c${k}d$d
            lappend chain [list inv $net $next [devicewidth ${dev}p] [devicewidth ${dev}n] 2.0]
            set net $next
        }
        if {$c eq "y"} {set chain [lreverse $chain]}
        lappend chains {*}$chain
    }
    return [list [pack $chains $x] [pack $logic $x]]
}

# Placement from x
proc cp::gen::pack {gates x} {
    set out {}
    foreach g $gates {
        set args [lassign $g kind]
        lappend out [list $kind $x {*}$args]
        set x [expr {$x + [gatewidth $g] + 0.2}]
    }
    return $out
}

proc cp::gen::rightmost {gates} {
    set x 0
    foreach g $gates {
        set args [lassign $g kind gx]
        set x [expr {max($x, $gx + [gatewidth [list $kind {*}$args]])}]
    }
    return $x
}

# Input buffers of a and ab
proc cp::gen::buffers {a x} {
    set gates {}
    foreach net [list $a ${a}b] {
        lappend gates [list inv $net ${net}_a [devicewidth xmin1${net}p] [devicewidth xmin1${net}n] 1.0]
        lappend gates [list inv ${net}_a ${net}_i [devicewidth xmin2${net}p] [devicewidth xmin2${net}n] 1.0]
    }
    return [pack $gates $x]
}

# Rail strap with its edge pin
proc cp::gen::strap {net x y1 y2 rails edge} {
    rect metal2 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2
    foreach r $rails {via 1 $x [expr {$r + 0.3}]}
    if {$edge eq "bottom"} {
        pin $net metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] [expr {$y1 + 1.0}]
    } else {
        pin $net metal2 [expr {$x - 0.2}] [expr {$y2 - 1.0}] [expr {$x + 0.2}] $y2
    }
}

# CELLS
# An empty cell, also when cp::begin has loaded an older one from disk
proc cp::gen::fresh {cell} {
    begin $cell
    box values -1000000 -1000000 1000000 1000000
    select area
    delete
    select clear
}

# The chain row faces the array, so gtop stacks edge band, chains, band, logic and bus from the
# bottom and gbot the same from the top.
proc cp::gen::build {cell side} {
    variable slot
    variable pitch
    set chains {}; set logic {}; set ends {}
    for {set k 0} {$k < 6} {incr k} {
        lassign [generator $side $k [expr {$slot * $k + 0.3}]] a b
        if {[rightmost $a] > $slot * ($k + 1) - 1.2 || [rightmost $b] > $slot * ($k + 1) - 1.2} {
            error "segment $k does not fit its slot"
        }
        lappend chains {*}$a; lappend logic {*}$b
        lappend ends [rightmost $a]
    }
    set in [expr {$side eq "p" ? "up" : "dn"}]
    set inputs [buffers $in [expr {$slot * 6 + 0.3}]]
    lappend logic {*}$inputs
    set width [expr {[rightmost $inputs] + 1.8}]
    set outs [expr {$side eq "p" ? {pg_out pg_dump} : {ng_out ng_dump}}]
    set top [expr {$side eq "p"}]

    # Verticals wanted
    set aup [dict create]; set adown [dict create]; set bup [dict create]; set bdown [dict create]
    set fromlogic [expr {$top ? "bdown" : "bup"}]
    set tobus [expr {$top ? "bup" : "bdown"}]
    set lines {}
    set controls [expr {$top ? {e eb code} : {e eb}}]
    for {set k 0} {$k < 6} {incr k} {
        set x0 [expr {$slot * $k}]
        foreach c {x y} {
            dict set $fromlogic $side$c$k $x0
            dict set aup $side$c$k $x0
        }
        dict set adown [lindex $outs 0]$k [expr {$x0 + 5.0}]
        dict set adown [lindex $outs 1]$k [expr {$x0 + 7.5}]
        if {$top} {
            dict set bdown codeb$k [expr {$x0 + $slot}]
            dict set bup en@$k $x0
        }
        if {$k > 0} {lappend lines [list [expr {$top ? "vdda" : "vssa"}] [expr {$x0 - 0.7}]]}
        foreach c $controls {
            dict set $tobus $c$k [expr {$x0 + 7.5}]
            lappend lines [list $c$k]
        }
    }
    if {$top} {
        set lines [linsert $lines 0 en]
        dict set bup $in 1e9; dict set bup ${in}b 1e9
    } else {
        dict set bdown $in 1e9; dict set bdown ${in}b 1e9
    }

    # Pins of the verticals, then the bands
    lassign [row 0 0 $width $chains 4.8 2.0 $aup $adown 0] RA va
    lassign [row 0 0 $width $logic 2.4 1.0 $bup $bdown 0] RB vb
    set mid [dict create]; set edge [dict create]
    for {set k 0} {$k < 6} {incr k} {
        set x0 [expr {$slot * $k}]
        foreach c {x y} {
            set net $side$c$k
            if {$top} {
                dict set mid $net [list [dict get $vb down $net] [dict get $va up $net]]
            } else {
                dict set mid $net [list [dict get $va up $net] [dict get $vb up $net]]
            }
        }
        foreach out $outs pinx [list [expr {$x0 + 5.0}] [expr {$x0 + 7.5}]] {
            if {$top} {
                dict set edge $out$k [list [dict get $va down $out$k] $pinx]
            } else {
                dict set edge $out$k [list $pinx [dict get $va down $out$k]]
            }
        }
        if {$top} {
            # codeb crosses the chain row beside its gates, over its pin where there is room
            set pass [expr {max($x0 + 10.0, [lindex $ends $k] + 0.5)}]
            dict set mid codeb$k [list [dict get $vb down codeb$k] $pass]
            dict set edge codeb$k [list $pass [expr {$x0 + 10.0}]]
        }
    }
    set drops [dict create]
    dict for {net x} [dict get $vb [expr {$top ? "up" : "down"}]] {
        if {$net in [list $in ${in}b]} continue
        dict lappend drops [lindex [split $net @] 0] $x
    }
    set hmid [bandheight $mid]
    set hedge [expr {[bandheight $edge] + 1.0}]
    set hbus [expr {[llength $lines] * $pitch + 1.0}]
    set ha [expr {[dict get $RA top] - [dict get $RA y0]}]
    set hb [expr {[dict get $RB top] - [dict get $RB y0]}]

    # Drawing. In gbot the chain row is a cell of its own placed upside down, so that its outputs
    # leave through the NMOS side, the shorter one, towards the array.
    if {$top} {
        set ya $hedge; set yb [expr {$ya + $ha + $hmid}]
    } else {
        set yb $hbus; set ya [expr {$yb + $hb + $hmid}]
        fresh ${cell}_chains
        lassign [row 0 0.4 $width $chains 4.8 2.0 $aup $adown 1] RA va
        save ${cell}_chains
    }
    fresh $cell
    if {$top} {
        lassign [row $ya 0.4 $width $chains 4.8 2.0 $aup $adown 1] RA va
        foreach key {yt yb vdd y0} {set A($key) [dict get $RA $key]}
    } else {
        place ${cell}_chains 0 [expr {$ya + $ha}] v
        foreach key {yt yb vdd y0} {set A($key) [expr {$ya + $ha - [dict get $RA $key]}]}
        set A(vdd) [expr {$A(vdd) - 0.6}]
        set A(y0) [expr {$A(y0) - 0.6}]
    }
    lassign [row $yb 0.4 $width $logic 2.4 1.0 $bup $bdown 1] RB vb
    if {$top} {
        set height [bus $lines $drops [dict get $RB top] 1 [dict get $RB yt] [expr {[dict get $RB vdd] + 0.3}]]
        band $mid [dict get $RB y0] [dict get $RB yb] $A(yt)
        band $edge $ya $A(yb) 0
        foreach net [list $in ${in}b] {
            set x [dict get $vb up $net]
            rect metal2 [expr {$x - 0.07}] [dict get $RB yt] [expr {$x + 0.07}] $height
            pin $net metal2 [expr {$x - 0.2}] [expr {$height - 1.0}] [expr {$x + 0.2}] $height
        }
        for {set k 0} {$k < 6} {incr k} {
            set pass [lindex [dict get $mid codeb$k] 1]
            rect metal2 [expr {$pass - 0.07}] [expr {$ya - 0.5}] [expr {$pass + 0.07}] [expr {$ya + $ha + 0.5}]
        }
        dict for {net req} $edge {
            set x [lindex $req 1]
            pin $net metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
        }
    } else {
        set height [expr {$ya + $ha + $hedge}]
        bus $lines $drops [dict get $RB y0] -1 [dict get $RB yb] [expr {[dict get $RB y0] + 0.3}]
        band $mid $ya $A(yt) [dict get $RB yt]
        band $edge [expr {$height - 1.0}] $height $A(yb)
        # one well over the band, where the two rows' wells face each other
        rect nwell 0.4 [dict get $RB top] $width $ya
        foreach net [list $in ${in}b] {
            set x [dict get $vb down $net]
            rect metal2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] [dict get $RB yb]
            pin $net metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
        }
        dict for {net req} $edge {
            set x [lindex $req 0]
            pin $net metal2 [expr {$x - 0.2}] [expr {$height - 1.0}] [expr {$x + 0.2}] $height
        }
    }

    # Rail straps
    set edge [expr {$top ? "bottom" : "top"}]
    strap vdda [expr {$width - 1.1}] 0 $height [list $A(vdd) [dict get $RB vdd]] $edge
    strap vssa [expr {$width - 0.5}] 0 $height [list $A(y0) [dict get $RB y0]] $edge
    save $cell
    return [list $width $height]
}

proc cp::gtop {} {
    return [gen::build bsc_cp_gtop p]
}

proc cp::gbot {} {
    return [gen::build bsc_cp_gbot q]
}

set cp::gen::netlist [file join [file dirname [file normalize [info script]]] .. spice bsc_cp.spice]
