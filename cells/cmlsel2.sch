v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Even pair on ck, odd pair on ckb, no tail: q = de while ck is high} -340 -560 0 0 0.25 0.25 {}
C {iopin.sym} -340 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -340 70 0 1 {name=p2 lab=vss}
C {iopin.sym} -340 30 0 1 {name=p3 lab=vcm}
C {iopin.sym} -340 -200 0 1 {name=p4 lab=de}
C {iopin.sym} 320 -200 0 0 {name=p5 lab=deb}
C {iopin.sym} 480 -200 0 1 {name=p6 lab=do}
C {iopin.sym} 940 -200 0 0 {name=p7 lab=dob}
C {iopin.sym} -340 -140 0 1 {name=p8 lab=ck}
C {iopin.sym} 940 -140 0 0 {name=p9 lab=ckb}
C {iopin.sym} 940 -340 0 0 {name=p10 lab=q}
C {iopin.sym} 940 -300 0 0 {name=p11 lab=qb}
N -340 -480 20 -480 {lab=vdd}
N 20 -480 220 -480 {lab=vdd}
N 20 -480 20 -450 {lab=vdd}
N 220 -480 220 -450 {lab=vdd}
C {res.sym} 20 -420 0 0 {name=R2 value=650}
C {res.sym} 220 -420 0 0 {name=R1 value=650}
T {650 ohm: 0.33 V swing at ss_hot; lowest
level 0.24 V at ss_cold} 260 -450 0 0 0.2 0.2 {}
N 20 -390 20 -300 {lab=qb}
N 20 -300 20 -230 {lab=qb}
N 20 -300 580 -300 {lab=qb}
N 580 -300 940 -300 {lab=qb}
N 580 -230 580 -300 {lab=qb}
N 220 -390 220 -340 {lab=q}
N 220 -340 220 -230 {lab=q}
N 220 -340 780 -340 {lab=q}
N 780 -340 940 -340 {lab=q}
N 780 -230 780 -340 {lab=q}
C {nfet.sym} 0 -200 0 0 {name=N1 model=nmos_slvt nfin=40}
C {nfet.sym} 240 -200 0 1 {name=N2 model=nmos_slvt nfin=40}
C {lab_pin.sym} 20 -200 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 220 -200 0 0 {name=l2 lab=vss}
N -340 -200 -20 -200 {lab=de}
N 260 -200 320 -200 {lab=deb}
T {40 fins SLVT: a smaller VGS leaves the clock
FET out of deep triode at ss_hot (0.15 V VDS)} 260 -285 0 0 0.2 0.2 {}
C {nfet.sym} 560 -200 0 0 {name=N3 model=nmos_slvt nfin=40}
C {nfet.sym} 800 -200 0 1 {name=N4 model=nmos_slvt nfin=40}
C {lab_pin.sym} 580 -200 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 780 -200 0 0 {name=l4 lab=vss}
N 480 -200 540 -200 {lab=do}
N 820 -200 940 -200 {lab=dob}
N 20 -170 120 -170 {lab=net1}
N 120 -170 220 -170 {lab=net1}
N 120 -170 120 -110 {lab=net1}
N 580 -170 680 -170 {lab=net2}
N 680 -170 780 -170 {lab=net2}
N 680 -170 680 -110 {lab=net2}
C {nfet.sym} 100 -80 0 0 {name=N5 model=nmos_lvt nfin=32}
C {nfet.sym} 700 -80 0 1 {name=N6 model=nmos_lvt nfin=32}
T {32 fins LVT: less current on the off side at the low
clock level; wider clock FETs lower the swing} 200 -50 0 0 0.2 0.2 {}
N 120 -50 120 70 {lab=vss}
N 120 -80 160 -80 {lab=vss}
N 160 -80 160 70 {lab=vss}
N 680 -50 680 70 {lab=vss}
N 680 -80 640 -80 {lab=vss}
N 640 -80 640 70 {lab=vss}
N -340 70 120 70 {lab=vss}
N 120 70 160 70 {lab=vss}
N 160 70 640 70 {lab=vss}
N 640 70 680 70 {lab=vss}
C {cap.sym} -60 -110 0 0 {name=C1 value=20f}
C {res.sym} -60 -20 0 0 {name=R3 value=20k}
T {20 fF against the 32-fin gate:
0.94 of the clock reaches it} -300 -125 0 0 0.2 0.2 {}
T {20 kohm with the 20 fF cap:
0.4 GHz high-pass corner} -300 -40 0 0 0.2 0.2 {}
N -340 -140 -60 -140 {lab=ck}
N -60 -80 80 -80 {lab=net3}
N -60 -80 -60 -50 {lab=net3}
N -60 10 -60 30 {lab=vcm}
N -60 30 -340 30 {lab=vcm}
C {cap.sym} 860 -110 0 0 {name=C2 value=20f}
C {res.sym} 860 -20 0 0 {name=R4 value=20k}
N 860 -140 940 -140 {lab=ckb}
N 720 -80 860 -80 {lab=net4}
N 860 -80 860 -50 {lab=net4}
N 860 10 860 30 {lab=vcm}
C {lab_pin.sym} 860 30 0 1 {name=l5 lab=vcm}
