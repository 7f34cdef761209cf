v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -50 60 110 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=a dir=inout}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=pad dir=inout}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=cal0 dir=inout}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=cal1 dir=inout}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=cal2 dir=inout}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=cal3 dir=inout}
T {vdd} -55 -26 0 0 0.15 0.15 {}
T {vss} -55 -6 0 0 0.15 0.15 {}
T {a} -55 14 0 0 0.15 0.15 {}
T {pad} 55 -26 0 1 0.15 0.15 {}
T {cal0} -55 34 0 0 0.15 0.15 {}
T {cal1} -55 54 0 0 0.15 0.15 {}
T {cal2} -55 74 0 0 0.15 0.15 {}
T {cal3} -55 94 0 0 0.15 0.15 {}
T {@symname} -30 115 0 0 0.2 0.2 {}
T {@name} -30 -70 0 0 0.2 0.2 {}
