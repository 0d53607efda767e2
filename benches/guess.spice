* First guess of the whole filter's operating point

* Start Newton near the tuned rail, because from all nodes at zero it fails on
* the closed tuning loop and ngspice falls back to a transient. These are first
* guesses only. At ff_cold the fallback is still taken, and the testbenches
* judge that point by its drift.
.nodeset v(xdut.xcore.vddi)=1.9 v(xdut.ctrl)=1.0 v(xdut.xcore.xtune.pgate)=2.5
.nodeset v(vcm)=0.95 v(xdut.xcore.xtune.oa)=0.95 v(xdut.xcore.xtune.ob)=0.95
