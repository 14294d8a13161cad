# Waveform cases for the measurement tests

set folder [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]

# ---- Writers ----------------------------------------------------------------

# Number as wrdata prints it (default numdgt)
proc field {value} {
    return [format "% .8e " $value]
}

# Header line
proc header {names} {
    set line ""
    foreach name $names {
        append line [format " %-15s" $name]
    }
    return $line
}

# Write rows of fields
# A field that does not look like a number is written as it is, which is how
# the garbled cases get their bad fields.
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

# Rows from a script setting cm and vod
# The script runs at each time t and sees the signal constants below as
# globals.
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

# Replace one field by text
proc garble {rows index column text} {
    lset rows $index $column $text
    return $rows
}

# We delete stale *.txt files first so the folder holds only what this script
# writes. Every case is described at its writer here because the wrdata
# header cannot carry a comment.
foreach stale [glob -nocomplain -directory $folder *.txt *.lyrdb *.log] {
    file delete $stale
}

# ---- Latch, 1 us at 2 ns, VDD 1.2 V, VREF 0.6 V -----------------------------

set latch_count 501
set latch_step 2e-9

# From VDD with CM tau 20 ns (settles at 20 ln 40 = 73.78 ns)
set latch_vdd_tau20 [sample $latch_count $latch_step {
    set cm [expr {0.6 + 0.6 * exp(-$t / 20e-9)}]
}]
write_wave latch_vdd_tau20.txt $latch_vdd_tau20

# From ground with CM tau 30 ns (settles at 30 ln 40 = 110.67 ns)
set latch_gnd_tau30 [sample $latch_count $latch_step {
    set cm [expr {0.6 - 0.6 * exp(-$t / 30e-9)}]
}]
write_wave latch_gnd_tau30.txt $latch_gnd_tau30

# Vod slower than CM
# From VDD the CM (tau 10 ns) is in its band at 10 ln 40 = 36.89 ns, but Vod
# (0.3 V, tau 40 ns) enters its band only at 40 ln 15 = 108.32 ns.
write_wave latch_vdd_dm_slow.txt [sample $latch_count $latch_step {
    set cm [expr {0.6 + 0.6 * exp(-$t / 10e-9)}]
    set vod [expr {0.3 * exp(-$t / 40e-9)}]
}]

# Output offset
# This is latch_vdd_tau20 with Vod ending at 18 mV, inside its band. The CM
# still settles at 73.78 ns, but v(outp) alone stays 9 mV above the CM.
write_wave latch_vdd_offset.txt [sample $latch_count $latch_step {
    set cm [expr {0.6 + 0.6 * exp(-$t / 20e-9)}]
    set vod [expr {0.018 * (1.0 - exp(-$t / 5e-9))}]
}]

# Late but inside the window
# From ground with CM tau 700/ln 40 ns, which settles at 700 ns, just inside
# the first three quarters of the window.
write_wave latch_gnd_late.txt [sample $latch_count $latch_step {
    set cm [expr {0.6 - 0.6 * exp(-$t * log(40.0) / 700e-9)}]
}]

# Slow drift, never settles
# From VDD the CM enters its band only at 850 ns.
write_wave latch_vdd_drift.txt [sample $latch_count $latch_step {
    set cm [expr {0.6 + 0.6 * exp(-$t * log(40.0) / 850e-9)}]
}]

# Vod ringing, never settles
# From ground the CM settles at 20 ln 40 ns, but Vod rings at 25 MHz with
# 50 mV amplitude to the end.
write_wave latch_gnd_ringing.txt [sample $latch_count $latch_step {
    set cm [expr {0.6 - 0.6 * exp(-$t / 20e-9)}]
    set vod [expr {0.05 * sin(2.0 * $pi * 25e6 * $t)}]
}]

# Stuck at opposite rails (CM 0.6 V, Vod 1.2 V)
write_wave latch_stuck.txt [sample $latch_count $latch_step {
    set cm 0.6
    set vod 1.2
}]

# At VREF from the start
write_wave latch_at_vref.txt [sample $latch_count $latch_step {
    set cm 0.6
}]

# Files read through SIGNOFF_DIR
write_wave latch_vdd.txt $latch_vdd_tau20
write_wave latch_gnd.txt $latch_gnd_tau30

# Malformed copies of latch_vdd_tau20
write_wave latch_garbled.txt [garble $latch_vdd_tau20 100 1 5.9x000000e-01]
write_wave latch_nan.txt [garble $latch_vdd_tau20 100 2 nan]
write_wave latch_short.txt [lrange $latch_vdd_tau20 0 4]

# Short row
set rows $latch_vdd_tau20
lset rows 100 [lrange [lindex $rows 100] 0 1]
write_wave latch_field_count.txt $rows

# Time going backwards
set rows $latch_vdd_tau20
lset rows 100 0 [lindex $rows 98 0]
write_wave latch_time_backwards.txt $rows

# No v(outn) column
set rows {}
foreach row $latch_vdd_tau20 {
    lappend rows [lrange $row 0 1]
}
write_file latch_no_outn.txt {time v(outp)} $rows

# Without wr_singlescale the scale is repeated before each vector.
set rows {}
foreach row $latch_vdd_tau20 {
    lassign $row t p n
    lappend rows [list $t $p $t $n]
}
write_file latch_no_singlescale.txt {time v(outp) time v(outn)} $rows

# No header line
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

# Empty file
close [open [file join $folder latch_empty.txt] w]

# ---- THD, 10 MHz, 1 us at 2 ns (50 samples per period) ----------------------

set thd_count 501
set thd_step 2e-9
set f 10e6

# Known case amplitudes
# The fundamental is 800 mVpp with H2 at -60 dBc and H3 at -55 dBc, which
# gives a THD of 10 log10(10^-6 + 10^-5.5) = -53.81 dBc.
set a1 0.4
set a2 [expr {$a1 * 10.0 ** (-60.0 / 20.0)}]
set a3 [expr {$a1 * 10.0 ** (-55.0 / 20.0)}]

# Known case
# It also carries a settling offset (Vod 50 mV, CM 10 mV, decaying in tens
# of ns) and a 20 mV CM second harmonic that cancels in Vod.
set thd_known_body {
    set w [expr {2.0 * $pi * $f * $t}]
    set vod [expr {$a1 * sin($w + 0.3) + $a2 * sin(2.0 * $w + 1.1)
                   + $a3 * sin(3.0 * $w - 0.7) + 0.05 * exp(-$t / 20e-9)}]
    set cm [expr {0.6 + 0.02 * sin(2.0 * $w) + 0.01 * exp(-$t / 30e-9)}]
}
set thd_known [sample $thd_count $thd_step $thd_known_body]
write_wave thd_known.txt $thd_known
write_wave thd.txt $thd_known

# Outputs swapped
set rows {}
foreach row $thd_known {
    lassign $row t p n
    lappend rows [list $t $n $p]
}
write_wave thd_swapped.txt $rows

# Pure sine, 800 mVpp
write_wave thd_pure.txt [sample $thd_count $thd_step {
    set vod [expr {$a1 * sin(2.0 * $pi * $f * $t)}]
    set cm 0.6
}]

# H9 alone at -50 dBc
write_wave thd_h9.txt [sample $thd_count $thd_step {
    set w [expr {2.0 * $pi * $f * $t}]
    set vod [expr {$a1 * sin($w) + $a1 * 10.0 ** (-50.0 / 20.0) * sin(9.0 * $w + 0.4)}]
    set cm 0.6
}]

# Window off the sample grid
# The known case on a 1.7 ns step has 58.8 samples per period, so the window
# of whole periods does not start on a sample.
write_wave thd_odd_step.txt [sample 589 1.7e-9 $thd_known_body]

# 5 MHz tone, H3 at -52 dBc
# It has 3.5 periods after the skipped 30 %, so three whole periods are used.
write_wave thd_5mhz.txt [sample $thd_count $thd_step {
    set w [expr {2.0 * $pi * 5e6 * $t}]
    set vod [expr {0.3 * sin($w) + 0.3 * 10.0 ** (-52.0 / 20.0) * sin(3.0 * $w)}]
    set cm 0.6
}]

# Too few periods (2.8 in 400 ns)
write_wave thd_few_periods.txt [sample 201 $thd_step $thd_known_body]

# Too few samples (12.5 per period)
write_wave thd_few_samples.txt [sample 126 8e-9 $thd_known_body]

# No signal
write_wave thd_flat.txt [sample $thd_count $thd_step {
    set cm 0.6
}]

# Sample 200 half a step late
set rows $thd_known
lset rows 200 0 [expr {200.5 * $thd_step}]
write_wave thd_nonuniform.txt $rows

# Time axis stretched by up to 1e-4
# The times still increase strictly, so only the grid check can catch it.
set rows {}
for {set i 0} {$i < $thd_count} {incr i} {
    set t [expr {$i * $thd_step * (1.0 + 1e-4 * $i / ($thd_count - 1))}]
    set w [expr {2.0 * $pi * $f * $t}]
    lappend rows [list $t [expr {0.6 + 0.2 * sin($w)}] [expr {0.6 - 0.2 * sin($w)}]]
}
write_wave thd_step_drift.txt $rows

# Garbled field
write_wave thd_garbled.txt [garble $thd_known 300 2 6.0000000e-0l]

# No v(outn) column
set rows {}
foreach row $thd_known {
    lappend rows [lrange $row 0 1]
}
write_file thd_no_outn.txt {time v(outp)} $rows

# ---- Antenna reports, as KLayout's report database ---------------------------

proc write_text {name text} {
    global folder
    set channel [open [file join $folder $name] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc report {items} {
    set text "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories>\n"
    foreach rule {Ant.a Ant.b_Metal1} {
        append text "  <category>\n   <name>$rule</name>\n  </category>\n"
    }
    append text " </categories>\n <items>\n"
    foreach rule $items {
        append text "  <item>\n   <category>'$rule'</category>\n   <cell>tahr_fda</cell>\n  </item>\n"
    }
    return "$text </items>\n</report-database>\n"
}

write_text antenna_clean.lyrdb [report {}]
write_text antenna_two.lyrdb [report {Ant.a Ant.b_Metal1}]

# cut off after the first item
set text [report {Ant.a Ant.b_Metal1}]
write_text antenna_cut.lyrdb [string range $text 0 [string first </item> $text]]

# a deck that checked no rule
write_text antenna_no_rules.lyrdb [regsub -all {  <category>.*?</category>\n} [report {}] ""]

# ---- ngspice logs of the symbol's testbench ----------------------------------

proc symbol_log {gain2 phase2 gain4 phase4} {
    return "Circuit: tahr_fda closed-loop testbench\n\ngain2_db = $gain2\nphase2_deg = $phase2\ngain4_db = $gain4\nphase4_deg = $phase4\n"
}

write_text symbol_good.log [symbol_log 6.014 -0.621 12.031 -0.757]

# outputs swapped: the gain holds and the phase turns by 180 degrees
write_text symbol_swapped.log [symbol_log 6.014 179.379 12.031 179.243]

# gain4 and pd swapped: gain 4 never selected and the amplifier powered down
write_text symbol_pins_crossed.log [symbol_log 6.014 -0.621 -0.999 176.674]

write_text symbol_no_gain4.log [string map {"gain4_db = 12.031\n" ""} [symbol_log 6.014 -0.621 12.031 -0.757]]
write_text symbol_garbled.log [symbol_log 6.0l4 -0.621 12.031 -0.757]

# ---- Fitted model cards, two parameters --------------------------------------

# ss and ff at -20 and 85 C, tt at -20, 27 and 85 C; gm1 linear and idd_pd in decades
proc params_file {folder corner process temp values} {
    set text "* generated by tests/cases/make_cases.tcl as a fit at $corner (process $process, $temp C)\n"
    foreach supply {1v08 1v32} {gm1 idd_pd} $values {
        append text ".model tahr_fda_$supply tahr_fda_va\n+ gm1=$gm1\n+ idd_pd=$idd_pd\n\n"
    }
    file mkdir [file join $::folder $folder]
    write_text [file join $folder $corner.inc] $text
}

foreach {corner process temp values} {
    ss_m20c ss -20 {1.0 1e-7 2.0 2e-7}
    ss_85c  ss 85  {3.0 1e-5 4.0 2e-5}
    ff_m20c ff -20 {5.0 1e-6 6.0 1e-6}
    ff_85c  ff 85  {9.0 1e-4 10.0 1e-4}
    tt_m20c tt -20 {2.0 1e-7 3.0 2e-7}
    tt_27c  tt 27  {4.0 1e-6 5.0 2e-6}
    tt_85c  tt 85  {7.0 1e-4 8.0 2e-4}
} {
    params_file card_params $corner $process $temp $values
}

# a process fitted at one temperature only
params_file card_single tt_27c tt 27 {4.0 1e-6 5.0 2e-6}

# a file whose first line names no process
params_file card_garbled tt_27c tt 27 {4.0 1e-6 5.0 2e-6}
set path [file join $folder card_garbled tt_27c.inc]
set channel [open $path]
set text [read $channel]
close $channel
write_text [file join card_garbled tt_27c.inc] [string map {"(process tt, 27 C)" "at 27 C"} $text]
