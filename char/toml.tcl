# TOML reader

namespace eval zi::toml {}

proc zi::toml::read_file {path} {
    if {![file isfile $path]} {
        error "TOML file $path is missing"
    }
    set handle [open $path]
    fconfigure $handle -encoding utf-8
    set text [read $handle]
    close $handle
    return [parse $text $path]
}

# Read the subset that signoff/zi_lib.toml uses: keys, [table] and
# [[array of tables]] headers, strings, numbers, booleans, arrays and inline
# tables, each value on one line. Tables come back as dicts, arrays as lists
# and numbers as written less their underscores. Dotted keys, values over
# several lines and dates stop with the file name and line.
proc zi::toml::parse {text {name TOML}} {
    set document [dict create]
    set kinds [dict create]
    set section {}
    set section_kind root
    set fields [dict create]
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set line [string trimright $line \r]
        set where "$name:$number"
        set start [skip_space $line 0]
        set first [string index $line $start]

        # skip blank and comment lines
        if {$first eq "" || $first eq "#"} { continue }

        # start an array of tables or a table
        if {$first eq "\["} {
            set document [store $document $section $section_kind $fields]
            set double [expr {[string index $line [expr {$start + 1}]] eq "\["}]
            set index [expr {$start + ($double ? 2 : 1)}]
            lassign [key $line $index $where] section index
            set close [expr {$double ? "\]\]" : "\]"}]
            if {[string range $line $index [expr {$index + [string length $close] - 1}]] ne $close} {
                error "$where: header \[$section\] does not close with $close"
            }
            finish $line [expr {$index + [string length $close]}] $where
            set section_kind [expr {$double ? "array" : "table"}]
            if {[dict exists $kinds $section]
                    && !($section_kind eq "array" && [dict get $kinds $section] eq "array")} {
                error "$where: $section is defined twice"
            }
            dict set kinds $section $section_kind
            set fields [dict create]
            continue
        }

        # read a key and its value
        lassign [key $line $start $where] field index
        if {[string index $line $index] ne "="} {
            error "$where: expected '=' after $field"
        }
        if {[dict exists $fields $field]} {
            error "$where: $field is defined twice"
        }
        lassign [value $line [skip_space $line [expr {$index + 1}]] $where] content index
        finish $line $index $where
        if {$section_kind eq "root"} {
            if {[dict exists $kinds $field]} {
                error "$where: $field is defined twice"
            }
            dict set kinds $field value
        }
        dict set fields $field $content
    }
    return [store $document $section $section_kind $fields]
}

# Put the fields of the section just read into the document
proc zi::toml::store {document section kind fields} {
    switch -- $kind {
        root { return [dict merge $document $fields] }
        table { dict set document $section $fields }
        array { dict lappend document $section $fields }
    }
    return $document
}

proc zi::toml::skip_space {line index} {
    while {[string index $line $index] in {" " "\t"}} { incr index }
    return $index
}

# Only a comment may follow a header or a value
proc zi::toml::finish {line index where} {
    set index [skip_space $line $index]
    if {$index < [string length $line] && [string index $line $index] ne "#"} {
        error "$where: unexpected text '[string range $line $index end]'"
    }
}

# A bare or quoted key; returns the key and the index after it and its spaces
proc zi::toml::key {line index where} {
    set index [skip_space $line $index]
    set first [string index $line $index]
    if {$first in {\" '}} {
        lassign [text $line $index $where] name index
    } elseif {[regexp {\A[A-Za-z0-9_-]+} [string range $line $index end] name]} {
        incr index [string length $name]
    } else {
        error "$where: expected a key at '[string range $line $index end]'"
    }
    set index [skip_space $line $index]
    if {[string index $line $index] eq "."} {
        error "$where: dotted key after $name is not read; write a table instead"
    }
    return [list $name $index]
}

# One value; returns it and the index after it
proc zi::toml::value {line index where} {
    set first [string index $line $index]
    set rest [string range $line $index end]
    switch -- $first {
        \" - ' { return [text $line $index $where] }
        \[ { return [array_value $line $index $where] }
        \{ { return [inline_table $line $index $where] }
        "" { error "$where: value missing" }
    }
    if {[regexp {\A(true|false)(?![A-Za-z0-9_])} $rest word]} {
        return [list $word [expr {$index + [string length $word]}]]
    }
    set digits {[0-9](?:_?[0-9])*}
    set pattern "\\A\[+-\]?(?:0|\[1-9\](?:_?\[0-9\])*)(?:\\.$digits)?(?:\[eE\]\[+-\]?$digits)?"
    if {[regexp $pattern $rest number]} {
        set after [string index $line [expr {$index + [string length $number]}]]
        if {$after in {"" " " "\t" , \] \} #}} {
            return [list [string map {_ ""} $number] [expr {$index + [string length $number]}]]
        }
    }
    error "$where: cannot read the value '$rest'"
}

# A basic or literal string on one line
proc zi::toml::text {line index where} {
    set quote [string index $line $index]
    if {[string range $line $index [expr {$index + 2}]] eq [string repeat $quote 3]} {
        error "$where: multi-line strings are not read"
    }
    set result ""
    set length [string length $line]
    for {set at [expr {$index + 1}]} {$at < $length} {incr at} {
        set char [string index $line $at]
        if {$char eq $quote} {
            return [list $result [expr {$at + 1}]]
        }
        if {$char ne "\\" || $quote eq "'"} {
            append result $char
            continue
        }

        # resolve an escape of a basic string
        incr at
        set code [string index $line $at]
        switch -- $code {
            b { append result \b }
            t { append result \t }
            n { append result \n }
            f { append result \f }
            r { append result \r }
            \" { append result \" }
            \\ { append result \\ }
            u - U {
                set size [expr {$code eq "u" ? 4 : 8}]
                set hex [string range $line [expr {$at + 1}] [expr {$at + $size}]]
                if {![regexp "^\[0-9A-Fa-f\]{$size}\$" $hex]} {
                    error "$where: bad escape \\$code$hex"
                }
                append result [format %c 0x$hex]
                incr at $size
            }
            default { error "$where: bad escape \\$code" }
        }
    }
    error "$where: string does not close on its line"
}

# An array on one line; arrays over several lines are not read
proc zi::toml::array_value {line index where} {
    set items {}
    set index [skip_space $line [expr {$index + 1}]]
    if {[string index $line $index] eq "\]"} {
        return [list $items [expr {$index + 1}]]
    }
    while 1 {
        if {[string index $line $index] in {"" #}} {
            error "$where: array does not close on its line"
        }
        lassign [value $line $index $where] item index
        lappend items $item
        set index [skip_space $line $index]
        set next [string index $line $index]
        if {$next eq "\]"} {
            return [list $items [expr {$index + 1}]]
        }
        if {$next ne ","} {
            error "$where: expected ',' or '\]' in array at '[string range $line $index end]'"
        }
        set index [skip_space $line [expr {$index + 1}]]
        if {[string index $line $index] eq "\]"} {
            return [list $items [expr {$index + 1}]]
        }
    }
}

proc zi::toml::inline_table {line index where} {
    set table [dict create]
    set index [skip_space $line [expr {$index + 1}]]
    if {[string index $line $index] eq "\}"} {
        return [list $table [expr {$index + 1}]]
    }
    while 1 {
        lassign [key $line $index $where] field index
        if {[string index $line $index] ne "="} {
            error "$where: expected '=' after $field"
        }
        if {[dict exists $table $field]} {
            error "$where: $field is defined twice"
        }
        lassign [value $line [skip_space $line [expr {$index + 1}]] $where] content index
        dict set table $field $content
        set index [skip_space $line $index]
        set next [string index $line $index]
        if {$next eq "\}"} {
            return [list $table [expr {$index + 1}]]
        }
        if {$next ne ","} {
            error "$where: expected ',' or '\}' in inline table at '[string range $line $index end]'"
        }
        set index [skip_space $line [expr {$index + 1}]]
    }
}
