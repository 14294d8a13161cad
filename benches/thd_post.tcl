# THD of the differential output

source [file join [file dirname [info script]] wave.tcl]

# The first 30 % of the window is skipped as settling. Of the rest we keep
# the whole periods that end at the last sample.
set skip_fraction 0.3
set min_periods 3
set min_samples_per_period 20
set last_harmonic 9

# Grid tolerance relative to the step
set step_tolerance 1e-6

proc fail {message} {
    puts stderr "thd_post: $message"
    exit 1
}

# Step of a uniform time grid
# The tolerance adds the printed resolution of the times because ngspice
# prints only 9 significant digits unless numdgt is set.
proc uniform_step {times resolution} {
    global step_tolerance
    set count [llength $times]
    set first [lindex $times 0]
    set step [expr {([lindex $times end] - $first) / ($count - 1)}]
    set tolerance [expr {$step_tolerance * $step + $resolution}]
    set index 0
    foreach time $times {
        set grid [expr {$first + $index * $step}]
        if {abs($time - $grid) > $tolerance} {
            error [format "time step not uniform: line %d is at %.9g s, the uniform\
                    grid of step %.9g s puts it at %.9g s" \
                    [expr {$index + 2}] $time $step $grid]
        }
        incr index
    }
    return $step
}

# Harmonic amplitudes over whole periods
# Positions are counted in samples. When the window does not start on a
# sample, its first point is interpolated linearly. The trapezoidal rule
# used here equals the plain DFT sum on a window of whole samples.
proc harmonics {values step freq} {
    global skip_fraction min_periods min_samples_per_period last_harmonic

    # Window of whole periods
    set last [expr {[llength $values] - 1}]
    set per_period [expr {1.0 / ($freq * $step)}]
    if {$per_period < $min_samples_per_period * (1 - 1e-9)} {
        error [format "%.4g samples per period at %g Hz, need at least %d" \
                $per_period $freq $min_samples_per_period]
    }
    set usable [expr {(1.0 - $skip_fraction) * $last}]
    set periods [expr {int(floor($usable / $per_period + 1e-9))}]
    if {$periods < $min_periods} {
        error [format "%.4g periods at %g Hz after the first %d %% of the window, need at least %d" \
                [expr {$usable / $per_period}] $freq [expr {round($skip_fraction * 100)}] $min_periods]
    }
    set length [expr {$periods * $per_period}]
    set start [expr {$last - $length}]

    # Trapezoidal points (position, value, weight)
    set nearest [expr {round($start)}]
    if {abs($start - $nearest) < 1e-6} {
        set start [expr {double($nearest)}]
        set points [list $start [lindex $values $nearest] 0.5]
        set next [expr {$nearest + 1}]
    } else {
        set below [expr {int(floor($start))}]
        set next [expr {$below + 1}]
        set fraction [expr {$start - $below}]
        set x0 [lindex $values $below]
        set x1 [lindex $values $next]
        set partial [expr {$next - $start}]
        set points [list $start [expr {$x0 + $fraction * ($x1 - $x0)}] [expr {$partial / 2.0}]]
        # The first whole sample closes the partial interval and opens a full one.
        lappend points $next $x1 [expr {$partial / 2.0 + 0.5}]
        incr next
    }
    for {set index $next} {$index <= $last} {incr index} {
        set weight [expr {$index == $last ? 0.5 : 1.0}]
        lappend points $index [lindex $values $index] $weight
    }

    # DC removal
    set sum 0.0
    foreach {position value weight} $points {
        set sum [expr {$sum + $weight * $value}]
    }
    set mean [expr {$sum / $length}]

    # Single-bin DFT per harmonic
    set pi [expr {acos(-1.0)}]
    set amplitudes {}
    for {set k 1} {$k <= $last_harmonic} {incr k} {
        set omega [expr {2.0 * $pi * $k / $per_period}]
        set real 0.0
        set imaginary 0.0
        foreach {position value weight} $points {
            set phase [expr {$omega * ($position - $start)}]
            set product [expr {$weight * ($value - $mean)}]
            set real [expr {$real + $product * cos($phase)}]
            set imaginary [expr {$imaginary + $product * sin($phase)}]
        }
        lappend amplitudes [expr {2.0 / $length * hypot($real, $imaginary)}]
    }
    return $amplitudes
}

# Arguments
set usage "usage: tclsh benches/thd_post.tcl FREQ \[FILE\]"
switch [llength $argv] {
    1 {
        if {![info exists env(SIGNOFF_DIR)]} {
            fail "SIGNOFF_DIR is not set ($usage)"
        }
        set file [file join $env(SIGNOFF_DIR) thd.txt]
    }
    2 {
        set file [lindex $argv 1]
    }
    default {
        fail $usage
    }
}

# Load
if {[catch {
    set freq [wave::positive [lindex $argv 0] "frequency"]
    set wave [wave::load $file {v(outp) v(outn)} resolution]
} message]} {
    fail $message
}

# Differential output spectrum
if {[catch {
    set step [uniform_step [dict get $wave time] [dict get $resolution time]]
    set vod {}
    foreach p [dict get $wave v(outp)] n [dict get $wave v(outn)] {
        lappend vod [expr {$p - $n}]
    }
    set amplitudes [harmonics $vod $step $freq]
} message]} {
    fail "$file: $message"
}

# THD over harmonics 2 to 9
set fundamental [lindex $amplitudes 0]
if {!($fundamental > 1e-12)} {
    fail "$file: no signal at $freq Hz in the differential output"
}
set distortion 0.0
foreach amplitude [lrange $amplitudes 1 end] {
    set distortion [expr {$distortion + $amplitude ** 2}]
}
# We clamp the ratio at 1e-30 (-300 dBc) because an exactly clean sine has
# no logarithm.
set ratio [expr {max($distortion / $fundamental ** 2, 1e-30)}]
puts [format "thd_dbc = %.2f" [expr {10.0 * log10($ratio)}]]
puts [format "vod_pp_mv = %.1f" [expr {2.0 * $fundamental * 1e3}]]
