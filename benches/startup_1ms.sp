Tuning loop start-up from a zero rail, 1 ms supply ramp
.param range40=0 refoff=0 vdd=3.3 mid=0
.include spice/gmc_filter.spice
.include benches/fixture.spice

Vdd VDD 0 pwl(0 0 1m {vdd})
Iiref 0 IREF pwl(0 0 1m 20u)
Vrange rsrc 0 pwl(0 0 1m {range40*vdd})
Vmid msrc 0 pwl(0 0 1m {mid*vdd})
Vpd pdsrc 0 0
Ecm cm 0 VCM 0 1
Vsig sig 0 dc 0
Xdut INP INN OUTP OUTN VCM RANGE MID PD IREF REFP REFN VDD 0 gmc_filter

.control
echo "tramp 1e-3" > meta.txt
echo "tol 0.01" >> meta.txt
echo "tmax_settle 200e-6" >> meta.txt
echo "tstop 1.4e-3" >> meta.txt
save vdd#branch xdut.xcore.vddi xdut.xcore.xtune.oa xdut.xcore.xtune.ob
tran 10n 1.4m 0 500n uic
let vddi = v(xdut.xcore.vddi)
let idd = -i(vdd)
let voa = v(xdut.xcore.xtune.oa)
let vob = v(xdut.xcore.xtune.ob)
wrdata startup.dat vddi idd voa vob
.endc
.end
