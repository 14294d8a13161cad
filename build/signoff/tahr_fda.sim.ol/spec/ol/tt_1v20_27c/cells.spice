* The cells of bench ol
* tahr_fda_fb
.subckt tahr_fda_fb gp gn inp inn outp outn vss
xrgp gp inp vss rppd w=13u l=97.4u b=0
xrgn gn inn vss rppd w=13u l=97.4u b=0
xrfp inp outn vss rppd w=9u l=138.4u b=0
xrfn inn outp vss rppd w=9u l=138.4u b=0
.ends tahr_fda_fb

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

* fda_stage1
.subckt fda_stage1 inp inn x1p x1n pa nb pb pcas vdd vss
xm1p x1p inp tail vss sg13_lv_nmos w=100u l=1u ng=20
xm1n x1n inn tail vss sg13_lv_nmos w=100u l=1u ng=20
xmtail tail nb vss vss sg13_lv_nmos w=208u l=2u ng=52
xmfixp lp pb vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
xmfixn ln pb vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
xmpap lp pa vdd vdd sg13_lv_pmos w=18u l=0.3u ng=2
xmpan ln pa vdd vdd sg13_lv_pmos w=18u l=0.3u ng=2
xmcasp x1p pcas lp vdd sg13_lv_pmos w=40u l=0.3u ng=4
xmcasn x1n pcas ln vdd sg13_lv_pmos w=40u l=0.3u ng=4
.ends fda_stage1

* fda_stage2
.subckt fda_stage2 x1p x1n outp outn pcm nb vdd vss
xm2p outp x1p vdd vdd sg13_lv_pmos w=320u l=0.4u ng=32
xm2n outn x1n vdd vdd sg13_lv_pmos w=320u l=0.4u ng=32
xmsp outp nb vss vss sg13_lv_nmos w=480u l=2u ng=120
xmsn outn nb vss vss sg13_lv_nmos w=480u l=2u ng=120
xmbp outp pcm vdd vdd sg13_lv_pmos w=18u l=0.3u ng=2
xmbn outn pcm vdd vdd sg13_lv_pmos w=18u l=0.3u ng=2
xccp x1p zp cap_cmim w=25.8u l=25.8u
xccn x1n zn cap_cmim w=25.8u l=25.8u
xrzp zp outp vss rppd w=2u l=1.2u b=0
xrzn zn outn vss rppd w=2u l=1.2u b=0
.ends fda_stage2

* fda_cmdet
.subckt fda_cmdet senp senn cms vss
xrp senp cms vss rppd w=0.5u l=98.2u b=0
xrn senn cms vss rppd w=0.5u l=98.2u b=0
xcp senp cms cap_cmim w=8.2u l=8.2u
xcn senn cms cap_cmim w=8.2u l=8.2u
.ends fda_cmdet

* fda_cmfb
.subckt fda_cmfb cms vref pa pcm nb pcas vdd vss
xmecm pa cms etail vss sg13_lv_nmos w=40u l=0.4u ng=8
xmerf pcm vref etail vss sg13_lv_nmos w=40u l=0.4u ng=8
xmetail etail nb vss vss sg13_lv_nmos w=116u l=2u ng=29
xmpa ca pa vdd vdd sg13_lv_pmos w=18u l=0.3u ng=2
xmpac pa pcas ca vdd sg13_lv_pmos w=23u l=0.3u ng=2
xmpb cb pcm vdd vdd sg13_lv_pmos w=18u l=0.3u ng=2
xmpbc pcm pcas cb vdd sg13_lv_pmos w=23u l=0.3u ng=2
.ends fda_cmfb
