* operating point guess for the closed loop (xdut is tahr_fda)
* Newton from zero fails at the cold corners and the transient-op fallback is off,
* so the bias and the linear state are given as a start.
.nodeset v(outp)={vref} v(outn)={vref} v(xdut.inp)=0.7 v(xdut.inn)=0.7
+ v(xdut.xcore.x1p)={vdd-0.55} v(xdut.xcore.x1n)={vdd-0.55} v(xdut.xcore.pa)={vdd-0.55} v(xdut.xcore.pcm)={vdd-0.55}
+ v(ibias)=0.35 v(xdut.xcore.nb)=0.35 v(xdut.xcore.ncas)=0.75 v(xdut.xcore.pb)={vdd-0.45} v(xdut.xcore.pcas)={vdd-0.7}
+ v(xdut.xcore.en)={vdd} v(xdut.xcore.off)=0 v(xdut.xcore.tail)=0.3 v(xdut.xcore.nc1)=0.9
