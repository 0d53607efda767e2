v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def=".include spice/gmc_filter.spice"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 100 -200 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -200 {}
L 4 -120 -160 -100 -160 {}
L 4 -120 -120 -100 -120 {}
L 4 100 -160 120 -160 {}
L 4 100 -120 120 -120 {}
L 4 100 120 120 120 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 120 -100 120 {}
L 4 -120 160 -100 160 {}
L 4 -120 80 -100 80 {}
L 4 0 -220 0 -200 {}
L 4 0 200 0 220 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=INP dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=INN dir=in}
B 5 117.5 -162.5 122.5 -157.5 {name=OUTP dir=out}
B 5 117.5 -122.5 122.5 -117.5 {name=OUTN dir=out}
B 5 117.5 117.5 122.5 122.5 {name=VCM dir=out}
B 5 -122.5 -42.5 -117.5 -37.5 {name=RANGE dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=MID dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=PD dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=IREF dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=REFP dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=REFN dir=in}
B 5 -2.5 -222.5 2.5 -217.5 {name=VDD dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
T {INP} -95 -167 0 0 0.2 0.2 {}
T {INN} -95 -127 0 0 0.2 0.2 {}
T {RANGE} -95 -47 0 0 0.2 0.2 {}
T {MID} -95 -7 0 0 0.2 0.2 {}
T {PD} -95 33 0 0 0.2 0.2 {}
T {IREF} -95 73 0 0 0.2 0.2 {}
T {REFP} -95 113 0 0 0.2 0.2 {}
T {REFN} -95 153 0 0 0.2 0.2 {}
T {OUTP} 95 -167 0 1 0.2 0.2 {}
T {OUTN} 95 -127 0 1 0.2 0.2 {}
T {VCM} 95 113 0 1 0.2 0.2 {}
T {VDD} 5 -195 0 0 0.2 0.2 {}
T {VSS} 5 180 0 0 0.2 0.2 {}
T {@symname} -40 -25 0 0 0.3 0.3 {}
T {@name} 105 185 0 0 0.2 0.2 {}
