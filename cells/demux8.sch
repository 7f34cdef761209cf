v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -760 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -760 -360 0 1 {name=p2 lab=vss}
C {iopin.sym} -420 -160 0 1 {name=p3 lab=d}
C {iopin.sym} -760 0 0 1 {name=p4 lab=ph0}
C {iopin.sym} -760 240 0 1 {name=p5 lab=ph1}
C {iopin.sym} -760 480 0 1 {name=p6 lab=ph2}
C {iopin.sym} -760 720 0 1 {name=p7 lab=ph3}
C {iopin.sym} -760 960 0 1 {name=p8 lab=ph4}
C {iopin.sym} -760 1200 0 1 {name=p9 lab=ph5}
C {iopin.sym} -760 1440 0 1 {name=p10 lab=ph6}
C {iopin.sym} -760 1680 0 1 {name=p11 lab=ph7}
C {iopin.sym} 720 -40 0 0 {name=p12 lab=q0}
C {iopin.sym} 720 200 0 0 {name=p13 lab=q1}
C {iopin.sym} 720 440 0 0 {name=p14 lab=q2}
C {iopin.sym} 720 680 0 0 {name=p15 lab=q3}
C {iopin.sym} 720 920 0 0 {name=p16 lab=q4}
C {iopin.sym} 720 1160 0 0 {name=p17 lab=q5}
C {iopin.sym} 720 1400 0 0 {name=p18 lab=q6}
C {iopin.sym} 720 1640 0 0 {name=p19 lab=q7}

T {Phase inverters} -800 -280 0 0 0.3 0.3 {}
T {2 fins drive one latch} -800 -240 0 0 0.2 0.2 {}
T {4 fins: ph1 clocks 9 latches} -520 265 0 0 0.2 0.2 {}
T {4 fins: ph4 clocks 5 latches} -520 985 0 0 0.2 0.2 {}
T {Capture latches, bit k held
from the falling edge of ph_k} -240 -280 0 0 0.25 0.25 {}
T {Bits 0 to 3 retimed while ph4
is high, so all eight are held
together during ph0 to ph3
of the next word} 100 -280 0 0 0.25 0.25 {}
T {Word latches, transparent while
ph1 is high: the word changes
at the rising edge of ph1} 440 -280 0 0 0.25 0.25 {}

C {pfet.sym} -640 -40 2 1 {name=Nphb0p model=pmos_lvt nfin=2}
C {nfet.sym} -640 40 0 0 {name=Nphb0n model=nmos_lvt nfin=2}
N -620 -90 -620 -70 {lab=vdd}
C {lab_pin.sym} -620 -90 0 0 {name=l0a lab=vdd}
N -620 -70 -620 -40 {lab=vdd}
N -620 -10 -620 0 {lab=phb0}
N -620 0 -620 10 {lab=phb0}
N -620 40 -620 70 {lab=vss}
N -620 70 -620 90 {lab=vss}
C {lab_pin.sym} -620 90 0 0 {name=l0b lab=vss}
N -620 0 -540 0 {lab=phb0}
C {lab_pin.sym} -540 0 0 1 {name=l0c lab=phb0}
N -760 0 -680 0 {lab=ph0}
N -680 -40 -660 -40 {lab=ph0}
N -680 -40 -680 0 {lab=ph0}
N -680 0 -680 40 {lab=ph0}
N -680 40 -660 40 {lab=ph0}

C {pfet.sym} -640 200 2 1 {name=Nphb1p model=pmos_lvt nfin=4}
C {nfet.sym} -640 280 0 0 {name=Nphb1n model=nmos_lvt nfin=4}
N -620 150 -620 170 {lab=vdd}
C {lab_pin.sym} -620 150 0 0 {name=l1a lab=vdd}
N -620 170 -620 200 {lab=vdd}
N -620 230 -620 240 {lab=phb1}
N -620 240 -620 250 {lab=phb1}
N -620 280 -620 310 {lab=vss}
N -620 310 -620 330 {lab=vss}
C {lab_pin.sym} -620 330 0 0 {name=l1b lab=vss}
N -620 240 -540 240 {lab=phb1}
C {lab_pin.sym} -540 240 0 1 {name=l1c lab=phb1}
N -760 240 -680 240 {lab=ph1}
N -680 200 -660 200 {lab=ph1}
N -680 200 -680 240 {lab=ph1}
N -680 240 -680 280 {lab=ph1}
N -680 280 -660 280 {lab=ph1}

C {pfet.sym} -640 440 2 1 {name=Nphb2p model=pmos_lvt nfin=2}
C {nfet.sym} -640 520 0 0 {name=Nphb2n model=nmos_lvt nfin=2}
N -620 390 -620 410 {lab=vdd}
C {lab_pin.sym} -620 390 0 0 {name=l2a lab=vdd}
N -620 410 -620 440 {lab=vdd}
N -620 470 -620 480 {lab=phb2}
N -620 480 -620 490 {lab=phb2}
N -620 520 -620 550 {lab=vss}
N -620 550 -620 570 {lab=vss}
C {lab_pin.sym} -620 570 0 0 {name=l2b lab=vss}
N -620 480 -540 480 {lab=phb2}
C {lab_pin.sym} -540 480 0 1 {name=l2c lab=phb2}
N -760 480 -680 480 {lab=ph2}
N -680 440 -660 440 {lab=ph2}
N -680 440 -680 480 {lab=ph2}
N -680 480 -680 520 {lab=ph2}
N -680 520 -660 520 {lab=ph2}

C {pfet.sym} -640 680 2 1 {name=Nphb3p model=pmos_lvt nfin=2}
C {nfet.sym} -640 760 0 0 {name=Nphb3n model=nmos_lvt nfin=2}
N -620 630 -620 650 {lab=vdd}
C {lab_pin.sym} -620 630 0 0 {name=l3a lab=vdd}
N -620 650 -620 680 {lab=vdd}
N -620 710 -620 720 {lab=phb3}
N -620 720 -620 730 {lab=phb3}
N -620 760 -620 790 {lab=vss}
N -620 790 -620 810 {lab=vss}
C {lab_pin.sym} -620 810 0 0 {name=l3b lab=vss}
N -620 720 -540 720 {lab=phb3}
C {lab_pin.sym} -540 720 0 1 {name=l3c lab=phb3}
N -760 720 -680 720 {lab=ph3}
N -680 680 -660 680 {lab=ph3}
N -680 680 -680 720 {lab=ph3}
N -680 720 -680 760 {lab=ph3}
N -680 760 -660 760 {lab=ph3}

C {pfet.sym} -640 920 2 1 {name=Nphb4p model=pmos_lvt nfin=4}
C {nfet.sym} -640 1000 0 0 {name=Nphb4n model=nmos_lvt nfin=4}
N -620 870 -620 890 {lab=vdd}
C {lab_pin.sym} -620 870 0 0 {name=l4a lab=vdd}
N -620 890 -620 920 {lab=vdd}
N -620 950 -620 960 {lab=phb4}
N -620 960 -620 970 {lab=phb4}
N -620 1000 -620 1030 {lab=vss}
N -620 1030 -620 1050 {lab=vss}
C {lab_pin.sym} -620 1050 0 0 {name=l4b lab=vss}
N -620 960 -540 960 {lab=phb4}
C {lab_pin.sym} -540 960 0 1 {name=l4c lab=phb4}
N -760 960 -680 960 {lab=ph4}
N -680 920 -660 920 {lab=ph4}
N -680 920 -680 960 {lab=ph4}
N -680 960 -680 1000 {lab=ph4}
N -680 1000 -660 1000 {lab=ph4}

C {pfet.sym} -640 1160 2 1 {name=Nphb5p model=pmos_lvt nfin=2}
C {nfet.sym} -640 1240 0 0 {name=Nphb5n model=nmos_lvt nfin=2}
N -620 1110 -620 1130 {lab=vdd}
C {lab_pin.sym} -620 1110 0 0 {name=l5a lab=vdd}
N -620 1130 -620 1160 {lab=vdd}
N -620 1190 -620 1200 {lab=phb5}
N -620 1200 -620 1210 {lab=phb5}
N -620 1240 -620 1270 {lab=vss}
N -620 1270 -620 1290 {lab=vss}
C {lab_pin.sym} -620 1290 0 0 {name=l5b lab=vss}
N -620 1200 -540 1200 {lab=phb5}
C {lab_pin.sym} -540 1200 0 1 {name=l5c lab=phb5}
N -760 1200 -680 1200 {lab=ph5}
N -680 1160 -660 1160 {lab=ph5}
N -680 1160 -680 1200 {lab=ph5}
N -680 1200 -680 1240 {lab=ph5}
N -680 1240 -660 1240 {lab=ph5}

C {pfet.sym} -640 1400 2 1 {name=Nphb6p model=pmos_lvt nfin=2}
C {nfet.sym} -640 1480 0 0 {name=Nphb6n model=nmos_lvt nfin=2}
N -620 1350 -620 1370 {lab=vdd}
C {lab_pin.sym} -620 1350 0 0 {name=l6a lab=vdd}
N -620 1370 -620 1400 {lab=vdd}
N -620 1430 -620 1440 {lab=phb6}
N -620 1440 -620 1450 {lab=phb6}
N -620 1480 -620 1510 {lab=vss}
N -620 1510 -620 1530 {lab=vss}
C {lab_pin.sym} -620 1530 0 0 {name=l6b lab=vss}
N -620 1440 -540 1440 {lab=phb6}
C {lab_pin.sym} -540 1440 0 1 {name=l6c lab=phb6}
N -760 1440 -680 1440 {lab=ph6}
N -680 1400 -660 1400 {lab=ph6}
N -680 1400 -680 1440 {lab=ph6}
N -680 1440 -680 1480 {lab=ph6}
N -680 1480 -660 1480 {lab=ph6}

C {pfet.sym} -640 1640 2 1 {name=Nphb7p model=pmos_lvt nfin=2}
C {nfet.sym} -640 1720 0 0 {name=Nphb7n model=nmos_lvt nfin=2}
N -620 1590 -620 1610 {lab=vdd}
C {lab_pin.sym} -620 1590 0 0 {name=l7a lab=vdd}
N -620 1610 -620 1640 {lab=vdd}
N -620 1670 -620 1680 {lab=phb7}
N -620 1680 -620 1690 {lab=phb7}
N -620 1720 -620 1750 {lab=vss}
N -620 1750 -620 1770 {lab=vss}
C {lab_pin.sym} -620 1770 0 0 {name=l7b lab=vss}
N -620 1680 -540 1680 {lab=phb7}
C {lab_pin.sym} -540 1680 0 1 {name=l7c lab=phb7}
N -760 1680 -680 1680 {lab=ph7}
N -680 1640 -660 1640 {lab=ph7}
N -680 1640 -680 1680 {lab=ph7}
N -680 1680 -680 1720 {lab=ph7}
N -680 1720 -660 1720 {lab=ph7}

N -420 -160 -340 -160 {lab=d}
N -340 -160 -340 -40 {lab=d}
N -340 -40 -340 200 {lab=d}
N -340 200 -340 440 {lab=d}
N -340 440 -340 680 {lab=d}
N -340 680 -340 920 {lab=d}
N -340 920 -340 1160 {lab=d}
N -340 1160 -340 1400 {lab=d}
N -340 1400 -340 1640 {lab=d}

C {demux8_latch.sym} -100 0 0 0 {name=xcap0}
C {demux8_latch.sym} 240 0 0 0 {name=xmid0}
C {demux8_latch.sym} 580 0 0 0 {name=xout0}
N -200 -100 -100 -100 {lab=vdd}
N -100 -100 240 -100 {lab=vdd}
N 240 -100 580 -100 {lab=vdd}
C {lab_pin.sym} -200 -100 0 0 {name=r0a lab=vdd}
N -100 -100 -100 -60 {lab=vdd}
N 240 -100 240 -60 {lab=vdd}
N 580 -100 580 -60 {lab=vdd}
N -200 100 -100 100 {lab=vss}
N -100 100 240 100 {lab=vss}
N 240 100 580 100 {lab=vss}
C {lab_pin.sym} -200 100 0 0 {name=r0b lab=vss}
N -100 60 -100 100 {lab=vss}
N 240 60 240 100 {lab=vss}
N 580 60 580 100 {lab=vss}
N -340 -40 -160 -40 {lab=d}
N -200 20 -160 20 {lab=ph0}
C {lab_pin.sym} -200 20 0 0 {name=r0c lab=ph0}
N -200 40 -160 40 {lab=phb0}
C {lab_pin.sym} -200 40 0 0 {name=r0d lab=phb0}
N -40 -40 180 -40 {lab=c0}
N 140 20 180 20 {lab=ph4}
C {lab_pin.sym} 140 20 0 0 {name=r0e lab=ph4}
N 140 40 180 40 {lab=phb4}
C {lab_pin.sym} 140 40 0 0 {name=r0f lab=phb4}
N 300 -40 520 -40 {lab=m0}
N 480 20 520 20 {lab=ph1}
C {lab_pin.sym} 480 20 0 0 {name=r0g lab=ph1}
N 480 40 520 40 {lab=phb1}
C {lab_pin.sym} 480 40 0 0 {name=r0h lab=phb1}
N 640 -40 720 -40 {lab=q0}

C {demux8_latch.sym} -100 240 0 0 {name=xcap1}
C {demux8_latch.sym} 240 240 0 0 {name=xmid1}
C {demux8_latch.sym} 580 240 0 0 {name=xout1}
N -200 140 -100 140 {lab=vdd}
N -100 140 240 140 {lab=vdd}
N 240 140 580 140 {lab=vdd}
C {lab_pin.sym} -200 140 0 0 {name=r1a lab=vdd}
N -100 140 -100 180 {lab=vdd}
N 240 140 240 180 {lab=vdd}
N 580 140 580 180 {lab=vdd}
N -200 340 -100 340 {lab=vss}
N -100 340 240 340 {lab=vss}
N 240 340 580 340 {lab=vss}
C {lab_pin.sym} -200 340 0 0 {name=r1b lab=vss}
N -100 300 -100 340 {lab=vss}
N 240 300 240 340 {lab=vss}
N 580 300 580 340 {lab=vss}
N -340 200 -160 200 {lab=d}
N -200 260 -160 260 {lab=ph1}
C {lab_pin.sym} -200 260 0 0 {name=r1c lab=ph1}
N -200 280 -160 280 {lab=phb1}
C {lab_pin.sym} -200 280 0 0 {name=r1d lab=phb1}
N -40 200 180 200 {lab=c1}
N 140 260 180 260 {lab=ph4}
C {lab_pin.sym} 140 260 0 0 {name=r1e lab=ph4}
N 140 280 180 280 {lab=phb4}
C {lab_pin.sym} 140 280 0 0 {name=r1f lab=phb4}
N 300 200 520 200 {lab=m1}
N 480 260 520 260 {lab=ph1}
C {lab_pin.sym} 480 260 0 0 {name=r1g lab=ph1}
N 480 280 520 280 {lab=phb1}
C {lab_pin.sym} 480 280 0 0 {name=r1h lab=phb1}
N 640 200 720 200 {lab=q1}

C {demux8_latch.sym} -100 480 0 0 {name=xcap2}
C {demux8_latch.sym} 240 480 0 0 {name=xmid2}
C {demux8_latch.sym} 580 480 0 0 {name=xout2}
N -200 380 -100 380 {lab=vdd}
N -100 380 240 380 {lab=vdd}
N 240 380 580 380 {lab=vdd}
C {lab_pin.sym} -200 380 0 0 {name=r2a lab=vdd}
N -100 380 -100 420 {lab=vdd}
N 240 380 240 420 {lab=vdd}
N 580 380 580 420 {lab=vdd}
N -200 580 -100 580 {lab=vss}
N -100 580 240 580 {lab=vss}
N 240 580 580 580 {lab=vss}
C {lab_pin.sym} -200 580 0 0 {name=r2b lab=vss}
N -100 540 -100 580 {lab=vss}
N 240 540 240 580 {lab=vss}
N 580 540 580 580 {lab=vss}
N -340 440 -160 440 {lab=d}
N -200 500 -160 500 {lab=ph2}
C {lab_pin.sym} -200 500 0 0 {name=r2c lab=ph2}
N -200 520 -160 520 {lab=phb2}
C {lab_pin.sym} -200 520 0 0 {name=r2d lab=phb2}
N -40 440 180 440 {lab=c2}
N 140 500 180 500 {lab=ph4}
C {lab_pin.sym} 140 500 0 0 {name=r2e lab=ph4}
N 140 520 180 520 {lab=phb4}
C {lab_pin.sym} 140 520 0 0 {name=r2f lab=phb4}
N 300 440 520 440 {lab=m2}
N 480 500 520 500 {lab=ph1}
C {lab_pin.sym} 480 500 0 0 {name=r2g lab=ph1}
N 480 520 520 520 {lab=phb1}
C {lab_pin.sym} 480 520 0 0 {name=r2h lab=phb1}
N 640 440 720 440 {lab=q2}

C {demux8_latch.sym} -100 720 0 0 {name=xcap3}
C {demux8_latch.sym} 240 720 0 0 {name=xmid3}
C {demux8_latch.sym} 580 720 0 0 {name=xout3}
N -200 620 -100 620 {lab=vdd}
N -100 620 240 620 {lab=vdd}
N 240 620 580 620 {lab=vdd}
C {lab_pin.sym} -200 620 0 0 {name=r3a lab=vdd}
N -100 620 -100 660 {lab=vdd}
N 240 620 240 660 {lab=vdd}
N 580 620 580 660 {lab=vdd}
N -200 820 -100 820 {lab=vss}
N -100 820 240 820 {lab=vss}
N 240 820 580 820 {lab=vss}
C {lab_pin.sym} -200 820 0 0 {name=r3b lab=vss}
N -100 780 -100 820 {lab=vss}
N 240 780 240 820 {lab=vss}
N 580 780 580 820 {lab=vss}
N -340 680 -160 680 {lab=d}
N -200 740 -160 740 {lab=ph3}
C {lab_pin.sym} -200 740 0 0 {name=r3c lab=ph3}
N -200 760 -160 760 {lab=phb3}
C {lab_pin.sym} -200 760 0 0 {name=r3d lab=phb3}
N -40 680 180 680 {lab=c3}
N 140 740 180 740 {lab=ph4}
C {lab_pin.sym} 140 740 0 0 {name=r3e lab=ph4}
N 140 760 180 760 {lab=phb4}
C {lab_pin.sym} 140 760 0 0 {name=r3f lab=phb4}
N 300 680 520 680 {lab=m3}
N 480 740 520 740 {lab=ph1}
C {lab_pin.sym} 480 740 0 0 {name=r3g lab=ph1}
N 480 760 520 760 {lab=phb1}
C {lab_pin.sym} 480 760 0 0 {name=r3h lab=phb1}
N 640 680 720 680 {lab=q3}

C {demux8_latch.sym} -100 960 0 0 {name=xcap4}
C {demux8_latch.sym} 580 960 0 0 {name=xout4}
N -200 860 -100 860 {lab=vdd}
N -100 860 580 860 {lab=vdd}
C {lab_pin.sym} -200 860 0 0 {name=r4a lab=vdd}
N -100 860 -100 900 {lab=vdd}
N 580 860 580 900 {lab=vdd}
N -200 1060 -100 1060 {lab=vss}
N -100 1060 580 1060 {lab=vss}
C {lab_pin.sym} -200 1060 0 0 {name=r4b lab=vss}
N -100 1020 -100 1060 {lab=vss}
N 580 1020 580 1060 {lab=vss}
N -340 920 -160 920 {lab=d}
N -200 980 -160 980 {lab=ph4}
C {lab_pin.sym} -200 980 0 0 {name=r4c lab=ph4}
N -200 1000 -160 1000 {lab=phb4}
C {lab_pin.sym} -200 1000 0 0 {name=r4d lab=phb4}
N -40 920 520 920 {lab=c4}
N 480 980 520 980 {lab=ph1}
C {lab_pin.sym} 480 980 0 0 {name=r4g lab=ph1}
N 480 1000 520 1000 {lab=phb1}
C {lab_pin.sym} 480 1000 0 0 {name=r4h lab=phb1}
N 640 920 720 920 {lab=q4}

C {demux8_latch.sym} -100 1200 0 0 {name=xcap5}
C {demux8_latch.sym} 580 1200 0 0 {name=xout5}
N -200 1100 -100 1100 {lab=vdd}
N -100 1100 580 1100 {lab=vdd}
C {lab_pin.sym} -200 1100 0 0 {name=r5a lab=vdd}
N -100 1100 -100 1140 {lab=vdd}
N 580 1100 580 1140 {lab=vdd}
N -200 1300 -100 1300 {lab=vss}
N -100 1300 580 1300 {lab=vss}
C {lab_pin.sym} -200 1300 0 0 {name=r5b lab=vss}
N -100 1260 -100 1300 {lab=vss}
N 580 1260 580 1300 {lab=vss}
N -340 1160 -160 1160 {lab=d}
N -200 1220 -160 1220 {lab=ph5}
C {lab_pin.sym} -200 1220 0 0 {name=r5c lab=ph5}
N -200 1240 -160 1240 {lab=phb5}
C {lab_pin.sym} -200 1240 0 0 {name=r5d lab=phb5}
N -40 1160 520 1160 {lab=c5}
N 480 1220 520 1220 {lab=ph1}
C {lab_pin.sym} 480 1220 0 0 {name=r5g lab=ph1}
N 480 1240 520 1240 {lab=phb1}
C {lab_pin.sym} 480 1240 0 0 {name=r5h lab=phb1}
N 640 1160 720 1160 {lab=q5}

C {demux8_latch.sym} -100 1440 0 0 {name=xcap6}
C {demux8_latch.sym} 580 1440 0 0 {name=xout6}
N -200 1340 -100 1340 {lab=vdd}
N -100 1340 580 1340 {lab=vdd}
C {lab_pin.sym} -200 1340 0 0 {name=r6a lab=vdd}
N -100 1340 -100 1380 {lab=vdd}
N 580 1340 580 1380 {lab=vdd}
N -200 1540 -100 1540 {lab=vss}
N -100 1540 580 1540 {lab=vss}
C {lab_pin.sym} -200 1540 0 0 {name=r6b lab=vss}
N -100 1500 -100 1540 {lab=vss}
N 580 1500 580 1540 {lab=vss}
N -340 1400 -160 1400 {lab=d}
N -200 1460 -160 1460 {lab=ph6}
C {lab_pin.sym} -200 1460 0 0 {name=r6c lab=ph6}
N -200 1480 -160 1480 {lab=phb6}
C {lab_pin.sym} -200 1480 0 0 {name=r6d lab=phb6}
N -40 1400 520 1400 {lab=c6}
N 480 1460 520 1460 {lab=ph1}
C {lab_pin.sym} 480 1460 0 0 {name=r6g lab=ph1}
N 480 1480 520 1480 {lab=phb1}
C {lab_pin.sym} 480 1480 0 0 {name=r6h lab=phb1}
N 640 1400 720 1400 {lab=q6}

C {demux8_latch.sym} -100 1680 0 0 {name=xcap7}
C {demux8_latch.sym} 580 1680 0 0 {name=xout7}
N -200 1580 -100 1580 {lab=vdd}
N -100 1580 580 1580 {lab=vdd}
C {lab_pin.sym} -200 1580 0 0 {name=r7a lab=vdd}
N -100 1580 -100 1620 {lab=vdd}
N 580 1580 580 1620 {lab=vdd}
N -200 1780 -100 1780 {lab=vss}
N -100 1780 580 1780 {lab=vss}
C {lab_pin.sym} -200 1780 0 0 {name=r7b lab=vss}
N -100 1740 -100 1780 {lab=vss}
N 580 1740 580 1780 {lab=vss}
N -340 1640 -160 1640 {lab=d}
N -200 1700 -160 1700 {lab=ph7}
C {lab_pin.sym} -200 1700 0 0 {name=r7c lab=ph7}
N -200 1720 -160 1720 {lab=phb7}
C {lab_pin.sym} -200 1720 0 0 {name=r7d lab=phb7}
N -40 1640 520 1640 {lab=c7}
N 480 1700 520 1700 {lab=ph1}
C {lab_pin.sym} 480 1700 0 0 {name=r7g lab=ph1}
N 480 1720 520 1720 {lab=phb1}
C {lab_pin.sym} 480 1720 0 0 {name=r7h lab=phb1}
N 640 1640 720 1640 {lab=q7}
