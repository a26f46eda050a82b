# Row placement and channel routing for zinc-rowguard blocks

if {[info commands zi::device_cell] eq ""} {
    source [file join [file dirname [info script]] devices.tcl]
}

namespace eval zi {
    # Wiring in um, from the kit's rules M1-M4 and V1-V3
    variable wire 0.2
    variable cut 0.19
    variable endcap 0.05
    variable column_pitch 0.42
    variable track_pitch 0.5
    variable track_margin 0.45
    variable track_space 0.25
    variable least_track 0.8
    variable spine_width 0.5
    variable rail_height 0.3
    variable edge 1.0
}

# Paint a cut of a via layer centred on x y, with its metal above and below
proc zi::via {layer x y} {
    variable wire
    set half [expr {$wire / 2.0}]
    paint_rect $layer [rect [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Paint a vertical wire centred on x from y1 to y2, with endcaps for vias at both ends
proc zi::vertical {layer x y1 y2} {
    variable wire
    variable cut
    variable endcap
    set half [expr {$wire / 2.0}]
    set reach [expr {$cut / 2.0 + $endcap}]
    paint_rect $layer [rect [expr {$x - $half}] [expr {min($y1, $y2) - $reach}] [expr {$x + $half}] [expr {max($y1, $y2) + $reach}]]
}

# Look up each device of the intent by name
proc zi::intent_devices {intent} {
    set found [dict create]
    foreach entry [dict get $intent devices] {
        set name [dict get $entry name]
        if {[dict exists $found $name]} {
            error "device $name is listed twice"
        }
        if {![dict exists $entry params]} {
            dict set entry params {}
        }
        dict set found $name $entry
    }
    return $found
}

# Plan the rows: each device's x, its footprint and terminals relative to its row
proc zi::plan_rows {devices floorplan} {
    variable edge
    variable spine_width
    set gap [expr {[dict exists $floorplan gap] ? [dict get $floorplan gap] : 0.6}]
    set orients [expr {[dict exists $floorplan orient] ? [dict get $floorplan orient] : {}}]
    set start [expr {$edge + $spine_width + $edge}]
    set rows {}
    set listed {}
    foreach names [dict get $floorplan rows] {
        set height 0
        set entries {}
        foreach name $names {
            if {![dict exists $devices $name]} {
                error "floorplan names $name, which the intent lacks"
            }
            lappend listed $name
            set entry [dict get $devices $name]
            set type [dict get $entry type]
            set facts [device_cell $type [device_params $type [dict get $entry params]]]
            lassign [dict get $facts footprint] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
            set orient [expr {[dict exists $orients $name] ? [dict get $orients $name] : 0}]
            lappend entries [dict create name $name type $type facts $facts orient $orient \
                width [expr {$x2 - $x1}] height [expr {$y2 - $y1}]]
        }
        set x $start
        set placed {}
        foreach entry $entries {
            dict set entry x [snap $x]
            dict set entry dy [snap [expr {($height - [dict get $entry height]) / 2.0}]]
            lappend placed $entry
            set x [expr {$x + [dict get $entry width] + $gap}]
        }
        lappend rows [dict create height [snap $height] devices $placed right [snap [expr {$x - $gap}]]]
    }
    set missing [lmap name [dict keys $devices] { expr {$name in $listed ? [continue] : $name} }]
    if {$missing ne {}} {
        error "floorplan places no row for $missing"
    }
    return $rows
}

# Gather every terminal with its net and channel; rows are placed at y 0 here
proc zi::plan_terminals {devices rows} {
    set terminals {}
    set row 0
    foreach plan $rows {
        foreach entry [dict get $plan devices] {
            set name [dict get $entry name]
            set where [placed [dict get $entry facts] [dict get $entry x] [dict get $entry dy] [dict get $entry orient]]
            set nets [dict get $devices $name nets]
            dict for {term port} [dict get $where terminals] {
                if {![dict exists $nets $term]} {
                    error "intent gives $name no net on terminal $term"
                }
                set channel [expr {[dict get $port side] eq "n" ? $row + 1 : $row}]
                lappend terminals [dict merge $port [dict create device $name terminal $term \
                    net [dict get $nets $term] row $row channel $channel]]
            }
            dict for {term net} $nets {
                if {$term eq "bn"} {
                    if {$net ne "VSS"} {
                        error "$name ties its substrate to $net; the substrate is VSS"
                    }
                } elseif {![dict exists $where terminals $term]} {
                    error "$name has no terminal $term in its layout"
                }
            }
        }
        incr row
    }
    return $terminals
}

# Pick an x for the Metal4 column of each net that reaches more than one channel
proc zi::plan_columns {terminals {reserved {}}} {
    variable track_pitch
    set channels [dict create]
    set xs [dict create]
    foreach terminal $terminals {
        set net [dict get $terminal net]
        if {$net eq "VSS"} { continue }
        dict lappend channels $net [dict get $terminal channel]
        dict lappend xs $net [lindex [dict get $terminal at] 0]
    }
    variable edge
    variable spine_width
    set least [expr {2 * $edge + $spine_width}]
    set columns [dict create]
    set taken $reserved
    dict for {net list} $channels {
        if {[llength [lsort -unique $list]] < 2} { continue }
        set values [dict get $xs $net]
        set x [snap [expr {round([tcl::mathop::+ {*}$values] / [llength $values] / 0.05) * 0.05}]]
        set step 0
        while {[crowded $x $taken] || $x < $least} {
            incr step
            set x [snap [expr {$x + ($step % 2 ? 1 : -1) * $step * $track_pitch}]]
        }
        lappend taken $x
        dict set columns $net $x
    }
    return $columns
}

proc zi::crowded {x taken} {
    variable track_pitch
    foreach other $taken {
        if {abs($other - $x) < $track_pitch - 1e-6} { return 1 }
    }
    return 0
}

# Give each net in a channel a Metal3 track by the left-edge algorithm.
# A net that comes down from the row above to an x near where another net
# comes up from below must lie on a higher track, so that the two ends of
# Metal2 never meet.
proc zi::assign_tracks {spans pins} {
    variable column_pitch
    variable track_space
    set below [dict create]
    dict for {net list} $pins {
        dict set below $net {}
    }
    dict for {upper list} $pins {
        foreach pin $list {
            lassign $pin x from
            if {$from ne "top"} { continue }
            dict for {lower others} $pins {
                if {$lower eq $upper} { continue }
                foreach other $others {
                    lassign $other ox ofrom
                    if {$ofrom eq "bottom" && abs($ox - $x) < $column_pitch} {
                        dict lappend below $upper $lower
                    }
                }
            }
        }
    }

    set tracks [dict create]
    set left [lsort -command [list zi::by_left $spans] [dict keys $spans]]
    set track 0
    while {[llength $left]} {
        set edge -1e9
        set rest {}
        foreach net $left {
            set ready 1
            foreach lower [dict get $below $net] {
                if {![dict exists $tracks $lower] || [dict get $tracks $lower] >= $track} {
                    set ready 0
                }
            }
            lassign [dict get $spans $net] x1 x2
            if {$ready && $x1 >= $edge + $track_space} {
                dict set tracks $net $track
                set edge $x2
            } else {
                lappend rest $net
            }
        }
        if {[llength $rest] == [llength $left]} {
            error "nets $rest need each other's tracks lower; move or mirror a device"
        }
        set left $rest
        incr track
    }
    return [list $tracks $track]
}

proc zi::by_left {spans a b} {
    return [expr {[lindex [dict get $spans $a] 0] < [lindex [dict get $spans $b] 0] ? -1 : 1}]
}

# Collect the spans and pins of each channel's nets, and give them tracks
proc zi::plan_channels {terminals columns count spine {outside {}}} {
    variable least_track
    variable cut
    variable endcap
    set reach [expr {$cut / 2.0 + $endcap}]
    set plans {}
    for {set channel 0} {$channel <= $count} {incr channel} {
        set spans [dict create]
        set pins [dict create]
        foreach terminal $terminals {
            if {[dict get $terminal channel] != $channel} { continue }
            set net [dict get $terminal net]
            set x [lindex [dict get $terminal at] 0]
            set from [expr {[dict get $terminal row] == $channel ? "top" : "bottom"}]
            dict lappend pins $net [list $x $from]
            dict lappend spans $net $x
        }
        dict for {net xs} $spans {
            if {[dict exists $columns $net]} {
                lappend xs [dict get $columns $net]
            }
            if {$net eq "VSS"} {
                lappend xs $spine
            }
            if {[dict exists $outside $net]} {
                lappend xs [dict get $outside $net]
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $reach}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $reach}]
            if {$x2 - $x1 < $least_track} {
                set x2 [expr {$x1 + $least_track}]
            }
            dict set spans $net [list [snap $x1] [snap $x2]]
        }
        lassign [assign_tracks $spans $pins] tracks used
        lappend plans [dict create spans $spans pins $pins tracks $tracks used $used]
    }
    return $plans
}

# Draw the substrate ties on each npn13G2's guard ring and the VSS rails through them
proc zi::draw_ties {name where} {
    set ring [dict get $where ring]
    if {$ring eq {}} { return {} }
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    set rails {}
    set index 0
    foreach y [list [expr {($oy1 + $iy1) / 2.0}] [expr {($oy2 + $iy2) / 2.0}]] {
        set contacts [rect [expr {$ox1 + 0.25}] [expr {$y - 0.08}] [expr {$ox2 - 0.25}] [expr {$y + 0.08}]]
        lassign $contacts cx1 cy1 cx2 cy2
        place_ptap1 ${name}_tie$index [expr {$cx2 - $cx1}] [expr {$cy2 - $cy1}] [expr {$cx1 - 0.07}] [expr {$cy1 - 0.07}]
        lappend rails [list [snap $y] [snap $ox2]]
        incr index
    }
    return $rails
}

# Draw a cell under a temporary name by running BODY in the caller, and put
# it in place of CELL only when BODY ends without an error. A failed build
# leaves an earlier CELL as it was.
proc zi::build_as {cell body} {
    setup
    set temporary ${cell}__building
    if {[cellname list exists $temporary] ne 0} {
        cellname delete $temporary
    }
    set previous [cellname list window]
    cellname create $temporary
    load $temporary
    box values 0 0 0 0
    if {[catch {uplevel 1 $body} message options]} {
        if {[cellname list exists $previous] ne 0 && $previous ne $temporary} {
            load $previous
        } else {
            load
        }
        cellname delete $temporary
        return -options $options $message
    }
    if {[cellname list exists $cell] ne 0} {
        cellname delete $cell
    }
    cellname rename $temporary $cell
    load $cell
}

# Build the block of an intent on a floorplan in a new Magic cell.
# floorplan: rows (bottom first, each a list of device names from the left),
# and optionally orient (name: 0, h, v or 180), gap (um between devices in a
# row) and channel (least um between rows).
proc zi::block {intent floorplan} {
    variable intents
    set cell [dict get $intent cell]
    build_as $cell {
        set result [block_cell_draw $intent $floorplan]
    }
    set intents($cell) $intent
    return [dict replace $result cell $cell]
}

# Draw the block of an intent into the edit cell
proc zi::block_cell_draw {intent floorplan} {
    variable spine_width
    variable edge
    variable wire
    set cell [dict get $intent cell]
    set devices [intent_devices $intent]
    set drawn [block_draw $devices $floorplan [dict get $intent ports]]
    foreach key {channels track_y placed_terminals spine spine_bottom spine_top columns right top placed} {
        set $key [dict get $drawn $key]
    }

    # Label the ports on their metal in this cell
    set classes [dict create]
    if {[dict exists $intent directions]} {
        foreach {direction names} [dict get $intent directions] {
            foreach name $names { dict set classes $name $direction }
        }
    }
    set number 0
    foreach name [dict get $intent ports] {
        incr number
        set longest ""
        if {$name eq "VSS"} {
            set reach 0
            foreach plan $channels ys $track_y {
                if {![dict exists $plan spans VSS]} { continue }
                lassign [dict get $plan spans VSS] x1 x2
                if {$x2 - $x1 > $reach} {
                    set reach [expr {$x2 - $x1}]
                    set ty [lindex [lsort -real $ys] [dict get $plan tracks VSS]]
                    set longest [rect $x1 [expr {$ty - $wire / 2.0}] $x2 [expr {$ty + $wire / 2.0}]]
                }
            }
        }

        # VSS takes its longest Metal3 track, so that the block's grid meets it above Metal1
        if {$name eq "VSS" && $longest ne ""} {
            set shape $longest
            set layer metal3
        } elseif {$name eq "VSS"} {
            set shape [rect [expr {$spine - $spine_width / 2.0}] $spine_bottom [expr {$spine + $spine_width / 2.0}] $spine_top]
            set layer metal1
        } else {
            set channel [lindex [lmap terminal $placed_terminals {
                expr {[dict get $terminal net] eq $name ? [dict get $terminal channel] : [continue]}
            }] 0]
            set plan [lindex $channels $channel]
            set ty [lindex [lsort -real [lindex $track_y $channel]] [dict get $plan tracks $name]]
            lassign [dict get $plan spans $name] x1 x2
            set shape [rect $x1 [expr {$ty - $wire / 2.0}] $x2 [expr {$ty + $wire / 2.0}]]
            set layer metal3
        }
        set class [expr {[dict exists $classes $name] ? [dict get $classes $name] : "inout"}]
        port_label $name $number $layer $shape $class
    }

    # Size the outline to a whole number of 3.78 um rows
    set width [snap [expr {$right + $edge}]]
    foreach x [dict values $columns] {
        set width [snap [expr {max($width, $x + $edge)}]]
    }
    set rows_high [expr {int(ceil($top / 3.78 - 1e-9))}]
    set height [snap [expr {$rows_high * 3.78}]]
    outline $width $height
    return [dict create cell $cell width $width height $height devices $placed channels $channels \
        columns $columns track_y $track_y terminals $placed_terminals]
}

# Place and route DEVICES on FLOORPLAN into the current cell, from its
# origin. PORTS must each reach a terminal, VSS aside. REACH extends the
# tracks of a net to an x where a wire from outside meets them, and no Metal4
# column is put at such an x.
proc zi::block_draw {devices floorplan ports {reach {}}} {
    variable track_pitch
    variable track_margin
    variable spine_width
    variable rail_height
    variable edge
    variable wire
    setup

    # Plan rows, terminals, columns and tracks
    set rows [plan_rows $devices $floorplan]
    set terminals [plan_terminals $devices $rows]
    set right [tcl::mathfunc::max {*}[lmap row $rows { dict get $row right }]]
    set spine [snap [expr {$edge + $spine_width / 2.0}]]
    set columns [plan_columns $terminals [dict values $reach]]
    set channels [plan_channels $terminals $columns [llength $rows] $spine $reach]
    foreach name $ports {
        if {$name ni [lmap terminal $terminals { dict get $terminal net }] && $name ne "VSS"} {
            error "port $name reaches no terminal"
        }
    }

    # Stack channels and rows from the bottom
    set least [expr {[dict exists $floorplan channel] ? [dict get $floorplan channel] : 2.0}]
    set y 0
    set bottoms {}
    set track_y {}
    set index 0
    foreach plan $channels {
        set used [dict get $plan used]
        set height [expr {max($least, 2 * $track_margin + max($used - 1, 0) * $track_pitch)}]
        lappend track_y [lmap track [lsort -integer [lsort -unique [dict values [dict get $plan tracks]]]] {
            snap [expr {$y + $track_margin + $track * $track_pitch}]
        }]
        set y [expr {$y + $height}]
        if {$index < [llength $rows]} {
            lappend bottoms [snap $y]
            set y [expr {$y + [dict get [lindex $rows $index] height]}]
        }
        incr index
    }
    set top [snap $y]

    # Place the devices and tie each npn13G2's ring to the substrate
    set placed [dict create]
    set rails {}
    foreach plan $rows base $bottoms {
        set row_rails [dict create]
        foreach entry [dict get $plan devices] {
            set name [dict get $entry name]
            set where [instance $name [dict get $entry facts] [dict get $entry x] \
                [expr {$base + [dict get $entry dy]}] [dict get $entry orient]]
            dict set placed $name $where
            foreach rail [draw_ties $name $where] {
                lassign $rail y x
                if {![dict exists $row_rails $y] || [dict get $row_rails $y] < $x} {
                    dict set row_rails $y $x
                }
            }
        }
        if {[dict size $row_rails] > 2} {
            error "npn13G2s in one row must share their vertical orientation"
        }
        dict for {y x} $row_rails {
            lappend rails [list $y $x]
        }
    }

    # Check that no rail crosses a device's Metal1 terminal
    foreach rail $rails {
        lassign $rail y x
        dict for {name where} $placed {
            dict for {term port} [dict get $where terminals] {
                if {[dict get $port layer] ne "m1"} { continue }
                lassign [dict get $port rect] px1 py1 px2 py2
                if {$py1 < $y + $rail_height / 2.0 + 0.18 && $py2 > $y - $rail_height / 2.0 - 0.18 && $px1 < $x} {
                    error "the VSS rail at y $y runs over terminal $term of $name"
                }
            }
        }
    }

    # Draw the VSS rails and the spine that joins them
    set spine_bottom $top
    set spine_top 0
    foreach rail $rails {
        lassign $rail y x
        paint_rect m1 [rect [expr {$spine - $spine_width / 2.0}] [expr {$y - $rail_height / 2.0}] $x [expr {$y + $rail_height / 2.0}]]
        set spine_bottom [expr {min($spine_bottom, $y - $rail_height / 2.0)}]
        set spine_top [expr {max($spine_top, $y + $rail_height / 2.0)}]
    }

    # Bring each terminal to Metal2 and run it to its track
    set placed_terminals {}
    foreach terminal $terminals {
        set where [dict get $placed [dict get $terminal device]]
        set port [dict get $where terminals [dict get $terminal terminal]]
        set channel [dict get $terminal channel]
        set plan [lindex $channels $channel]
        set net [dict get $terminal net]
        set track [dict get $plan tracks $net]
        set ty [lindex [lsort -real [lindex $track_y $channel]] $track]
        lassign [dict get $port at] x y
        lassign [dict get $port rect] rx1 ry1 rx2 ry2
        if {[dict get $port layer] eq "m1"} {
            paint_rect m1 [rect [expr {$x - 0.15}] [expr {min($y - 0.115, $ry2 - 0.1)}] [expr {$x + 0.15}] [expr {max($y + 0.115, $ry1 + 0.1)}]]
            vertical m2 $x $y $ty
            via via1 $x $y
        } else {
            # Start inside a Metal2 pad, so that the wire overlaps it
            set inside [expr {[dict get $port side] eq "n" ? $y - 0.2 : $y + 0.2}]
            vertical m2 $x $inside $ty
        }
        via via2 $x $ty
        lappend placed_terminals [dict merge $terminal [dict create track_y $ty]]
    }

    # Draw each channel's tracks, the VSS stacks at the spine and the Metal4 columns
    set ends [dict create]
    foreach plan $channels ys $track_y {
        set ys [lsort -real $ys]
        dict for {net span} [dict get $plan spans] {
            set ty [lindex $ys [dict get $plan tracks $net]]
            lassign $span x1 x2
            paint_rect m3 [rect $x1 [expr {$ty - $wire / 2.0}] $x2 [expr {$ty + $wire / 2.0}]]
            dict lappend ends $net $ty
            if {$net eq "VSS"} {
                paint_rect m2 [rect [expr {$spine - 0.2}] [expr {$ty - 0.2}] [expr {$spine + 0.2}] [expr {$ty + 0.2}]]
                via via1 $spine $ty
                via via2 $spine $ty
                set spine_bottom [expr {min($spine_bottom, $ty - 0.2)}]
                set spine_top [expr {max($spine_top, $ty + 0.2)}]
            }
            if {[dict exists $columns $net]} {
                via via3 [dict get $columns $net] $ty
            }
        }
    }
    dict for {net x} $columns {
        set ys [dict get $ends $net]
        vertical m4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
    if {$spine_top <= $spine_bottom} {
        error "VSS reaches no tie and no terminal"
    }
    paint_rect m1 [rect [expr {$spine - $spine_width / 2.0}] $spine_bottom [expr {$spine + $spine_width / 2.0}] $spine_top]

    return [dict create channels $channels track_y $track_y placed_terminals $placed_terminals \
                spine $spine spine_bottom $spine_bottom spine_top $spine_top columns $columns \
                right $right top $top placed $placed]
}

# Longest Metal3 track of NET in a drawn block, as x1 x2 y in the block's own um
proc zi::block_track {drawn net} {
    set best {}
    set reach -1
    foreach plan [dict get $drawn channels] ys [dict get $drawn track_y] {
        if {![dict exists $plan spans $net]} { continue }
        lassign [dict get $plan spans $net] x1 x2
        if {$x2 - $x1 > $reach} {
            set reach [expr {$x2 - $x1}]
            set best [list $x1 $x2 [lindex [lsort -real $ys] [dict get $plan tracks $net]]]
        }
    }
    if {$best eq {}} {
        error "the block has no track of net $net"
    }
    return $best
}

# Label a port on a shape, with its use for supplies
proc zi::port_label {name number layer shape {class inout}} {
    lassign $shape x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $number
    switch -- $name {
        VCC - VDD { port use power; port class inout }
        VSS     { port use ground; port class inout }
        default { port use signal; port class $class }
    }
}

# Fix the cell's outline, which becomes its prBoundary and its LEF size
proc zi::outline {width height} {
    box values 0um 0um ${width}um ${height}um
    set saved [units]
    units internal
    property FIXED_BBOX [box values]
    units {*}$saved
}

# Save the cell and the cells below it as .mag, and the whole as GDS, in a folder.
# Magic reports one kind of problem on every write, and any other stops the build:
# the npn13G2 cells are copied from the kit PCell's GDS, while Magic forms pSD
# afresh from its own layers wherever cells meet, and its pSD rule does not
# give the PCell's shape. There the copied pSD lies outside Magic's flat result
# ("parent and child disagree"), the written GDS keeps the PCell's pSD, and
# Magic adds its own pSD in the parent.
proc zi::write_block {cell folder} {
    file mkdir $folder
    set folder [file normalize $folder]
    load $cell
    set names [list $cell {*}[cellname list children $cell]]
    foreach name $names {
        cellname filepath $name $folder
    }
    writeall force {*}$names
    feedback clear
    gds write [file join $folder $cell.gds]
    set count [feedback count]
    set text ""
    if {$count > 0} {
        set saved [file join $folder $cell.feedback]
        file delete $saved
        feedback save $saved
        set text [read_text $saved]
        file delete $saved
    }
    feedback clear
    set other [gds_problems $cell $count $text]
    if {[llength $other]} {
        file delete [file join $folder $cell.gds]
        error "zi::write_block: gds write of $cell reported [llength $other] problems of another kind, first: [lindex $other 0]"
    }
    return $count
}

# Problems other than the known pSD note in the saved feedback TEXT of a GDS
# write of CELL, which Magic counted as COUNT
proc zi::gds_problems {cell count text} {
    set known "CIF error in cell $cell, layer PSD: parent and child disagree on CIF"
    set texts [regexp -all -inline -line {^feedback add "([^"]*)"} $text]
    if {[llength $texts] != 2 * $count} {
        return [list "$count problems counted, [expr {[llength $texts] / 2}] read from the saved feedback"]
    }
    set other {}
    foreach {line problem} $texts {
        if {$problem ne $known} { lappend other $problem }
    }
    return $other
}
