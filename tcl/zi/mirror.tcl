# Mirror-symmetric drawing for differential blocks

if {[info commands zi::device_cell] eq ""} {
    source [file join [file dirname [info script]] devices.tcl]
}

namespace eval zi {
    # npn13G2 rows share their Activ ring strips at this pitch
    variable ring_pitch_y 6.21

    # offset of the drawing, and the P/N exchange of names
    variable mirror_dx 0.0
    variable mirror_dy 0.0
    variable mirror_map {}
    variable mirror_places {}
}

# Exchange P and N in a device or net name, by the map of the block being drawn
proc zi::partner {name} {
    variable mirror_map
    if {[dict exists $mirror_map $name]} {
        return [dict get $mirror_map $name]
    }
    return $name
}

# Build a P/N map from pairs, both ways
proc zi::mirror_pairs {pairs} {
    set map [dict create]
    foreach {left right} $pairs {
        dict set map $left $right
        dict set map $right $left
    }
    return $map
}

# Shift a rectangle of the drawing's own coordinates to the cell's
proc zi::shifted {rect} {
    variable mirror_dx
    variable mirror_dy
    lassign $rect x1 y1 x2 y2
    return [rect [expr {$x1 + $mirror_dx}] [expr {$y1 + $mirror_dy}] [expr {$x2 + $mirror_dx}] [expr {$y2 + $mirror_dy}]]
}

proc zi::mirrored {rect} {
    lassign $rect x1 y1 x2 y2
    return [rect [expr {-$x2}] $y1 [expr {-$x1}] $y2]
}

# Paint a rectangle once, in drawing coordinates
proc zi::spaint {layer rect} {
    paint_rect $layer [shifted $rect]
}

# Paint a rectangle and its mirror image
proc zi::mpaint {layer rect} {
    spaint $layer $rect
    spaint $layer [mirrored $rect]
}

# Paint a rectangle, with its mirror image where MIRROR is set
proc zi::draw {layer rect mirror} {
    if {$mirror} { mpaint $layer $rect } else { spaint $layer $rect }
}

# A via cut with its landing on both metals, once or mirrored
proc zi::svia {layer x y} {
    variable wire
    set half [expr {$wire / 2.0}]
    spaint $layer [rect [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc zi::mvia {layer x y} {
    svia $layer $x $y
    if {abs($x) > 1e-9} { svia $layer [expr {-$x}] $y }
}

proc zi::cut {layer x y mirror} {
    if {$mirror} { mvia $layer $x $y } else { svia $layer $x $y }
}

# Stack vias from one metal to another at x y. Each metal between them gets
# a pad of the least area (0.144 um2), which also holds the cuts'
# 0.05 um end enclosure.
proc zi::stack {from to x y {mirror 1}} {
    set cuts {m1 via1 m2 via2 m3 via3 m4 via4 m5}
    set first [lsearch $cuts $from]
    set last [lsearch $cuts $to]
    if {$first < 0 || $last < 0} { error "zi::stack: no metal $from or $to" }
    if {$first > $last} { lassign [list $first $last] last first }
    for {set index [expr {$first + 1}]} {$index < $last} {incr index 2} {
        cut [lindex $cuts $index] $x $y $mirror
        if {$index + 1 < $last} {
            set pad [rect [expr {$x - 0.25}] [expr {$y - 0.145}] [expr {$x + 0.25}] [expr {$y + 0.145}]]
            draw [lindex $cuts [expr {$index + 1}]] $pad $mirror
        }
    }
}

# Horizontal and vertical wires of the router's width, with room for vias at their ends
proc zi::hwire {layer y x1 x2 {mirror 1} {width 0.2}} {
    variable cut
    variable endcap
    set reach [expr {$cut / 2.0 + $endcap}]
    set half [expr {$width / 2.0}]
    set shape [rect [expr {min($x1, $x2) - $reach}] [expr {$y - $half}] [expr {max($x1, $x2) + $reach}] [expr {$y + $half}]]
    draw $layer $shape $mirror
}

proc zi::vwire {layer x y1 y2 {mirror 1} {width 0.2}} {
    variable cut
    variable endcap
    set reach [expr {$cut / 2.0 + $endcap}]
    set half [expr {$width / 2.0}]
    set shape [rect [expr {$x - $half}] [expr {min($y1, $y2) - $reach}] [expr {$x + $half}] [expr {max($y1, $y2) + $reach}]]
    draw $layer $shape $mirror
}

# Place one device of the intent with its ring's or footprint's lower left at x y
proc zi::splace {devices name x y orient} {
    variable mirror_places
    variable mirror_dx
    variable mirror_dy
    if {![dict exists $devices $name]} {
        error "the intent has no device $name"
    }
    set entry [dict get $devices $name]
    set type [dict get $entry type]
    set facts [device_cell $type [device_params $type [dict get $entry params]]]
    instance $name $facts [expr {$x + $mirror_dx}] [expr {$y + $mirror_dy}] $orient

    # Keep the terminals, footprint and ring in drawing coordinates
    set where [placed $facts $x $y $orient]
    dict set mirror_places $name $where
    return $where
}

# Footprint size of a device of the intent, in um
proc zi::device_size {devices name} {
    set entry [dict get $devices $name]
    set type [dict get $entry type]
    set facts [device_cell $type [device_params $type [dict get $entry params]]]
    lassign [dict get $facts footprint] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Place an npn13G2 by its ring: centre x and bottom y of the ring
proc zi::ring_place {devices name xc yb orient} {
    lassign [device_size $devices $name] width height
    return [splace $devices $name [expr {$xc - $width / 2.0}] [expr {$yb - 0.2}] $orient]
}

# Place a device and its partner, mirrored about x = 0; a device whose
# partner is itself sits centred on the axis
proc zi::mring {devices name xc yb orient} {
    set flip [dict create 0 h h 0 v 180 180 v]
    set partner [partner $name]
    if {$partner eq $name} {
        if {abs($xc) > 1e-9} { error "$name has no partner and must sit on the axis" }
        return [list [ring_place $devices $name 0 $yb $orient]]
    }
    return [list [ring_place $devices $name $xc $yb $orient] \
                 [ring_place $devices $partner [expr {-$xc}] $yb [dict get $flip $orient]]]
}

# Same for any device by its footprint centre x and bottom y
proc zi::mdevice {devices name xc yb orient} {
    set flip [dict create 0 h h 0 v 180 180 v]
    lassign [device_size $devices $name] width height
    set partner [partner $name]
    set placed [list [splace $devices $name [expr {$xc - $width / 2.0}] $yb $orient]]
    if {$partner ne $name} {
        lappend placed [splace $devices $partner [expr {-$xc - $width / 2.0}] $yb [dict get $flip $orient]]
    } elseif {abs($xc) > 1e-9} {
        error "$name has no partner and must sit on the axis"
    }
    return $placed
}

# Pad of a placed device's terminal, in drawing coordinates
proc zi::pin_rect {name term} {
    variable mirror_places
    if {![dict exists $mirror_places $name terminals $term]} {
        error "device $name has no placed terminal $term"
    }
    return [dict get $mirror_places $name terminals $term rect]
}

# Centre of a placed terminal's pad
proc zi::pad_centre {name term} {
    lassign [pin_rect $name $term] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Take a terminal at x up or down to a metal at height y. A pad on Metal1
# gets a via to Metal2 and a Metal2 riser; a pad on Metal2 is met where it
# lies, or left by a riser when y is off the pad.
proc zi::tap {name term x y {to m3} {mirror 1}} {
    variable mirror_places
    set port [dict get $mirror_places $name terminals $term]
    lassign [pin_rect $name $term] x1 y1 x2 y2
    set centre [expr {($y1 + $y2) / 2.0}]
    if {$x < $x1 - 1e-6 || $x > $x2 + 1e-6} {
        error "zi::tap: x $x lies off terminal $term of $name ($x1 to $x2)"
    }
    set low [expr {$y1 + 0.145}]
    set high [expr {$y2 - 0.145}]
    if {[dict get $port layer] eq "m1"} {
        cut via1 $x $centre $mirror
        set from $centre
    } elseif {$y >= $low && $y <= $high} {
        set from $y
    } else {
        set from [expr {$y < $low ? $low : $high}]
    }
    if {abs($y - $from) > 1e-6} {
        vwire m2 $x $from $y $mirror
    } elseif {[dict get $port layer] eq "m1" && $to ne "m2"} {
        set pad [rect [expr {$x - 0.25}] [expr {$y - 0.145}] [expr {$x + 0.25}] [expr {$y + 0.145}]]
        draw m2 $pad $mirror
    }
    if {$to eq "m2"} { return }
    stack m2 $to $x $y $mirror
}
