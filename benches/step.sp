* tahr-fda 400 mV differential step and settling
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

.param tstart = 10n
.csparam tstart = {tstart}
.csparam tmid = {tstart + tedge/2}

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}

* gain4 at a CMOS level
.param gain4 = 0
vgain4 gain4 0 {gain4*vdd}

* 100 mV a side at the source in gain 2 and 50 mV in gain 4, so that Vod steps from 0 to
* about 400 mV
.param vstep = {0.1/(1+gain4)}
vsp sp 0 pwl(0 {vicm} {tstart} {vicm} {tstart+tedge} {vicm+vstep})
vsn sn 0 pwl(0 {vicm} {tstart} {vicm} {tstart+tedge} {vicm-vstep})
rsp sp gp {rsrc}
rsn sn gn {rsrc}

xdut gp gn outp outn vref ibias gain4 0 vdd 0 tahr_fda
clp outp 0 {cload}
cln outn 0 {cload}

.include closed_loop_start.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

save outp outn sp sn
tran 50p 90n 0 50p
let vod = v(outp) - v(outn)
let vid = v(sp) - v(sn)
wrdata step.txt vod vid

* initial and final values
* The final value is taken at the end of the 150 ns after the edge, so the
* band is centred on where Vod really ends.
meas tran vod_start find vod at=tstart
let vod_end = vod[length(vod) - 1]
let step_mv = (vod_end - vod_start) * 1000

* 0.1 % settling from the middle of the input edge
* tleave is cleared first and checked after, because a failed meas keeps its
* old value. A crossing that is not found reads as 1000 ns.
let band = 0.001 * abs(vod_end - vod_start)
let outside = abs(vod - vod_end) - band
let tleave = 0
meas tran tleave when outside=0 cross=last from=tstart
let settle_ns = 1000
if tleave gt tmid
  let settle_ns = (tleave - tmid) * 1e9
end

* A step that misses 400 mV by more than 10 % reads as 1000 ns, so that outputs
* stuck at a rail cannot pass as settled.
if abs(step_mv - 400) gt 40
  let settle_ns = 1000
end

meas tran vod_peak max vod from=tstart
let overshoot_pct = (vod_peak - vod_end) / (vod_end - vod_start) * 100
if overshoot_pct lt 0
  let overshoot_pct = 0
end
print step_mv settle_ns overshoot_pct
.endc
.end
