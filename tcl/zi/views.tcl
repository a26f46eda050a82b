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

# Verilog model from the intent's behaviour, with the delays of LIBERTY
proc zi::verilog_text {intent liberty} {
    set cell [dict get $intent cell]
    set ports [dict get $intent ports]
    set supplies [dict get $intent supplies]
    set signals {}
    foreach port $ports {
        if {$port ni $supplies} { lappend signals $port }
    }
    set lines [list "// $cell, written by scripts/write_verilog.tcl from the generator's intent" \
                   "`timescale 1ns/1ps" "module $cell ([join $signals {, }]);"]
    foreach {direction names} [dict get $intent directions] {
        set names [lmap name $names { expr {$name in $signals ? $name : [continue]} }]
        if {[llength $names]} {
            lappend lines "  $direction [join $names {, }];"
        }
    }
    # A bias cell has no behaviour, only its ports
    if {[dict exists $intent behaviour]} {
        foreach line [split [string trim [dict get $intent behaviour]] \n] {
            lappend lines "  [string trim $line]"
        }
    }

    # clock-to-Q delay from the middle of the typical Liberty tables
    if {"Q" in $signals} {
        if {![file exists $liberty]} {
            error "zi::verilog_text: $liberty is missing, so $cell's Verilog has no delay"
        }
        set rise [zi::liberty_middle $liberty $cell Q cell_rise]
        set fall [zi::liberty_middle $liberty $cell Q cell_fall]
        lset lines 0 "[lindex $lines 0], delays from [file tail $liberty]"
        lappend lines "  specify" "    (negedge CKP => (Q +: INP)) = ($rise, $fall);" "  endspecify"
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

# LEF text of the cell as Magic sees it, written through FOLDER
proc zi::lef_text {cell folder} {
    load $cell
    select top cell
    file mkdir $folder
    set here [pwd]
    cd $folder
    # A row cell keeps its obstructions as drawn, so that routes can use the
    # Metal2 tracks over it; a block hides its inside
    set class [property LEFclass]
    set hide [expr {[string match CORE* $class] ? {} : {-hide}}]
    set failed [catch {lef write $cell {*}$hide} message]
    cd $here
    if {$failed} {
        error "zi::views: lef write of $cell failed: $message"
    }
    set text [zi::read_text [file join $folder $cell.lef]]
    set body [regsub {^#[^\n]*\n} $text ""]
    return "# $cell, written by zi::views from the Magic layout\n$body"
}

# .mag text of the cell without Magic's timestamps, written through FOLDER
proc zi::mag_text {cell folder} {
    load $cell
    file mkdir $folder
    set previous [cellname filepath $cell]
    cellname filepath $cell [file normalize $folder]
    set failed [catch {writeall force $cell} message]
    cellname filepath $cell $previous
    if {$failed} {
        error "zi::views: writing $cell.mag failed: $message"
    }
    set kept {}
    foreach line [split [zi::read_text [file join $folder $cell.mag]] \n] {
        if {[regexp {^timestamp } $line]} { continue }
        lappend kept $line
    }
    return [join $kept \n]
}

proc zi::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Stop unless every port of the intent is a pin of the view TEXT
proc zi::check_pins {cell kind text pattern ports} {
    foreach port $ports {
        if {![regexp -line [string map [list PORT $port] $pattern] $text]} {
            error "zi::views: the $kind view of $cell has no pin $port, so no view was written"
        }
    }
}

# Write the .mag, CDL and LEF views of CELL, all or none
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
    set ports [dict get $intent ports]
    set dir [zi::views_dir]

    # form every text in a staging folder first
    set staging [file join [zi::staging_root] views_$cell]
    file delete -force $staging
    set texts [dict create]
    if {[catch {
        dict set texts mag $cell.mag [zi::mag_text $cell [file join $staging mag]]
        dict set texts cdl $cell.cdl [zi::cdl_text $intent]
        dict set texts lef $cell.lef [zi::lef_text $cell [file join $staging lef]]
        zi::check_pins $cell mag [dict get $texts mag $cell.mag] {^rlabel .* PORT$} $ports
        zi::check_pins $cell CDL [dict get $texts cdl $cell.cdl] {^\.SUBCKT .* PORT( |$)} $ports
        zi::check_pins $cell LEF [dict get $texts lef $cell.lef] {^\s*PIN PORT$} $ports
    } message options]} {
        file delete -force $staging
        return -options $options $message
    }
    file delete -force $staging

    # then write them
    dict for {kind files} $texts {
        dict for {name text} $files {
            zi::write_file [file join $dir $kind $name] $text
        }
    }
    return $dir
}

# Folder for staged views, outside the views folder
proc zi::staging_root {} {
    variable build
    return [file join $build staging]
}
