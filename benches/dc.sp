* tahr-fda output common mode and input offset
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}

* both sources at the input common mode
vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp gp {rsrc}
rsn sn gn {rsrc}

xdut gp gn outp outn vref ibias 0 0 vdd 0 tahr_fda
clp outp 0 {cload}
cln outn 0 {cload}

.include closed_loop_start.spice

.csparam vref_value = {vref}

.control
set num_threads=1
op

* offset referred to the input through the noise gain of 3
let vocm_err_mv = ((v(outp) + v(outn)) / 2 - vref_value) * 1000
let vos_mv = (v(outp) - v(outn)) / 3 * 1000
print vocm_err_mv vos_mv
.endc
.end
