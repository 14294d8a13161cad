* tahr-fda closed-loop gain and bandwidth
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}

* gain4 at a CMOS level, or left open through 1 POhm
* The pin gets 12 nA of leakage from vdd (100 MOhm), as a pad's protection might give it hot,
* so that only the pull-down inside the network holds an open pin at gain 2.
.param gain4 = 0
.param gain4_open = 0
vgain4 gain4_drive 0 {gain4*vdd}
rgain4 gain4_drive gain4 {1 + gain4_open*1e15}
rleak vdd gain4 100meg

* source, differential AC of 1 V
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac 0.5 180
rsp sp gp {rsrc}
rsn sn gn {rsrc}

xdut gp gn outp outn vref ibias gain4 0 vdd 0 tahr_fda
clp outp 0 {cload}
cln outn 0 {cload}

.include closed_loop_start.spice

.csparam vref_value = {vref}

.control
set num_threads=1
op
let vocm_mv = ((v(outp) + v(outn)) / 2 - vref_value) * 1000
print vocm_mv
ac dec 50 100k 2g
let dout = v(outp) - v(outn)
meas ac gain_db find vdb(dout) at=1e6
let edge = gain_db - 3
meas ac bw when vdb(dout)=edge fall=1
let bw_mhz = bw / 1e6
print gain_db bw_mhz
.endc
.end
