Tuning loop gain and phase margin
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3
.include build/netlist/gm_unit.spice
.include build/netlist/cm_load.spice
.include build/netlist/tune_opamp.spice
.include build/netlist/rail_pass.spice
.include build/netlist/bias.spice
.include spice/tune_loop.spice
.option method=gear reltol=1e-4

* loop broken between the op-amp output and the driver input by a series
* source. The ratio is the loop gain only while the driver gate impedance is far
* above the op-amp's output impedance, up to about 1 MHz; above that it climbs
* towards 1 although the loop gain falls, so read the margin at the crossover
* near 10 kHz. The whole-filter loop bench uses double injection instead.
.subckt loop_bench vdd nf=104 centre=0
iref vdd iref 20u
erc rc 0 vcm 0 1
vrp refp rc {centre+0.15}
vrn refn rc {centre-0.15}
xt refp refn iref vcm vddi op ctrl vdd 0 vdd 0 tune_loop
vinj ctrl op dc 0 ac 1
xf fa fb fa fb vdd 0 vcm vddi 0 gm_unit nf={nf}
* First guess of the tuned rail, as in the whole-filter testbenches, because
* from all nodes at zero Newton fails at some cold crossings
.nodeset v(vddi)=1.85 v(ctrl)={1.0+0.3*(nf>104)} v(xt.pgate)={vdd-0.95} v(iref)=0.95 v(vcm)=0.9
+ v(xt.xamp.x1)=0.92 v(xt.xamp.x2)=0.92
.ends loop_bench

vdd vdd 0 {vdd}
x10 vdd loop_bench nf=104
x40 vdd loop_bench nf=208

.control
op
ac dec 20 1 1e9
foreach range 10 40
  let loop = -v(x{$range}.op)/v(x{$range}.ctrl)
  let gain = db(loop)
  let phase = 180*cph(loop)/pi
  meas ac dc_db find gain at=1
  meas ac ugf when gain=0
  meas ac ph_ugf find phase when gain=0
  meas ac f135 when phase=-135
  let unity_khz = ugf/1e3
  let pm = 180 + ph_ugf
  let pole_ratio = f135/ugf
  echo "loop_dc_db_$range = $&dc_db"
  echo "unity_khz_$range = $&unity_khz"
  echo "phase_margin_deg_$range = $&pm"
  echo "pole2_over_unity_$range = $&pole_ratio"
end
.endc
.end
