# Writes every file in tests/cases/ except this script and README: the
# waveform cases that tests/measure_test.tcl feeds to benches/latch_post.tcl
# and benches/thd_post.tcl. The files are in ngspice wrdata format, whose
# header cannot carry a comment, so what each one holds is described here.
# The output is deterministic: run it again and git shows no change.
#
#   tclsh tests/cases/make_cases.tcl
#
# Stale *.txt files in this folder are removed first, so the folder holds
# exactly what this script writes.

set folder [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]

# ---- writers -----------------------------------------------------------------

# One number as ngspice wrdata prints it with the default numdgt ("% .8e ").
proc field {value} {
    return [format "% .8e " $value]
}

proc header {names} {
    set line ""
    foreach name $names {
        append line [format " %-15s" $name]
    }
    return $line
}

# rows: a list of rows, each a list of numbers or of ready-made text fields
# (anything that does not look like a number is written as it is)
proc write_file {name names rows} {
    global folder
    set channel [open [file join $folder $name] w]
    fconfigure $channel -translation lf
    puts $channel [header $names]
    foreach row $rows {
        set line ""
        foreach value $row {
            if {[regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]} {
                append line [field $value]
            } else {
                append line "$value "
            }
        }
        puts $channel $line
    }
    close $channel
}

# Rows time v(outp) v(outn) from a script that sets cm and vod for time t.
# The script sees the signal constants below as globals.
proc sample {count step body} {
    global pi f a1 a2 a3
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * $step}]
        set cm 0.0
        set vod 0.0
        eval $body
        lappend rows [list $t [expr {$cm + $vod / 2.0}] [expr {$cm - $vod / 2.0}]]
    }
    return $rows
}

proc write_wave {name rows} {
    write_file $name {time v(outp) v(outn)} $rows
}

# Replaces field $column of row $index by text (for the garbled cases).
proc garble {rows index column text} {
    lset rows $index $column $text
    return $rows
}

foreach stale [glob -nocomplain -directory $folder *.txt] {
    file delete $stale
}

# ---- latch: 1 us at 2 ns, VDD 1.2 V, VREF 0.6 V -----------------------------

set latch_count 501
set latch_step 2e-9

# from VDD, CM 0.6 + 0.6 exp(-t/20 ns), Vod 0: settles at 20 ln 40 = 73.78 ns
set latch_vdd_tau20 [sample $latch_count $latch_step {
    set cm [expr {0.6 + 0.6 * exp(-$t / 20e-9)}]
}]
write_wave latch_vdd_tau20.txt $latch_vdd_tau20

# from ground, CM 0.6 - 0.6 exp(-t/30 ns): settles at 30 ln 40 = 110.67 ns
set latch_gnd_tau30 [sample $latch_count $latch_step {
    set cm [expr {0.6 - 0.6 * exp(-$t / 30e-9)}]
}]
write_wave latch_gnd_tau30.txt $latch_gnd_tau30

# from VDD, CM tau 10 ns (in its band at 10 ln 40 = 36.89 ns) but
# Vod 0.3 exp(-t/40 ns) is slower: settles at 40 ln 15 = 108.32 ns
write_wave latch_vdd_dm_slow.txt [sample $latch_count $latch_step {
    set cm [expr {0.6 + 0.6 * exp(-$t / 10e-9)}]
    set vod [expr {0.3 * exp(-$t / 40e-9)}]
}]

# from VDD, CM tau 20 ns as latch_vdd_tau20 with an output offset: Vod
# 18 mV (inside its band) at the end. The CM still settles at 73.78 ns, but
# v(outp) alone stays 9 mV above the CM.
write_wave latch_vdd_offset.txt [sample $latch_count $latch_step {
    set cm [expr {0.6 + 0.6 * exp(-$t / 20e-9)}]
    set vod [expr {0.018 * (1.0 - exp(-$t / 5e-9))}]
}]

# from ground, CM tau 700/ln 40 ns: settles at 700 ns, just inside the first
# three quarters of the window
write_wave latch_gnd_late.txt [sample $latch_count $latch_step {
    set cm [expr {0.6 - 0.6 * exp(-$t * log(40.0) / 700e-9)}]
}]

# from VDD, slow drift that enters the CM band only at 850 ns: never settles
write_wave latch_vdd_drift.txt [sample $latch_count $latch_step {
    set cm [expr {0.6 + 0.6 * exp(-$t * log(40.0) / 850e-9)}]
}]

# from ground, CM settles at 20 ln 40 ns but Vod rings at 25 MHz with 50 mV
# amplitude to the end: never settles
write_wave latch_gnd_ringing.txt [sample $latch_count $latch_step {
    set cm [expr {0.6 - 0.6 * exp(-$t / 20e-9)}]
    set vod [expr {0.05 * sin(2.0 * $pi * 25e6 * $t)}]
}]

# outputs stuck at opposite rails: CM exactly 0.6 V, Vod 1.2 V
write_wave latch_stuck.txt [sample $latch_count $latch_step {
    set cm 0.6
    set vod 1.2
}]

# already at VREF from the first sample: settles at 0 ns
write_wave latch_at_vref.txt [sample $latch_count $latch_step {
    set cm 0.6
}]

# the files read through SIGNOFF_DIR: the tau 20 ns and tau 30 ns cases
write_wave latch_vdd.txt $latch_vdd_tau20
write_wave latch_gnd.txt $latch_gnd_tau30

# malformed copies of latch_vdd_tau20
write_wave latch_garbled.txt [garble $latch_vdd_tau20 100 1 5.9x000000e-01]
write_wave latch_nan.txt [garble $latch_vdd_tau20 100 2 nan]
write_wave latch_short.txt [lrange $latch_vdd_tau20 0 4]
set rows $latch_vdd_tau20
lset rows 100 [lrange [lindex $rows 100] 0 1]
write_wave latch_field_count.txt $rows
set rows $latch_vdd_tau20
lset rows 100 0 [lindex $rows 98 0]
write_wave latch_time_backwards.txt $rows
set rows {}
foreach row $latch_vdd_tau20 {
    lappend rows [lrange $row 0 1]
}
write_file latch_no_outn.txt {time v(outp)} $rows
# written without wr_singlescale: the scale is repeated before each vector
set rows {}
foreach row $latch_vdd_tau20 {
    lassign $row t p n
    lappend rows [list $t $p $t $n]
}
write_file latch_no_singlescale.txt {time v(outp) time v(outn)} $rows
# no header line
set channel [open [file join $folder latch_no_header.txt] w]
fconfigure $channel -translation lf
foreach row $latch_vdd_tau20 {
    set line ""
    foreach value $row {
        append line [field $value]
    }
    puts $channel $line
}
close $channel
# empty
close [open [file join $folder latch_empty.txt] w]

# ---- thd: 10 MHz, 1 us at 2 ns (50 samples per period) ------------------------

set thd_count 501
set thd_step 2e-9
set f 10e6
# amplitudes of the differential output: 800 mVpp fundamental, second
# harmonic -60 dBc, third -55 dBc: THD = 10 log10(10^-6 + 10^-5.5) = -53.81 dBc
set a1 0.4
set a2 [expr {$a1 * 10.0 ** (-60.0 / 20.0)}]
set a3 [expr {$a1 * 10.0 ** (-55.0 / 20.0)}]

# With a settling offset (Vod 50 mV, CM 10 mV, dying in tens of ns) and a CM
# second harmonic of 20 mV that cancels in Vod.
set thd_known_body {
    set w [expr {2.0 * $pi * $f * $t}]
    set vod [expr {$a1 * sin($w + 0.3) + $a2 * sin(2.0 * $w + 1.1)
                   + $a3 * sin(3.0 * $w - 0.7) + 0.05 * exp(-$t / 20e-9)}]
    set cm [expr {0.6 + 0.02 * sin(2.0 * $w) + 0.01 * exp(-$t / 30e-9)}]
}
set thd_known [sample $thd_count $thd_step $thd_known_body]
write_wave thd_known.txt $thd_known
write_wave thd.txt $thd_known

# the same with v(outp) and v(outn) swapped
set rows {}
foreach row $thd_known {
    lassign $row t p n
    lappend rows [list $t $n $p]
}
write_wave thd_swapped.txt $rows

# pure sine, 800 mVpp
write_wave thd_pure.txt [sample $thd_count $thd_step {
    set vod [expr {$a1 * sin(2.0 * $pi * $f * $t)}]
    set cm 0.6
}]

# ninth harmonic alone at -50 dBc: THD -50 dBc
write_wave thd_h9.txt [sample $thd_count $thd_step {
    set w [expr {2.0 * $pi * $f * $t}]
    set vod [expr {$a1 * sin($w) + $a1 * 10.0 ** (-50.0 / 20.0) * sin(9.0 * $w + 0.4)}]
    set cm 0.6
}]

# the known case on a step of 1.7 ns, 58.8 samples per period: the window of
# whole periods does not start on a sample
write_wave thd_odd_step.txt [sample 589 1.7e-9 $thd_known_body]

# the known case read at 5 MHz instead is a 5 MHz test of a different signal;
# this one is a 5 MHz tone with H3 at -52 dBc, 3.5 periods after settling
write_wave thd_5mhz.txt [sample $thd_count $thd_step {
    set w [expr {2.0 * $pi * 5e6 * $t}]
    set vod [expr {0.3 * sin($w) + 0.3 * 10.0 ** (-52.0 / 20.0) * sin(3.0 * $w)}]
    set cm 0.6
}]

# 400 ns at 10 MHz: 2.8 periods after settling, too few
write_wave thd_few_periods.txt [sample 201 $thd_step $thd_known_body]

# 8 ns step at 10 MHz: 12.5 samples per period, too few
write_wave thd_few_samples.txt [sample 126 8e-9 $thd_known_body]

# no signal at all
write_wave thd_flat.txt [sample $thd_count $thd_step {
    set cm 0.6
}]

# sample 200 half a step late
set rows $thd_known
lset rows 200 0 [expr {200.5 * $thd_step}]
write_wave thd_nonuniform.txt $rows

# step growing by 1e-4 over the window, every step strictly increasing
set rows {}
for {set i 0} {$i < $thd_count} {incr i} {
    set t [expr {$i * $thd_step * (1.0 + 1e-4 * $i / ($thd_count - 1))}]
    set w [expr {2.0 * $pi * $f * $t}]
    lappend rows [list $t [expr {0.6 + 0.2 * sin($w)}] [expr {0.6 - 0.2 * sin($w)}]]
}
write_wave thd_step_drift.txt $rows

write_wave thd_garbled.txt [garble $thd_known 300 2 6.0000000e-0l]
set rows {}
foreach row $thd_known {
    lappend rows [lrange $row 0 1]
}
write_file thd_no_outn.txt {time v(outp)} $rows
