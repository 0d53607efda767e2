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
.nodeset v(xdut.vddi)=1.9 v(ctrl)=1.0 v(xdut.xtune.pgate)=2.5
.nodeset v(vcm)=0.95 v(xdut.xtune.oa)=0.95 v(xdut.xtune.ob)=0.95
.nodeset v(iref)=0.9 v(xdut.xtune.xbias.irefm)=0.9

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
