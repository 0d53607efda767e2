v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Nauta common-mode network at one node pair} 0 -420 0 0 0.4 0.4 {}
T {nc self-connected fingers per side give CM and DM conductance, nx cross-coupled fingers add CM and remove DM:
CM conductance (nc + nx), DM conductance (nc - nx), in units of G/8} 0 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -240 0 0 {name=MSW_P l=0.45u w=\{(nc+nx)*2u\} ng=\{nc+nx\} m=1 model=sg13_hv_pmos spiceprefix=X}
T {rail switch, 2 um per inverter finger as in gm_unit} 240 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -240 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 220 -270 0 1 {name=l2 lab=VDDI}
C {lab_pin.sym} 220 -210 0 1 {name=l3 lab=RAILP}
C {lab_pin.sym} 220 -240 0 1 {name=l4 lab=VDDI}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MPS_P l=0.8u w=\{nc*1.1u\} ng=\{nc\} m=1 model=sg13_hv_pmos spiceprefix=X}
T {self-connected, same finger as every inverter} 240 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=P}
C {lab_pin.sym} 220 -130 0 1 {name=l6 lab=RAILP}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=P}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=RAILP}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 40 0 0 {name=MNS_P l=0.8u w=\{nc*0.3u\} ng=\{nc\} m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 40 0 0 {name=l9 lab=P}
C {lab_pin.sym} 220 10 0 1 {name=l10 lab=P}
C {lab_pin.sym} 220 70 0 1 {name=l11 lab=RAILN}
C {lab_pin.sym} 220 40 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -100 0 0 {name=MPS_N l=0.8u w=\{nc*1.1u\} ng=\{nc\} m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l13 lab=N}
C {lab_pin.sym} 520 -130 0 1 {name=l14 lab=RAILP}
C {lab_pin.sym} 520 -70 0 1 {name=l15 lab=N}
C {lab_pin.sym} 520 -100 0 1 {name=l16 lab=RAILP}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 40 0 0 {name=MNS_N l=0.8u w=\{nc*0.3u\} ng=\{nc\} m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 40 0 0 {name=l17 lab=N}
C {lab_pin.sym} 520 10 0 1 {name=l18 lab=N}
C {lab_pin.sym} 520 70 0 1 {name=l19 lab=RAILN}
C {lab_pin.sym} 520 40 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=MPX_P l=0.8u w=\{nx*1.1u\} ng=\{nx\} m=1 model=sg13_hv_pmos spiceprefix=X}
T {cross-coupled, same finger as every inverter} 840 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -100 0 0 {name=l21 lab=N}
C {lab_pin.sym} 820 -130 0 1 {name=l22 lab=RAILP}
C {lab_pin.sym} 820 -70 0 1 {name=l23 lab=P}
C {lab_pin.sym} 820 -100 0 1 {name=l24 lab=RAILP}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 40 0 0 {name=MNX_P l=0.8u w=\{nx*0.3u\} ng=\{nx\} m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 40 0 0 {name=l25 lab=N}
C {lab_pin.sym} 820 10 0 1 {name=l26 lab=P}
C {lab_pin.sym} 820 70 0 1 {name=l27 lab=RAILN}
C {lab_pin.sym} 820 40 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -100 0 0 {name=MPX_N l=0.8u w=\{nx*1.1u\} ng=\{nx\} m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -100 0 0 {name=l29 lab=P}
C {lab_pin.sym} 1120 -130 0 1 {name=l30 lab=RAILP}
C {lab_pin.sym} 1120 -70 0 1 {name=l31 lab=N}
C {lab_pin.sym} 1120 -100 0 1 {name=l32 lab=RAILP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 40 0 0 {name=MNX_N l=0.8u w=\{nx*0.3u\} ng=\{nx\} m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 40 0 0 {name=l33 lab=P}
C {lab_pin.sym} 1120 10 0 1 {name=l34 lab=N}
C {lab_pin.sym} 1120 70 0 1 {name=l35 lab=RAILN}
C {lab_pin.sym} 1120 40 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 180 0 0 {name=MSW_N l=0.45u w=\{(nc+nx)*0.6u\} ng=\{nc+nx\} m=1 model=sg13_hv_nmos spiceprefix=X}
T {rail switch, gate at VDD level} 240 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 180 0 0 {name=l37 lab=EN}
C {lab_pin.sym} 220 150 0 1 {name=l38 lab=RAILN}
C {lab_pin.sym} 220 210 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 220 180 0 1 {name=l40 lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=P}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=N}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=EN}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=ENB}
C {ipin.sym} -200 -95 0 0 {name=p7 lab=VCM}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=VDDI}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 340 0 0 {name=MK_N l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keeper, holds RAILN at VDDI while gated, one rail-switch finger so it shares that row} 240 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 340 0 0 {name=l60 lab=EN}
C {lab_pin.sym} 220 310 0 1 {name=l61 lab=VDDI}
C {lab_pin.sym} 220 370 0 1 {name=l62 lab=RAILN}
C {lab_pin.sym} 220 340 0 1 {name=l63 lab=VDDI}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MK_P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper, holds RAILP at VCM while gated, so no junction on RAILP is forward-biased; one rail-switch finger} 240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 480 0 0 {name=l64 lab=ENB}
C {lab_pin.sym} 220 450 0 1 {name=l65 lab=RAILP}
C {lab_pin.sym} 220 510 0 1 {name=l66 lab=VCM}
C {lab_pin.sym} 220 480 0 1 {name=l67 lab=VSS}
