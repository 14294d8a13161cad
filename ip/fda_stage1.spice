* tahr-fda first stage

.subckt fda_stage1 inp inn x1p x1n pa nb pb pcas vdd vss

* input pair
xm1p x1p  inp tail vss sg13_lv_nmos w=100u l=1u ng=20    ; 130 uA, gm/ID near 16, L = 1 um for the stage-1 gain
xm1n x1n  inn tail vss sg13_lv_nmos w=100u l=1u ng=20

* tail
xmtail tail nb vss vss sg13_lv_nmos w=208u l=2u ng=52      ; 260 uA, twice the fixed share plus the EA tail

* loads, fixed share on pb and path A on pa, one cascode per side
xmfixp lp pb vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6        ; 60 uA, three pb units
xmfixn ln pb vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
xmpap  lp pa vdd vdd sg13_lv_pmos w=18u l=0.3u ng=2        ; 70 uA, 1:1 copy of MPA
xmpan  ln pa vdd vdd sg13_lv_pmos w=18u l=0.3u ng=2
xmcasp x1p pcas lp vdd sg13_lv_pmos w=40u l=0.3u ng=4
xmcasn x1n pcas ln vdd sg13_lv_pmos w=40u l=0.3u ng=4

.ends fda_stage1
