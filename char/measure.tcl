# Measurement decks and their results

# Ports of a subcircuit, in order
proc zi::char::subckt_ports {netlist cell} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "no .subckt $cell in $netlist"
}

# Inputs whose capacitance the Liberty view carries
proc zi::char::input_pins {ports} {
    return [lmap port $ports { expr {$port in {INP INN CKP CKN} ? $port : [continue]} }]
}

# Deck lines shared by every measurement, with the cell's fixture and the
# netlists of the library cells in it
proc zi::char::deck_head {setup title} {
    dict with setup {}
    set lines [list "* $title" [models $corner] ".include $netlist"]
    foreach path $includes {
        lappend lines ".include $path"
    }
    lappend lines "Vcc VCC 0 {vcc}" "Vdd VDD 0 {vdd}" "Vss VSS 0 0" {*}$fixture
    return [join $lines \n]
}

# Instance line; every port is driven by the net of its own name. The slave
# latches at t = 0 in the arc deck, so its outputs start equal: without that
# the operating point of zi_cmp_ms did not converge at ss.
proc zi::char::instance {cell ports} {
    return "xdut [join $ports] $cell\n.ic v(xdut.op_s)={vcc-0.17} v(xdut.on_s)={vcc-0.17}"
}

# Levels of the partner in the capacitance decks of a pin; the clock pair has
# one deck, since its partner ramps against it
proc zi::char::partners {pin} {
    return [expr {$pin in {CKP CKN} ? {against} : {low high}}]
}

# Charge that a pin takes over its swing, ramped up and down. The clock pair
# is driven as it is in use, CKN ramping against CKP, so that the coupling
# between them counts twice. INN is the reference of INP, so it is held at
# PARTNER (low or high) while INP moves, and the other way round.
proc zi::char::capacitance_deck {setup pin partner} {
    dict with setup {}
    set pairs [dict create INP INN INN INP CKP CKN CKN CKP]
    set other_pin [dict get $pairs $pin]
    set clock [expr {$pin in {CKP CKN}}]
    set title [expr {$clock ? "$other_pin against it" : "partner $partner"}]
    set lines [list [deck_head $setup "$cell $pin capacitance at $corner, $title"]]
    set ramp "0 %s 1n %s 1.02n %s 2n %s 2.02n %s 3n %s"
    foreach other {INP INN CKP CKN} {
        if {$other eq $pin || $other ni $ports} { continue }
        lassign [pin_levels $levels $other $corner] low high
        if {$other eq $other_pin && $clock} {
            lappend lines "V$other $other 0 PWL([format $ramp {*}[lmap value [list $high $high $low $low $high $high] { level_text $value }]])"
            continue
        }
        if {$other eq $other_pin} {
            set held [expr {$partner eq "high" ? $high : $low}]
        } else {
            set held [expr {$other in {INN CKN} ? $high : $low}]
        }
        lappend lines "V$other $other 0 [level_text $held]"
    }
    lassign [pin_levels $levels $pin $corner] low high
    lappend lines "V$pin $pin 0 PWL([format $ramp {*}[lmap value [list $low $low $high $high $low $low] { level_text $value }]])"
    lappend lines "Vmeter $pin ${pin}_dut 0"
    set dut_ports [lmap port $ports { expr {$port eq $pin ? "${pin}_dut" : $port} }]
    lappend lines "xdut [join $dut_ports] $cell"
    lappend lines ".control" "tran 0.5p 3n 0 2p" \
        "meas tran high avg i(vmeter) from=1.8n to=1.99n" \
        "meas tran low avg i(vmeter) from=2.8n to=2.99n" \
        "meas tran rise integ i(vmeter) from=0.99n to=1.3n" \
        "meas tran fall integ i(vmeter) from=1.99n to=2.3n" \
        "echo swing = [level_span $low $high $corner]" \
        "quit" ".endc" ".end"
    return [join $lines \n]
}

# CKP falling to Q, rising at the third decision and falling at the fourth
proc zi::char::arc_deck {setup transition load} {
    variable period
    dict with setup {}
    set ramp [expr {$transition * 1e-9 / 0.6}]
    set half [expr {$period / 2.0}]
    set lines [list [deck_head $setup "$cell CKP to Q at $corner, $transition ns, $load pF"]]
    set width [expr {$half - $ramp}]
    lassign [pin_levels $levels CKP $corner] clock_low clock_high
    lassign [pin_levels $levels CKN $corner] inverse_low inverse_high
    lappend lines [format "Vckp CKP 0 PULSE(%s %s %.6g %.6g %.6g %.6g %.6g)" \
        [level_text $clock_high] [level_text $clock_low] $half $ramp $ramp $width $period]
    lappend lines [format "Vckn CKN 0 PULSE(%s %s %.6g %.6g %.6g %.6g %.6g)" \
        [level_text $inverse_low] [level_text $inverse_high] $half $ramp $ramp $width $period]

    # decisions negative, negative, positive, negative at the input levels,
    # each settled a quarter period before its edge; the first two only
    # settle Q
    set rise_at [expr {$period * 1.75}]
    set fall_at [expr {$period * 2.75}]
    foreach pin {INP INN} {
        lassign [pin_levels $levels $pin $corner] low high

        # swap the levels of INN so that it moves against INP
        if {$pin eq "INN"} {
            lassign [list $low $high] high low
        }
        set points [list 0 [level_text $low] $rise_at [level_text $low] [expr {$rise_at + 10e-12}] [level_text $high] \
                        $fall_at [level_text $high] [expr {$fall_at + 10e-12}] [level_text $low]]
        lappend lines "V[string tolower $pin] $pin 0 PWL([join $points])"
    }
    lappend lines "Cload Q 0 ${load}p" [instance $cell $ports]

    # Measure levels are numbers, because .control cannot read .param values
    set vdd [dict get [corner $corner] vdd]
    set middle [level_value [level_middle $clock_low $clock_high] $corner]
    set half [expr {0.5 * $vdd}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    lappend lines ".control" [format "tran 1p %.6g 0 4p" [expr {4.5 * $period}]] \
        "meas tran delay_rise trig v(ckp) val=$middle fall=3 targ v(q) val=$half rise=last" \
        "meas tran delay_fall trig v(ckp) val=$middle fall=4 targ v(q) val=$half fall=last" \
        "meas tran transition_rise trig v(q) val=$low rise=last targ v(q) val=$high rise=last" \
        "meas tran transition_fall trig v(q) val=$high fall=last targ v(q) val=$low fall=last" \
        "print delay_rise delay_fall transition_rise transition_fall" \
        "quit" ".endc" ".end"
    return [join $lines \n]
}

# Run every deck in its own folder, a job pool as wide as the machine
proc zi::char::run_decks {decks folder} {
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    set init [spiceinit]
    set list {}
    dict for {name text} $decks {
        set run [file join $folder $name]
        file mkdir $run
        foreach {file content} [list deck.sp "$text\n" .spiceinit $init] {
            set handle [open [file join $run $file] w]
            puts -nonewline $handle $content
            close $handle
        }
        lappend list $run
    }
    set jobs [expr {[info exists ::env(ZI_JOBS)] ? $::env(ZI_JOBS) : [exec nproc]}]
    set handle [open [file join $folder runs.txt] w]
    puts $handle [join $list \n]
    close $handle
    puts "running [llength $list] ngspice decks, $jobs at a time"
    set command "xargs -P $jobs -I RUN sh -c 'cd RUN && ngspice -b deck.sp > ngspice.log 2>&1' < runs.txt"
    exec sh -c "cd [list $folder] && $command"

    set results [dict create]
    foreach run $list {
        dict set results [file tail $run] [read_figures [file join $run ngspice.log]]
    }
    return $results
}

# Figures printed as "name = number"; an ngspice error or no figure at all fails
proc zi::char::read_figures {path} {
    if {![file exists $path]} {
        error "no ngspice log at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach pattern {{(?in)^\s*error} {(?i)aborted} {(?i)timestep too small}} {
        if {[regexp $pattern $text line]} {
            error "ngspice reported a failure in $path"
        }
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> name value]
            && [string is double -strict $value]} {
            dict set figures [string tolower $name] $value
        }
    }
    if {[dict size $figures] == 0} {
        error "no figure in $path"
    }
    return $figures
}

# One figure of a run, which must be there
proc zi::char::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name is missing"
    }
    return [dict get $figures $name]
}

# Pin capacitance in pF: the charge of each ramp less the DC current's share,
# over the swing, averaged over both ramps
proc zi::char::pin_capacitance {figures pin} {
    set swing [figure $figures swing]
    if {$swing <= 0} {
        error "pin $pin has no swing"
    }
    set window 0.31e-9
    set rise [expr {[figure $figures rise] - [figure $figures high] * $window}]
    set fall [expr {[figure $figures fall] - [figure $figures low] * $window}]
    return [expr {abs($rise - $fall) / (2.0 * $swing) * 1e12}]
}

# Delays and transitions of one table point in ns
proc zi::char::arc_figures {figures} {
    set result [dict create]
    foreach name {delay_rise delay_fall transition_rise transition_fall} {
        set value [figure $figures $name]
        if {$value <= 0} {
            error "$name is not positive: $value"
        }
        dict set result $name [expr {$value * 1e9}]
    }
    return $result
}
