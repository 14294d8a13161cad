# Reader for ngspice wrdata files (wr_singlescale, wr_vecnames)

namespace eval wave {
    variable min_rows 8
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Plain decimal numbers only. We avoid "string is double" because it also
# takes nan, inf and hex, which ngspice must never hand us silently.
proc wave::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

proc wave::decimal {value digits} {
    return [string trimright [string trimright [format %.${digits}f $value] 0] .]
}

# Returns a dict with the key "time" and one key per column name (lower case).
# Any line that does not parse raises an error that names the file and line.
proc wave::load {path {required {v(outp) v(outn)}}} {
    variable min_rows

    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: empty file"
    }
    set lines [split [string trimright $text] \n]

    # header
    set names [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    if {[lindex $names 0] ne "time"} {
        error "$path: line 1: missing header, expected column names starting with time"
    }
    foreach name $required {
        if {$name ni $names} {
            error "$path: line 1: missing column $name"
        }
    }
    set width [llength $names]

    # rows
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path: line $line_number: [llength $fields] fields, expected $width"
        }
        set column 0
        foreach field $fields {
            if {![is_number $field] || [scan $field %g value] != 1 || abs($value) > 1e300} {
                error "$path: line $line_number: non-numeric field \"$field\""
            }
            lappend data($column) $value
            incr column
        }
        if {$line_number > 2 && [lindex $data(0) end] <= [lindex $data(0) end-1]} {
            error "$path: line $line_number: time not strictly increasing"
        }
    }
    set rows [expr {$line_number - 1}]
    if {$rows < $min_rows} {
        error "$path: only $rows rows, need at least $min_rows"
    }

    set result [dict create]
    set column 0
    foreach name $names {
        dict set result $name $data($column)
        incr column
    }
    return $result
}
