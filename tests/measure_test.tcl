# Tests of the latch and THD measurement scripts, the antenna report reader, the symbol check and
# the model's card interpolation

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set latch_script [file join $root benches latch_post.tcl]
set thd_script [file join $root benches thd_post.tcl]
set antenna_script [file join $root layout antenna.tcl]
set symbol_script [file join $root xschem check.tcl]
set card_script [file join $root model card.tcl]
set tclsh [info nameofexecutable]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_test.[pid]]

# ---- Running a script -------------------------------------------------------

# Run a script in tclsh
proc run {arguments {set_env {}} {unset_env {}}} {
    global tclsh scratch env

    # Environment overrides
    set saved [array get env]
    foreach {name value} $set_env {
        set env($name) $value
    }
    foreach name $unset_env {
        unset -nocomplain env($name)
    }

    # Output to scratch files
    set output_file [file join $scratch stdout.txt]
    set error_file [file join $scratch stderr.txt]
    set code 0
    set failure ""
    if {[catch {exec $tclsh {*}$arguments > $output_file 2> $error_file} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } else {
            set code -1
            set failure "could not run tclsh: $message"
        }
    }

    # Restore the environment one name at a time, because "array unset env"
    # would cut the array off from the process environment.
    foreach name [array names env] {
        if {![dict exists $saved $name]} {
            unset env($name)
        }
    }
    foreach {name value} $saved {
        set env($name) $value
    }

    # Collect output
    set result [dict create code $code]
    foreach {key path} [list stdout $output_file stderr $error_file] {
        set text ""
        if {[file exists $path]} {
            set channel [open $path r]
            set text [read $channel]
            close $channel
            file delete $path
        }
        dict set result $key $text
    }
    dict set result stderr [string trim "[dict get $result stderr] $failure"]
    return $result
}

proc case_file {name} {
    global cases
    return [file join $cases $name]
}

# Printed figures, in order and alone
proc figures {result names} {
    if {[dict get $result code] != 0} {
        error "exit [dict get $result code]: [dict get $result stderr]"
    }
    set lines [split [string trimright [dict get $result stdout] \n] \n]
    if {[llength $lines] != [llength $names]} {
        error "printed [llength $lines] lines, expected [llength $names]: [dict get $result stdout]"
    }
    set values [dict create]
    foreach line $lines name $names {
        if {![regexp {^(\S+) = (-?[0-9]+(\.[0-9]+)?)$} $line -> printed value]
                || $printed ne $name} {
            error "line \"$line\", expected \"$name = NUMBER\""
        }
        dict set values $name $value
    }
    return $values
}

# Value within tolerance
proc near {what value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error [format "%s = %s, expected %.6g +- %g" $what $value $expected $tolerance]
    }
}

# ---- Cases ------------------------------------------------------------------

# Case registry
set case_names {}
proc case {name body} {
    global case_names case_body
    if {[info exists case_body($name)]} {
        error "case $name defined twice"
    }
    lappend case_names $name
    set case_body($name) $body
}

# Failure with a reason on stderr
proc expect_failure {result pattern} {
    if {[dict get $result code] == 0} {
        error "exit 0, expected a failure; printed: [dict get $result stdout]"
    }
    if {[string trim [dict get $result stdout]] ne ""} {
        error "printed a figure on failure: [dict get $result stdout]"
    }
    if {![regexp -nocase -- $pattern [dict get $result stderr]]} {
        error "stderr \"[dict get $result stderr]\" does not match \"$pattern\""
    }
}

# Failure of a runner command, for the table-driven cases
proc expect_failure_of {command pattern} {
    expect_failure [{*}$command] $pattern
}

# Script runners
proc latch {vdd gnd {vref 0.6}} {
    global latch_script
    return [run [list $latch_script $vref [case_file $vdd] [case_file $gnd]]]
}

proc latch_figures {vdd gnd} {
    return [figures [latch $vdd $gnd] {from_vdd_ns from_gnd_ns}]
}

proc thd {file {freq 10e6}} {
    global thd_script
    return [run [list $thd_script $freq [case_file $file]]]
}

proc thd_figures {file {freq 10e6}} {
    return [figures [thd $file $freq] {thd_dbc vod_pp_mv}]
}

# Expected latch settling in ns
set tau20_ns [expr {20.0 * log(0.6 / 0.015)}]
set tau30_ns [expr {30.0 * log(0.6 / 0.015)}]
set dm_slow_ns [expr {40.0 * log(0.3 / 0.020)}]

# Known THD (H2 -60 dBc, H3 -55 dBc)
set known_thd [expr {10.0 * log10(10.0 ** -6.0 + 10.0 ** -5.5)}]

# Latch cases

case latch_dm_band_decides {
    # CM enters its band at 36.9 ns but Vod only at 108.3 ns
    set values [latch_figures latch_vdd_dm_slow.txt latch_gnd_tau30.txt]
    near from_vdd_ns [dict get $values from_vdd_ns] $dm_slow_ns 1.0
}

case latch_cm_is_the_mean {
    # An 18 mV output offset is inside the DM band and cancels in the CM.
    set values [latch_figures latch_vdd_offset.txt latch_gnd_tau30.txt]
    near from_vdd_ns [dict get $values from_vdd_ns] $tau20_ns 1.0
}

case latch_late_but_in_window {
    set values [latch_figures latch_vdd_tau20.txt latch_gnd_late.txt]
    near from_gnd_ns [dict get $values from_gnd_ns] 700.0 1.0
}

case latch_never_settles_drift {
    set values [latch_figures latch_vdd_drift.txt latch_gnd_tau30.txt]
    near from_vdd_ns [dict get $values from_vdd_ns] 1000 0
    near from_gnd_ns [dict get $values from_gnd_ns] $tau30_ns 1.0
}

case latch_never_settles_ringing {
    set values [latch_figures latch_vdd_tau20.txt latch_gnd_ringing.txt]
    near from_gnd_ns [dict get $values from_gnd_ns] 1000 0
}

case latch_stuck_at_opposite_rails {
    set values [latch_figures latch_stuck.txt latch_stuck.txt]
    near from_vdd_ns [dict get $values from_vdd_ns] 1000 0
    near from_gnd_ns [dict get $values from_gnd_ns] 1000 0
}

case latch_settled_from_start {
    set values [latch_figures latch_at_vref.txt latch_at_vref.txt]
    near from_vdd_ns [dict get $values from_vdd_ns] 0 0
    near from_gnd_ns [dict get $values from_gnd_ns] 0 0
}

case latch_files_in_order {
    set values [latch_figures latch_vdd_tau20.txt latch_gnd_tau30.txt]
    near from_vdd_ns [dict get $values from_vdd_ns] $tau20_ns 1.0
    near from_gnd_ns [dict get $values from_gnd_ns] $tau30_ns 1.0
}

case latch_files_swapped {
    set values [latch_figures latch_gnd_tau30.txt latch_vdd_tau20.txt]
    near from_vdd_ns [dict get $values from_vdd_ns] $tau30_ns 1.0
    near from_gnd_ns [dict get $values from_gnd_ns] $tau20_ns 1.0
}

case latch_from_environment {
    set values [figures [run [list $latch_script] [list SIGNOFF_DIR $cases SIGNOFF_VREF 0.6]] \
            {from_vdd_ns from_gnd_ns}]
    near from_vdd_ns [dict get $values from_vdd_ns] $tau20_ns 1.0
    near from_gnd_ns [dict get $values from_gnd_ns] $tau30_ns 1.0
}

case latch_vref_follows_argument {
    # Against VREF 0.59 the CM error tends to 10 mV, so it enters the 15 mV
    # band when 0.6 exp(-t/20 ns) falls to 5 mV, at 20 ln 120 ns.
    set values [figures [latch latch_vdd_tau20.txt latch_gnd_tau30.txt 0.59] {from_vdd_ns from_gnd_ns}]
    near from_vdd_ns [dict get $values from_vdd_ns] [expr {20.0 * log(0.6 / 0.005)}] 1.0
}

case latch_environment_missing {
    expect_failure [run [list $latch_script] [list SIGNOFF_DIR $cases] {SIGNOFF_VREF}] SIGNOFF_VREF
}

case latch_bad_vref {
    expect_failure [latch latch_vdd_tau20.txt latch_gnd_tau30.txt 0.6V] "reference voltage"
}

case latch_wrong_argument_count {
    expect_failure [run [list $latch_script 0.6 [case_file latch_vdd_tau20.txt]]] usage
}

# bad latch inputs: case, file from VDD, file from ground, expected message
foreach {name vdd gnd pattern} {
    latch_missing_file     latch_vdd_tau20.txt      no_such_file.txt      "no such file"
    latch_missing_vdd_file no_such_file.txt         latch_gnd_tau30.txt   "no such file"
    latch_garbled_line     latch_garbled.txt        latch_gnd_tau30.txt   "line 102: non-numeric"
    latch_nan_field        latch_vdd_tau20.txt      latch_nan.txt         "line 102: non-numeric"
    latch_missing_outn     latch_no_outn.txt        latch_gnd_tau30.txt   {missing column v\(outn\)}
    latch_field_count      latch_field_count.txt    latch_gnd_tau30.txt   "line 102: 2 fields"
    latch_time_backwards   latch_time_backwards.txt latch_gnd_tau30.txt   "line 102: time"
    latch_too_short        latch_short.txt          latch_gnd_tau30.txt   "5 rows"
    latch_no_header        latch_no_header.txt      latch_gnd_tau30.txt   "missing header"
    latch_no_singlescale   latch_no_singlescale.txt latch_gnd_tau30.txt   "appears twice"
    latch_empty_file       latch_vdd_tau20.txt      latch_empty.txt       "empty"
} {
    case $name [list expect_failure_of [list latch $vdd $gnd] $pattern]
}

# THD cases

case thd_known_harmonics {
    set values [thd_figures thd_known.txt]
    near thd_dbc [dict get $values thd_dbc] $known_thd 0.1
    near vod_pp_mv [dict get $values vod_pp_mv] 800.0 0.8
}

case thd_outputs_swapped {
    set straight [thd_figures thd_known.txt]
    set swapped [thd_figures thd_swapped.txt]
    near thd_dbc [dict get $swapped thd_dbc] [dict get $straight thd_dbc] 0
    near vod_pp_mv [dict get $swapped vod_pp_mv] [dict get $straight vod_pp_mv] 0
    near thd_dbc [dict get $swapped thd_dbc] $known_thd 0.1
}

case thd_pure_sine {
    set values [thd_figures thd_pure.txt]
    if {[dict get $values thd_dbc] >= -100} {
        error "thd_dbc = [dict get $values thd_dbc], expected below -100"
    }
    near vod_pp_mv [dict get $values vod_pp_mv] 800.0 0.8
}

case thd_ninth_harmonic {
    set values [thd_figures thd_h9.txt]
    near thd_dbc [dict get $values thd_dbc] -50.0 0.1
}

case thd_window_off_sample {
    set values [thd_figures thd_odd_step.txt]
    near thd_dbc [dict get $values thd_dbc] $known_thd 0.1
    near vod_pp_mv [dict get $values vod_pp_mv] 800.0 0.8
}

case thd_three_periods_at_5mhz {
    set values [thd_figures thd_5mhz.txt 5e6]
    near thd_dbc [dict get $values thd_dbc] -52.0 0.1
    near vod_pp_mv [dict get $values vod_pp_mv] 600.0 0.6
}

case thd_from_environment {
    set values [figures [run [list $thd_script 10e6] [list SIGNOFF_DIR $cases]] {thd_dbc vod_pp_mv}]
    near thd_dbc [dict get $values thd_dbc] $known_thd 0.1
}

case thd_environment_missing {
    expect_failure [run [list $thd_script 10e6] {} {SIGNOFF_DIR}] SIGNOFF_DIR
}

case thd_printed_decimals {
    set result [thd thd_known.txt]
    set lines [split [string trim [dict get $result stdout]] \n]
    if {![regexp {^thd_dbc = -?[0-9]+\.[0-9]{2}$} [lindex $lines 0]]
            || ![regexp {^vod_pp_mv = [0-9]+\.[0-9]$} [lindex $lines 1]]} {
        error "printed \"[join $lines {", "}]\", expected 2 and 1 decimals"
    }
}

# bad THD inputs: case, file, expected message
foreach {name file pattern} {
    thd_too_few_periods thd_few_periods.txt "periods"
    thd_too_few_samples thd_few_samples.txt "samples per period"
    thd_nonuniform_step thd_nonuniform.txt  "not uniform"
    thd_drifting_step   thd_step_drift.txt  "not uniform"
    thd_no_signal       thd_flat.txt        "no signal"
    thd_missing_file    no_such_file.txt    "no such file"
    thd_garbled_field   thd_garbled.txt     "line 302: non-numeric"
    thd_missing_outn    thd_no_outn.txt     {missing column v\(outn\)}
} {
    case $name [list expect_failure_of [list thd $file] $pattern]
}

case thd_bad_frequency {
    expect_failure [thd thd_known.txt 10MHz] "frequency"
}

case thd_wrong_argument_count {
    expect_failure [run [list $thd_script]] usage
}

# ---- Antenna reports --------------------------------------------------------

proc antenna {file} {
    global antenna_script
    return [run [list $antenna_script -report [case_file $file]]]
}

case antenna_clean_report {
    set result [antenna antenna_clean.lyrdb]
    if {[dict get $result code] != 0} {error "exit [dict get $result code]: [dict get $result stderr]"}
    near violations [dict get [figures $result violations] violations] 0 0
}

foreach {name file pattern} {
    antenna_two_violations  antenna_two.lyrdb      "2 violations"
    antenna_cut_report      antenna_cut.lyrdb      "not a whole report"
    antenna_no_rules        antenna_no_rules.lyrdb "lists no rule"
    antenna_missing_report  no_such_file.lyrdb     "no report"
} {
    case $name [list expect_failure_of [list antenna $file] $pattern]
}

case antenna_no_cell {
    expect_failure [run [list $antenna_script]] usage
}

# ---- Symbol check -----------------------------------------------------------

proc symbol {file} {
    global symbol_script
    return [run [list $symbol_script [case_file $file]]]
}

case symbol_good_run {
    set result [symbol symbol_good.log]
    if {[dict get $result code] != 0} {error "exit [dict get $result code]: [dict get $result stderr]"}
}

foreach {name file pattern} {
    symbol_outputs_swapped symbol_swapped.log      "phase2_deg = 179.379"
    symbol_pins_crossed    symbol_pins_crossed.log "gain4_db = -0.999"
    symbol_missing_figure  symbol_no_gain4.log     "gain4_db is missing"
    symbol_garbled_figure  symbol_garbled.log      "gain2_db is not a number"
    symbol_missing_log     no_such_file.log        "cannot read"
} {
    case $name [list expect_failure_of [list symbol $file] $pattern]
}

# ---- Model cards --------------------------------------------------------------

proc card {process temp vdd {folder card_params}} {
    global card_script
    return [run [list $card_script $process $temp $vdd [case_file $folder]]]
}

# the card that a runner command prints, checked against expected values to a relative tolerance
proc card_values {command expected} {
    set result [{*}$command]
    if {[dict get $result code] != 0} {
        error "exit [dict get $result code]: [dict get $result stderr]"
    }
    set values [dict create]
    foreach {line name value} [regexp -all -inline -line {^\+ (\w+)=(\S+)$} [dict get $result stdout]] {
        dict set values $name $value
    }
    if {[lsort [dict keys $values]] ne [lsort [dict keys $expected]]} {
        error "card has [dict keys $values], expected [dict keys $expected]"
    }
    dict for {name value} $expected {
        near $name [dict get $values $name] $value [expr {1e-5 * abs($value)}]
    }
}

# The cases' fits: gm1 1 and 2 (ss, -20 C), 3 and 4 (ss, 85 C), 5 and 6 (ff, -20 C), 9 and 10
# (ff, 85 C), 2 and 3 (tt, -20 C), 4 and 5 (tt, 27 C), 7 and 8 (tt, 85 C) at 1.08 and 1.32 V, and
# idd_pd in decades.
foreach {name process temp vdd gm1 idd_pd} {
    card_fitted_point      ss -20  1.08 1.0  1e-7
    card_supply_order      tt 27   1.32 5.0  2e-6
    card_between_corners   ss 32.5 1.20 2.5  1.414214e-6
    card_upper_interval    tt 56   1.08 5.5  1e-5
    card_lower_interval    tt 3.5  1.32 4.0  6.324555e-7
} {
    case $name [list card_values [list card $process $temp $vdd] [list gm1 $gm1 idd_pd $idd_pd]]
}

foreach {name arguments pattern} {
    card_garbled_file    {tt 27 1.08 card_garbled}  "names no process"
    card_one_temperature {tt 27 1.08 card_single}   "fitted at 1 temperature"
    card_unknown_process {sf 27 1.08}               "no fitted parameters for process sf"
    card_missing_folder  {tt 27 1.08 no_such_dir}   "no fitted parameters"
    card_too_hot         {ss 86 1.20}               "outside the fitted range of -20 to 85 C"
    card_supply_too_low  {ff 27 1.07}               "outside the fitted range of 1.08 to 1.32 V"
} {
    case $name [list expect_failure_of [list card {*}$arguments] $pattern]
}

case card_wrong_argument_count {
    expect_failure [run [list $card_script tt 27]] usage
}

# Case scope with shared settings
proc run_case {body} {
    global cases latch_script thd_script antenna_script symbol_script card_script tau20_ns tau30_ns dm_slow_ns known_thd
    eval $body
}

# ---- Known misses -----------------------------------------------------------

proc known_misses {} {
    global root
    set path [file join $root tests known_misses.txt]
    set names {}
    if {![file exists $path]} {
        return $names
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set name [string trim [regsub {#.*} $line ""]]
        if {$name ne ""} {
            lappend names $name
        }
    }
    close $channel
    return $names
}

# ---- Main -------------------------------------------------------------------

file mkdir $scratch
set misses [known_misses]
set passed 0
set failed 0

# Listed misses without a case
foreach name $misses {
    if {$name ni $case_names} {
        puts "FAIL $name: listed in tests/known_misses.txt but there is no such case"
        incr failed
    }
}

# Run every case
foreach name $case_names {
    set broken [catch {run_case $case_body($name)} why]
    if {$name in $misses} {
        if {$broken} {
            puts "miss $name"
        } else {
            puts "FAIL $name: passes but is listed in tests/known_misses.txt"
            incr failed
        }
    } elseif {$broken} {
        puts "FAIL $name: $why"
        incr failed
    } else {
        puts "ok $name"
        incr passed
    }
}

file delete -force $scratch
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
