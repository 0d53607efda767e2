Biquad AC response in both ranges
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

* supplies, rail set where one A unit gives 200 uS
vdd vdd 0 {vdd}
vddi vddi 0 {vddi}

* range select
vrange range 0 {range40*vdd}
vmid mid 0 {mid*vdd}
xrd range mid 0 ena enab en40 en40b sel10 vdd 0 range_driver

* common mode at the inverter trip point
xtrip trip trip trip trip vdd 0 trip vddi 0 gm_unit nf=8
evcm cm 0 trip 0 1

* differential source, 200 ohm per side
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
r1p sp in1p 200
r1n sn in1n 200
r2p sp in2p 200
r2n sn in2n 200
r3p sp in3p 200
r3n sn in3n 200

* low-Q biquad loaded as in the filter, by the high-Q input and the wire between them
xlq in1p in1n o1p o1n ena enab en40 en40b sel10 trip vdd vddi 0 biquad_lq
xw1p o1p 0 cparasitic c=20f
xw1n o1n 0 cparasitic c=20f
xld o1p o1n d1p d1n ena enab en40 en40b sel10 trip vdd vddi 0 biquad_hq
xl1p d1p 0 cap_cmim w=18.2u l=18.2u
xl1n d1n 0 cap_cmim w=18.2u l=18.2u

* high-Q biquad alone, ADC load
xhq in2p in2n o2p o2n ena enab en40 en40b sel10 trip vdd vddi 0 biquad_hq
xl2p o2p 0 cap_cmim w=18.2u l=18.2u
xl2n o2n 0 cap_cmim w=18.2u l=18.2u
xw2p o2p 0 cparasitic c=15f
xw2n o2n 0 cparasitic c=15f

* cascade
xc1 in3p in3n m3p m3n ena enab en40 en40b sel10 trip vdd vddi 0 biquad_lq
xc2 m3p m3n o3p o3n ena enab en40 en40b sel10 trip vdd vddi 0 biquad_hq
xl3p o3p 0 cap_cmim w=18.2u l=18.2u
xl3n o3n 0 cap_cmim w=18.2u l=18.2u
xw3p m3p 0 cparasitic c=20f
xw3n m3n 0 cparasitic c=20f
xw4p o3p 0 cparasitic c=15f
xw4n o3n 0 cparasitic c=15f

* node DM conductance: one node of a copy held at +-1 mV about cm, the other node at cm
vdmp dmp cm dc 1m
vdmn dmn cm dc -1m
xgla cm cm glap glan ena enab en40 en40b sel10 trip vdd vddi 0 biquad_lq
vglap xgla.ap dmp 0
vglan xgla.an dmn 0
vglaop glap cm 0
vglaon glan cm 0
xglb cm cm glbp glbn ena enab en40 en40b sel10 trip vdd vddi 0 biquad_lq
vglbap xglb.ap cm 0
vglban xglb.an cm 0
vglbop glbp dmp 0
vglbon glbn dmn 0
xgha cm cm ghap ghan ena enab en40 en40b sel10 trip vdd vddi 0 biquad_hq
vghap xgha.ap dmp 0
vghan xgha.an dmn 0
vghaop ghap cm 0
vghaon ghan cm 0
xghb cm cm ghbp ghbn ena enab en40 en40b sel10 trip vdd vddi 0 biquad_hq
vghbap xghb.ap cm 0
vghban xghb.an cm 0
vghbop ghbp dmp 0
vghbon ghbn dmn 0

* unit transconductance in the selected range
xga gp gn gop gon vdd 0 trip vddi 0 gm_unit nf=8
xgb gp gn gop gon en40 en40b trip vddi 0 gm_unit nf=8
vgp gp cm dc 0 ac 0.5
vgn gn cm dc 0 ac 0.5 180
vgop gop cm 0
vgon gon cm 0

.control
set nobreak
foreach r 0 1
  alterparam range40 = $r
  reset
  if $r = 0
    set tag = 10
    let fnom = 10e6
  else
    set tag = 40
    let fnom = 40e6
  end
  op

  * node currents of the held copies, at DC
  let raw = -(i(vglap) - i(vglan))/2e-3
  set gdmla = "$&raw"
  let raw = -(i(vglbop) - i(vglbon))/2e-3
  set gdmlb = "$&raw"
  let raw = -(i(vghap) - i(vghan))/2e-3
  set gdmha = "$&raw"
  let raw = -(i(vghbop) - i(vghbon))/2e-3
  set gdmhb = "$&raw"

  ac dec 200 100k 1g

  * G from the probe unit at the lowest frequency
  let g = abs(real(i(vgon)[0] - i(vgop)[0]))
  let g_us = g*1e6
  echo "g_us_$tag = $&g_us"

  * node DM conductance in units of G (positive means damping)
  let gdm = $gdmla/g
  echo "gdm_lq_a_$tag = $&gdm"
  let gdm = $gdmlb/g
  echo "gdm_lq_b_$tag = $&gdm"
  let gdm = $gdmha/g
  echo "gdm_hq_a_$tag = $&gdm"
  let gdm = $gdmhb/g
  echo "gdm_hq_b_$tag = $&gdm"

  * w0 where the phase crosses -90 degrees, Q as |H(w0)| over |H(0)|, C from G and H(0)
  * A measure that fails keeps its preset of -1, so it prints as a failing figure.
  let h = v(o1p) - v(o1n)
  let mag = abs(h)
  let ph = 180/pi*cph(h)
  let h0 = mag[0]
  let f0lq = -1
  let hw0lq = -1
  meas ac f0lq when ph = -90
  meas ac hw0lq find mag at = f0lq
  let w0_mhz = f0lq/1e6
  let q = hw0lq/h0
  let dc_gain_db = 20*log10(h0)
  let c_pf = g/(2*pi*f0lq*sqrt(h0))*1e12
  echo "w0_mhz_lq_$tag = $&w0_mhz"
  echo "q_lq_$tag = $&q"
  echo "dc_gain_db_lq_$tag = $&dc_gain_db"
  echo "c_node_pf_lq_$tag = $&c_pf"

  let h = v(o2p) - v(o2n)
  let mag = abs(h)
  let ph = 180/pi*cph(h)
  let h0 = mag[0]
  let f0hq = -1
  let hw0hq = -1
  meas ac f0hq when ph = -90
  meas ac hw0hq find mag at = f0hq
  let w0_mhz = f0hq/1e6
  let q = hw0hq/h0
  let dc_gain_db = 20*log10(h0)
  let c_pf = g/(2*pi*f0hq*sqrt(h0))*1e12
  echo "w0_mhz_hq_$tag = $&w0_mhz"
  echo "q_hq_$tag = $&q"
  echo "dc_gain_db_hq_$tag = $&dc_gain_db"
  echo "c_node_pf_hq_$tag = $&c_pf"

  * cascade -3 dB point against its own DC gain
  let h = v(o3p) - v(o3n)
  let rel = db(h) - db(h[0])
  let fc = -1
  meas ac fc when rel = -3
  let fc_mhz = fc/1e6
  let fc_err = 100*(fc/fnom - 1)
  let dc_gain_db = db(h[0])
  echo "fc_mhz_$tag = $&fc_mhz"
  echo "fc_error_pct_$tag = $&fc_err"
  echo "dc_gain_db_cascade_$tag = $&dc_gain_db"
end
.endc
.end
