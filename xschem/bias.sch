v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias and VCM generator} 0 -560 0 0 0.4 0.4 {}
T {NMOS fingers carry 5 uA each, PMOS fingers 5 uA each; mirror devices 8 um long for matching (G moves 0.6% a sigma with 4 um), cascodes 4 um} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 0 0 0 {name=MNR l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {IREF diode; Vgs near 0.95 V matches the IOB drain at VCM} 0 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=IREF}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=IREF}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MNOB l=8u w=192u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
T {6 IREF out of OB, four replica units} 340 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=IREFM}
C {lab_pin.sym} 320 -30 0 1 {name=l6 lab=IOB}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 30 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 0 0 0 {name=MNOP l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {op-amp bias 5 uA} 540 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=IREFM}
C {lab_pin.sym} 520 -30 0 1 {name=l10 lab=IOPAMP}
C {lab_pin.sym} 520 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 520 30 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MNGD l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {gate-drive bias 5 uA, keeps 0.2 mA in the pass device} 740 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 0 0 0 {name=l13 lab=IREFM}
C {lab_pin.sym} 720 -30 0 1 {name=l14 lab=IGD}
C {lab_pin.sym} 720 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 720 30 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNA l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {one finger at 5 uA, the reference of the 24-finger OA copy; drain at PB, two PMOS Vsg below VDD, close to the IREF diode voltage} 940 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 0 0 0 {name=l17 lab=IREFM}
C {lab_pin.sym} 920 -30 0 1 {name=l18 lab=PB}
C {lab_pin.sym} 920 0 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 920 30 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MPA l=8u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {stacked one-finger PMOS diodes at 5 uA bias the OA source and its cascode; the cascodes sit in their own wells, because with their bulk at VDD MNA left saturation at 3.0 V and OA got 4% less current at ss_cold} 800 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -300 0 0 {name=l21 lab=PA}
C {lab_pin.sym} 920 -330 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 920 -300 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 920 -270 0 1 {name=l24 lab=PA}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -160 0 0 {name=MPA2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -160 0 0 {name=l45 lab=PB}
C {lab_pin.sym} 920 -190 0 1 {name=l46 lab=PA}
C {lab_pin.sym} 920 -160 0 1 {name=l47 lab=PA}
C {lab_pin.sym} 920 -130 0 1 {name=l48 lab=PB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MPOA l=8u w=384u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
T {6 IREF into OA} 1140 -330 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -300 0 0 {name=l25 lab=PA}
C {lab_pin.sym} 1120 -330 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1120 -300 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1120 -270 0 1 {name=l28 lab=PC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -160 0 0 {name=MPC l=4u w=192u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode holds the MPOA drain at PA; the uncascoded copy was 2% high with OA near 0.93 V} 1140 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -160 0 0 {name=l49 lab=PB}
C {lab_pin.sym} 1120 -190 0 1 {name=l50 lab=PC}
C {lab_pin.sym} 1120 -160 0 1 {name=l51 lab=PC}
C {lab_pin.sym} 1120 -130 0 1 {name=l52 lab=IOA}
T {VCM generator: a self-shorted two-finger inverter with its rail switches, on unless powered down; VCM carries only the gated units' keeper leakage, so a quarter of a unit holds it} 1300 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -400 0 0 {name=MSWP l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -400 0 0 {name=l29 lab=ENAB}
C {lab_pin.sym} 1420 -430 0 1 {name=l30 lab=VDDI}
C {lab_pin.sym} 1420 -400 0 1 {name=l31 lab=VDDI}
C {lab_pin.sym} 1420 -370 0 1 {name=l32 lab=RAILP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -260 0 0 {name=MPV l=0.8u w=2.2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {same L and finger widths as a unit inverter, so VCM is the cells' trip point} 1440 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -260 0 0 {name=l33 lab=VCM}
C {lab_pin.sym} 1420 -290 0 1 {name=l34 lab=RAILP}
C {lab_pin.sym} 1420 -260 0 1 {name=l35 lab=RAILP}
C {lab_pin.sym} 1420 -230 0 1 {name=l36 lab=VCM}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -120 0 0 {name=MNV l=0.8u w=0.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -120 0 0 {name=l37 lab=VCM}
C {lab_pin.sym} 1420 -150 0 1 {name=l38 lab=VCM}
C {lab_pin.sym} 1420 -120 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1420 -90 0 1 {name=l40 lab=RAILN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 20 0 0 {name=MSWN l=0.45u w=1.2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 20 0 0 {name=l41 lab=ENA}
C {lab_pin.sym} 1420 -10 0 1 {name=l42 lab=RAILN}
C {lab_pin.sym} 1420 20 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1420 50 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 300 0 0 {name=MGP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 300 0 0 {name=l9001 lab=ENA}
C {lab_pin.sym} 120 270 0 1 {name=l9002 lab=IREF}
C {lab_pin.sym} 120 300 0 1 {name=l9003 lab=VSS}
C {lab_pin.sym} 120 330 0 1 {name=l9004 lab=IREFM}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MGD l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l9005 lab=ENAB}
C {lab_pin.sym} 320 270 0 1 {name=l9006 lab=IREFM}
C {lab_pin.sym} 320 300 0 1 {name=l9007 lab=VSS}
C {lab_pin.sym} 320 330 0 1 {name=l9008 lab=VSS}
T {power-down: the mirrors' gate line is cut from the IREF diode and grounded, so IREF keeps its 20 uA path into MNR} 0 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 300 0 0 {name=MUA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l9009 lab=ENA}
C {lab_pin.sym} 520 270 0 1 {name=l9010 lab=VDD}
C {lab_pin.sym} 520 300 0 1 {name=l9011 lab=VDD}
C {lab_pin.sym} 520 330 0 1 {name=l9012 lab=PA}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=MUB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l9013 lab=ENA}
C {lab_pin.sym} 720 270 0 1 {name=l9014 lab=VDD}
C {lab_pin.sym} 720 300 0 1 {name=l9015 lab=VDD}
C {lab_pin.sym} 720 330 0 1 {name=l9016 lab=PB}
T {power-down: PMOS mirror and cascode gates to VDD} 500 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=MOA l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l9017 lab=ENAB}
C {lab_pin.sym} 920 270 0 1 {name=l9018 lab=IOA}
C {lab_pin.sym} 920 300 0 1 {name=l9019 lab=VSS}
C {lab_pin.sym} 920 330 0 1 {name=l9020 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=MOB l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 300 0 0 {name=l9021 lab=ENAB}
C {lab_pin.sym} 1120 270 0 1 {name=l9022 lab=IOB}
C {lab_pin.sym} 1120 300 0 1 {name=l9023 lab=VSS}
C {lab_pin.sym} 1120 330 0 1 {name=l9024 lab=VSS}
T {power-down: replica outputs held at VSS, where nothing else holds them} 900 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 160 0 0 {name=MKN l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 160 0 0 {name=l9025 lab=ENA}
C {lab_pin.sym} 1420 130 0 1 {name=l9026 lab=VDDI}
C {lab_pin.sym} 1420 160 0 1 {name=l9027 lab=VDDI}
C {lab_pin.sym} 1420 190 0 1 {name=l9028 lab=RAILN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MKP l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l9029 lab=ENAB}
C {lab_pin.sym} 1420 270 0 1 {name=l9030 lab=RAILP}
C {lab_pin.sym} 1420 300 0 1 {name=l9031 lab=VSS}
C {lab_pin.sym} 1420 330 0 1 {name=l9032 lab=VCM}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 440 0 0 {name=MVD l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 440 0 0 {name=l9033 lab=ENAB}
C {lab_pin.sym} 1420 410 0 1 {name=l9034 lab=VCM}
C {lab_pin.sym} 1420 440 0 1 {name=l9035 lab=VSS}
C {lab_pin.sym} 1420 470 0 1 {name=l9036 lab=VSS}
T {power-down: keepers as in a unit, and VCM held at VSS} 1440 510 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=IREF}
C {opin.sym} -300 -270 0 0 {name=p2 lab=VCM}
C {opin.sym} -300 -240 0 0 {name=p3 lab=IOA}
C {opin.sym} -300 -210 0 0 {name=p4 lab=IOB}
C {opin.sym} -300 -180 0 0 {name=p5 lab=IOPAMP}
C {opin.sym} -300 -150 0 0 {name=p6 lab=IGD}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=ENA}
C {ipin.sym} -300 -90 0 0 {name=p8 lab=ENAB}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=VDDI}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p11 lab=VSS}
