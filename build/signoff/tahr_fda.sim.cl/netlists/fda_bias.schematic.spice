* fda_bias
.subckt fda_bias ibias nb ncas pb pcas vdd vss
xmref_cas ibias ncas nref vss sg13_lv_nmos w=32u l=0.5u ng=4
xmref nref nb vss vss sg13_lv_nmos w=16u l=2u ng=4
xrnb ibias nb vss rppd w=1u l=7.7u b=0
xcnb nb vss cap_cmim w=25.8u l=25.8u
xmpb_n_cas pb ncas npb vss sg13_lv_nmos w=8u l=0.5u ng=1
xmpb_n npb nb vss vss sg13_lv_nmos w=16u l=2u ng=4
xmpb_cas pb pcas ppb vdd sg13_lv_pmos w=20u l=0.3u ng=2
xmpb ppb pb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmpc_n_cas pcas ncas npc vss sg13_lv_nmos w=8u l=0.5u ng=1
xmpc_n npc nb vss vss sg13_lv_nmos w=16u l=2u ng=4
xmpc pcas pcas vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmst_n pst nb vss vss sg13_lv_nmos w=16u l=2u ng=4
xmst pst pst vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmnc_p ncas pst vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmnc ncas ncas vss vss sg13_lv_nmos w=1u l=2u ng=1
.ends fda_bias
