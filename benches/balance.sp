* tahr-fda DM-to-CM conversion and CMRR at 10 MHz
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}

* source, DM drive first
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac 0.5 180
rsp sp gp {rsrc}
rsn sn gn {rsrc}

xdut gp gn outp outn vref ibias vdd 0 tahr_fda
clp outp 0 {cload}
cln outn 0 {cload}

* operating point guess
* Newton from zero fails at the cold corners and the transient-op fallback is off,
* so the bias and the linear state are given as a start.
.nodeset v(outp)={vref} v(outn)={vref} v(xdut.inp)=0.7 v(xdut.inn)=0.7
+ v(xdut.xcore.x1p)={vdd-0.55} v(xdut.xcore.x1n)={vdd-0.55} v(xdut.xcore.pa)={vdd-0.55} v(xdut.xcore.pcm)={vdd-0.55}
+ v(ibias)=0.35 v(xdut.xcore.nb)=0.35 v(xdut.xcore.ncas)=0.75 v(xdut.xcore.pb)={vdd-0.55} v(xdut.xcore.pcas)={vdd-0.85}

.control
set num_threads=1

* DM drive
ac lin 1 10e6 10e6
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let dm_gain = mag(vod)
let dmcm_db = db(mag(vocm) / mag(vod))
print dmcm_db

* CM drive of 1 V
alter vsn acphase=0
alter vsp acmag=1
alter vsn acmag=1
ac lin 1 10e6 10e6
let cm_to_dm = mag(v(outp) - v(outn))
let cmrr_db = db(ac1.dm_gain / cm_to_dm)
print cmrr_db
.endc
.end
