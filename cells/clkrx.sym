v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}

B 4 -60 -60 60 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vdd dir=inout}
T {vdd} -55 -45 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vss dir=inout}
T {vss} -55 -25 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vcm dir=inout}
T {vcm} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=padp dir=inout}
T {padp} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=padn dir=inout}
T {padn} -55 35 0 0 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=q dir=inout}
T {q} 55 -45 0 1 0.15 0.15 {}
B 5 57.5 -22.5 62.5 -17.5 {name=qb dir=inout}
T {qb} 55 -25 0 1 0.15 0.15 {}
T {@symname} -25 65 0 0 0.2 0.2 {}
T {@name} -25 -80 0 0 0.2 0.2 {}
