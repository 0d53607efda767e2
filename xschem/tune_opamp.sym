v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 0 {}
L 4 60 0 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=IBIAS dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=ENA dir=in}
B 5 37.5 77.5 42.5 82.5 {name=ENAB dir=in}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDD dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=VSS dir=inout}
T {+} -55 -50 0 0 0.2 0.2 {}
T {-} -55 30 0 0 0.2 0.2 {}
T {@symname} -50 -8 0 0 0.2 0.2 {}
T {@name} -50 65 0 0 0.2 0.2 {}
