* A guess for the operating points only. The transients start from zero without it, and every bench
* voids a run that does not end in the running reference.
.param guess_sense=0.95
.nodeset v(vref)=1.2 v(xdut.xcore.vb)=1.04 v(xdut.xcore.e)=0.47 v(xdut.xcore.e2)=0.52
+ v(xdut.xcore.c1)=1.07 v(xdut.xcore.c2)=1.07 v(xdut.xcore.s)=1.4 v(xdut.vcas)=2.4 v(xdut.tail)=1.7
+ v(xdut.outa)=0.49 v(xdut.outb)=0.54 v(xdut.ibt)={vdd-0.75} v(xdut.ibo)={vdd-0.75}
+ v(xdut.sense)={vdd-guess_sense} v(xdut.xbias.pg)={vdd-0.62} v(xdut.kick)=0.5 v(xdut.xbias.nb)=0.5
+ v(xdut.xbias.vx)=1.4 v(xdut.xbias.vy)=0.61
* The amplifier's mode ramps and the start-up's nets: an extraction keeps their names, and without
* them one mismatch sample's trim sweep fell back to a failed transient operating point.
.nodeset v(xdut.xamp.lpb)={1.3*(1-lp)} v(xdut.xamp.lpd)={vdd-1.4*(1-lp)} v(xdut.xamp.pu)=0 v(xdut.xamp.sn)=0.55
+ v(xdut.xstart.run)={vdd} v(xdut.xstart.enable)=0 v(xdut.xstart.kickn)={vdd} v(xdut.xstart.lowv)=0
+ v(xdut.xstart.ref)=0.45 v(xdut.xstart.refa)={0.43*vdd+0.7}
