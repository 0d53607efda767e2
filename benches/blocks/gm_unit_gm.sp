gm_unit transconductance and flicker corner
.lib cornerMOShv.lib mos_tt
.param vdd=3.3
.param vddi=1.9391
.include build/netlist/gm_unit.spice
.option method=gear reltol=1e-4

* supplies, rail where one nf=8 unit gives 200 uS
vdd vdd 0 {vdd}
vddi vddi 0 {vddi}

* common mode at the inverter trip point
xtrip trip trip trip trip vdd 0 trip vddi 0 gm_unit nf=8
evcm cm 0 trip 0 1

* unit under test, differential drive
vdm inp cm dc 0 ac 0.5
edm inn cm inp cm -1
xu inp inn outp outn vdd 0 trip vddi 0 gm_unit nf=8

* noiseless 1 S loads hold the outputs at the trip point, so the output
* voltage in V reads the short-circuit output current in A
gl1 outp cm outp cm 1
gl2 outn cm outn cm 1

.control
op
let vcm = v(trip)
echo "vcm = $&vcm"

* differential gm from output currents, +-1 mV around the trip point
alter vdm dc = 1m
op
let i1 = (v(outp) - v(outn))
set i1 = "$&i1"
alter vdm dc = -1m
op
let gm_us = abs($i1 - (v(outp) - v(outn)))/4m*1e6
echo "gm_us = $&gm_us"
alter vdm dc = 0

* flicker corner where the current density is sqrt(2) above the 100 MHz floor
noise v(outp,outn) vdm dec 20 1 100meg
setplot previous
let s = onoise_spectrum
let n = length(s)
let floor = s[n-1]
let above = s gt sqrt(2)*floor
let k = mean(above)*n
let fa = frequency[k-1]
let fb = frequency[k]
let sa = s[k-1]
let sb = s[k]
let target = sqrt(2)*floor
let fc = exp(ln(fa) + ln(fb/fa)*(ln(sa/target))/(ln(sa/sb)))
let flicker_corner_khz = fc/1e3
let floor_pa = floor*1e12
echo "noise_floor_pa_rthz = $&floor_pa"
echo "flicker_corner_khz = $&flicker_corner_khz"
.endc
.end
