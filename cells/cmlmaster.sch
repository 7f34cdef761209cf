v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -620 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -620 220 0 1 {name=p2 lab=vss}
C {iopin.sym} -620 40 0 1 {name=p3 lab=vcm}
C {iopin.sym} -620 -180 0 1 {name=p4 lab=d}
C {iopin.sym} -620 -240 0 1 {name=p5 lab=db}
C {iopin.sym} -620 -80 0 1 {name=p6 lab=ck}
C {iopin.sym} -620 160 0 1 {name=p7 lab=ckb}
C {iopin.sym} 620 -260 0 0 {name=p8 lab=q}
C {iopin.sym} 620 -300 0 0 {name=p9 lab=qb}
C {res.sym} -40 -360 0 0 {name=R1 value=250}
C {res.sym} -300 -360 0 0 {name=R2 value=250}
T {250 ohm: cmllatch's 1 kohm at four times the current,
so the swing and the time constant stay those of the slave} 40 -400 0 0 0.2 0.2 {}
C {nfet.sym} -320 -180 0 0 {name=N1 model=nmos_slvt nfin=80}
C {nfet.sym} -60 -180 0 0 {name=N2 model=nmos_slvt nfin=80}
T {80 fins: four times cmllatch's pair halves the
sampler's input offset (12 mV / sqrt(nfin) a device)} -600 -150 0 0 0.2 0.2 {}
C {nfet.sym} 220 -180 0 0 {name=N3 model=nmos_slvt nfin=160}
C {nfet.sym} 480 -180 0 0 {name=N4 model=nmos_slvt nfin=160}
T {160 fins, twice the input pair: a threshold step here moves
the input offset 1.2 to 1.9 times as far, and at the lower
current density the pair steers fully (0.33 V held at
ss_hot against 0.27 V with 80 fins)} 400 -110 0 0 0.2 0.2 {}
C {nfet.sym} -190 -20 0 0 {name=N5 model=nmos_rvt nfin=96}
C {nfet.sym} 350 -20 0 0 {name=N6 model=nmos_rvt nfin=160}
T {96 fins track, 160 fins hold: cmllatch's
24 and 40 at four times the current} -20 -40 0 0 0.2 0.2 {}
T {RVT, not LVT: an LVT clock FET leaks enough near
the clock low to let the line flip a holding latch} -20 10 0 0 0.2 0.2 {}
C {cap.sym} -480 -50 0 0 {name=C1 value=80f}
C {res.sym} -380 10 0 0 {name=R3 value=5k}
C {cap.sym} -480 130 2 0 {name=C2 value=80f}
C {res.sym} -380 70 2 0 {name=R4 value=5k}
T {80 fF against about 8 fF of gate keeps most of the clock swing} -440 140 0 0 0.2 0.2 {}
T {5 kohm: the same 0.4 GHz corner as cmllatch's 20 kohm and 20 fF} -440 160 0 0 0.2 0.2 {}
N -620 -420 -300 -420 {lab=vdd}
N -300 -420 -40 -420 {lab=vdd}
N -300 -420 -300 -390 {lab=vdd}
N -40 -420 -40 -390 {lab=vdd}
N -300 -330 -300 -300 {lab=qb}
N -300 -300 -300 -210 {lab=qb}
N -300 -300 240 -300 {lab=qb}
N 240 -300 440 -300 {lab=qb}
N 440 -300 620 -300 {lab=qb}
N 240 -300 240 -210 {lab=qb}
N 440 -300 440 -180 {lab=qb}
N 440 -180 460 -180 {lab=qb}
N -40 -330 -40 -260 {lab=q}
N -40 -260 -40 -210 {lab=q}
N -40 -260 180 -260 {lab=q}
N 180 -260 500 -260 {lab=q}
N 500 -260 620 -260 {lab=q}
N 180 -260 180 -180 {lab=q}
N 180 -180 200 -180 {lab=q}
N 500 -260 500 -210 {lab=q}
N -620 -180 -340 -180 {lab=d}
N -620 -240 -100 -240 {lab=db}
N -100 -240 -100 -180 {lab=db}
N -100 -180 -80 -180 {lab=db}
N -300 -150 -300 -120 {lab=track}
N -40 -150 -40 -120 {lab=track}
N -300 -120 -170 -120 {lab=track}
N -170 -120 -40 -120 {lab=track}
N -170 -120 -170 -50 {lab=track}
N 240 -150 240 -120 {lab=hold}
N 500 -150 500 -120 {lab=hold}
N 240 -120 370 -120 {lab=hold}
N 370 -120 500 -120 {lab=hold}
N 370 -120 370 -50 {lab=hold}
N -300 -180 -280 -180 {lab=vss}
N -40 -180 -20 -180 {lab=vss}
N 240 -180 260 -180 {lab=vss}
N 500 -180 520 -180 {lab=vss}
N -170 -20 -150 -20 {lab=vss}
N 370 -20 390 -20 {lab=vss}
N -170 10 -170 40 {lab=vss}
N 370 10 370 40 {lab=vss}
N -620 -80 -480 -80 {lab=ck}
N -480 -20 -380 -20 {lab=ckg}
N -380 -20 -210 -20 {lab=ckg}
N -620 40 -380 40 {lab=vcm}
N -620 160 -480 160 {lab=ckb}
N -480 100 -380 100 {lab=ckbg}
N -380 100 310 100 {lab=ckbg}
N 310 100 310 -20 {lab=ckbg}
N 310 -20 330 -20 {lab=ckbg}
C {lab_pin.sym} -280 -180 0 1 {name=l1 lab=vss}
C {lab_pin.sym} -20 -180 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 260 -180 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 520 -180 0 1 {name=l4 lab=vss}
C {lab_pin.sym} -150 -20 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 390 -20 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -170 40 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 370 40 0 0 {name=l8 lab=vss}
C {lab_wire.sym} -170 -80 0 0 {name=l9 lab=track}
C {lab_wire.sym} 370 -80 0 0 {name=l10 lab=hold}
C {lab_wire.sym} -280 -20 0 0 {name=l11 lab=ckg}
C {lab_wire.sym} 0 100 0 0 {name=l12 lab=ckbg}
