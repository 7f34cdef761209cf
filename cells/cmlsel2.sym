v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -110 60 110 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vdd dir=inout}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vss dir=inout}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vcm dir=inout}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=de dir=inout}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=deb dir=inout}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=do dir=inout}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=dob dir=inout}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ck dir=inout}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ckb dir=inout}
L 4 60 -80 80 -80 {}
B 5 77.5 -82.5 82.5 -77.5 {name=q dir=inout}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=qb dir=inout}
T {vdd} -55 -86 0 0 0.15 0.15 {}
T {vss} -55 -66 0 0 0.15 0.15 {}
T {vcm} -55 -46 0 0 0.15 0.15 {}
T {de} -55 -26 0 0 0.15 0.15 {}
T {deb} -55 -6 0 0 0.15 0.15 {}
T {do} -55 14 0 0 0.15 0.15 {}
T {dob} -55 34 0 0 0.15 0.15 {}
T {ck} -55 54 0 0 0.15 0.15 {}
T {ckb} -55 74 0 0 0.15 0.15 {}
T {q} 55 -86 0 1 0.15 0.15 {}
T {qb} 55 -66 0 1 0.15 0.15 {}
T {@symname} -30 95 0 0 0.2 0.2 {}
T {@name} -30 -130 0 0 0.2 0.2 {}
