#!/usr/bin/env tclsh
# The Verilog-A model beside the extracted transistors: closed-loop bandwidth in either gain, or
# with the argument pd the vdd pin current in power-down

source [file join [file dirname [info script]] .. model spice.tcl]

set card [model_setup]
set gain4 [expr {[info exists env(SIGNOFF_GAIN4)] ? $env(SIGNOFF_GAIN4) : 0}]

switch -- $argv {
    "" {
        # the cl bench's closed loop twice, once on the transistors and once on the model
        set deck "[deck_head {closed loop on the extracted transistors and on the model} $card]
vref vref 0 $vref
vsp sp 0 dc $vicm ac 0.5
vsn sn 0 dc $vicm ac 0.5 180

[closed_loop {} 0 $gain4]

[closed_loop _model 1 $gain4]

.include [file join $root benches closed_loop_start.spice]
.nodeset v(outp_model)=$vref v(outn_model)=$vref v(inp_model)=0.7 v(inn_model)=0.7

.control
pre_osdi tahr_fda.osdi
set num_threads=1
op
print v(outp) v(outp_model)
ac dec 50 100k 2g
let dout = v(outp) - v(outn)
let dout_model = v(outp_model) - v(outn_model)
meas ac gain_db find vdb(dout) at=1e6
meas ac gain_model_db find vdb(dout_model) at=1e6
let edge = gain_db - 3
let edge_model = gain_model_db - 3
meas ac bw when vdb(dout)=edge fall=1
meas ac bw_model when vdb(dout_model)=edge_model fall=1
print gain_db gain_model_db bw bw_model
.endc
.end
"
        set values [printed [simulate model $deck] {gain_db gain_model_db bw bw_model}]
        set transistors [dict get $values bw]
        set model [dict get $values bw_model]
        puts [format "transistor_bw_mhz = %.2f" [expr {$transistors / 1e6}]]
        puts [format "model_bw_mhz = %.2f" [expr {$model / 1e6}]]
        puts [format "model_gain_db = %.3f" [dict get $values gain_model_db]]
        puts [format "bw_error_pct = %.2f" [expr {100.0 * abs($model - $transistors) / $transistors}]]
    }
    pd {
        lassign [powered_down model_pd $card] transistors model
        if {!($transistors > 0)} {
            fail "the transistors draw $transistors A from vdd in power-down"
        }
        puts [format "transistor_pd_ua = %.4f" [expr {$transistors * 1e6}]]
        puts [format "model_pd_ua = %.4f" [expr {$model * 1e6}]]
        puts [format "pd_error_pct = %.2f" [expr {100.0 * abs($model - $transistors) / $transistors}]]
    }
    default {
        fail "usage: tclsh benches/model.tcl \[pd\]"
    }
}
