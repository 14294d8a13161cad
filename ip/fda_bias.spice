* tahr-fda bias distribution

.subckt fda_bias ibias vref pd nb ncas ncs ntail pb pcas pst en off vdd vss

* reference leg, low-voltage cascode
* nb is taken through an RC so that stage-2 kickback stays off the reference
xmref_cas ibias ncas nref vss sg13_lv_nmos w=32u l=0.5u ng=4   ; wide, so that it stays out of triode at nb
xmref_sw  nref  vdd  nrefm vss sg13_lv_nmos w=2u l=0.13u ng=1  ; always on, the drop of every switched copy
xmref     nrefm nb   vss  vss sg13_lv_nmos w=16u l=2u ng=4     ; 20 uA, 4 um fingers like every nb mirror
xrnb ibias nb vss rppd w=1u l=7.7u b=0                         ; 2 kOhm
xcnb nb vss cap_cmim w=25.8u l=25.8u                            ; 1 pF

* pb leg, copy of a fixed-share load under its cascode
* The NMOS copy is held at the EA tail's VDS by a replica of an EA device on vref, so
* the fixed share, the stage-1 tail and the EA tail all carry the same ratio error.
xmpb_n_cas pb  vref npb vss sg13_lv_nmos w=11.4u l=0.4u ng=2   ; EA density at 20 uA
xmpb_sw    npb en   npbm vss sg13_lv_nmos w=2u l=0.13u ng=1    ; 2 um per 20 uA in every switched copy
xmpb_n     npbm nb  vss vss sg13_lv_nmos w=16u l=2u ng=4       ; 20 uA
xmpb_cas   pb  pcas ppb vdd sg13_lv_pmos w=10u l=0.3u ng=2     ; 2 uA/um like every load cascode
xmpb       ppb pb   vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4     ; fixed-share unit, 1 uA/um

* pcas leg
xmpc_n_cas pcas ncas npc vss sg13_lv_nmos w=8u l=0.5u ng=1
xmpc_n     npc  nb   vss vss sg13_lv_nmos w=16u l=2u ng=4      ; 20 uA
xmpc       pcas pcas vdd vdd sg13_lv_pmos w=4u l=1u ng=1       ; VSG one load VSD of 0.2 V above a cascode's

* ncas leg
* Fed from an uncascoded nb copy, so that the cascode gates have no zero-current state.
xmst_sw  pst  en   nst vss sg13_lv_nmos w=2u l=0.13u ng=1
xmst_n   nst  nb   vss vss sg13_lv_nmos w=16u l=2u ng=4        ; 20 uA
xmst     pst  pst  vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmnc_p   ncas pst  vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2      ; 20 uA
xmnc     ncas ncas vss vss sg13_lv_nmos w=1u l=2u ng=1         ; high VGS, one tail VDS above a cascode gate

* ncs leg, stage-2 sink cascode gate
xmcs_p   ncs  pst  vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2      ; 20 uA
xmcs     ncs  ncs  vss vss sg13_lv_nmos w=1u l=1.5u ng=1       ; VGS near 0.6 V, one sink VDS above the cascode's

* ntail leg, stage-1 tail cascode gate
* nts sits one EA VGS below vref, so the tail mirror under its cascode runs at the EA tail's VDS.
* The replica on vref takes what the nb copy sinks beyond the diode's 20 uA.
xmnt_p   ntail pst   vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2    ; 20 uA
xmnt     ntail ntail nts vss sg13_lv_nmos w=11.4u l=0.3u ng=2  ; tail cascode density at 20 uA
xmnt_e   vdd   vref  nts vss sg13_lv_nmos w=11.4u l=0.4u ng=2  ; EA density at 20 uA
xmnt_sw  nts   en    ntm vss sg13_lv_nmos w=4u l=0.13u ng=1
xmnt_n   ntm   nb    vss vss sg13_lv_nmos w=32u l=2u ng=8      ; 40 uA

* power-down decode
* The pin is pulled up, so an open pin powers the amplifier down and the pull then carries nothing.
xmpu1 pu  vss vdd vdd sg13_lv_pmos w=0.5u l=66u ng=1           ; two in series, about 0.1 uA
xmpu2 pd  vss pu  vdd sg13_lv_pmos w=0.5u l=66u ng=1
xmi1p en  pd  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmi1n en  pd  vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmi2p off en  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmi2n off en  vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* power-down state
* The bench current stays on and xmref turns into a plain diode, so nb holds its charge and
* every copy is stopped by its cascode gate or by its switch.
xmref_pd ibias off nref vss sg13_lv_nmos w=2u l=0.13u ng=1
xmpst_pu pst  en  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpb_pu  pb   en  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpc_pu  pcas en  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnc_pd  ncas off vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmcs_pd  ncs  off vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmnt_pd  ntail off vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* nb charge balance
* At wake-up every switched nb copy leaves triode for saturation and hands part of its channel
* charge back to nb, which only the reference's gm takes away (about 90 ns a time constant at
* ss_85c). This dummy forms a channel of the same gate as off falls and takes that charge.
xmnb_q off nb off vss sg13_lv_nmos w=400u l=2u ng=20         ; 20 um fingers, a quarter of the copies' gate area

.ends fda_bias
