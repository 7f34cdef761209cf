v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static latch, transparent while ck is high} 0 -530 0 0 0.3 0.3 {}
C {iopin.sym} -160 -520 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 -480 0 1 {name=p2 lab=vss}
C {iopin.sym} -160 -300 0 1 {name=p3 lab=d}
C {iopin.sym} -160 -440 0 1 {name=p4 lab=ck}
C {iopin.sym} -160 -400 0 1 {name=p5 lab=ckb}
C {iopin.sym} 960 -340 0 0 {name=p6 lab=x}
C {iopin.sym} 960 -140 0 0 {name=p7 lab=xb}

T {1-2 fins: the data are quiet for six phases} 40 -330 0 0 0.2 0.2 {}
C {nfet.sym} 0 -240 0 0 {name=N1 model=nmos_lvt nfin=2}
C {pfet.sym} 200 -240 0 1 {name=N2 model=pmos_lvt nfin=2}
N -160 -300 20 -300 {lab=d}
N 20 -300 180 -300 {lab=d}
N 20 -300 20 -270 {lab=d}
N 180 -300 180 -270 {lab=d}
N -60 -240 -20 -240 {lab=ck}
C {lab_pin.sym} -60 -240 0 0 {name=l1 lab=ck}
N 220 -240 260 -240 {lab=ckb}
C {lab_pin.sym} 260 -240 0 1 {name=l2 lab=ckb}
C {lab_pin.sym} 20 -240 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 180 -240 0 0 {name=l4 lab=vdd}
N 20 -210 20 -140 {lab=x}
N 20 -140 20 -70 {lab=x}
N 180 -210 180 -140 {lab=x}
N 180 -140 180 -70 {lab=x}
N 20 -140 180 -140 {lab=x}
N 180 -140 300 -140 {lab=x}
N 300 -140 380 -140 {lab=x}
N 300 -140 300 -340 {lab=x}
N 300 -340 960 -340 {lab=x}

C {pfet.sym} 400 -200 2 1 {name=N3 model=pmos_slvt nfin=2}
C {nfet.sym} 400 -80 0 0 {name=N4 model=nmos_slvt nfin=2}
N 380 -200 380 -140 {lab=x}
N 380 -140 380 -80 {lab=x}
N 420 -260 420 -230 {lab=vdd}
C {lab_pin.sym} 420 -260 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l6 lab=vdd}
N 420 -50 420 -20 {lab=vss}
C {lab_pin.sym} 420 -20 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 -80 0 1 {name=l8 lab=vss}
N 420 -170 420 -140 {lab=xb}
N 420 -140 420 -110 {lab=xb}
N 420 -140 660 -140 {lab=xb}
N 660 -140 960 -140 {lab=xb}

T {Feedback through a gate so no node floats} 0 45 0 0 0.2 0.2 {}
C {nfet.sym} 0 -40 2 1 {name=N7 model=nmos_lvt nfin=1}
C {pfet.sym} 200 -40 2 0 {name=N8 model=pmos_lvt nfin=1}
N -60 -40 -20 -40 {lab=ckb}
C {lab_pin.sym} -60 -40 0 0 {name=l9 lab=ckb}
N 220 -40 260 -40 {lab=ck}
C {lab_pin.sym} 260 -40 0 1 {name=l10 lab=ck}
C {lab_pin.sym} 20 -40 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 180 -40 0 0 {name=l12 lab=vdd}
N 20 -10 20 20 {lab=f}
N 180 -10 180 20 {lab=f}
N 20 20 180 20 {lab=f}
N 180 20 580 20 {lab=f}

C {pfet.sym} 600 -40 2 0 {name=N5 model=pmos_lvt nfin=1}
C {nfet.sym} 600 80 0 1 {name=N6 model=nmos_lvt nfin=1}
N 580 -10 580 20 {lab=f}
N 580 20 580 50 {lab=f}
N 660 -140 660 20 {lab=xb}
N 660 20 620 20 {lab=xb}
N 620 -40 620 20 {lab=xb}
N 620 20 620 80 {lab=xb}
N 580 -100 580 -70 {lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -40 0 0 {name=l14 lab=vdd}
N 580 110 580 140 {lab=vss}
C {lab_pin.sym} 580 140 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 580 80 0 0 {name=l16 lab=vss}
