v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -50 60 50 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=a dir=inout}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=pad dir=inout}
T {vdd} -55 -26 0 0 0.15 0.15 {}
T {vss} -55 -6 0 0 0.15 0.15 {}
T {a} -55 14 0 0 0.15 0.15 {}
T {pad} 55 -26 0 1 0.15 0.15 {}
T {@symname} -30 35 0 0 0.2 0.2 {}
T {@name} -30 -70 0 0 0.2 0.2 {}
