* First guess of the whole filter's operating point

* Start Newton near the tuned rail, because from all nodes at zero it fails on
* the closed tuning loop. These are first guesses only, and the testbenches
* judge the point they reach by its drift at rest.
.nodeset v(xdut.xcore.vddi)=1.9 v(xdut.ctrl)=1.0 v(xdut.xcore.xtune.pgate)=2.5
.nodeset v(vcm)=0.95 v(xdut.xcore.xtune.oa)=0.95 v(xdut.xcore.xtune.ob)=0.95

* Start the IREF diode and the mirrors' switched gate line on, because an
* ideal source into an off diode sends that node far off in Newton
.nodeset v(iref)=0.9 v(xdut.xcore.xtune.xbias.irefm)=0.9
