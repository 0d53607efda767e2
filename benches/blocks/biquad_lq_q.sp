Low-Q biquad Q and w0 from an AC sweep
.param vdd=3.3 range40=0 mid=0 vddi=1.8367
.include build/netlist/gm_unit.spice
.include build/netlist/cm_load.spice
.include build/netlist/cap_bank.spice
.include build/netlist/range_driver.spice
.include spice/biquad_lq.spice
.include spice/biquad_hq.spice

* supplies, rail where one A unit gives 200 uS at tt
Vdd vdd 0 {vdd}
Vddi vddi 0 {vddi}

* range select
Vrange range 0 {range40*vdd}
vmid mid 0 {mid*vdd}
Xrd range mid 0 ena enab en40 en40b sel10 vdd 0 range_driver

* common mode at the trip point of a unit inverter
Xtrip trip trip trip trip vdd 0 trip vddi 0 gm_unit nf=8
Ecm cm 0 trip 0 1

* differential source, 200 ohm per side
Vsp sp cm dc 0 ac 0.5
Vsn sn cm dc 0 ac 0.5 180
Rp sp inp 200
Rn sn inn 200

Xdut inp inn outp outn ena enab en40 en40b sel10 trip vdd vddi 0 biquad_lq

* loaded as in the filter: the high-Q biquad's input on the schematic, its
* drawn input wiring (41 fF a side) and the 20 fF between the two blocks, and
* the ADC load at the far end
Xwp outp 0 cparasitic c=61f
Xwn outn 0 cparasitic c=61f
Xload outp outn loadp loadn ena enab en40 en40b sel10 trip vdd vddi 0 biquad_hq
Xlp loadp 0 cap_cmim w=18.2u l=18.2u
Xln loadn 0 cap_cmim w=18.2u l=18.2u

.control
op
ac dec 100 100k 1g
let h = v(outp) - v(outn)
let mag = abs(h)
let ph = 180/pi*cph(h)
wrdata lq.dat mag ph
.endc
.end
