v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -22.5 97.5 -17.5 102.5 {name=vdd dir=inout}
T {vdd} -30 86 0 0 0.15 0.15 {}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
T {vss} 10 86 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=code0 dir=inout}
T {code0} -74 -25 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=code1 dir=inout}
T {code1} -74 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=code2 dir=inout}
T {code2} -74 15 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=thermb1 dir=inout}
T {thermb1} 74 -65 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=thermb2 dir=inout}
T {thermb2} 74 -45 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=thermb3 dir=inout}
T {thermb3} 74 -25 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=thermb4 dir=inout}
T {thermb4} 74 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=thermb5 dir=inout}
T {thermb5} 74 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=thermb6 dir=inout}
T {thermb6} 74 35 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=thermb7 dir=inout}
T {thermb7} 74 55 0 1 0.15 0.15 {}
T {PREDEC} -30 -90 0 0 0.2 0.2 {}
T {@name} -74 -90 0 0 0.15 0.15 {}
