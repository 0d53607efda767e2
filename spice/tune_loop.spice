* Replica-gm tuning loop

.subckt tune_loop REFP REFN IREF VCM VDDI OPOUT CTRL VDD VSS

* replica, six A units in common centroid; with two the offsets of the
* units and load moved G by 0.9% and 0.9% a sigma (offset over the 300 mV reference)
xrep1 REFP REFN OA OB VDD VSS VCM VDDI VSS gm_unit nf=8
xrep2 REFP REFN OA OB VDD VSS VCM VDDI VSS gm_unit nf=8
xrep3 REFP REFN OA OB VDD VSS VCM VDDI VSS gm_unit nf=8
xrep4 REFP REFN OA OB VDD VSS VCM VDDI VSS gm_unit nf=8
xrep5 REFP REFN OA OB VDD VSS VCM VDDI VSS gm_unit nf=8
xrep6 REFP REFN OA OB VDD VSS VCM VDDI VSS gm_unit nf=8

* replica load, CM conductance half the replica gm, DM conductance a quarter;
* half of the former load saves 0.3 mW and doubles the CM shift at OA and OB
* for a reference centring error
xload OA OB VDD VSS VCM VDDI VSS cm_load nc=18 nx=6

* bias, 9 IREF into OA and out of OB
xbias IREF VCM OA OB IBOP PGATE VDDI VDD VSS bias

* OA above OB raises the rail
xamp OA OB OPOUT IBOP VDD VSS tune_opamp
xpass CTRL PGATE VDDI VDD VSS rail_pass

* wire loads, OA and OB run along the six replica units
xwoa OA VSS cparasitic c=60f
xwob OB VSS cparasitic c=60f
xwop OPOUT VSS cparasitic c=20f
xwpg PGATE VSS cparasitic c=50f

.ends tune_loop
