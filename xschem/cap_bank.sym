v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wf=@wf lf=@lf ws=@ws ls=@ls wt=@wt lt=@lt"
template="name=x1 wf=30u lf=30u ws=32u ls=32u wt=5u lt=5u"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 77.5 -42.5 82.5 -37.5 {name=P dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=N dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SEL10 dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN40 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=EN40B dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name wf=@wf lf=@lf ws=@ws ls=@ls wt=@wt lt=@lt} -40 65 0 0 0.2 0.2 {}
