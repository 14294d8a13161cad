* tahr-fda second stage

.subckt fda_stage2 x1p x1n outp outn pcm nb ncs vdd vss

* common source
xm2p outp x1p vdd vdd sg13_lv_pmos w=280u l=0.45u ng=28   ; 530 uA, VSG near 0.42 V at ff_85c so that the stage-1 load and cascode fit
xm2n outn x1n vdd vdd sg13_lv_pmos w=280u l=0.45u ng=28

* cascoded sinks
xmsp sp nb vss vss sg13_lv_nmos w=480u l=2u ng=120        ; 600 uA, an exact nb mirror
xmsn sn nb vss vss sg13_lv_nmos w=480u l=2u ng=120
xmscp outp ncs sp vss sg13_lv_nmos w=60u l=0.3u ng=12     ; sink held cascoded down to an output of about 0.36 V
xmscn outn ncs sn vss sg13_lv_nmos w=60u l=0.3u ng=12

* path B
xmbp outp pcm vdd vdd sg13_lv_pmos w=36u l=0.3u ng=4      ; 70 uA, 1:1 copy of MPB
xmbn outn pcm vdd vdd sg13_lv_pmos w=36u l=0.3u ng=4

* Miller compensation
xccp x1p zp cap_cmim w=25.8u l=25.8u                       ; 1 pF, DM crossover gm1/(2 pi Cc)/3
xccn x1n zn cap_cmim w=25.8u l=25.8u
xrzp zp outp vss rppd w=2u l=16u b=0                       ; 2.1 kOhm, LHP zero near 80 MHz against the input-node pole of the 2 um pair
xrzn zn outn vss rppd w=2u l=16u b=0

.ends fda_stage2
