# Verilog views with the delays of a freshly written Liberty
#   tclsh scripts/write_verilog.tcl LIBERTY FOLDER CELL...

set status [catch {
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend auto_path [file join $root tcl]
    package require zi
    if {$argc < 3} {
        error "usage: tclsh scripts/write_verilog.tcl LIBERTY FOLDER CELL..."
    }
    set cells [lassign $argv liberty folder]

    # form every text before writing any
    set texts [dict create]
    foreach cell $cells {
        dict set texts $cell [zi::verilog_text [zi::library_intent $cell] $liberty]
    }
    dict for {cell text} $texts {
        zi::write_file [file join $folder $cell.v] $text
        puts "wrote [file join $folder $cell.v]"
    }
} message]

if {$status} {
    puts stderr "write_verilog: $message"
    exit 1
}
