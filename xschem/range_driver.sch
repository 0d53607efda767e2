v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Range, setting and power-down decoder} 0 -720 0 0 0.4 0.4 {}
T {EN40 = RANGE and not PD, EN40B its complement, SEL10 = RANGE xnor MID, ENA = not PD, ENAB = PD} 0 -680 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP6 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l9009 lab=MID}
C {lab_pin.sym} 220 -330 0 1 {name=l9010 lab=VDD}
C {lab_pin.sym} 220 -300 0 1 {name=l9011 lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l9012 lab=MIDB}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -160 0 0 {name=MN6 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -160 0 0 {name=l9013 lab=MID}
C {lab_pin.sym} 220 -190 0 1 {name=l9014 lab=MIDB}
C {lab_pin.sym} 220 -160 0 1 {name=l9015 lab=VSS}
C {lab_pin.sym} 220 -130 0 1 {name=l9016 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP7 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -300 0 0 {name=l9017 lab=PD}
C {lab_pin.sym} 420 -330 0 1 {name=l9018 lab=VDD}
C {lab_pin.sym} 420 -300 0 1 {name=l9019 lab=VDD}
C {lab_pin.sym} 420 -270 0 1 {name=l9020 lab=PDB}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -160 0 0 {name=MN7 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -160 0 0 {name=l9021 lab=PD}
C {lab_pin.sym} 420 -190 0 1 {name=l9022 lab=PDB}
C {lab_pin.sym} 420 -160 0 1 {name=l9023 lab=VSS}
C {lab_pin.sym} 420 -130 0 1 {name=l9024 lab=VSS}
T {input inverters, small gate load on the pins} 0 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MP2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l9025 lab=RANGEB}
C {lab_pin.sym} 620 -330 0 1 {name=l9026 lab=VDD}
C {lab_pin.sym} 620 -300 0 1 {name=l9027 lab=VDD}
C {lab_pin.sym} 620 -270 0 1 {name=l9028 lab=RANGEI}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -160 0 0 {name=MN2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -160 0 0 {name=l9029 lab=RANGEB}
C {lab_pin.sym} 620 -190 0 1 {name=l9030 lab=RANGEI}
C {lab_pin.sym} 620 -160 0 1 {name=l9031 lab=VSS}
C {lab_pin.sym} 620 -130 0 1 {name=l9032 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MP8 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l9033 lab=MIDB}
C {lab_pin.sym} 820 -330 0 1 {name=l9034 lab=VDD}
C {lab_pin.sym} 820 -300 0 1 {name=l9035 lab=VDD}
C {lab_pin.sym} 820 -270 0 1 {name=l9036 lab=MIDI}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -160 0 0 {name=MN8 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -160 0 0 {name=l9037 lab=MIDB}
C {lab_pin.sym} 820 -190 0 1 {name=l9038 lab=MIDI}
C {lab_pin.sym} 820 -160 0 1 {name=l9039 lab=VSS}
C {lab_pin.sym} 820 -130 0 1 {name=l9040 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MP9 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -300 0 0 {name=l9041 lab=PDB}
C {lab_pin.sym} 1020 -330 0 1 {name=l9042 lab=VDD}
C {lab_pin.sym} 1020 -300 0 1 {name=l9043 lab=VDD}
C {lab_pin.sym} 1020 -270 0 1 {name=l9044 lab=PDI}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -160 0 0 {name=MN9 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -160 0 0 {name=l9045 lab=PDB}
C {lab_pin.sym} 1020 -190 0 1 {name=l9046 lab=PDI}
C {lab_pin.sym} 1020 -160 0 1 {name=l9047 lab=VSS}
C {lab_pin.sym} 1020 -130 0 1 {name=l9048 lab=VSS}
T {second inverters, true polarity for the gates below} 600 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MP10 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l9049 lab=PDI}
C {lab_pin.sym} 1220 -330 0 1 {name=l9050 lab=VDD}
C {lab_pin.sym} 1220 -300 0 1 {name=l9051 lab=VDD}
C {lab_pin.sym} 1220 -270 0 1 {name=l9052 lab=ENA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -160 0 0 {name=MN10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -160 0 0 {name=l9053 lab=PDI}
C {lab_pin.sym} 1220 -190 0 1 {name=l9054 lab=ENA}
C {lab_pin.sym} 1220 -160 0 1 {name=l9055 lab=VSS}
C {lab_pin.sym} 1220 -130 0 1 {name=l9056 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MP11 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l9057 lab=PDB}
C {lab_pin.sym} 1420 -330 0 1 {name=l9058 lab=VDD}
C {lab_pin.sym} 1420 -300 0 1 {name=l9059 lab=VDD}
C {lab_pin.sym} 1420 -270 0 1 {name=l9060 lab=ENAB}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -160 0 0 {name=MN11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -160 0 0 {name=l9061 lab=PDB}
C {lab_pin.sym} 1420 -190 0 1 {name=l9062 lab=ENAB}
C {lab_pin.sym} 1420 -160 0 1 {name=l9063 lab=VSS}
C {lab_pin.sym} 1420 -130 0 1 {name=l9064 lab=VSS}
T {A-unit enables, also the power-down of the bias, op-amp and rail; edges near 5 ns} 1200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=MP3A l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l9065 lab=RANGEB}
C {lab_pin.sym} 20 170 0 1 {name=l9066 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l9067 lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=l9068 lab=EN40M}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 340 0 0 {name=MP3B l=0.45u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 340 0 0 {name=l9069 lab=PDI}
C {lab_pin.sym} 20 310 0 1 {name=l9070 lab=EN40M}
C {lab_pin.sym} 20 340 0 1 {name=l9071 lab=VDD}
C {lab_pin.sym} 20 370 0 1 {name=l9072 lab=EN40}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN3A l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l9073 lab=RANGEB}
C {lab_pin.sym} 220 170 0 1 {name=l9074 lab=EN40}
C {lab_pin.sym} 220 200 0 1 {name=l9075 lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=l9076 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 340 0 0 {name=MN3B l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 340 0 0 {name=l9077 lab=PDI}
C {lab_pin.sym} 220 310 0 1 {name=l9078 lab=EN40}
C {lab_pin.sym} 220 340 0 1 {name=l9079 lab=VSS}
C {lab_pin.sym} 220 370 0 1 {name=l9080 lab=VSS}
T {EN40 driver, a NOR with its PMOS pair twice the inverter width; B-unit NMOS switches and trim switches} 0 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=MP4A l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l9081 lab=RANGEI}
C {lab_pin.sym} 620 170 0 1 {name=l9082 lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l9083 lab=VDD}
C {lab_pin.sym} 620 230 0 1 {name=l9084 lab=EN40B}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 200 0 0 {name=MP4B l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l9085 lab=PDB}
C {lab_pin.sym} 820 170 0 1 {name=l9086 lab=VDD}
C {lab_pin.sym} 820 200 0 1 {name=l9087 lab=VDD}
C {lab_pin.sym} 820 230 0 1 {name=l9088 lab=EN40B}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 340 0 0 {name=MN4A l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 340 0 0 {name=l9089 lab=RANGEI}
C {lab_pin.sym} 620 310 0 1 {name=l9090 lab=EN40B}
C {lab_pin.sym} 620 340 0 1 {name=l9091 lab=VSS}
C {lab_pin.sym} 620 370 0 1 {name=l9092 lab=EN40BM}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 480 0 0 {name=MN4B l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 480 0 0 {name=l9093 lab=PDB}
C {lab_pin.sym} 620 450 0 1 {name=l9094 lab=EN40BM}
C {lab_pin.sym} 620 480 0 1 {name=l9095 lab=VSS}
C {lab_pin.sym} 620 510 0 1 {name=l9096 lab=VSS}
T {EN40B driver, a NAND; B-unit PMOS switches and trim switches} 600 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MP12A l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l9097 lab=RANGEI}
C {lab_pin.sym} 20 670 0 1 {name=l9098 lab=VDD}
C {lab_pin.sym} 20 700 0 1 {name=l9099 lab=VDD}
C {lab_pin.sym} 20 730 0 1 {name=l9100 lab=XM}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 700 0 0 {name=MP12B l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l9101 lab=MIDI}
C {lab_pin.sym} 220 670 0 1 {name=l9102 lab=VDD}
C {lab_pin.sym} 220 700 0 1 {name=l9103 lab=VDD}
C {lab_pin.sym} 220 730 0 1 {name=l9104 lab=XM}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=MP12C l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 840 0 0 {name=l9105 lab=RANGEB}
C {lab_pin.sym} 20 810 0 1 {name=l9106 lab=XM}
C {lab_pin.sym} 20 840 0 1 {name=l9107 lab=VDD}
C {lab_pin.sym} 20 870 0 1 {name=l9108 lab=XOR}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 840 0 0 {name=MP12D l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 840 0 0 {name=l9109 lab=MIDB}
C {lab_pin.sym} 220 810 0 1 {name=l9110 lab=XM}
C {lab_pin.sym} 220 840 0 1 {name=l9111 lab=VDD}
C {lab_pin.sym} 220 870 0 1 {name=l9112 lab=XOR}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=MN12A l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l9113 lab=RANGEI}
C {lab_pin.sym} 420 670 0 1 {name=l9114 lab=XOR}
C {lab_pin.sym} 420 700 0 1 {name=l9115 lab=VSS}
C {lab_pin.sym} 420 730 0 1 {name=l9116 lab=XA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 840 0 0 {name=MN12B l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 840 0 0 {name=l9117 lab=MIDI}
C {lab_pin.sym} 420 810 0 1 {name=l9118 lab=XA}
C {lab_pin.sym} 420 840 0 1 {name=l9119 lab=VSS}
C {lab_pin.sym} 420 870 0 1 {name=l9120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=MN12C l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l9121 lab=RANGEB}
C {lab_pin.sym} 620 670 0 1 {name=l9122 lab=XOR}
C {lab_pin.sym} 620 700 0 1 {name=l9123 lab=VSS}
C {lab_pin.sym} 620 730 0 1 {name=l9124 lab=XB}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 840 0 0 {name=MN12D l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 840 0 0 {name=l9125 lab=MIDB}
C {lab_pin.sym} 620 810 0 1 {name=l9126 lab=XB}
C {lab_pin.sym} 620 840 0 1 {name=l9127 lab=VSS}
C {lab_pin.sym} 620 870 0 1 {name=l9128 lab=VSS}
T {RANGE xor MID, an and-or-invert gate} 0 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 700 0 0 {name=MP5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 700 0 0 {name=l9129 lab=XOR}
C {lab_pin.sym} 1020 670 0 1 {name=l9130 lab=VDD}
C {lab_pin.sym} 1020 700 0 1 {name=l9131 lab=VDD}
C {lab_pin.sym} 1020 730 0 1 {name=l9132 lab=SEL10}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 840 0 0 {name=MN5 l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 840 0 0 {name=l9133 lab=XOR}
C {lab_pin.sym} 1020 810 0 1 {name=l9134 lab=SEL10}
C {lab_pin.sym} 1020 840 0 1 {name=l9135 lab=VSS}
C {lab_pin.sym} 1020 870 0 1 {name=l9136 lab=VSS}
T {bank switch driver, SEL10 high in the 10 MHz range and the 20 MHz low-noise setting} 1000 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MRMID1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l9137 lab=VDD}
C {lab_pin.sym} 20 1070 0 1 {name=l9138 lab=MID}
C {lab_pin.sym} 20 1100 0 1 {name=l9139 lab=VSS}
C {lab_pin.sym} 20 1130 0 1 {name=l9140 lab=MID_D1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1240 0 0 {name=MRMID2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1240 0 0 {name=l9141 lab=VDD}
C {lab_pin.sym} 20 1210 0 1 {name=l9142 lab=MID_D1}
C {lab_pin.sym} 20 1240 0 1 {name=l9143 lab=VSS}
C {lab_pin.sym} 20 1270 0 1 {name=l9144 lab=MID_D2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1380 0 0 {name=MRMID3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1380 0 0 {name=l9145 lab=VDD}
C {lab_pin.sym} 20 1350 0 1 {name=l9146 lab=MID_D2}
C {lab_pin.sym} 20 1380 0 1 {name=l9147 lab=VSS}
C {lab_pin.sym} 20 1410 0 1 {name=l9148 lab=MID_D3}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1520 0 0 {name=MRMID4 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1520 0 0 {name=l9149 lab=VDD}
C {lab_pin.sym} 20 1490 0 1 {name=l9150 lab=MID_D3}
C {lab_pin.sym} 20 1520 0 1 {name=l9151 lab=VSS}
C {lab_pin.sym} 20 1550 0 1 {name=l9152 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1100 0 0 {name=MRPD1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1100 0 0 {name=l9153 lab=VDD}
C {lab_pin.sym} 620 1070 0 1 {name=l9154 lab=PD}
C {lab_pin.sym} 620 1100 0 1 {name=l9155 lab=VSS}
C {lab_pin.sym} 620 1130 0 1 {name=l9156 lab=PD_D1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1240 0 0 {name=MRPD2 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1240 0 0 {name=l9157 lab=VDD}
C {lab_pin.sym} 620 1210 0 1 {name=l9158 lab=PD_D1}
C {lab_pin.sym} 620 1240 0 1 {name=l9159 lab=VSS}
C {lab_pin.sym} 620 1270 0 1 {name=l9160 lab=PD_D2}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1380 0 0 {name=MRPD3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1380 0 0 {name=l9161 lab=VDD}
C {lab_pin.sym} 620 1350 0 1 {name=l9162 lab=PD_D2}
C {lab_pin.sym} 620 1380 0 1 {name=l9163 lab=VSS}
C {lab_pin.sym} 620 1410 0 1 {name=l9164 lab=PD_D3}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1520 0 0 {name=MRPD4 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1520 0 0 {name=l9165 lab=VDD}
C {lab_pin.sym} 620 1490 0 1 {name=l9166 lab=PD_D3}
C {lab_pin.sym} 620 1520 0 1 {name=l9167 lab=VSS}
C {lab_pin.sym} 620 1550 0 1 {name=l9168 lab=VSS}
T {pull-downs, four 0.3/40 in series: under 1 uA with the pin driven high at 3.6 V and 0 C} 0 1660 0 0 0.2 0.2 {}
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
