v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switchable integrating capacitor pair} 0 -520 0 0 0.4 0.4 {}
T {Fixed cap from each node to VSS, plus a switched cap whose bottom plate is grounded by MS when SEL10 is high.
The top plate c0 sits on the signal node so the bottom-plate parasitic stays on the switched plate.} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=CF_P model=cap_cmim w=\{wf\} l=\{lf\} m=1 spiceprefix=X}
T {fixed part, wf x lf at 1.5 fF/um2} 140 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -330 0 1 {name=l1 lab=P}
C {lab_pin.sym} 100 -270 0 1 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 -300 0 0 {name=CS_P model=cap_cmim w=\{ws\} l=\{ls\} m=1 spiceprefix=X}
T {switched part, ws x ls, doubles the node total in the 10 MHz range} 440 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -330 0 1 {name=l3 lab=P}
C {lab_pin.sym} 400 -270 0 1 {name=l4 lab=PLP}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -140 0 0 {name=MS_P l=0.45u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {64 um, twice the width that held 0.5 degrees at 10 MHz, for the 20 MHz low-noise setting, where the high-Q Q stays within 0.5% of the 10 MHz setting's at every corner} 440 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -140 0 0 {name=l5 lab=SEL10}
C {lab_pin.sym} 420 -170 0 1 {name=l6 lab=PLP}
C {lab_pin.sym} 420 -110 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 -140 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MB1_P l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {bleeder, always on: ten 0.3/10 in series give about 1 Mohm. Gated bleeders left nine floating nodes per side in the 10 MHz range, which stopped the DC operating point.} 140 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 0 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 120 -30 0 1 {name=l10 lab=PLP}
C {lab_pin.sym} 120 30 0 1 {name=l11 lab=P_B1}
C {lab_pin.sym} 120 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MB2_P l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 120 70 0 1 {name=l14 lab=P_B1}
C {lab_pin.sym} 120 130 0 1 {name=l15 lab=P_B2}
C {lab_pin.sym} 120 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 200 0 0 {name=MB3_P l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 120 170 0 1 {name=l18 lab=P_B2}
C {lab_pin.sym} 120 230 0 1 {name=l19 lab=P_B3}
C {lab_pin.sym} 120 200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MB4_P l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 300 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 120 270 0 1 {name=l22 lab=P_B3}
C {lab_pin.sym} 120 330 0 1 {name=l23 lab=P_B4}
C {lab_pin.sym} 120 300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 400 0 0 {name=MB5_P l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 400 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 120 370 0 1 {name=l26 lab=P_B4}
C {lab_pin.sym} 120 430 0 1 {name=l27 lab=P_B5}
C {lab_pin.sym} 120 400 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 500 0 0 {name=MB6_P l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 500 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 120 470 0 1 {name=l30 lab=P_B5}
C {lab_pin.sym} 120 530 0 1 {name=l31 lab=P_B6}
C {lab_pin.sym} 120 500 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=MB7_P l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 600 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 120 570 0 1 {name=l34 lab=P_B6}
C {lab_pin.sym} 120 630 0 1 {name=l35 lab=P_B7}
C {lab_pin.sym} 120 600 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 700 0 0 {name=MB8_P l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 700 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 120 670 0 1 {name=l38 lab=P_B7}
C {lab_pin.sym} 120 730 0 1 {name=l39 lab=P_B8}
C {lab_pin.sym} 120 700 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 800 0 0 {name=MB9_P l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 800 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 120 770 0 1 {name=l42 lab=P_B8}
C {lab_pin.sym} 120 830 0 1 {name=l43 lab=P_B9}
C {lab_pin.sym} 120 800 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 900 0 0 {name=MB10_P l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 900 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 120 870 0 1 {name=l46 lab=P_B9}
C {lab_pin.sym} 120 930 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 120 900 0 1 {name=l48 lab=VSS}
T {N side, same sizes as P} 1000 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=CF_N model=cap_cmim w=\{wf\} l=\{lf\} m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -330 0 1 {name=l49 lab=N}
C {lab_pin.sym} 1000 -270 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=CS_N model=cap_cmim w=\{ws\} l=\{ls\} m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l51 lab=N}
C {lab_pin.sym} 1300 -270 0 1 {name=l52 lab=PLN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -140 0 0 {name=MS_N l=0.45u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -140 0 0 {name=l53 lab=SEL10}
C {lab_pin.sym} 1320 -170 0 1 {name=l54 lab=PLN}
C {lab_pin.sym} 1320 -110 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1320 -140 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MB1_N l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1020 -30 0 1 {name=l58 lab=PLN}
C {lab_pin.sym} 1020 30 0 1 {name=l59 lab=N_B1}
C {lab_pin.sym} 1020 0 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MB2_N l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1020 70 0 1 {name=l62 lab=N_B1}
C {lab_pin.sym} 1020 130 0 1 {name=l63 lab=N_B2}
C {lab_pin.sym} 1020 100 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MB3_N l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1020 170 0 1 {name=l66 lab=N_B2}
C {lab_pin.sym} 1020 230 0 1 {name=l67 lab=N_B3}
C {lab_pin.sym} 1020 200 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MB4_N l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1020 270 0 1 {name=l70 lab=N_B3}
C {lab_pin.sym} 1020 330 0 1 {name=l71 lab=N_B4}
C {lab_pin.sym} 1020 300 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=MB5_N l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1020 370 0 1 {name=l74 lab=N_B4}
C {lab_pin.sym} 1020 430 0 1 {name=l75 lab=N_B5}
C {lab_pin.sym} 1020 400 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=MB6_N l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 500 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1020 470 0 1 {name=l78 lab=N_B5}
C {lab_pin.sym} 1020 530 0 1 {name=l79 lab=N_B6}
C {lab_pin.sym} 1020 500 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MB7_N l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1020 570 0 1 {name=l82 lab=N_B6}
C {lab_pin.sym} 1020 630 0 1 {name=l83 lab=N_B7}
C {lab_pin.sym} 1020 600 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 700 0 0 {name=MB8_N l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 700 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1020 670 0 1 {name=l86 lab=N_B7}
C {lab_pin.sym} 1020 730 0 1 {name=l87 lab=N_B8}
C {lab_pin.sym} 1020 700 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 800 0 0 {name=MB9_N l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1020 770 0 1 {name=l90 lab=N_B8}
C {lab_pin.sym} 1020 830 0 1 {name=l91 lab=N_B9}
C {lab_pin.sym} 1020 800 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=MB10_N l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1020 870 0 1 {name=l94 lab=N_B9}
C {lab_pin.sym} 1020 930 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 900 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 -300 0 0 {name=CT_P model=cap_cmim w=\{wt\} l=\{lt\} m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 1 {name=l9001 lab=P}
C {lab_pin.sym} 1600 -270 0 1 {name=l9002 lab=PTP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -140 0 0 {name=MTI_P l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -140 0 0 {name=l9003 lab=EN40B}
C {lab_pin.sym} 1620 -170 0 1 {name=l9004 lab=PTP}
C {lab_pin.sym} 1620 -140 0 1 {name=l9005 lab=VSS}
C {lab_pin.sym} 1620 -110 0 1 {name=l9006 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MTO_P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l9007 lab=EN40}
C {lab_pin.sym} 1620 -30 0 1 {name=l9008 lab=PTP}
C {lab_pin.sym} 1620 0 0 1 {name=l9009 lab=VSS}
C {lab_pin.sym} 1620 30 0 1 {name=l9010 lab=P}
C {sg13g2_pr/cap_cmim.sym} 2000 -300 0 0 {name=CT_N model=cap_cmim w=\{wt\} l=\{lt\} m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 1 {name=l9011 lab=N}
C {lab_pin.sym} 2000 -270 0 1 {name=l9012 lab=PTN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -140 0 0 {name=MTI_N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -140 0 0 {name=l9013 lab=EN40B}
C {lab_pin.sym} 2020 -170 0 1 {name=l9014 lab=PTN}
C {lab_pin.sym} 2020 -140 0 1 {name=l9015 lab=VSS}
C {lab_pin.sym} 2020 -110 0 1 {name=l9016 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MTO_N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l9017 lab=EN40}
C {lab_pin.sym} 2020 -30 0 1 {name=l9018 lab=PTN}
C {lab_pin.sym} 2020 0 0 1 {name=l9019 lab=VSS}
C {lab_pin.sym} 2020 30 0 1 {name=l9020 lab=N}
T {trim cap, in while the B units are gated (EN40B high), worth the input capacitance that gating takes off the node} 1600 -420 0 0 0.2 0.2 {}
T {MTO shorts the trim cap while the B units are on, so its plate never floats} 1600 70 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=SEL10}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=EN40}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=EN40B}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=P}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=N}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VSS}
