# Comparator characterisation
#   tclsh char/characterise.tcl CELL CORNER NETLIST FOLDER

namespace eval zi::char {
    variable here [file dirname [file normalize [info script]]]
}
source [file join $zi::char::here corners.tcl]
source [file join $zi::char::here measure.tcl]
source [file join $zi::char::here liberty.tcl]

namespace eval zi::char {
    # table of the CKP to Q arc: 20-80 % clock transition (ns) by Q load (pF)
    variable transitions {0.01 0.04}
    variable loads {0.002 0.01 0.03}
    variable period 1.2e-9
}

# Currents of the bias pins from the generator's intent. Each must go to a
# port of the netlist, since a current into a node of nothing else leaves no
# operating point.
proc zi::char::bias_currents {cell ports} {
    variable here
    lappend ::auto_path [file join [file dirname $here] tcl]
    package require zi
    set intent [zi::library_intent $cell]
    if {![dict exists $intent currents]} {
        error "the intent of $cell gives no bias currents"
    }
    set currents [dict get $intent currents]
    dict for {pin current} $currents {
        if {$pin ni $ports} {
            error "the intent of $cell feeds $pin, which the netlist lacks"
        }
        if {![string is double -strict $current] || $current <= 0} {
            error "the intent of $cell gives $pin a current of '$current'"
        }
    }
    return $currents
}

proc zi::char::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh char/characterise.tcl CELL CORNER NETLIST FOLDER"
    }
    lassign $arguments cell corner netlist folder
    corner $corner
    if {![file exists $netlist]} {
        error "netlist $netlist is missing; run signoff extract first"
    }
    set netlist [file normalize $netlist]
    set ports [subckt_ports $netlist $cell]
    set setup [dict create cell $cell corner $corner netlist $netlist ports $ports \
                   currents [bias_currents $cell $ports] levels [levels $cell]]
    puts "characterising $cell at $corner from $netlist"

    set decks [dict create]
    foreach pin [input_pins $ports] {
        foreach partner [partners $pin] {
            dict set decks cap_${pin}_$partner [capacitance_deck $setup $pin $partner]
        }
    }
    set clocked [expr {"Q" in $ports}]
    if {$clocked} {
        foreach transition [set zi::char::transitions] {
            foreach load [set zi::char::loads] {
                dict set decks arc_${transition}_$load [arc_deck $setup $transition $load]
            }
        }
    }
    set results [run_decks $decks [file join $folder runs $cell]]

    set facts [dict create cell $cell corner $corner ports $ports]
    foreach pin [input_pins $ports] {
        set values [lmap partner [partners $pin] { pin_capacitance [dict get $results cap_${pin}_$partner] $pin }]
        dict set facts capacitance $pin [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }
    if {$clocked} {
        foreach transition [set zi::char::transitions] {
            foreach load [set zi::char::loads] {
                dict set facts arc $transition $load [arc_figures [dict get $results arc_${transition}_$load]]
            }
        }
    }
    set path [file join $folder $cell.facts]
    file mkdir $folder
    set handle [open $path w]
    puts $handle $facts
    close $handle
    puts "wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {zi::char::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
