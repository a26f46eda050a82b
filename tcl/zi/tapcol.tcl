# Tap column

namespace eval zi {
    variable tapcol_arguments {
        -rows  {4 2 8 int "an even count, so that the column starts and ends on a VSS rail as the rows' flips do"}
        -sites {8 4 16 int "width in sites; below 4 the taps' contact arrays no longer fit between the Metal1 gaps"}
    }

    # Inset of the wide taps from the cell's sides, which keeps Act.b and pSD
    # rules to the neighbours' diffusions, and the Metal1 gap that separates
    # each VSS piece from the row rails beside the column
    variable tapcol_inset 0.3
    variable tapcol_gap 0.3

    # Space from a tap to the NWell edge outside it, and NWell enclosure of a tap inside it
    variable tapcol_well_space 0.31
    variable tapcol_well_enclosure 0.24
}

# Intent of the tap column, from the arguments of COMMAND
proc zi::tapcol_intent_of {command arguments} {
    variable tapcol_arguments
    if {[llength $arguments] == 1} {
        set arguments [list -rows [lindex $arguments 0]]
    }
    set values [zi::parse_args $command $tapcol_arguments $arguments]
    if {[dict get $values rows] % 2} {
        error "$command: argument -rows must be even: '[dict get $values rows]'"
    }
    return [dict create \
        cell zi_tapcol_[dict get $values rows] \
        ports {VDD VSS} \
        supplies {VDD VSS} \
        directions {inout {VDD VSS}} \
        liberty physical \
        values $values \
        devices {}]
}

proc zi::tapcol_intent {args} {
    return [zi::tapcol_intent_of zi::tapcol_intent $args]
}

# Build zi_tapcol_4; zi::tapcol 4 gives the row count
proc zi::tapcol {args} {
    variable intents
    set intent [zi::tapcol_intent_of zi::tapcol $args]
    set cell [dict get $intent cell]
    build_as $cell {
        tapcol_draw $intent
    }
    set intents($cell) $intent
    return $cell
}

# Paint one tap, a ptap1 (TYPE psd) or an ntap1 (nsd), with its contact array
# and Metal1 over y1..y2 in the middle and along the rail strip to the cell's
# sides. Magic's own ptap and ntap types would add SubCut and an nBuLay under
# the whole NWell, which the row's other cells must not get.
proc zi::tapcol_tap {type width y1 y2 rail strip} {
    variable tapcol_inset
    set contact [dict get {psd psc nsd nsc} $type]
    lassign $strip bottom top

    # diffusion: the wide middle, and the template's strip under the rail to both sides
    paint_rect $type [rect $tapcol_inset $y1 [expr {$width - $tapcol_inset}] $y2]
    paint_rect $type [rect 0 [expr {$rail + $bottom}] $width [expr {$rail + $top}]]

    # contacts over the middle, inside the diffusion's 0.07 um enclosure
    set inner [rect [expr {$tapcol_inset + 0.07}] [expr {$y1 + 0.07}] \
        [expr {$width - $tapcol_inset - 0.07}] [expr {$y2 - 0.07}]]
    paint_rect $contact $inner
    paint_rect m1 [rect [expr {$tapcol_inset}] $y1 [expr {$width - $tapcol_inset}] $y2]
}

# Draw the tap column of INTENT into the edit cell. Row r from the bottom is
# flipped when r is odd, so VSS rails lie on the even row boundaries and VDD
# rails on the odd ones.
proc zi::tapcol_draw {intent} {
    variable row_height
    variable site_width
    variable rail_width
    variable nwell_bottom
    variable nwell_overhang
    variable tap_vss
    variable tap_vdd
    variable tapcol_gap
    variable tapcol_well_space
    variable tapcol_well_enclosure
    set rows [dict get $intent values rows]
    set width [snap [expr {[dict get $intent values sites] * $site_width}]]
    set height [snap [expr {$rows * $row_height}]]
    set half [expr {$rail_width / 2.0}]
    set reach [expr {$row_height - $nwell_bottom}]

    # template strip under a VDD rail, measured from the rail
    set vdd_strip [list [expr {[lindex $tap_vdd 0] - $row_height}] [expr {[lindex $tap_vdd 1] - $row_height}]]

    for {set boundary 0} {$boundary <= $rows} {incr boundary} {
        set y [snap [expr {$boundary * $row_height}]]
        if {$boundary % 2 == 0} {

            # VSS piece: one ptap1 over the substrate halves on both sides, clipped to the cell
            set y1 [expr {max($y - $nwell_bottom + $tapcol_well_space, [lindex $tap_vss 0])}]
            set y2 [expr {min($y + $nwell_bottom - $tapcol_well_space, $height - [lindex $tap_vss 0])}]
            tapcol_tap psd $width $y1 $y2 $y $tap_vss
            set rail [rect $tapcol_gap [expr {$y - $half}] [expr {$width - $tapcol_gap}] [expr {$y + $half}]]
            paint_rect m1 $rail
            port_label VSS 2 metal1 $rail
        } else {

            # VDD piece: one ntap1 over both NWell halves, and a rail that meets the row rails
            set y1 [expr {$y - $reach + $tapcol_well_enclosure}]
            set y2 [expr {$y + $reach - $tapcol_well_enclosure}]
            paint_rect nwell [rect [expr {-$nwell_overhang}] [expr {$y - $reach}] \
                [expr {$width + $nwell_overhang}] [expr {$y + $reach}]]
            tapcol_tap nsd $width $y1 $y2 $y $vdd_strip
            set rail [rect 0 [expr {$y - $half}] $width [expr {$y + $half}]]
            paint_rect m1 $rail
            port_label VDD 1 metal1 $rail
        }
    }

    outline $width $height
    property LEFclass BLOCK
    return
}
