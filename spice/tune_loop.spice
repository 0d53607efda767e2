* Replica-gm tuning loop

.subckt tune_loop REFP REFN IREF VCM VDDI OPOUT CTRL VDD VSS

* replica, two A units in common centroid
xrep1 REFP REFN OA OB VDD VSS VDDI VSS gm_unit nf=8
xrep2 REFP REFN OA OB VDD VSS VDDI VSS gm_unit nf=8

* replica load, CM conductance 2G, DM conductance G
xload OA OB VDD VSS VDDI VSS cm_load nc=12 nx=4

* bias, 3 IREF into OA and out of OB
xbias IREF VCM OA OB IBOP PGATE VDDI VDD VSS bias

* OA above OB raises the rail
xamp OA OB OPOUT IBOP VDD VSS tune_opamp
xpass CTRL PGATE VDDI VDD VSS rail_pass

* wire loads
xwoa OA VSS cparasitic c=30f
xwob OB VSS cparasitic c=30f
xwop OPOUT VSS cparasitic c=20f
xwpg PGATE VSS cparasitic c=50f

.ends tune_loop
