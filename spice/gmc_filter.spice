* Inverter gm-C anti-alias filter, top level
.include spice/biquad_lq.spice
.include spice/biquad_hq.spice
.include spice/tune_loop.spice

* Whole filter with the tuning loop open between the op-amp output (OPOUT)
* and the rail gate driver input (CTRL); gmc_filter closes it. The loop
* bench breaks it here so that everything else stays inside the loop.
.subckt gmc_core INP INN OUTP OUTN VCM RANGE MID PD IREF REFP REFN OPOUT CTRL VDD VSS

* Range, setting and power-down decoding
Xrange RANGE MID PD ENA ENAB EN40 EN40B SEL10 VDD VSS range_driver

* Signal path, low-Q section first
Xlq INP INN MIDP MIDN ENA ENAB EN40 EN40B SEL10 VCM VDD VDDI VSS biquad_lq
Xhq MIDP MIDN OUTP OUTN ENA ENAB EN40 EN40B SEL10 VCM VDD VDDI VSS biquad_hq

* Replica-gm loop, bias and rail
Xtune REFP REFN IREF VCM VDDI OPOUT CTRL ENA ENAB VDD VSS tune_loop

* Estimated wire loads between the blocks
Xw_midp MIDP VSS cparasitic c=20f
Xw_midn MIDN VSS cparasitic c=20f
Xw_outp OUTP VSS cparasitic c=15f
Xw_outn OUTN VSS cparasitic c=15f
Xw_vcm VCM VSS cparasitic c=30f
Xw_ena ENA VSS cparasitic c=60f
Xw_enab ENAB VSS cparasitic c=60f
Xw_en40 EN40 VSS cparasitic c=60f
Xw_en40b EN40B VSS cparasitic c=60f
Xw_sel10 SEL10 VSS cparasitic c=60f
Xw_vddi VDDI VSS cparasitic c=200f
Xw_ctrl CTRL VSS cparasitic c=10f
.ends gmc_core

.subckt gmc_filter INP INN OUTP OUTN VCM RANGE MID PD IREF REFP REFN VDD VSS
Xcore INP INN OUTP OUTN VCM RANGE MID PD IREF REFP REFN CTRL CTRL VDD VSS gmc_core
.ends gmc_filter
