v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tuning op-amp} 0 -560 0 0 0.4 0.4 {}
T {Two-stage Miller, PMOS input pair. OUT rises when INP rises.} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=MPB l=4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {bias diode, IBIAS pin sinks 5 uA} 0 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -400 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 120 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 -370 0 1 {name=l4 lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MPT l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail 2.5 uA, one finger of the diode's two} 260 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 -400 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 320 -430 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 320 -400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -370 0 1 {name=l8 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -140 0 0 {name=MP1 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -140 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 200 -170 0 1 {name=l14 lab=TAIL}
C {lab_pin.sym} 200 -140 0 1 {name=l15 lab=TAIL}
C {lab_pin.sym} 200 -110 0 1 {name=l16 lab=X1}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -140 0 0 {name=MP2 l=8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {long undegenerated pair, 32 um2 against offset} 420 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 -140 0 0 {name=l17 lab=INP}
C {lab_pin.sym} 400 -170 0 1 {name=l18 lab=TAIL}
C {lab_pin.sym} 400 -140 0 1 {name=l19 lab=TAIL}
C {lab_pin.sym} 400 -110 0 1 {name=l20 lab=X2}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 40 0 0 {name=MN3 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 160 40 0 0 {name=l21 lab=X1}
C {lab_pin.sym} 200 10 0 1 {name=l22 lab=X1}
C {lab_pin.sym} 200 40 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 200 70 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 40 0 0 {name=MN4 l=16u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {long mirror: low gm, so little of its threshold mismatch reaches the input} 420 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 40 0 0 {name=l25 lab=X1}
C {lab_pin.sym} 400 10 0 1 {name=l26 lab=X2}
C {lab_pin.sym} 400 40 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 400 70 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CC model=cap_cmim w=40.8e-6 l=40.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l31 lab=X2}
C {lab_pin.sym} 600 30 0 0 {name=l32 lab=OUT}
T {Cc 2.5 pF, bottom plate on the low-impedance output} 740 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MP7 l=4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {second-stage load 10 uA} 940 -430 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -400 0 0 {name=l35 lab=IBIAS}
C {lab_pin.sym} 920 -430 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 920 -400 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 920 -370 0 1 {name=l38 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 40 0 0 {name=MN6 l=16u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {8 fingers of MN4 at 8 times its current, for zero systematic offset} 940 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 40 0 0 {name=l39 lab=X2}
C {lab_pin.sym} 920 10 0 1 {name=l40 lab=OUT}
C {lab_pin.sym} 920 40 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 920 70 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MUP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l9037 lab=ENA}
C {lab_pin.sym} 1220 -430 0 1 {name=l9038 lab=VDD}
C {lab_pin.sym} 1220 -400 0 1 {name=l9039 lab=VDD}
C {lab_pin.sym} 1220 -370 0 1 {name=l9040 lab=IBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -160 0 0 {name=MDX l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -160 0 0 {name=l9041 lab=ENAB}
C {lab_pin.sym} 1220 -190 0 1 {name=l9042 lab=X2}
C {lab_pin.sym} 1220 -160 0 1 {name=l9043 lab=VSS}
C {lab_pin.sym} 1220 -130 0 1 {name=l9044 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MDO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l9045 lab=ENAB}
C {lab_pin.sym} 1220 -30 0 1 {name=l9046 lab=OUT}
C {lab_pin.sym} 1220 0 0 1 {name=l9047 lab=VSS}
C {lab_pin.sym} 1220 30 0 1 {name=l9048 lab=VSS}
T {power-down: bias off, second stage and output held at VSS, which also turns the rail's gate driver off} 1200 -480 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -240 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -300 -180 0 0 {name=p5 lab=ENA}
C {ipin.sym} -300 -150 0 0 {name=p6 lab=ENAB}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=VSS}
