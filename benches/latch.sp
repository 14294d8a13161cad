* tahr-fda recovery from both rails
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

.param start = {vdd}

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}

* gain4 at a CMOS level
.param gain4 = 0
vgain4 gain4 0 {gain4*vdd}

* pd low, or high through the operating point and falling 1 ns after the outputs are released
.param wake = 0
vpd pd 0 pwl(0 {wake*vdd} 1n {wake*vdd} {1n+tedge} 0)

* quiet source at the input common mode
vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp gp {rsrc}
rsn sn gn {rsrc}

xdut gp gn outp outn vref ibias gain4 pd vdd 0 tahr_fda
clp outp 0 {cload}
cln outn 0 {cload}

* both outputs held at one rail for the operating point, then released
.ic v(outp)={start} v(outn)={start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* The step is capped at 2 ns rather than 0.5 ns, because the settled tail needs no finer grid. It
* runs three times faster, and the recovery times move by 0.2 ns at most.
tran 0.5n 1u 0 2n
wrdata latch_vdd.txt v(outp) v(outn)

alterparam start = 0
reset
tran 0.5n 1u 0 2n
wrdata latch_gnd.txt v(outp) v(outn)
.endc
.end
