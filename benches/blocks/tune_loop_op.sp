Tuning loop operating point
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.param vdd=3.3
* reference centre off VCM by the centring tolerance of the port table
.param refoff=0.03
.include build/netlist/gm_unit.spice
.include build/netlist/cm_load.spice
.include build/netlist/tune_opamp.spice
.include build/netlist/rail_pass.spice
.include build/netlist/bias.spice
.include spice/tune_loop.spice
.option method=gear reltol=1e-4

* loop with a self-biased filter load and a gm probe on its rail
.subckt loop_bench vdd nf=104 centre=0
iref vdd iref 20u
erc rc 0 vcm 0 1
vrp refp rc {centre+0.15}
vrn refn rc {centre-0.15}
xt refp refn iref vcm vddi op op vdd 0 vdd 0 tune_loop
xf fa fb fa fb vdd 0 vcm vddi 0 gm_unit nf={nf}

* probe at the trip point, outputs held at VCM
vdm inp rc dc 1m
edm inn rc inp rc -1
xpr inp inn outp outn vdd 0 vcm vddi 0 gm_unit nf=8
vop outp rc 0
von outn rc 0
* First guess of the tuned rail, as in the whole-filter testbenches, because
* from all nodes at zero Newton fails at some cold crossings
.nodeset v(vddi)=1.85 v(op)={1.0+0.3*(nf>104)} v(xt.pgate)={vdd-0.95} v(iref)=0.95 v(vcm)=0.9
+ v(xt.xamp.x1)=0.92 v(xt.xamp.x2)=0.92
.ends loop_bench

vdd vdd 0 {vdd}
x10 vdd loop_bench nf=104
x40 vdd loop_bench nf=208
x10lo vdd loop_bench nf=104 centre={-refoff}
x10hi vdd loop_bench nf=104 centre={refoff}
x40lo vdd loop_bench nf=208 centre={-refoff}
x40hi vdd loop_bench nf=208 centre={refoff}

.control
op
echo "vdd_v = $&v(vdd)"
foreach case 10 40 10lo 10hi 40lo 40hi
  let vddi = v(x{$case}.vddi)
  let voa = v(x{$case}.xt.oa)
  let vob = v(x{$case}.xt.ob)
  let vcm = v(x{$case}.vcm)
  let vctrl = v(x{$case}.op)
  let vsd = v(vdd) - vddi
  let vdss = @n.x{$case}.xt.xpass.xmpass.nsg13_hv_pmos[vdss]
  let margin = vsd - vdss
  let ipass = 1e3*abs(@n.x{$case}.xt.xpass.xmpass.nsg13_hv_pmos[ids])
  let gprobe = -1e6*(i(v.x{$case}.vop) - i(v.x{$case}.von))/2e-3
  let gerr = gprobe/2 - 100
  let ioa = abs(@n.x{$case}.xt.xbias.xmpc.nsg13_hv_pmos[ids])
  let iob = abs(@n.x{$case}.xt.xbias.xmnob.nsg13_hv_nmos[ids])
  let inject = 100*(ioa/iob - 1)
  let mna = @n.x{$case}.xt.xbias.xmna.nsg13_hv_nmos[vds] - @n.x{$case}.xt.xbias.xmna.nsg13_hv_nmos[vdss]
  echo "vddi_v_$case = $&vddi"
  echo "voa_v_$case = $&voa"
  echo "vob_v_$case = $&vob"
  echo "vcm_v_$case = $&vcm"
  echo "vctrl_v_$case = $&vctrl"
  echo "pass_vsd_v_$case = $&vsd"
  echo "pass_vdsat_v_$case = $&vdss"
  echo "pass_margin_v_$case = $&margin"
  echo "i_pass_ma_$case = $&ipass"
  echo "g_probe_us_$case = $&gprobe"
  echo "g_probe_err_pct_$case = $&gerr"
  echo "inject_oa_ob_pct_$case = $&inject"
  echo "mna_margin_v_$case = $&mna"
end

* G with the centre off VCM, against G with it centred
foreach range 10 40
  let gc = -(i(v.x{$range}.vop) - i(v.x{$range}.von))
  let glo = 100*(-(i(v.x{$range}lo.vop) - i(v.x{$range}lo.von))/gc - 1)
  let ghi = 100*(-(i(v.x{$range}hi.vop) - i(v.x{$range}hi.von))/gc - 1)
  echo "g_shift_pct_{$range}lo = $&glo"
  echo "g_shift_pct_{$range}hi = $&ghi"
end
.endc
.end
