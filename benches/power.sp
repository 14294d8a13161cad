* tahr-fda supply power
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}

* quiet source at the input common mode
vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp gp {rsrc}
rsn sn gn {rsrc}

xdut gp gn outp outn vref ibias 0 0 vdd 0 tahr_fda
clp outp 0 {cload}
cln outn 0 {cload}

.include closed_loop_start.spice

.csparam vdd_value = {vdd}

.control
set num_threads=1

* supply current from a transient, the bias current included
tran 0.5n 300n
meas tran supply_current avg i(vdd) from=100n to=300n
let supply_ma = -supply_current * 1e3
let power_mw = supply_ma * vdd_value
echo supply_ma = $&supply_ma
echo power_mw = $&power_mw
.endc
.end
