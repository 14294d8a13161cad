#!/usr/bin/env tclsh
# THD at 10 MHz of the Verilog-A model beside the extracted transistors
#   tclsh benches/model_thd.tcl            800 mVpp, model and transistors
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

set params [file join $root model params $corner.inc]
if {![file exists $params]} {
    fail "no fitted parameters for $corner ($params); run make model"
}
if {[catch {exec openvaf [file join $root model tahr_fda.va] -o tahr_fda.osdi 2>@1} message]} {
    fail "openvaf: $message"
}

# One transient in a folder of its own, so that thd_post reads v(outp) and v(outn) of one circuit.
proc thd_run {name amplitude on_model} {
    global root params header_line netlist_line vdd vref vicm rsrc cload frequency run_dir
    file mkdir [file join $run_dir $name]
    if {$on_model} {
        set amplifier "ibias vdd ibias 20u
xfb gp gn inp inn outp outn 0 tahr_fda_fb
nmodel inp inn outp outn outp outn vref ibias vdd 0 [model_card]"
        set start ".nodeset v(outp)=$vref v(outn)=$vref v(inp)=0.7 v(inn)=0.7"
    } else {
        set amplifier "ibias vdd ibias 20u
xdut gp gn outp outn vref ibias vdd 0 tahr_fda"
        set start ".include [file join $root benches closed_loop_start.spice]"
    }
    set deck "* harmonic distortion at 10 MHz
$header_line
$netlist_line
.include $params
.include [file join $root ip tahr_fda.spice]

vdd vdd 0 $vdd
vref vref 0 $vref
vsp sp 0 dc $vicm sin($vicm $amplitude $frequency 0 0 0)
vsn sn 0 dc $vicm sin($vicm $amplitude $frequency 0 0 180)
rsp sp gp $rsrc
rsn sn gn $rsrc
$amplifier
clp outp 0 $cload
cln outn 0 $cload

$start

.control
pre_osdi [file join $run_dir tahr_fda.osdi]
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.1n 1u 0 0.1n
linearize v(outp) v(outn)
wrdata thd.txt v(outp) v(outn)
.endc
.end
"
    set here [pwd]
    cd [file join $run_dir $name]
    simulate $name $deck
    cd $here
    if {[catch {exec tclsh [file join $root benches thd_post.tcl] $frequency [file join $run_dir $name thd.txt]} output]} {
        fail "$name: $output"
    }
    return [printed $output {thd_dbc vod_pp_mv}]
}

if {$argv eq "sweep"} {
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
} elseif {$argv eq ""} {
    set model [thd_run model [source_amplitude 800] 1]
    set transistors [thd_run transistor [source_amplitude 800] 0]
    puts [format "model_thd_dbc = %.2f" [dict get $model thd_dbc]]
    puts [format "model_vod_pp_mv = %.1f" [dict get $model vod_pp_mv]]
    puts [format "transistor_thd_dbc = %.2f" [dict get $transistors thd_dbc]]
    puts [format "thd_diff_db = %.2f" [expr {abs([dict get $model thd_dbc] - [dict get $transistors thd_dbc])}]]
} else {
    fail "usage: tclsh benches/model_thd.tcl \[sweep\]"
}
