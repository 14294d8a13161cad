* tahr-fda core idle supply current
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda_fb.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}

* quiet source at the input common mode
vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp gp {rsrc}
rsn sn gn {rsrc}

* the product's gain-of-2 network
xfb gp gn inp inn outp outn 0 vdd 0 tahr_fda_fb

xdut inp inn outp outn outp outn vref ibias 0 vdd 0 tahr_fda_core
clp outp 0 {cload}
cln outn 0 {cload}

.include core_start.spice

.control
set num_threads=1

* supply current from a transient, the bias current included
tran 0.5n 300n
meas tran supply_current avg i(vdd) from=100n to=300n
let idle_ma = -supply_current * 1e3
echo idle_ma = $&idle_ma
.endc
.end
