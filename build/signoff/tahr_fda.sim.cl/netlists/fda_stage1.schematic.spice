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
