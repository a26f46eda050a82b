# Comparator intent

namespace eval zi {
    # bias currents that zi_cmp_bias delivers into IBT and IBK
    variable ibt 100e-6
    variable ibk 10e-6
}

# Devices of one latch stage
proc zi::cmp_stage {command stage values inp inn track latch} {
    set tag [string toupper $stage]
    set s _$stage
    set ibias [dict get $values ibias]
    set ikeep [dict get $values ikeep]
    set nin [dict get $values nin]
    set rl [dict get $values [expr {$stage eq "m" ? "rl" : "rls"}]]
    variable ibt
    variable ibk

    # input pair
    lappend devices [zi::npn Q1$tag input $stage c1p$s $inp tail$s $nin]
    lappend devices [zi::npn Q2$tag input $stage c1n$s $inn tail$s $nin]

    # clock steering
    lappend devices [zi::npn Q3$tag steering $stage on$s $track c1p$s 1]
    lappend devices [zi::npn Q4$tag steering $stage L$s $latch c1p$s 1]
    lappend devices [zi::npn Q5$tag steering $stage op$s $track c1n$s 1]
    lappend devices [zi::npn Q6$tag steering $stage L$s $latch c1n$s 1]

    # cross-coupled pair
    lappend devices [zi::npn Q7$tag latch $stage on$s op$s L$s 1]
    lappend devices [zi::npn Q8$tag latch $stage op$s on$s L$s 1]

    # loads, at least 1 um long so that the contact heads do not set their value
    zi::from_arguments $command [expr {$stage eq "m" ? "-rl" : "-rls"}] {
        lappend devices {*}[zi::rppd RL1$tag load $stage VCC op$s $rl 1.0 1.0]
        lappend devices {*}[zi::rppd RL2$tag load $stage VCC on$s $rl 1.0 1.0]
    }

    # tail source, its degeneration split in two halves that sit either side of the axis
    set nx [dict get $values ntail]
    lappend devices [zi::npn QT$tag tail $stage tail$s bt te$s $nx]
    zi::from_arguments $command {-ibias -ntail} {
        set degeneration [expr {2 * [zi::mirror_ohms 0.3 $ibt 1 $ibias $nx]}]
        lappend devices {*}[zi::rppd RTP$tag degeneration $stage te$s VSS $degeneration 1.0]
        lappend devices {*}[zi::rppd RTN$tag degeneration $stage te$s VSS $degeneration 1.0]
    }

    # keep-alive source, lower device and two cascodes
    if {$ikeep > 0} {
        lappend devices [zi::npn QK1$tag keepalive $stage k1$s IBK ke$s 2]
        lappend devices [zi::npn QK2$tag keepalive $stage k2$s va k1$s 1]
        lappend devices [zi::npn QK3$tag keepalive $stage L$s IBT k2$s 1]
        zi::from_arguments $command -ikeep {
            lappend devices {*}[zi::rppd RK$tag degeneration $stage ke$s VSS \
                                 [zi::mirror_ohms 0.2 $ibk 1 $ikeep 2] 0.5]
        }
    }
    return $devices
}

# Emitter follower with a cascoded, degenerated sink
#   OUT is the follower's emitter, or the far end of the shift resistor.
proc zi::cmp_follower {name stage in out current shift cascode {bypass 0}} {
    set tag [string toupper $stage]
    set s _$stage
    variable ibt
    set lower [string tolower $name]
    set nx [expr {$current > 0.6e-3 ? 2 : 1}]

    if {$shift > 0} {
        set emitter f$lower$s
        lappend devices [zi::npn QF$name$tag follower $stage VCC $in $emitter 1]
        lappend devices {*}[zi::rppd RSH$name$tag shift $stage $emitter $out [expr {$shift / $current}] 1.0]
        if {$bypass > 0} {
            lappend devices [zi::cmim CSH$name$tag shift $stage $emitter $out $bypass]
        }
    } else {
        lappend devices [zi::npn QF$name$tag follower $stage VCC $in $out 1]
    }

    # sink
    lappend devices [zi::npn QFC$name$tag sink $stage $out $cascode fc$lower$s 1]
    lappend devices [zi::npn QFS$name$tag sink $stage fc$lower$s bt fs$lower$s $nx]
    lappend devices {*}[zi::rppd RFS$name$tag degeneration $stage fs$lower$s VSS \
                         [zi::mirror_ohms 0.3 $ibt 1 $current $nx] 1.0]
    return $devices
}

# CMOS output stage

namespace eval zi {
    # shift drop below QP and QN, gate clamp and bias resistors of the output stage
    variable output_drop 1.35
    variable output_rclamp 7000
    variable output_rbias 20000
}

# Devices from QP and QN to the rail-to-rail output Q
proc zi::cmp_output {values} {
    variable ibt
    variable output_drop
    variable output_rclamp
    variable output_rbias
    set ishift [dict get $values ishift]
    set drop $output_drop
    set rclamp $output_rclamp
    set rbias $output_rbias

    foreach side {P N} {
        set lower [string tolower $side]

        # shift from Q$side by a set current
        lappend devices {*}[zi::rppd ROS$side output o Q$side x${lower}_o [expr {$drop / $ishift}] 1.0]
        lappend devices [zi::npn QOC$side output o x${lower}_o va oc${lower}_o 1]
        lappend devices [zi::npn QOS$side output o oc${lower}_o bt os${lower}_o 1]
        lappend devices {*}[zi::rppd ROD$side output o os${lower}_o VSS \
                             [zi::mirror_ohms 0.3 $ibt 1 $ishift 1] 1.0]

        # Hold the collector on VDD, so the base-collector junction clamps the
        # gate node to VDD whenever the sink above is off.
        lappend devices [zi::npn QOL$side output o VDD x${lower}_o y${lower}_o 1]
        lappend devices {*}[zi::rppd ROL$side output o y${lower}_o VSS $rclamp 0.5]
    }

    # Bias the CMOS stage from VDD through a resistor rather than from bt. A
    # collector on pb_o coupled bt's rise during a 1 us VCC ramp onto the idle
    # diode and lifted pb_o 70 mV above VDD.
    lappend devices {*}[zi::rppd ROB output o pb_o VSS $rbias 0.5]
    lappend devices [zi::mos MP0 sg13_lv_pmos pb_o pb_o VDD VDD 4.0 0.26 2]
    lappend devices [zi::mos MP1 sg13_lv_pmos t_o pb_o VDD VDD 8.0 0.26 4]

    # differential stage, out_o high when yp_o is above yn_o
    lappend devices [zi::mos MP2 sg13_lv_pmos d_o yp_o t_o VDD 2.0 0.13]
    lappend devices [zi::mos MP3 sg13_lv_pmos out_o yn_o t_o VDD 2.0 0.13]
    lappend devices [zi::mos MN1 sg13_lv_nmos d_o d_o VSS VSS 1.0 0.26]
    lappend devices [zi::mos MN2 sg13_lv_nmos out_o d_o VSS VSS 1.0 0.26]

    # inverters to Q
    lappend devices [zi::mos MN3 sg13_lv_nmos qb_o out_o VSS VSS 0.74 0.13]
    lappend devices [zi::mos MP4 sg13_lv_pmos qb_o out_o VDD VDD 1.12 0.13]
    lappend devices [zi::mos MN4 sg13_lv_nmos Q qb_o VSS VSS 1.48 0.13]
    lappend devices [zi::mos MP5 sg13_lv_pmos Q qb_o VDD VDD 2.24 0.13]
    return $devices
}

namespace eval zi {
    # Arguments of zi::cmp and zi::cmp_intent: default, range, kind, and the
    # reason where the range is not plain
    variable cmp_arguments {
        -ibias   {2.0m 0.5m 4m number "tail current of each stage"}
        -ikeep   {100u 10u 200u zero "0 builds zi_cmp_ref; at 10 uA the keep-alive degeneration is already a string of nine rppd segments, and above 200 uA the latch pair's loop gain during track, I1 / (2 VT) x RL, passes 0.8 at 210 ohm"}
        -rl      {210 50 1000 number "master load"}
        -rls     {195 50 1000 number "slave load"}
        -nin     {1 1 10 int "Nx of the kit's npn13G2"}
        -ntail   {4 1 10 int "Nx of the kit's npn13G2"}
        -ifollow {0.5m 0.1m 1.2m number "below 0.1 mA the follower's emitter resistance passes the load's, and the sink is drawn with at most Nx = 2 at 0.6 mA each"}
        -iout    {0.3m 0.1m 1.2m number "below 0.1 mA the follower's emitter resistance passes the load's, and the sink is drawn with at most Nx = 2 at 0.6 mA each"}
        -shift   {0.3 0 0.6 number "the slave's tail loses the same headroom; 0.6 V is twice the drawn shift"}
        -bypass  {0 0 200f number "schematic study only"}
        -ishift  {300u 100u 600u number "output stage shift current, one Nx = 1 sink"}
    }

    # Swing of each latch, ibias x RL. Below 0.2 V, twice the 4 VT that steers
    # 98 % of a pair's current, the next stage does not switch fully, and above
    # 0.5 V the cross-coupled pair's base-collector junction, forward biased by
    # the whole swing, starts to saturate.
    variable cmp_swing {0.2 0.5}

    # Most current per Nx of the tail, near the npn13G2's peak fT
    variable cmp_tail_per_nx 1.0e-3

    # Narrower ranges of zi::cmp, whose core is drawn for these sizes
    variable cmp_drawn {
        -nin     {1 1 1 int "the core's input columns are drawn for Nx = 1"}
        -ntail   {4 4 4 int "the core's tail taps are drawn for Nx = 4"}
        -shift   {0.3 0.1 0.6 number "the core draws the master shift resistor, so it cannot be 0"}
        -bypass  {0 0 0 number "the core draws no shift bypass, which only the schematic study uses"}
    }

    # Core resistors, each drawn as one rppd, and the arguments that set them
    variable cmp_core_resistors {
        RL1M -rl RL2M -rl RL1S -rls RL2S -rls
        RTPM {-ibias -ntail} RTNM {-ibias -ntail} RTPS {-ibias -ntail} RTNS {-ibias -ntail}
        RSHPM {-shift -ifollow} RSHNM {-shift -ifollow}
        RFSPM -ifollow RFSNM -ifollow RFSPS -iout RFSNS -iout
    }
}

# Circuit intent of zi_cmp_ms (I1 above zero) or zi_cmp_ref (I1 = 0)
proc zi::cmp_intent {args} {
    return [zi::cmp_intent_of zi::cmp_intent $args]
}

# Intent from the arguments of COMMAND, the command that the user typed
proc zi::cmp_intent_of {command arguments} {
    variable cmp_arguments
    variable cmp_swing
    variable cmp_tail_per_nx
    variable ibt
    variable ibk
    set values [zi::parse_args $command $cmp_arguments $arguments]

    # checks across arguments
    lassign $cmp_swing low high
    foreach {flag load} {-rl rl -rls rls} {
        set swing [expr {[dict get $values ibias] * [dict get $values $load]}]
        if {$swing < $low || $swing > $high} {
            error "$command: arguments -ibias [format %g [dict get $values ibias]] and $flag [format %g [dict get $values $load]] give a swing of [format %.3g $swing] V, outside $low..$high V"
        }
    }
    set per_nx [expr {[dict get $values ibias] / [dict get $values ntail]}]
    if {$per_nx > $cmp_tail_per_nx * (1 + 1e-9)} {
        error "$command: arguments -ibias [format %g [dict get $values ibias]] and -ntail [dict get $values ntail] give [format %.3g [expr {$per_nx * 1e3}]] mA per Nx of the tail, above [format %g [expr {$cmp_tail_per_nx * 1e3}]] mA"
    }
    set ikeep [dict get $values ikeep]
    set keep [expr {$ikeep > 0}]

    # latch stages, the master tracks while CKP is high
    set devices [zi::cmp_stage $command m $values INP INN CKP CKN]
    lappend devices {*}[zi::cmp_stage $command s $values ip_s in_s CKN CKP]

    # master followers with level shift
    set ifollow [dict get $values ifollow]
    set shift [dict get $values shift]
    set bypass [dict get $values bypass]
    zi::from_arguments $command {-ifollow -shift} {
        lappend devices {*}[zi::cmp_follower P m op_m ip_s $ifollow $shift vb $bypass]
        lappend devices {*}[zi::cmp_follower N m on_m in_s $ifollow $shift vb $bypass]
    }

    # output followers
    set iout [dict get $values iout]
    zi::from_arguments $command -iout {
        lappend devices {*}[zi::cmp_follower P s op_s QP $iout 0 IBT]
        lappend devices {*}[zi::cmp_follower N s on_s QN $iout 0 IBT]
    }

    # CMOS output in the VDD domain
    zi::from_arguments $command -ishift {
        lappend devices {*}[zi::cmp_output $values]
    }

    # tail bias diode and cascode lines
    lappend devices [zi::npn QB bias b bt bt be 1]
    lappend devices {*}[zi::rppd RB degeneration b be VSS [expr {0.3 / $ibt}] 0.5]
    lappend devices {*}[zi::rppd RBA bias b va bt 3500 0.5]
    lappend devices {*}[zi::rppd RBB bias b vb va 5000 0.5]
    lappend devices {*}[zi::rppd RBC bias b IBT vb 3500 0.5]

    # keep-alive bias diode
    if {$keep} {
        lappend devices [zi::npn QBK bias b IBK IBK bke 1]
        lappend devices {*}[zi::rppd RBK degeneration b bke VSS [expr {0.2 / $ibk}] 0.5]
    }

    set ports {INP INN CKP CKN QP QN Q IBT}
    if {$keep} { lappend ports IBK }
    lappend ports VCC VDD VSS
    set inputs [expr {$keep ? {INP INN CKP CKN IBT IBK} : {INP INN CKP CKN IBT}}]

    # currents that the bias pins take, IBK only where the keep-alive source is
    set currents [dict create IBT $ibt]
    if {$keep} { dict set currents IBK $ibk }

    return [dict create \
        cell [expr {$keep ? "zi_cmp_ms" : "zi_cmp_ref"}] \
        ports $ports \
        currents $currents \
        supplies {VCC VDD VSS} \
        directions [list input $inputs output {QP QN Q} inout {VCC VDD VSS}] \
        behaviour {
            reg decision = 1'b0;
            always @(negedge CKP) decision <= INP;
            assign QP = decision;
            assign QN = ~decision;
            assign Q = decision;
        } \
        values $values \
        devices $devices]
}

# Rows of the bias and output parts from the bottom, by device name; a
# resistor split into segments takes its name's place, and a name the intent
# lacks is left out
proc zi::cmp_aux_floorplan {devices} {
    set plan {
        {MP0 MP1 MP2 MP3 MN1 MN2 MN3 MP4 MN4 MP5}
        {ROLP ROB ROLN RODP RODN}
        {QOLP QOCP QOSP QB}
        {QBK QOSN QOCN QOLN}
        {RB RBA RBB RBC RKM RKS RBK}
        {QK2M QK1M QK2S QK1S}
    }
    set names [dict keys $devices]
    set rows {}
    foreach row $plan {
        set kept {}
        foreach base $row {
            foreach name $names {
                if {$name eq $base || [regexp "^${base}_\[0-9\]+\$" $name]} {
                    lappend kept $name
                }
            }
        }
        if {[llength $kept]} { lappend rows $kept }
    }
    set placed [concat {*}$rows]
    dict for {name entry} $devices {
        if {$name ni $placed} {
            error "zi::cmp_aux_floorplan: device $name has no place"
        }
    }
    return [dict create rows $rows]
}

# Build zi_cmp_ms, or zi_cmp_ref when -ikeep is 0: the mirror-symmetric core
# on top, the bias and output parts in rows below it
proc zi::cmp {args} {
    variable intents
    variable cmp_arguments
    variable cmp_drawn
    variable cmp_core_resistors
    set intent [zi::cmp_intent_of zi::cmp $args]
    set cell [dict get $intent cell]

    # sizes that the core is drawn for
    foreach {flag entry} $cmp_drawn {
        set value [dict get $intent values [string range $flag 1 end]]
        set text [lindex $args [expr {[lsearch -exact $args $flag] + 1}]]
        if {[lsearch -exact $args $flag] < 0} { set text [lindex [dict get $cmp_arguments $flag] 0] }
        zi::in_range zi::cmp $flag $value $text $entry
    }
    set names [lmap device [dict get $intent devices] { dict get $device name }]
    dict for {name flags} $cmp_core_resistors {
        if {$name ni $names} {
            set pieces [llength [lsearch -all -regexp $names "^${name}_\[0-9\]+\$"]]
            set words [expr {[llength $flags] > 1 ? "arguments [join $flags { and }] make" : "argument $flags makes"}]
            error "zi::cmp: $words $name a string of $pieces rppd segments, and the core draws it as one"
        }
    }
    build_as $cell {
        cmp_draw $intent
    }
    set intents($cell) $intent
    return $cell
}

# Longest Metal3 track of NET in the bias and output rows, as x1 x2 y, where
# nothing else lies on it west of the track, so that it can run on to the
# cell's west edge and meet zi_cmp_bias there
proc zi::edge_track {drawn net} {
    lassign [block_track $drawn $net] x1 x2 y
    foreach plan [dict get $drawn channels] ys [dict get $drawn track_y] {
        if {![dict exists $plan spans $net]} { continue }
        set ys [lsort -real $ys]
        if {abs([lindex $ys [dict get $plan tracks $net]] - $y) > 1e-6} { continue }
        dict for {other span} [dict get $plan spans] {
            if {$other eq $net || [dict get $plan tracks $other] != [dict get $plan tracks $net]} { continue }
            if {[lindex $span 0] < $x1} {
                error "zi::cmp: net $other lies on $net's track west of it, so $net cannot reach the west edge"
            }
        }
    }
    return [list $x1 $x2 $y]
}

# Draw the comparator of INTENT into the edit cell
proc zi::cmp_draw {intent} {
    variable mirror_map
    variable mirror_dx
    variable mirror_dy
    variable mirror_places
    variable cmp_pairs
    variable wire
    set devices [intent_devices $intent]
    set pairs $cmp_pairs
    foreach name [dict keys $devices] {
        if {[regexp {^ROSP(_[0-9]+)?$} $name -> index]} {
            lappend pairs $name ROSN$index [string tolower $name] [string tolower ROSN$index]
        }
    }
    set mirror_map [mirror_pairs [concat $pairs xp_o xn_o]]
    set mirror_places [dict create]
    set axis 18.0
    set gap 3.0

    # bias and output rows, their interface tracks reaching the core's trunks
    set core_names {Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 RL1 RL2 QT RTP RTN QK3 QFP QFN RSHP RSHN CSHP CSHN QFCP QFCN QFSP QFSN RFSP RFSN}
    set aux [dict create]
    dict for {name entry} $devices {
        if {[regexp {^(.*)[MS]$} $name -> base] && $base in $core_names} { continue }
        if {[regexp {^ROS[PN](_[0-9]+)?$} $name]} { continue }
        dict set aux $name $entry
    }
    set reach [dict create]
    foreach net {bt IBT vb k2_m k2_s} {
        if {$net in {k2_m k2_s} && ![dict exists $devices QK3M]} { continue }
        dict set reach $net [expr {$axis + [trunk_x $net]}]
    }
    dict set reach xp_o [expr {$axis - 17.0}]
    dict set reach xn_o [expr {$axis + 17.0}]
    set aux_ports [lmap port [dict get $intent ports] { expr {$port in {INP INN CKP CKN QP QN VCC} ? [continue] : $port} }]
    set drawn [block_draw $aux [cmp_aux_floorplan $aux] $aux_ports $reach]
    set aux_top [dict get $drawn top]

    # core above it
    set mirror_dx $axis
    set mirror_dy [expr {$aux_top + $gap - [cmp_core_bottom $devices]}]
    set core [cmp_core_draw $devices]


    # interface nets down from the core to the rows' tracks
    dict for {net x} $reach {
        lassign [block_track $drawn $net] -> -> track_y
        if {$net eq "xn_o"} {
            lassign [dict get $core leaving xp_o] from_x from_y
            set from_x [expr {-$from_x}]
        } else {
            lassign [dict get $core leaving $net] from_x from_y
        }
        if {$net in {xp_o xn_o}} {
            stack m2 m4 $from_x $from_y 0
        }
        vwire m4 $from_x $from_y [expr {$track_y - $mirror_dy}] 0
        stack m3 m4 $from_x [expr {$track_y - $mirror_dy}] 0
    }

    # VSS: the rows' spine up into the gap, across it, and up to the core's lowest ring
    set spine [dict get $drawn spine]
    set gap_y [expr {$aux_top + $gap / 2.0}]
    set ring_y [expr {[core_row 12] + 0.25 + $mirror_dy}]
    set ring_x [expr {$axis - 5.8}]
    paint_rect m1 [rect [expr {$spine - 0.25}] [dict get $drawn spine_top] [expr {$spine + 0.25}] [expr {$gap_y + 0.15}]]
    paint_rect m1 [rect [expr {$spine - 0.25}] [expr {$gap_y - 0.15}] [expr {$ring_x + 0.15}] [expr {$gap_y + 0.15}]]
    paint_rect m1 [rect [expr {$ring_x - 0.15}] [expr {$gap_y - 0.15}] [expr {$ring_x + 0.15}] $ring_y]

    # VCC on Metal5, a strap down each side joined over the top
    set top_y -0.6
    foreach point [dict get $core vcc] {
        lassign $point x y
        if {abs($x + 9.45) > 1e-6} {
            hwire m5 $y $x -9.45 1 0.4
        }
        lappend vcc_ys $y
    }
    vwire m5 -9.45 [tcl::mathfunc::min {*}$vcc_ys] $top_y 1 0.6
    hwire m5 $top_y -9.45 0 1 0.6

    # ports: core pins at the core's edges and trunks, the rest on the rows' tracks
    set directions [dict create]
    foreach {direction names} [dict get $intent directions] {
        foreach name $names { dict set directions $name $direction }
    }
    set number 0
    foreach name [dict get $intent ports] {
        incr number
        set class [expr {[dict exists $directions $name] ? [dict get $directions $name] : "inout"}]
        switch -- $name {
            INP - INN {
                lassign [dict get $core leaving INP] x y
                set left [expr {$name eq [dict get $devices Q1M nets b]}]
                set x1 [expr {$left ? $x : -$x - 1.0}]
                port_label $name $number metal3 [shifted [rect $x1 [expr {$y - $wire / 2.0}] [expr {$x1 + 1.0}] [expr {$y + $wire / 2.0}]]] $class
            }
            CKP - CKN {
                set x [trunk_x $name]
                set index [lsearch [dict get $core master_clocks] $name]
                set y [lindex [dict get $core master clocks] $index]
                port_label $name $number metal4 [shifted [rect [expr {$x - 0.1}] [expr {$y - 1.0}] [expr {$x + 0.1}] [expr {$y + 1.0}]]] $class
            }
            QP - QN {
                lassign [dict get $core leaving QP] x y
                set left [expr {$name eq [dict get $devices QFPS nets e]}]
                set x1 [expr {$left ? $x + 0.5 : -$x - 1.5}]
                port_label $name $number metal3 [shifted [rect $x1 [expr {$y - $wire / 2.0}] [expr {$x1 + 1.0}] [expr {$y + $wire / 2.0}]]] $class
            }
            VCC {
                port_label $name $number metal5 [shifted [rect -3.0 [expr {$top_y - 0.3}] 3.0 [expr {$top_y + 0.3}]]] $class
            }
            IBT - IBK {
                lassign [edge_track $drawn $name] x1 x2 y
                paint_rect m3 [rect 0 [expr {$y - $wire / 2.0}] $x2 [expr {$y + $wire / 2.0}]]
                port_label $name $number metal3 [rect 0 [expr {$y - $wire / 2.0}] $x2 [expr {$y + $wire / 2.0}]] $class
            }
            default {
                lassign [block_track $drawn $name] x1 x2 y
                port_label $name $number metal3 [rect $x1 [expr {$y - $wire / 2.0}] $x2 [expr {$y + $wire / 2.0}]] $class
            }
        }
    }

    # outline on whole rows
    set width [snap [expr {max([dict get $drawn right] + 1.0, 2 * $axis)}]]
    foreach x [dict values [dict get $drawn columns]] {
        set width [snap [expr {max($width, $x + 1.0)}]]
    }
    set top [expr {$mirror_dy + 0.4}]
    set height [snap [expr {ceil($top / 3.78 - 1e-9) * 3.78}]]
    outline $width $height
    property LEFclass BLOCK
    return
}

# Mirror-symmetric core

namespace eval zi {
    # P/N partners of the latch stages and followers
    variable cmp_pairs {
        Q1M Q2M Q3M Q5M Q4M Q6M Q7M Q8M RL1M RL2M
        QFPM QFNM RSHPM RSHNM CSHPM CSHNM QFCPM QFCNM QFSPM QFSNM RFSPM RFSNM RTPM RTNM
        Q1S Q2S Q3S Q5S Q4S Q6S Q7S Q8S RL1S RL2S
        QFPS QFNS QFCPS QFCNS QFSPS QFSNS RFSPS RFSNS RTPS RTNS
        op_m on_m c1p_m c1n_m fp_m fn_m ip_s in_s fcp_m fcn_m fsp_m fsn_m
        op_s on_s c1p_s c1n_s QP QN fcp_s fcn_s fsp_s fsn_s INP INN
    }
}

# Bottom of the ring of core row R, counted down from the top
proc zi::core_row {row} {
    variable ring_pitch_y
    return [expr {-$ring_pitch_y * $row - 6.71}]
}

# Draw one latch stage about the axis, its rows from ROW down: tail, input
# pair, latch steering, track steering, latch pair, keep-alive cascode. NAMES
# gives the left half's devices (input latch_steer track_steer latch load
# follower) and the axis devices (tail keep); the right half is their mirror.
proc zi::cmp_stage_draw {devices names row} {
    foreach key {input latch_steer track_steer latch load follower tail keep} {
        set $key [dict get $names $key]
    }
    set inner -2.9
    set outer -8.7
    set y0 [core_row $row]
    set y1 [core_row [expr {$row + 1}]]
    set y2 [core_row [expr {$row + 2}]]
    set y3 [core_row [expr {$row + 3}]]
    set y4 [core_row [expr {$row + 4}]]
    set y5 [core_row [expr {$row + 5}]]

    # devices; the latch steering collectors face the latch pair, so that node L
    # spans two rows
    mring $devices $tail 0 $y0 v
    mring $devices $input $inner $y1 v
    mring $devices $latch_steer $inner $y2 v
    mring $devices $track_steer $inner $y3 v
    mring $devices $latch $inner $y4 0
    mring $devices $follower $outer $y4 v
    if {$keep ne ""} {
        mring $devices $keep 0 $y5 0
    }
    lassign [device_size $devices $load] load_width load_height
    mdevice $devices $load $outer [expr {$y3 + 1.1}] 0

    # tail: input emitters to the tail collector
    set tail_y [expr {$y1 + 3.6}]
    tap $input e $inner $tail_y m3
    tap $tail c -1.5 $tail_y m3
    hwire m3 $tail_y $inner -1.5

    # input base out to the side
    set input_y [expr {$y0 - 0.55}]
    tap $input b -3.4 $input_y m3

    # steering emitters to the input collector, on a Metal4 column
    set c1_x -3.4
    lassign [pad_centre $input c] -> input_c
    lassign [pad_centre $latch_steer e] -> latch_e
    lassign [pad_centre $track_steer e] -> track_e
    tap $input c $c1_x $input_c m4
    tap $latch_steer e $c1_x $latch_e m4
    tap $track_steer e $c1_x $track_e m4
    vwire m4 $c1_x $input_c $track_e

    # clocks: latch steering bases over the ring above them, track steering
    # bases over the ring below
    set latch_clock_y [expr {$y1 - 0.6}]
    set track_clock_y [expr {$y2 - 0.35}]
    tap $latch_steer b -2.4 $latch_clock_y m3
    tap $track_steer b -2.4 $track_clock_y m3

    # outputs: track steering and latch collectors meet over the ring
    set out_y [expr {$y3 + 0.25}]
    set out_x -3.5
    tap $track_steer c $out_x $out_y m3
    tap $latch c $out_x $out_y m3
    lassign [pad_centre $follower b] follower_x
    tap $follower b [expr {$follower_x + 0.5}] $out_y m3
    lassign [pin_rect $load 2] lx1 ly1 lx2 ly2
    set load_x [expr {($lx1 + $lx2) / 2.0}]
    tap $load 2 $load_x $out_y m3
    hwire m3 $out_y $load_x $out_x

    # node L: an axis riser from the keep-alive collector to the latch
    # steering collectors, with the latch emitters on the way. It runs on
    # Metal4, because the ring strip on the axis puts VSS Metal1 right below.
    set latch_e_y [expr {$y4 + 3.1}]
    set latch_steer_c_y [expr {$y2 + 1.2}]
    set keep_y $latch_e_y
    if {$keep ne ""} {
        lassign [pad_centre $keep c] -> keep_y
        tap $keep c 0 $keep_y m4
    }
    vwire m4 0 $keep_y $latch_steer_c_y
    stack m3 m4 0 $latch_e_y
    tap $latch e $inner $latch_e_y m3
    hwire m3 $latch_e_y $inner 0
    stack m3 m4 0 $latch_steer_c_y
    tap $latch_steer c -2.4 $latch_steer_c_y m3
    hwire m3 $latch_steer_c_y -2.4 0

    return [dict create out_y $out_y clocks [list $latch_clock_y $track_clock_y] input_y $input_y \
                tail_y $tail_y latch_e_y $latch_e_y rows [list $y0 $y1 $y2 $y3 $y4 $y5]]
}

# Cross the latch outputs to the opposite latch bases below the latch pair.
# LEFT is the left output net's latch device, RIGHT the right one's; the left
# net drops at -4.3 and crosses at the lower height.
proc zi::cmp_cross {stage_rows left_latch right_latch} {
    set y4 [lindex $stage_rows 4]
    set y3 [lindex $stage_rows 3]
    set out_y [expr {$y3 + 0.25}]
    set high [expr {$y4 + 1.1}]
    set low [expr {$y4 + 0.6}]

    # right output: down at +4.3, across to the left latch base
    vwire m2 4.3 $out_y $high 0
    stack m2 m3 4.3 $out_y 0
    stack m2 m3 4.3 $high 0
    hwire m3 $high 4.3 -2.4 0
    tap $left_latch b -2.4 $high m3 0

    # left output: down at -4.3, across lower to the right latch base
    vwire m2 -4.3 $out_y $low 0
    stack m2 m3 -4.3 $out_y 0
    stack m2 m3 -4.3 $low 0
    hwire m3 $low -4.3 2.4 0
    tap $right_latch b 2.4 $low m3 0
}

# Ring Metal1 and substrate contacts of every placed npn13G2, so that the
# abutting rings form the VSS mesh of the core
proc zi::ring_ties {} {
    variable mirror_places
    dict for {name where} $mirror_places {
        if {[dict get $where ring] eq {}} { continue }
        lassign [dict get $where ring outer] ox1 oy1 ox2 oy2
        lassign [dict get $where ring inner] ix1 iy1 ix2 iy2
        spaint m1 [rect $ox1 $oy1 $ox2 $iy1]
        spaint m1 [rect $ox1 $iy2 $ox2 $oy2]
        spaint m1 [rect $ox1 $oy1 $ix1 $oy2]
        spaint m1 [rect $ix2 $oy1 $ox2 $oy2]
        foreach y [list [expr {($oy1 + $iy1) / 2.0}] [expr {($oy2 + $iy2) / 2.0}]] {
            spaint psc [rect [expr {$ox1 + 0.25}] [expr {$y - 0.08}] [expr {$ox2 - 0.25}] [expr {$y + 0.08}]]
        }
    }
}

# Join a resistor's Metal1 head to the ring mesh at x
proc zi::head_to_ring {name term x} {
    lassign [pin_rect $name $term] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    mpaint m1 [rect [expr {min($x1, $x)}] [expr {$y - 0.15}] [expr {max($x2, $x)}] [expr {$y + 0.15}]]
}

# Lowest point of the core in its own coordinates, the last sink row
proc zi::cmp_core_bottom {devices} {
    return [expr {[core_row 12] - 0.2}]
}

# Edge trunks on Metal4, left side; the right side is their mirror
namespace eval zi {
    variable cmp_trunks {CKP -12.6 CKN -13.2 bt -13.8 IBT -14.4 vb -15.0 k2_m -15.6 k2_s -16.2}
}

# Metal4 of the least area where a trunk's track ends on the side that has no riser
proc zi::trunk_pad {net y} {
    set x [trunk_x $net]
    mpaint m4 [rect [expr {$x - 0.1}] [expr {$y - 0.36}] [expr {$x + 0.1}] [expr {$y + 0.36}]]
}

# A Metal3 track at y from x out to the trunk of net, with its via up to the trunk
proc zi::to_trunk {net y x} {
    hwire m3 $y $x [trunk_x $net]
    stack m3 m4 [trunk_x $net] $y
}

proc zi::trunk_x {net} {
    variable cmp_trunks
    return [dict get $cmp_trunks $net]
}

# Draw the mirror-symmetric core of the comparator: both latch stages, their
# followers and sinks. Returns the heights of the nets that leave the core.
proc zi::cmp_core_draw {devices} {
    set keep [dict exists $devices QK3M]
    set master [cmp_stage_draw $devices [list input Q1M latch_steer Q4M track_steer Q3M latch Q7M \
        load RL2M follower QFNM tail QTM keep [expr {$keep ? "QK3M" : ""}]] 0]
    set slave [cmp_stage_draw $devices [list input Q2S latch_steer Q6S track_steer Q5S latch Q8S \
        load RL1S follower QFPS tail QTS keep [expr {$keep ? "QK3S" : ""}]] 6]
    cmp_cross [dict get $master rows] Q7M Q8M
    cmp_cross [dict get $slave rows] Q8S Q7S
    foreach row {0 1 2 3 4 5 6 7 8 9 10 11 12 13} { lappend y [core_row $row] }
    set edge [expr {[trunk_x k2_s] - 0.6}]
    set leaving [dict create]

    # master tail degeneration either side of the tail device
    mdevice $devices RTNM -7.6 [expr {[lindex $y 0] + 3.0}] 0
    set te_y [lindex [pad_centre RTNM 1] 1]
    tap QTM e -3.0 $te_y m3
    tap RTNM 1 -7.6 $te_y m3
    hwire m3 $te_y -3.0 -7.6
    head_to_ring RTNM 2 -5.9

    # master tail bias above
    set bt_top [expr {[lindex $y 0] + 5.6}]
    tap QTM b -2.0 $bt_top m3
    to_trunk bt $bt_top -2.0

    # master inputs out to the sides
    set input_y [dict get $master input_y]
    hwire m3 $input_y -3.4 $edge
    dict set leaving INP [list $edge $input_y]

    # clocks: each stage's pair of tracks out to the trunks of the nets that
    # the intent gives the steering bases
    set master_clocks [list [dict get $devices Q4M nets b] [dict get $devices Q3M nets b]]
    set slave_clocks [list [dict get $devices Q6S nets b] [dict get $devices Q5S nets b]]
    foreach stage [list $master $slave] clocks [list $master_clocks $slave_clocks] {
        foreach height [dict get $stage clocks] net $clocks {
            to_trunk $net $height 0
            dict lappend trunk_ends $net $height
        }
    }

    # master keep-alive cascode: base on IBT, emitter out to k2_m
    set y5 [lindex $y 5]
    if {$keep} {
        set ibt_m [expr {$y5 + 1.2}]
        tap QK3M b 0.5 $ibt_m m3
        to_trunk IBT $ibt_m 0
        dict lappend trunk_ends IBT $ibt_m
        set k2_m [expr {$y5 + 3.1}]
        tap QK3M e 0.5 $k2_m m3
        to_trunk k2_m $k2_m 0
        trunk_pad k2_m $k2_m
        dict set leaving k2_m [list [trunk_x k2_m] $k2_m]
    }

    # master followers: collector on VCC, emitter down to the shift resistor
    set y4 [lindex $y 4]
    lassign [pad_centre QFNM c] -> follower_c
    tap QFNM c -9.45 $follower_c m5
    lappend vcc_points [list -9.45 $follower_c]
    mdevice $devices RSHNM -10.3 [expr {$y5 + 1.3}] 0
    lassign [pad_centre RSHNM 1] -> shift_top
    lassign [pad_centre RSHNM 2] -> shift_bottom
    set follower_e [expr {$y4 + 3.6}]
    tap QFNM e -8.2 $follower_e m4
    vwire m4 -8.2 $follower_e $shift_top
    hwire m4 $shift_top -8.2 -10.3
    tap RSHNM 1 -10.3 $shift_top m4

    # slave tail, its degeneration above it beside the master cascode
    set y6 [lindex $y 6]
    mdevice $devices RTNS -5.2 [expr {$y5 + 1.9}] v
    lassign [pad_centre RTNS 1] -> rts_low
    set te_s [expr {$y6 + 3.6}]
    tap QTS e -3.4 $te_s m3
    hwire m3 $te_s -3.4 -5.2
    stack m3 m4 -5.2 $te_s
    vwire m4 -5.2 $te_s $rts_low
    tap RTNS 1 -5.2 $rts_low m4
    lassign [pin_rect RTNS 2] hx1 hy1 hx2 hy2
    mpaint m1 [rect $hx1 $hy1 $hx2 [expr {$y5 + 6.21 + 0.4}]]

    # slave tail bias over the ring between the stages, clear of the slave input below
    set bt_mid [expr {$y5 + 0.5}]
    tap QTS b -1.0 $bt_mid m3
    to_trunk bt $bt_mid -1.0

    # join the master's ring mesh to the slave's outside the axis, since the
    # keep-alive cascode between them is absent in zi_cmp_ref
    mpaint m1 [rect -11.7 [expr {$y5 + 0.3}] -11.3 [expr {$y4 + 0.2}]]

    # master sink cascode on vb, and the slave input from the shift resistor
    ring_place $devices QFCNM -8.575 $y6 0
    ring_place $devices QFCPM 8.575 $y6 h
    set input_s [expr {$y5 - 0.6}]
    tap RSHNM 2 -10.3 $input_s m3
    tap QFCNM c -8.1 $input_s m3
    hwire m3 $input_s -10.3 -6.0
    stack m3 m4 -6.0 $input_s
    set slave_in [dict get $slave input_y]
    vwire m4 -6.0 $input_s $slave_in
    stack m3 m4 -6.0 $slave_in
    hwire m3 $slave_in -6.0 -3.4
    set vb_y [expr {$y6 + 1.2}]
    tap QFCNM b -8.1 $vb_y m3
    to_trunk vb $vb_y 0
    trunk_pad vb $vb_y

    # master sink below the cascode, and its degeneration
    set y7 [lindex $y 7]
    ring_place $devices QFSNM -8.7 $y7 0
    ring_place $devices QFSPM 8.7 $y7 h
    set sink_c [expr {$y6 - 1.0}]
    tap QFCNM e -9.0 [expr {$y6 + 3.1}] m4
    vwire m4 -9.0 [expr {$y6 + 3.1}] $sink_c
    tap QFSNM c -9.0 $sink_c m4
    set bt_sink_m [expr {$y7 + 1.2}]
    tap QFSNM b -8.2 $bt_sink_m m3
    to_trunk bt $bt_sink_m -8.2
    mdevice $devices RFSNM -8.7 [expr {$y7 - 4.5}] 0
    lassign [pad_centre RFSNM 1] -> rfs_top
    tap QFSNM e -9.2 [expr {$y7 + 3.1}] m4
    vwire m4 -9.2 [expr {$y7 + 3.1}] $rfs_top
    tap RFSNM 1 -8.7 $rfs_top m4
    hwire m4 $rfs_top -9.2 -8.7
    head_to_ring RFSNM 2 -6.0

    # loads: their tops on VCC
    foreach load {RL2M RL1S} {
        lassign [pad_centre $load 1] load_x load_y
        tap $load 1 $load_x $load_y m5
        lappend vcc_points [list $load_x $load_y]
    }

    # slave followers drive QP and QN; their sinks sit beside the slave cascode
    set y10 [lindex $y 10]
    set y11 [lindex $y 11]
    set y12 [lindex $y 12]
    lassign [pad_centre QFPS c] -> follower_c
    tap QFPS c -9.45 $follower_c m5
    lappend vcc_points [list -9.45 $follower_c]
    ring_place $devices QFCPS -5.8 $y11 0
    ring_place $devices QFCNS 5.8 $y11 h
    set output_y [expr {$y10 - 0.9}]
    tap QFPS e -8.2 $output_y m3
    tap QFCPS c -5.3 $output_y m3
    set string_x -17.0
    hwire m3 $output_y -5.3 $string_x
    dict set leaving QP [list -13.2 $output_y]

    # output stage level shift as a string of segments up from QP, outside
    # the trunks, so that only the slow shifted node travels to the output rows
    set segments [lsort -dictionary [lmap name [dict keys $devices] {
        expr {[regexp {^ROSP(_[0-9]+)?$} $name] ? $name : [continue]}
    }]]
    set bottom [expr {$output_y - 0.5}]
    set previous ""
    foreach name $segments {
        lassign [device_size $devices $name] -> height
        mdevice $devices $name $string_x $bottom v
        if {$previous eq ""} {
            tap $name 1 $string_x $output_y m3
        } else {
            lassign [pin_rect $previous 2] x1 y1 x2
            lassign [pin_rect $name 1] -> -> -> y2
            mpaint m2 [rect $x1 $y1 $x2 $y2]
        }
        set previous $name
        set bottom [expr {$bottom + $height + 0.4}]
    }
    lassign [pad_centre $previous 2] -> shifted
    dict set leaving xp_o [list $string_x $shifted]

    # slave keep-alive cascode and the follower cascodes share IBT
    set ibt_s [expr {$y11 + 1.2}]
    tap QFCPS b -6.3 $ibt_s m3
    if {$keep} {
        tap QK3S b 0.5 $ibt_s m3
    }
    to_trunk IBT $ibt_s 0
    dict lappend trunk_ends IBT $ibt_s
    if {$keep} {
        set k2_s [expr {$y11 + 2.6}]
        tap QK3S e 0.5 $k2_s m3
        to_trunk k2_s $k2_s 0
        trunk_pad k2_s $k2_s
        dict set leaving k2_s [list [trunk_x k2_s] $k2_s]
    }

    # slave follower sinks
    ring_place $devices QFSPS -5.8 $y12 0
    ring_place $devices QFSNS 5.8 $y12 h
    set sink_c [expr {$y11 - 1.0}]
    tap QFCPS e -6.3 [expr {$y11 + 3.5}] m4
    vwire m4 -6.3 [expr {$y11 + 3.5}] $sink_c
    tap QFSPS c -6.3 $sink_c m4
    set bt_sink_s [expr {$y12 + 1.2}]
    tap QFSPS b -6.3 $bt_sink_s m3
    to_trunk bt $bt_sink_s -6.3
    mdevice $devices RFSPS -10.0 [expr {$y12 + 2.0}] 0
    lassign [pad_centre RFSPS 1] -> rfs_top
    tap QFSPS e -6.3 [expr {$y12 + 3.5}] m3
    hwire m3 [expr {$y12 + 3.5}] -6.3 -10.0
    tap RFSPS 1 -10.0 [expr {$y12 + 3.5}] m3
    head_to_ring RFSPS 2 -8.95

    # trunks: clocks, bias lines and the keep-alive cascode emitters
    vwire m4 [trunk_x CKP] [tcl::mathfunc::min {*}[dict get $trunk_ends CKP]] [tcl::mathfunc::max {*}[dict get $trunk_ends CKP]]
    vwire m4 [trunk_x CKN] [tcl::mathfunc::min {*}[dict get $trunk_ends CKN]] [tcl::mathfunc::max {*}[dict get $trunk_ends CKN]]
    vwire m4 [trunk_x bt] $bt_top $bt_sink_s
    dict set leaving bt [list [trunk_x bt] $bt_sink_s]
    dict set leaving vb [list [trunk_x vb] $vb_y]
    dict set leaving IBT [list [trunk_x IBT] [tcl::mathfunc::min {*}[dict get $trunk_ends IBT]]]
    if {[llength [dict get $trunk_ends IBT]] > 1} {
        vwire m4 [trunk_x IBT] {*}[dict get $trunk_ends IBT]
    } else {
        trunk_pad IBT [dict get $trunk_ends IBT]
    }
    ring_ties
    return [dict create leaving $leaving vcc $vcc_points master $master slave $slave master_clocks $master_clocks \
                bottom [lindex $y 13] edge $edge]
}
