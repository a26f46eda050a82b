# Corners and pin levels of the library

source [file join [file dirname [file normalize [info script]]] toml.tcl]

namespace eval zi::char {
    variable library_file [file join [file dirname [file dirname [file normalize [info script]]]] signoff zi_lib.toml]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable library_cache {}
}

# Sign-off file as a dict, read once for each path
proc zi::char::library {} {
    variable library_file
    variable library_cache
    if {[lindex $library_cache 0] ne $library_file} {
        set library_cache [list $library_file [zi::toml::read_file $library_file]]
    }
    return [lindex $library_cache 1]
}

# Every corner by name: the [[corner]] tables, then the corner_NAME strings
# of [vars] that `make corners` adds
proc zi::char::corners {} {
    variable library_file
    set document [library]
    set corners [dict create]
    if {[dict exists $document corner]} {
        foreach table [dict get $document corner] {
            if {![dict exists $table name]} {
                error "a \[\[corner\]\] of $library_file has no name"
            }
            set name [dict get $table name]
            set facts [dict create]
            foreach key {process vdd temp} {
                if {![dict exists $table $key]} {
                    error "corner $name of $library_file has no $key"
                }
                dict set facts $key [dict get $table $key]
            }
            foreach key {hbt res cap} {
                dict set facts $key [expr {[dict exists $table $key] ? [dict get $table $key] : "typ"}]
            }
            if {![dict exists $table params vcc]} {
                error "corner $name of $library_file has no params.vcc"
            }
            dict set facts vcc [dict get $table params vcc]
            dict set corners $name [checked_corner $name $facts]
        }
    }
    if {[dict exists $document vars]} {
        dict for {key text} [dict get $document vars] {
            if {![regexp {^corner_(.+)$} $key -> name]} { continue }
            dict set corners $name [checked_corner $name [corner_words $name $text]]
        }
    }
    if {[dict size $corners] == 0} {
        error "$library_file has no corner"
    }
    return $corners
}

# Facts of a corner string such as "process=ff hbt=bcs ... temp=-40"
proc zi::char::corner_words {name text} {
    variable library_file
    set facts [dict create hbt typ res typ cap typ]
    set given {}
    foreach word $text {
        if {![regexp {^([a-z]+)=(\S+)$} $word -> key value]
                || $key ni {process hbt res cap vdd vcc temp} || $key in $given} {
            error "corner_$name of $library_file: cannot read '$word'"
        }
        lappend given $key
        dict set facts $key $value
    }
    foreach key {process vdd vcc temp} {
        if {$key ni $given} {
            error "corner_$name of $library_file has no $key"
        }
    }
    return $facts
}

proc zi::char::checked_corner {name facts} {
    variable library_file
    foreach key {vdd vcc temp} {
        if {![string is double -strict [dict get $facts $key]]} {
            error "corner $name of $library_file: $key '[dict get $facts $key]' is not a number"
        }
    }
    foreach key {hbt res cap} {
        if {[dict get $facts $key] ni {typ wcs bcs}} {
            error "corner $name of $library_file: $key library '[dict get $facts $key]' is not typ, wcs or bcs"
        }
    }
    if {![regexp {^[a-z]+$} [dict get $facts process]]} {
        error "corner $name of $library_file: process '[dict get $facts process]' is not a MOS corner name"
    }
    return [dict create process [dict get $facts process] hbt [dict get $facts hbt] \
                res [dict get $facts res] cap [dict get $facts cap] \
                vdd [dict get $facts vdd] vcc [dict get $facts vcc] temp [dict get $facts temp]]
}

# Facts of one corner, or an error naming it
proc zi::char::corner {name} {
    set corners [corners]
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
    return [join [list \
        ".lib $models/cornerMOSlv.lib mos_[dict get $facts process]" \
        ".lib $models/cornerMOShv.lib mos_[dict get $facts process]" \
        ".lib $models/cornerHBT.lib hbt_[dict get $facts hbt]" \
        ".lib $models/cornerRES.lib res_[dict get $facts res]" \
        ".lib $models/cornerCAP.lib cap_[dict get $facts cap]" \
        ".temp [dict get $facts temp]" \
        ".param vdd=[dict get $facts vdd] vcc=[dict get $facts vcc]"] \n]
}

# The [[cell]] table of a cell
proc zi::char::cell_table {cell} {
    variable library_file
    set document [library]
    set found {}
    if {[dict exists $document cell]} {
        foreach table [dict get $document cell] {
            if {[dict exists $table name] && [dict get $table name] eq $cell} {
                set found $table
            }
        }
    }
    if {$found eq ""} {
        error "no \[\[cell\]\] $cell in $library_file"
    }
    return $found
}

# SPICE lines that sign-off places around a cell, and the library cells that
# they instantiate
proc zi::char::fixture {cell} {
    variable library_file
    set table [cell_table $cell]
    if {![dict exists $table fixture] || [string trim [dict get $table fixture]] eq ""} {
        error "cell $cell of $library_file has no fixture"
    }
    set lines [lmap line [split [dict get $table fixture] \n] {
        expr {[string trim $line] eq "" ? [continue] : [string trim $line]}
    }]
    set known [expr {[dict exists [library] library cells] ? [dict get [library] library cells] : {}}]
    set cells {}
    foreach line $lines {
        if {[string tolower [string index $line 0]] ne "x"} { continue }
        set words [lmap word [lrange $line 1 end] { expr {[string match *=* $word] ? [continue] : $word} }]
        set model [lindex $words end]
        if {[llength $words] < 2 || $model ni $known} {
            error "cell $cell of $library_file: fixture line '$line' names no library cell"
        }
        if {$model eq $cell} {
            error "cell $cell of $library_file: its fixture instantiates the cell itself"
        }
        if {$model ni $cells} {
            lappend cells $model
        }
    }
    return [dict create lines $lines cells $cells]
}

# Pin levels of a cell as {low high} by pin, each level a linear form
# {vcc A vdd B offset C}
proc zi::char::levels {cell} {
    variable library_file
    set found [cell_table $cell]
    if {![dict exists $found levels]} {
        error "cell $cell of $library_file has no levels"
    }
    set levels [dict create]
    dict for {pin pair} [dict get $found levels] {
        if {[llength $pair] != 2} {
            error "cell $cell of $library_file: levels of $pin are not a low and a high level"
        }
        dict set levels $pin [lmap text $pair {
            if {[catch {parse_level $text} form]} {
                error "cell $cell of $library_file: level '$text' of $pin does not parse"
            }
            set form
        }]
    }
    return $levels
}

# Low and high level of one pin, checked at a corner
proc zi::char::pin_levels {levels pin corner} {
    if {![dict exists $levels $pin]} {
        error "no levels for pin $pin"
    }
    lassign [dict get $levels $pin] low high
    if {[level_value $low $corner] >= [level_value $high $corner]} {
        error "levels of $pin are not low then high at $corner"
    }
    return [list $low $high]
}

# Linear form of "vcc - 0.85", "0.1 * vdd", "vcc" or a number
proc zi::char::parse_level {text} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set form [dict create vcc 0 vdd 0 offset 0]
    set text [string trim $text]
    if {[regexp "^($number)\$" $text -> value]} {
        dict set form offset $value
    } elseif {[regexp "^(vcc|vdd)\$" $text -> supply]} {
        dict set form $supply 1
    } elseif {[regexp "^(vcc|vdd)\\s*(\[-+\])\\s*($number)\$" $text -> supply sign value]} {
        dict set form $supply 1
        dict set form offset [expr {$sign eq "-" ? -$value : $value}]
    } elseif {[regexp "^($number)\\s*\\*\\s*(vcc|vdd)\$" $text -> value supply]
              || [regexp "^(vcc|vdd)\\s*\\*\\s*($number)\$" $text -> supply value]} {
        dict set form $supply $value
    } else {
        error "level '$text' does not parse"
    }
    return $form
}

# Volts of a level at a corner
proc zi::char::level_value {form corner} {
    set facts [corner $corner]
    return [expr {[dict get $form vcc] * [dict get $facts vcc] + [dict get $form vdd] * [dict get $facts vdd]
                  + [dict get $form offset]}]
}

# Level halfway between two
proc zi::char::level_middle {first second} {
    return [dict map {key value} $first { expr {($value + [dict get $second $key]) / 2.0} }]
}

# Volts between two levels at a corner, the forms subtracted first so that
# the supplies cancel exactly
proc zi::char::level_span {first second corner} {
    set difference [dict map {key value} $second { expr {$value - [dict get $first $key]} }]
    return [expr {abs([level_value $difference $corner])}]
}

# Deck expression of a level, such as {vcc-0.85}
proc zi::char::level_text {form} {
    set terms {}
    foreach supply {vcc vdd} {
        set scale [dict get $form $supply]
        if {$scale == 0} { continue }
        lappend terms [expr {$scale == 1 ? $supply : [format %g*%s $scale $supply]}]
    }
    set offset [dict get $form offset]
    if {$terms eq ""} {
        return [format %g $offset]
    }
    set text [join $terms +]
    if {$offset != 0} {
        append text [format %+g $offset]
    }
    return "\{$text\}"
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
