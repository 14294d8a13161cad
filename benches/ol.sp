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
xfb gp gn fbp fbn outp outn 0 vdd 0 tahr_fda_fb

* loop opened at the amplifier inputs, DC still closed through the inductors
lbp fbp inp 1e3
lbn fbn inn 1e3
vac acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
cbp acp inp 1
cbn acn inn 1

xdut inp inn outp outn outp outn vref ibias 0 vdd 0 tahr_fda_core
clp outp 0 {cload}
cln outn 0 {cload}

.include core_start.spice

.control
set num_threads=1
ac dec 20 1 1g
let dout = (v(outp) - v(outn)) / (v(inp) - v(inn))
let a1 = (v(xdut.x1n) - v(xdut.x1p)) / (v(inp) - v(inn))
meas ac gain_db find vdb(dout) at=10
meas ac stage1_db find vdb(a1) at=10
.endc
.end
