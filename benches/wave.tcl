# ngspice wrdata reader (wr_singlescale, wr_vecnames)

namespace eval wave {
    variable min_rows 8
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# We match plain decimals with a regexp because "string is double" also
# accepts nan, inf and hex, and those must not get through silently.
proc wave::is_number {text} {
    variable number_pattern
    return [regexp $number_pattern $text]
}

# Weight of the last printed digit (1e-15 for 9.99000000e-07)
# A zero in exponent form (0.00000000e+00) is taken as exact and gives 0,
# because that is how printf %e writes an exact zero.
proc wave::resolution {text} {
    variable number_pattern
    if {![regexp $number_pattern $text -> mantissa exponent]} {
        error "not a number: \"$text\""
    }
    if {$exponent ne "" && [regexp {^[0.]*$} $mantissa]} {
        return 0.0
    }
    # We use scan because expr would read an exponent such as 08 as octal.
    set exponent [expr {$exponent eq "" ? 0 : [scan [string range $exponent 1 end] %d]}]
    set point [string first . $mantissa]
    set fraction [expr {$point < 0 ? 0 : [string length $mantissa] - $point - 1}]
    return [expr {10.0 ** ($exponent - $fraction)}]
}

# Fixed point without trailing zeros
proc wave::decimal {value digits} {
    set text [format %.${digits}f $value]
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# Load columns by lower-case name
# If resolution_var is given, it receives the coarsest printed resolution of
# each column as a dict.
proc wave::load {path {required {v(outp) v(outn)}} {resolution_var ""}} {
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

    # Header line
    set names [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    if {[lindex $names 0] ne "time"} {
        error "$path: line 1: missing header, expected column names starting with time"
    }
    set seen {}
    foreach name $names {
        if {$name in $seen} {
            error "$path: line 1: column $name appears twice (written without wr_singlescale?)"
        }
        lappend seen $name
    }
    foreach name $required {
        if {$name ni $names} {
            error "$path: line 1: missing column $name"
        }
    }
    set width [llength $names]
    for {set column 0} {$column < $width} {incr column} {
        set data($column) {}
        set coarsest($column) 0.0
    }

    # Data rows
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
            set coarsest($column) [expr {max($coarsest($column), [resolution $field])}]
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

    # Columns by name
    set result [dict create]
    set resolutions [dict create]
    set column 0
    foreach name $names {
        dict set result $name $data($column)
        dict set resolutions $name $coarsest($column)
        incr column
    }
    if {$resolution_var ne ""} {
        upvar 1 $resolution_var resolution_out
        set resolution_out $resolutions
    }
    return $result
}

# Positive plain number
proc wave::positive {text what} {
    set text [string trim $text]
    if {![is_number $text] || [scan $text %g value] != 1 || !($value > 0) || $value > 1e300} {
        error "bad $what \"$text\", expected a positive number"
    }
    return $value
}
