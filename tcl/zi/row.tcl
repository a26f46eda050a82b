# Row cell frame on the kit's template

# Paint the substrate and NWell tap strips of one row, with their cuts, from X1 to X2
proc zi::row_taps {x1 x2 {base 0}} {
    variable row_height
    variable tap_vss
    variable tap_vdd
    variable tap_cut
    variable tap_cut_pitch
    variable tap_cut_first
    foreach {strip diffusion contact} [list $tap_vss psd psc $tap_vdd nsd nsc] {
        lassign $strip bottom top
        paint_rect $diffusion [rect $x1 [expr {$base + $bottom}] $x2 [expr {$base + $top}]]
        set middle [expr {$base + ($bottom + $top) / 2.0}]
        for {set x [expr {$x1 + $tap_cut_first}]} {$x + $tap_cut <= $x2 + 1e-6} {set x [expr {$x + $tap_cut_pitch}]} {
            paint_rect $contact [rect $x [expr {$middle - $tap_cut / 2.0}] [expr {$x + $tap_cut}] [expr {$middle + $tap_cut / 2.0}]]
        }
    }
}

# pSD rectangles of the template for a cell WIDTH wide and ROWS high, in um, for
# MASKHINTS_PSD, since Magic forms pSD from its own types and would not reach
# past the cell's edges as the kit's cells do
proc zi::row_psd_hints {width rows} {
    variable row_height
    variable psd_tap_bottom
    variable psd_tap_top
    variable psd_pmos_bottom
    variable psd_pmos_top
    variable psd_overhang
    set values {}
    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$row * $row_height}]
        foreach {bottom top} [list $psd_tap_bottom $psd_tap_top $psd_pmos_bottom $psd_pmos_top] {
            foreach value [list [expr {-$psd_overhang}] [expr {$base + $bottom}] \
                               [expr {$width + $psd_overhang}] [expr {$base + $top}]] {
                lappend values [snap $value]
            }
        }
    }
    return $values
}

# Draw the frame of a row cell SITES wide into the edit cell: Metal1 rails on
# y = 0 and y = row height, both well taps under them, NWell over the upper
# half and the template's pSD, and the VDD and VSS ports on the rails
proc zi::row_frame {sites} {
    variable row_height
    variable site_width
    variable rail_width
    variable nwell_bottom
    variable nwell_top
    variable nwell_overhang
    set width [snap [expr {$sites * $site_width}]]
    set half [expr {$rail_width / 2.0}]

    # rails and taps
    paint_rect m1 [rect 0 [expr {-$half}] $width $half]
    paint_rect m1 [rect 0 [expr {$row_height - $half}] $width [expr {$row_height + $half}]]
    row_taps 0 $width

    # NWell over the PMOS half and the VDD tap
    paint_rect nwell [rect [expr {-$nwell_overhang}] $nwell_bottom [expr {$width + $nwell_overhang}] $nwell_top]
    property MASKHINTS_PSD {*}[row_psd_hints $width 1]

    # ports on the rails
    port_label VDD 1 metal1 [rect 0 [expr {$row_height - $half}] $width [expr {$row_height + $half}]]
    port_label VSS 2 metal1 [rect 0 [expr {-$half}] $width $half]
    return $width
}

# Outline and LEF properties of a row cell
proc zi::row_outline {width class} {
    variable row_height
    outline $width $row_height
    property LEFclass $class
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
}
