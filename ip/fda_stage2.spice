* tahr-fda second stage

.subckt fda_stage2 x1p x1n outp outn pcm nb ncs vdd vss

* common source
xm2p outp x1p vdd vdd sg13_lv_pmos w=250u l=0.35u ng=25   ; 570 uA, short so that x1 carries less gate, VSG near 0.42 V at ff_85c
xm2n outn x1n vdd vdd sg13_lv_pmos w=250u l=0.35u ng=25

* cascoded sinks
xmsp sp nb vss vss sg13_lv_nmos w=560u l=2u ng=140        ; 670 uA, an exact nb mirror, held under the core's 2 mA
xmsn sn nb vss vss sg13_lv_nmos w=560u l=2u ng=140
xmscp outp ncs sp vss sg13_lv_nmos w=80u l=0.3u ng=16     ; sink held cascoded down to an output of about 0.36 V
xmscn outn ncs sn vss sg13_lv_nmos w=80u l=0.3u ng=16

* path B
xmbp outp pcm vdd vdd sg13_lv_pmos w=36u l=0.3u ng=4      ; 70 uA, 1:1 copy of MPB
xmbn outn pcm vdd vdd sg13_lv_pmos w=36u l=0.3u ng=4

* Miller compensation
* Rz sits only a little above 1/gm2, so its zero lies above the crossover and leaves no
* pole-zero doublet in the closed loop.
xccp x1p zp cap_cmim w=20u l=20u                           ; 0.6 pF, DM crossover near 120 MHz
xccn x1n zn cap_cmim w=20u l=20u
xrzp zp outp vss rppd w=2u l=3u b=0                        ; 400 Ohm against 1/gm2 of about 150 Ohm
xrzn zn outn vss rppd w=2u l=3u b=0

.ends fda_stage2
