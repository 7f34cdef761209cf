v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Line gate of rows 1 to 6: y = not (nextb and (thisb or lowb))} -320 -380 0 0 0.3 0.3 {}
C {iopin.sym} -280 -260 0 1 {name=p1 lab=vdd}
C {iopin.sym} -280 280 0 1 {name=p2 lab=vss}
C {iopin.sym} -280 -180 0 1 {name=p3 lab=thisb}
C {iopin.sym} -280 -120 0 1 {name=p4 lab=nextb}
C {iopin.sym} -280 140 0 1 {name=p5 lab=lowb}
C {iopin.sym} 320 0 0 0 {name=p6 lab=y}

C {pfet.sym} 0 -180 2 1 {name=N1 model=pmos_lvt nfin=1}
C {pfet.sym} 0 -60 2 1 {name=N2 model=pmos_lvt nfin=1}
C {pfet.sym} 160 -120 2 1 {name=N3 model=pmos_lvt nfin=1}
C {nfet.sym} 0 60 0 0 {name=N4 model=nmos_lvt nfin=1}
C {nfet.sym} 0 200 0 0 {name=N5 model=nmos_lvt nfin=1}
C {nfet.sym} 160 140 0 0 {name=N6 model=nmos_lvt nfin=1}
T {Logic at 1 LVT fin: the code changes slowly
and each line drives two switches} 240 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 180 -120 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 180 140 0 1 {name=l6 lab=vss}

N -280 -260 20 -260 {lab=vdd}
N 20 -260 180 -260 {lab=vdd}
N 20 -260 20 -210 {lab=vdd}
N 180 -260 180 -150 {lab=vdd}
N 20 -150 20 -90 {lab=pstack}
N 20 -30 20 0 {lab=y}
N 20 0 20 30 {lab=y}
N 180 -90 180 0 {lab=y}
N 20 0 180 0 {lab=y}
N 180 0 320 0 {lab=y}
N 20 90 20 100 {lab=nstack}
N 20 100 20 170 {lab=nstack}
N 20 100 180 100 {lab=nstack}
N 180 100 180 110 {lab=nstack}
N 20 230 20 280 {lab=vss}
N 180 170 180 280 {lab=vss}
N -280 280 20 280 {lab=vss}
N 20 280 180 280 {lab=vss}

N -280 -180 -180 -180 {lab=thisb}
N -180 -180 -20 -180 {lab=thisb}
N -180 -180 -180 200 {lab=thisb}
N -180 200 -20 200 {lab=thisb}

N -280 -120 -100 -120 {lab=nextb}
N -100 -120 140 -120 {lab=nextb}
N -100 -120 -100 60 {lab=nextb}
N -100 60 -20 60 {lab=nextb}

N -280 140 -140 140 {lab=lowb}
N -140 140 140 140 {lab=lowb}
N -140 -60 -140 140 {lab=lowb}
N -140 -60 -20 -60 {lab=lowb}
