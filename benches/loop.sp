Tuning loop gain, broken at the op-amp output
.param range40=0 refoff=0 vdd=3.3 mid=0
.include spice/gmc_filter.spice
.include benches/fixture.spice

Vdd VDD 0 {vdd}
Iiref 0 IREF 20u
Vrange rsrc 0 {range40*vdd}
Vmid msrc 0 {mid*vdd}
Vpd pdsrc 0 0
Ecm cm 0 VCM 0 1
Vsig sig 0 dc 0
Xdut INP INN OUTP OUTN VCM RANGE MID PD IREF REFP REFN OPOUT CTRL VDD 0 gmc_core

* First guess of the operating point, as benches/guess.spice for the open core
.nodeset v(xdut.vddi)=1.84 v(ctrl)=1.0 v(xdut.xtune.pgate)={vdd-0.86}
.nodeset v(vcm)=0.92 v(xdut.xtune.oa)=0.92 v(xdut.xtune.ob)=0.92

* Start the IREF diode and the mirrors' switched gate line on, because an
* ideal source into an off diode sends that node far off in Newton
.nodeset v(iref)=0.9 v(xdut.xtune.xbias.irefm)=0.9

* Set the bias stack and the op-amp's bias near their working points
.nodeset v(xdut.xtune.xbias.pa)={vdd-1.09} v(xdut.xtune.xbias.pc)={vdd-1.09}
.nodeset v(xdut.xtune.xbias.pb)={vdd-2.17} v(xdut.xtune.ibop)={vdd-1.08}
.nodeset v(xdut.xtune.xbias.railp)=1.83 v(xdut.xtune.xbias.railn)=0

* Put the decoder in the state of the pins, because Newton spends most of its
* iterations flipping logic nodes that start at zero
.nodeset v(xdut.ena)={vdd} v(xdut.enab)=0 v(xdut.xrange.pdb)={vdd}
.nodeset v(xdut.xrange.pdi)=0
.nodeset v(xdut.en40)={vdd*range40} v(xdut.en40b)={vdd*(1-range40)}
.nodeset v(xdut.xrange.rangei)={vdd*range40} v(xdut.xrange.rangeb)={vdd*(1-range40)}
.nodeset v(xdut.xrange.rp)={vdd*range40} v(xdut.xrange.rpb)={vdd*(1-range40)}
.nodeset v(xdut.xrange.midi)={vdd*mid} v(xdut.xrange.midb)={vdd*(1-mid)}
.nodeset v(xdut.sel10)={vdd*(1-range40-mid+2*range40*mid)}
.nodeset v(xdut.xrange.xs)={vdd*(1-range40-mid+2*range40*mid)}
.nodeset v(xdut.xrange.xsb)={vdd*(range40+mid-2*range40*mid)}

* Middlebrook injection between the op-amp output and the driver gate: a
* series voltage, then a shunt current, each alone
Vinject CTRL OPOUT dc 0 ac 1
Iinject 0 CTRL dc 0 ac 0

.control
* Check the operating point at rest
* A DC point met only to reltol 1e-4 can sit 0.15 mV off on the rail, which
* the 0.1 mV drift limit would refuse, so the point is solved to 1e-5.
option reltol=1e-5
tran 200n 10u 0 200n
let vddi = v(xdut.vddi)
let oaob = v(xdut.xtune.oa) - v(xdut.xtune.ob)
wrdata opcheck.dat vddi oaob

ac dec 20 10 200meg
let tvre = real(-v(opout)/v(ctrl))
let tvim = imag(-v(opout)/v(ctrl))
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 10 200meg
let tire = real(i(vinject)/(1 - i(vinject)))
let tiim = imag(i(vinject)/(1 - i(vinject)))
wrdata loop.dat ac1.tvre ac1.tvim tire tiim
.endc
.end
