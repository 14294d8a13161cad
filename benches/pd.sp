* tahr-fda power-down entry: supply current, turn-off and the pulled nodes
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

* The bench current comes from a supply of its own, so that i(vdd) is the IP's own pin.
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias 20u
vref vref 0 {vref}

* pd rises at 100 ns
.param tpd = 100n
.csparam tpd = {tpd}
.csparam tmid = {tpd + tedge/2}
vpd pd 0 pwl(0 0 {tpd} 0 {tpd+tedge} {vdd})

* quiet source at the input common mode
vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp gp {rsrc}
rsn sn gn {rsrc}

xdut gp gn outp outn vref ibias 0 pd vdd 0 tahr_fda
clp outp 0 {cload}
cln outn 0 {cload}

.include closed_loop_start.spice

.csparam vdd_value = {vdd}

.control
set num_threads=1

tran 0.2n 1.1u 0 1n
let supply = -i(vdd)

* current on, and in power-down over the last 100 ns
meas tran on_current avg supply from=20n to=90n
meas tran off_current avg supply from=1u to=1.1u
let on_ma = on_current * 1e3
let pd_ua = off_current * 1e6
echo on_ma = $&on_ma
echo pd_ua = $&pd_ua

* what the pd pin's pull-up draws while on, and the ibias pin in power-down
meas tran pin_current avg i(vpd) from=20n to=90n
meas tran ibias_current avg i(vbench) from=1u to=1.1u
meas tran ibias_v avg v(ibias) from=1u to=1.1u
let pull_ua = pin_current * 1e6
let ibias_pd_ua = -ibias_current * 1e6
echo pull_ua = $&pull_ua
echo ibias_pd_ua = $&ibias_pd_ua

* turn-off: the last time that the current falls through 1 % of its on value, from the middle
* of the pd edge
* last_above is cleared first, because a failed meas keeps its old value. A current that ends
* above the limit reads as 1000 ns.
let limit = 0.01 * on_current
let last_above = 0
meas tran last_above when supply=limit fall=last from=tpd
let off_ns = (last_above - tmid) * 1e9
if off_current gt limit
  let off_ns = 1000
end
echo off_ns = $&off_ns

* pulled nodes, each one's distance from its rail at the end
let last = length(time) - 1
let top = vdd_value
let pulled_pb_mv = abs(top - v(xdut.xcore.pb)[last]) * 1000
let pulled_pcas_mv = abs(top - v(xdut.xcore.pcas)[last]) * 1000
let pulled_pst_mv = abs(top - v(xdut.xcore.pst)[last]) * 1000
let pulled_pa_mv = abs(top - v(xdut.xcore.pa)[last]) * 1000
let pulled_pcm_mv = abs(top - v(xdut.xcore.pcm)[last]) * 1000
let pulled_x1p_mv = abs(top - v(xdut.xcore.x1p)[last]) * 1000
let pulled_x1n_mv = abs(top - v(xdut.xcore.x1n)[last]) * 1000
let pulled_ncas_mv = abs(v(xdut.xcore.ncas)[last]) * 1000
let pulled_ncs_mv = abs(v(xdut.xcore.ncs)[last]) * 1000
let pulled_ntail_mv = abs(v(xdut.xcore.ntail)[last]) * 1000
let pulled_nc1_mv = abs(v(xdut.xcore.nc1)[last]) * 1000
let pulled_tail_mv = abs(v(xdut.xcore.tail)[last]) * 1000
print pulled_pb_mv pulled_pcas_mv pulled_pst_mv pulled_pa_mv pulled_pcm_mv pulled_x1p_mv pulled_x1n_mv pulled_ncas_mv pulled_ncs_mv pulled_ntail_mv pulled_nc1_mv pulled_tail_mv
.endc
.end
