v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=RANGE dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=MID dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=PD dir=in}
B 5 77.5 -82.5 82.5 -77.5 {name=ENA dir=out}
B 5 77.5 -42.5 82.5 -37.5 {name=ENAB dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=EN40 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=EN40B dir=out}
B 5 77.5 77.5 82.5 82.5 {name=SEL10 dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.2 0.2 {}
