* starting guess for the reference loop
* From all nodes at zero, Newton, gmin and source stepping all fail on the self-biased loop and ngspice
* falls back to a transient operating point. The loop nodes are seeded near their solution instead, and the
* reference-current check still judges the result (slow_cold still takes the fallback for its first op).
.nodeset v(xdut.xbias.pgate)={vdd-0.52} v(xdut.xbias.ngate)=0.63 v(xdut.xbias.vcn)=0.66 v(xdut.xbias.cnsrc)=0.22
.nodeset v(xdut.xbias.psum)={vdd-0.51} v(xdut.xbias.tgate)=0.71 v(xdut.xbias.tdiode)=0.34 v(xdut.xbias.degen)=0.17
.nodeset v(xdut.vb1)=0.63 v(xdut.vb2)=0.96 v(xdut.vbf)={vdd-0.29} v(xdut.nbias)=0.48
