Tuning loop G and op-amp offset under mismatch
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3
.param range40=0
.include build/netlist/gm_unit.spice
.include build/netlist/cm_load.spice
.include build/netlist/tune_opamp.spice
.include build/netlist/rail_pass.spice
.include build/netlist/bias.spice
.include spice/tune_loop.spice
.option method=gear reltol=1e-4

* supply, reference current and reference about VCM
vdd vdd 0 {vdd}
iref vdd iref 20u
erc rc 0 vcm 0 1
vrp refp rc 0.15
vrn refn rc -0.15

* loop closed, self-biased filter load of the selected range on its rail
xt refp refn iref vcm vddi op op vdd 0 vdd 0 tune_loop
xf fa fb fa fb vdd 0 vcm vddi 0 gm_unit nf={104+104*range40}

* First guess of the tuned rail, as in the whole-filter testbenches, because
* from all nodes at zero Newton fails at some cold crossings
.nodeset v(vddi)=1.85 v(op)={1.0+0.3*range40} v(xt.pgate)={vdd-0.95} v(iref)=0.95 v(vcm)=0.9 v(xt.xamp.x1)=0.92 v(xt.xamp.x2)=0.92

* probe A unit at the trip point, outputs held at VCM
vdm inp rc dc 0 ac 1
edm inn rc inp rc -1
xpr inp inn outp outn vdd 0 vcm vddi 0 gm_unit nf=8
vop outp rc 0
von outn rc 0

.control
* G of the probe from its differential output current, 2 V differential drive
op
ac lin 1 1k 1k
let g = -real(i(vop) - i(von))/2
echo "g $&g" > meta.txt
echo "tcheck 20e-6" >> meta.txt

* Hold the operating point for 20 us, so a point left unsettled by the
* transient fallback shows as drift
save vddi xt.oa xt.ob
tran 100n 20u 0 100n
let oaob = v(xt.oa) - v(xt.ob)
wrdata tune_loop_mc.dat v(vddi) oaob
.endc
.end
