# The library's cells, each as the generator call that builds it. The cell
# name is the one that the call's intent gives; scripts/build_cells.tcl, the
# benches and the characteriser all take the calls from here.

namespace eval zi {
    variable library {
        {zi::cmp -ibias 2.0m -ikeep 100u}
        {zi::cmp -ikeep 0}
        {zi::bias}
        {zi::decap 16}
        {zi::tapcol 4}
    }
}

# Intent command of a builder call: zi::cmp ARGS gives zi::cmp_intent ARGS
proc zi::intent_call {call} {
    set command ::[string trimleft [lindex $call 0] :]
    if {[info commands ${command}_intent] eq ""} {
        error "zi::intent_call: [lindex $call 0] has no intent command"
    }
    return [list ${command}_intent {*}[lrange $call 1 end]]
}

# Calls of the library, as a dict from cell name to call
proc zi::library_calls {} {
    variable library
    set calls [dict create]
    foreach call $library {
        set intent [{*}[intent_call $call]]
        set cell [dict get $intent cell]
        if {[dict exists $calls $cell]} {
            error "zi::library_calls: two calls build $cell"
        }
        dict set calls $cell $call
    }
    return $calls
}

# Intent of CELL as the library builds it
proc zi::library_intent {cell} {
    set calls [library_calls]
    if {![dict exists $calls $cell]} {
        error "zi::library_intent: no library call builds '$cell' (cells: [join [dict keys $calls] {, }])"
    }
    return [{*}[intent_call [dict get $calls $cell]]]
}

# Intent of CELL from the library calls of COMMAND alone, for a builder whose
# own intent depends on another cell's, such as zi::bias on zi::cmp
proc zi::library_intent_by {command cell} {
    variable library
    foreach call $library {
        if {[string trimleft [lindex $call 0] :] ne [string trimleft $command :]} { continue }
        set intent [{*}[intent_call $call]]
        if {[dict get $intent cell] eq $cell} {
            return $intent
        }
    }
    error "zi::library_intent_by: no $command call of the library builds '$cell'"
}
