* Low-Q biquad, Q 0.541
.subckt biquad_lq INP INN OUTP OUTN ENA ENAB EN40 EN40B SEL10 VCM VDD VDDI VSS

* input transconductor
* 9 fingers against 8 in G_BA, to make up the 0.83 dB that output conductance
* takes from the DC gain of the two sections
xgin_a INP INN AP AN ENA ENAB VCM VDDI VSS gm_unit nf=9
xgin_b INP INN AP AN EN40 EN40B VCM VDDI VSS gm_unit nf=9

* integrator A to B, node B is the output
xgab_a AP AN OUTP OUTN ENA ENAB VCM VDDI VSS gm_unit nf=8
xgab_b AP AN OUTP OUTN EN40 EN40B VCM VDDI VSS gm_unit nf=8

* integrator B to A, outputs crossed for the negative feedback
xgba_a OUTP OUTN AN AP ENA ENAB VCM VDDI VSS gm_unit nf=8
xgba_b OUTP OUTN AN AP EN40 EN40B VCM VDDI VSS gm_unit nf=8

* damping at A
* 15 fingers against 14.8 ideal, with the output conductance's damping on top. The ratio
* of the node capacitances at A and B then sets Q (0.544 at tt, biquad_ac).
xgq_a AP AN AP AN ENA ENAB VCM VDDI VSS gm_unit nf=15
xgq_b AP AN AP AN EN40 EN40B VCM VDDI VSS gm_unit nf=15

* common-mode loads
xcma_a AP AN ENA ENAB VCM VDDI VSS cm_load nc=4 nx=4
xcma_b AP AN EN40 EN40B VCM VDDI VSS cm_load nc=4 nx=4
xcmb_a OUTP OUTN ENA ENAB VCM VDDI VSS cm_load nc=4 nx=4
xcmb_b OUTP OUTN EN40 EN40B VCM VDDI VSS cm_load nc=4 nx=4

* integrating capacitors
* The trim part (wt) is in while the B units are gated and is worth the input
* capacitance that gating takes off the node, so the 20 MHz settings keep the node
* totals of the 40 MHz (MID with RANGE 0) and 10 MHz (MID with RANGE 1) ranges.
* Square sides in um. Node totals with parasitics are 3.29 pF per side at 10 MHz and 1.64 pF
* at 40 MHz, set so that w0 is 10 and 40 MHz at G = 200 uS (tt).
xcapa AP AN SEL10 EN40 EN40B VDD VSS cap_bank wf=30.05u lf=30.05u ws=34.62u ls=34.62u wt=5.20u lt=5.20u
xcapb OUTP OUTN SEL10 EN40 EN40B VDD VSS cap_bank wf=28.82u lf=28.82u ws=33.04u ls=33.04u wt=4.25u lt=4.25u

.ends biquad_lq
