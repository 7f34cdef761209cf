v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vcm}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {4 fins at 50 uA: vcm near 0.42 V at tt, same flavour as the latches' clock pairs} 60 -20 0 0 0.2 0.2 {}
C {res.sym} 0 160 0 0 {name=R1 value=1k}
C {lab_pin.sym} 0 130 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 0 190 0 0 {name=l6 lab=vcm}
T {Filter: keeps clock kickback on vcm off the diode node} 60 140 0 0 0.2 0.2 {}
C {cap.sym} 0 320 0 0 {name=C1 value=10p}
C {lab_pin.sym} 0 290 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} 0 350 0 0 {name=l8 lab=vss}
T {2.5 ohm at 12.5 GHz against the bias resistors' kickback. vcm feeds only gate bias resistors, so it carries no DC} 60 300 0 0 0.2 0.2 {}
