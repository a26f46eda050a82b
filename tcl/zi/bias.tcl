# Bias cell intent

namespace eval zi {
    variable bias_arguments {
        -unit {10u 5u 10u number "current of each core branch and of one mirror unit; IBK takes whole units, and below 5 uA the resistor passes 20 rppd segments at Nx = 10"}
        -nx   {8 2 10 int "Nx of the kit's npn13G2 beside the Nx = 1 diode; at 2 the VBE difference is only 18 mV"}
    }

    # Thick-oxide PMOS unit of every mirror leg, and the NMOS pair of the core
    variable bias_pmos {6.0 2.0}
    variable bias_nmos {4.0 4.0}

    # The NMOS pair carries equal currents at unequal drain voltages, and the
    # VGS difference adds to the VBE difference. R is raised by this factor,
    # fitted to ngspice at tt with zi_cmp_ms as the load.
    variable bias_fit 1.046
}

# Intent of zi_cmp_bias from the arguments of COMMAND, the command that the user typed
proc zi::bias_intent_of {command arguments} {
    variable bias_arguments
    variable bias_pmos
    variable bias_nmos
    variable bias_fit
    variable vt
    set values [zi::parse_args $command $bias_arguments $arguments]
    set unit [dict get $values unit]
    set nx [dict get $values nx]

    # outputs in whole mirror units of the comparator's currents
    set currents [dict get [zi::library_intent_by zi::cmp zi_cmp_ms] currents]
    foreach pin {IBT IBK} {
        set units [expr {[dict get $currents $pin] / $unit}]
        if {abs($units - round($units)) > 1e-6 || round($units) < 1} {
            error "$command: argument -unit [format %g [expr {$unit * 1e6}]]u does not divide $pin's [format %g [expr {[dict get $currents $pin] * 1e6}]] uA into whole mirror units"
        }
        set count($pin) [expr {int(round($units))}]
    }
    lassign $bias_pmos pw pl
    lassign $bias_nmos nw nl

    # core, a VBE difference across R
    lappend devices [zi::mos MP1 sg13_hv_pmos n1 pg VCC VCC $pw $pl 1 core b]
    lappend devices [zi::mos MP2 sg13_hv_pmos pg pg VCC VCC $pw $pl 1 core b]
    lappend devices [zi::mos MN1 sg13_hv_nmos n1 n1 e1 VSS $nw $nl 1 core b]
    lappend devices [zi::mos MN2 sg13_hv_nmos pg n1 r2 VSS $nw $nl 1 core b]
    lappend devices [zi::npn Q1 bias b e1 e1 VSS 1]
    lappend devices [zi::npn Q2 bias b e2 e2 VSS $nx]
    set ohms [expr {$bias_fit * $vt * log($nx) / $unit}]
    zi::from_arguments $command {-unit -nx} {
        lappend devices {*}[zi::rppd R bias b r2 e2 $ohms 1.0]
    }

    # outputs, one finger for each unit
    foreach pin {IBT IBK} {
        set fingers $count($pin)
        lappend devices [zi::mos MP$pin sg13_hv_pmos $pin pg VCC VCC [expr {$pw * $fingers}] $pl $fingers output b]
    }

    # Start-up: MS injects into n1 while st is low. Once the core runs, the
    # sense leg MPS outruns the weak pull-down MW, st rises to VCC and MS is off.
    # A 1 us VCC ramp couples pg up through the gates of the PMOS mirror. MS
    # must start the core against it while VCC rises, because the comparator's
    # cascode bases hang on IBT and its collectors follow VCC.
    lappend devices [zi::mos MPS sg13_hv_pmos st pg VCC VCC [expr {2 * $pw}] $pl 2 startup b]
    lappend devices [zi::mos MW sg13_hv_nmos st VCC VSS VSS 0.3 20.0 1 startup b]
    lappend devices [zi::mos MS sg13_hv_pmos n1 st VCC VCC 2.0 1.0 1 startup b]

    # A second path, two diodes from pg to n1, conducts only while pg stands
    # more than two VBE above n1 with the core off; in operation pg is within
    # 0.35 V of n1. ngspice finds the operating point of this cell feeding
    # zi_cmp_ms at 125 C only with this path in place.
    lappend devices [zi::npn QS1 startup b pg pg s1 1]
    lappend devices [zi::npn QS2 startup b s1 s1 n1 1]

    return [dict create \
        cell zi_cmp_bias \
        ports {IBT IBK VCC VSS} \
        currents $currents \
        supplies {VCC VSS} \
        directions {output {IBT IBK} inout {VCC VSS}} \
        values [dict replace $values ohms $ohms] \
        devices $devices]
}

proc zi::bias_intent {args} {
    return [zi::bias_intent_of zi::bias_intent $args]
}

# Bias cell layout

namespace eval zi {
    # Rows from the bottom by device name, a resistor string in its name's
    # place; the core's matched pairs are mirror images
    variable bias_rows {
        {Q1 Q2 QS1 QS2}
        {R MN1 MN2}
        {MW MS}
        {MP1 MP2 MPS MPIBK}
        {MPIBT}
    }
    variable bias_orient {MN2 h MP2 h}

    # Least distance in um from the drawn rows to the pins above them
    variable bias_pin_clearance 1.5
}

# Floorplan of the bias devices
proc zi::bias_floorplan {devices} {
    variable bias_rows
    variable bias_orient
    set names [dict keys $devices]
    set rows {}
    foreach row $bias_rows {
        set kept {}
        foreach base $row {
            foreach name $names {
                if {$name eq $base || [regexp "^${base}_\[0-9\]+\$" $name]} {
                    lappend kept $name
                }
            }
        }
        lappend rows $kept
    }
    return [dict create rows $rows orient $bias_orient gap 0.8]
}

# Rectangle of the label of PIN in the Magic cell CELL, in um
proc zi::label_rect {cell pin} {
    set edit [cellname list window]
    load $cell
    select top cell
    if {[catch {findlabel $pin} message]} {
        load $edit
        error "zi::label_rect: $cell has no label $pin"
    }
    set saved [units]
    units microns
    set rect [box values]
    units {*}$saved
    load $edit
    return [lmap value $rect { snap [string trimright $value um] }]
}

# Build zi_cmp_bias, its IBT and IBK pins on its east edge at the heights of
# zi_cmp_ms's own, so that it abuts the comparator's west edge a whole number
# of rows above the comparator's bottom
proc zi::bias {args} {
    variable intents
    set intent [zi::bias_intent_of zi::bias $args]
    set cell [dict get $intent cell]

    # build the comparator first where this session has not
    set served zi_cmp_ms
    if {[cellname list exists $served] eq 0} {
        puts "zi::bias: building $served, whose pins zi_cmp_bias meets"
        {*}[dict get [library_calls] $served]
    }
    set pins [dict create]
    foreach pin {IBT IBK} {
        dict set pins $pin [label_rect $served $pin]
    }

    build_as $cell {
        bias_draw $intent $pins
    }
    set intents($cell) $intent
    return $cell
}

# Draw the bias cell of INTENT into the edit cell; PINS gives the rectangle
# of each output pin of the comparator that it serves, in the comparator's um
proc zi::bias_draw {intent pins} {
    variable bias_pin_clearance
    variable wire
    variable edge
    variable track_pitch
    set devices [intent_devices $intent]
    set floorplan [bias_floorplan $devices]

    # Reserve two Metal4 columns east of the rows, where the outputs leave
    set rows [plan_rows $devices $floorplan]
    set right [tcl::mathfunc::max {*}[lmap row $rows { dict get $row right }]]
    set reach [dict create IBT [snap [expr {$right + 0.6}]] IBK [snap [expr {$right + 0.6 + $track_pitch * 2}]]]
    set drawn [block_draw $devices $floorplan [dict get $intent ports] $reach]
    set top [dict get $drawn top]

    # Sit the cell whole rows above the comparator's bottom, with the pins above the rows
    set lowest [tcl::mathfunc::min {*}[lmap pin [dict keys $pins] { lindex [dict get $pins $pin] 1 }]]
    set offset [expr {int(floor(($lowest - $top - $bias_pin_clearance) / 3.78))}]
    if {$offset < 0} {
        error "zi::bias: the rows reach [format %.2f $top] um, above the comparator's lowest bias pin at [format %.2f $lowest] um"
    }
    set base [expr {$offset * 3.78}]

    # Run each output up its column and east to the edge on Metal3
    set highest 0
    set width [snap [expr {[dict get $reach IBK] + $edge + 1.0}]]
    foreach x [dict values [dict get $drawn columns]] {
        set width [snap [expr {max($width, $x + $edge)}]]
    }
    set straps [dict create]
    foreach pin {IBT IBK} {
        lassign [dict get $pins $pin] -> y1 -> y2
        set y [snap [expr {($y1 + $y2) / 2.0 - $base}]]
        set x [dict get $reach $pin]
        lassign [block_track $drawn $pin] -> -> track_y
        vertical m4 $x $track_y $y
        via via3 $x $track_y
        via via3 $x $y
        dict set straps $pin [rect [expr {$x - 0.145}] [expr {$y - $wire / 2.0}] $width [expr {$y + $wire / 2.0}]]
        paint_rect m3 [dict get $straps $pin]
        set highest [expr {max($highest, $y)}]
    }

    # Label the ports: outputs on their straps, supplies on their longest tracks
    set number 0
    foreach name [dict get $intent ports] {
        incr number
        if {[dict exists $straps $name]} {
            port_label $name $number metal3 [dict get $straps $name] output
        } else {
            lassign [block_track $drawn $name] x1 x2 y
            port_label $name $number metal3 [rect $x1 [expr {$y - $wire / 2.0}] $x2 [expr {$y + $wire / 2.0}]]
        }
    }

    set height [snap [expr {ceil(($highest + $bias_pin_clearance) / 3.78 - 1e-9) * 3.78}]]
    outline $width $height
    property LEFclass BLOCK
    return [dict create offset $offset width $width height $height]
}
