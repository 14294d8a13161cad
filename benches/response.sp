* tahr-fda closed-loop frequency response and flatness
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}

* gain4 at a CMOS level
.param gain4 = 0
vgain4 gain4 0 {gain4*vdd}

* source, differential AC of 1 V
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac 0.5 180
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
option numdgt=7

save outp outn
ac dec 100 100k 5g
let dout = v(outp) - v(outn)
let dout_db = db(dout)
wrdata response.txt dout_db

meas ac gain_db find dout_db at=1e6
meas ac top_db max dout_db from=1e6 to=5e9
let peak_db = top_db - gain_db
if peak_db lt 0
  let peak_db = 0
end

* band edges below the 1 MHz gain
* fall=1 is the first downward crossing, so a response that peaks first is
* read where it comes back down through the level. Each edge is cleared first
* and checked after, because a failed meas keeps its old value.
let bw01 = 0
let bw1 = 0
let bw3 = 0
let level01 = gain_db - 0.1
let level1 = gain_db - 1
let level3 = gain_db - 3
meas ac bw01 when dout_db=level01 fall=1
meas ac bw1 when dout_db=level1 fall=1
meas ac bw3 when dout_db=level3 fall=1
let bw01_mhz = bw01 / 1e6
let bw1_mhz = bw1 / 1e6
let bw3_mhz = bw3 / 1e6
print gain_db peak_db bw01_mhz bw1_mhz bw3_mhz
.endc
.end
