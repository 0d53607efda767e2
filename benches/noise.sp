Filter output noise, 10 kHz to twice the cutoff
.param range40=0 refoff=0 vdd=3.3 mid=0
.csparam fnom={10e6+30e6*range40+mid*(10e6-30e6*range40)}
.include spice/gmc_filter.spice
.include benches/fixture.spice
.include benches/guess.spice

Vdd VDD 0 {vdd}
Iiref 0 IREF 20u
Vrange rsrc 0 {range40*vdd}
Vmid msrc 0 {mid*vdd}
Vpd pdsrc 0 0
Ecm cm 0 VCM 0 1
Vsig sig 0 dc 0 ac 1
Xdut INP INN OUTP OUTN VCM RANGE MID PD IREF REFP REFN VDD 0 gmc_filter

.control
let fstop = 2*fnom
echo "fstart 1e4" > meta.txt
echo "fstop $&fstop" >> meta.txt

* Check the operating point at rest
* A DC point met only to reltol 1e-4 can sit 0.15 mV off on the rail, which
* the 0.1 mV drift limit would refuse, so the point is solved to 1e-5.
option reltol=1e-5
tran 200n 10u 0 200n
let vddi = v(xdut.xcore.vddi)
let oaob = v(xdut.xcore.xtune.oa) - v(xdut.xcore.xtune.ob)
wrdata opcheck.dat vddi oaob

let fsweep = 1.1*fstop
noise v(outp,outn) vsig dec 50 10k $&fsweep
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
