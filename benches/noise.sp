* tahr-fda output noise
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}

* AC on vsp alone, so that its transfer is the one from the differential source
vsp sp 0 dc {vicm} ac 1
vsn sn 0 dc {vicm}
rsp sp gp {rsrc}
rsn sn gn {rsrc}

xdut gp gn outp outn vref ibias 0 0 vdd 0 tahr_fda
clp outp 0 {cload}
cln outn 0 {cload}

.include closed_loop_start.spice

* Sparse, because KLU breaks .noise
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* spectrum for the plot
noise v(outp,outn) vsp dec 20 1k 10g
setplot previous
let onoise_nv = onoise_spectrum * 1e9
let inoise_nv = inoise_spectrum * 1e9
wrdata noise.txt onoise_nv inoise_nv

* spot densities
noise v(outp,outn) vsp lin 1 1e6 1e6
let onoise_1mhz_nv = onoise_spectrum * 1e9
print onoise_1mhz_nv
noise v(outp,outn) vsp lin 1 10e6 10e6
let onoise_10mhz_nv = onoise_spectrum * 1e9
print onoise_10mhz_nv

* integrated output noise, 100 kHz to 10 GHz
* The sampler folds every frequency that reaches its 500 fF, so the band runs up to
* 10 GHz, where the sum is within 1 % of the whole band's.
noise v(outp,outn) vsp dec 50 100k 10g
let onoise_uv = onoise_total * 1e6
print onoise_uv
.endc
.end
