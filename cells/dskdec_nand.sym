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
B 5 17.5 -42.5 22.5 -37.5 {name=vdd dir=inout}
T {vdd} 12 -36 0 0 0.15 0.15 {}
B 5 17.5 37.5 22.5 42.5 {name=vss dir=inout}
T {vss} 12 26 0 0 0.15 0.15 {}
B 5 -22.5 37.5 -17.5 42.5 {name=nextb dir=inout}
T {nextb} -34 26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=lowb dir=inout}
T {lowb} -54 -5 0 0 0.15 0.15 {}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=inout}
T {y} 54 -5 0 1 0.15 0.15 {}
T {NAND2} -22 -24 0 0 0.2 0.2 {}
T {@name} -10 10 0 0 0.15 0.15 {}
