Filter third and second harmonics at the output swing vout_pp, 300 mV peak-to-peak differential by default
.param range40=0 refoff=0 vdd=3.3 mid=0 vout_pp=0.3
.csparam fnom={10e6+30e6*range40+mid*(10e6-30e6*range40)}
.csparam vout_peak={vout_pp/2}
.include spice/gmc_filter.spice
.include benches/fixture.spice
.include benches/guess.spice

Vdd VDD 0 {vdd}
Iiref 0 IREF 20u
Vrange rsrc 0 {range40*vdd}
Vmid msrc 0 {mid*vdd}
Vpd pdsrc 0 0
Ecm cm 0 VCM 0 1
* Tone at rest, set after the operating point check
Vsig sig 0 dc 0 ac 1 sin(0 0 2e6)
Xdut INP INN OUTP OUTN VCM RANGE MID PD IREF REFP REFN VDD 0 gmc_filter

.control
let f0 = fnom/5
let tstart = 20/fnom
let tstop = 40/fnom
let tmax = 1/(200*f0)
echo "f0 $&f0" > meta.txt
echo "tstart $&tstart" >> meta.txt
echo "tstop $&tstop" >> meta.txt

* Check the operating point with the tone off
* A DC point met only to reltol 1e-4 can sit 0.15 mV off on the rail, which
* the 0.1 mV drift limit would refuse, so the point is solved to 1e-5.
option reltol=1e-5
tran 200n 10u 0 200n
let vddi = v(xdut.xcore.vddi)
let oaob = v(xdut.xcore.xtune.oa) - v(xdut.xcore.xtune.ob)
wrdata opcheck.dat vddi oaob

* Set the input for vout_pp differential output from the AC gain at f0
ac lin 1 $&f0 $&f0
let amp = vout_peak/abs(v(outp)-v(outn))
echo "amp_in $&amp" >> meta.txt
alter @vsig[sin] = [ 0 $&amp $&f0 ]

save outp outn xdut.xcore.vddi
let tsave = tstart - 10*tmax
option reltol=1e-4
tran $&tmax $&tstop $&tsave $&tmax
let vdiff = v(outp)-v(outn)
let vddi = v(xdut.xcore.vddi)
wrdata hd3.dat vdiff vddi
.endc
.end
