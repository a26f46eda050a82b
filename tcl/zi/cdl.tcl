# CDL view from an intent

# Device line for one intent entry
proc zi::cdl_device {device} {
    set name [dict get $device name]
    set type [dict get $device type]
    set nets [dict get $device nets]
    set params [expr {[dict exists $device params] ? [dict get $device params] : {}}]
    switch -- $type {
        npn13G2 {
            set pins [list [dict get $nets c] [dict get $nets b] [dict get $nets e] [dict get $nets bn]]
            return "X$name [join $pins] npn13G2 Nx=[dict get $params Nx]"
        }
        rppd - rsil - rhigh {
            set pins [list [dict get $nets 1] [dict get $nets 2] [dict get $nets bn]]
            set w [zi::um [dict get $params w]]
            set l [zi::um [dict get $params l]]
            return "X$name [join $pins] $type w=$w l=$l m=1 b=0"
        }
        cap_cmim {
            set pins [list [dict get $nets 1] [dict get $nets 2]]
            set w [zi::um [dict get $params w]]
            set l [zi::um [dict get $params l]]
            return "X$name [join $pins] cap_cmim w=$w l=$l m=1"
        }
        sg13_lv_nmos - sg13_lv_pmos - sg13_hv_nmos - sg13_hv_pmos {
            set pins [list [dict get $nets d] [dict get $nets g] [dict get $nets s] [dict get $nets b]]
            if {[string match *nmos $type] && [dict get $nets b] ne "VSS"} {
                error "zi::cdl_device: $name ties its body to [dict get $nets b]; an NMOS body is the substrate, VSS"
            }
            set w [zi::um [dict get $params w]]
            set l [zi::um [dict get $params l]]
            set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
            return "X$name [join $pins] $type w=$w l=$l ng=$ng m=1"
        }
        default {
            error "zi::cdl_device: unknown device type '$type' of $name"
        }
    }
}

# Subcircuit text of a whole intent
proc zi::cdl_text {intent} {
    set cell [dict get $intent cell]
    set lines [list "* $cell, written by zi::views from the generator's intent" \
                   ".SUBCKT $cell [join [dict get $intent ports]]"]
    foreach device [dict get $intent devices] {
        lappend lines [zi::cdl_device $device]
    }
    lappend lines ".ENDS $cell"
    return "[join $lines \n]\n"
}
