Tuning loop start-up from a zero rail, 1 us supply ramp
.param range40=0 refoff=0 vdd=3.3 mid=0
.include spice/gmc_filter.spice
.include benches/fixture.spice

Vdd VDD 0 pwl(0 0 1u {vdd})
Iiref 0 IREF pwl(0 0 1u 20u)
Vrange rsrc 0 pwl(0 0 1u {range40*vdd})
Vmid msrc 0 pwl(0 0 1u {mid*vdd})
Vpd pdsrc 0 0
Ecm cm 0 VCM 0 1
Vsig sig 0 dc 0
Xdut INP INN OUTP OUTN VCM RANGE MID PD IREF REFP REFN VDD 0 gmc_filter

* No operating point check here. The run starts from a zero rail with uic,
* so there is no operating point to judge.
.control
* Judge settling by 30 us in a 40 us run. The rail settles within a few
* microseconds, and the post needs the last tenth of the run past tmax_settle
* to count a rail that never settles as not started.
echo "tramp 1e-6" > meta.txt
echo "tol 0.01" >> meta.txt
echo "tmax_settle 30e-6" >> meta.txt
echo "tstop 40e-6" >> meta.txt
save vdd#branch xdut.xcore.vddi xdut.xcore.xtune.oa xdut.xcore.xtune.ob
* Start from a 5 ns step, because with 10 ns the first steps of the ramp at
* ss_cold stop with a timestep too small
tran 5n 40u 0 200n uic
let vddi = v(xdut.xcore.vddi)
let idd = -i(vdd)
let voa = v(xdut.xcore.xtune.oa)
let vob = v(xdut.xcore.xtune.ob)
wrdata startup.dat vddi idd voa vob
.endc
.end
