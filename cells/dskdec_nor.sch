v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Line gate of row 7: y = not (thisb or lowb)} -280 -340 0 0 0.3 0.3 {}
C {iopin.sym} -240 -220 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 220 0 1 {name=p2 lab=vss}
C {iopin.sym} -240 -140 0 1 {name=p3 lab=thisb}
C {iopin.sym} -240 0 0 1 {name=p4 lab=lowb}
C {iopin.sym} 320 0 0 0 {name=p5 lab=y}

C {pfet.sym} 0 -140 2 1 {name=N1 model=pmos_lvt nfin=1}
C {pfet.sym} 0 -60 2 1 {name=N2 model=pmos_lvt nfin=1}
C {nfet.sym} 0 60 0 0 {name=N3 model=nmos_lvt nfin=1}
C {nfet.sym} 160 140 0 0 {name=N4 model=nmos_lvt nfin=1}
T {Logic at 1 LVT fin: the code changes slowly
and each line drives two switches} 120 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -140 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 180 140 0 1 {name=l4 lab=vss}

N -240 -220 20 -220 {lab=vdd}
N 20 -220 20 -170 {lab=vdd}
N 20 -110 20 -90 {lab=stack}
N 20 -30 20 0 {lab=y}
N 20 0 20 30 {lab=y}
N 20 0 180 0 {lab=y}
N 180 0 180 110 {lab=y}
N 180 0 320 0 {lab=y}
N 20 90 20 220 {lab=vss}
N 180 170 180 220 {lab=vss}
N -240 220 20 220 {lab=vss}
N 20 220 180 220 {lab=vss}

N -240 -140 -100 -140 {lab=thisb}
N -100 -140 -20 -140 {lab=thisb}
N -100 -140 -100 140 {lab=thisb}
N -100 140 140 140 {lab=thisb}

N -240 0 -60 0 {lab=lowb}
N -60 -60 -60 0 {lab=lowb}
N -60 0 -60 60 {lab=lowb}
N -60 -60 -20 -60 {lab=lowb}
N -60 60 -20 60 {lab=lowb}
