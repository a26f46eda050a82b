# Stage timer for make

set log [file join build stages.txt]
file mkdir build
lassign $argv action stage
set now [clock milliseconds]

switch -- $action {
    reset {
        close [open $log w]
    }
    start {
        set handle [open $log a]
        puts $handle "start $stage $now"
        close $handle
        puts "== $stage"
    }
    end {
        set handle [open $log a]
        puts $handle "end $stage $now"
        close $handle
        set begun ""
        foreach line [split [string trim [read [set in [open $log]]]] \n] {
            if {[lindex $line 0] eq "start" && [lindex $line 1] eq $stage} { set begun [lindex $line 2] }
        }
        close $in
        if {$begun ne ""} { puts [format "== %s took %.1f s" $stage [expr {($now - $begun) / 1000.0}]] }
    }
    report {
        set begun [dict create]
        set handle [open $log]
        puts "stage times:"
        foreach line [split [string trim [read $handle]] \n] {
            lassign $line kind name time
            if {$kind eq "start"} { dict set begun $name $time }
            if {$kind eq "end" && [dict exists $begun $name]} {
                puts [format "  %-10s %8.1f s" $name [expr {($time - [dict get $begun $name]) / 1000.0}]]
            }
        }
        close $handle
    }
}
