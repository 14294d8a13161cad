* tahr-fda CMFB error amplifier

.subckt fda_cmfb cms vref pa pcm nb pcas en vdd vss

* pair in weak inversion
xmecm pa  cms  etail vss sg13_lv_nmos w=40u l=0.4u ng=8    ; 70 uA, 16 um2 for 1.4 mV sigma
xmerf pcm vref etail vss sg13_lv_nmos w=40u l=0.4u ng=8

* tail
xmetail_sw etail en etm vss sg13_lv_nmos w=14u l=0.13u ng=2  ; 2 um per 20 uA, the drop of every switched copy
xmetail etm nb vss vss sg13_lv_nmos w=112u l=2u ng=28       ; 140 uA, an exact nb mirror

* MPA and MPB, cascoded diodes like the stage-1 loads
xmpa  ca  pa   vdd vdd sg13_lv_pmos w=36u l=0.3u ng=4
xmpac pa  pcas ca  vdd sg13_lv_pmos w=35u l=0.3u ng=7      ; cascode at the stage-1 density
xmpb  cb  pcm  vdd vdd sg13_lv_pmos w=36u l=0.3u ng=4
xmpbc pcm pcas cb  vdd sg13_lv_pmos w=35u l=0.3u ng=7

* power-down state
* MPA and MPB are diodes only through their cascodes, so pa and pcm get pull-ups of their own.
* Left floating, pcm would keep path B on.
xmpa_pu  pa  en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpcm_pu pcm en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends fda_cmfb
