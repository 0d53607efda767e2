Filter output common-mode settling after a 100 mV input step
.param range40=0 refoff=0 vdd=3.3 mid=0
.include spice/gmc_filter.spice
.include benches/fixture.spice
.include benches/guess.spice

Vdd VDD 0 {vdd}
Iiref 0 IREF 20u
Vrange rsrc 0 {range40*vdd}
Vmid msrc 0 {mid*vdd}
Vpd pdsrc 0 0
Ecm cmbase 0 VCM 0 1
* Common-mode step, applied after the operating point check
Vstep cm cmbase pwl(0 0 1 0)
Vsig sig 0 dc 0
Xdut INP INN OUTP OUTN VCM RANGE MID PD IREF REFP REFN VDD 0 gmc_filter

.control
echo "tstep 0.1e-6" > meta.txt
echo "band 0.005" >> meta.txt

* Check the operating point before the step
* A DC point met only to reltol 1e-4 can sit 0.15 mV off on the rail, which
* the 0.1 mV drift limit would refuse, so the point is solved to 1e-5.
option reltol=1e-5
tran 200n 10u 0 200n
let vddi = v(xdut.xcore.vddi)
let oaob = v(xdut.xcore.xtune.oa) - v(xdut.xcore.xtune.ob)
wrdata opcheck.dat vddi oaob

* Step the input common mode by 100 mV at 0.1 us
* The run ends 2.5 us after the step, because the final value is taken from
* its last 5% and the output common mode still creeps after it settles.
alter @vstep[pwl] = [ 0 0 0.1u 0 0.101u 0.1 ]
save outp outn
option reltol=1e-4
tran 2n 2.6u 0 4n
let vcmout = (v(outp)+v(outn))/2
wrdata cmstep.dat vcmout
.endc
.end
