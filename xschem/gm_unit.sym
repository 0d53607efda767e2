v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nf=@nf"
template="name=x1 nf=8"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=OUTP dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTN dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=ENB dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCM dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDI dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name nf=@nf} -40 65 0 0 0.2 0.2 {}
