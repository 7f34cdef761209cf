v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Deskew chain stage: AC-coupled CML pair biased from vcm} 100 -140 0 0 0.4 0.4 {}
C {iopin.sym} 100 -60 0 1 {name=p1 lab=vdd}
C {iopin.sym} 100 -30 0 1 {name=p2 lab=vss}
C {iopin.sym} 100 0 0 1 {name=p3 lab=vcm}
C {iopin.sym} 100 110 0 1 {name=p4 lab=inp}
C {iopin.sym} 100 400 0 1 {name=p5 lab=inn}
C {iopin.sym} 1000 60 0 0 {name=p6 lab=outp}
C {iopin.sym} 1000 20 0 0 {name=p7 lab=outn}

C {cap.sym} 300 140 0 0 {name=C1 value=48f}
C {cap.sym} 800 140 0 0 {name=C2 value=48f}
T {48 fF: about 0.9 of the
swing reaches the gate} 160 135 0 0 0.2 0.2 {}
C {res.sym} 300 260 0 0 {name=R1 value=3.5k}
C {res.sym} 800 260 0 0 {name=R2 value=3.5k}
T {3.5k to vcm: offsets not passed on.
170 ps, so the coupling recharges
within the first 26 periods at ss_cold} 100 330 0 0 0.2 0.2 {}
C {res.sym} 420 110 0 0 {name=R3 value=650}
C {res.sym} 680 110 0 0 {name=R4 value=650}
T {650 ohm: 0.32 V drop at ss_hot,
gm R near 3, so the chain limits there} 160 30 0 0 0.2 0.2 {}
C {nfet.sym} 400 200 0 0 {name=N1 model=nmos_rvt nfin=96}
C {nfet.sym} 700 200 0 1 {name=N2 model=nmos_rvt nfin=96}
T {96 RVT fins: the source resistor
takes 50 mV of gate drive at ss_hot} 325 266 0 0 0.2 0.2 {}
C {res.sym} 550 290 0 0 {name=R5 value=50}
T {50 ohm shared by the pair: common-mode gain
near 2 against 3 differential at ss_hot,
so the chain rings less after a code change} 580 325 0 0 0.2 0.2 {}

C {lab_pin.sym} 420 60 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 680 60 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 300 310 0 0 {name=l3 lab=vcm}
C {lab_pin.sym} 800 310 0 0 {name=l4 lab=vcm}
C {lab_pin.sym} 450 200 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 650 200 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 550 340 0 0 {name=l7 lab=vss}

N 100 110 300 110 {lab=inp}
N 300 170 300 200 {lab=gatep}
N 300 200 380 200 {lab=gatep}
N 300 200 300 230 {lab=gatep}
N 300 290 300 310 {lab=vcm}

N 100 400 880 400 {lab=inn}
N 880 400 880 110 {lab=inn}
N 880 110 800 110 {lab=inn}
N 800 170 800 200 {lab=gaten}
N 720 200 800 200 {lab=gaten}
N 800 200 800 230 {lab=gaten}
N 800 290 800 310 {lab=vcm}

N 420 60 420 80 {lab=vdd}
N 420 140 420 155 {lab=outn}
N 420 155 420 170 {lab=outn}
N 420 155 500 155 {lab=outn}
N 500 155 500 20 {lab=outn}
N 500 20 1000 20 {lab=outn}

N 680 60 680 80 {lab=vdd}
N 680 140 680 155 {lab=outp}
N 680 155 680 170 {lab=outp}
N 680 155 750 155 {lab=outp}
N 750 155 750 60 {lab=outp}
N 750 60 1000 60 {lab=outp}

N 420 200 450 200 {lab=vss}
N 680 200 650 200 {lab=vss}
N 420 230 420 260 {lab=src}
N 680 230 680 260 {lab=src}
N 420 260 550 260 {lab=src}
N 550 260 680 260 {lab=src}
N 550 320 550 340 {lab=vss}
