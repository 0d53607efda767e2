v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Range select driver} 0 -520 0 0 0.4 0.4 {}
T {RANGE high selects 40 MHz: EN40 high, EN40B and SEL10 low} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=RANGE}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=RANGEB}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=MN1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l5 lab=RANGE}
C {lab_pin.sym} 20 -190 0 1 {name=l6 lab=RANGEB}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=l8 lab=VSS}
T {input stage, small gate load on RANGE} -20 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -300 0 0 {name=MP2 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 230 -300 0 0 {name=l9 lab=RANGEB}
C {lab_pin.sym} 270 -330 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 270 -270 0 1 {name=l11 lab=RANGEI}
C {lab_pin.sym} 270 -300 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -160 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 230 -160 0 0 {name=l13 lab=RANGEB}
C {lab_pin.sym} 270 -190 0 1 {name=l14 lab=RANGEI}
C {lab_pin.sym} 270 -130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 270 -160 0 1 {name=l16 lab=VSS}
T {predriver for EN40B and SEL10} 230 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=MP3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l17 lab=RANGEB}
C {lab_pin.sym} 520 -330 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 520 -270 0 1 {name=l19 lab=EN40}
C {lab_pin.sym} 520 -300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -160 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -160 0 0 {name=l21 lab=RANGEB}
C {lab_pin.sym} 520 -190 0 1 {name=l22 lab=EN40}
C {lab_pin.sym} 520 -130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -160 0 1 {name=l24 lab=VSS}
T {B-unit NMOS switches and bank bleeders, edges near 5 ns} 480 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -300 0 0 {name=MP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 730 -300 0 0 {name=l25 lab=RANGEI}
C {lab_pin.sym} 770 -330 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 770 -270 0 1 {name=l27 lab=EN40B}
C {lab_pin.sym} 770 -300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 -160 0 0 {name=MN4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 730 -160 0 0 {name=l29 lab=RANGEI}
C {lab_pin.sym} 770 -190 0 1 {name=l30 lab=EN40B}
C {lab_pin.sym} 770 -130 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 770 -160 0 1 {name=l32 lab=VSS}
T {B-unit PMOS switches, edges near 5 ns} 730 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l33 lab=RANGEI}
C {lab_pin.sym} 1020 -330 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1020 -270 0 1 {name=l35 lab=SEL10}
C {lab_pin.sym} 1020 -300 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -160 0 0 {name=MN5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -160 0 0 {name=l37 lab=RANGEI}
C {lab_pin.sym} 1020 -190 0 1 {name=l38 lab=SEL10}
C {lab_pin.sym} 1020 -130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1020 -160 0 1 {name=l40 lab=VSS}
T {bank switches, edges near 5 ns} 980 -90 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=RANGE}
C {opin.sym} -300 -270 0 0 {name=p2 lab=EN40}
C {opin.sym} -300 -240 0 0 {name=p3 lab=EN40B}
C {opin.sym} -300 -210 0 0 {name=p4 lab=SEL10}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
