Tuning loop gain, broken at the op-amp output
.param range40=0 refoff=0 vdd=3.3
.include spice/gmc_filter.spice
.include benches/fixture.spice

Vdd VDD 0 {vdd}
Iiref 0 IREF 20u
Vrange rsrc 0 {range40*vdd}
Ecm cm 0 VCM 0 1
Vsig sig 0 dc 0
Xdut INP INN OUTP OUTN VCM RANGE IREF REFP REFN OPOUT CTRL VDD 0 gmc_core

* Series voltage injection between the op-amp output and the driver gate.
* The gate side is high impedance, so -V(OPOUT)/V(CTRL) is the loop gain.
* A DC-closing inductor is avoided because ngspice's transient operating-point
* fallback cannot charge it.
Vinject CTRL OPOUT dc 0 ac 1

.control
op
ac dec 20 10 200meg
let tre = real(-v(opout)/v(ctrl))
let tim = imag(-v(opout)/v(ctrl))
wrdata loop.dat tre tim
.endc
.end
