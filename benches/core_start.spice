* operating point guess for the bare core (xdut is tahr_fda_core)
* The same values as the closed loop's guess in closed_loop_start.spice, which gives the reasons.
.nodeset v(outp)={vref} v(outn)={vref} v(inp)=0.7 v(inn)=0.7
+ v(ibias)=0.33 v(xdut.nb)=0.33 v(xdut.en)={vdd} v(xdut.off)=0
+ v(xdut.x1p)={vdd-0.49} v(xdut.x1n)={vdd-0.49} v(xdut.pa)={vdd-0.49} v(xdut.pcm)={vdd-0.49}
+ v(xdut.pb)={vdd-0.45} v(xdut.pcas)={vdd-0.69} v(xdut.pst)={vdd-0.51}
+ v(xdut.ncas)=0.74 v(xdut.ncs)=0.69 v(xdut.ntail)=0.65 v(xdut.tail)=0.3
+ v(xdut.nc1)=0.9 v(xdut.cms)={vref}
+ v(xdut.xbias_npb)=0.27 v(xdut.xbias_npbm)=0.255 v(xdut.xbias_npc)=0.365 v(xdut.xbias_nref)=0.305
+ v(xdut.xbias_nrefm)=0.295 v(xdut.xbias_ntm)=0.275 v(xdut.xbias_nts)=0.285 v(xdut.xstage1_d1p)=0.48
+ v(xdut.xstage1_d1n)=0.48 v(xdut.xstage1_nrep)=0.5 v(xdut.xstage1_tailm)=0.25
+ v(xdut.xstage1_tails)=0.24 v(xdut.xstage2_sp)=0.235 v(xdut.xstage2_sn)=0.235
+ v(xdut.xstage2_zp)=0.6 v(xdut.xstage2_zn)=0.6 v(xdut.xcmfb_etail)=0.26 v(xdut.xcmfb_etm)=0.25
.if (vdd < 1.14)
.nodeset v(xdut.xbias_nst)=0.44 v(xdut.xbias_ppb)=0.90 v(xdut.xbias_pu)=0.85 v(xdut.xstage1_lp)=0.90
+ v(xdut.xstage1_ln)=0.90 v(xdut.xcmfb_ca)=0.90 v(xdut.xcmfb_cb)=0.90
.elseif (vdd > 1.26)
.nodeset v(xdut.xbias_nst)=0.68 v(xdut.xbias_ppb)=1.14 v(xdut.xbias_pu)=1.09 v(xdut.xstage1_lp)=1.14
+ v(xdut.xstage1_ln)=1.14 v(xdut.xcmfb_ca)=1.14 v(xdut.xcmfb_cb)=1.14
.else
.nodeset v(xdut.xbias_nst)=0.56 v(xdut.xbias_ppb)=1.02 v(xdut.xbias_pu)=0.97 v(xdut.xstage1_lp)=1.02
+ v(xdut.xstage1_ln)=1.02 v(xdut.xcmfb_ca)=1.02 v(xdut.xcmfb_cb)=1.02
.endif
