* First guess of the whole filter's operating point

* Start Newton near the tuned rail, because from all nodes at zero it fails on
* the closed tuning loop. These are first guesses only, and the testbenches
* judge the point they reach by its drift at rest.
.nodeset v(xdut.xcore.vddi)=1.84 v(xdut.ctrl)=1.0 v(xdut.xcore.xtune.pgate)={vdd-0.86}
.nodeset v(vcm)=0.92 v(xdut.xcore.xtune.oa)=0.92 v(xdut.xcore.xtune.ob)=0.92

* Start the IREF diode and the mirrors' switched gate line on, because an
* ideal source into an off diode sends that node far off in Newton
.nodeset v(iref)=0.9 v(xdut.xcore.xtune.xbias.irefm)=0.9

* Set the bias stack and the op-amp's bias near their working points
.nodeset v(xdut.xcore.xtune.xbias.pa)={vdd-1.09} v(xdut.xcore.xtune.xbias.pc)={vdd-1.09}
.nodeset v(xdut.xcore.xtune.xbias.pb)={vdd-2.17} v(xdut.xcore.xtune.ibop)={vdd-1.08}
.nodeset v(xdut.xcore.xtune.xbias.railp)=1.83 v(xdut.xcore.xtune.xbias.railn)=0

* Put the decoder in the state of the pins, because Newton spends most of its
* iterations flipping logic nodes that start at zero
.nodeset v(xdut.xcore.ena)={vdd} v(xdut.xcore.enab)=0 v(xdut.xcore.xrange.pdb)={vdd}
.nodeset v(xdut.xcore.xrange.pdi)=0
.nodeset v(xdut.xcore.en40)={vdd*range40} v(xdut.xcore.en40b)={vdd*(1-range40)}
.nodeset v(xdut.xcore.xrange.rangei)={vdd*range40} v(xdut.xcore.xrange.rangeb)={vdd*(1-range40)}
.nodeset v(xdut.xcore.xrange.rp)={vdd*range40} v(xdut.xcore.xrange.rpb)={vdd*(1-range40)}
.nodeset v(xdut.xcore.xrange.midi)={vdd*mid} v(xdut.xcore.xrange.midb)={vdd*(1-mid)}
.nodeset v(xdut.xcore.sel10)={vdd*(1-range40-mid+2*range40*mid)}
.nodeset v(xdut.xcore.xrange.xs)={vdd*(1-range40-mid+2*range40*mid)}
.nodeset v(xdut.xcore.xrange.xsb)={vdd*(range40+mid-2*range40*mid)}
