v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 -120 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 -80 0 1 {name=p3 lab=ibias}
C {iopin.sym} -160 140 0 1 {name=p2 lab=vss}
C {iopin.sym} 420 -80 0 0 {name=p4 lab=vcm}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=4}
C {res.sym} 160 -80 1 0 {name=R1 value=1k}
C {cap.sym} 320 0 0 0 {name=C1 value=10p}
N -160 -80 20 -80 {lab=ibias}
N 20 -80 20 -30 {lab=ibias}
N 20 -80 130 -80 {lab=ibias}
N -40 -50 -40 0 {lab=ibias}
N -40 -50 20 -50 {lab=ibias}
N -40 0 -20 0 {lab=ibias}
N 190 -80 420 -80 {lab=vcm}
N 320 -80 320 -30 {lab=vcm}
N 20 0 60 0 {lab=vss}
N 60 0 60 140 {lab=vss}
N 20 30 20 140 {lab=vss}
N -160 140 320 140 {lab=vss}
N 320 30 320 140 {lab=vss}
T {4 fins at 50 uA: vcm near 0.42 V
at tt, same flavour as the
latches' clock pairs} 80 20 0 0 0.2 0.2 {}
T {1 kohm filter keeps clock kickback
on vcm off the diode node} 100 -140 0 0 0.2 0.2 {}
T {10 pF: 2.5 ohm at 12.5 GHz against
the bias resistors' kickback; vcm
feeds only gate bias resistors,
so it carries no DC} 380 -20 0 0 0.2 0.2 {}
