v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=padp}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=padn}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=q}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=qb}
C {res.sym} -300 -200 0 0 {name=R5 value=50}
C {lab_pin.sym} -300 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -300 -170 0 0 {name=l2 lab=padp}
T {50 ohm to vdd as on the data line} -240 -220 0 0 0.2 0.2 {}
C {res.sym} 0 -200 0 0 {name=R6 value=50}
C {lab_pin.sym} 0 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 0 -170 0 0 {name=l4 lab=padn}
C {cap.sym} 0 0 0 0 {name=C1 value=40f}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=padp}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=ga}
T {40 fF against the 50-fin gate} 60 -20 0 0 0.2 0.2 {}
C {cap.sym} 300 0 0 0 {name=C2 value=40f}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=padn}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=gb}
C {res.sym} 0 160 0 0 {name=R1 value=10k}
C {lab_pin.sym} 0 130 0 0 {name=l9 lab=ga}
C {lab_pin.sym} 0 190 0 0 {name=l10 lab=vcm}
T {10k to vcm: pads sit near 0.75 vdd} 60 140 0 0 0.2 0.2 {}
C {res.sym} 300 160 0 0 {name=R2 value=10k}
C {lab_pin.sym} 300 130 0 0 {name=l11 lab=gb}
C {lab_pin.sym} 300 190 0 0 {name=l12 lab=vcm}
C {res.sym} 0 320 0 0 {name=R3 value=600}
C {lab_pin.sym} 0 290 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 350 0 0 {name=l14 lab=q}
T {600 ohm: light load, 0.4 V swing for ckbuf} 60 300 0 0 0.2 0.2 {}
C {res.sym} 300 320 0 0 {name=R4 value=600}
C {lab_pin.sym} 300 290 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 300 350 0 0 {name=l16 lab=qb}
C {nfet.sym} 0 480 0 0 {name=N1 model=nmos_lvt nfin=50}
C {lab_pin.sym} 20 450 0 0 {name=l17 lab=qb}
C {lab_pin.sym} -20 480 0 0 {name=l18 lab=ga}
C {lab_pin.sym} 20 510 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=vss}
T {50 fins: 0.45 V out from the pad's 0.35 V, about 1 mA} 60 460 0 0 0.2 0.2 {}
C {nfet.sym} 300 480 0 0 {name=N2 model=nmos_lvt nfin=50}
C {lab_pin.sym} 320 450 0 0 {name=l21 lab=q}
C {lab_pin.sym} 280 480 0 0 {name=l22 lab=gb}
C {lab_pin.sym} 320 510 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 480 0 1 {name=l24 lab=vss}
