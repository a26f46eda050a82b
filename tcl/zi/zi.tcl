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

# Parse -flag value pairs against an argument table
#   table: flag -> {default low high ?kind? ?reason?}, kind one of number
#   (default), int, or zero (0 or a value in low..high). COMMAND is the
#   command that the user typed, which every error names.
proc zi::parse_args {command table arguments} {
    set values [dict create]
    dict for {flag entry} $table {
        set value [zi::si [lindex $entry 0]]
        if {[lindex $entry 3] eq "int"} { set value [expr {int($value)}] }
        dict set values [string range $flag 1 end] $value
    }
    set given {}
    set count [llength $arguments]
    for {set i 0} {$i < $count} {incr i} {
        set flag [lindex $arguments $i]
        if {![dict exists $table $flag]} {
            error "$command: unknown argument '$flag' (known: [join [dict keys $table] {, }])"
        }
        if {$flag in $given} {
            error "$command: argument $flag is given twice"
        }
        lappend given $flag
        if {$i + 1 >= $count} {
            error "$command: argument $flag needs a value"
        }
        incr i
        set text [lindex $arguments $i]
        if {[catch {zi::si $text} value]} {
            error "$command: argument $flag is not a number: '$text'"
        }
        dict set values [string range $flag 1 end] [zi::in_range $command $flag $value $text [dict get $table $flag]]
    }
    return $values
}

# VALUE if it lies in the range of its table entry, else an error naming FLAG
proc zi::in_range {command flag value text entry} {
    lassign $entry default low high kind reason
    set low [zi::si $low]
    set high [zi::si $high]
    set span "[lindex $entry 1]..[lindex $entry 2]"
    if {$kind eq "zero" && $value == 0} {
        return 0.0
    }
    if {$kind eq "int" && $value != round($value)} {
        error "$command: argument $flag must be a whole number in $span: '$text'"
    }
    if {$value < $low || $value > $high} {
        set words [expr {$kind eq "zero" ? "must be 0 or lie in $span" : "must lie in $span"}]
        set why [expr {$reason eq "" ? "" : " ($reason)"}]
        error "$command: argument $flag $words: '$text'$why"
    }
    return [expr {$kind eq "int" ? int(round($value)) : $value}]
}

# Run BODY, and name the arguments FLAGS of COMMAND in any error it raises
proc zi::from_arguments {command flags body} {
    if {[catch {uplevel 1 $body} message]} {
        set message [regsub {^zi::[a-z_]+: } $message ""]
        set words [expr {[llength $flags] > 1 ? "arguments [join $flags { and }] give" : "argument $flags gives"}]
        error "$command: $words a device that cannot be drawn: $message"
    }
}

# Format a length in um for a netlist
proc zi::um {value} {
    return [format %gu $value]
}

# Every file of the package, in order. A missing file stops the load, since
# a generator without one of its parts would build something else. The
# drawing procedures need Magic only when they are called.
foreach file {devices.tcl template.tcl cdl.tcl cmp.tcl bias.tcl row.tcl decap.tcl tapcol.tcl library.tcl route.tcl mirror.tcl views.tcl} {
    set path [file join $zi::home $file]
    if {![file exists $path]} {
        error "package zi: $path is missing"
    }
    source $path
}
unset -nocomplain file path

package provide zi 0.1
