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

# Fixture of a cell, as sign-off places it, with the extracted netlist of
# each library cell that it instantiates beside the cell's own. Every bias
# pin of the generator's intent must meet a fixture line, since a pin left
# open leaves the cell unbiased.
proc zi::char::fixture_setup {cell ports netlist} {
    variable here
    lappend ::auto_path [file join [file dirname $here] tcl]
    package require zi
    set intent [zi::library_intent $cell]
    if {![dict exists $intent currents]} {
        error "the intent of $cell gives no bias currents"
    }
    set fixture [fixture $cell]
    set nodes {}
    foreach line [dict get $fixture lines] {
        lappend nodes {*}[lrange $line 1 end]
    }
    foreach pin [dict keys [dict get $intent currents]] {
        if {$pin ni $ports} {
            error "the intent of $cell feeds $pin, which the netlist lacks"
        }
        if {$pin ni $nodes} {
            error "the fixture of $cell does not reach its bias pin $pin"
        }
    }
    set includes {}
    foreach other [dict get $fixture cells] {
        set path [file join [file dirname $netlist] $other.spice]
        if {![file exists $path]} {
            error "netlist $path of $other, which the fixture of $cell places, is missing; run signoff extract first"
        }
        lappend includes $path
    }
    return [dict create fixture [dict get $fixture lines] includes $includes]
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
    set setup [dict merge [dict create cell $cell corner $corner netlist $netlist ports $ports \
                               levels [levels $cell]] [fixture_setup $cell $ports $netlist]]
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
