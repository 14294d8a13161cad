* tahr-fda CMFB error amplifier

.subckt fda_cmfb cms vref pa pcm nb pcas vdd vss

* pair in weak inversion
xmecm pa cms  etail vss sg13_lv_nmos w=40u l=0.4u ng=8    ; 70 uA, 16 um2 for 1.4 mV sigma
xmerf pcm vref etail vss sg13_lv_nmos w=40u l=0.4u ng=8

* tail
xmetail etail nb vss vss sg13_lv_nmos w=116u l=2u ng=29   ; 140 uA, one finger more than the ratio for its lower VDS

* MPA and MPB, cascoded diodes like the stage-1 loads
xmpa  ca pa   vdd vdd sg13_lv_pmos w=18u l=0.3u ng=2
xmpac pa pcas ca  vdd sg13_lv_pmos w=23u l=0.3u ng=2      ; cascode at the stage-1 density
xmpb  cb pcm  vdd vdd sg13_lv_pmos w=18u l=0.3u ng=2
xmpbc pcm pcas cb  vdd sg13_lv_pmos w=23u l=0.3u ng=2

.ends fda_cmfb
