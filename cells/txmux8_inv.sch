v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch clock complement} -160 -210 0 0 0.3 0.3 {}
C {iopin.sym} -160 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 -120 0 1 {name=p2 lab=vss}
C {iopin.sym} -160 0 0 1 {name=p3 lab=a}
C {iopin.sym} 160 0 0 0 {name=p4 lab=y}

T {2 fins: four latch clocks} 100 -66 0 0 0.2 0.2 {}
C {pfet.sym} 0 -60 2 1 {name=N1 model=pmos_slvt nfin=2}
C {nfet.sym} 0 60 0 0 {name=N2 model=nmos_slvt nfin=2}
N 20 -120 20 -90 {lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
N 20 90 20 120 {lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
N -160 0 -60 0 {lab=a}
N -60 -60 -60 0 {lab=a}
N -60 0 -60 60 {lab=a}
N -60 -60 -20 -60 {lab=a}
N -60 60 -20 60 {lab=a}
N 20 -30 20 0 {lab=y}
N 20 0 20 30 {lab=y}
N 20 0 160 0 {lab=y}
