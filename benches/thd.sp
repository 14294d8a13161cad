* tahr-fda harmonic distortion at 800 mVpp and 10 MHz
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}

* gain4 at a CMOS level
.param gain4 = 0
vgain4 gain4 0 {gain4*vdd}

* 102 mV a side in gain 2 and 51 mV in gain 4, so that Vod reaches 800 mVpp with a gain a
* little under the nominal one
.param vpeak = {0.102/(1+gain4)}
vsp sp 0 dc {vicm} sin({vicm} {vpeak} 10e6 0 0 0)
vsn sn 0 dc {vicm} sin({vicm} {vpeak} 10e6 0 0 180)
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
option numdgt=9

* four and a half periods, resampled on a uniform 0.1 ns grid for the DFT
* Keep the window at 0.43 us or more. thd_post needs three whole periods after its first 30 %,
* although the output has settled within the first period. A step of up to 0.2 ns moves the
* THD by 0.01 dB at most.
tran 0.1n 0.45u 0 0.2n
linearize v(outp) v(outn)
wrdata thd.txt v(outp) v(outn)
.endc
.end
