v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 0 -70 0 -50 {}
L 4 20 50 20 70 {}
L 4 -20 50 -20 70 {}
L 4 -100 -20 -60 -20 {}
L 4 -100 20 -60 20 {}
L 4 60 -20 100 -20 {}
L 4 60 20 100 20 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
T {vdd} -9 -47 0 0 0.15 0.15 {}
B 5 17.5 67.5 22.5 72.5 {name=vss dir=inout}
T {vss} 12 35 0 0 0.15 0.15 {}
B 5 -22.5 67.5 -17.5 72.5 {name=vcm dir=inout}
T {vcm} -29 35 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=inout}
T {inp} -55 -25 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=inout}
T {inn} -55 15 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=inout}
T {outp} 55 -25 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=inout}
T {outn} 55 15 0 1 0.15 0.15 {}
T {@symname} -45 -8 0 0 0.15 0.15 {}
T {@name} 5 -75 0 0 0.2 0.2 {}
