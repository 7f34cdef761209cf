v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Merge NOR2} -40 -310 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -260 0 1 {name=p2 lab=vss}
C {iopin.sym} -200 -180 0 1 {name=p3 lab=a}
C {iopin.sym} -200 -100 0 1 {name=p4 lab=b}
C {iopin.sym} 320 0 0 0 {name=p5 lab=y}

T {12 fins in the PMOS stack: drives the selector data gate} 100 -140 0 0 0.2 0.2 {}
C {pfet.sym} 0 -180 2 1 {name=N1 model=pmos_slvt nfin=12}
C {pfet.sym} 0 -100 2 1 {name=N2 model=pmos_slvt nfin=12}
N 20 -240 20 -210 {lab=vdd}
C {lab_pin.sym} 20 -240 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -180 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=vdd}
N 20 -150 20 -130 {lab=mid}

C {nfet.sym} 0 60 0 0 {name=N3 model=nmos_slvt nfin=6}
C {nfet.sym} 200 60 0 0 {name=N4 model=nmos_slvt nfin=6}
N 20 -70 20 0 {lab=y}
N 20 0 20 30 {lab=y}
N 20 0 220 0 {lab=y}
N 220 0 220 30 {lab=y}
N 220 0 320 0 {lab=y}
N 20 90 20 120 {lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l5 lab=vss}
N 220 90 220 120 {lab=vss}
C {lab_pin.sym} 220 120 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l7 lab=vss}

N -200 -180 -100 -180 {lab=a}
N -100 -180 -20 -180 {lab=a}
N -100 -180 -100 60 {lab=a}
N -100 60 -20 60 {lab=a}
N -200 -100 -140 -100 {lab=b}
N -140 -100 -20 -100 {lab=b}
N -140 -100 -140 160 {lab=b}
N -140 160 140 160 {lab=b}
N 140 160 140 60 {lab=b}
N 140 60 180 60 {lab=b}
