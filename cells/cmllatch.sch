v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=vcm}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=d}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=db}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=ck}
C {iopin.sym} -600 -60 0 0 {name=p7 lab=ckb}
C {iopin.sym} -600 -20 0 0 {name=p8 lab=q}
C {iopin.sym} -600 20 0 0 {name=p9 lab=qb}
C {res.sym} -200 -300 0 0 {name=R1 value=1000}
C {lab_pin.sym} -200 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -200 -270 0 1 {name=l2 lab=q}
C {res.sym} 0 -300 0 0 {name=R2 value=1000}
C {lab_pin.sym} 0 -330 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 0 -270 0 1 {name=l4 lab=qb}
T {1 kohm: 0.42 V swing at tt, 0.32 V at ss_hot; the low level must sit near the hold node so the off latching FET is off} 80 -330 0 0 0.2 0.2 {}
C {nfet.sym} -300 -100 0 0 {name=N1 model=nmos_slvt nfin=20}
C {lab_pin.sym} -280 -130 0 1 {name=l5 lab=qb}
C {lab_pin.sym} -320 -100 0 0 {name=l6 lab=d}
C {lab_pin.sym} -280 -70 0 1 {name=l7 lab=track}
C {lab_pin.sym} -280 -100 0 1 {name=l8 lab=vss}
C {nfet.sym} -100 -100 0 0 {name=N2 model=nmos_slvt nfin=20}
C {lab_pin.sym} -80 -130 0 1 {name=l9 lab=q}
C {lab_pin.sym} -120 -100 0 0 {name=l10 lab=db}
C {lab_pin.sym} -80 -70 0 1 {name=l11 lab=track}
C {lab_pin.sym} -80 -100 0 1 {name=l12 lab=vss}
T {20 fins: low VGS leaves VDS for the clock FET at 0.525 V in} -380 -160 0 0 0.2 0.2 {}
C {nfet.sym} 100 -100 0 0 {name=N3 model=nmos_slvt nfin=20}
C {lab_pin.sym} 120 -130 0 1 {name=l13 lab=qb}
C {lab_pin.sym} 80 -100 0 0 {name=l14 lab=q}
C {lab_pin.sym} 120 -70 0 1 {name=l15 lab=hold}
C {lab_pin.sym} 120 -100 0 1 {name=l16 lab=vss}
C {nfet.sym} 300 -100 0 0 {name=N4 model=nmos_slvt nfin=20}
C {lab_pin.sym} 320 -130 0 1 {name=l17 lab=q}
C {lab_pin.sym} 280 -100 0 0 {name=l18 lab=qb}
C {lab_pin.sym} 320 -70 0 1 {name=l19 lab=hold}
C {lab_pin.sym} 320 -100 0 1 {name=l20 lab=vss}
T {20 fins: holds a full-swing line step against the leak of the tracking side} 100 -160 0 0 0.2 0.2 {}
C {nfet.sym} -200 100 0 0 {name=N5 model=nmos_rvt nfin=24}
C {lab_pin.sym} -180 70 0 1 {name=l21 lab=track}
C {lab_pin.sym} -220 100 0 0 {name=l22 lab=ckg}
C {lab_pin.sym} -180 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -180 100 0 1 {name=l24 lab=vss}
C {nfet.sym} 200 100 0 0 {name=N6 model=nmos_rvt nfin=40}
C {lab_pin.sym} 220 70 0 1 {name=l25 lab=hold}
C {lab_pin.sym} 180 100 0 0 {name=l26 lab=ckbg}
C {lab_pin.sym} 220 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l28 lab=vss}
T {24 fins track, 40 fins hold: the stronger hold side closes the latch before the next stage opens} -300 180 0 0 0.2 0.2 {}
T {RVT, not LVT: an LVT clock FET leaks enough near the clock low to let the line flip a holding latch} -300 160 0 0 0.2 0.2 {}
C {cap.sym} -500 300 0 0 {name=C1 value=20f}
C {lab_pin.sym} -500 270 0 1 {name=l29 lab=ck}
C {lab_pin.sym} -500 330 0 1 {name=l30 lab=ckg}
C {res.sym} -400 300 0 0 {name=R3 value=20k}
C {lab_pin.sym} -400 270 0 1 {name=l31 lab=ckg}
C {lab_pin.sym} -400 330 0 1 {name=l32 lab=vcm}
C {cap.sym} -200 300 0 0 {name=C2 value=20f}
C {lab_pin.sym} -200 270 0 1 {name=l33 lab=ckb}
C {lab_pin.sym} -200 330 0 1 {name=l34 lab=ckbg}
C {res.sym} -100 300 0 0 {name=R4 value=20k}
C {lab_pin.sym} -100 270 0 1 {name=l35 lab=ckbg}
C {lab_pin.sym} -100 330 0 1 {name=l36 lab=vcm}
T {20 fF against about 2 fF of gate keeps most of the clock swing} 0 290 0 0 0.2 0.2 {}
T {20 kohm: 0.4 GHz corner, settles in 2 ns} 0 310 0 0 0.2 0.2 {}
