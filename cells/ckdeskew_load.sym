v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -100 0 -40 0 {}
L 4 40 0 100 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=outp dir=inout}
T {outp} -35 -5 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=outn dir=inout}
T {outn} 35 -5 0 1 0.15 0.15 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=therm dir=inout}
T {therm} -13 -27 0 0 0.15 0.15 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {vss} -8 17 0 0 0.15 0.15 {}
T {@name} 5 -50 0 0 0.2 0.2 {}
