* tahr-fda bias distribution

.subckt fda_bias ibias nb ncas pb pcas vdd vss

* reference leg, low-voltage cascode
* nb is taken through an RC so that stage-2 kickback stays off the reference
xmref_cas ibias ncas nref vss sg13_lv_nmos w=32u l=0.5u ng=4   ; wide, so that it stays out of triode at nb
xmref     nref  nb   vss  vss sg13_lv_nmos w=16u l=2u ng=4     ; 20 uA, 4 um fingers like every nb mirror
xrnb ibias nb vss rppd w=1u l=7.7u b=0                         ; 2 kOhm
xcnb nb vss cap_cmim w=25.8u l=25.8u                            ; 1 pF

* pb leg, copy of a stage-1 load under its cascode
xmpb_n_cas pb  ncas npb vss sg13_lv_nmos w=8u l=0.5u ng=1
xmpb_n     npb nb   vss vss sg13_lv_nmos w=16u l=2u ng=4       ; 20 uA
xmpb_cas   pb  pcas ppb vdd sg13_lv_pmos w=20u l=0.3u ng=2
xmpb       ppb pb   vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2     ; fixed-share unit, 2 uA/um

* pcas leg
xmpc_n_cas pcas ncas npc vss sg13_lv_nmos w=8u l=0.5u ng=1
xmpc_n     npc  nb   vss vss sg13_lv_nmos w=16u l=2u ng=4      ; 20 uA
xmpc       pcas pcas vdd vdd sg13_lv_pmos w=2u l=1u ng=1       ; low density, VSG one load VSD above a cascode

* ncas leg
* Fed from an uncascoded nb copy, so that the cascode gates have no zero-current state.
xmst_n   pst  nb   vss vss sg13_lv_nmos w=16u l=2u ng=4        ; 20 uA
xmst     pst  pst  vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmnc_p   ncas pst  vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2      ; 20 uA
xmnc     ncas ncas vss vss sg13_lv_nmos w=1u l=2u ng=1         ; high VGS, one tail VDS above a cascode gate

.ends fda_bias
