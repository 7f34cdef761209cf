v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four-input NAND} 80 -360 0 0 0.3 0.3 {}
C {iopin.sym} -120 -340 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 -300 0 1 {name=p2 lab=vss}
C {iopin.sym} -120 -60 0 1 {name=p3 lab=a}
C {iopin.sym} -120 20 0 1 {name=p4 lab=b}
C {iopin.sym} -120 100 0 1 {name=p5 lab=c}
C {iopin.sym} -120 180 0 1 {name=p6 lab=d}
C {iopin.sym} 860 -130 0 0 {name=p7 lab=y}

C {pfet.sym} 40 -200 2 1 {name=N1 model=pmos_slvt nfin=4}
C {pfet.sym} 180 -200 2 1 {name=N2 model=pmos_slvt nfin=4}
C {pfet.sym} 320 -200 2 1 {name=N3 model=pmos_slvt nfin=4}
C {pfet.sym} 460 -200 2 1 {name=N4 model=pmos_slvt nfin=4}
N 0 -270 60 -270 {lab=vdd}
C {lab_pin.sym} 0 -270 0 0 {name=l1 lab=vdd}
N 60 -270 200 -270 {lab=vdd}
N 200 -270 340 -270 {lab=vdd}
N 340 -270 480 -270 {lab=vdd}
N 60 -270 60 -230 {lab=vdd}
N 200 -270 200 -230 {lab=vdd}
N 340 -270 340 -230 {lab=vdd}
N 480 -270 480 -230 {lab=vdd}
C {lab_pin.sym} 60 -200 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 200 -200 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 340 -200 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 480 -200 0 1 {name=l5 lab=vdd}
N 60 -170 60 -130 {lab=y}
N 200 -170 200 -130 {lab=y}
N 340 -170 340 -130 {lab=y}
N 480 -170 480 -130 {lab=y}
N 60 -130 200 -130 {lab=y}
N 200 -130 340 -130 {lab=y}
N 340 -130 480 -130 {lab=y}
N 480 -130 620 -130 {lab=y}
N 620 -130 620 -90 {lab=y}
N 620 -130 860 -130 {lab=y}

T {8 fins in the four-stack} 720 50 0 0 0.2 0.2 {}
C {nfet.sym} 600 -60 0 0 {name=N5 model=nmos_slvt nfin=8}
C {nfet.sym} 600 20 0 0 {name=N6 model=nmos_slvt nfin=8}
C {nfet.sym} 600 100 0 0 {name=N7 model=nmos_slvt nfin=8}
C {nfet.sym} 600 180 0 0 {name=N8 model=nmos_slvt nfin=8}
N 620 -30 620 -10 {lab=n1}
N 620 50 620 70 {lab=n2}
N 620 130 620 150 {lab=n3}
N 620 210 620 240 {lab=vss}
C {lab_pin.sym} 620 240 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 620 -60 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 20 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 620 180 0 1 {name=l10 lab=vss}

N -120 -60 20 -60 {lab=a}
N 20 -60 580 -60 {lab=a}
N 20 -200 20 -60 {lab=a}
N -120 20 160 20 {lab=b}
N 160 20 580 20 {lab=b}
N 160 -200 160 20 {lab=b}
N -120 100 300 100 {lab=c}
N 300 100 580 100 {lab=c}
N 300 -200 300 100 {lab=c}
N -120 180 440 180 {lab=d}
N 440 180 580 180 {lab=d}
N 440 -200 440 180 {lab=d}
