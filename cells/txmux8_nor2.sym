v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
T {vdd} -10 -57 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} -10 43 0 0 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=inout}
T {a} -55 -27 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=inout}
T {b} -55 13 0 0 0.2 0.2 {}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=inout}
T {y} 55 -7 0 1 0.2 0.2 {}
T {@name} -25 -42 0 0 0.25 0.25 {}
T {@symname} -36 25 0 0 0.18 0.18 {}
