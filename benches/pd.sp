Filter power-down, standby current and wake-up
.param range40=0 refoff=0 vdd=3.3 mid=0
.param ton=4u toff=12u tedge=10n tstop=40u
.csparam ton={ton}
.csparam toff={toff}
.csparam tedge={tedge}
.csparam tstop={tstop}
.include spice/gmc_filter.spice
.include benches/fixture.spice
.include benches/guess.spice

Vdd VDD 0 {vdd}
Vrange rsrc 0 {range40*vdd}
Vmid msrc 0 {mid*vdd}
Vpd pdsrc 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd} {toff} {vdd} {toff+tedge} 0)
Ecm cm 0 VCM 0 1
Vsig sig 0 dc 0
Xdut INP INN OUTP OUTN VCM RANGE MID PD IREF REFP REFN VDD 0 gmc_filter

* Reference current through a PMOS mirror
* The pin sees a real source with its own compliance, unlike an ideal
* current source, whose node runs away when the pin has no path. The long
* channels hold the output within 0.2% of the diode's 20 uA across the
* 2.4 V between the supply and the pin.
* The mirror has a supply of its own, so Vdd carries the filter's VDD pin
* alone. A 0 V source in series with the pin sent Newton into the transient
* fallback, which then failed, at ff_cold in the 10 MHz range.
Vddm VDDM 0 {vdd}
Isink refgate 0 20u
XMPD refgate refgate VDDM VDDM sg13_hv_pmos w=16u l=8u ng=1
XMPM refout refgate VDDM VDDM sg13_hv_pmos w=16u l=8u ng=1
Viref refout IREF 0

.control
echo "ton $&ton" > meta.txt
echo "toff $&toff" >> meta.txt
echo "tedge $&tedge" >> meta.txt
echo "tstop $&tstop" >> meta.txt
echo "tol 0.003" >> meta.txt
echo "twindow 2e-6" >> meta.txt

* Solve the operating point to reltol 1e-5
* A DC point met only to 1e-4 can sit 0.15 mV off on the rail, which the
* 0.1 mV drift check before power-down would refuse.
option reltol=1e-5
save xdut.xcore.vddi vdd#branch vpd#branch vmid#branch viref#branch
tran 5n $&tstop 0 50n
let vddi = v(xdut.xcore.vddi)
let idd = -i(vdd)
let ipd = -i(vpd)
let imid = -i(vmid)
let iref = i(viref)
wrdata pd.dat vddi idd ipd imid iref
.endc
.end
