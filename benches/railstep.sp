Tuning loop response to a rail load step
.param range40=0 refoff=0 vdd=3.3 mid=0
.include spice/gmc_filter.spice
.include benches/fixture.spice
.include benches/guess.spice

Vdd VDD 0 {vdd}
Iiref 0 IREF 20u
Vrange rsrc 0 {range40*vdd}
Vmid msrc 0 {mid*vdd}
Vpd pdsrc 0 0
Ecm cm 0 VCM 0 1
Vsig sig 0 dc 0
Xdut INP INN OUTP OUTN VCM RANGE MID PD IREF REFP REFN VDD 0 gmc_filter

* Rail load step, applied after the operating point check
Istep xdut.xcore.vddi 0 pwl(0 0 1 0)

.control
echo "tstep 5e-6" > meta.txt
echo "band 0.001" >> meta.txt

* Check the operating point before the step
* A DC point met only to reltol 1e-4 can sit 0.15 mV off on the rail, which
* the 0.1 mV drift limit would refuse, so the point is solved to 1e-5.
option reltol=1e-5
tran 200n 10u 0 200n
let vddi = v(xdut.xcore.vddi)
let oaob = v(xdut.xcore.xtune.oa) - v(xdut.xcore.xtune.ob)
wrdata opcheck.dat vddi oaob

* Add 100 uA of rail load at 5 us, about 10% in the 40 MHz range, with a 10 ns edge
alter @istep[pwl] = [ 0 0 5u 0 5.01u 100u ]
save xdut.xcore.vddi
option reltol=1e-4
tran 10n 105u 0 50n
let vddi = v(xdut.xcore.vddi)
wrdata railstep.dat vddi
.endc
.end
