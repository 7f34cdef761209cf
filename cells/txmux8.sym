v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -200 60 200 {}
L 4 -80 -170 -60 -170 {}
B 5 -82.5 -172.5 -77.5 -167.5 {name=vdd dir=inout}
L 4 -80 -150 -60 -150 {}
B 5 -82.5 -152.5 -77.5 -147.5 {name=vss dir=inout}
L 4 -80 -130 -60 -130 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=d0 dir=inout}
L 4 -80 -110 -60 -110 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=d1 dir=inout}
L 4 -80 -90 -60 -90 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=d2 dir=inout}
L 4 -80 -70 -60 -70 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=d3 dir=inout}
L 4 -80 -50 -60 -50 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=d4 dir=inout}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=d5 dir=inout}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=d6 dir=inout}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=d7 dir=inout}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=ph0 dir=inout}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=ph1 dir=inout}
L 4 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=ph2 dir=inout}
L 4 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=ph3 dir=inout}
L 4 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=ph4 dir=inout}
L 4 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=ph5 dir=inout}
L 4 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=ph6 dir=inout}
L 4 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=ph7 dir=inout}
L 4 60 -170 80 -170 {}
B 5 77.5 -172.5 82.5 -167.5 {name=q dir=inout}
L 4 60 -150 80 -150 {}
B 5 77.5 -152.5 82.5 -147.5 {name=qb dir=inout}
T {vdd} -55 -176 0 0 0.15 0.15 {}
T {vss} -55 -156 0 0 0.15 0.15 {}
T {d0} -55 -136 0 0 0.15 0.15 {}
T {d1} -55 -116 0 0 0.15 0.15 {}
T {d2} -55 -96 0 0 0.15 0.15 {}
T {d3} -55 -76 0 0 0.15 0.15 {}
T {d4} -55 -56 0 0 0.15 0.15 {}
T {d5} -55 -36 0 0 0.15 0.15 {}
T {d6} -55 -16 0 0 0.15 0.15 {}
T {d7} -55 4 0 0 0.15 0.15 {}
T {ph0} -55 24 0 0 0.15 0.15 {}
T {ph1} -55 44 0 0 0.15 0.15 {}
T {ph2} -55 64 0 0 0.15 0.15 {}
T {ph3} -55 84 0 0 0.15 0.15 {}
T {ph4} -55 104 0 0 0.15 0.15 {}
T {ph5} -55 124 0 0 0.15 0.15 {}
T {ph6} -55 144 0 0 0.15 0.15 {}
T {ph7} -55 164 0 0 0.15 0.15 {}
T {q} 55 -176 0 1 0.15 0.15 {}
T {qb} 55 -156 0 1 0.15 0.15 {}
T {@symname} -30 185 0 0 0.2 0.2 {}
T {@name} -30 -220 0 0 0.2 0.2 {}
