# Build every cell of the library

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]

set status [catch {
    package require zi
    foreach {cell call} {
        zi_cmp_ms  {zi::cmp -ibias 2.0m -ikeep 100u}
        zi_cmp_ref {zi::cmp -ikeep 0}
    } {
        puts "building $cell: $call"
        set built [eval $call]
        if {$built ne $cell} { error "$call built $built, not $cell" }
        zi::views $cell
        zi::write_block $cell [file join $root build gds]
        puts "wrote $cell"
    }
} message]

if {$status} {
    puts stderr "build_cells: $message"
    exit 1
}
quit -noprompt
