# Liberty writer

# Cell area in um2 from the LEF view's SIZE
proc zi::char::lef_area {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "no SIZE in $path"
    }
    return [expr {$width * $height}]
}

proc zi::char::number {value} {
    return [format %.6g $value]
}

# One timing table
proc zi::char::table {kind rows columns values} {
    set lines [list "        $kind (zi_arc) \{" \
        "          index_1 (\"[join [lmap value $rows { number $value }] {, }]\");" \
        "          index_2 (\"[join [lmap value $columns { number $value }] {, }]\");" \
        "          values ( \\"]
    set count [llength $values]
    set index 0
    foreach row $values {
        incr index
        set end [expr {$index < $count ? ", \\" : " \\"}]
        lappend lines "            \"[join [lmap value $row { number $value }] {, }]\"$end"
    }
    lappend lines "          );" "        \}"
    return [join $lines \n]
}

# Library header of a corner
proc zi::char::header {name corner} {
    variable transitions
    variable loads
    set facts [corner $corner]
    set vdd [dict get $facts vdd]
    set temp [dict get $facts temp]
    return [join [list \
        "library ($name) \{" \
        "  comment : \"zinc-rowguard cells; comparator figures measured by char/characterise.tcl with ngspice on the extracted netlists in the fixtures of signoff/zi_lib.toml (zi_cmp_ms fed by zi_cmp_bias), row cells with their area only\";" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  slew_derate_from_library : 1;" \
        "  nom_process : 1;" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;" \
        "  default_max_transition : 0.5;" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : $temp;" \
        "    voltage : $vdd;" \
        "  \}" \
        "  default_operating_conditions : $name;" \
        "  voltage_map (VDD, [number $vdd]);" \
        "  voltage_map (VSS, 0);" \
        "  lu_table_template (zi_arc) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 (\"[join [lmap value $transitions { number $value }] {, }]\");" \
        "    index_2 (\"[join [lmap value $loads { number $value }] {, }]\");" \
        "  \}"] \n]
}

# One cell from its characterisation facts
proc zi::char::cell_text {facts area directions} {
    variable transitions
    variable loads
    set cell [dict get $facts cell]
    set lines [list "  cell ($cell) \{" "    area : [number $area];"]
    set arcs [dict exists $facts arc]
    if {$arcs && "Q" in [dict get $facts ports]} {
        lappend lines "    ff (IQ, IQN) \{" "      clocked_on : \"!CKP\";" "      next_state : \"INP\";" "    \}"
    }
    foreach port [dict get $facts ports] {
        if {![dict exists $directions $port]} { continue }
        set direction [dict get $directions $port]
        lappend lines "    pin ($port) \{" "      direction : $direction;"
        if {[dict exists $facts capacitance $port]} {
            lappend lines "      capacitance : [number [dict get $facts capacitance $port]];"
        }
        if {$port eq "CKP"} {
            lappend lines "      clock : true;"
        }
        if {$port eq "Q" && $arcs} {
            lappend lines "      function : \"IQ\";" "      timing () \{" \
                "        related_pin : \"CKP\";" "        timing_type : falling_edge;" \
                "        timing_sense : non_unate;"
            foreach {kind figure} {cell_rise delay_rise rise_transition transition_rise
                                   cell_fall delay_fall fall_transition transition_fall} {
                set values {}
                foreach transition $transitions {
                    lappend values [lmap load $loads { dict get $facts arc $transition $load $figure }]
                }
                lappend lines [table $kind $transitions $loads $values]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]
}

# A row cell without logic: its area and its power pins
proc zi::char::physical_text {cell area} {
    set lines [list "  cell ($cell) \{" "    area : [number $area];" "    dont_touch : true;" "    dont_use : true;"]
    if {[string match zi_decap_* $cell]} {
        lappend lines "    is_decap_cell : true;"
    }
    lappend lines "    pg_pin (VDD) \{" "      voltage_name : VDD;" "      pg_type : primary_power;" "    \}" \
        "    pg_pin (VSS) \{" "      voltage_name : VSS;" "      pg_type : primary_ground;" "    \}" "  \}"
    return [join $lines \n]
}
