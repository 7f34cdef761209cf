v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
T {vdd} -10 -37 0 0 0.2 0.2 {}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {vss} -10 23 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
T {a} -55 -7 0 0 0.2 0.2 {}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=inout}
T {y} 55 -7 0 1 0.2 0.2 {}
T {@name} -40 -22 0 0 0.2 0.2 {}
T {@symname} -34 6 0 0 0.18 0.18 {}
