v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}

B 4 -60 -120 60 120 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=vdd dir=inout}
T {vdd} -55 -105 0 0 0.15 0.15 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=vss dir=inout}
T {vss} -55 -85 0 0 0.15 0.15 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vcm dir=inout}
T {vcm} -55 -65 0 0 0.15 0.15 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=a dir=inout}
T {a} -55 -45 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ab dir=inout}
T {ab} -55 -25 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=dsk0 dir=inout}
T {dsk0} -55 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=dsk1 dir=inout}
T {dsk1} -55 15 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=dsk2 dir=inout}
T {dsk2} -55 35 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=dsk3 dir=inout}
T {dsk3} -55 55 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=dsk4 dir=inout}
T {dsk4} -55 75 0 0 0.15 0.15 {}
B 5 -62.5 97.5 -57.5 102.5 {name=dsk5 dir=inout}
T {dsk5} -55 95 0 0 0.15 0.15 {}
B 5 57.5 -102.5 62.5 -97.5 {name=q dir=inout}
T {q} 55 -105 0 1 0.15 0.15 {}
B 5 57.5 -82.5 62.5 -77.5 {name=qb dir=inout}
T {qb} 55 -85 0 1 0.15 0.15 {}
T {@symname} -25 125 0 0 0.2 0.2 {}
T {@name} -25 -140 0 0 0.2 0.2 {}
