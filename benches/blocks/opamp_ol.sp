Tuning op-amp open-loop response
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3
.param vcm=0.93 vctrl=1.3
.include build/netlist/gm_unit.spice
.include build/netlist/tune_opamp.spice
.include build/netlist/rail_pass.spice
.include build/netlist/bias.spice
.option method=gear reltol=1e-4

* supplies and bias
vdd vdd 0 {vdd}
vddi vddi 0 1.95
iref vdd iref 20u
xbias iref vcmgen ioa iob ibop igd vdd 0 vddi vdd 0 bias
vioa ioa 0 {vcm}
viob iob 0 {vcm}

* inputs near VCM
vinn inn 0 {vcm}
vinp inp srv dc 0 ac 1
vcmp srv x {vcm}

* servo holds the output at vctrl, open above a microhertz
vtgt tgt 0 {vctrl}
efb fb 0 tgt out 1
lsrv fb x 1e12
csrv x 0 1

* real load: driver gate and wire
xamp inp inn out ibop vdd 0 vdd 0 tune_opamp
xwop out 0 cparasitic c=20f
xpass out igd vdd 0 vddi vdd 0 rail_pass

.control
op
print v(out) v(inp) v(inn)
let vos_mv = 1e3*(v(inp)-v(inn))
echo "offset_mv = $&vos_mv"
ac dec 20 0.01 1e8
let gain = vdb(out)
let phase = 180*cph(v(out))/pi
meas ac a0_db find gain at=0.01
meas ac ugf when gain=0
meas ac ph_ugf find phase when gain=0
let gbw_khz = ugf/1e3
let pm_deg = 180 + ph_ugf
echo "a0_db = $&a0_db"
echo "gbw_khz = $&gbw_khz"
echo "pm_deg = $&pm_deg"
meas ac f3db when gain=a0_db-3
echo "f3db_hz = $&f3db"
.endc
.end
