* tahr-fda DM and CM loop gain
.include ../ip/tahr_fda_core.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}

* source and network on the load side
vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp gp {rsrc}
rsn sn gn {rsrc}
xfb gp gn inp inn outp outn 0 tahr_fda_fb

* amplifier drives outp_a and outn_a, the CM detector senses the load side
xdut inp inn outp_a outn_a outp outn vref ibias vdd 0 tahr_fda_core
clp outp_a 0 {cload}
cln outn_a 0 {cload}

* Tian probes at both outputs
vip outp outp_a dc 0 ac 0
vin outn outn_a dc 0 ac 0
iip 0 outp dc 0 ac 0
iin 0 outn dc 0 ac 0

* start the operating point in the linear state
.nodeset v(outp)={vref} v(outn)={vref} v(inp)=0.7 v(inn)=0.7 v(xdut.x1p)={vdd-0.55} v(xdut.x1n)={vdd-0.55}
+ v(xdut.pa)={vdd-0.55} v(xdut.pcm)={vdd-0.55}

.control
set num_threads=1

* DM voltage injection
alter vip acmag=1
alter vin acmag=1
alter vin acphase=180
ac dec 50 1k 10g
let tv = -(v(outp_a) - v(outn_a)) / (v(outp) - v(outn))

* DM current injection
alter vip acmag=0
alter vin acmag=0
alter iip acmag=1
alter iin acmag=1
alter iin acphase=180
ac dec 50 1k 10g
let ti = -(i(vip) - i(vin)) / (i(vip) - i(vin) + 2)

* CM voltage injection
alter iip acmag=0
alter iin acmag=0
alter vip acmag=1
alter vin acmag=1
alter vin acphase=0
ac dec 50 1k 10g
let tv = -(v(outp_a) + v(outn_a)) / (v(outp) + v(outn))

* CM current injection
alter vip acmag=0
alter vin acmag=0
alter iip acmag=1
alter iin acmag=1
alter iin acphase=0
ac dec 50 1k 10g
let ti = -(i(vip) + i(vin)) / (i(vip) + i(vin) + 2)

* loop gains, Tian and Middlebrook
let t_dm = (ac1.tv * ac2.ti - 1) / (ac1.tv + ac2.ti + 2)
let t_cm = (ac3.tv * ac4.ti - 1) / (ac3.tv + ac4.ti + 2)
let mag_dm = mag(t_dm)
let mag_cm = mag(t_cm)
let phase_dm = cph(t_dm) * 180 / pi
let phase_cm = cph(t_cm) * 180 / pi
print mag_dm[0] phase_dm[0] mag_cm[0] phase_cm[0]
.endc
.end
