* Running-state guesses for XDUT
* These keep an operating point out of the zero-current state of the
* self-biased loop. They are guesses only, and every bench checks V(X).
.nodeset v(xdut.y1)=0.65 v(xdut.y2)=0.65 v(xdut.pg)={vdd-1.4} v(xdut.pc)=1.0
.nodeset v(xdut.ib)=0.8 v(xdut.isu)=0.85 v(xdut.iout)=0.54 v(vref)=0.5
.nodeset v(xdut.xdvcc.nc)=1.1 v(xdut.xdvcc.fo)=0.3 v(xdut.xdvcc.fd)=0.3
.nodeset v(xdut.xdvcc.dd)={vdd-1.4} v(xdut.xdvcc.sa)=1.4 v(xdut.xdvcc.sb)=0.8
.nodeset v(xdut.xstartup.sug)=0 v(xdut.xstartup.sugb)={vdd} v(xdut.xstartup.vl)={vdd}
