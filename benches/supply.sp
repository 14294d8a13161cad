* tahr-fda supply rejection of the output CM: 1 V of AC on vdd against the output CM
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

* the bench current comes from an ideal source, so only the amplifier's own rejection is seen
vdd vdd 0 dc {vdd} ac 1
ibias vdd ibias 20u
vref vref 0 {vref}

.param gain4 = 0
vgain4 gain4 0 {gain4*vdd}

* sources at the input CM, no AC
vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp gp {rsrc}
rsn sn gn {rsrc}

xdut gp gn outp outn vref ibias gain4 0 vdd 0 tahr_fda
clp outp 0 {cload}
cln outn 0 {cload}

.include closed_loop_start.spice

.control
set num_threads=1
ac dec 20 10k 1g
* rejection is the supply's 1 V over what reaches the output, so a larger figure is better
let vocm = (v(outp) + v(outn)) / 2
let psrr_cm_db = -db(vocm)
meas ac psrr_cm_1mhz_db find psrr_cm_db at=1e6
meas ac psrr_cm_10mhz_db find psrr_cm_db at=10e6
* the worst point up to 10 MHz, where the application's ripple limits are set
meas ac psrr_cm_min_db min psrr_cm_db from=10e3 to=10e6
print psrr_cm_1mhz_db psrr_cm_10mhz_db psrr_cm_min_db

* curve for the datasheet: frequency and the rejection of the output CM in dB
set wr_singlescale
set wr_vecnames
wrdata supply.txt psrr_cm_db
.endc
.end
