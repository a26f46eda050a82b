# zi generator package

namespace eval zi {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
    variable seed 1
}

# Parse a value with an SI suffix (1.0m, 100u, 350, 2k)
proc zi::si {text} {
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|[fpnumkgt])?$} \
            [string tolower [string trim $text]] -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    return [expr {double($mantissa) * [dict get $scale $suffix]}]
}

# Parse -flag value pairs against a dict of defaults and checks
#   spec: flag -> {default check} with check one of: current, nonneg, positive, name, int
proc zi::parse_args {command spec arguments} {
    set values [dict create]
    dict for {flag entry} $spec {
        dict set values [string range $flag 1 end] [lindex $entry 0]
    }
    set count [llength $arguments]
    for {set i 0} {$i < $count} {incr i} {
        set flag [lindex $arguments $i]
        if {![dict exists $spec $flag]} {
            error "$command: unknown argument '$flag'"
        }
        if {$i + 1 >= $count} {
            error "$command: argument $flag needs a value"
        }
        incr i
        set text [lindex $arguments $i]
        set check [lindex [dict get $spec $flag] 1]
        if {[catch {zi::si $text} value]} {
            if {$check eq "name"} {
                set value $text
            } else {
                error "$command: argument $flag is not a number: '$text'"
            }
        }
        switch -- $check {
            positive {
                if {$value <= 0} { error "$command: argument $flag must be above zero: '$text'" }
            }
            nonneg {
                if {$value < 0} { error "$command: argument $flag must not be negative: '$text'" }
            }
            int {
                if {$value != round($value) || $value < 1} {
                    error "$command: argument $flag must be a whole number from 1: '$text'"
                }
                set value [expr {int(round($value))}]
            }
        }
        dict set values [string range $flag 1 end] $value
    }
    return $values
}

# Format a length in um for a netlist
proc zi::um {value} {
    return [format %gu $value]
}

foreach file {cdl.tcl cmp.tcl} {
    set path [file join $zi::home $file]
    if {[file exists $path]} { source $path }
}
foreach file {devices.tcl route.tcl mirror.tcl views.tcl} {
    set path [file join $zi::home $file]
    if {[file exists $path] && [info commands magic::*] ne ""} { source $path }
}
unset -nocomplain file path

package provide zi 0.1
