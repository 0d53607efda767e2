Biquad common-mode loop gain and step
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=3.3
.param range40=0
.param mid=0
.param vddi=1.8367
.include build/netlist/gm_unit.spice
.include build/netlist/cm_load.spice
.include build/netlist/cap_bank.spice
.include build/netlist/range_driver.spice
.include spice/biquad_lq.spice
.include spice/biquad_hq.spice
.option method=gear reltol=1e-4

* supplies
vdd vdd 0 {vdd}
vddi vddi 0 {vddi}

* range select
vrange range 0 {range40*vdd}
vmid mid 0 {mid*vdd}
xrd range mid 0 ena enab en40 en40b sel10 vdd 0 range_driver

* common mode at the inverter trip point
xtrip trip trip trip trip vdd 0 trip vddi 0 gm_unit nf=8
evcm cm 0 trip 0 1

* CM transconductance of an integrator, inputs driven in common
xga gp gp gop gon vdd 0 trip vddi 0 gm_unit nf=8
xgb gp gp gop gon en40 en40b trip vddi 0 gm_unit nf=8
vgp gp cm dc 0 ac 1
vgop gop cm 0
vgon gon cm 0

* CM conductance of the damping units, both nodes driven together
xqla ql ql ql ql vdd 0 trip vddi 0 gm_unit nf=15
xqlb ql ql ql ql en40 en40b trip vddi 0 gm_unit nf=15
vql ql cm dc 0 ac 1
xqha qh qh qh qh vdd 0 trip vddi 0 gm_unit nf=5
xqhb qh qh qh qh en40 en40b trip vddi 0 gm_unit nf=5
vqh qh cm dc 0 ac 1

* CM conductance of the cm_loads
xcla cl cl vdd 0 trip vddi 0 cm_load nc=4 nx=4
xclb cl cl en40 en40b trip vddi 0 cm_load nc=4 nx=4
vcl cl cm dc 0 ac 1
xcha ch ch vdd 0 trip vddi 0 cm_load nc=5 nx=5
xchb ch ch en40 en40b trip vddi 0 cm_load nc=5 nx=5
vch ch cm dc 0 ac 1

* 100 mV CM step at the input, 200 ohm per side
vstep sp cm pwl(0 0 100n 0 101n 0.1)
r1p sp in1p 200
r1n sp in1n 200
r2p sp in2p 200
r2n sp in2n 200
xlq in1p in1n o1p o1n ena enab en40 en40b sel10 trip vdd vddi 0 biquad_lq
xhq in2p in2n o2p o2n ena enab en40 en40b sel10 trip vdd vddi 0 biquad_hq
xl2p o2p 0 cap_cmim w=18.2u l=18.2u
xl2n o2n 0 cap_cmim w=18.2u l=18.2u

.control
set nobreak
let worst_gain_lq = 0
let worst_gain_hq = 0
let worst_settle = 0
foreach r 0 1
  alterparam range40 = $r
  reset
  if $r = 0
    set tag = 10
  else
    set tag = 40
  end

  * conductances per side at 1 kHz, two sides of each cell in common
  delete all
  op
  ac lin 1 1k 1k
  let g = abs(real(i(vgop)))
  let gql = abs(real(i(vql)))/2
  let gqh = abs(real(i(vqh)))/2
  let cl = abs(real(i(vcl)))/2
  let ch = abs(real(i(vch)))/2
  let gain_lq = g^2/((gql + cl)*cl)
  let gain_hq = g^2/((gqh + ch)*ch)
  let g_us = g*1e6
  let gql_g = gql/g
  let gqh_g = gqh/g
  let cl_g = cl/g
  let ch_g = ch/g
  echo "g_cm_us_$tag = $&g_us"
  echo "gq_lq_over_g_$tag = $&gql_g"
  echo "gq_hq_over_g_$tag = $&gqh_g"
  echo "c_lq_over_g_$tag = $&cl_g"
  echo "c_hq_over_g_$tag = $&ch_g"
  echo "cm_loop_gain_lq_$tag = $&gain_lq"
  echo "cm_loop_gain_hq_$tag = $&gain_hq"
  let worst_gain_lq = max(worst_gain_lq, gain_lq)
  let worst_gain_hq = max(worst_gain_hq, gain_hq)

  * output CM settling after the step, final value from the last 100 ns
  save o1p o1n o2p o2n
  tran 0.5n 1.6u
  let ocm1 = (v(o1p) + v(o1n))/2
  let ocm2 = (v(o2p) + v(o2n))/2
  meas tran fin1 avg ocm1 from=1.5u to=1.6u
  meas tran fin2 avg ocm2 from=1.5u to=1.6u
  meas tran pre1 find ocm1 at=99n
  meas tran pre2 find ocm2 at=99n
  let over1 = abs(ocm1 - fin1) gt 5m
  let over2 = abs(ocm2 - fin2) gt 5m
  let ts1 = (vecmax(over1*time) - 100n)*1e9
  let ts2 = (vecmax(over2*time) - 100n)*1e9
  let move1 = (fin1 - pre1)*1e3
  let move2 = (fin2 - pre2)*1e3
  echo "cm_move_mv_lq_$tag = $&move1"
  echo "cm_move_mv_hq_$tag = $&move2"
  echo "cm_settle_ns_lq_$tag = $&ts1"
  echo "cm_settle_ns_hq_$tag = $&ts2"
  let worst_settle = max(worst_settle, max(ts1, ts2))
end
echo "cm_loop_gain_lq = $&worst_gain_lq"
echo "cm_loop_gain_hq = $&worst_gain_hq"
echo "cm_settle_ns = $&worst_settle"
.endc
.end
