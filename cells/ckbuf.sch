v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -60 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -60 300 0 1 {name=p2 lab=vss}
C {iopin.sym} -60 100 0 1 {name=p3 lab=vcm}
C {iopin.sym} -60 0 0 1 {name=p4 lab=a}
C {iopin.sym} -60 200 0 1 {name=p5 lab=ab}
C {iopin.sym} 1060 -110 0 0 {name=p6 lab=q}
C {iopin.sym} 1060 -80 0 0 {name=p7 lab=qb}
C {cap.sym} 100 0 3 0 {name=C1 value=100f}
C {cap.sym} 100 200 3 0 {name=C2 value=100f}
T {100 fF: 0.85 of the input
reaches the 200-fin gate} 0 130 0 0 0.2 0.2 {}
C {res.sym} 240 30 0 0 {name=R1 value=10k}
C {res.sym} 240 170 2 0 {name=R2 value=10k}
T {10k to vcm: 160 MHz corner.
Low value because gate-drain
leakage lifts the gate} 300 80 0 0 0.2 0.2 {}
C {res.sym} 920 -160 0 0 {name=R3 value=110}
C {res.sym} 580 -160 0 0 {name=R4 value=110}
T {110 ohm: spine and 18 inputs,
tau 13 ps at tt} 660 -180 0 0 0.2 0.2 {}
C {nfet.sym} 560 0 0 0 {name=N1 model=nmos_lvt nfin=200}
C {nfet.sym} 900 0 0 0 {name=N2 model=nmos_lvt nfin=200}
C {lab_pin.sym} 580 60 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 920 60 0 0 {name=l2 lab=vss}
T {200 fins: 0.3 V into 140 fF
at ss_hot, about 5.5 mA} 620 60 0 0 0.2 0.2 {}
N -60 -240 580 -240 {lab=vdd}
N 580 -240 920 -240 {lab=vdd}
N 580 -240 580 -190 {lab=vdd}
N 920 -240 920 -190 {lab=vdd}
N -60 0 70 0 {lab=a}
N 130 0 240 0 {lab=ga}
N 240 0 540 0 {lab=ga}
N -60 200 70 200 {lab=ab}
N 130 200 240 200 {lab=gb}
N 240 200 840 200 {lab=gb}
N 840 200 840 0 {lab=gb}
N 840 0 880 0 {lab=gb}
N -60 100 240 100 {lab=vcm}
N 240 60 240 100 {lab=vcm}
N 240 100 240 140 {lab=vcm}
N 580 -130 580 -80 {lab=qb}
N 580 -80 580 -30 {lab=qb}
N 580 -80 1060 -80 {lab=qb}
N 920 -130 920 -110 {lab=q}
N 920 -110 920 -30 {lab=q}
N 920 -110 1060 -110 {lab=q}
N 580 0 580 30 {lab=vss}
N 580 30 580 60 {lab=vss}
N 920 0 920 30 {lab=vss}
N 920 30 920 60 {lab=vss}
