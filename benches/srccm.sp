* tahr-fda recovery after the source common mode returns from ground
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

* supply, bench current and reference rise together in 100 ns
vdd vdd 0 pwl(0 0 100n {vdd})
ibias vdd ibias pwl(0 0 100n 20u)
vref vref 0 pwl(0 0 100n {vref})

* A TIA output sits at ground while the chip powers up. Both sources stay there
* through the supply ramp, rise to the source CM at 1 us, dip to ground at 3 us
* and return at 4 us.
vsp sp 0 pwl(0 0 1u 0 1.1u {vicm} 3u {vicm} 3.1u 0 4u 0 4.1u {vicm})
vsn sn 0 pwl(0 0 1u 0 1.1u {vicm} 3u {vicm} 3.1u 0 4u 0 4.1u {vicm})
rsp sp gp {rsrc}
rsn sn gn {rsrc}

xdut gp gn outp outn vref ibias 0 0 vdd 0 tahr_fda
clp outp 0 {cload}
cln outn 0 {cload}

.csparam vref_value = {vref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

save outp outn sp
tran 0.5n 6u 0 2n
wrdata srccm.txt v(outp) v(outn) v(sp)

* distance outside the latch bench's bands, CM 15 mV and Vod 20 mV
let cm_error = abs((v(outp) + v(outn)) / 2 - vref_value)
let vod = abs(v(outp) - v(outn))
let outside = max(cm_error - 0.015, vod - 0.020)

* Time after each return until the state stays inside both bands up to the next dip or
* the end. A window that is still outside at its end, or settles only in its last quarter,
* reads as 1000 ns. tleave is cleared first and checked after, because a failed meas keeps
* its old value, and a window that never leaves the bands reads as 0.
let first_ns = 1000
let tleave = 0
meas tran out_at_dip find outside at=3u
if out_at_dip le 0
  meas tran tleave when outside=0 cross=last from=1.1u to=3u
  let first_ns = 0
  if tleave gt 1.1u
    let first_ns = (tleave - 1.1u) * 1e9
  end
  if tleave gt 2.575u
    let first_ns = 1000
  end
end

let second_ns = 1000
let tleave = 0
meas tran out_at_end find outside at=6u
if out_at_end le 0
  meas tran tleave when outside=0 cross=last from=4.1u to=6u
  let second_ns = 0
  if tleave gt 4.1u
    let second_ns = (tleave - 4.1u) * 1e9
  end
  if tleave gt 5.525u
    let second_ns = 1000
  end
end
print first_ns second_ns
.endc
.end
