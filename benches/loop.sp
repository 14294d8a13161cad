* tahr-fda differential and common-mode loop gain
.include ../ip/tahr_fda_core.spice

vdd vdd 0 {vdd}
ibias vdd ibias 20u
vref vref 0 {vref}

* gain4 at a CMOS level
.param gain4 = 0
vgain4 gain4 0 {gain4*vdd}

* source and network on the load side of the break
vsp sp 0 {vicm}
vsn sn 0 {vicm}
rsp sp gp {rsrc}
rsn sn gn {rsrc}
xfb gp gn inp inn outp outn gain4 vdd 0 tahr_fda_fb

* amplifier drives outp_a and outn_a, the detector senses the load side
xdut inp inn outp_a outn_a outp outn vref ibias 0 vdd 0 tahr_fda_core
clp outp_a 0 {cload}
cln outn_a 0 {cload}

* injection at both outputs
vip outp outp_a dc 0 ac 0
vin outn outn_a dc 0 ac 0
iip 0 outp dc 0 ac 0
iin 0 outn dc 0 ac 0

.include core_start.spice
.nodeset v(outp_a)={vref} v(outn_a)={vref}

.control
set num_threads=1

* differential voltage injection
alter vip acmag=1
alter vin acmag=1
alter vin acphase=180
ac dec 50 1k 10g
let tv = -(v(outp_a) - v(outn_a)) / (v(outp) - v(outn))

* differential current injection
* i(vip) flows from the load side into the amplifier side, and 2 is injected in all.
alter vip acmag=0
alter vin acmag=0
alter iip acmag=1
alter iin acmag=1
alter iin acphase=180
ac dec 50 1k 10g
let idrive = i(vip) - i(vin)
let ti = idrive / (2 - idrive)

* common-mode voltage injection
alter iip acmag=0
alter iin acmag=0
alter vip acmag=1
alter vin acmag=1
alter vin acphase=0
ac dec 50 1k 10g
let tv = -(v(outp_a) + v(outn_a)) / (v(outp) + v(outn))

* common-mode current injection
alter vip acmag=0
alter vin acmag=0
alter iip acmag=1
alter iin acmag=1
alter iin acphase=0
ac dec 50 1k 10g
let idrive = i(vip) + i(vin)
let ti = idrive / (2 - idrive)

* loop gains from both injections
let t_dm = (ac1.tv * ac2.ti - 1) / (ac1.tv + ac2.ti + 2)
let t_cm = (ac3.tv * ac4.ti - 1) / (ac3.tv + ac4.ti + 2)
let mag_dm = mag(t_dm)
let mag_cm = mag(t_cm)
let phase_dm = cph(t_dm) * 180 / pi
let phase_cm = cph(t_cm) * 180 / pi

* curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_dm.txt db(mag_dm) phase_dm
wrdata loop_cm.txt db(mag_cm) phase_cm

* sign at low frequency
* T is -v(return)/v(test), so a negative loop sits near 0 degrees at 1 kHz and a positive one near 180.
let lf_phase_dm_deg = phase_dm[0]
let lf_phase_cm_deg = phase_cm[0]
let t_dm_db = db(mag_dm[0])
let t_cm_db = db(mag_cm[0])

* margins at the first unity crossing
* A loop that is positive at 1 kHz or never crosses unity gets -180. The phase is wrapped into
* -360..0 so that a lag past 180 reads as a negative margin.
* fc is cleared before each meas and checked after it, because a failed meas keeps its old value.
let fc_dm = 0
let fc_cm = 0
let pm_dm_deg = -180
let pm_cm_deg = -180
if abs(lf_phase_dm_deg) le 30 and mag_dm[0] gt 1 and vecmin(mag_dm) lt 1
  meas ac fc_dm when mag_dm=1 fall=1
  if fc_dm gt 0
    meas ac phase_at_fc_dm find phase_dm at=fc_dm
    let pm_dm_deg = phase_at_fc_dm + 180 - 360 * floor((phase_at_fc_dm + 360) / 360)
  end
end
if abs(lf_phase_cm_deg) le 30 and mag_cm[0] gt 1 and vecmin(mag_cm) lt 1
  meas ac fc_cm when mag_cm=1 fall=1
  if fc_cm gt 0
    meas ac phase_at_fc_cm find phase_cm at=fc_cm
    let pm_cm_deg = phase_at_fc_cm + 180 - 360 * floor((phase_at_fc_cm + 360) / 360)
  end
end
let fc_dm_mhz = fc_dm / 1e6
let fc_cm_mhz = fc_cm / 1e6
print t_dm_db t_cm_db lf_phase_dm_deg lf_phase_cm_deg fc_dm_mhz fc_cm_mhz pm_dm_deg pm_cm_deg
.endc
.end
