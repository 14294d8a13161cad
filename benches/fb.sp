* tahr-fda feedback network alone: gain ratio and summing-node capacitance
.include ../ip/tahr_fda_fb.spice

vdd vdd 0 {vdd}

.param gain4 = 0
vgain4 gain4 0 {gain4*vdd}

* Summing nodes held at their closed-loop level, sources and outputs at theirs. Each source
* sees only its own leg into a held node, so one AC run gives both conductances.
vinp inp 0 0.7
vinn inn 0 0.7
vgp sp 0 0.75 ac 1
rsp sp gp {rsrc}
vgn gn 0 0.75
voutn outn 0 0.6 ac 1
voutp outp 0 0.6

xdut gp gn inp inn outp outn gain4 vdd 0 tahr_fda_fb

* The kit's resistors and Cf alone, as the schematic draws them, for the capacitance that
* the switch and the wiring add.
vref_inp ref_inp 0 0.7
xrg ref_inp 0 0 rppd w=16u l=119.8u b=0
xrf ref_inp 0 0 rppd w=5.6u l=172.4u b=0
xrs ref_inp 0 0 rppd w=5.6u l=170.8u b=0
xcf ref_inp 0 cap_cmim w=9.05u l=9.05u

.control
set num_threads=1
op
ac lin 1 1k 1k
let ratio = mag(i(vgp) / i(voutn))
let ratio_db = db(ratio)
print ratio_db

* The held summing node takes every AC source's current, so its own admittance is read with
* the other sources quiet.
alter vgp ac = 0
alter voutn ac = 0
alter vinp ac = 1
alter vref_inp ac = 1
ac lin 1 10meg 10meg
let sum_ff = -imag(i(vinp)) / (2 * pi * 10e6) * 1e15
let ref_ff = -imag(i(vref_inp)) / (2 * pi * 10e6) * 1e15
let added_ff = sum_ff - ref_ff
print sum_ff ref_ff added_ff
.endc
.end
