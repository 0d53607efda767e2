Filter passband gain and stopband rejection by transient
.param range40=0 refoff=0 vdd=3.3 mid=0
.csparam fnom={10e6+30e6*range40+mid*(10e6-30e6*range40)}
.param fnomp={10e6+30e6*range40+mid*(10e6-30e6*range40)}
.include spice/gmc_filter.spice
.include benches/fixture.spice
.include benches/guess.spice

Vdd VDD 0 {vdd}
Iiref 0 IREF 20u
Vrange rsrc 0 {range40*vdd}
Vmid msrc 0 {mid*vdd}
Vpd pdsrc 0 0
Ecm cm 0 VCM 0 1
* Tones at rest until the operating point check has run
Vsig1 sig tone2 dc 0 sin(0 0 {fnomp/5})
Vsig2 tone2 0 dc 0 sin(0 0 {4*fnomp})
Xdut INP INN OUTP OUTN VCM RANGE MID PD IREF REFP REFN VDD 0 gmc_filter

.control
let f1 = fnom/5
let f2 = 4*fnom
* Settle for ten periods of the cutoff, then take one period of f1
let tstart = 10/fnom
let tstop = 15/fnom
let tmax = 1/(40*f2)
echo "fnom $&fnom" > meta.txt
echo "f1 $&f1" >> meta.txt
echo "f2 $&f2" >> meta.txt
echo "tstart $&tstart" >> meta.txt
echo "tstop $&tstop" >> meta.txt

* Check the operating point with the tones off
* A DC point met only to reltol 1e-4 can sit 0.15 mV off on the rail, which
* the 0.1 mV drift limit would refuse, so the point is solved to 1e-5.
option reltol=1e-5
tran 200n 10u 0 200n
let vddi = v(xdut.xcore.vddi)
let oaob = v(xdut.xcore.xtune.oa) - v(xdut.xcore.xtune.ob)
wrdata opcheck.dat vddi oaob

* Apply both tones, 50 mV each
alter @vsig1[sin] = [ 0 0.05 $&f1 ]
alter @vsig2[sin] = [ 0 0.05 $&f2 ]
save inp inn outp outn
let tsave = tstart - 10*tmax
option reltol=1e-4
tran $&tmax $&tstop $&tsave $&tmax
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
wrdata function.dat vin vout
.endc
.end
