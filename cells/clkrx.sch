v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -760 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -760 240 0 1 {name=p2 lab=vss}
C {iopin.sym} -760 0 0 1 {name=p3 lab=vcm}
C {iopin.sym} -760 -140 0 1 {name=p4 lab=padp}
C {iopin.sym} -760 140 0 1 {name=p5 lab=padn}
C {iopin.sym} 380 -200 0 0 {name=p6 lab=q}
C {iopin.sym} 380 -240 0 0 {name=p7 lab=qb}
N -760 -400 -600 -400 {lab=vdd}
N -600 -400 -80 -400 {lab=vdd}
N -80 -400 160 -400 {lab=vdd}
C {res.sym} -600 -260 0 0 {name=R5 value=50}
N -600 -400 -600 -290 {lab=vdd}
N -600 -230 -600 -140 {lab=padp}
T {50 ohm to vdd as on the data line} -585 -250 0 0 0.2 0.2 {}
N -760 -140 -600 -140 {lab=padp}
N -600 -140 -470 -140 {lab=padp}
C {cap.sym} -440 -140 3 0 {name=C1 value=40f}
T {40 fF against the 50-fin gate} -510 -185 0 0 0.2 0.2 {}
N -410 -140 -300 -140 {lab=ga}
N -300 -140 -120 -140 {lab=ga}
C {res.sym} -300 -70 0 0 {name=R1 value=10k}
N -300 -140 -300 -100 {lab=ga}
N -300 -40 -300 0 {lab=vcm}
T {10k to vcm: pads sit near 0.75 vdd} -280 -10 0 0 0.2 0.2 {}
N -760 0 -300 0 {lab=vcm}
C {res.sym} -300 70 0 0 {name=R2 value=10k}
N -300 0 -300 40 {lab=vcm}
N -300 100 -300 140 {lab=gb}
C {res.sym} -600 80 0 0 {name=R6 value=50}
C {lab_pin.sym} -600 30 0 0 {name=l1 lab=vdd}
N -600 30 -600 50 {lab=vdd}
N -600 110 -600 140 {lab=padn}
N -760 140 -600 140 {lab=padn}
N -600 140 -470 140 {lab=padn}
C {cap.sym} -440 140 3 0 {name=C2 value=40f}
N -410 140 -300 140 {lab=gb}
N -300 140 60 140 {lab=gb}
N 60 140 60 -140 {lab=gb}
N 60 -140 120 -140 {lab=gb}
C {res.sym} -80 -300 0 0 {name=R4 value=600}
N -80 -400 -80 -330 {lab=vdd}
N -80 -270 -80 -240 {lab=qb}
N -80 -240 -80 -170 {lab=qb}
N -80 -240 380 -240 {lab=qb}
C {res.sym} 160 -300 0 0 {name=R3 value=600}
T {600 ohm: light load, 0.4 V swing for ckbuf} 175 -290 0 0 0.2 0.2 {}
N 160 -400 160 -330 {lab=vdd}
N 160 -270 160 -200 {lab=q}
N 160 -200 160 -170 {lab=q}
N 160 -200 380 -200 {lab=q}
C {nfet.sym} -100 -140 0 0 {name=N1 model=nmos_lvt nfin=50}
N -80 -140 -60 -140 {lab=vss}
N -60 -140 -60 -80 {lab=vss}
N -60 -80 -80 -80 {lab=vss}
N -80 -110 -80 -80 {lab=vss}
C {lab_pin.sym} -80 -80 0 0 {name=l2 lab=vss}
C {nfet.sym} 140 -140 0 0 {name=N2 model=nmos_lvt nfin=50}
T {50 fins: 0.45 V out from the pad's 0.35 V, about 1 mA} 200 -110 0 0 0.2 0.2 {}
N 160 -140 180 -140 {lab=vss}
N 180 -140 180 -80 {lab=vss}
N 180 -80 160 -80 {lab=vss}
N 160 -110 160 -80 {lab=vss}
C {lab_pin.sym} 160 -80 0 0 {name=l3 lab=vss}
