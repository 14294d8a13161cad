* fda_cmfb
.subckt fda_cmfb cms vref pa pcm nb pcas vdd vss
xmecm pa cms etail vss sg13_lv_nmos w=40u l=0.4u ng=8
xmerf pcm vref etail vss sg13_lv_nmos w=40u l=0.4u ng=8
xmetail etail nb vss vss sg13_lv_nmos w=116u l=2u ng=29
xmpa ca pa vdd vdd sg13_lv_pmos w=18u l=0.3u ng=2
xmpac pa pcas ca vdd sg13_lv_pmos w=23u l=0.3u ng=2
xmpb cb pcm vdd vdd sg13_lv_pmos w=18u l=0.3u ng=2
xmpbc pcm pcas cb vdd sg13_lv_pmos w=23u l=0.3u ng=2
.ends fda_cmfb
