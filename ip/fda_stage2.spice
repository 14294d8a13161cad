* tahr-fda second stage

.subckt fda_stage2 x1p x1n outp outn pcm nb vdd vss

* common source
xm2p outp x1p vdd vdd sg13_lv_pmos w=320u l=0.4u ng=32     ; 530 uA near weak inversion for gm2, VSG under 0.55 V so that the stage-1 cascode fits
xm2n outn x1n vdd vdd sg13_lv_pmos w=320u l=0.4u ng=32

* cascoded sinks
* The cascode gate comes from a resistor-fed diode in this block. Its bias only has to keep
* the sinks out of triode, so it need not track nb.
xmsp sp nb vss vss sg13_lv_nmos w=480u l=2u ng=120         ; 600 uA, an exact nb mirror
xmsn sn nb vss vss sg13_lv_nmos w=480u l=2u ng=120
xmscp outp ncs sp vss sg13_lv_nmos w=60u l=0.3u ng=12      ; sink held cascoded down to an output of about 0.36 V
xmscn outn ncs sn vss sg13_lv_nmos w=60u l=0.3u ng=12
xrcs vdd ncs vss rppd w=0.5u l=57.7u b=0                   ; 30 kOhm, about 20 uA
xmcs ncs ncs vss vss sg13_lv_nmos w=1u l=1.5u ng=1         ; VGS near 0.6 V, one sink VDS above the cascode's

* path B
xmbp outp pcm vdd vdd sg13_lv_pmos w=18u l=0.3u ng=2       ; 70 uA, 1:1 copy of MPB
xmbn outn pcm vdd vdd sg13_lv_pmos w=18u l=0.3u ng=2

* Miller compensation
xccp x1p zp cap_cmim w=25.8u l=25.8u                        ; 1 pF, DM crossover gm1/(2 pi Cc)/3
xccn x1n zn cap_cmim w=25.8u l=25.8u
xrzp zp outp vss rppd w=2u l=10u b=0                        ; 1.3 kOhm, LHP zero near 140 MHz against the input-node pole
xrzn zn outn vss rppd w=2u l=10u b=0

.ends fda_stage2
