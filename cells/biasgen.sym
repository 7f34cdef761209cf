v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}

B 4 -60 -40 60 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vdd dir=inout}
T {vdd} -55 -25 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vss dir=inout}
T {vss} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=ibias dir=inout}
T {ibias} -55 15 0 0 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=vcm dir=inout}
T {vcm} 55 -25 0 1 0.15 0.15 {}
B 5 57.5 17.5 62.5 22.5 {name=vlatch dir=inout}
T {vlatch} 55 15 0 1 0.15 0.15 {}
T {@symname} -25 45 0 0 0.2 0.2 {}
T {@name} -25 -60 0 0 0.2 0.2 {}
