# Library cells whose Liberty entry carries area and power pins only
#   tclsh scripts/physical_cells.tcl

set status [catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root tcl]
    package require zi
    set cells {}
    dict for {cell call} [zi::library_calls] {
        set intent [zi::library_intent $cell]
        if {[dict exists $intent liberty] && [dict get $intent liberty] eq "physical"} {
            lappend cells $cell
        }
    }
    puts [join $cells]
} message]

if {$status} {
    puts stderr "physical_cells: $message"
    exit 1
}
