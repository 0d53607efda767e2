* Replica-gm tuning loop

.subckt tune_loop REFP REFN IREF VCM VDDI OPOUT CTRL ENA ENAB VDD VSS

* replica, four A units in common centroid; the offsets of the units and
* load against the 300 mV reference set most of G's spread, and six units
* drew 0.56 mW more at tt without a lower fc spread over 30 samples
xrep1 REFP REFN OA OB ENA ENAB VCM VDDI VSS gm_unit nf=8
xrep2 REFP REFN OA OB ENA ENAB VCM VDDI VSS gm_unit nf=8
xrep3 REFP REFN OA OB ENA ENAB VCM VDDI VSS gm_unit nf=8
xrep4 REFP REFN OA OB ENA ENAB VCM VDDI VSS gm_unit nf=8

* replica load, CM conductance half the replica gm and DM conductance a
* quarter, so a 30 mV centring error moves OA and OB by 55 mV
xload OA OB ENA ENAB VCM VDDI VSS cm_load nc=12 nx=4

* bias, 6 IREF into OA and out of OB
xbias IREF VCM OA OB IBOP PGATE ENA ENAB VDDI VDD VSS bias

* OA above OB raises the rail
xamp OA OB OPOUT IBOP ENA ENAB VDD VSS tune_opamp
xpass CTRL PGATE ENA ENAB VDDI VDD VSS rail_pass

* wire loads, OA and OB run along the replica units
xwoa OA VSS cparasitic c=60f
xwob OB VSS cparasitic c=60f
xwop OPOUT VSS cparasitic c=20f
xwpg PGATE VSS cparasitic c=50f

.ends tune_loop
