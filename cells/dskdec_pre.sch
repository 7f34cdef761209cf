v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Predecoder: thermb(k) is low while the 3-bit code is k or more} -240 -560 0 0 0.3 0.3 {}
C {iopin.sym} -240 -460 0 1 {name=p1 lab=code0}
C {iopin.sym} -240 -420 0 1 {name=p2 lab=code1}
C {iopin.sym} -240 -380 0 1 {name=p3 lab=code2}
C {iopin.sym} -240 -280 0 1 {name=p4 lab=vdd}
C {iopin.sym} -240 280 0 1 {name=p5 lab=vss}
N -240 -280 2020 -280 {lab=vdd}
N -240 280 2020 280 {lab=vss}
T {Logic at 1 LVT fin:
the code changes slowly} 460 -200 0 0 0.2 0.2 {}

T {NOR3} 0 -330 0 0 0.25 0.25 {}
C {pfet.sym} 0 -220 2 1 {name=N1 model=pmos_lvt nfin=1}
C {pfet.sym} 0 -140 2 1 {name=N2 model=pmos_lvt nfin=1}
C {pfet.sym} 0 -60 2 1 {name=N3 model=pmos_lvt nfin=1}
C {nfet.sym} 0 60 0 0 {name=N4 model=nmos_lvt nfin=1}
C {nfet.sym} 200 60 0 0 {name=N5 model=nmos_lvt nfin=1}
C {nfet.sym} 400 60 0 0 {name=N6 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 -220 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -140 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 220 60 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l6 lab=vss}
N -20 -220 -60 -220 {lab=code0}
C {lab_pin.sym} -60 -220 0 0 {name=l7 lab=code0}
N -20 -140 -60 -140 {lab=code1}
C {lab_pin.sym} -60 -140 0 0 {name=l8 lab=code1}
N -20 -60 -60 -60 {lab=code2}
C {lab_pin.sym} -60 -60 0 0 {name=l9 lab=code2}
N -20 60 -60 60 {lab=code0}
C {lab_pin.sym} -60 60 0 0 {name=l10 lab=code0}
N 180 60 140 60 {lab=code1}
C {lab_pin.sym} 140 60 0 0 {name=l11 lab=code1}
N 380 60 340 60 {lab=code2}
C {lab_pin.sym} 340 60 0 0 {name=l12 lab=code2}
N 20 -280 20 -250 {lab=vdd}
N 20 -190 20 -170 {lab=p1a}
N 20 -110 20 -90 {lab=p1b}
N 20 -30 20 0 {lab=thermb1}
N 20 0 20 30 {lab=thermb1}
N 20 0 220 0 {lab=thermb1}
N 220 0 220 30 {lab=thermb1}
N 220 0 420 0 {lab=thermb1}
N 420 0 420 30 {lab=thermb1}
N 420 0 520 0 {lab=thermb1}
C {iopin.sym} 520 0 0 0 {name=p6 lab=thermb1}
N 20 90 20 280 {lab=vss}
N 220 90 220 280 {lab=vss}
N 420 90 420 280 {lab=vss}

T {NOR2} 800 -330 0 0 0.25 0.25 {}
C {pfet.sym} 800 -140 2 1 {name=N7 model=pmos_lvt nfin=1}
C {pfet.sym} 800 -60 2 1 {name=N8 model=pmos_lvt nfin=1}
C {nfet.sym} 800 60 0 0 {name=N9 model=nmos_lvt nfin=1}
C {nfet.sym} 1000 60 0 0 {name=N10 model=nmos_lvt nfin=1}
C {lab_pin.sym} 820 -140 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 820 -60 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 820 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1020 60 0 1 {name=l16 lab=vss}
N 780 -140 740 -140 {lab=code1}
C {lab_pin.sym} 740 -140 0 0 {name=l17 lab=code1}
N 780 -60 740 -60 {lab=code2}
C {lab_pin.sym} 740 -60 0 0 {name=l18 lab=code2}
N 780 60 740 60 {lab=code1}
C {lab_pin.sym} 740 60 0 0 {name=l19 lab=code1}
N 980 60 940 60 {lab=code2}
C {lab_pin.sym} 940 60 0 0 {name=l20 lab=code2}
N 820 -280 820 -170 {lab=vdd}
N 820 -110 820 -90 {lab=p2a}
N 820 -30 820 0 {lab=thermb2}
N 820 0 820 30 {lab=thermb2}
N 820 0 1020 0 {lab=thermb2}
N 1020 0 1020 30 {lab=thermb2}
N 1020 0 1120 0 {lab=thermb2}
C {iopin.sym} 1120 0 0 0 {name=p7 lab=thermb2}
N 820 90 820 280 {lab=vss}
N 1020 90 1020 280 {lab=vss}

T {AOI21} 1400 -330 0 0 0.25 0.25 {}
C {pfet.sym} 1400 -140 2 1 {name=N11 model=pmos_lvt nfin=1}
C {pfet.sym} 1600 -140 2 1 {name=N12 model=pmos_lvt nfin=1}
C {pfet.sym} 1400 -60 2 1 {name=N13 model=pmos_lvt nfin=1}
C {nfet.sym} 1400 60 0 0 {name=N14 model=nmos_lvt nfin=1}
C {nfet.sym} 1400 140 0 0 {name=N15 model=nmos_lvt nfin=1}
C {nfet.sym} 1600 60 0 0 {name=N16 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1420 -140 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1620 -140 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1420 -60 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1420 60 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1420 140 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1620 60 0 1 {name=l26 lab=vss}
N 1380 -140 1340 -140 {lab=code1}
C {lab_pin.sym} 1340 -140 0 0 {name=l27 lab=code1}
N 1580 -140 1540 -140 {lab=code0}
C {lab_pin.sym} 1540 -140 0 0 {name=l28 lab=code0}
N 1380 -60 1340 -60 {lab=code2}
C {lab_pin.sym} 1340 -60 0 0 {name=l29 lab=code2}
N 1380 60 1340 60 {lab=code1}
C {lab_pin.sym} 1340 60 0 0 {name=l30 lab=code1}
N 1380 140 1340 140 {lab=code0}
C {lab_pin.sym} 1340 140 0 0 {name=l31 lab=code0}
N 1580 60 1540 60 {lab=code2}
C {lab_pin.sym} 1540 60 0 0 {name=l32 lab=code2}
N 1420 -280 1420 -170 {lab=vdd}
N 1620 -280 1620 -170 {lab=vdd}
N 1420 -110 1420 -100 {lab=p3a}
N 1420 -100 1420 -90 {lab=p3a}
N 1420 -100 1620 -100 {lab=p3a}
N 1620 -110 1620 -100 {lab=p3a}
N 1420 -30 1420 0 {lab=thermb3}
N 1420 0 1420 30 {lab=thermb3}
N 1420 0 1620 0 {lab=thermb3}
N 1620 0 1620 30 {lab=thermb3}
N 1620 0 1720 0 {lab=thermb3}
C {iopin.sym} 1720 0 0 0 {name=p8 lab=thermb3}
N 1420 90 1420 110 {lab=n3a}
N 1420 170 1420 280 {lab=vss}
N 1620 90 1620 280 {lab=vss}

T {INV} 2000 -330 0 0 0.25 0.25 {}
C {pfet.sym} 2000 -60 2 1 {name=N17 model=pmos_lvt nfin=1}
C {nfet.sym} 2000 60 0 0 {name=N18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2020 -60 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2020 60 0 1 {name=l34 lab=vss}
N 1980 -60 1940 -60 {lab=code2}
C {lab_pin.sym} 1940 -60 0 0 {name=l35 lab=code2}
N 1980 60 1940 60 {lab=code2}
C {lab_pin.sym} 1940 60 0 0 {name=l36 lab=code2}
N 2020 -280 2020 -90 {lab=vdd}
N 2020 -30 2020 0 {lab=thermb4}
N 2020 0 2020 30 {lab=thermb4}
N 2020 0 2120 0 {lab=thermb4}
C {iopin.sym} 2120 0 0 0 {name=p9 lab=thermb4}
N 2020 90 2020 280 {lab=vss}

N -120 420 1620 420 {lab=vdd}
C {lab_pin.sym} -120 420 0 0 {name=l37 lab=vdd}
N -120 980 1220 980 {lab=vss}
C {lab_pin.sym} -120 980 0 0 {name=l38 lab=vss}

T {OAI21} 0 370 0 0 0.25 0.25 {}
C {pfet.sym} 0 560 2 1 {name=N19 model=pmos_lvt nfin=1}
C {pfet.sym} 0 640 2 1 {name=N20 model=pmos_lvt nfin=1}
C {pfet.sym} 200 640 2 1 {name=N21 model=pmos_lvt nfin=1}
C {nfet.sym} 0 760 0 0 {name=N22 model=nmos_lvt nfin=1}
C {nfet.sym} 0 840 0 0 {name=N23 model=nmos_lvt nfin=1}
C {nfet.sym} 200 840 0 0 {name=N24 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 560 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 220 640 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 20 760 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 20 840 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 220 840 0 1 {name=l44 lab=vss}
N -20 560 -60 560 {lab=code1}
C {lab_pin.sym} -60 560 0 0 {name=l45 lab=code1}
N -20 640 -60 640 {lab=code0}
C {lab_pin.sym} -60 640 0 0 {name=l46 lab=code0}
N 180 640 140 640 {lab=code2}
C {lab_pin.sym} 140 640 0 0 {name=l47 lab=code2}
N -20 760 -60 760 {lab=code2}
C {lab_pin.sym} -60 760 0 0 {name=l48 lab=code2}
N -20 840 -60 840 {lab=code1}
C {lab_pin.sym} -60 840 0 0 {name=l49 lab=code1}
N 180 840 140 840 {lab=code0}
C {lab_pin.sym} 140 840 0 0 {name=l50 lab=code0}
N 20 420 20 530 {lab=vdd}
N 20 590 20 610 {lab=p5a}
N 20 670 20 700 {lab=thermb5}
N 220 420 220 610 {lab=vdd}
N 220 670 220 700 {lab=thermb5}
N 20 700 220 700 {lab=thermb5}
N 220 700 320 700 {lab=thermb5}
C {iopin.sym} 320 700 0 0 {name=p10 lab=thermb5}
N 20 700 20 730 {lab=thermb5}
N 20 790 20 800 {lab=n5a}
N 20 800 20 810 {lab=n5a}
N 20 800 220 800 {lab=n5a}
N 220 800 220 810 {lab=n5a}
N 20 870 20 980 {lab=vss}
N 220 870 220 980 {lab=vss}

T {NAND2} 600 370 0 0 0.25 0.25 {}
C {pfet.sym} 600 640 2 1 {name=N25 model=pmos_lvt nfin=1}
C {pfet.sym} 800 640 2 1 {name=N26 model=pmos_lvt nfin=1}
C {nfet.sym} 600 760 0 0 {name=N27 model=nmos_lvt nfin=1}
C {nfet.sym} 600 840 0 0 {name=N28 model=nmos_lvt nfin=1}
C {lab_pin.sym} 620 640 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 820 640 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 620 760 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 620 840 0 1 {name=l54 lab=vss}
N 580 640 540 640 {lab=code2}
C {lab_pin.sym} 540 640 0 0 {name=l55 lab=code2}
N 780 640 740 640 {lab=code1}
C {lab_pin.sym} 740 640 0 0 {name=l56 lab=code1}
N 580 760 540 760 {lab=code2}
C {lab_pin.sym} 540 760 0 0 {name=l57 lab=code2}
N 580 840 540 840 {lab=code1}
C {lab_pin.sym} 540 840 0 0 {name=l58 lab=code1}
N 620 420 620 610 {lab=vdd}
N 820 420 820 610 {lab=vdd}
N 620 670 620 700 {lab=thermb6}
N 820 670 820 700 {lab=thermb6}
N 620 700 820 700 {lab=thermb6}
N 620 700 620 730 {lab=thermb6}
N 820 700 920 700 {lab=thermb6}
C {iopin.sym} 920 700 0 0 {name=p11 lab=thermb6}
N 620 790 620 810 {lab=n6a}
N 620 870 620 980 {lab=vss}

T {NAND3} 1200 370 0 0 0.25 0.25 {}
C {pfet.sym} 1200 640 2 1 {name=N29 model=pmos_lvt nfin=1}
C {pfet.sym} 1400 640 2 1 {name=N30 model=pmos_lvt nfin=1}
C {pfet.sym} 1600 640 2 1 {name=N31 model=pmos_lvt nfin=1}
C {nfet.sym} 1200 760 0 0 {name=N32 model=nmos_lvt nfin=1}
C {nfet.sym} 1200 840 0 0 {name=N33 model=nmos_lvt nfin=1}
C {nfet.sym} 1200 920 0 0 {name=N34 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1220 640 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1420 640 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1620 640 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1220 760 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1220 840 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 920 0 1 {name=l64 lab=vss}
N 1180 640 1140 640 {lab=code2}
C {lab_pin.sym} 1140 640 0 0 {name=l65 lab=code2}
N 1380 640 1340 640 {lab=code1}
C {lab_pin.sym} 1340 640 0 0 {name=l66 lab=code1}
N 1580 640 1540 640 {lab=code0}
C {lab_pin.sym} 1540 640 0 0 {name=l67 lab=code0}
N 1180 760 1140 760 {lab=code2}
C {lab_pin.sym} 1140 760 0 0 {name=l68 lab=code2}
N 1180 840 1140 840 {lab=code1}
C {lab_pin.sym} 1140 840 0 0 {name=l69 lab=code1}
N 1180 920 1140 920 {lab=code0}
C {lab_pin.sym} 1140 920 0 0 {name=l70 lab=code0}
N 1220 420 1220 610 {lab=vdd}
N 1420 420 1420 610 {lab=vdd}
N 1620 420 1620 610 {lab=vdd}
N 1220 670 1220 700 {lab=thermb7}
N 1420 670 1420 700 {lab=thermb7}
N 1620 670 1620 700 {lab=thermb7}
N 1220 700 1420 700 {lab=thermb7}
N 1420 700 1620 700 {lab=thermb7}
N 1220 700 1220 730 {lab=thermb7}
N 1620 700 1720 700 {lab=thermb7}
C {iopin.sym} 1720 700 0 0 {name=p12 lab=thermb7}
N 1220 790 1220 810 {lab=n7a}
N 1220 870 1220 890 {lab=n7b}
N 1220 950 1220 980 {lab=vss}
