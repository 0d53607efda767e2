v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Nauta transconductor unit} 0 -420 0 0 0.4 0.4 {}
T {nf fingers per inverter set gm at fixed current density; 8 fingers give G = 200 uS at VDDI = 1.84 V (tt)} 0 -380 0 0 0.2 0.2 {}
T {Each inverter inverts: OUTP = -gm INP, OUTN = -gm INN} 0 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -240 0 0 {name=MSW_P l=0.45u w=\{nf*2u\} ng=\{nf\} m=1 model=sg13_hv_pmos spiceprefix=X}
T {rail switch, 2 um per finger keeps the drop under 1% of VDDI at peak current} 240 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -240 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 220 -270 0 1 {name=l2 lab=VDDI}
C {lab_pin.sym} 220 -210 0 1 {name=l3 lab=RAILP}
C {lab_pin.sym} 220 -240 0 1 {name=l4 lab=VDDI}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MP_P l=0.8u w=\{nf*1.1u\} ng=\{nf\} m=1 model=sg13_hv_pmos spiceprefix=X}
T {1.1/0.3 width ratio centres the trip point; L 0.8 um for flicker noise and matching} 240 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 220 -130 0 1 {name=l6 lab=RAILP}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=OUTP}
C {lab_pin.sym} 220 -100 0 1 {name=l8 lab=RAILP}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 40 0 0 {name=MN_P l=0.8u w=\{nf*0.3u\} ng=\{nf\} m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.3 um fingers, the smallest hv width, keep gate load low} 240 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 40 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 220 10 0 1 {name=l10 lab=OUTP}
C {lab_pin.sym} 220 70 0 1 {name=l11 lab=RAILN}
C {lab_pin.sym} 220 40 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=MP_N l=0.8u w=\{nf*1.1u\} ng=\{nf\} m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -100 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 720 -130 0 1 {name=l14 lab=RAILP}
C {lab_pin.sym} 720 -70 0 1 {name=l15 lab=OUTN}
C {lab_pin.sym} 720 -100 0 1 {name=l16 lab=RAILP}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 40 0 0 {name=MN_N l=0.8u w=\{nf*0.3u\} ng=\{nf\} m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 40 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 720 10 0 1 {name=l18 lab=OUTN}
C {lab_pin.sym} 720 70 0 1 {name=l19 lab=RAILN}
C {lab_pin.sym} 720 40 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 180 0 0 {name=MSW_N l=0.45u w=\{nf*0.6u\} ng=\{nf\} m=1 model=sg13_hv_nmos spiceprefix=X}
T {rail switch, gate at VDD level} 240 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 180 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 220 150 0 1 {name=l22 lab=RAILN}
C {lab_pin.sym} 220 210 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 180 0 1 {name=l24 lab=VSS}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=INN}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=EN}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=ENB}
C {ipin.sym} -200 -35 0 0 {name=p9 lab=VCM}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=VDDI}
C {iopin.sym} -200 10 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 340 0 0 {name=MK_N l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {keeper, holds RAILN at VDDI while gated, one rail-switch finger so it shares that row} 240 310 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 340 0 0 {name=l40 lab=EN}
C {lab_pin.sym} 220 310 0 1 {name=l41 lab=VDDI}
C {lab_pin.sym} 220 370 0 1 {name=l42 lab=RAILN}
C {lab_pin.sym} 220 340 0 1 {name=l43 lab=VDDI}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MK_P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {keeper, holds RAILP at VCM while gated, so no junction on RAILP is forward-biased; one rail-switch finger} 240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 480 0 0 {name=l44 lab=ENB}
C {lab_pin.sym} 220 450 0 1 {name=l45 lab=RAILP}
C {lab_pin.sym} 220 510 0 1 {name=l46 lab=VCM}
C {lab_pin.sym} 220 480 0 1 {name=l47 lab=VSS}
