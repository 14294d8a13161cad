* tahr-fda feedback network, gain of 2 or 4

.subckt tahr_fda_fb gp gn inp inn outp outn gain4 vdd vss

* input legs, one load for the source in both gains
xrgp gp inp vss rppd w=16u l=119.8u b=0     ; 1.95 kOhm, 1,920 um2 for the CMRR ratio match
xrgn gn inn vss rppd w=16u l=119.8u b=0

* fixed feedback legs, Rf in gain 4
xrfp inp outn vss rppd w=5.6u l=172.4u b=0  ; 8 kOhm, 965 um2
xrfn inn outp vss rppd w=5.6u l=172.4u b=0

* switched legs, in parallel in gain 2
* Drawn shorter by the switch's typical on-resistance (74 Ohm at tt_27c), so that only its
* spread over the corners moves the gain.
xrsp sp outn vss rppd w=5.6u l=170.8u b=0   ; 7.93 kOhm
xrsn sn outp vss rppd w=5.6u l=170.8u b=0
* The switch's body sits on its summing node, in a well of its own. Without body effect its
* on-resistance and the way that it moves with the summing node's CM fall by up to half, and
* that movement turns source CM into Vod through the switches' mismatch. 70 um keeps the gain
* within 0.1 dB down to a source CM of 0.6 V at ss_m20c.
xmsp sp g4 inp inp sg13_lv_pmos w=70u l=0.13u ng=28  ; 52 to 113 Ohm, 99 fF on
xmsn sn g4 inn inn sg13_lv_pmos w=70u l=0.13u ng=28

* Cf on the switched legs only
* In gain 2 it leads the summing-node pole. Gain 4 has margin to spare, so there it leaves with
* its leg and takes its pole out of the signal gain.
xcsp sp outn cap_cmim w=9.05u l=9.05u       ; 124 fF, Rf Cf 0.5 ns in gain 2
xcsn sn outp cap_cmim w=9.05u l=9.05u

* gain4 decode, pin pulled down so that an open pin means gain 2
* The generator's gate strap comes within 0.12 um of the contacts of a 0.15 um finger, so
* the pull is drawn at 0.3 um and twice the current.
xmpd1 gain4 vdd pd1  vss sg13_lv_nmos w=0.3u l=100u ng=1   ; two in series, about 0.2 uA
xmpd2 pd1   vdd vss  vss sg13_lv_nmos w=0.3u l=100u ng=1
xmi1p g4b gain4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmi1n g4b gain4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2p g4  g4b   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     ; switch gates high in gain 4
xmi2n g4  g4b   vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends tahr_fda_fb
