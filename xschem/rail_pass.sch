v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rail pass device and gate driver} 0 -560 0 0 0.4 0.4 {}
T {CTRL sets the driver current, the pass device carries 40 times that current into VDDI} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=MDI l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {gate-drive diode, 2 fingers of the pass finger, holds the pass gate to VDD} 0 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -400 0 0 {name=l1 lab=IGD}
C {lab_pin.sym} 120 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -370 0 1 {name=l4 lab=IGD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MPASS l=1u w=800u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pass device, mirror ratio 40; saturated with 0.5 V to spare at 1.5 mA, ss, 3.0 V, 85 C} 360 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -400 0 0 {name=l5 lab=IGD}
C {lab_pin.sym} 420 -430 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 420 -400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 -370 0 1 {name=l8 lab=VDDI}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -200 0 0 {name=MD l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {driver, wide so that its current is set by the degeneration} 140 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -200 0 0 {name=l9 lab=CTRL}
C {lab_pin.sym} 120 -230 0 1 {name=l10 lab=IGD}
C {lab_pin.sym} 120 -200 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 -170 0 1 {name=l12 lab=SD}
C {sg13g2_pr/rhigh.sym} 120 -60 0 0 {name=RDEG w=1e-6 l=18e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {25 k limits the driver to about 80 uA at 3.0 V, so the pass current stays below 3.5 mA at start-up} 160 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -90 0 0 {name=l13 lab=SD}
C {lab_pin.sym} 120 -30 0 0 {name=l14 lab=VSS}
T {rail decoupling, 3 x 7.1 pF, sized by the 2f ripple at ff_cold: 0.19% of VDDI at worst (10 MHz range) against the 0.2% budget} 600 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -60 0 0 {name=CD1 model=cap_cmim w=69e-6 l=69e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -90 0 0 {name=l22 lab=VDDI}
C {lab_pin.sym} 600 -30 0 0 {name=l23 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 -60 0 0 {name=CD2 model=cap_cmim w=69e-6 l=69e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -90 0 0 {name=l24 lab=VDDI}
C {lab_pin.sym} 700 -30 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -60 0 0 {name=CD3 model=cap_cmim w=69e-6 l=69e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -90 0 0 {name=l26 lab=VDDI}
C {lab_pin.sym} 800 -30 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MUG l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l9049 lab=ENA}
C {lab_pin.sym} 420 -230 0 1 {name=l9050 lab=VDD}
C {lab_pin.sym} 420 -200 0 1 {name=l9051 lab=VDD}
C {lab_pin.sym} 420 -170 0 1 {name=l9052 lab=IGD}
T {power-down: pass gate to VDD} 440 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MDR l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9053 lab=ENAB}
C {lab_pin.sym} 420 -30 0 1 {name=l9054 lab=VDDI}
C {lab_pin.sym} 420 0 0 1 {name=l9055 lab=VSS}
C {lab_pin.sym} 420 30 0 1 {name=l9056 lab=VSS}
T {power-down: rail held at VSS; discharges the rail decoupling in about 0.1 us} 440 -30 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=CTRL}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=IGD}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=ENA}
C {ipin.sym} -300 -210 0 0 {name=p4 lab=ENAB}
C {opin.sym} -300 -180 0 0 {name=p5 lab=VDDI}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VSS}
