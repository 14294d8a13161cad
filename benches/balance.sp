* tahr-fda output CM error, input offset, DM-to-CM conversion, CMRR and DM supply rejection
.include ../ip/tahr_fda_core.spice
.include ../ip/tahr_fda.spice

* the bench current comes from an ideal source, so only the amplifier's own supply rejection is seen
vdd vdd 0 dc {vdd} ac 0
ibias vdd ibias 20u
vref vref 0 {vref}

* both sources at the input common mode, DM drive first
vsp sp 0 dc {vicm} ac 0.5
vsn sn 0 dc {vicm} ac 0.5 180
rsp sp gp {rsrc}
rsn sn gn {rsrc}

xdut gp gn outp outn vref ibias 0 0 vdd 0 tahr_fda
clp outp 0 {cload}
cln outn 0 {cload}

.include closed_loop_start.spice

.csparam vref_value = {vref}

* The AC run keeps its operating point as a plot of its own, so no separate op is run.
.option keepopinfo

.control
set num_threads=1

* DM drive
ac lin 1 10e6 10e6

* operating point, offset referred to the input through the noise gain of 3
setplot op1
let vocm_err_mv = ((v(outp) + v(outn)) / 2 - vref_value) * 1000
let vos_mv = (v(outp) - v(outn)) / 3 * 1000
print vocm_err_mv vos_mv

setplot ac1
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

* 1 V of AC on the supply, sources quiet: Vod's rejection, the supply over Vod, at 1 and 10 MHz
alter vsp acmag=0
alter vsn acmag=0
alter vdd acmag=1
ac dec 1 1e6 10e6
let vod_supply = mag(v(outp) - v(outn))
let psrr_dm_1mhz_db = -db(vod_supply[0])
let psrr_dm_10mhz_db = -db(vod_supply[1])
print psrr_dm_1mhz_db psrr_dm_10mhz_db
.endc
.end
