# Views of a generated cell

namespace eval zi {
    variable intents
    array set intents {}
}

# Folder that views go to
proc zi::views_dir {} {
    if {[info exists ::env(ZI_VIEWS)] && $::env(ZI_VIEWS) ne ""} {
        return $::env(ZI_VIEWS)
    }
    return [file join $zi::root views]
}

# Write text to a file only as a whole
proc zi::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.tmp w]
    fconfigure $handle -translation lf
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.tmp $path
}

# Drop Magic's timestamps so that a rebuilt view equals the committed one
proc zi::strip_timestamps {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set kept {}
    foreach line $lines {
        if {[regexp {^timestamp } $line]} { continue }
        lappend kept $line
    }
    zi::write_file $path [join $kept \n]
}

# Typical Liberty whose delays the Verilog views take
proc zi::typical_liberty {} {
    return [file join $zi::root views lib zi_rowguard_tt.lib]
}

# Middle entry of a Liberty table of one cell's pin, by table kind
proc zi::liberty_middle {path cell pin kind} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first "cell ($cell)" $text]
    if {$start >= 0} { set start [string first "pin ($pin)" $text $start] }
    if {$start >= 0} { set start [string first "$kind (" $text $start] }
    if {$start < 0} {
        error "$path: no $kind table of $cell/$pin"
    }
    set values [string first "values (" $text $start]
    set end [string first ");" $text $values]
    set rows [regexp -all -inline {"[^"]*"} [string range $text $values $end]]
    if {[llength $rows] == 0} {
        error "$path: no values in $kind of $cell/$pin"
    }
    set row [split [string trim [lindex $rows [expr {[llength $rows] / 2}]] {"}] ,]
    return [string trim [lindex $row [expr {[llength $row] / 2}]]]
}

# Verilog model from the intent's behaviour
proc zi::verilog_text {intent} {
    set cell [dict get $intent cell]
    set ports [dict get $intent ports]
    set supplies [dict get $intent supplies]
    set signals {}
    foreach port $ports {
        if {$port ni $supplies} { lappend signals $port }
    }
    set lines [list "// $cell, written by zi::views from the generator's intent" \
                   "`timescale 1ns/1ps" "module $cell ([join $signals {, }]);"]
    foreach {direction names} [dict get $intent directions] {
        set names [lmap name $names { expr {$name in $signals ? $name : [continue]} }]
        if {[llength $names]} {
            lappend lines "  $direction [join $names {, }];"
        }
    }
    foreach line [split [string trim [dict get $intent behaviour]] \n] {
        lappend lines "  [string trim $line]"
    }

    # clock-to-Q delay from the middle of the typical Liberty tables
    if {"Q" in $signals} {
        set liberty [zi::typical_liberty]
        if {![file exists $liberty]} {
            error "zi::views: $liberty is missing, so $cell's Verilog has no delay"
        }
        set rise [zi::liberty_middle $liberty $cell Q cell_rise]
        set fall [zi::liberty_middle $liberty $cell Q cell_fall]
        lset lines 0 "[lindex $lines 0], delays from views/lib/zi_rowguard_tt.lib"
        lappend lines "  specify" "    (negedge CKP => (Q +: INP)) = ($rise, $fall);" "  endspecify"
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

# LEF abstract of the cell as Magic sees it
proc zi::write_lef {cell path} {
    load $cell
    select top cell
    set dir [file dirname $path]
    file mkdir $dir
    set here [pwd]
    cd $dir
    lef write $cell -hide
    cd $here
    set handle [open $path]
    set text [read $handle]
    close $handle
    set body [regsub {^#[^\n]*\n} $text ""]
    zi::write_file $path "# $cell, written by zi::views from the Magic layout\n$body"
}

# Write the .mag, CDL, LEF and Verilog views of CELL
proc zi::views {args} {
    variable intents
    if {[llength $args] != 1} {
        error "zi::views: usage: zi::views CELL"
    }
    set cell [lindex $args 0]
    if {![info exists intents($cell)]} {
        error "zi::views: cell '$cell' has not been generated in this session"
    }
    set intent $intents($cell)
    set dir [zi::views_dir]

    # mag view
    load $cell
    file mkdir [file join $dir mag]
    set magpath [file join $dir mag $cell.mag]
    set previous [cellname filepath $cell]
    cellname filepath $cell [file normalize [file join $dir mag]]
    writeall force $cell
    cellname filepath $cell $previous
    zi::strip_timestamps $magpath

    # cdl view
    zi::write_file [file join $dir cdl $cell.cdl] [zi::cdl_text $intent]

    # lef view
    zi::write_lef $cell [file join $dir lef $cell.lef]

    # verilog view
    zi::write_file [file join $dir verilog $cell.v] [zi::verilog_text $intent]
    return $dir
}
