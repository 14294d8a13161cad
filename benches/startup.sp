* tahr-fda start-up from a supply ramp
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

* supply, bench current, reference and source common mode all rise together in 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})
ibias vdd ibias pwl(0 0 100n 20u)
vref vref 0 pwl(0 0 100n {vref})

vsp sp 0 pwl(0 0 100n {vicm})
vsn sn 0 pwl(0 0 100n {vicm})
rsp sp gp {rsrc}
rsn sn gn {rsrc}

xdut gp gn outp outn vref ibias 0 0 vdd 0 tahr_fda
clp outp 0 {cload}
cln outn 0 {cload}

.csparam vref_value = {vref}

.control
set num_threads=1
tran 0.5n 2u

* state over the last quarter of the window
let cm_error = abs((v(outp) + v(outn)) / 2 - vref_value) * 1000
let vod = abs(v(outp) - v(outn)) * 1000
meas tran cm_err_mv max cm_error from=1.5u to=2u
meas tran vod_mv max vod from=1.5u to=2u
meas tran nb_v find v(xdut.xcore.nb) at=2u
meas tran ncas_v find v(xdut.xcore.ncas) at=2u
.endc
.end
