* operating point guess for the bare core (xdut is tahr_fda_core)
* Newton from zero fails at the cold corners and the transient-op fallback is off,
* so the bias and the linear state are given as a start.
.nodeset v(outp)={vref} v(outn)={vref} v(inp)=0.7 v(inn)=0.7
+ v(xdut.x1p)={vdd-0.55} v(xdut.x1n)={vdd-0.55} v(xdut.pa)={vdd-0.55} v(xdut.pcm)={vdd-0.55}
+ v(ibias)=0.35 v(xdut.nb)=0.35 v(xdut.ncas)=0.75 v(xdut.pb)={vdd-0.45} v(xdut.pcas)={vdd-0.7}
+ v(xdut.en)={vdd} v(xdut.off)=0 v(xdut.tail)=0.3 v(xdut.nc1)=0.9
