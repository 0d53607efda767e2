Filter RANGE switched both ways while running
.param range40=1 refoff=0 vdd=3.3 mid=0
.include spice/gmc_filter.spice
.include benches/fixture.spice

* Power up from a zero rail in the range of range40, switch to the other range
* at 151 us and back at 301 us, each edge 10 ns into the 1 kohm RANGE driver
Vdd VDD 0 pwl(0 0 1u {vdd})
Iiref 0 IREF pwl(0 0 1u 20u)
Vrange rsrc 0 pwl(0 0 1u {range40*vdd} 151u {range40*vdd} 151.01u {(1-range40)*vdd}
+ 301u {(1-range40)*vdd} 301.01u {range40*vdd})
Vmid msrc 0 pwl(0 0 1u {mid*vdd})
Vpd pdsrc 0 0
Ecm cm 0 VCM 0 1
Vsig sig 0 dc 0
Xdut INP INN OUTP OUTN VCM RANGE MID PD IREF REFP REFN VDD 0 gmc_filter

.control
* VDDI is judged within 1 mV, which moves G by about 0.14% at tt (gm_unit_gm at
* VDDI 5 mV either side of 1.939 V), well inside the 1% that G may be off. The
* output CM is judged within the 5 mV of the cm_step row.
echo "tramp 1e-6" > meta.txt
echo "tfirst 151e-6" >> meta.txt
echo "tsecond 301e-6" >> meta.txt
echo "tstop 451e-6" >> meta.txt
echo "band_vddi 0.001" >> meta.txt
echo "band_cm 0.005" >> meta.txt
echo "tmax_settle 100e-6" >> meta.txt
save xdut.xcore.vddi outp outn
* Start from a 5 ns step, because with 10 ns the first steps of the ramp at
* ss_cold stop with a timestep too small
tran 5n 451u 0 200n uic
let vddi = v(xdut.xcore.vddi)
let vcmout = (v(outp)+v(outn))/2
wrdata range_switch.dat vddi vcmout
.endc
.end
