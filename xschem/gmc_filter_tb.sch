v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmc_filter ac testbench} 0 -480 0 0 0.4 0.4 {}
T {Run from build/testbench with the project's spiceinit, which puts the kit models and the project root on the source path} 0 -440 0 0 0.2 0.2 {}
C {gmc_filter.sym} 600 0 0 0 {name=xdut}
C {lab_pin.sym} 480 -160 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 480 -120 0 0 {name=l2 lab=INN}
C {lab_pin.sym} 480 -40 0 0 {name=l3 lab=RANGE}
C {lab_pin.sym} 480 0 0 0 {name=l4 lab=MID}
C {lab_pin.sym} 480 40 0 0 {name=l5 lab=PD}
C {lab_pin.sym} 480 80 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 480 120 0 0 {name=l7 lab=REFP}
C {lab_pin.sym} 480 160 0 0 {name=l8 lab=REFN}
C {lab_pin.sym} 720 -160 0 1 {name=l9 lab=OUTP}
C {lab_pin.sym} 720 -120 0 1 {name=l10 lab=OUTN}
C {lab_pin.sym} 720 120 0 1 {name=l11 lab=VCM}
C {lab_pin.sym} 600 -220 0 1 {name=l12 lab=VDD}
C {gnd.sym} 600 220 0 0 {name=l13 lab=GND}
T {supply and reference current} 40 -400 0 0 0.2 0.2 {}
C {vsource.sym} 100 -300 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 100 -330 0 0 {name=l14 lab=VDD}
C {gnd.sym} 100 -270 0 0 {name=l15 lab=GND}
C {isource.sym} 200 -300 0 0 {name=Iiref value=20u}
C {lab_pin.sym} 200 -330 0 1 {name=l16 lab=GND}
C {lab_pin.sym} 200 -270 0 1 {name=l17 lab=IREF}
T {range, setting and power-down} 40 -220 0 0 0.2 0.2 {}
C {vsource.sym} 100 -150 0 0 {name=Vrange value=\{range40*vdd\} savecurrent=false}
C {lab_pin.sym} 100 -180 0 0 {name=l18 lab=RANGE}
C {gnd.sym} 100 -120 0 0 {name=l19 lab=GND}
C {vsource.sym} 200 -150 0 0 {name=Vmid value=\{mid*vdd\} savecurrent=false}
C {lab_pin.sym} 200 -180 0 0 {name=l20 lab=MID}
C {gnd.sym} 200 -120 0 0 {name=l21 lab=GND}
C {vsource.sym} 300 -150 0 0 {name=Vpd value=\{pd*vdd\} savecurrent=false}
C {lab_pin.sym} 300 -180 0 0 {name=l22 lab=PD}
C {gnd.sym} 300 -120 0 0 {name=l23 lab=GND}
T {reference centred on VCM} 40 -50 0 0 0.2 0.2 {}
C {vcvs.sym} 100 50 0 0 {name=Ecm value=1}
C {lab_pin.sym} 100 20 0 0 {name=l24 lab=CM}
C {gnd.sym} 100 80 0 0 {name=l25 lab=GND}
C {lab_pin.sym} 60 30 0 0 {name=l26 lab=VCM}
C {lab_pin.sym} 60 70 0 0 {name=l27 lab=GND}
C {vsource.sym} 200 50 0 0 {name=Vrefp value=0.15 savecurrent=false}
C {lab_pin.sym} 200 20 0 1 {name=l28 lab=REFP}
C {lab_pin.sym} 200 80 0 1 {name=l29 lab=CM}
C {vsource.sym} 300 50 0 0 {name=Vrefn value=0.15 savecurrent=false}
C {lab_pin.sym} 300 20 0 1 {name=l30 lab=CM}
C {lab_pin.sym} 300 80 0 1 {name=l31 lab=REFN}
T {differential drive around VCM, 200 ohm a side} 40 120 0 0 0.2 0.2 {}
C {vsource.sym} 100 200 0 0 {name=Vinp value="dc 0 ac 0.5" savecurrent=false}
C {lab_pin.sym} 100 170 0 0 {name=l32 lab=SRCP}
C {lab_pin.sym} 100 230 0 0 {name=l33 lab=CM}
C {vsource.sym} 200 200 0 0 {name=Vinn value="dc 0 ac 0.5 180" savecurrent=false}
C {lab_pin.sym} 200 170 0 0 {name=l34 lab=SRCN}
C {lab_pin.sym} 200 230 0 0 {name=l35 lab=CM}
C {res.sym} 300 200 0 0 {name=Rinp value=200 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l36 lab=SRCP}
C {lab_pin.sym} 300 230 0 1 {name=l37 lab=INP}
C {res.sym} 400 200 0 0 {name=Rinn value=200 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l38 lab=SRCN}
C {lab_pin.sym} 400 230 0 1 {name=l39 lab=INN}
T {ADC sampling capacitors, 0.5 pF a side} 820 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 850 -150 0 0 {name=Cloadp model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 850 -180 0 1 {name=l40 lab=OUTP}
C {gnd.sym} 850 -120 0 0 {name=l41 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 950 -150 0 0 {name=Cloadn model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 950 -180 0 1 {name=l42 lab=OUTN}
C {gnd.sym} 950 -120 0 0 {name=l43 lab=GND}
C {code_shown.sym} 0 320 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
"}
C {code_shown.sym} 400 320 0 0 {name=NGSPICE only_toplevel=true
value="
.param vdd=3.3 range40=0 mid=0 pd=0
.include build/netlist/gm_unit.spice
.include build/netlist/cm_load.spice
.include build/netlist/cap_bank.spice
.include build/netlist/range_driver.spice
.include build/netlist/tune_opamp.spice
.include build/netlist/rail_pass.spice
.include build/netlist/bias.spice
.include benches/guess.spice
.control
ac dec 40 100k 400meg
let gain = db((v(outp) - v(outn)) / (v(outp)[0] - v(outn)[0]))
meas ac fc_hz when gain=-3 fall=1
.endc
"}
