# Closed-loop gain of the xschem testbench at 1 MHz against the sign-off limits

# Swapped inputs or outputs leave the gain in dB as it is and turn the phase by 180 degrees.
# The phase is therefore held within 90 degrees of zero.
set limits {
    gain2_db    5.8   6.2
    phase2_deg  -90   90
    gain4_db    11.84 12.24
    phase4_deg  -90   90
}

proc fail {message} {
    puts stderr "check: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh check.tcl ngspice.log"
}
set log_file [lindex $argv 0]
if {[catch {open $log_file} channel]} {
    fail "cannot read $log_file: $channel"
}
set text [read $channel]
close $channel

# Figures
# ngspice writes each figure twice, from meas and from print, and the last line is kept.
set names {}
foreach {name min max} $limits {
    lappend names $name
}
foreach line [split $text \n] {
    if {[regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value] && $name in $names} {
        set found($name) $value
    }
}

# Limits
# Figures are printed only when every one holds, and otherwise go to stderr with the misses.
set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set failed 0
set lines {}
foreach {name min max} $limits {
    if {![info exists found($name)]} {
        lappend lines "check: $name is missing from $log_file"
        set failed 1
    } elseif {![regexp $number $found($name)]} {
        lappend lines "check: $name is not a number ($found($name))"
        set failed 1
    } elseif {$found($name) < $min || $found($name) > $max} {
        lappend lines [format "check: %s = %.3f, outside %g to %g" $name $found($name) $min $max]
        set failed 1
    } else {
        lappend lines [format "%s = %.3f (%g to %g)" $name $found($name) $min $max]
    }
}
puts [expr {$failed ? "stderr" : "stdout"}] [join $lines \n]
exit $failed
