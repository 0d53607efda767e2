gm_unit transconductance and flicker corner
.lib cornerMOShv.lib mos_tt
.param vdd=3.3
.include build/netlist/gm_unit.spice

vdd vdd 0 {vdd}
vddi vddi 0 2.0
vcm cm 0 0.95
vdm inp cm dc 1m ac 0.5
edm inn cm inp cm -1
xu inp inn outp outn vdd 0 vddi 0 gm_unit nf=8
vop outp 0 0.95
von outn 0 0.95

.control
op
let gm = (i(vop)-i(von))/2e-3
print gm
echo "gm_us = $&gm"
.endc
.end
