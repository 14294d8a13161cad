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
