# Output recovery time after a start at either rail

source [file join [file dirname [info script]] wave.tcl]

# Settled means the CM stays within 15 mV of VREF and Vod within 20 mV up to
# the end of the file. We report 1000 ns for a run that never settles.
set cm_band 0.015
set dm_band 0.020
set never 1000

proc fail {message} {
    puts stderr "latch_post: $message"
    exit 1
}

# Linear band crossing in a step
proc band_exit {before after band} {
    if {abs($before) <= $band} {
        return 0.0
    }
    set sign [expr {$before > 0 ? 1.0 : -1.0}]
    return [expr {(abs($before) - $band) / (abs($before) - $sign * $after)}]
}

# Settling time in ns
proc settle_ns {wave vref} {
    global cm_band dm_band never
    set times [dict get $wave time]

    # CM and DM errors
    foreach p [dict get $wave v(outp)] n [dict get $wave v(outn)] {
        lappend cm_error [expr {($p + $n) / 2.0 - $vref}]
        lappend dm_error [expr {$p - $n}]
    }

    # Last sample outside a band
    set last [expr {[llength $times] - 1}]
    set index $last
    while {$index >= 0
            && abs([lindex $cm_error $index]) <= $cm_band
            && abs([lindex $dm_error $index]) <= $dm_band} {
        incr index -1
    }
    if {$index == $last} {
        return $never
    }

    # Interpolated crossing
    if {$index < 0} {
        set settled [lindex $times 0]
    } else {
        set next [expr {$index + 1}]
        set fraction [expr {max(
            [band_exit [lindex $cm_error $index] [lindex $cm_error $next] $cm_band],
            [band_exit [lindex $dm_error $index] [lindex $dm_error $next] $dm_band])}]
        set start [lindex $times $index]
        set settled [expr {$start + $fraction * ([lindex $times $next] - $start)}]
    }

    # A crossing in the last quarter of the window counts as never settled.
    set first [lindex $times 0]
    if {$settled > $first + 0.75 * ([lindex $times end] - $first)} {
        return $never
    }
    return [expr {$settled * 1e9}]
}

# Arguments
switch [llength $argv] {
    0 {
        foreach name {SIGNOFF_DIR SIGNOFF_VREF} {
            if {![info exists env($name)]} {
                fail "$name is not set (usage: tclsh benches/latch_post.tcl \[VREF FILE_VDD FILE_GND\])"
            }
        }
        set vref $env(SIGNOFF_VREF)
        set vdd_file [file join $env(SIGNOFF_DIR) latch_vdd.txt]
        set gnd_file [file join $env(SIGNOFF_DIR) latch_gnd.txt]
    }
    3 {
        lassign $argv vref vdd_file gnd_file
    }
    default {
        fail "usage: tclsh benches/latch_post.tcl \[VREF FILE_VDD FILE_GND\]"
    }
}

# Measure and report
if {[catch {
    set vref [wave::positive $vref "reference voltage"]
    set from_vdd [settle_ns [wave::load $vdd_file] $vref]
    set from_gnd [settle_ns [wave::load $gnd_file] $vref]
} message]} {
    fail $message
}
puts "from_vdd_ns = [wave::decimal $from_vdd 2]"
puts "from_gnd_ns = [wave::decimal $from_gnd 2]"
