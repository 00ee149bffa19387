# DRAWING
# Coordinates are microns, rounded to the 5 nm grid and passed with their unit, so the snap setting
# never matters.
namespace eval cp {
    variable devices [dict create]
}

proc cp::u {v} {
    return [format %.3fum [expr {round($v * 200.0) / 200.0}]]
}

proc cp::rect {layer x1 y1 x2 y2} {
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# A cut centred on (x, y), or stretched over a longer box, with pads of both metals. Contact layers
# carry their own minimum border; the pads add the wider end enclosure.
proc cp::via {kind x1 y1 {x2 {}} {y2 {}}} {
    if {$x2 eq ""} {set x2 $x1; set y2 $y1}
    switch $kind {
        mcon {set lo locali; set hi metal1; set e 0.06; set m 0.17}
        1 {set lo metal1; set hi metal2; set e 0.03; set m 0.26}
        2 {set lo metal2; set hi metal3; set e 0.045; set m 0.28}
        3 {set lo metal3; set hi metal4; set e 0.03; set m 0.32}
    }
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    if {$xb - $xa < $m} {set xa [expr {$cx - $m / 2.0}]; set xb [expr {$cx + $m / 2.0}]}
    if {$yb - $ya < $m} {set ya [expr {$cy - $m / 2.0}]; set yb [expr {$cy + $m / 2.0}]}
    rect $lo [expr {$xa - $e}] [expr {$ya - $e}] [expr {$xb + $e}] [expr {$yb + $e}]
    rect $hi [expr {$xa - $e}] [expr {$ya - $e}] [expr {$xb + $e}] [expr {$yb + $e}]
    set cut [expr {$kind eq "mcon" ? "mcon" : "via$kind"}]
    rect $cut $xa $ya $xb $yb
}

# A net's name on a piece of metal; the top cell turns its labels into ports
proc cp::pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    label $net FreeSans 0 0 0 0 c $layer
}

# CELLS
# After the kit's generator has run, load alone no longer moves the edit cell, so the cell is also
# selected and edited.
proc cp::begin {cell} {
    load $cell -silent
    select top cell
    edit
    select clear
    box values 0 0 0 0
}

proc cp::place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [u $x] [u $y]
}

# Layer -> rectangles of a saved cell, and label -> rectangles, in microns
proc cp::read {cell} {
    set scale 0.01
    set geo [dict create]
    set fh [open $cell.mag]
    set layer ""
    while {[gets $fh line] >= 0} {
        if {[regexp {^magscale 1 2} $line]} {set scale 0.005}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d] && $layer ne "checkpaint"} {
            dict lappend geo $layer [lmap v [list $a $b $c $d] {expr {$v * $scale}}]
        }
        if {[regexp {^[rf]label \S+ (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> a b c d net]} {
            dict lappend geo label:$net [lmap v [list $a $b $c $d] {expr {$v * $scale}}]
        }
    }
    close $fh
    return $geo
}

proc cp::bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Paint extent of a saved cell
proc cp::extent {cell} {
    set all {}
    dict for {layer rects} [read $cell] {
        if {![string match label:* $layer]} {lappend all {*}$rects}
    }
    return [bbox $all]
}

# DEVICES
# One cell a device size from the kit's generator, made once and saved, with its rectangles by layer.
# The generator centres the device on its origin.
proc cp::device {name gen args} {
    variable devices
    if {[dict exists $devices $name]} {return [dict get $devices $name]}
    set params [dict merge [sky130::sky130_fd_pr__${gen}_defaults] {nf 1 guard 0} $args]
    set parent [cellname list self]
    load cp_scratch -silent
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$gen cp_gen_$name {*}$params
    cellname rename [instance list celldef cp_gen_$name] $name
    load $name -silent
    save $name
    dict set devices $name [read $name]
    begin $parent
    return [dict get $devices $name]
}

# Bounding box of a cell with its subcells, in microns
proc cp::size {cell} {
    set parent [cellname list self]
    load $cell -silent
    select top cell
    set b [lmap v [box values] {expr {$v / 200.0}}]
    select clear
    begin $parent
    return $b
}
