* tahr-fda wake-up from power-down with a 400 mV differential output
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}

* gain4 at a CMOS level
.param gain4 = 0
vgain4 gain4 0 {gain4*vdd}

* The operating point is the power-down state, held for 1 us of transient before pd falls, so
* that the start is what the pulls set and not what the operating point's shunts set.
.param twake = 1u
.param window = 500n
.csparam twake = {twake}
.csparam window_ns = {window*1e9}
.csparam tstop = {twake+window}
.csparam tmid = {twake + tedge/2}
vpd pd 0 pwl(0 {vdd} {twake} {vdd} {twake+tedge} 0)

* 100 mV a side in gain 2 and 50 mV in gain 4, for about 400 mV of Vod
.param vdiff = {0.1/(1+gain4)}
vsp sp 0 {vicm+vdiff}
vsn sn 0 {vicm-vdiff}
rsp sp gp {rsrc}
rsn sn gn {rsrc}

xdut gp gn outp outn vref ibias gain4 pd vdd 0 tahr_fda
clp outp 0 {cload}
cln outn 0 {cload}

.csparam vref_value = {vref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save outp outn pd
tran 0.2n $&tstop 0 1n
wrdata wake.txt v(outp) v(outn) v(pd)
let vod = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let last = length(vod) - 1
let vod_end = vod[last]
let cm_end_mv = (cm[last] - vref_value) * 1000
let vod_end_mv = vod_end * 1000

* settled: CM within 15 mV of vref and Vod within 0.1 % of its final value, to the end
let cm_out = abs(cm - vref_value) / 0.015
let dm_out = abs(vod - vod_end) / (0.001 * abs(vod_end))
let outside = (cm_out + dm_out + abs(cm_out - dm_out)) / 2 - 1
let tleave = 0
meas tran tleave when outside=0 cross=last from=twake
let wake_ns = 1000
if tleave gt tmid
  let wake_ns = (tleave - tmid) * 1e9
end

* A run that ends off its CM or 10 % off 400 mV, or settles only in the last quarter of the
* window, reads as never awake.
if abs(cm_end_mv) gt 15
  let wake_ns = 1000
end
if abs(vod_end_mv - 400) gt 40
  let wake_ns = 1000
end
if wake_ns gt 0.75 * window_ns
  let wake_ns = 1000
end
print vod_end_mv cm_end_mv wake_ns
.endc
.end
