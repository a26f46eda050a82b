# MOS decoupling capacitor

namespace eval zi {
    variable decap_arguments {
        -sites {16 16 32 int "16 and 32 sites are the library's widths; a cell holds two gate fingers for each 16 sites"}
    }

    # Gate finger width of the NMOS and the PMOS, and the least space from a
    # diffusion end to the cell edge, which keeps Act.b to a neighbour's diffusion
    variable decap_nmos_w 0.6
    variable decap_pmos_w 1.15
    variable decap_edge 0.31

    # Diffusion of the gate fingers in the row, bottom of the NMOS and top of the PMOS
    variable decap_nmos_bottom 0.5
    variable decap_pmos_top 3.3

    # Diffusion past the outer fingers and between two fingers, as Magic's generator draws them
    variable decap_end 0.34
    variable decap_between 0.38
}

# Intent of a decap SITES wide, from the arguments of COMMAND
proc zi::decap_intent_of {command arguments} {
    variable decap_arguments
    variable decap_nmos_w
    variable decap_pmos_w
    variable decap_edge
    variable decap_end
    variable decap_between
    variable site_width
    if {[llength $arguments] == 1} {
        set arguments [list -sites [lindex $arguments 0]]
    }
    set values [zi::parse_args $command $decap_arguments $arguments]
    set sites [dict get $values sites]
    if {$sites % 16} {
        error "$command: argument -sites must be 16 or 32: '$sites'"
    }

    # fingers that fill the row between the diffusion ends
    set fingers [expr {2 * $sites / 16}]
    set width [expr {$sites * $site_width}]
    set length [expr {($width - 2 * $decap_edge - 2 * $decap_end - ($fingers - 1) * $decap_between) / $fingers}]
    set length [expr {floor($length * 100 + 1e-6) / 100.0}]

    # NMOS with its gate on VDD and PMOS with its gate on VSS
    lappend devices [zi::mos MN sg13_lv_nmos VSS VDD VSS VSS [expr {$decap_nmos_w * $fingers}] $length $fingers decap n]
    lappend devices [zi::mos MP sg13_lv_pmos VDD VSS VDD VDD [expr {$decap_pmos_w * $fingers}] $length $fingers decap p]

    return [dict create \
        cell zi_decap_$sites \
        ports {VDD VSS} \
        supplies {VDD VSS} \
        directions {inout {VDD VSS}} \
        liberty physical \
        values [dict replace $values length $length fingers $fingers] \
        devices $devices]
}

proc zi::decap_intent {args} {
    return [zi::decap_intent_of zi::decap_intent $args]
}

# Build zi_decap_16 or zi_decap_32
proc zi::decap {args} {
    variable intents
    set intent [zi::decap_intent_of zi::decap $args]
    set cell [dict get $intent cell]
    build_as $cell {
        decap_draw $intent
    }
    set intents($cell) $intent
    return $cell
}

# One gate finger set from Magic's generator, with its gate contacts on the side
# that faces the middle of the row; returns its cell and measured shapes
proc zi::decap_device {device side} {
    variable build
    setup
    set params [dict get $device params]
    set type [dict get $device type]
    set fingers [dict get $params ng]
    set finger [expr {[dict get $params w] / $fingers}]
    set top [expr {$side eq "top"}]
    set edit [cellname list window]
    set drawn [magic::gencell_makecell sg13g2::$type w $finger l [dict get $params l] m 1 nf $fingers \
        guard 0 topc $top botc [expr {!$top}] viasrc 0 viadrn 0 viagate 0 conn_gates 1 doports 0]
    load $drawn
    set folder [file join $build decap]
    file mkdir $folder
    set raw [file join $folder $drawn.raw.gds]
    gds write $raw
    set shapes [mos_shapes $raw $drawn]
    load $edit
    return [list $drawn $shapes]
}

# Draw a decap of INTENT into the edit cell on the row template
proc zi::decap_draw {intent} {
    variable row_height
    variable decap_nmos_bottom
    variable decap_pmos_top
    variable wire
    set sites [dict get $intent values sites]
    set devices [intent_devices $intent]
    set width [row_frame $sites]
    set middle [expr {$width / 2.0}]

    # NMOS above the VSS rail with its gate contacts on top, PMOS below the VDD rail
    # with its gate contacts underneath, both centred in the cell
    foreach {name side} {MN top MP bottom} {
        lassign [decap_device [dict get $devices $name] $side] drawn shapes
        lassign [dict get $shapes active] ax1 ay1 ax2 ay2
        set dy [expr {$name eq "MN" ? $decap_nmos_bottom - $ay1 : $decap_pmos_top - $ay2}]
        set dx [expr {$middle - ($ax1 + $ax2) / 2.0}]
        box values 0 0 0 0
        getcell $drawn child 0 0 parent ${dx}um ${dy}um
        identify $name
        select clear
        set placed($name) [dict create dx $dx dy $dy shapes $shapes]
    }

    # Run every source and drain column to its rail: NMOS down to VSS, PMOS up to VDD
    foreach {name rail} [list MN 0 MP $row_height] {
        set dx [dict get $placed($name) dx]
        set dy [dict get $placed($name) dy]
        foreach column [dict get $placed($name) shapes columns] {
            lassign $column x1 y1 x2 y2
            set y1 [expr {$y1 + $dy}]
            set y2 [expr {$y2 + $dy}]
            paint_rect m1 [rect [expr {$x1 + $dx}] [expr {min($y1, $rail)}] [expr {$x2 + $dx}] [expr {max($y2, $rail)}]]
        }
    }

    # Tie each gate's contact strip on Metal2 to a source column of the other
    # device, which its rail holds: the NMOS gate to the PMOS's first column (VDD),
    # the PMOS gate to the NMOS's last column (VSS). The via pad grows away from the
    # device, so that it keeps M1.b to the columns under the strip.
    foreach {name other index} {MN MP 0 MP MN end} {
        set column [lindex [dict get $placed($other) shapes columns] $index]
        lassign $column cx1 cy1 cx2 cy2
        set ox [dict get $placed($other) dx]
        set oy [dict get $placed($other) dy]
        set x [snap [expr {($cx1 + $cx2) / 2.0 + $ox}]]
        set target [snap [expr {($cy1 + $cy2) / 2.0 + $oy}]]
        lassign [dict get $placed($name) shapes gate] gx1 gy1 gx2 gy2
        set dy [dict get $placed($name) dy]
        if {$name eq "MN"} {
            set edge [expr {$gy1 + $dy}]
            set pad [rect [expr {$x - 0.145}] $edge [expr {$x + 0.145}] [expr {$edge + 0.29}]]
        } else {
            set edge [expr {$gy2 + $dy}]
            set pad [rect [expr {$x - 0.145}] [expr {$edge - 0.29}] [expr {$x + 0.145}] $edge]
        }
        paint_rect m1 $pad
        set y [snap [expr {([lindex $pad 1] + [lindex $pad 3]) / 2.0}]]
        via via1 $x $y
        via via1 $x $target
        vertical m2 $x $y $target
    }

    row_outline $width "CORE SPACER"
    return
}
