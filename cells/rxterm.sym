v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=vdd dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=vss dir=inout}
B 5 -42.5 27.5 -37.5 32.5 {name=pad dir=inout}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 -55 0 0 0.2 0.2 {}
