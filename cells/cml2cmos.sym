v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdd dir=inout}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vss dir=inout}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=a dir=inout}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=ab dir=inout}
L 4 60 -30 80 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=y dir=inout}
T {vdd} -55 -36 0 0 0.15 0.15 {}
T {vss} -55 -16 0 0 0.15 0.15 {}
T {a} -55 4 0 0 0.15 0.15 {}
T {ab} -55 24 0 0 0.15 0.15 {}
T {y} 55 -36 0 1 0.15 0.15 {}
T {@symname} -30 45 0 0 0.2 0.2 {}
T {@name} -30 -80 0 0 0.2 0.2 {}
