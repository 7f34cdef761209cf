v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Line driver for therm(8h): y = not thisb} -240 -260 0 0 0.3 0.3 {}
C {iopin.sym} -200 -140 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 140 0 1 {name=p2 lab=vss}
C {iopin.sym} -200 0 0 1 {name=p3 lab=thisb}
C {iopin.sym} 160 0 0 0 {name=p4 lab=y}

C {pfet.sym} 0 -60 2 1 {name=N1 model=pmos_lvt nfin=1}
C {nfet.sym} 0 60 0 0 {name=N2 model=nmos_lvt nfin=1}
T {Logic at 1 LVT fin: the code changes slowly
and each line drives two switches} 80 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=vss}

N -200 -140 20 -140 {lab=vdd}
N 20 -140 20 -90 {lab=vdd}
N 20 -30 20 0 {lab=y}
N 20 0 20 30 {lab=y}
N 20 0 160 0 {lab=y}
N 20 90 20 140 {lab=vss}
N -200 140 20 140 {lab=vss}

N -200 0 -80 0 {lab=thisb}
N -80 -60 -80 0 {lab=thisb}
N -80 0 -80 60 {lab=thisb}
N -80 -60 -20 -60 {lab=thisb}
N -80 60 -20 60 {lab=thisb}
