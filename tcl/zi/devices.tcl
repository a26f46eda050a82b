# Device records and placement

namespace eval zi {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable build [file join $root build]
    variable cells [dict create]
    variable resistors [dict create]
    variable transistors [dict create]
    variable ready 0

    # rppd typical sheet and head resistance, fitted to ngspice at 27 C
    variable rppd_sheet 260.0
    variable rppd_head 70e-6
    variable rppd_longest 4.5
    variable rppd_pieces 20
    variable vt 0.02585

    # Nx range of the kit's npn13G2 PCell
    variable npn_nx {1 10}
}

# Length in um of an rppd of OHMS at width W um
proc zi::rppd_length {ohms w} {
    variable rppd_sheet
    variable rppd_head
    set body [expr {$ohms - $rppd_head / ($w * 1e-6)}]
    if {$body <= 0} {
        error "zi::rppd_length: $ohms ohm is below the head resistance at w = $w um"
    }
    set l [expr {$body * ($w + 0.006) / $rppd_sheet}]
    if {$l < 0.5} {
        error "zi::rppd_length: $ohms ohm needs l = [format %.3f $l] um at w = $w um, below 0.5 um"
    }
    return [expr {round($l * 100) / 100.0}]
}

# Emitter resistor of a mirror output at CURRENT from a reference at REFERENCE
#   Both devices see the same base line, so the output's resistor takes the drop
#   of the reference's resistor less the VBE step from the current densities.
proc zi::mirror_ohms {drop reference ref_nx current nx} {
    variable vt
    set step [expr {$vt * log(($current / $nx) / ($reference / $ref_nx))}]
    return [expr {($drop - $step) / $current}]
}

proc zi::npn {name group stage c b e nx} {
    return [dict create name $name type npn13G2 nets [dict create c $c b $b e $e bn VSS] \
                params [dict create Nx $nx] group $group stage $stage]
}

# Narrowest width from W up, in 0.5 um steps, at which an rppd of OHMS is at
# least LEAST um long; low values are widened rather than drawn below the
# generator's 0.5 um
proc zi::rppd_width {ohms w {least 0.5}} {
    for {set step 0} {$step < 16} {incr step} {
        set width [expr {$w + 0.5 * $step}]
        if {![catch {zi::rppd_length $ohms $width} l] && $l >= $least} {
            return $width
        }
    }
    error "zi::rppd_width: $ohms ohm has no width up to [expr {$w + 7.5}] um with l of at least $least um"
}

# One rppd, or a series string of equal segments where it would be longer than
# fits between the VSS rails of an npn13G2 row. W is the least width.
proc zi::rppd {name group stage a b ohms w {least 0.5}} {
    variable rppd_longest
    variable rppd_pieces
    if {[catch {zi::rppd_length $ohms $w} l] || $l < $least} {
        set w [zi::rppd_width $ohms $w $least]
    }
    set pieces 1
    while {[zi::rppd_length [expr {$ohms / $pieces}] $w] > $rppd_longest} {
        incr pieces
        if {$pieces > $rppd_pieces} {
            error "zi::rppd: $name of [format %.4g $ohms] ohm needs more than $rppd_pieces segments"
        }
    }
    if {$pieces == 1} {
        return [list [dict create name $name type rppd nets [dict create 1 $a 2 $b bn VSS] \
                    params [dict create w $w l [zi::rppd_length $ohms $w]] group $group stage $stage]]
    }
    set l [zi::rppd_length [expr {$ohms / $pieces}] $w]
    set devices {}
    set from $a
    for {set piece 1} {$piece <= $pieces} {incr piece} {
        set to [expr {$piece == $pieces ? $b : "[string tolower $name]_$piece"}]
        lappend devices [dict create name ${name}_$piece type rppd nets [dict create 1 $from 2 $to bn VSS] \
                             params [dict create w $w l $l] group $group stage $stage]
        set from $to
    }
    return $devices
}

# A square cap_cmim of C farad, from the kit's 1.5 fF/um2 and 0.19 fF/um
proc zi::cmim {name group stage top bottom farad} {
    set side [expr {(-4 * 0.19 + sqrt(16 * 0.19 * 0.19 + 4 * 1.5 * $farad * 1e15)) / (2 * 1.5)}]
    set side [expr {max(2.0, round($side * 20) / 20.0)}]
    return [dict create name $name type cap_cmim nets [dict create 1 $top 2 $bottom] \
                params [dict create w $side l $side] group $group stage $stage]
}

proc zi::mos {name type d g s b w l {ng 1} {group cmos} {stage o}} {
    return [dict create name $name type $type nets [dict create d $d g $g s $s b $b] \
                params [dict create w $w l $l ng $ng] group $group stage $stage]
}

# Set up Magic for reproducible device cells
proc zi::setup {} {
    variable ready
    if {$ready} { return }

    # Fix the seed, since the kit's magicrc seeds device cell names from the clock
    random seed 1
    drc off
    units microns
    gds readonly true
    gds rescale false
    gds datestamp 0
    set ready 1
}

# Round to the 5 nm grid
proc zi::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Write a size for a cell name, as 1p35 for 1.35 um
proc zi::size_word {value} {
    return [string map {. p} [format %g [snap $value]]]
}

# Order and snap the corners of a rectangle
proc zi::rect {x1 y1 x2 y2} {
    return [list [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
                [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]]
}

# Paint one layer over a rectangle in um
proc zi::paint_rect {layer rect} {
    lassign $rect x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Read a GDS file as a read-only cell, once
proc zi::read_gds {path name} {
    if {[cellname list exists $name] ne 0} { return }
    if {![file exists $path]} {
        error "$path is missing; run klayout/npn13g2.py first"
    }
    gds read $path
    if {[cellname list exists $name] eq 0} {
        error "$path holds no cell $name"
    }
}

# Turn a side (n or s) by an orientation
proc zi::turn_side {side orient} {
    if {$orient in {v 180}} {
        return [dict get {n s s n} $side]
    }
    return $side
}

# Map a point of a cell placed with its origin at px py
proc zi::map_point {orient px py x y} {
    switch -- $orient {
        0   { return [list [expr {$px + $x}] [expr {$py + $y}]] }
        h   { return [list [expr {$px - $x}] [expr {$py + $y}]] }
        v   { return [list [expr {$px + $x}] [expr {$py - $y}]] }
        180 { return [list [expr {$px - $x}] [expr {$py - $y}]] }
        default { error "orientation $orient is not one of 0 h v 180" }
    }
}

proc zi::map_rect {orient px py rect} {
    lassign $rect x1 y1 x2 y2
    lassign [map_point $orient $px $py $x1 $y1] ax ay
    lassign [map_point $orient $px $py $x2 $y2] bx by
    return [rect $ax $ay $bx $by]
}

# Find the origin that puts the footprint's lower left corner at x y
proc zi::origin {footprint orient x y} {
    lassign $footprint x1 y1 x2 y2
    set px [expr {$orient in {h 180} ? $x + $x2 : $x - $x1}]
    set py [expr {$orient in {v 180} ? $y + $y2 : $y - $y1}]
    return [list [snap $px] [snap $py]]
}

# Build or look up the cell of one device; its facts are in the cell's own um
proc zi::device_cell {type params} {
    variable cells
    setup
    set key [list $type $params]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }

    # Return to the edit cell afterwards, since reading GDS and drawing move away from it
    set edit [cellname list window]
    switch -- [string tolower $type] {
        npn13g2 { set facts [npn13g2_cell [dict get $params Nx]] }
        rppd    { set facts [rppd_cell [dict get $params w] [dict get $params l]] }
        ptap1   { set facts [ptap1_cell [dict get $params w] [dict get $params h]] }
        sg13_lv_nmos - sg13_lv_pmos - sg13_hv_nmos - sg13_hv_pmos {
            set facts [mos_cell [string tolower $type] [dict get $params w] [dict get $params l] [dict get $params ng]]
        }
        default { error "no layout procedure for device type $type" }
    }
    if {$edit ne [cellname list window]} { load $edit }
    dict set cells $key $facts
    return $facts
}

# The npn13G2 comes from the kit's KLayout PCell, which klayout/npn13g2.py writes.
# Magic's own generator draws a device that the kit's deck refuses.
proc zi::npn13g2_cell {nx} {
    variable build
    set name npn13g2_nx$nx
    set path [file join $build npn13g2 $name.gds]
    read_gds $path $name
    set handle [open [file join $build npn13g2 $name.tcl]]
    set table [read $handle]
    close $handle

    # Take C north and B and E south; E leaves at the first emitter, B at the bar's far end
    set terminals [dict get $table terminals]
    set first [lindex [dict get $table emitters] 0]
    foreach pin {C B E} {
        set $pin [lindex [dict get $terminals $pin] 1]
    }
    lassign $C cx1 cy1 cx2 cy2
    lassign $B bx1 by1 bx2 by2
    lassign $E ex1 ey1 ex2 ey2
    set ports [dict create \
        c [dict create layer m1 rect $C side n at [list $first [expr {($cy1 + $cy2) / 2.0}]]] \
        b [dict create layer m1 rect $B side s at [list [expr {$bx2 - 0.2}] [expr {$by1 - 0.35}]]] \
        e [dict create layer m2 rect $E side s at [list $first $ey1]]]
    return [dict create cell $name footprint [dict get $table footprint] terminals $ports ring [dict get $table ring]]
}

# The rppd is drawn by Magic's generator, then written out and read back as a
# read-only cell with EXTBlock added, because Magic's GDS lacks it and without it
# neither the deck nor Magic's own extraction sees a resistor.
proc zi::rppd_cell {w l} {
    variable build
    set name "zi_rppd_w[size_word $w]_l[size_word $l]"
    set folder [file join $build rppd]
    set path [file join $folder $name.gds]
    variable resistors
    if {![dict exists $resistors $name]} {
        file mkdir $folder

        # Draw with bar contacts off (CntB.h1) and no guard ring
        set drawn [magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 bar 0 guard 0 doports 0]
        load $drawn
        gds write [file join $folder $name.raw.gds]

        # Add EXTBlock over the resistor's poly and rename the cell
        set shapes [exec python3 -c {
import sys
import klayout.db as db
source, target, drawn, name = sys.argv[1:5]
layout = db.Layout()
layout.read(source)
cell = layout.cell(drawn)
poly = db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
body = db.Region(cell.begin_shapes_rec(layout.layer(128, 0)))
cell.shapes(layout.layer(111, 0)).insert((poly.interacting(body) + body).merged().sized(180))
cell.name = name
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
cell.write(target, options)
def um(box):
    return " ".join(f"{value * layout.dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))
print("footprint {" + um(cell.bbox()) + "}")
pads = sorted(db.Region(cell.begin_shapes_rec(layout.layer(10, 0))).merged().each(), key=lambda pad: -pad.bbox().center().y)
print("pads {" + " ".join("{" + um(pad.bbox()) + "}" for pad in pads) + "}")
} [file join $folder $name.raw.gds] $path $drawn $name]
        read_gds $path $name
        dict set resistors $name $shapes
    }

    # Take terminal 1 from the north pad and 2 from the south one, both on Metal2
    set shapes [dict get $resistors $name]
    lassign [dict get $shapes pads] top bottom
    set ports [dict create \
        1 [dict create layer m2 rect $top side n at [list [expr {([lindex $top 0] + [lindex $top 2]) / 2.0}] [lindex $top 3]]] \
        2 [dict create layer m2 rect $bottom side s at [list [expr {([lindex $bottom 0] + [lindex $bottom 2]) / 2.0}] [lindex $bottom 1]]]]
    set footprint [dict get $shapes footprint]
    return [dict create cell $name footprint $footprint terminals $ports ring {}]
}

# A substrate tie: contacts over w x h, pSD Activ and Metal1 round them
proc zi::ptap1_cell {w h} {
    set name "zi_ptap1_w[size_word $w]_h[size_word $h]"
    if {[cellname list exists $name] eq 0} {
        cellname create $name
        load $name
        paint_rect psc [rect 0 0 $w $h]
        paint_rect psd [rect -0.07 -0.07 [expr {$w + 0.07}] [expr {$h + 0.07}]]
        paint_rect m1 [rect -0.07 -0.07 [expr {$w + 0.07}] [expr {$h + 0.07}]]
    }
    set metal [rect -0.07 -0.07 [expr {$w + 0.07}] [expr {$h + 0.07}]]
    set ports [dict create t [dict create layer m1 rect $metal side n at [list [expr {$w / 2.0}] [expr {$h / 2.0}]]]]
    return [dict create cell $name footprint $metal terminals $ports ring {}]
}

# Measure a generated MOS in its own um: diffusion, contact columns, gate pad and NWell
proc zi::mos_shapes {path drawn} {
    return [exec python3 -c {
import sys
import klayout.db as db
path, drawn = sys.argv[1:3]
layout = db.Layout()
layout.read(path)
cell = layout.cell(drawn)
def region(layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(layer, 0))).merged()
def um(box):
    return " ".join(f"{value * layout.dbu:.3f}" for value in (box.left, box.bottom, box.right, box.top))
active, metal, cuts, nwell = region(1), region(8), region(6), region(31)
columns = metal.interacting(cuts & active)
pads = metal.interacting(cuts - active)
print("active {" + um(active.bbox()) + "}")
print("columns {" + " ".join("{" + um(shape.bbox()) + "}" for shape in sorted(columns.each(), key=lambda shape: shape.bbox().left)) + "}")
print("gate {" + um(pads.bbox()) + "}")
print("nwell {" + (um(nwell.bbox()) if not nwell.is_empty() else "") + "}")
print("bbox {" + um(cell.bbox()) + "}")
} $path $drawn]
}

# Grow a bounding box to hold a rectangle
proc zi::bound {box rect} {
    if {$box eq {}} { return $rect }
    lassign $box x1 y1 x2 y2
    lassign $rect a1 b1 a2 b2
    return [list [expr {min($x1, $a1)}] [expr {min($y1, $b1)}] [expr {max($x2, $a2)}] [expr {max($y2, $b2)}]]
}

# Build a MOS from Magic's generator, with straps and its body tie.
# w is the total width, as in the kit's netlists, drawn as ng fingers of w/ng.
# The generator's cell is flattened into one named by its size, so that names
# never depend on the random state of the kit's gencell naming.
proc zi::mos_cell {type w l ng} {
    variable build
    variable transistors
    set kind [expr {[string match *pmos $type] ? "pmos" : "nmos"}]
    set oxide [expr {[string match sg13_hv_* $type] ? "hv" : ""}]
    set finger [expr {double($w) / $ng}]
    if {abs([snap $finger] - $finger) > 1e-9 || $finger < 0.3} {
        error "$type w $w ng $ng gives fingers of $finger um, which must be on the 5 nm grid and at least 0.3 um"
    }
    set name "zi_${oxide}${kind}_w[size_word $w]_l[size_word $l]_ng$ng"
    if {[dict exists $transistors $name]} {
        return [dict get $transistors $name]
    }

    # Draw the fingers with the gate contacts on top and no vias or guard ring
    set folder [file join $build mos]
    file mkdir $folder
    set drawn [magic::gencell_makecell sg13g2::$type w [snap $finger] l $l m 1 nf $ng \
        guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1 doports 0]
    load $drawn
    set raw [file join $folder $name.raw.gds]
    gds write $raw
    set shapes [mos_shapes $raw $drawn]
    flatten $name
    cellname delete $drawn
    load $name

    set active [dict get $shapes active]
    set columns [dict get $shapes columns]
    lassign $active ax1 ay1 ax2 ay2
    lassign [lindex $columns 0] -> bottom -> top
    set box [dict get $shapes bbox]

    # Lengthen short contact columns downwards to meet M1.d, so that a via fits them too
    set bottom [expr {min($bottom, $top - 0.36)}]
    set columns [lmap column $columns {
        lassign $column x1 -> x2
        paint_rect m1 [rect $x1 $bottom $x2 $top]
        set box [bound $box [rect $x1 $bottom $x2 $top]]
        rect $x1 $bottom $x2 $top
    }]
    set middle [snap [expr {($bottom + $top) / 2.0}]]

    # Raise the gate pad, so that its via and Metal2 clear the columns and the source strap
    lassign [dict get $shapes gate] gx1 gy1 gx2 gy2
    set gate [rect $gx1 $gy1 $gx2 [expr {$gy1 + 0.35}]]
    paint_rect m1 $gate
    set box [bound $box $gate]
    set ports [dict create g [dict create layer m1 rect $gate side n \
        at [list [snap [expr {($gx1 + $gx2) / 2.0}]] [snap [expr {$gy1 + 0.2}]]]]]

    # Drains are the even columns and sources the odd ones
    set drains {}
    set sources {}
    set index 0
    foreach column $columns {
        if {$index % 2} { lappend sources $column } else { lappend drains $column }
        incr index
    }

    # Join several drains with a Metal1 strap below the diffusion
    lassign [lindex $drains 0] dx1 -> dx2
    set dx [expr {($dx1 + $dx2) / 2.0}]
    if {[llength $drains] == 1} {
        dict set ports d [dict create layer m1 rect [lindex $drains 0] side s at [list [snap $dx] $middle]]
    } else {
        set strap_top [expr {$bottom - 0.25}]
        foreach column $drains {
            lassign $column cx1 -> cx2
            paint_rect m1 [rect $cx1 [expr {$strap_top - 0.2}] $cx2 $bottom]
        }
        set strap [rect $dx1 [expr {$strap_top - 0.2}] [lindex $drains end 2] $strap_top]
        paint_rect m1 $strap
        set box [bound $box $strap]
        dict set ports d [dict create layer m1 rect $strap side s at [list [snap $dx] [snap [expr {$strap_top - 0.1}]]]]
    }

    # Join several sources with a Metal2 strap across the middle of the columns
    lassign [lindex $sources 0] sx1 -> sx2
    set sx [expr {($sx1 + $sx2) / 2.0}]
    if {[llength $sources] == 1} {
        dict set ports s [dict create layer m1 rect [lindex $sources 0] side s at [list [snap $sx] $middle]]
    } else {
        foreach column $sources {
            lassign $column cx1 -> cx2
            set x [expr {($cx1 + $cx2) / 2.0}]
            paint_rect via1 [rect [expr {$x - 0.1}] [expr {$middle - 0.1}] [expr {$x + 0.1}] [expr {$middle + 0.1}]]
        }
        lassign [lindex $sources end] cx1 -> cx2
        set strap [rect [expr {$sx - 0.15}] [expr {$middle - 0.1}] [expr {($cx1 + $cx2) / 2.0 + 0.15}] [expr {$middle + 0.1}]]
        paint_rect m2 $strap

        # The router runs Metal2 0.345 um past this point, which must end at the strap's top
        dict set ports s [dict create layer m2 rect $strap side s at [list [snap $sx] [snap [expr {$middle - 0.245}]]]]
    }

    # Tie the body east of the diffusion; its pad is large enough for pSD.k.
    # A PMOS wider than LU.a allows from one tie gets a second tie west.
    set tx [expr {$ax2 + 0.25 + 0.15}]
    set ty [expr {($ay1 + $ay2) / 2.0}]
    set half [expr {max($ay2 - $ay1 - 0.14, 0.5) / 2.0}]
    set ties [list $tx]
    if {$kind eq "pmos" && $ax2 - $ax1 > 15.0} {
        lappend ties [expr {$ax1 - 0.25 - 0.15}]
    }
    set contact [expr {$kind eq "pmos" ? "nsc" : "psc"}]
    set implant [expr {$kind eq "pmos" ? "nsd" : "psd"}]
    set pads {}
    foreach x $ties {
        set cuts [rect [expr {$x - 0.08}] [expr {$ty - $half}] [expr {$x + 0.08}] [expr {$ty + $half}]]
        lassign $cuts cx1 cy1 cx2 cy2
        set pad [rect [expr {$cx1 - 0.07}] [expr {$cy1 - 0.07}] [expr {$cx2 + 0.07}] [expr {$cy2 + 0.07}]]
        paint_rect $oxide$contact $cuts
        paint_rect $oxide$implant $pad
        paint_rect m1 $pad
        set box [bound $box [rect [expr {[lindex $pad 0] - 0.03}] [expr {[lindex $pad 1] - 0.03}] \
            [expr {[lindex $pad 2] + 0.03}] [expr {[lindex $pad 3] + 0.03}]]]
        lappend pads $pad
    }
    set pad [lindex $pads 0]
    dict set ports b [dict create layer m1 rect $pad side n at [list [snap $tx] [snap [expr {[lindex $pad 3] - 0.115}]]]]

    # Cover the PMOS and its ties with one NWell and keep other devices 0.6 um
    # beyond it, so that any gap between devices clears NW.b1 (1.8 um). A tie
    # inside thick oxide needs twice the enclosure (NW.e1).
    if {$kind eq "pmos"} {
        set margin [expr {$oxide eq "hv" ? 0.62 : 0.31}]
        set well [dict get $shapes nwell]
        foreach pad $pads {
            lassign $pad px1 py1 px2 py2
            set well [bound $well [rect [expr {$px1 - $margin}] [expr {$py1 - $margin}] [expr {$px2 + $margin}] [expr {$py2 + $margin}]]]
        }
        paint_rect nwell $well
        lassign [bound $box $well] x1 y1 x2 y2
        set box [list [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]]
    }

    set facts [dict create cell $name footprint [rect {*}$box] terminals $ports ring {}]
    dict set transistors $name $facts
    return $facts
}

# Map a device's facts to its place, with its footprint's lower left at x y
proc zi::placed {facts x y orient} {
    lassign [origin [dict get $facts footprint] $orient $x $y] px py
    set result [dict create cell [dict get $facts cell] orient $orient origin [list $px $py] \
        footprint [map_rect $orient $px $py [dict get $facts footprint]]]
    set ports [dict create]
    dict for {name port} [dict get $facts terminals] {
        set at [map_point $orient $px $py {*}[dict get $port at]]
        dict set ports $name [dict create layer [dict get $port layer] \
            rect [map_rect $orient $px $py [dict get $port rect]] \
            side [turn_side [dict get $port side] $orient] \
            at [list [snap [lindex $at 0]] [snap [lindex $at 1]]]]
    }
    dict set result terminals $ports
    set ring [dict get $facts ring]
    if {$ring ne {}} {
        dict set result ring [dict create \
            outer [map_rect $orient $px $py [dict get $ring outer]] \
            inner [map_rect $orient $px $py [dict get $ring inner]]]
    } else {
        dict set result ring {}
    }
    return $result
}

# Place a cell as an instance called name
proc zi::instance {name facts x y orient} {
    set where [placed $facts $x $y $orient]
    lassign [dict get $where origin] px py
    box values 0 0 0 0
    getcell [dict get $facts cell] $orient child 0 0 parent ${px}um ${py}um
    identify $name
    select clear
    return $where
}

# Place an npn13G2 of nx emitters; returns its footprint and terminals c b e (um)
proc zi::place_npn13g2 {name nx x y {orient 0}} {
    return [instance $name [device_cell npn13g2 [list Nx $nx]] $x $y $orient]
}

# Place an rppd of w x l um; returns its footprint and terminals 1 (north) and 2 (south)
proc zi::place_rppd {name w l x y {orient 0}} {
    return [instance $name [device_cell rppd [list w $w l $l]] $x $y $orient]
}

# Place a ptap1 whose contact area is w x h um; returns terminal t on Metal1
proc zi::place_ptap1 {name w h x y} {
    set facts [device_cell ptap1 [list w $w h $h]]
    return [instance $name $facts $x $y 0]
}

# Place any device of the intent's types
proc zi::place_device {name type params x y {orient 0}} {
    return [instance $name [device_cell $type [device_params $type $params]] $x $y $orient]
}

# Keep only the parameters that shape a device's cell
proc zi::device_params {type params} {
    switch -- [string tolower $type] {
        npn13g2 { return [list Nx [expr {[dict exists $params Nx] ? [dict get $params Nx] : 1}]] }
        rppd    { return [list w [dict get $params w] l [dict get $params l]] }
        ptap1   { return [list w [dict get $params w] h [dict get $params h]] }
        sg13_lv_nmos - sg13_lv_pmos - sg13_hv_nmos - sg13_hv_pmos {
            set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
            return [list w [dict get $params w] l [dict get $params l] ng $ng]
        }
    }
    error "no layout procedure for device type $type"
}
