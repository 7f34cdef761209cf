v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=de}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=deb}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=do}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=dob}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=ck}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=ckb}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=q}
C {iopin.sym} -400 0 0 0 {name=p11 lab=qb}
T {Even pair on ck, odd pair on ckb, no tail: q = de while ck is high} -60 -520 0 0 0.25 0.25 {}
C {res.sym} 0 -400 0 0 {name=R1 value=450}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=q}
T {450 ohm: 0.3 V swing at vcm 0.45 V} -60 -470 0 0 0.25 0.25 {}
C {res.sym} 0 -260 0 0 {name=R2 value=450}
C {lab_pin.sym} 0 -290 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 0 -230 0 1 {name=l4 lab=qb}
C {nfet.sym} 260 -400 0 0 {name=N1 model=nmos_slvt nfin=24}
C {lab_pin.sym} 280 -430 0 1 {name=l5 lab=qb}
C {lab_pin.sym} 240 -400 0 0 {name=l6 lab=de}
C {lab_pin.sym} 280 -370 0 1 {name=l7 lab=se}
C {lab_pin.sym} 280 -400 0 1 {name=l8 lab=vss}
T {24 fins SLVT: half the clock fins, little VDS taken from the clock FET} 200 -470 0 0 0.25 0.25 {}
C {nfet.sym} 260 -260 0 0 {name=N2 model=nmos_slvt nfin=24}
C {lab_pin.sym} 280 -290 0 1 {name=l9 lab=q}
C {lab_pin.sym} 240 -260 0 0 {name=l10 lab=deb}
C {lab_pin.sym} 280 -230 0 1 {name=l11 lab=se}
C {lab_pin.sym} 280 -260 0 1 {name=l12 lab=vss}
C {nfet.sym} 260 -120 0 0 {name=N5 model=nmos_lvt nfin=48}
C {lab_pin.sym} 280 -150 0 1 {name=l13 lab=se}
C {lab_pin.sym} 240 -120 0 0 {name=l14 lab=ckg}
C {lab_pin.sym} 280 -90 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 280 -120 0 1 {name=l16 lab=vss}
T {48 fins LVT: about 1 mA at vcm 0.45 V and 0.4 V clock} 200 -190 0 0 0.25 0.25 {}
C {nfet.sym} 520 -400 0 0 {name=N3 model=nmos_slvt nfin=24}
C {lab_pin.sym} 540 -430 0 1 {name=l17 lab=qb}
C {lab_pin.sym} 500 -400 0 0 {name=l18 lab=do}
C {lab_pin.sym} 540 -370 0 1 {name=l19 lab=so}
C {lab_pin.sym} 540 -400 0 1 {name=l20 lab=vss}
C {nfet.sym} 520 -260 0 0 {name=N4 model=nmos_slvt nfin=24}
C {lab_pin.sym} 540 -290 0 1 {name=l21 lab=q}
C {lab_pin.sym} 500 -260 0 0 {name=l22 lab=dob}
C {lab_pin.sym} 540 -230 0 1 {name=l23 lab=so}
C {lab_pin.sym} 540 -260 0 1 {name=l24 lab=vss}
C {nfet.sym} 520 -120 0 0 {name=N6 model=nmos_lvt nfin=48}
C {lab_pin.sym} 540 -150 0 1 {name=l25 lab=so}
C {lab_pin.sym} 500 -120 0 0 {name=l26 lab=ckbg}
C {lab_pin.sym} 540 -90 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 540 -120 0 1 {name=l28 lab=vss}
C {cap.sym} 780 -400 0 0 {name=C1 value=20f}
C {lab_pin.sym} 780 -430 0 1 {name=l29 lab=ck}
C {lab_pin.sym} 780 -370 0 1 {name=l30 lab=ckg}
T {20 fF against about 3 fF of gate: 0.87 of the clock reaches it} 720 -470 0 0 0.25 0.25 {}
C {res.sym} 780 -260 0 0 {name=R3 value=20k}
C {lab_pin.sym} 780 -290 0 1 {name=l31 lab=ckg}
C {lab_pin.sym} 780 -230 0 1 {name=l32 lab=vcm}
C {cap.sym} 780 -120 0 0 {name=C2 value=20f}
C {lab_pin.sym} 780 -150 0 1 {name=l33 lab=ckb}
C {lab_pin.sym} 780 -90 0 1 {name=l34 lab=ckbg}
C {res.sym} 780 20 0 0 {name=R4 value=20k}
C {lab_pin.sym} 780 -10 0 1 {name=l35 lab=ckbg}
C {lab_pin.sym} 780 50 0 1 {name=l36 lab=vcm}
