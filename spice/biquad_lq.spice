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
* of the node capacitances at A and B then sets Q (0.542 on the extracted biquad at tt, 10 MHz).
xgq_a AP AN AP AN ENA ENAB VCM VDDI VSS gm_unit nf=15
xgq_b AP AN AP AN EN40 EN40B VCM VDDI VSS gm_unit nf=15

* common-mode loads
xcma_a AP AN ENA ENAB VCM VDDI VSS cm_load nc=4 nx=4
xcma_b AP AN EN40 EN40B VCM VDDI VSS cm_load nc=4 nx=4
xcmb_a OUTP OUTN ENA ENAB VCM VDDI VSS cm_load nc=4 nx=4
xcmb_b OUTP OUTN EN40 EN40B VCM VDDI VSS cm_load nc=4 nx=4

* integrating capacitors
* Square sides in um, fitted on the extracted layout at tt to w0 and Q in all four
* settings, in biquad_lq_q with the high-Q input as its load. The fixed part is
* smaller at A than at B, because A carries 340 fF of wiring a side against 216 fF
* at B, and the ratio of the node totals sets Q. The trim part (wt) is in while the
* B units are gated and is worth the input capacitance that gating takes off the
* node plus the trim plate's wiring. It is larger at A, which also loses the B
* damping unit's input and output.
xcapa AP AN SEL10 EN40 EN40B VDD VSS cap_bank wf=23.40u lf=23.40u ws=35.08u ls=35.08u wt=8.40u lt=8.40u
xcapb OUTP OUTN SEL10 EN40 EN40B VDD VSS cap_bank wf=24.41u lf=24.41u ws=33.92u ls=33.92u wt=5.67u lt=5.67u

.ends biquad_lq
