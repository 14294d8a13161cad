* tahr-fda first stage

.subckt fda_stage1 inp inn x1p x1n pa nb ntail pb pcas vdd vss

* input pair
xm1p x1p  inp tail vss sg13_lv_nmos w=80u l=2u ng=16    ; 130 uA, L = 2 um for the stage-1 gain at 1.08 V
xm1n x1n  inn tail vss sg13_lv_nmos w=80u l=2u ng=16

* tail, cascoded down to the EA tail's VDS
xmtail_c tail  ntail tailm vss sg13_lv_nmos w=150u l=0.3u ng=30   ; weak inversion, saturated at 0.07 V
xmtail   tailm nb    vss   vss sg13_lv_nmos w=208u l=2u ng=52     ; 260 uA, twice the fixed share plus the EA tail

* loads, fixed share on pb and path A on pa, one cascode per side
xmfixp lp pb vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12    ; 60 uA, three pb units
xmfixn ln pb vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12
xmpap  lp pa vdd vdd sg13_lv_pmos w=36u l=0.3u ng=4     ; 70 uA, 1:1 copy of MPA
xmpan  ln pa vdd vdd sg13_lv_pmos w=36u l=0.3u ng=4
xmcasp x1p pcas lp vdd sg13_lv_pmos w=65u l=0.3u ng=13  ; 2 uA/um, so that every load sits at one VSD
xmcasn x1n pcas ln vdd sg13_lv_pmos w=65u l=0.3u ng=13

.ends fda_stage1
