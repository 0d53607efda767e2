Filter recovery from an input overload burst
.param range40=0 refoff=0 vdd=3.3 mid=0
.param ftone={(10e6+30e6*range40+mid*(10e6-30e6*range40))/5}
.param tburst={8/ftone} tend={18/ftone} tedge={0.01/ftone}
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

* Small tone and the burst in series, both at rest until set after the
* operating point check. The burst is gated on and off at zero crossings of
* the tone, in phase with it, so the input keeps its sine shape throughout.
Vsig sig burst dc 0 ac 1 sin(0 0 2e6)
Bburst burst 0 V = v(gate) * v(extra) * sin(6.283185307179586 * {ftone} * time)
Vgate gate 0 pwl(0 0 {tburst} 0 {tburst+tedge} 1 {tend} 1 {tend+tedge} 0)
Vextra extra 0 dc 0
Xdut INP INN OUTP OUTN VCM RANGE MID PD IREF REFP REFN VDD 0 gmc_filter

.control
* Burst over periods 8 to 18 of the tone, then at least 16 us to recover
let f0 = fnom/5
let tburst = 8/f0
let tend = 18/f0
let tstop = tend + 16e-6
if tstop < tend + 40/f0
  let tstop = tend + 40/f0
end
let tmax = 1/(64*f0)
echo "f0 $&f0" > meta.txt
echo "tburst $&tburst" >> meta.txt
echo "tend $&tend" >> meta.txt
echo "tstop $&tstop" >> meta.txt
echo "band_tone 0.01" >> meta.txt
echo "band_vddi 0.001" >> meta.txt

* Check the operating point with the tone off
* A DC point met only to reltol 1e-4 can sit 0.15 mV off on the rail, which
* the 0.1 mV drift limit would refuse, so the point is solved to 1e-5.
option reltol=1e-5
tran 200n 10u 0 200n
let vddi = v(xdut.xcore.vddi)
let oaob = v(xdut.xcore.xtune.oa) - v(xdut.xcore.xtune.ob)
wrdata opcheck.dat vddi oaob

* Set the tone for 150 mV peak-to-peak differential output from the AC gain
* at f0, and the burst for 1.5 V peak-to-peak differential at the source
ac lin 1 $&f0 $&f0
let amp = 0.075/abs(v(outp)-v(outn))
let extra = 0.75 - amp
echo "amp_in $&amp" >> meta.txt
echo "burst_in 0.75" >> meta.txt
alter @vsig[sin] = [ 0 $&amp $&f0 ]
alter vextra dc = $&extra

save outp outn xdut.xcore.vddi
option reltol=1e-4
tran $&tmax $&tstop 0 $&tmax
let vdiff = v(outp)-v(outn)
let vcmout = (v(outp)+v(outn))/2
let vddi = v(xdut.xcore.vddi)
wrdata overload.dat vdiff vcmout vddi
.endc
.end
