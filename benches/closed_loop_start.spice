* operating point guess for the closed loop (xdut is tahr_fda)
* Newton from zero fails at the cold corners and the transient-op fallback is off,
* so the bias and the linear state are given as a start. The values sit mid-way between the
* operating points of the five corners at 1.08 and 1.32 V; nodes that follow the supply are given
* from vdd. With only the top-level nodes the balance bench took 20 to 55 Newton steps and the
* input range bench fell back to gmin stepping at most of its points (183 s at ff_85c, 1.08 V).
* The inner nodes carry the extracted core's names; a schematic run has none of them, and ngspice
* drops a nodeset on a node that it does not find, but only when its value is a plain number: an
* expression on a missing node stops ngspice with a syntax error. So the inner nodes that follow
* the supply take numbers at 1.08, 1.20 or 1.32 V, whichever end or middle is nearest.
.nodeset v(outp)={vref} v(outn)={vref} v(xdut.inp)=0.7 v(xdut.inn)=0.7
+ v(ibias)=0.33 v(xdut.xcore.nb)=0.33 v(xdut.xcore.en)={vdd} v(xdut.xcore.off)=0
+ v(xdut.xcore.x1p)={vdd-0.49} v(xdut.xcore.x1n)={vdd-0.49} v(xdut.xcore.pa)={vdd-0.49} v(xdut.xcore.pcm)={vdd-0.49}
+ v(xdut.xcore.pb)={vdd-0.45} v(xdut.xcore.pcas)={vdd-0.69} v(xdut.xcore.pst)={vdd-0.51}
+ v(xdut.xcore.ncas)=0.74 v(xdut.xcore.ncs)=0.69 v(xdut.xcore.ntail)=0.65 v(xdut.xcore.tail)=0.3
+ v(xdut.xcore.nc1)=0.9 v(xdut.xcore.cms)={vref}
+ v(xdut.xcore.xbias_npb)=0.27 v(xdut.xcore.xbias_npbm)=0.255 v(xdut.xcore.xbias_npc)=0.365
+ v(xdut.xcore.xbias_nref)=0.305 v(xdut.xcore.xbias_nrefm)=0.295 v(xdut.xcore.xbias_ntm)=0.275
+ v(xdut.xcore.xbias_nts)=0.285 v(xdut.xcore.xstage1_d1p)=0.48 v(xdut.xcore.xstage1_d1n)=0.48
+ v(xdut.xcore.xstage1_nrep)=0.5 v(xdut.xcore.xstage1_tailm)=0.25 v(xdut.xcore.xstage1_tails)=0.24
+ v(xdut.xcore.xstage2_sp)=0.235 v(xdut.xcore.xstage2_sn)=0.235 v(xdut.xcore.xstage2_zp)=0.6
+ v(xdut.xcore.xstage2_zn)=0.6 v(xdut.xcore.xcmfb_etail)=0.26 v(xdut.xcore.xcmfb_etm)=0.25
.if (vdd < 1.14)
.nodeset v(xdut.xcore.xbias_nst)=0.44 v(xdut.xcore.xbias_ppb)=0.90 v(xdut.xcore.xbias_pu)=0.85
+ v(xdut.xcore.xstage1_lp)=0.90 v(xdut.xcore.xstage1_ln)=0.90 v(xdut.xcore.xcmfb_ca)=0.90
+ v(xdut.xcore.xcmfb_cb)=0.90
.elseif (vdd > 1.26)
.nodeset v(xdut.xcore.xbias_nst)=0.68 v(xdut.xcore.xbias_ppb)=1.14 v(xdut.xcore.xbias_pu)=1.09
+ v(xdut.xcore.xstage1_lp)=1.14 v(xdut.xcore.xstage1_ln)=1.14 v(xdut.xcore.xcmfb_ca)=1.14
+ v(xdut.xcore.xcmfb_cb)=1.14
.else
.nodeset v(xdut.xcore.xbias_nst)=0.56 v(xdut.xcore.xbias_ppb)=1.02 v(xdut.xcore.xbias_pu)=0.97
+ v(xdut.xcore.xstage1_lp)=1.02 v(xdut.xcore.xstage1_ln)=1.02 v(xdut.xcore.xcmfb_ca)=1.02
+ v(xdut.xcore.xcmfb_cb)=1.02
.endif
