* First guess of the whole filter's operating point

* Start the operating point near the tuned rail. From all nodes at zero,
* Newton, gmin and source stepping all fail on the closed tuning loop in the
* 10 MHz range, and ngspice falls back to a transient. These are first
* guesses only, and the solution is a DC one.
.nodeset v(xdut.xcore.vddi)=1.9 v(xdut.ctrl)=1.0 v(xdut.xcore.xtune.pgate)=2.5
.nodeset v(vcm)=0.95 v(xdut.xcore.xtune.oa)=0.95 v(xdut.xcore.xtune.ob)=0.95
