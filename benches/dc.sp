* tahr-fda output common mode and input offset
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}

* both sources at the input common mode
vsp sp 0 {vicm}
vsn sn 0 {vicm}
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
op

* offset referred to the input through the noise gain of 3
let vocm_err_mv = ((v(outp) + v(outn)) / 2 - {vref}) * 1000
let vos_mv = (v(outp) - v(outn)) / 3 * 1000
print vocm_err_mv vos_mv
.endc
.end
