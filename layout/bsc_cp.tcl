# Run from the output folder: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc bsc_cp.tcl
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

set here [file dirname [file normalize [info script]]]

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
    global here
    # PARTS
    foreach part {bsc_cp_array bsc_cp_periph} {
        if {[info commands $part] eq ""} { uplevel #0 [list source [file join $here $part.tcl]] }
        $part
    }

    # PINS
    lassign [part_pins bsc_cp_array] array_bounds array_pins
    lassign [part_pins bsc_cp_periph] periph_bounds periph_pins

    set array_left [edge_pins $array_pins $array_bounds left]
    set periph_right [edge_pins $periph_pins $periph_bounds right]
    set periph_left [edge_pins $periph_pins $periph_bounds left]

    # CHANNEL
    # Each crossing net gets one metal3 track: metal2 from the periphery's pin, metal4 to the array's pin.
    set wide {vdda 4.0 vssa 4.0 vctrl 1.0 hold_p 1.0 hold_n 1.0}
    set nets [lsort [lmap name [dict keys $array_left] {expr {[dict exists $periph_right $name] ? $name : [continue]}}]]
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
    set array_shift [expr {[lindex $periph_bounds 2] + $channel - [lindex $array_bounds 0]}]
    box [um $array_shift] 0 [um $array_shift] 0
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
