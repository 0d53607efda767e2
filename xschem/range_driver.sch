v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Range, setting and power-down decoder} 0 -720 0 0 0.4 0.4 {}
T {EN40 = RANGE and not PD, EN40B its complement, SEL10 = RANGE xnor MID, ENA = not PD, ENAB = PD} 0 -680 0 0 0.2 0.2 {}
T {Transmission-gate selects, so that no node is left without a conducting path in any state} 0 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l9001 lab=RANGE}
C {lab_pin.sym} 20 -330 0 1 {name=l9002 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l9003 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l9004 lab=RANGEB}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=MN1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l9005 lab=RANGE}
C {lab_pin.sym} 20 -190 0 1 {name=l9006 lab=RANGEB}
C {lab_pin.sym} 20 -160 0 1 {name=l9007 lab=VSS}
C {lab_pin.sym} 20 -130 0 1 {name=l9008 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l9009 lab=MID}
C {lab_pin.sym} 220 -330 0 1 {name=l9010 lab=VDD}
C {lab_pin.sym} 220 -300 0 1 {name=l9011 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l9012 lab=MIDB}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -160 0 0 {name=MN2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l9013 lab=MID}
C {lab_pin.sym} 220 -190 0 1 {name=l9014 lab=MIDB}
C {lab_pin.sym} 220 -160 0 1 {name=l9015 lab=VSS}
C {lab_pin.sym} 220 -130 0 1 {name=l9016 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP3 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l9017 lab=PD}
C {lab_pin.sym} 420 -330 0 1 {name=l9018 lab=VDD}
C {lab_pin.sym} 420 -300 0 1 {name=l9019 lab=VDD}
C {lab_pin.sym} 420 -270 0 1 {name=l9020 lab=PDB}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -160 0 0 {name=MN3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -160 0 0 {name=l9021 lab=PD}
C {lab_pin.sym} 420 -190 0 1 {name=l9022 lab=PDB}
C {lab_pin.sym} 420 -160 0 1 {name=l9023 lab=VSS}
C {lab_pin.sym} 420 -130 0 1 {name=l9024 lab=VSS}
T {input inverters, small gate load on the pins} 0 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MP4 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l9025 lab=RANGEB}
C {lab_pin.sym} 620 -330 0 1 {name=l9026 lab=VDD}
C {lab_pin.sym} 620 -300 0 1 {name=l9027 lab=VDD}
C {lab_pin.sym} 620 -270 0 1 {name=l9028 lab=RANGEI}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -160 0 0 {name=MN4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -160 0 0 {name=l9029 lab=RANGEB}
C {lab_pin.sym} 620 -190 0 1 {name=l9030 lab=RANGEI}
C {lab_pin.sym} 620 -160 0 1 {name=l9031 lab=VSS}
C {lab_pin.sym} 620 -130 0 1 {name=l9032 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MP5 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l9033 lab=MIDB}
C {lab_pin.sym} 820 -330 0 1 {name=l9034 lab=VDD}
C {lab_pin.sym} 820 -300 0 1 {name=l9035 lab=VDD}
C {lab_pin.sym} 820 -270 0 1 {name=l9036 lab=MIDI}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -160 0 0 {name=MN5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -160 0 0 {name=l9037 lab=MIDB}
C {lab_pin.sym} 820 -190 0 1 {name=l9038 lab=MIDI}
C {lab_pin.sym} 820 -160 0 1 {name=l9039 lab=VSS}
C {lab_pin.sym} 820 -130 0 1 {name=l9040 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MP6 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l9041 lab=PDB}
C {lab_pin.sym} 1020 -330 0 1 {name=l9042 lab=VDD}
C {lab_pin.sym} 1020 -300 0 1 {name=l9043 lab=VDD}
C {lab_pin.sym} 1020 -270 0 1 {name=l9044 lab=PDI}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -160 0 0 {name=MN6 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -160 0 0 {name=l9045 lab=PDB}
C {lab_pin.sym} 1020 -190 0 1 {name=l9046 lab=PDI}
C {lab_pin.sym} 1020 -160 0 1 {name=l9047 lab=VSS}
C {lab_pin.sym} 1020 -130 0 1 {name=l9048 lab=VSS}
T {second inverters, true polarity} 600 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MP7 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l9049 lab=PDI}
C {lab_pin.sym} 1220 -330 0 1 {name=l9050 lab=VDD}
C {lab_pin.sym} 1220 -300 0 1 {name=l9051 lab=VDD}
C {lab_pin.sym} 1220 -270 0 1 {name=l9052 lab=ENA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -160 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -160 0 0 {name=l9053 lab=PDI}
C {lab_pin.sym} 1220 -190 0 1 {name=l9054 lab=ENA}
C {lab_pin.sym} 1220 -160 0 1 {name=l9055 lab=VSS}
C {lab_pin.sym} 1220 -130 0 1 {name=l9056 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MP8 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l9057 lab=PDB}
C {lab_pin.sym} 1420 -330 0 1 {name=l9058 lab=VDD}
C {lab_pin.sym} 1420 -300 0 1 {name=l9059 lab=VDD}
C {lab_pin.sym} 1420 -270 0 1 {name=l9060 lab=ENAB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -160 0 0 {name=MN8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -160 0 0 {name=l9061 lab=PDB}
C {lab_pin.sym} 1420 -190 0 1 {name=l9062 lab=ENAB}
C {lab_pin.sym} 1420 -160 0 1 {name=l9063 lab=VSS}
C {lab_pin.sym} 1420 -130 0 1 {name=l9064 lab=VSS}
T {A-unit enables, also the power-down of the bias, op-amp and rail; sized as the EN40 driver} 1200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN9 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9065 lab=PDB}
C {lab_pin.sym} 20 170 0 1 {name=l9066 lab=RP}
C {lab_pin.sym} 20 200 0 1 {name=l9067 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l9068 lab=RANGEI}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 340 0 0 {name=MP9 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 340 0 0 {name=l9069 lab=PDI}
C {lab_pin.sym} 20 310 0 1 {name=l9070 lab=RANGEI}
C {lab_pin.sym} 20 340 0 1 {name=l9071 lab=VDD}
C {lab_pin.sym} 20 370 0 1 {name=l9072 lab=RP}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN10 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l9073 lab=PDI}
C {lab_pin.sym} 220 170 0 1 {name=l9074 lab=RP}
C {lab_pin.sym} 220 200 0 1 {name=l9075 lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=l9076 lab=VSS}
T {RANGE passed while powered up, VSS in power-down} 0 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 200 0 0 {name=MP11 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l9077 lab=RP}
C {lab_pin.sym} 420 170 0 1 {name=l9078 lab=VDD}
C {lab_pin.sym} 420 200 0 1 {name=l9079 lab=VDD}
C {lab_pin.sym} 420 230 0 1 {name=l9080 lab=RPB}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 340 0 0 {name=MN11 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 340 0 0 {name=l9081 lab=RP}
C {lab_pin.sym} 420 310 0 1 {name=l9082 lab=RPB}
C {lab_pin.sym} 420 340 0 1 {name=l9083 lab=VSS}
C {lab_pin.sym} 420 370 0 1 {name=l9084 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MP12 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l9085 lab=RPB}
C {lab_pin.sym} 620 170 0 1 {name=l9086 lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l9087 lab=VDD}
C {lab_pin.sym} 620 230 0 1 {name=l9088 lab=EN40}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 340 0 0 {name=MN12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 340 0 0 {name=l9089 lab=RPB}
C {lab_pin.sym} 620 310 0 1 {name=l9090 lab=EN40}
C {lab_pin.sym} 620 340 0 1 {name=l9091 lab=VSS}
C {lab_pin.sym} 620 370 0 1 {name=l9092 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MP13 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l9093 lab=RP}
C {lab_pin.sym} 820 170 0 1 {name=l9094 lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=l9095 lab=VDD}
C {lab_pin.sym} 820 230 0 1 {name=l9096 lab=EN40B}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 340 0 0 {name=MN13 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 340 0 0 {name=l9097 lab=RP}
C {lab_pin.sym} 820 310 0 1 {name=l9098 lab=EN40B}
C {lab_pin.sym} 820 340 0 1 {name=l9099 lab=VSS}
C {lab_pin.sym} 820 370 0 1 {name=l9100 lab=VSS}
T {B-unit enables: NMOS switches and trim shorts on EN40, PMOS switches and trim switches on EN40B} 400 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN14 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l9101 lab=MIDI}
C {lab_pin.sym} 20 570 0 1 {name=l9102 lab=XS}
C {lab_pin.sym} 20 600 0 1 {name=l9103 lab=VSS}
C {lab_pin.sym} 20 630 0 1 {name=l9104 lab=RANGEI}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 740 0 0 {name=MP14 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 740 0 0 {name=l9105 lab=MIDB}
C {lab_pin.sym} 20 710 0 1 {name=l9106 lab=RANGEI}
C {lab_pin.sym} 20 740 0 1 {name=l9107 lab=VDD}
C {lab_pin.sym} 20 770 0 1 {name=l9108 lab=XS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MN15 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l9109 lab=MIDB}
C {lab_pin.sym} 220 570 0 1 {name=l9110 lab=XS}
C {lab_pin.sym} 220 600 0 1 {name=l9111 lab=VSS}
C {lab_pin.sym} 220 630 0 1 {name=l9112 lab=RANGEB}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 740 0 0 {name=MP15 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 740 0 0 {name=l9113 lab=MIDI}
C {lab_pin.sym} 220 710 0 1 {name=l9114 lab=RANGEB}
C {lab_pin.sym} 220 740 0 1 {name=l9115 lab=VDD}
C {lab_pin.sym} 220 770 0 1 {name=l9116 lab=XS}
T {RANGE xnor MID, a select between RANGE and its complement} 0 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MP16 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l9117 lab=XS}
C {lab_pin.sym} 420 570 0 1 {name=l9118 lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l9119 lab=VDD}
C {lab_pin.sym} 420 630 0 1 {name=l9120 lab=XSB}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 740 0 0 {name=MN16 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 740 0 0 {name=l9121 lab=XS}
C {lab_pin.sym} 420 710 0 1 {name=l9122 lab=XSB}
C {lab_pin.sym} 420 740 0 1 {name=l9123 lab=VSS}
C {lab_pin.sym} 420 770 0 1 {name=l9124 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=MP17 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l9125 lab=XSB}
C {lab_pin.sym} 620 570 0 1 {name=l9126 lab=VDD}
C {lab_pin.sym} 620 600 0 1 {name=l9127 lab=VDD}
C {lab_pin.sym} 620 630 0 1 {name=l9128 lab=SEL10}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 740 0 0 {name=MN17 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 740 0 0 {name=l9129 lab=XSB}
C {lab_pin.sym} 620 710 0 1 {name=l9130 lab=SEL10}
C {lab_pin.sym} 620 740 0 1 {name=l9131 lab=VSS}
C {lab_pin.sym} 620 770 0 1 {name=l9132 lab=VSS}
T {bank switch driver, SEL10 high in the 10 MHz range and the 20 MHz low-noise setting} 400 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=MRMID1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l9133 lab=VDD}
C {lab_pin.sym} 20 970 0 1 {name=l9134 lab=MID}
C {lab_pin.sym} 20 1000 0 1 {name=l9135 lab=VSS}
C {lab_pin.sym} 20 1030 0 1 {name=l9136 lab=MID_D1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1140 0 0 {name=MRMID2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1140 0 0 {name=l9137 lab=VDD}
C {lab_pin.sym} 20 1110 0 1 {name=l9138 lab=MID_D1}
C {lab_pin.sym} 20 1140 0 1 {name=l9139 lab=VSS}
C {lab_pin.sym} 20 1170 0 1 {name=l9140 lab=MID_D2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=MRMID3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1280 0 0 {name=l9141 lab=VDD}
C {lab_pin.sym} 20 1250 0 1 {name=l9142 lab=MID_D2}
C {lab_pin.sym} 20 1280 0 1 {name=l9143 lab=VSS}
C {lab_pin.sym} 20 1310 0 1 {name=l9144 lab=MID_D3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1420 0 0 {name=MRMID4 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1420 0 0 {name=l9145 lab=VDD}
C {lab_pin.sym} 20 1390 0 1 {name=l9146 lab=MID_D3}
C {lab_pin.sym} 20 1420 0 1 {name=l9147 lab=VSS}
C {lab_pin.sym} 20 1450 0 1 {name=l9148 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=MRPD1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l9149 lab=VDD}
C {lab_pin.sym} 620 970 0 1 {name=l9150 lab=PD}
C {lab_pin.sym} 620 1000 0 1 {name=l9151 lab=VSS}
C {lab_pin.sym} 620 1030 0 1 {name=l9152 lab=PD_D1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1140 0 0 {name=MRPD2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1140 0 0 {name=l9153 lab=VDD}
C {lab_pin.sym} 620 1110 0 1 {name=l9154 lab=PD_D1}
C {lab_pin.sym} 620 1140 0 1 {name=l9155 lab=VSS}
C {lab_pin.sym} 620 1170 0 1 {name=l9156 lab=PD_D2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1280 0 0 {name=MRPD3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1280 0 0 {name=l9157 lab=VDD}
C {lab_pin.sym} 620 1250 0 1 {name=l9158 lab=PD_D2}
C {lab_pin.sym} 620 1280 0 1 {name=l9159 lab=VSS}
C {lab_pin.sym} 620 1310 0 1 {name=l9160 lab=PD_D3}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1420 0 0 {name=MRPD4 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1420 0 0 {name=l9161 lab=VDD}
C {lab_pin.sym} 620 1390 0 1 {name=l9162 lab=PD_D3}
C {lab_pin.sym} 620 1420 0 1 {name=l9163 lab=VSS}
C {lab_pin.sym} 620 1450 0 1 {name=l9164 lab=VSS}
T {pull-downs, four 0.3/40 in series: under 1 uA with the pin driven high at 3.6 V and 0 C} 0 1560 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=RANGE}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=MID}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=PD}
C {opin.sym} -300 -210 0 0 {name=p4 lab=ENA}
C {opin.sym} -300 -180 0 0 {name=p5 lab=ENAB}
C {opin.sym} -300 -150 0 0 {name=p6 lab=EN40}
C {opin.sym} -300 -120 0 0 {name=p7 lab=EN40B}
C {opin.sym} -300 -90 0 0 {name=p8 lab=SEL10}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=VSS}
