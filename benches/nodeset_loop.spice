* Running-state guesses for the loop bench
* These keep an operating point out of the zero-current state of the
* self-biased loop. They are guesses only, and every bench checks V(X).
.nodeset v(y1)=0.65 v(y2)=0.65 v(pgd)={vdd-1.4} v(pc)=1.0
.nodeset v(ib)=0.8 v(isu)=0.85 v(iout)=0.54 v(vref)=0.5
.nodeset v(xdvcc.nc)=1.1 v(xdvcc.fo)=0.3 v(xdvcc.fd)=0.3
.nodeset v(xdvcc.dd)={vdd-1.4} v(xdvcc.sa)=1.4 v(xdvcc.sb)=0.8
.nodeset v(xstartup.sug)=0 v(xstartup.sugb)={vdd} v(xstartup.vl)={vdd}
.nodeset v(pgm)={vdd-1.4} v(pgx)={vdd-1.4} v(y1x)=0.65 v(y2x)=0.65 v(pcx)=1.0 v(ibx)=0.8 v(isux)=0.85
