# Build every cell of the library

set status [catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root tcl]
    package require zi

    # draw every cell before any view is written
    set built {}
    dict for {cell call} [zi::library_calls] {
        puts "building $cell: $call"
        set name [{*}$call]
        if {$name ne $cell} { error "$call built $name, not $cell" }
        lappend built $cell
    }

    # views and GDS
    foreach cell $built {
        zi::views $cell
        set problems [zi::write_block $cell [file join $root build gds]]
        puts "wrote $cell ($problems pSD notes of the GDS write, see zi::write_block)"
    }
} message]

# Magic leaves a script that fails outside a catch with exit status 0
if {$status} {
    puts stderr "build_cells: $message"
    exit 1
}
quit -noprompt
