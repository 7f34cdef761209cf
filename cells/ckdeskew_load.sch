v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched load unit, one thermometer line for both sides} 100 -180 0 0 0.4 0.4 {}
C {iopin.sym} 100 -60 0 1 {name=p1 lab=outp}
C {iopin.sym} 500 -60 0 0 {name=p2 lab=outn}
C {iopin.sym} 100 90 0 1 {name=p3 lab=therm}
C {iopin.sym} 300 180 0 0 {name=p4 lab=vss}
C {cap.sym} 200 0 0 0 {name=C1 value=3.5f}
C {cap.sym} 400 0 0 0 {name=C2 value=3.5f}
T {3.5 fF unit in series with its switch:
range at ff_cold above 40 ps
with the shorter bias} 510 -20 0 0 0.2 0.2 {}
C {nfet.sym} 180 90 0 0 {name=N1 model=nmos_slvt nfin=8}
C {nfet.sym} 420 90 0 1 {name=N2 model=nmos_slvt nfin=8}
T {8 SLVT fins: low on-resistance,
so the unit stays a clean capacitor} 510 100 0 0 0.2 0.2 {}
N 100 -60 200 -60 {lab=outp}
N 200 -60 200 -30 {lab=outp}
N 400 -30 400 -60 {lab=outn}
N 400 -60 500 -60 {lab=outn}
N 200 30 200 60 {lab=loadp}
N 400 30 400 60 {lab=loadn}
N 100 90 140 90 {lab=therm}
N 140 90 160 90 {lab=therm}
N 140 90 140 220 {lab=therm}
N 140 220 480 220 {lab=therm}
N 480 220 480 90 {lab=therm}
N 480 90 440 90 {lab=therm}
N 200 90 230 90 {lab=vss}
N 230 90 230 150 {lab=vss}
N 400 90 370 90 {lab=vss}
N 370 90 370 150 {lab=vss}
N 200 120 200 150 {lab=vss}
N 400 120 400 150 {lab=vss}
N 200 150 230 150 {lab=vss}
N 230 150 300 150 {lab=vss}
N 300 150 370 150 {lab=vss}
N 370 150 400 150 {lab=vss}
N 300 150 300 180 {lab=vss}
