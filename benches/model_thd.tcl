#!/usr/bin/env tclsh
# THD at 10 MHz of the Verilog-A model beside the extracted transistors
#   tclsh benches/model_thd.tcl            post of the thd bench: its transistor figures, then the
#                                          model at the same 800 mVpp drive
#   tclsh benches/model_thd.tcl sweep      model from 200 to 1600 mVpp, and four transistor
#                                          points at ss_m20c

source [file join [file dirname [info script]] .. model spice.tcl]

set frequency 10e6
set sweep_mv {200 300 400 500 600 700 800 900 1000 1100 1200 1300 1400 1500 1600}
set transistor_sweep_mv {400 800 1200 1600}
set transistor_sweep_corner ss_m20c

# 102 mV a side gives 800 mVpp with the closed-loop gain a little under 2, as in the thd bench
proc source_amplitude {vod_mv} {
    return [expr {0.102 * $vod_mv / 800.0}]
}

proc thd_of {file} {
    global root frequency
    if {[catch {exec tclsh [file join $root benches thd_post.tcl] $frequency $file} output]} {
        fail $output
    }
    return [printed $output {thd_dbc vod_pp_mv}]
}

# One transient in a folder of its own, so that thd_post reads v(outp) and v(outn) of one circuit.
proc thd_run {name amplitude on_model} {
    global root params vdd vref vicm frequency run_dir
    file mkdir [file join $run_dir $name]
    if {$on_model} {
        set start ".nodeset v(outp)=$vref v(outn)=$vref v(inp)=0.7 v(inn)=0.7"
    } else {
        set start ".include [file join $root benches closed_loop_start.spice]"
    }
    set deck "[deck_head {harmonic distortion at 10 MHz} $params]
vref vref 0 $vref
vsp sp 0 dc $vicm sin($vicm $amplitude $frequency 0 0 0)
vsn sn 0 dc $vicm sin($vicm $amplitude $frequency 0 0 180)
[closed_loop {} $on_model]

$start

.control
pre_osdi [file join $run_dir tahr_fda.osdi]
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.1n 0.45u 0 0.2n
linearize v(outp) v(outn)
wrdata thd.txt v(outp) v(outn)
.endc
.end
"
    set here [pwd]
    cd [file join $run_dir $name]
    simulate $name $deck
    cd $here
    return [thd_of [file join $run_dir $name thd.txt]]
}

# A post of a deck bench finds no header file at SIGNOFF_HEADER, so the header is taken from the
# top of the deck that signoff ran: its comment, .lib, .include, .option, .temp and .param lines.
if {![file exists $env(SIGNOFF_HEADER)]} {
    set header ""
    foreach line [split [read_text [file join $run_dir run.sp]] \n] {
        if {![regexp {^(\*|\.lib |\.include /|\.option |\.temp |\.param )} $line]} {
            break
        }
        append header $line \n
    }
    if {![string match "*.temp *" $header]} {
        fail "no header at the top of [file join $run_dir run.sp]"
    }
    write_text [file join $run_dir header.spice] $header
    set header_line ".include [file join $run_dir header.spice]"
}

set params [model_setup]

switch -- $argv {
    "" {
        set transistors [thd_of [file join $run_dir thd.txt]]
        puts [format "thd_dbc = %.2f" [dict get $transistors thd_dbc]]
        puts [format "vod_pp_mv = %.1f" [dict get $transistors vod_pp_mv]]
        set model [thd_run model [source_amplitude 800] 1]
        puts [format "model_thd_dbc = %.2f" [dict get $model thd_dbc]]
        puts [format "model_vod_pp_mv = %.1f" [dict get $model vod_pp_mv]]
        puts [format "thd_diff_db = %.2f" [expr {abs([dict get $model thd_dbc] - [dict get $transistors thd_dbc])}]]
    }
    sweep {
        foreach vod_mv $sweep_mv {
            set result [thd_run model_$vod_mv [source_amplitude $vod_mv] 1]
            puts [format "model_thd_%d_dbc = %.2f" $vod_mv [dict get $result thd_dbc]]
            puts [format "model_vod_%d_mv = %.1f" $vod_mv [dict get $result vod_pp_mv]]
        }
        if {$corner eq $transistor_sweep_corner} {
            foreach vod_mv $transistor_sweep_mv {
                set result [thd_run transistor_$vod_mv [source_amplitude $vod_mv] 0]
                puts [format "transistor_thd_%d_dbc = %.2f" $vod_mv [dict get $result thd_dbc]]
                puts [format "transistor_vod_%d_mv = %.1f" $vod_mv [dict get $result vod_pp_mv]]
            }
        }
    }
    default {
        fail "usage: tclsh benches/model_thd.tcl \[sweep\]"
    }
}
