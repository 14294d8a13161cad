* tahr-fda output CM step from a 50 mV step of Vref
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

.param tstart = 10n
.csparam tstart = {tstart}
.csparam tmid = {tstart + tedge/2}
.csparam vref_nominal = {vref}

vdd vdd 0 {vdd}
ibias vdd ibias 20u

* Vref steps from 25 mV below to 25 mV above its nominal value. It also sets the
* bias replicas, so the step moves the stage-1 and EA tails as in the product.
vref vref 0 pwl(0 {vref-0.025} {tstart} {vref-0.025} {tstart+tedge} {vref+0.025})

* quiet source at the input common mode
vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp gp {rsrc}
rsn sn gn {rsrc}

xdut gp gn outp outn vref ibias 0 0 vdd 0 tahr_fda
clp outp 0 {cload}
cln outn 0 {cload}

.include closed_loop_start.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

save outp outn vref
tran 50p 90n 0 50p
let vocm = (v(outp) + v(outn)) / 2
wrdata cmstep.txt vocm v(vref)

* initial and final values
* The final value is taken at the end of the 150 ns after the edge, so the
* band is centred on where Vocm really ends.
meas tran vocm_start find vocm at=tstart
let vocm_end = vocm[length(vocm) - 1]
let cm_step_mv = (vocm_end - vocm_start) * 1000

* 1 % settling from the middle of the Vref edge
* tleave is cleared first and checked after, because a failed meas keeps its
* old value. A crossing that is not found reads as 1000 ns.
let band = 0.01 * abs(vocm_end - vocm_start)
let outside = abs(vocm - vocm_end) - band
let tleave = 0
meas tran tleave when outside=0 cross=last from=tstart
let cm_settle_ns = 1000
if tleave gt tmid
  let cm_settle_ns = (tleave - tmid) * 1e9
end

* A loop that does not follow Vref to within 15 mV at both ends reads as 1000 ns,
* so that outputs stuck at a rail cannot pass as settled.
let start_error = abs(vocm_start - (vref_nominal - 0.025))
let end_error = abs(vocm_end - (vref_nominal + 0.025))
if start_error gt 0.015 or end_error gt 0.015
  let cm_settle_ns = 1000
end

meas tran vocm_peak max vocm from=tstart
let cm_overshoot_pct = (vocm_peak - vocm_end) / (vocm_end - vocm_start) * 100
if cm_overshoot_pct lt 0
  let cm_overshoot_pct = 0
end
print cm_step_mv cm_settle_ns cm_overshoot_pct
.endc
.end
