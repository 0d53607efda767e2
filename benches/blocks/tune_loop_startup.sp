Tuning loop start-up from a zero rail
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3
.param range40=0 tramp=1u
.include build/netlist/gm_unit.spice
.include build/netlist/cm_load.spice
.include build/netlist/tune_opamp.spice
.include build/netlist/rail_pass.spice
.include build/netlist/bias.spice
.include spice/tune_loop.spice
.option method=gear reltol=1e-4

* supply and reference current ramp together from zero
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iref vdd iref pwl(0 0 {tramp} 20u)

* reference about VCM
erc rc 0 vcm 0 1
vrp refp rc 0.15
vrn refn rc -0.15

* loop closed, filter stand-in on the rail
xt refp refn iref vcm vddi op op vdd 0 vdd 0 tune_loop
xf fa fb fa fb vdd 0 vcm vddi 0 gm_unit nf={104*(1+range40)}

* window runs 500 us past the end of the ramp
.tran 20n {tramp+500u} 0 200n uic
.save v(vddi) v(op) v(vcm) i(vdd)

.control
run
let vddi = v(vddi)
let tend = time[length(time)-1]
let tramp = tend - 500u
meas tran vfinal find vddi at=$&tend
let err = abs(vddi - vfinal) - 0.01*vfinal
* a failed measure keeps its preset, the whole window
let tsettle = tend
meas tran tsettle when err=0 cross=last
meas tran vpeak max vddi
let idd = -1e3*i(vdd)
meas tran ipeak max idd
let settle_us = (tsettle - tramp)*1e6
let settle_us = (settle_us gt 0)*settle_us
let started = settle_us lt 200
echo "vddi_final_v = $&vfinal"
echo "settle_us = $&settle_us"
echo "vddi_peak_v = $&vpeak"
echo "idd_peak_ma = $&ipeak"
echo "started = $&started"
.endc
.end
