v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two tail-less mirror stages with swapped inputs, a second mirror stage between them, two inverters} -200 -580 0 0 0.25 0.25 {}
C {iopin.sym} -200 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 -120 0 1 {name=p2 lab=vss}
C {iopin.sym} -200 -280 0 1 {name=p3 lab=a}
C {iopin.sym} -200 -200 0 1 {name=p4 lab=ab}
C {iopin.sym} 1640 -280 0 0 {name=p5 lab=y}
N -200 -420 1520 -420 {lab=vdd}
N -200 -120 1520 -120 {lab=vss}
T {8 fins: mirror level near mid-rail; o1 and o2 share it, so it cancels in the next stage} -40 -490 0 0 0.25 0.25 {}
T {4 fins SLVT: about 100 uA a side at the CML common mode} -40 -90 0 0 0.25 0.25 {}

C {pfet.sym} 20 -360 2 0 {name=N7 model=pmos_slvt nfin=8}
C {pfet.sym} 180 -360 2 1 {name=N8 model=pmos_slvt nfin=8}
C {nfet.sym} -20 -200 0 0 {name=N5 model=nmos_slvt nfin=4}
C {nfet.sym} 220 -200 0 1 {name=N6 model=nmos_slvt nfin=4}
N 0 -420 0 -390 {lab=vdd}
N 0 -390 0 -360 {lab=vdd}
N 200 -420 200 -390 {lab=vdd}
N 200 -390 200 -360 {lab=vdd}
N 40 -360 80 -360 {lab=m2}
N 80 -360 160 -360 {lab=m2}
N 80 -360 80 -280 {lab=m2}
N 80 -280 0 -280 {lab=m2}
N 0 -330 0 -280 {lab=m2}
N 0 -280 0 -230 {lab=m2}
N 200 -330 200 -280 {lab=o2}
N 200 -280 200 -230 {lab=o2}
N 200 -280 240 -280 {lab=o2}
C {lab_pin.sym} 240 -280 0 1 {name=l1 lab=o2}
N 0 -200 0 -170 {lab=vss}
N 0 -170 0 -120 {lab=vss}
N 200 -200 200 -170 {lab=vss}
N 200 -170 200 -120 {lab=vss}
N -200 -200 -40 -200 {lab=ab}
N 240 -200 320 -200 {lab=a}
N 320 -200 400 -200 {lab=a}
N 320 -200 320 -160 {lab=a}
C {lab_pin.sym} 320 -160 0 1 {name=l2 lab=a}

C {pfet.sym} 460 -360 2 0 {name=N3 model=pmos_slvt nfin=8}
C {pfet.sym} 620 -360 2 1 {name=N4 model=pmos_slvt nfin=8}
C {nfet.sym} 420 -200 0 0 {name=N1 model=nmos_slvt nfin=4}
C {nfet.sym} 660 -200 0 1 {name=N2 model=nmos_slvt nfin=4}
N 440 -420 440 -390 {lab=vdd}
N 440 -390 440 -360 {lab=vdd}
N 640 -420 640 -390 {lab=vdd}
N 640 -390 640 -360 {lab=vdd}
N 480 -360 520 -360 {lab=m1}
N 520 -360 600 -360 {lab=m1}
N 520 -360 520 -280 {lab=m1}
N 520 -280 440 -280 {lab=m1}
N 440 -330 440 -280 {lab=m1}
N 440 -280 440 -230 {lab=m1}
N 640 -330 640 -280 {lab=o1}
N 640 -280 640 -230 {lab=o1}
N 440 -200 440 -170 {lab=vss}
N 440 -170 440 -120 {lab=vss}
N 640 -200 640 -170 {lab=vss}
N 640 -170 640 -120 {lab=vss}
N 680 -200 720 -200 {lab=ab}
C {lab_pin.sym} 720 -200 0 1 {name=l3 lab=ab}
N 640 -280 820 -280 {lab=o1}
N 820 -280 820 -200 {lab=o1}
N 820 -200 880 -200 {lab=o1}

C {pfet.sym} 940 -360 2 0 {name=N11 model=pmos_slvt nfin=8}
C {pfet.sym} 1100 -360 2 1 {name=N12 model=pmos_slvt nfin=8}
C {nfet.sym} 900 -200 0 0 {name=N9 model=nmos_slvt nfin=4}
C {nfet.sym} 1140 -200 0 1 {name=N10 model=nmos_slvt nfin=4}
T {Second stage compares o1 with o2,
so the input common mode drops out} 880 -510 0 0 0.25 0.25 {}
N 920 -420 920 -390 {lab=vdd}
N 920 -390 920 -360 {lab=vdd}
N 1120 -420 1120 -390 {lab=vdd}
N 1120 -390 1120 -360 {lab=vdd}
N 960 -360 1000 -360 {lab=m3}
N 1000 -360 1080 -360 {lab=m3}
N 1000 -360 1000 -280 {lab=m3}
N 1000 -280 920 -280 {lab=m3}
N 920 -330 920 -280 {lab=m3}
N 920 -280 920 -230 {lab=m3}
N 1120 -330 1120 -280 {lab=q}
N 1120 -280 1120 -230 {lab=q}
N 920 -200 920 -170 {lab=vss}
N 920 -170 920 -120 {lab=vss}
N 1120 -200 1120 -170 {lab=vss}
N 1120 -170 1120 -120 {lab=vss}
N 1160 -200 1200 -200 {lab=o2}
C {lab_pin.sym} 1200 -200 0 1 {name=l4 lab=o2}
N 1120 -280 1320 -280 {lab=q}

C {pfet.sym} 1340 -360 2 1 {name=N13p model=pmos_slvt nfin=4}
C {nfet.sym} 1340 -200 0 0 {name=N13n model=nmos_slvt nfin=4}
T {Restores full swing} 1290 -490 0 0 0.25 0.25 {}
N 1320 -360 1320 -280 {lab=q}
N 1320 -280 1320 -200 {lab=q}
N 1360 -420 1360 -390 {lab=vdd}
N 1360 -390 1360 -360 {lab=vdd}
N 1360 -330 1360 -280 {lab=n}
N 1360 -280 1360 -230 {lab=n}
N 1360 -200 1360 -170 {lab=vss}
N 1360 -170 1360 -120 {lab=vss}
N 1360 -280 1480 -280 {lab=n}

C {pfet.sym} 1500 -360 2 1 {name=N15p model=pmos_slvt nfin=8}
C {nfet.sym} 1500 -200 0 0 {name=N15n model=nmos_slvt nfin=8}
T {8 fins: drives the
pre-driver or demux8} 1460 -510 0 0 0.25 0.25 {}
N 1480 -360 1480 -280 {lab=n}
N 1480 -280 1480 -200 {lab=n}
N 1520 -420 1520 -390 {lab=vdd}
N 1520 -390 1520 -360 {lab=vdd}
N 1520 -330 1520 -280 {lab=y}
N 1520 -280 1520 -230 {lab=y}
N 1520 -200 1520 -170 {lab=vss}
N 1520 -170 1520 -120 {lab=vss}
N 1520 -280 1640 -280 {lab=y}
