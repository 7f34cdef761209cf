v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -40 -20 80 400  {}
B 5 -42.5 -2.5 -37.5 2.5 {name=vdd dir=inout}
T {vdd} -30 -5 0 0 0.15 0.15 {}
B 5 -42.5 17.5 -37.5 22.5 {name=vss dir=inout}
T {vss} -30 15 0 0 0.15 0.15 {}
B 5 -42.5 37.5 -37.5 42.5 {name=d dir=inout}
T {d} -30 35 0 0 0.15 0.15 {}
B 5 -42.5 57.5 -37.5 62.5 {name=ph0 dir=inout}
T {ph0} -30 55 0 0 0.15 0.15 {}
B 5 -42.5 77.5 -37.5 82.5 {name=ph1 dir=inout}
T {ph1} -30 75 0 0 0.15 0.15 {}
B 5 -42.5 97.5 -37.5 102.5 {name=ph2 dir=inout}
T {ph2} -30 95 0 0 0.15 0.15 {}
B 5 -42.5 117.5 -37.5 122.5 {name=ph3 dir=inout}
T {ph3} -30 115 0 0 0.15 0.15 {}
B 5 -42.5 137.5 -37.5 142.5 {name=ph4 dir=inout}
T {ph4} -30 135 0 0 0.15 0.15 {}
B 5 -42.5 157.5 -37.5 162.5 {name=ph5 dir=inout}
T {ph5} -30 155 0 0 0.15 0.15 {}
B 5 -42.5 177.5 -37.5 182.5 {name=ph6 dir=inout}
T {ph6} -30 175 0 0 0.15 0.15 {}
B 5 -42.5 197.5 -37.5 202.5 {name=ph7 dir=inout}
T {ph7} -30 195 0 0 0.15 0.15 {}
B 5 -42.5 217.5 -37.5 222.5 {name=q0 dir=inout}
T {q0} -30 215 0 0 0.15 0.15 {}
B 5 -42.5 237.5 -37.5 242.5 {name=q1 dir=inout}
T {q1} -30 235 0 0 0.15 0.15 {}
B 5 -42.5 257.5 -37.5 262.5 {name=q2 dir=inout}
T {q2} -30 255 0 0 0.15 0.15 {}
B 5 -42.5 277.5 -37.5 282.5 {name=q3 dir=inout}
T {q3} -30 275 0 0 0.15 0.15 {}
B 5 -42.5 297.5 -37.5 302.5 {name=q4 dir=inout}
T {q4} -30 295 0 0 0.15 0.15 {}
B 5 -42.5 317.5 -37.5 322.5 {name=q5 dir=inout}
T {q5} -30 315 0 0 0.15 0.15 {}
B 5 -42.5 337.5 -37.5 342.5 {name=q6 dir=inout}
T {q6} -30 335 0 0 0.15 0.15 {}
B 5 -42.5 357.5 -37.5 362.5 {name=q7 dir=inout}
T {q7} -30 355 0 0 0.15 0.15 {}
T {@symname} -30 405 0 0 0.2 0.2 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
