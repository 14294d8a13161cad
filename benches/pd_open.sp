* tahr-fda supply current with both control pins open
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

* The bench current comes from a supply of its own, so that i(vdd) is the IP's own pin.
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias 20u
vref vref 0 {vref}

* quiet source at the input common mode
vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp gp {rsrc}
rsn sn gn {rsrc}

* gain4 and pd open, held only by the pulls inside the IP
xdut gp gn outp outn vref ibias gain4 pd vdd 0 tahr_fda
clp outp 0 {cload}
cln outn 0 {cload}

.control
set num_threads=1
tran 0.5n 1u 0 2n
let supply = -i(vdd)
meas tran open_current avg supply from=0.9u to=1u
let open_ua = open_current * 1e6
echo open_ua = $&open_ua
meas tran pd_v find v(pd) at=1u
meas tran gain4_v find v(gain4) at=1u
.endc
.end
