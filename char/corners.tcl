# Corners of the library

namespace eval zi::char {
    # name: MOS corner, HBT/R/C corner, VDD, VCC, temperature
    variable corners {
        tt {mos tt bip typ vdd 1.2  vcc 3.3   temp 25}
        ss {mos ss bip wcs vdd 1.08 vcc 3.135 temp 125}
        ff {mos ff bip bcs vdd 1.32 vcc 3.465 temp -40}
    }
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
}

# Facts of one corner, or an error naming it
proc zi::char::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# Model lines of a deck at a corner
proc zi::char::models {name} {
    variable pdk_root
    set facts [corner $name]
    set models [file join $pdk_root ihp-sg13g2 libs.tech ngspice models]
    set mos [dict get $facts mos]
    set bip [dict get $facts bip]
    return [join [list \
        ".lib $models/cornerMOSlv.lib mos_$mos" \
        ".lib $models/cornerHBT.lib hbt_$bip" \
        ".lib $models/cornerRES.lib res_$bip" \
        ".lib $models/cornerCAP.lib cap_$bip" \
        ".temp [dict get $facts temp]" \
        ".param vdd=[dict get $facts vdd] vcc=[dict get $facts vcc]"] \n]
}

# .spiceinit that loads the kit's compiled models
proc zi::char::spiceinit {} {
    variable pdk_root
    set lines {}
    foreach osdi {psp103 r3_cmc mosvar} {
        lappend lines "osdi [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi $osdi.osdi]"
    }
    lappend lines "set num_threads=1"
    return "[join $lines \n]\n"
}
