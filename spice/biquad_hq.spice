* High-Q biquad, Q 1.307
.subckt biquad_hq INP INN OUTP OUTN ENA ENAB EN40 EN40B SEL10 VCM VDD VDDI VSS

* input transconductor
xgin_a INP INN AP AN ENA ENAB VCM VDDI VSS gm_unit nf=8
xgin_b INP INN AP AN EN40 EN40B VCM VDDI VSS gm_unit nf=8

* integrator A to B, node B is the output
xgab_a AP AN OUTP OUTN ENA ENAB VCM VDDI VSS gm_unit nf=8
xgab_b AP AN OUTP OUTN EN40 EN40B VCM VDDI VSS gm_unit nf=8

* integrator B to A, outputs crossed for the negative feedback
xgba_a OUTP OUTN AN AP ENA ENAB VCM VDDI VSS gm_unit nf=8
xgba_b OUTP OUTN AN AP EN40 EN40B VCM VDDI VSS gm_unit nf=8

* damping at A
* 5 fingers against 6.1 ideal, because output conductance at A and B adds about 0.06 G
* of damping. The ratio of the node capacitances at A and B then sets Q (1.310 on the
* extracted biquad at tt, 10 MHz).
xgq_a AP AN AP AN ENA ENAB VCM VDDI VSS gm_unit nf=5
xgq_b AP AN AP AN EN40 EN40B VCM VDDI VSS gm_unit nf=5

* common-mode loads
xcma_a AP AN ENA ENAB VCM VDDI VSS cm_load nc=5 nx=5
xcma_b AP AN EN40 EN40B VCM VDDI VSS cm_load nc=5 nx=5
xcmb_a OUTP OUTN ENA ENAB VCM VDDI VSS cm_load nc=5 nx=5
xcmb_b OUTP OUTN EN40 EN40B VCM VDDI VSS cm_load nc=5 nx=5

* integrating capacitors
* Square sides in um, fitted on the extracted layout at tt to w0 and Q in all four
* settings (biquad_hq_q). Node totals with parasitics are about 3.2 pF per side at
* 10 MHz and 1.6 pF at 40 MHz, so that w0 is 10 and 40 MHz at G = 200 uS. The fixed
* part at B leaves out the 0.5 pF ADC load on OUTP and OUTN. The trim part (wt) is in
* while the B units are gated and is worth the input capacitance that gating takes
* off the node plus the trim plate's wiring, which loads the node while the trim is
* shorted. It is larger at A, which also loses the B damping unit's input and output.
xcapa AP AN SEL10 EN40 EN40B VDD VSS cap_bank wf=22.58u lf=22.58u ws=32.82u ls=32.82u wt=7.86u lt=7.86u
xcapb OUTP OUTN SEL10 EN40 EN40B VDD VSS cap_bank wf=20.93u lf=20.93u ws=35.74u ls=35.74u wt=3.88u lt=3.88u

.ends biquad_hq
