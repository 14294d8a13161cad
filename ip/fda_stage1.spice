* tahr-fda first stage

.subckt fda_stage1 inp inn x1p x1n pa nb ntail pb pcas tail nc1 en off vdd vss

* input pair, cascoded
* A short pair keeps the summing-node pole far above the crossover (about 90 fF of gate
* against 1 pF for an 80u/2u pair), and its cascode gives back the stage-1 gain.
xm1p  d1p inp  tail vss sg13_lv_nmos w=40u l=0.4u ng=8    ; 130 uA, 16 um2 for 1.4 mV sigma
xm1n  d1n inn  tail vss sg13_lv_nmos w=40u l=0.4u ng=8
xm1cp x1p nc1  d1p  vss sg13_lv_nmos w=40u l=0.3u ng=8    ; weak inversion, 0.09 V left at ff_85c and 1.08 V
xm1cn x1n nc1  d1n  vss sg13_lv_nmos w=40u l=0.3u ng=8

* cascode gate, one replica VGS and one I R above the tail
* The gate follows the tail, so the pair keeps its VDS over the corners and the input CM.
* At 1.08 V there are only 0.28 V between the tail and x1 for the pair and its cascode. The pair
* gets the larger share, because a short pair near its saturation edge turns input CM into DM
* through its mismatch (notes/pair-vds-cmrr.md); at ff_85c and 1.08 V it keeps its saturation
* voltage and the cascode runs in triode, which holds the CMRR in every sample
* (notes/cmrr-redraw.md). The leg carries nearly a pb unit, so that
* nc1 and its bypass recharge in about 10 ns after power-down (notes/wake-up.md). The bypass
* keeps nc1 on the tail past 10 MHz.
* Four tail fingers return its current, and the 1.4 uA that they carry beyond it centres the
* output CM over the corners.
xmrep_p nc1 pb   vdd  vdd sg13_lv_pmos w=18u l=0.5u ng=4  ; 18 uA, 4.5 um fingers against the pb unit's 5
xmrep   nc1 nc1  nrep vss sg13_lv_nmos w=6u l=0.3u ng=1   ; cascode density
xrrep   nrep tail vss rppd w=0.5u l=23.6u b=0              ; 12.3 kOhm, pair VDS 0.17 V at ff_85c and 1.08 V
xcbyp   nc1 tail cap_cmim w=14u l=14u                      ; 0.3 pF against about 80 fF of wiring on nc1

* tail, cascoded down to the EA tail's VDS
xmtail_c  tail  ntail tailm vss sg13_lv_nmos w=150u l=0.3u ng=30   ; weak inversion, saturated at 0.07 V
xmtail_sw tailm vdd   tails vss sg13_lv_nmos w=28u l=0.13u ng=4    ; always on, the drop of the switched copies
xmtail    tails nb    vss   vss sg13_lv_nmos w=224u l=2u ng=56     ; 280 uA, twice the fixed share, the EA tail and four fingers for the replica

* loads, fixed share on pb and path A on pa, one cascode per side
xmfixp lp pb vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12    ; 60 uA, three pb units
xmfixn ln pb vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12
xmpap  lp pa vdd vdd sg13_lv_pmos w=36u l=0.3u ng=4     ; 70 uA, 1:1 copy of MPA
xmpan  ln pa vdd vdd sg13_lv_pmos w=36u l=0.3u ng=4
xmcasp x1p pcas lp vdd sg13_lv_pmos w=65u l=0.3u ng=13  ; 2 uA/um, so that every load sits at one VSD
xmcasn x1n pcas ln vdd sg13_lv_pmos w=65u l=0.3u ng=13

* power-down state
* x1 is pulled up with pa and pcm, before pcas releases the cascodes, and the replica's gate
* and its bypass park at vss.
xmx1p_pu x1p en  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmx1n_pu x1n en  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmnc1_pd nc1 off vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmtl_pd  tail off vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends fda_stage1
