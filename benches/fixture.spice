* Whole-filter bench fixture

* Differential drive around node cm, 200 ohm per side (noiseless)
Esp insp cm sig 0 0.5
Esn insn cm sig 0 -0.5
Rsp insp INP 200 noisy=0
Rsn insn INN 200 noisy=0

* Tuning reference centred on VCM plus refoff
Ecmref cmref 0 VCM 0 1
Vrefoff refc cmref {refoff}
Vrefp REFP refc 0.15
Vrefn refc REFN 0.15

* Range, setting and power-down pins from 1 kohm drivers
Rrange rsrc RANGE 1k
Rmid msrc MID 1k
Rpd pdsrc PD 1k

* ADC sampling capacitors, 0.5 pF a side
Xcload_p OUTP 0 cap_cmim w=18.2u l=18.2u
Xcload_n OUTN 0 cap_cmim w=18.2u l=18.2u
