v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IREF dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=VCM dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=IOA dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=IOB dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=IOPAMP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=IGD dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=ENA dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ENAB dir=in}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VDDI dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
