v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase gate: t low while ph selects a one, c low while it selects a zero} 0 -410 0 0 0.3 0.3 {}
C {iopin.sym} -140 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -140 -360 0 1 {name=p2 lab=vss}
C {iopin.sym} -140 80 0 1 {name=p3 lab=ph}
C {iopin.sym} -140 -120 0 1 {name=p4 lab=x}
C {iopin.sym} -140 180 0 1 {name=p5 lab=xb}
C {iopin.sym} 840 -320 0 0 {name=p6 lab=t}
C {iopin.sym} 840 -130 0 0 {name=p7 lab=c}

T {4 fins: two-stack, drives one NAND4 input} 40 -112 0 0 0.2 0.2 {}
C {pfet.sym} 0 -200 2 1 {name=N1 model=pmos_slvt nfin=4}
C {pfet.sym} 200 -200 2 1 {name=N2 model=pmos_slvt nfin=4}
C {nfet.sym} 0 -40 0 0 {name=N3 model=nmos_slvt nfin=4}
N 20 -260 220 -260 {lab=vdd}
C {lab_pin.sym} 20 -260 0 0 {name=l1 lab=vdd}
N 20 -260 20 -230 {lab=vdd}
N 220 -260 220 -230 {lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -40 0 1 {name=l4 lab=vss}
N 140 -200 180 -200 {lab=ph}
C {lab_pin.sym} 140 -200 0 0 {name=l5 lab=ph}
N -140 -120 -20 -120 {lab=x}
N -20 -200 -20 -120 {lab=x}
N -20 -120 -20 -40 {lab=x}
N 20 -170 20 -130 {lab=t}
N 220 -170 220 -130 {lab=t}
N 20 -130 220 -130 {lab=t}
N 20 -130 20 -70 {lab=t}
N 220 -130 340 -130 {lab=t}
N 340 -130 340 -320 {lab=t}
N 340 -320 840 -320 {lab=t}

C {pfet.sym} 480 -200 2 1 {name=N4 model=pmos_slvt nfin=4}
C {pfet.sym} 680 -200 2 1 {name=N5 model=pmos_slvt nfin=4}
C {nfet.sym} 480 -40 0 0 {name=N6 model=nmos_slvt nfin=4}
N 500 -260 700 -260 {lab=vdd}
C {lab_pin.sym} 500 -260 0 0 {name=l6 lab=vdd}
N 500 -260 500 -230 {lab=vdd}
N 700 -260 700 -230 {lab=vdd}
C {lab_pin.sym} 500 -200 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 700 -200 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 500 -40 0 1 {name=l9 lab=vss}
N 620 -200 660 -200 {lab=ph}
C {lab_pin.sym} 620 -200 0 0 {name=l10 lab=ph}
N -140 180 380 180 {lab=xb}
N 380 180 380 -100 {lab=xb}
N 380 -100 460 -100 {lab=xb}
N 460 -200 460 -100 {lab=xb}
N 460 -100 460 -40 {lab=xb}
N 500 -170 500 -130 {lab=c}
N 700 -170 700 -130 {lab=c}
N 500 -130 700 -130 {lab=c}
N 500 -130 500 -70 {lab=c}
N 700 -130 840 -130 {lab=c}

T {4 fins: carries one path at a time} -120 100 0 0 0.2 0.2 {}
T {The ph foot is shared, so its drain always
reaches t or c and never floats} -120 125 0 0 0.2 0.2 {}
C {nfet.sym} 240 80 0 0 {name=N7 model=nmos_slvt nfin=4}
N 20 -10 20 20 {lab=s}
N 500 -10 500 20 {lab=s}
N 20 20 260 20 {lab=s}
N 260 20 500 20 {lab=s}
N 260 20 260 50 {lab=s}
N 260 110 260 140 {lab=vss}
C {lab_pin.sym} 260 140 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 260 80 0 1 {name=l12 lab=vss}
N -140 80 220 80 {lab=ph}
