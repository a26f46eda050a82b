# Comparator intent

namespace eval zi {
    # rppd typical sheet and head resistance, fitted to ngspice at 27 C
    variable rppd_sheet 260.0
    variable rppd_head 70e-6
    variable vt 0.02585
    variable ibt 100e-6
    variable ibk 10e-6
    variable rppd_longest 4.5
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

# One rppd, or a series string of equal segments where it would be longer than
# fits between the VSS rails of an npn13G2 row
proc zi::rppd {name group stage a b ohms w} {
    variable rppd_longest
    set pieces 1
    while {[zi::rppd_length [expr {$ohms / $pieces}] $w] > $rppd_longest} {
        incr pieces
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

# Devices of one latch stage
proc zi::cmp_stage {stage values inp inn track latch} {
    set tag [string toupper $stage]
    set s _$stage
    set ibias [dict get $values ibias]
    set ikeep [dict get $values ikeep]
    set nin [dict get $values nin]
    set rl [dict get $values rl]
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

    # loads
    lappend devices {*}[zi::rppd RL1$tag load $stage VCC op$s $rl 1.0]
    lappend devices {*}[zi::rppd RL2$tag load $stage VCC on$s $rl 1.0]

    # tail source
    set nx [dict get $values ntail]
    lappend devices [zi::npn QT$tag tail $stage tail$s bt te$s $nx]
    lappend devices {*}[zi::rppd RT$tag degeneration $stage te$s VSS \
                         [zi::mirror_ohms 0.3 $ibt 1 $ibias $nx] 1.0]

    # keep-alive source, lower device and two cascodes
    if {$ikeep > 0} {
        lappend devices [zi::npn QK1$tag keepalive $stage k1$s IBK ke$s 2]
        lappend devices [zi::npn QK2$tag keepalive $stage k2$s va k1$s 1]
        lappend devices [zi::npn QK3$tag keepalive $stage L$s IBT k2$s 1]
        lappend devices {*}[zi::rppd RK$tag degeneration $stage ke$s VSS \
                             [zi::mirror_ohms 0.2 $ibk 1 $ikeep 2] 0.5]
    }
    return $devices
}

# Emitter follower with a cascoded, degenerated sink
#   OUT is the follower's emitter, or the far end of the shift resistor.
proc zi::cmp_follower {name stage in out current shift cascode} {
    set tag [string toupper $stage]
    set s _$stage
    variable ibt
    set lower [string tolower $name]
    set nx [expr {$current > 0.6e-3 ? 2 : 1}]

    if {$shift > 0} {
        set emitter f$lower$s
        lappend devices [zi::npn QF$name$tag follower $stage VCC $in $emitter 1]
        lappend devices {*}[zi::rppd RSH$name$tag shift $stage $emitter $out [expr {$shift / $current}] 1.0]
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
    variable output_defaults {
        ishift 300e-6
        drop 1.35
        rclamp 7000
        rbias 20000
    }
}

proc zi::mos {name type d g s b w l {ng 1}} {
    return [dict create name $name type $type nets [dict create d $d g $g s $s b $b] \
                params [dict create w $w l $l ng $ng] group cmos stage o]
}

# Value of KEY from the comparator values, or the output stage default
proc zi::output_value {values key} {
    variable output_defaults
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return [dict get $output_defaults $key]
}

# Devices from QP and QN to the rail-to-rail output Q
proc zi::cmp_output {values} {
    variable ibt

    set ishift [zi::output_value $values ishift]
    set drop [zi::output_value $values drop]
    set rclamp [zi::output_value $values rclamp]
    set rbias [zi::output_value $values rbias]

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

# Circuit intent of zi_cmp_ms (I1 above zero) or zi_cmp_ref (I1 = 0)
proc zi::cmp_intent {args} {
    set values [zi::parse_args zi::cmp_intent {
        -ibias   {1.0m positive}
        -ikeep   {100u nonneg}
        -rl      {350 positive}
        -nin     {1 int}
        -ntail   {4 int}
        -ifollow {0.9m positive}
        -iout    {0.5m positive}
        -shift   {0.3 nonneg}
    } $args]
    dict for {key value} $values {
        dict set values $key [zi::si $value]
    }
    foreach flag {nin ntail} {
        dict set values $flag [expr {int([dict get $values $flag])}]
        if {[dict get $values $flag] > 10} {
            error "zi::cmp_intent: argument -$flag must lie in 1..10: '[dict get $values $flag]'"
        }
    }
    set ikeep [dict get $values ikeep]
    set keep [expr {$ikeep > 0}]
    variable ibt
    variable ibk

    # latch stages, the master tracks while CKP is high
    set devices [zi::cmp_stage m $values INP INN CKP CKN]
    lappend devices {*}[zi::cmp_stage s $values ip_s in_s CKN CKP]

    # master followers with level shift
    set ifollow [dict get $values ifollow]
    set shift [dict get $values shift]
    lappend devices {*}[zi::cmp_follower P m op_m ip_s $ifollow $shift vb]
    lappend devices {*}[zi::cmp_follower N m on_m in_s $ifollow $shift vb]

    # output followers
    set iout [dict get $values iout]
    lappend devices {*}[zi::cmp_follower P s op_s QP $iout 0 IBT]
    lappend devices {*}[zi::cmp_follower N s on_s QN $iout 0 IBT]

    # CMOS output in the VDD domain
    lappend devices {*}[zi::cmp_output $values]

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

    return [dict create \
        cell [expr {$keep ? "zi_cmp_ms" : "zi_cmp_ref"}] \
        ports $ports \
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

# Rows of the layout from the bottom, by device name; a resistor split into
# segments takes its name's place
proc zi::cmp_floorplan {intent} {
    set names [lmap device [dict get $intent devices] { dict get $device name }]
    set plan {
        {RTM RKM QK1M RFSPM QFSPM RFSNM QFSNM QFSNS RFSNS QFSPS RFSPS QK1S RKS RTS}
        {RODP QOSP QOCP QTM QK2M QFCPM QFCNM QTS QK2S QFCNS QFCPS QOCN QOSN RODN}
        {Q1M Q2M RB QB RBA RBB RBC Q1S Q2S RBK QBK ROB}
        {Q3M Q4M QK3M Q6M Q5M RSHPM RSHNM Q5S Q6S QK3S Q4S Q3S}
        {RL1M Q7M Q8M RL2M QFPM QFNM QFPS RL1S Q7S Q8S RL2S QFNS}
        {ROSP QOLP ROLP MP0 MP1 MP2 MP3 MN1 MN2 MN3 MP4 MN4 MP5 ROLN QOLN ROSN}
    }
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
        lappend rows $kept
    }
    set placed [concat {*}$rows]
    foreach name $names {
        if {$name ni $placed} {
            error "zi::cmp_floorplan: device $name has no place"
        }
    }

    # Mirror the right half of every matched pair
    set orient {}
    foreach name {Q2M Q5M Q6M Q8M RL2M QFNM QFSNM QFCNM RSHNM Q1S Q3S Q4S Q8S RL2S QFNS QFSPS QFCPS QK1S QK2S QK3S QTS QOCN QOSN RODN QOLN ROLN ROSN} {
        if {$name in $names} {
            dict set orient $name h
        }
    }
    return [dict create rows $rows orient $orient]
}

# Build zi_cmp_ms, or zi_cmp_ref when -ikeep is 0
proc zi::cmp {args} {
    set intent [zi::cmp_intent {*}$args]
    set floorplan [zi::cmp_floorplan $intent]
    set cell [dict get $intent cell]
    if {[cellname list exists $cell] ne 0} {
        cellname delete $cell
    }
    zi::block $intent $floorplan
    property LEFclass BLOCK
    return $cell
}
