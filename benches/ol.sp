* tahr-fda open-loop gain
.include ../ip/tahr_fda_core.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}

* source and network as in closed loop
vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp gp {rsrc}
rsn sn gn {rsrc}
xfb gp gn fbp fbn outp outn 0 tahr_fda_fb

* loop opened at the amplifier inputs, DC still closed through the inductors
lbp fbp inp 1e3
lbn fbn inn 1e3
vac acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
cbp acp inp 1
cbn acn inn 1

xdut inp inn outp outn outp outn vref ibias vdd 0 tahr_fda_core
clp outp 0 {cload}
cln outn 0 {cload}

* operating point guess
* Newton from zero fails at the cold corners and the transient-op fallback is off,
* so the bias and the linear state are given as a start.
.nodeset v(outp)={vref} v(outn)={vref} v(inp)=0.7 v(inn)=0.7
+ v(xdut.x1p)={vdd-0.55} v(xdut.x1n)={vdd-0.55} v(xdut.pa)={vdd-0.55} v(xdut.pcm)={vdd-0.55}
+ v(ibias)=0.35 v(xdut.nb)=0.35 v(xdut.ncas)=0.75 v(xdut.pb)={vdd-0.55} v(xdut.pcas)={vdd-0.85}

.control
set num_threads=1
ac dec 20 1 1g
let dout = (v(outp) - v(outn)) / (v(inp) - v(inn))
let a1 = (v(xdut.x1n) - v(xdut.x1p)) / (v(inp) - v(inn))
meas ac gain_db find vdb(dout) at=10
meas ac stage1_db find vdb(a1) at=10
.endc
.end
