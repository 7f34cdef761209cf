v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -40 -20 80 200  {}
B 5 -42.5 -2.5 -37.5 2.5 {name=vdd dir=inout}
T {vdd} -30 -5 0 0 0.15 0.15 {}
B 5 -42.5 17.5 -37.5 22.5 {name=vss dir=inout}
T {vss} -30 15 0 0 0.15 0.15 {}
B 5 -42.5 37.5 -37.5 42.5 {name=vcm dir=inout}
T {vcm} -30 35 0 0 0.15 0.15 {}
B 5 -42.5 57.5 -37.5 62.5 {name=d dir=inout}
T {d} -30 55 0 0 0.15 0.15 {}
B 5 -42.5 77.5 -37.5 82.5 {name=db dir=inout}
T {db} -30 75 0 0 0.15 0.15 {}
B 5 -42.5 97.5 -37.5 102.5 {name=ck dir=inout}
T {ck} -30 95 0 0 0.15 0.15 {}
B 5 -42.5 117.5 -37.5 122.5 {name=ckb dir=inout}
T {ckb} -30 115 0 0 0.15 0.15 {}
B 5 -42.5 137.5 -37.5 142.5 {name=q dir=inout}
T {q} -30 135 0 0 0.15 0.15 {}
B 5 -42.5 157.5 -37.5 162.5 {name=qb dir=inout}
T {qb} -30 155 0 0 0.15 0.15 {}
T {@symname} -30 205 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
