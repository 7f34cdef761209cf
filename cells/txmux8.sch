v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -460 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -420 0 1 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 1 {name=p3 lab=d0}
C {iopin.sym} -300 280 0 1 {name=p4 lab=d1}
C {iopin.sym} -300 480 0 1 {name=p5 lab=d2}
C {iopin.sym} -300 680 0 1 {name=p6 lab=d3}
C {iopin.sym} -300 880 0 1 {name=p7 lab=d4}
C {iopin.sym} -300 1080 0 1 {name=p8 lab=d5}
C {iopin.sym} -300 1280 0 1 {name=p9 lab=d6}
C {iopin.sym} -300 1480 0 1 {name=p10 lab=d7}
C {iopin.sym} -300 -380 0 1 {name=p11 lab=ph0}
C {iopin.sym} -300 -340 0 1 {name=p12 lab=ph1}
C {iopin.sym} -300 -300 0 1 {name=p13 lab=ph2}
C {iopin.sym} -300 -260 0 1 {name=p14 lab=ph3}
C {iopin.sym} -300 -220 0 1 {name=p15 lab=ph4}
C {iopin.sym} -300 -180 0 1 {name=p16 lab=ph5}
C {iopin.sym} -300 -140 0 1 {name=p17 lab=ph6}
C {iopin.sym} -300 -100 0 1 {name=p18 lab=ph7}
C {iopin.sym} 1200 350 0 0 {name=p19 lab=q}
C {iopin.sym} 1200 1150 0 0 {name=p20 lab=qb}

T {Latch clock complements} -100 -330 0 0 0.25 0.25 {}
C {txmux8_inv.sym} 0 -200 0 0 {name=xinv4}
N -60 -200 -100 -200 {lab=ph4}
C {lab_pin.sym} -100 -200 0 0 {name=l1 lab=ph4}
N 60 -200 100 -200 {lab=ph4b}
C {lab_pin.sym} 100 -200 0 1 {name=l2 lab=ph4b}
N 0 -240 0 -260 {lab=vdd}
C {lab_pin.sym} 0 -260 0 0 {name=l3 lab=vdd}
N 0 -160 0 -140 {lab=vss}
C {lab_pin.sym} 0 -140 0 0 {name=l4 lab=vss}
C {txmux8_inv.sym} 320 -200 0 0 {name=xinv0}
N 260 -200 220 -200 {lab=ph0}
C {lab_pin.sym} 220 -200 0 0 {name=l5 lab=ph0}
N 380 -200 420 -200 {lab=ph0b}
C {lab_pin.sym} 420 -200 0 1 {name=l6 lab=ph0b}
N 320 -240 320 -260 {lab=vdd}
C {lab_pin.sym} 320 -260 0 0 {name=l7 lab=vdd}
N 320 -160 320 -140 {lab=vss}
C {lab_pin.sym} 320 -140 0 0 {name=l8 lab=vss}

T {Retiming latches: d0-d3 open while ph4 is high, d4-d7 while ph0 is high} -100 -80 0 0 0.25 0.25 {}
T {Phase gates: t_k low while ph_k selects a one, c_k low while it selects a zero} -100 -50 0 0 0.25 0.25 {}

C {txmux8_latch.sym} 0 100 0 0 {name=xlatch0}
N -300 80 -60 80 {lab=d0}
N -60 120 -100 120 {lab=ph4}
C {lab_pin.sym} -100 120 0 0 {name=l9 lab=ph4}
N -60 140 -100 140 {lab=ph4b}
C {lab_pin.sym} -100 140 0 0 {name=l10 lab=ph4b}
N 0 40 0 20 {lab=vdd}
C {lab_pin.sym} 0 20 0 0 {name=l11 lab=vdd}
N 0 160 0 180 {lab=vss}
C {lab_pin.sym} 0 180 0 0 {name=l12 lab=vss}
N 60 100 220 100 {lab=x0}
N 60 140 220 140 {lab=xb0}
C {txmux8_gate.sym} 280 100 0 0 {name=xgate0}
N 220 60 180 60 {lab=ph0}
C {lab_pin.sym} 180 60 0 0 {name=l13 lab=ph0}
N 340 80 380 80 {lab=t0}
C {lab_pin.sym} 380 80 0 1 {name=l14 lab=t0}
N 340 120 380 120 {lab=c0}
C {lab_pin.sym} 380 120 0 1 {name=l15 lab=c0}
N 280 40 280 20 {lab=vdd}
C {lab_pin.sym} 280 20 0 0 {name=l16 lab=vdd}
N 280 160 280 180 {lab=vss}
C {lab_pin.sym} 280 180 0 0 {name=l17 lab=vss}

C {txmux8_latch.sym} 0 300 0 0 {name=xlatch1}
N -300 280 -60 280 {lab=d1}
N -60 320 -100 320 {lab=ph4}
C {lab_pin.sym} -100 320 0 0 {name=l18 lab=ph4}
N -60 340 -100 340 {lab=ph4b}
C {lab_pin.sym} -100 340 0 0 {name=l19 lab=ph4b}
N 0 240 0 220 {lab=vdd}
C {lab_pin.sym} 0 220 0 0 {name=l20 lab=vdd}
N 0 360 0 380 {lab=vss}
C {lab_pin.sym} 0 380 0 0 {name=l21 lab=vss}
N 60 300 220 300 {lab=x1}
N 60 340 220 340 {lab=xb1}
C {txmux8_gate.sym} 280 300 0 0 {name=xgate1}
N 220 260 180 260 {lab=ph1}
C {lab_pin.sym} 180 260 0 0 {name=l22 lab=ph1}
N 340 280 380 280 {lab=t1}
C {lab_pin.sym} 380 280 0 1 {name=l23 lab=t1}
N 340 320 380 320 {lab=c1}
C {lab_pin.sym} 380 320 0 1 {name=l24 lab=c1}
N 280 240 280 220 {lab=vdd}
C {lab_pin.sym} 280 220 0 0 {name=l25 lab=vdd}
N 280 360 280 380 {lab=vss}
C {lab_pin.sym} 280 380 0 0 {name=l26 lab=vss}

C {txmux8_latch.sym} 0 500 0 0 {name=xlatch2}
N -300 480 -60 480 {lab=d2}
N -60 520 -100 520 {lab=ph4}
C {lab_pin.sym} -100 520 0 0 {name=l27 lab=ph4}
N -60 540 -100 540 {lab=ph4b}
C {lab_pin.sym} -100 540 0 0 {name=l28 lab=ph4b}
N 0 440 0 420 {lab=vdd}
C {lab_pin.sym} 0 420 0 0 {name=l29 lab=vdd}
N 0 560 0 580 {lab=vss}
C {lab_pin.sym} 0 580 0 0 {name=l30 lab=vss}
N 60 500 220 500 {lab=x2}
N 60 540 220 540 {lab=xb2}
C {txmux8_gate.sym} 280 500 0 0 {name=xgate2}
N 220 460 180 460 {lab=ph2}
C {lab_pin.sym} 180 460 0 0 {name=l31 lab=ph2}
N 340 480 380 480 {lab=t2}
C {lab_pin.sym} 380 480 0 1 {name=l32 lab=t2}
N 340 520 380 520 {lab=c2}
C {lab_pin.sym} 380 520 0 1 {name=l33 lab=c2}
N 280 440 280 420 {lab=vdd}
C {lab_pin.sym} 280 420 0 0 {name=l34 lab=vdd}
N 280 560 280 580 {lab=vss}
C {lab_pin.sym} 280 580 0 0 {name=l35 lab=vss}

C {txmux8_latch.sym} 0 700 0 0 {name=xlatch3}
N -300 680 -60 680 {lab=d3}
N -60 720 -100 720 {lab=ph4}
C {lab_pin.sym} -100 720 0 0 {name=l36 lab=ph4}
N -60 740 -100 740 {lab=ph4b}
C {lab_pin.sym} -100 740 0 0 {name=l37 lab=ph4b}
N 0 640 0 620 {lab=vdd}
C {lab_pin.sym} 0 620 0 0 {name=l38 lab=vdd}
N 0 760 0 780 {lab=vss}
C {lab_pin.sym} 0 780 0 0 {name=l39 lab=vss}
N 60 700 220 700 {lab=x3}
N 60 740 220 740 {lab=xb3}
C {txmux8_gate.sym} 280 700 0 0 {name=xgate3}
N 220 660 180 660 {lab=ph3}
C {lab_pin.sym} 180 660 0 0 {name=l40 lab=ph3}
N 340 680 380 680 {lab=t3}
C {lab_pin.sym} 380 680 0 1 {name=l41 lab=t3}
N 340 720 380 720 {lab=c3}
C {lab_pin.sym} 380 720 0 1 {name=l42 lab=c3}
N 280 640 280 620 {lab=vdd}
C {lab_pin.sym} 280 620 0 0 {name=l43 lab=vdd}
N 280 760 280 780 {lab=vss}
C {lab_pin.sym} 280 780 0 0 {name=l44 lab=vss}

C {txmux8_latch.sym} 0 900 0 0 {name=xlatch4}
N -300 880 -60 880 {lab=d4}
N -60 920 -100 920 {lab=ph0}
C {lab_pin.sym} -100 920 0 0 {name=l45 lab=ph0}
N -60 940 -100 940 {lab=ph0b}
C {lab_pin.sym} -100 940 0 0 {name=l46 lab=ph0b}
N 0 840 0 820 {lab=vdd}
C {lab_pin.sym} 0 820 0 0 {name=l47 lab=vdd}
N 0 960 0 980 {lab=vss}
C {lab_pin.sym} 0 980 0 0 {name=l48 lab=vss}
N 60 900 220 900 {lab=x4}
N 60 940 220 940 {lab=xb4}
C {txmux8_gate.sym} 280 900 0 0 {name=xgate4}
N 220 860 180 860 {lab=ph4}
C {lab_pin.sym} 180 860 0 0 {name=l49 lab=ph4}
N 340 880 380 880 {lab=t4}
C {lab_pin.sym} 380 880 0 1 {name=l50 lab=t4}
N 340 920 380 920 {lab=c4}
C {lab_pin.sym} 380 920 0 1 {name=l51 lab=c4}
N 280 840 280 820 {lab=vdd}
C {lab_pin.sym} 280 820 0 0 {name=l52 lab=vdd}
N 280 960 280 980 {lab=vss}
C {lab_pin.sym} 280 980 0 0 {name=l53 lab=vss}

C {txmux8_latch.sym} 0 1100 0 0 {name=xlatch5}
N -300 1080 -60 1080 {lab=d5}
N -60 1120 -100 1120 {lab=ph0}
C {lab_pin.sym} -100 1120 0 0 {name=l54 lab=ph0}
N -60 1140 -100 1140 {lab=ph0b}
C {lab_pin.sym} -100 1140 0 0 {name=l55 lab=ph0b}
N 0 1040 0 1020 {lab=vdd}
C {lab_pin.sym} 0 1020 0 0 {name=l56 lab=vdd}
N 0 1160 0 1180 {lab=vss}
C {lab_pin.sym} 0 1180 0 0 {name=l57 lab=vss}
N 60 1100 220 1100 {lab=x5}
N 60 1140 220 1140 {lab=xb5}
C {txmux8_gate.sym} 280 1100 0 0 {name=xgate5}
N 220 1060 180 1060 {lab=ph5}
C {lab_pin.sym} 180 1060 0 0 {name=l58 lab=ph5}
N 340 1080 380 1080 {lab=t5}
C {lab_pin.sym} 380 1080 0 1 {name=l59 lab=t5}
N 340 1120 380 1120 {lab=c5}
C {lab_pin.sym} 380 1120 0 1 {name=l60 lab=c5}
N 280 1040 280 1020 {lab=vdd}
C {lab_pin.sym} 280 1020 0 0 {name=l61 lab=vdd}
N 280 1160 280 1180 {lab=vss}
C {lab_pin.sym} 280 1180 0 0 {name=l62 lab=vss}

C {txmux8_latch.sym} 0 1300 0 0 {name=xlatch6}
N -300 1280 -60 1280 {lab=d6}
N -60 1320 -100 1320 {lab=ph0}
C {lab_pin.sym} -100 1320 0 0 {name=l63 lab=ph0}
N -60 1340 -100 1340 {lab=ph0b}
C {lab_pin.sym} -100 1340 0 0 {name=l64 lab=ph0b}
N 0 1240 0 1220 {lab=vdd}
C {lab_pin.sym} 0 1220 0 0 {name=l65 lab=vdd}
N 0 1360 0 1380 {lab=vss}
C {lab_pin.sym} 0 1380 0 0 {name=l66 lab=vss}
N 60 1300 220 1300 {lab=x6}
N 60 1340 220 1340 {lab=xb6}
C {txmux8_gate.sym} 280 1300 0 0 {name=xgate6}
N 220 1260 180 1260 {lab=ph6}
C {lab_pin.sym} 180 1260 0 0 {name=l67 lab=ph6}
N 340 1280 380 1280 {lab=t6}
C {lab_pin.sym} 380 1280 0 1 {name=l68 lab=t6}
N 340 1320 380 1320 {lab=c6}
C {lab_pin.sym} 380 1320 0 1 {name=l69 lab=c6}
N 280 1240 280 1220 {lab=vdd}
C {lab_pin.sym} 280 1220 0 0 {name=l70 lab=vdd}
N 280 1360 280 1380 {lab=vss}
C {lab_pin.sym} 280 1380 0 0 {name=l71 lab=vss}

C {txmux8_latch.sym} 0 1500 0 0 {name=xlatch7}
N -300 1480 -60 1480 {lab=d7}
N -60 1520 -100 1520 {lab=ph0}
C {lab_pin.sym} -100 1520 0 0 {name=l72 lab=ph0}
N -60 1540 -100 1540 {lab=ph0b}
C {lab_pin.sym} -100 1540 0 0 {name=l73 lab=ph0b}
N 0 1440 0 1420 {lab=vdd}
C {lab_pin.sym} 0 1420 0 0 {name=l74 lab=vdd}
N 0 1560 0 1580 {lab=vss}
C {lab_pin.sym} 0 1580 0 0 {name=l75 lab=vss}
N 60 1500 220 1500 {lab=x7}
N 60 1540 220 1540 {lab=xb7}
C {txmux8_gate.sym} 280 1500 0 0 {name=xgate7}
N 220 1460 180 1460 {lab=ph7}
C {lab_pin.sym} 180 1460 0 0 {name=l76 lab=ph7}
N 340 1480 380 1480 {lab=t7}
C {lab_pin.sym} 380 1480 0 1 {name=l77 lab=t7}
N 340 1520 380 1520 {lab=c7}
C {lab_pin.sym} 380 1520 0 1 {name=l78 lab=c7}
N 280 1440 280 1420 {lab=vdd}
C {lab_pin.sym} 280 1420 0 0 {name=l79 lab=vdd}
N 280 1560 280 1580 {lab=vss}
C {lab_pin.sym} 280 1580 0 0 {name=l80 lab=vss}

T {Merge: both rails pass the same gate depth so q and qb cross together} 560 40 0 0 0.25 0.25 {}
C {txmux8_nand4.sym} 700 200 0 0 {name=xnandv0}
N 640 140 600 140 {lab=c0}
C {lab_pin.sym} 600 140 0 0 {name=l81 lab=c0}
N 640 180 600 180 {lab=c1}
C {lab_pin.sym} 600 180 0 0 {name=l82 lab=c1}
N 640 220 600 220 {lab=c2}
C {lab_pin.sym} 600 220 0 0 {name=l83 lab=c2}
N 640 260 600 260 {lab=c3}
C {lab_pin.sym} 600 260 0 0 {name=l84 lab=c3}
N 700 120 700 100 {lab=vdd}
C {lab_pin.sym} 700 100 0 0 {name=l85 lab=vdd}
N 700 280 700 300 {lab=vss}
C {lab_pin.sym} 700 300 0 0 {name=l86 lab=vss}
C {txmux8_nand4.sym} 700 500 0 0 {name=xnandv1}
N 640 440 600 440 {lab=c4}
C {lab_pin.sym} 600 440 0 0 {name=l87 lab=c4}
N 640 480 600 480 {lab=c5}
C {lab_pin.sym} 600 480 0 0 {name=l88 lab=c5}
N 640 520 600 520 {lab=c6}
C {lab_pin.sym} 600 520 0 0 {name=l89 lab=c6}
N 640 560 600 560 {lab=c7}
C {lab_pin.sym} 600 560 0 0 {name=l90 lab=c7}
N 700 420 700 400 {lab=vdd}
C {lab_pin.sym} 700 400 0 0 {name=l91 lab=vdd}
N 700 580 700 600 {lab=vss}
C {lab_pin.sym} 700 600 0 0 {name=l92 lab=vss}
C {txmux8_nor2.sym} 1000 350 0 0 {name=xnorq}
N 760 200 860 200 {lab=v0}
N 860 200 860 330 {lab=v0}
N 860 330 940 330 {lab=v0}
N 760 500 860 500 {lab=v1}
N 860 500 860 370 {lab=v1}
N 860 370 940 370 {lab=v1}
N 1060 350 1200 350 {lab=q}
N 1000 290 1000 270 {lab=vdd}
C {lab_pin.sym} 1000 270 0 0 {name=l93 lab=vdd}
N 1000 410 1000 430 {lab=vss}
C {lab_pin.sym} 1000 430 0 0 {name=l94 lab=vss}

C {txmux8_nand4.sym} 700 1000 0 0 {name=xnandu0}
N 640 940 600 940 {lab=t0}
C {lab_pin.sym} 600 940 0 0 {name=l95 lab=t0}
N 640 980 600 980 {lab=t1}
C {lab_pin.sym} 600 980 0 0 {name=l96 lab=t1}
N 640 1020 600 1020 {lab=t2}
C {lab_pin.sym} 600 1020 0 0 {name=l97 lab=t2}
N 640 1060 600 1060 {lab=t3}
C {lab_pin.sym} 600 1060 0 0 {name=l98 lab=t3}
N 700 920 700 900 {lab=vdd}
C {lab_pin.sym} 700 900 0 0 {name=l99 lab=vdd}
N 700 1080 700 1100 {lab=vss}
C {lab_pin.sym} 700 1100 0 0 {name=l100 lab=vss}
C {txmux8_nand4.sym} 700 1300 0 0 {name=xnandu1}
N 640 1240 600 1240 {lab=t4}
C {lab_pin.sym} 600 1240 0 0 {name=l101 lab=t4}
N 640 1280 600 1280 {lab=t5}
C {lab_pin.sym} 600 1280 0 0 {name=l102 lab=t5}
N 640 1320 600 1320 {lab=t6}
C {lab_pin.sym} 600 1320 0 0 {name=l103 lab=t6}
N 640 1360 600 1360 {lab=t7}
C {lab_pin.sym} 600 1360 0 0 {name=l104 lab=t7}
N 700 1220 700 1200 {lab=vdd}
C {lab_pin.sym} 700 1200 0 0 {name=l105 lab=vdd}
N 700 1380 700 1400 {lab=vss}
C {lab_pin.sym} 700 1400 0 0 {name=l106 lab=vss}
C {txmux8_nor2.sym} 1000 1150 0 0 {name=xnorqb}
N 760 1000 860 1000 {lab=u0}
N 860 1000 860 1130 {lab=u0}
N 860 1130 940 1130 {lab=u0}
N 760 1300 860 1300 {lab=u1}
N 860 1300 860 1170 {lab=u1}
N 860 1170 940 1170 {lab=u1}
N 1060 1150 1200 1150 {lab=qb}
N 1000 1090 1000 1070 {lab=vdd}
C {lab_pin.sym} 1000 1070 0 0 {name=l107 lab=vdd}
N 1000 1210 1000 1230 {lab=vss}
C {lab_pin.sym} 1000 1230 0 0 {name=l108 lab=vss}
