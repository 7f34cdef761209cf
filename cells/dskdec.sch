v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Decoder: binary code to 63 thermometer lines, static CMOS} -880 -700 0 0 0.4 0.4 {}
T {therm(8h+l) = high(h+1) or (high(h) and low(l)), built from the complement lines} -880 -640 0 0 0.25 0.25 {}
T {Row h, column l drives therm(8h+l). Column 0 inverts highb(h) into therm(8h).
Row 0 has no high(h) term (NAND2), row 7 no high(h+1) term (NOR2).
Each highb track serves the row above as nextb and the row below as thisb.} 400 -560 0 0 0.25 0.25 {}
C {iopin.sym} -800 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -800 -460 0 1 {name=p2 lab=vss}

C {dskdec_pre.sym} 0 -320 2 1 {name=xlow}
C {iopin.sym} -200 -300 0 1 {name=p3 lab=dsk0}
C {iopin.sym} -200 -320 0 1 {name=p4 lab=dsk1}
C {iopin.sym} -200 -340 0 1 {name=p5 lab=dsk2}
N -200 -300 -80 -300 {lab=dsk0}
N -200 -320 -80 -320 {lab=dsk1}
N -200 -340 -80 -340 {lab=dsk2}
N -20 -420 -20 -440 {lab=vdd}
C {lab_pin.sym} -20 -440 0 0 {name=l1 lab=vdd}
N 20 -420 20 -440 {lab=vss}
C {lab_pin.sym} 20 -440 0 1 {name=l2 lab=vss}
N 80 -260 220 -260 {lab=lowb1}
N 220 -260 220 1800 {lab=lowb1}
C {lab_pin.sym} 220 1800 0 1 {name=l5 lab=lowb1}
N 80 -280 540 -280 {lab=lowb2}
N 540 -280 540 1800 {lab=lowb2}
C {lab_pin.sym} 540 1800 0 1 {name=l6 lab=lowb2}
N 80 -300 860 -300 {lab=lowb3}
N 860 -300 860 1800 {lab=lowb3}
C {lab_pin.sym} 860 1800 0 1 {name=l7 lab=lowb3}
N 80 -320 1180 -320 {lab=lowb4}
N 1180 -320 1180 1800 {lab=lowb4}
C {lab_pin.sym} 1180 1800 0 1 {name=l8 lab=lowb4}
N 80 -340 1500 -340 {lab=lowb5}
N 1500 -340 1500 1800 {lab=lowb5}
C {lab_pin.sym} 1500 1800 0 1 {name=l9 lab=lowb5}
N 80 -360 1820 -360 {lab=lowb6}
N 1820 -360 1820 1800 {lab=lowb6}
C {lab_pin.sym} 1820 1800 0 1 {name=l10 lab=lowb6}
N 80 -380 2140 -380 {lab=lowb7}
N 2140 -380 2140 1800 {lab=lowb7}
C {lab_pin.sym} 2140 1800 0 1 {name=l11 lab=lowb7}

C {dskdec_pre.sym} -600 720 0 0 {name=xhigh}
C {iopin.sym} -800 700 0 1 {name=p6 lab=dsk3}
C {iopin.sym} -800 720 0 1 {name=p7 lab=dsk4}
C {iopin.sym} -800 740 0 1 {name=p8 lab=dsk5}
N -800 700 -680 700 {lab=dsk3}
N -800 720 -680 720 {lab=dsk4}
N -800 740 -680 740 {lab=dsk5}
N -620 820 -620 840 {lab=vdd}
C {lab_pin.sym} -620 840 0 0 {name=l3 lab=vdd}
N -580 820 -580 840 {lab=vss}
C {lab_pin.sym} -580 840 0 1 {name=l4 lab=vss}
N -520 660 -440 660 {lab=highb1}
N -440 660 -440 120 {lab=highb1}
N -440 120 2400 120 {lab=highb1}
C {lab_pin.sym} 2400 120 0 1 {name=l12 lab=highb1}
N -520 680 -400 680 {lab=highb2}
N -400 680 -400 360 {lab=highb2}
N -400 360 2400 360 {lab=highb2}
C {lab_pin.sym} 2400 360 0 1 {name=l13 lab=highb2}
N -520 700 -360 700 {lab=highb3}
N -360 700 -360 600 {lab=highb3}
N -360 600 2400 600 {lab=highb3}
C {lab_pin.sym} 2400 600 0 1 {name=l14 lab=highb3}
N -520 720 -300 720 {lab=highb4}
N -300 720 -300 840 {lab=highb4}
N -300 840 2400 840 {lab=highb4}
C {lab_pin.sym} 2400 840 0 1 {name=l15 lab=highb4}
N -520 740 -340 740 {lab=highb5}
N -340 740 -340 1080 {lab=highb5}
N -340 1080 2400 1080 {lab=highb5}
C {lab_pin.sym} 2400 1080 0 1 {name=l16 lab=highb5}
N -520 760 -380 760 {lab=highb6}
N -380 760 -380 1320 {lab=highb6}
N -380 1320 2400 1320 {lab=highb6}
C {lab_pin.sym} 2400 1320 0 1 {name=l17 lab=highb6}
N -520 780 -420 780 {lab=highb7}
N -420 780 -420 1560 {lab=highb7}
N -420 1560 2400 1560 {lab=highb7}
C {lab_pin.sym} 2400 1560 0 1 {name=l18 lab=highb7}

C {dskdec_nand.sym} 320 0 0 0 {name=xline1}
N 300 40 300 120 {lab=highb1}
N 220 0 260 0 {lab=lowb1}
N 340 -40 340 -60 {lab=vdd}
C {lab_pin.sym} 340 -60 0 1 {name=lvdd1 lab=vdd}
N 340 40 340 60 {lab=vss}
C {lab_pin.sym} 340 60 0 1 {name=lvss1 lab=vss}
N 380 0 400 0 {lab=therm1}
C {iopin.sym} 400 0 0 0 {name=p9 lab=therm1}

C {dskdec_nand.sym} 640 0 0 0 {name=xline2}
N 620 40 620 120 {lab=highb1}
N 540 0 580 0 {lab=lowb2}
N 660 -40 660 -60 {lab=vdd}
C {lab_pin.sym} 660 -60 0 1 {name=lvdd2 lab=vdd}
N 660 40 660 60 {lab=vss}
C {lab_pin.sym} 660 60 0 1 {name=lvss2 lab=vss}
N 700 0 720 0 {lab=therm2}
C {iopin.sym} 720 0 0 0 {name=p10 lab=therm2}

C {dskdec_nand.sym} 960 0 0 0 {name=xline3}
N 940 40 940 120 {lab=highb1}
N 860 0 900 0 {lab=lowb3}
N 980 -40 980 -60 {lab=vdd}
C {lab_pin.sym} 980 -60 0 1 {name=lvdd3 lab=vdd}
N 980 40 980 60 {lab=vss}
C {lab_pin.sym} 980 60 0 1 {name=lvss3 lab=vss}
N 1020 0 1040 0 {lab=therm3}
C {iopin.sym} 1040 0 0 0 {name=p11 lab=therm3}

C {dskdec_nand.sym} 1280 0 0 0 {name=xline4}
N 1260 40 1260 120 {lab=highb1}
N 1180 0 1220 0 {lab=lowb4}
N 1300 -40 1300 -60 {lab=vdd}
C {lab_pin.sym} 1300 -60 0 1 {name=lvdd4 lab=vdd}
N 1300 40 1300 60 {lab=vss}
C {lab_pin.sym} 1300 60 0 1 {name=lvss4 lab=vss}
N 1340 0 1360 0 {lab=therm4}
C {iopin.sym} 1360 0 0 0 {name=p12 lab=therm4}

C {dskdec_nand.sym} 1600 0 0 0 {name=xline5}
N 1580 40 1580 120 {lab=highb1}
N 1500 0 1540 0 {lab=lowb5}
N 1620 -40 1620 -60 {lab=vdd}
C {lab_pin.sym} 1620 -60 0 1 {name=lvdd5 lab=vdd}
N 1620 40 1620 60 {lab=vss}
C {lab_pin.sym} 1620 60 0 1 {name=lvss5 lab=vss}
N 1660 0 1680 0 {lab=therm5}
C {iopin.sym} 1680 0 0 0 {name=p13 lab=therm5}

C {dskdec_nand.sym} 1920 0 0 0 {name=xline6}
N 1900 40 1900 120 {lab=highb1}
N 1820 0 1860 0 {lab=lowb6}
N 1940 -40 1940 -60 {lab=vdd}
C {lab_pin.sym} 1940 -60 0 1 {name=lvdd6 lab=vdd}
N 1940 40 1940 60 {lab=vss}
C {lab_pin.sym} 1940 60 0 1 {name=lvss6 lab=vss}
N 1980 0 2000 0 {lab=therm6}
C {iopin.sym} 2000 0 0 0 {name=p14 lab=therm6}

C {dskdec_nand.sym} 2240 0 0 0 {name=xline7}
N 2220 40 2220 120 {lab=highb1}
N 2140 0 2180 0 {lab=lowb7}
N 2260 -40 2260 -60 {lab=vdd}
C {lab_pin.sym} 2260 -60 0 1 {name=lvdd7 lab=vdd}
N 2260 40 2260 60 {lab=vss}
C {lab_pin.sym} 2260 60 0 1 {name=lvss7 lab=vss}
N 2300 0 2320 0 {lab=therm7}
C {iopin.sym} 2320 0 0 0 {name=p15 lab=therm7}

C {dskdec_inv.sym} 0 240 0 0 {name=xline8}
N -20 200 -20 120 {lab=highb1}
N 20 200 20 180 {lab=vdd}
C {lab_pin.sym} 20 180 0 1 {name=lvdd8 lab=vdd}
N 20 280 20 300 {lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=lvss8 lab=vss}
N 60 240 80 240 {lab=therm8}
C {iopin.sym} 80 240 0 0 {name=p16 lab=therm8}

C {dskdec_oai.sym} 320 240 0 0 {name=xline9}
N 300 200 300 120 {lab=highb1}
N 300 280 300 360 {lab=highb2}
N 220 240 260 240 {lab=lowb1}
N 340 200 340 180 {lab=vdd}
C {lab_pin.sym} 340 180 0 1 {name=lvdd9 lab=vdd}
N 340 280 340 300 {lab=vss}
C {lab_pin.sym} 340 300 0 1 {name=lvss9 lab=vss}
N 380 240 400 240 {lab=therm9}
C {iopin.sym} 400 240 0 0 {name=p17 lab=therm9}

C {dskdec_oai.sym} 640 240 0 0 {name=xline10}
N 620 200 620 120 {lab=highb1}
N 620 280 620 360 {lab=highb2}
N 540 240 580 240 {lab=lowb2}
N 660 200 660 180 {lab=vdd}
C {lab_pin.sym} 660 180 0 1 {name=lvdd10 lab=vdd}
N 660 280 660 300 {lab=vss}
C {lab_pin.sym} 660 300 0 1 {name=lvss10 lab=vss}
N 700 240 720 240 {lab=therm10}
C {iopin.sym} 720 240 0 0 {name=p18 lab=therm10}

C {dskdec_oai.sym} 960 240 0 0 {name=xline11}
N 940 200 940 120 {lab=highb1}
N 940 280 940 360 {lab=highb2}
N 860 240 900 240 {lab=lowb3}
N 980 200 980 180 {lab=vdd}
C {lab_pin.sym} 980 180 0 1 {name=lvdd11 lab=vdd}
N 980 280 980 300 {lab=vss}
C {lab_pin.sym} 980 300 0 1 {name=lvss11 lab=vss}
N 1020 240 1040 240 {lab=therm11}
C {iopin.sym} 1040 240 0 0 {name=p19 lab=therm11}

C {dskdec_oai.sym} 1280 240 0 0 {name=xline12}
N 1260 200 1260 120 {lab=highb1}
N 1260 280 1260 360 {lab=highb2}
N 1180 240 1220 240 {lab=lowb4}
N 1300 200 1300 180 {lab=vdd}
C {lab_pin.sym} 1300 180 0 1 {name=lvdd12 lab=vdd}
N 1300 280 1300 300 {lab=vss}
C {lab_pin.sym} 1300 300 0 1 {name=lvss12 lab=vss}
N 1340 240 1360 240 {lab=therm12}
C {iopin.sym} 1360 240 0 0 {name=p20 lab=therm12}

C {dskdec_oai.sym} 1600 240 0 0 {name=xline13}
N 1580 200 1580 120 {lab=highb1}
N 1580 280 1580 360 {lab=highb2}
N 1500 240 1540 240 {lab=lowb5}
N 1620 200 1620 180 {lab=vdd}
C {lab_pin.sym} 1620 180 0 1 {name=lvdd13 lab=vdd}
N 1620 280 1620 300 {lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=lvss13 lab=vss}
N 1660 240 1680 240 {lab=therm13}
C {iopin.sym} 1680 240 0 0 {name=p21 lab=therm13}

C {dskdec_oai.sym} 1920 240 0 0 {name=xline14}
N 1900 200 1900 120 {lab=highb1}
N 1900 280 1900 360 {lab=highb2}
N 1820 240 1860 240 {lab=lowb6}
N 1940 200 1940 180 {lab=vdd}
C {lab_pin.sym} 1940 180 0 1 {name=lvdd14 lab=vdd}
N 1940 280 1940 300 {lab=vss}
C {lab_pin.sym} 1940 300 0 1 {name=lvss14 lab=vss}
N 1980 240 2000 240 {lab=therm14}
C {iopin.sym} 2000 240 0 0 {name=p22 lab=therm14}

C {dskdec_oai.sym} 2240 240 0 0 {name=xline15}
N 2220 200 2220 120 {lab=highb1}
N 2220 280 2220 360 {lab=highb2}
N 2140 240 2180 240 {lab=lowb7}
N 2260 200 2260 180 {lab=vdd}
C {lab_pin.sym} 2260 180 0 1 {name=lvdd15 lab=vdd}
N 2260 280 2260 300 {lab=vss}
C {lab_pin.sym} 2260 300 0 1 {name=lvss15 lab=vss}
N 2300 240 2320 240 {lab=therm15}
C {iopin.sym} 2320 240 0 0 {name=p23 lab=therm15}

C {dskdec_inv.sym} 0 480 0 0 {name=xline16}
N -20 440 -20 360 {lab=highb2}
N 20 440 20 420 {lab=vdd}
C {lab_pin.sym} 20 420 0 1 {name=lvdd16 lab=vdd}
N 20 520 20 540 {lab=vss}
C {lab_pin.sym} 20 540 0 1 {name=lvss16 lab=vss}
N 60 480 80 480 {lab=therm16}
C {iopin.sym} 80 480 0 0 {name=p24 lab=therm16}

C {dskdec_oai.sym} 320 480 0 0 {name=xline17}
N 300 440 300 360 {lab=highb2}
N 300 520 300 600 {lab=highb3}
N 220 480 260 480 {lab=lowb1}
N 340 440 340 420 {lab=vdd}
C {lab_pin.sym} 340 420 0 1 {name=lvdd17 lab=vdd}
N 340 520 340 540 {lab=vss}
C {lab_pin.sym} 340 540 0 1 {name=lvss17 lab=vss}
N 380 480 400 480 {lab=therm17}
C {iopin.sym} 400 480 0 0 {name=p25 lab=therm17}

C {dskdec_oai.sym} 640 480 0 0 {name=xline18}
N 620 440 620 360 {lab=highb2}
N 620 520 620 600 {lab=highb3}
N 540 480 580 480 {lab=lowb2}
N 660 440 660 420 {lab=vdd}
C {lab_pin.sym} 660 420 0 1 {name=lvdd18 lab=vdd}
N 660 520 660 540 {lab=vss}
C {lab_pin.sym} 660 540 0 1 {name=lvss18 lab=vss}
N 700 480 720 480 {lab=therm18}
C {iopin.sym} 720 480 0 0 {name=p26 lab=therm18}

C {dskdec_oai.sym} 960 480 0 0 {name=xline19}
N 940 440 940 360 {lab=highb2}
N 940 520 940 600 {lab=highb3}
N 860 480 900 480 {lab=lowb3}
N 980 440 980 420 {lab=vdd}
C {lab_pin.sym} 980 420 0 1 {name=lvdd19 lab=vdd}
N 980 520 980 540 {lab=vss}
C {lab_pin.sym} 980 540 0 1 {name=lvss19 lab=vss}
N 1020 480 1040 480 {lab=therm19}
C {iopin.sym} 1040 480 0 0 {name=p27 lab=therm19}

C {dskdec_oai.sym} 1280 480 0 0 {name=xline20}
N 1260 440 1260 360 {lab=highb2}
N 1260 520 1260 600 {lab=highb3}
N 1180 480 1220 480 {lab=lowb4}
N 1300 440 1300 420 {lab=vdd}
C {lab_pin.sym} 1300 420 0 1 {name=lvdd20 lab=vdd}
N 1300 520 1300 540 {lab=vss}
C {lab_pin.sym} 1300 540 0 1 {name=lvss20 lab=vss}
N 1340 480 1360 480 {lab=therm20}
C {iopin.sym} 1360 480 0 0 {name=p28 lab=therm20}

C {dskdec_oai.sym} 1600 480 0 0 {name=xline21}
N 1580 440 1580 360 {lab=highb2}
N 1580 520 1580 600 {lab=highb3}
N 1500 480 1540 480 {lab=lowb5}
N 1620 440 1620 420 {lab=vdd}
C {lab_pin.sym} 1620 420 0 1 {name=lvdd21 lab=vdd}
N 1620 520 1620 540 {lab=vss}
C {lab_pin.sym} 1620 540 0 1 {name=lvss21 lab=vss}
N 1660 480 1680 480 {lab=therm21}
C {iopin.sym} 1680 480 0 0 {name=p29 lab=therm21}

C {dskdec_oai.sym} 1920 480 0 0 {name=xline22}
N 1900 440 1900 360 {lab=highb2}
N 1900 520 1900 600 {lab=highb3}
N 1820 480 1860 480 {lab=lowb6}
N 1940 440 1940 420 {lab=vdd}
C {lab_pin.sym} 1940 420 0 1 {name=lvdd22 lab=vdd}
N 1940 520 1940 540 {lab=vss}
C {lab_pin.sym} 1940 540 0 1 {name=lvss22 lab=vss}
N 1980 480 2000 480 {lab=therm22}
C {iopin.sym} 2000 480 0 0 {name=p30 lab=therm22}

C {dskdec_oai.sym} 2240 480 0 0 {name=xline23}
N 2220 440 2220 360 {lab=highb2}
N 2220 520 2220 600 {lab=highb3}
N 2140 480 2180 480 {lab=lowb7}
N 2260 440 2260 420 {lab=vdd}
C {lab_pin.sym} 2260 420 0 1 {name=lvdd23 lab=vdd}
N 2260 520 2260 540 {lab=vss}
C {lab_pin.sym} 2260 540 0 1 {name=lvss23 lab=vss}
N 2300 480 2320 480 {lab=therm23}
C {iopin.sym} 2320 480 0 0 {name=p31 lab=therm23}

C {dskdec_inv.sym} 0 720 0 0 {name=xline24}
N -20 680 -20 600 {lab=highb3}
N 20 680 20 660 {lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=lvdd24 lab=vdd}
N 20 760 20 780 {lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=lvss24 lab=vss}
N 60 720 80 720 {lab=therm24}
C {iopin.sym} 80 720 0 0 {name=p32 lab=therm24}

C {dskdec_oai.sym} 320 720 0 0 {name=xline25}
N 300 680 300 600 {lab=highb3}
N 300 760 300 840 {lab=highb4}
N 220 720 260 720 {lab=lowb1}
N 340 680 340 660 {lab=vdd}
C {lab_pin.sym} 340 660 0 1 {name=lvdd25 lab=vdd}
N 340 760 340 780 {lab=vss}
C {lab_pin.sym} 340 780 0 1 {name=lvss25 lab=vss}
N 380 720 400 720 {lab=therm25}
C {iopin.sym} 400 720 0 0 {name=p33 lab=therm25}

C {dskdec_oai.sym} 640 720 0 0 {name=xline26}
N 620 680 620 600 {lab=highb3}
N 620 760 620 840 {lab=highb4}
N 540 720 580 720 {lab=lowb2}
N 660 680 660 660 {lab=vdd}
C {lab_pin.sym} 660 660 0 1 {name=lvdd26 lab=vdd}
N 660 760 660 780 {lab=vss}
C {lab_pin.sym} 660 780 0 1 {name=lvss26 lab=vss}
N 700 720 720 720 {lab=therm26}
C {iopin.sym} 720 720 0 0 {name=p34 lab=therm26}

C {dskdec_oai.sym} 960 720 0 0 {name=xline27}
N 940 680 940 600 {lab=highb3}
N 940 760 940 840 {lab=highb4}
N 860 720 900 720 {lab=lowb3}
N 980 680 980 660 {lab=vdd}
C {lab_pin.sym} 980 660 0 1 {name=lvdd27 lab=vdd}
N 980 760 980 780 {lab=vss}
C {lab_pin.sym} 980 780 0 1 {name=lvss27 lab=vss}
N 1020 720 1040 720 {lab=therm27}
C {iopin.sym} 1040 720 0 0 {name=p35 lab=therm27}

C {dskdec_oai.sym} 1280 720 0 0 {name=xline28}
N 1260 680 1260 600 {lab=highb3}
N 1260 760 1260 840 {lab=highb4}
N 1180 720 1220 720 {lab=lowb4}
N 1300 680 1300 660 {lab=vdd}
C {lab_pin.sym} 1300 660 0 1 {name=lvdd28 lab=vdd}
N 1300 760 1300 780 {lab=vss}
C {lab_pin.sym} 1300 780 0 1 {name=lvss28 lab=vss}
N 1340 720 1360 720 {lab=therm28}
C {iopin.sym} 1360 720 0 0 {name=p36 lab=therm28}

C {dskdec_oai.sym} 1600 720 0 0 {name=xline29}
N 1580 680 1580 600 {lab=highb3}
N 1580 760 1580 840 {lab=highb4}
N 1500 720 1540 720 {lab=lowb5}
N 1620 680 1620 660 {lab=vdd}
C {lab_pin.sym} 1620 660 0 1 {name=lvdd29 lab=vdd}
N 1620 760 1620 780 {lab=vss}
C {lab_pin.sym} 1620 780 0 1 {name=lvss29 lab=vss}
N 1660 720 1680 720 {lab=therm29}
C {iopin.sym} 1680 720 0 0 {name=p37 lab=therm29}

C {dskdec_oai.sym} 1920 720 0 0 {name=xline30}
N 1900 680 1900 600 {lab=highb3}
N 1900 760 1900 840 {lab=highb4}
N 1820 720 1860 720 {lab=lowb6}
N 1940 680 1940 660 {lab=vdd}
C {lab_pin.sym} 1940 660 0 1 {name=lvdd30 lab=vdd}
N 1940 760 1940 780 {lab=vss}
C {lab_pin.sym} 1940 780 0 1 {name=lvss30 lab=vss}
N 1980 720 2000 720 {lab=therm30}
C {iopin.sym} 2000 720 0 0 {name=p38 lab=therm30}

C {dskdec_oai.sym} 2240 720 0 0 {name=xline31}
N 2220 680 2220 600 {lab=highb3}
N 2220 760 2220 840 {lab=highb4}
N 2140 720 2180 720 {lab=lowb7}
N 2260 680 2260 660 {lab=vdd}
C {lab_pin.sym} 2260 660 0 1 {name=lvdd31 lab=vdd}
N 2260 760 2260 780 {lab=vss}
C {lab_pin.sym} 2260 780 0 1 {name=lvss31 lab=vss}
N 2300 720 2320 720 {lab=therm31}
C {iopin.sym} 2320 720 0 0 {name=p39 lab=therm31}

C {dskdec_inv.sym} 0 960 0 0 {name=xline32}
N -20 920 -20 840 {lab=highb4}
N 20 920 20 900 {lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=lvdd32 lab=vdd}
N 20 1000 20 1020 {lab=vss}
C {lab_pin.sym} 20 1020 0 1 {name=lvss32 lab=vss}
N 60 960 80 960 {lab=therm32}
C {iopin.sym} 80 960 0 0 {name=p40 lab=therm32}

C {dskdec_oai.sym} 320 960 0 0 {name=xline33}
N 300 920 300 840 {lab=highb4}
N 300 1000 300 1080 {lab=highb5}
N 220 960 260 960 {lab=lowb1}
N 340 920 340 900 {lab=vdd}
C {lab_pin.sym} 340 900 0 1 {name=lvdd33 lab=vdd}
N 340 1000 340 1020 {lab=vss}
C {lab_pin.sym} 340 1020 0 1 {name=lvss33 lab=vss}
N 380 960 400 960 {lab=therm33}
C {iopin.sym} 400 960 0 0 {name=p41 lab=therm33}

C {dskdec_oai.sym} 640 960 0 0 {name=xline34}
N 620 920 620 840 {lab=highb4}
N 620 1000 620 1080 {lab=highb5}
N 540 960 580 960 {lab=lowb2}
N 660 920 660 900 {lab=vdd}
C {lab_pin.sym} 660 900 0 1 {name=lvdd34 lab=vdd}
N 660 1000 660 1020 {lab=vss}
C {lab_pin.sym} 660 1020 0 1 {name=lvss34 lab=vss}
N 700 960 720 960 {lab=therm34}
C {iopin.sym} 720 960 0 0 {name=p42 lab=therm34}

C {dskdec_oai.sym} 960 960 0 0 {name=xline35}
N 940 920 940 840 {lab=highb4}
N 940 1000 940 1080 {lab=highb5}
N 860 960 900 960 {lab=lowb3}
N 980 920 980 900 {lab=vdd}
C {lab_pin.sym} 980 900 0 1 {name=lvdd35 lab=vdd}
N 980 1000 980 1020 {lab=vss}
C {lab_pin.sym} 980 1020 0 1 {name=lvss35 lab=vss}
N 1020 960 1040 960 {lab=therm35}
C {iopin.sym} 1040 960 0 0 {name=p43 lab=therm35}

C {dskdec_oai.sym} 1280 960 0 0 {name=xline36}
N 1260 920 1260 840 {lab=highb4}
N 1260 1000 1260 1080 {lab=highb5}
N 1180 960 1220 960 {lab=lowb4}
N 1300 920 1300 900 {lab=vdd}
C {lab_pin.sym} 1300 900 0 1 {name=lvdd36 lab=vdd}
N 1300 1000 1300 1020 {lab=vss}
C {lab_pin.sym} 1300 1020 0 1 {name=lvss36 lab=vss}
N 1340 960 1360 960 {lab=therm36}
C {iopin.sym} 1360 960 0 0 {name=p44 lab=therm36}

C {dskdec_oai.sym} 1600 960 0 0 {name=xline37}
N 1580 920 1580 840 {lab=highb4}
N 1580 1000 1580 1080 {lab=highb5}
N 1500 960 1540 960 {lab=lowb5}
N 1620 920 1620 900 {lab=vdd}
C {lab_pin.sym} 1620 900 0 1 {name=lvdd37 lab=vdd}
N 1620 1000 1620 1020 {lab=vss}
C {lab_pin.sym} 1620 1020 0 1 {name=lvss37 lab=vss}
N 1660 960 1680 960 {lab=therm37}
C {iopin.sym} 1680 960 0 0 {name=p45 lab=therm37}

C {dskdec_oai.sym} 1920 960 0 0 {name=xline38}
N 1900 920 1900 840 {lab=highb4}
N 1900 1000 1900 1080 {lab=highb5}
N 1820 960 1860 960 {lab=lowb6}
N 1940 920 1940 900 {lab=vdd}
C {lab_pin.sym} 1940 900 0 1 {name=lvdd38 lab=vdd}
N 1940 1000 1940 1020 {lab=vss}
C {lab_pin.sym} 1940 1020 0 1 {name=lvss38 lab=vss}
N 1980 960 2000 960 {lab=therm38}
C {iopin.sym} 2000 960 0 0 {name=p46 lab=therm38}

C {dskdec_oai.sym} 2240 960 0 0 {name=xline39}
N 2220 920 2220 840 {lab=highb4}
N 2220 1000 2220 1080 {lab=highb5}
N 2140 960 2180 960 {lab=lowb7}
N 2260 920 2260 900 {lab=vdd}
C {lab_pin.sym} 2260 900 0 1 {name=lvdd39 lab=vdd}
N 2260 1000 2260 1020 {lab=vss}
C {lab_pin.sym} 2260 1020 0 1 {name=lvss39 lab=vss}
N 2300 960 2320 960 {lab=therm39}
C {iopin.sym} 2320 960 0 0 {name=p47 lab=therm39}

C {dskdec_inv.sym} 0 1200 0 0 {name=xline40}
N -20 1160 -20 1080 {lab=highb5}
N 20 1160 20 1140 {lab=vdd}
C {lab_pin.sym} 20 1140 0 1 {name=lvdd40 lab=vdd}
N 20 1240 20 1260 {lab=vss}
C {lab_pin.sym} 20 1260 0 1 {name=lvss40 lab=vss}
N 60 1200 80 1200 {lab=therm40}
C {iopin.sym} 80 1200 0 0 {name=p48 lab=therm40}

C {dskdec_oai.sym} 320 1200 0 0 {name=xline41}
N 300 1160 300 1080 {lab=highb5}
N 300 1240 300 1320 {lab=highb6}
N 220 1200 260 1200 {lab=lowb1}
N 340 1160 340 1140 {lab=vdd}
C {lab_pin.sym} 340 1140 0 1 {name=lvdd41 lab=vdd}
N 340 1240 340 1260 {lab=vss}
C {lab_pin.sym} 340 1260 0 1 {name=lvss41 lab=vss}
N 380 1200 400 1200 {lab=therm41}
C {iopin.sym} 400 1200 0 0 {name=p49 lab=therm41}

C {dskdec_oai.sym} 640 1200 0 0 {name=xline42}
N 620 1160 620 1080 {lab=highb5}
N 620 1240 620 1320 {lab=highb6}
N 540 1200 580 1200 {lab=lowb2}
N 660 1160 660 1140 {lab=vdd}
C {lab_pin.sym} 660 1140 0 1 {name=lvdd42 lab=vdd}
N 660 1240 660 1260 {lab=vss}
C {lab_pin.sym} 660 1260 0 1 {name=lvss42 lab=vss}
N 700 1200 720 1200 {lab=therm42}
C {iopin.sym} 720 1200 0 0 {name=p50 lab=therm42}

C {dskdec_oai.sym} 960 1200 0 0 {name=xline43}
N 940 1160 940 1080 {lab=highb5}
N 940 1240 940 1320 {lab=highb6}
N 860 1200 900 1200 {lab=lowb3}
N 980 1160 980 1140 {lab=vdd}
C {lab_pin.sym} 980 1140 0 1 {name=lvdd43 lab=vdd}
N 980 1240 980 1260 {lab=vss}
C {lab_pin.sym} 980 1260 0 1 {name=lvss43 lab=vss}
N 1020 1200 1040 1200 {lab=therm43}
C {iopin.sym} 1040 1200 0 0 {name=p51 lab=therm43}

C {dskdec_oai.sym} 1280 1200 0 0 {name=xline44}
N 1260 1160 1260 1080 {lab=highb5}
N 1260 1240 1260 1320 {lab=highb6}
N 1180 1200 1220 1200 {lab=lowb4}
N 1300 1160 1300 1140 {lab=vdd}
C {lab_pin.sym} 1300 1140 0 1 {name=lvdd44 lab=vdd}
N 1300 1240 1300 1260 {lab=vss}
C {lab_pin.sym} 1300 1260 0 1 {name=lvss44 lab=vss}
N 1340 1200 1360 1200 {lab=therm44}
C {iopin.sym} 1360 1200 0 0 {name=p52 lab=therm44}

C {dskdec_oai.sym} 1600 1200 0 0 {name=xline45}
N 1580 1160 1580 1080 {lab=highb5}
N 1580 1240 1580 1320 {lab=highb6}
N 1500 1200 1540 1200 {lab=lowb5}
N 1620 1160 1620 1140 {lab=vdd}
C {lab_pin.sym} 1620 1140 0 1 {name=lvdd45 lab=vdd}
N 1620 1240 1620 1260 {lab=vss}
C {lab_pin.sym} 1620 1260 0 1 {name=lvss45 lab=vss}
N 1660 1200 1680 1200 {lab=therm45}
C {iopin.sym} 1680 1200 0 0 {name=p53 lab=therm45}

C {dskdec_oai.sym} 1920 1200 0 0 {name=xline46}
N 1900 1160 1900 1080 {lab=highb5}
N 1900 1240 1900 1320 {lab=highb6}
N 1820 1200 1860 1200 {lab=lowb6}
N 1940 1160 1940 1140 {lab=vdd}
C {lab_pin.sym} 1940 1140 0 1 {name=lvdd46 lab=vdd}
N 1940 1240 1940 1260 {lab=vss}
C {lab_pin.sym} 1940 1260 0 1 {name=lvss46 lab=vss}
N 1980 1200 2000 1200 {lab=therm46}
C {iopin.sym} 2000 1200 0 0 {name=p54 lab=therm46}

C {dskdec_oai.sym} 2240 1200 0 0 {name=xline47}
N 2220 1160 2220 1080 {lab=highb5}
N 2220 1240 2220 1320 {lab=highb6}
N 2140 1200 2180 1200 {lab=lowb7}
N 2260 1160 2260 1140 {lab=vdd}
C {lab_pin.sym} 2260 1140 0 1 {name=lvdd47 lab=vdd}
N 2260 1240 2260 1260 {lab=vss}
C {lab_pin.sym} 2260 1260 0 1 {name=lvss47 lab=vss}
N 2300 1200 2320 1200 {lab=therm47}
C {iopin.sym} 2320 1200 0 0 {name=p55 lab=therm47}

C {dskdec_inv.sym} 0 1440 0 0 {name=xline48}
N -20 1400 -20 1320 {lab=highb6}
N 20 1400 20 1380 {lab=vdd}
C {lab_pin.sym} 20 1380 0 1 {name=lvdd48 lab=vdd}
N 20 1480 20 1500 {lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=lvss48 lab=vss}
N 60 1440 80 1440 {lab=therm48}
C {iopin.sym} 80 1440 0 0 {name=p56 lab=therm48}

C {dskdec_oai.sym} 320 1440 0 0 {name=xline49}
N 300 1400 300 1320 {lab=highb6}
N 300 1480 300 1560 {lab=highb7}
N 220 1440 260 1440 {lab=lowb1}
N 340 1400 340 1380 {lab=vdd}
C {lab_pin.sym} 340 1380 0 1 {name=lvdd49 lab=vdd}
N 340 1480 340 1500 {lab=vss}
C {lab_pin.sym} 340 1500 0 1 {name=lvss49 lab=vss}
N 380 1440 400 1440 {lab=therm49}
C {iopin.sym} 400 1440 0 0 {name=p57 lab=therm49}

C {dskdec_oai.sym} 640 1440 0 0 {name=xline50}
N 620 1400 620 1320 {lab=highb6}
N 620 1480 620 1560 {lab=highb7}
N 540 1440 580 1440 {lab=lowb2}
N 660 1400 660 1380 {lab=vdd}
C {lab_pin.sym} 660 1380 0 1 {name=lvdd50 lab=vdd}
N 660 1480 660 1500 {lab=vss}
C {lab_pin.sym} 660 1500 0 1 {name=lvss50 lab=vss}
N 700 1440 720 1440 {lab=therm50}
C {iopin.sym} 720 1440 0 0 {name=p58 lab=therm50}

C {dskdec_oai.sym} 960 1440 0 0 {name=xline51}
N 940 1400 940 1320 {lab=highb6}
N 940 1480 940 1560 {lab=highb7}
N 860 1440 900 1440 {lab=lowb3}
N 980 1400 980 1380 {lab=vdd}
C {lab_pin.sym} 980 1380 0 1 {name=lvdd51 lab=vdd}
N 980 1480 980 1500 {lab=vss}
C {lab_pin.sym} 980 1500 0 1 {name=lvss51 lab=vss}
N 1020 1440 1040 1440 {lab=therm51}
C {iopin.sym} 1040 1440 0 0 {name=p59 lab=therm51}

C {dskdec_oai.sym} 1280 1440 0 0 {name=xline52}
N 1260 1400 1260 1320 {lab=highb6}
N 1260 1480 1260 1560 {lab=highb7}
N 1180 1440 1220 1440 {lab=lowb4}
N 1300 1400 1300 1380 {lab=vdd}
C {lab_pin.sym} 1300 1380 0 1 {name=lvdd52 lab=vdd}
N 1300 1480 1300 1500 {lab=vss}
C {lab_pin.sym} 1300 1500 0 1 {name=lvss52 lab=vss}
N 1340 1440 1360 1440 {lab=therm52}
C {iopin.sym} 1360 1440 0 0 {name=p60 lab=therm52}

C {dskdec_oai.sym} 1600 1440 0 0 {name=xline53}
N 1580 1400 1580 1320 {lab=highb6}
N 1580 1480 1580 1560 {lab=highb7}
N 1500 1440 1540 1440 {lab=lowb5}
N 1620 1400 1620 1380 {lab=vdd}
C {lab_pin.sym} 1620 1380 0 1 {name=lvdd53 lab=vdd}
N 1620 1480 1620 1500 {lab=vss}
C {lab_pin.sym} 1620 1500 0 1 {name=lvss53 lab=vss}
N 1660 1440 1680 1440 {lab=therm53}
C {iopin.sym} 1680 1440 0 0 {name=p61 lab=therm53}

C {dskdec_oai.sym} 1920 1440 0 0 {name=xline54}
N 1900 1400 1900 1320 {lab=highb6}
N 1900 1480 1900 1560 {lab=highb7}
N 1820 1440 1860 1440 {lab=lowb6}
N 1940 1400 1940 1380 {lab=vdd}
C {lab_pin.sym} 1940 1380 0 1 {name=lvdd54 lab=vdd}
N 1940 1480 1940 1500 {lab=vss}
C {lab_pin.sym} 1940 1500 0 1 {name=lvss54 lab=vss}
N 1980 1440 2000 1440 {lab=therm54}
C {iopin.sym} 2000 1440 0 0 {name=p62 lab=therm54}

C {dskdec_oai.sym} 2240 1440 0 0 {name=xline55}
N 2220 1400 2220 1320 {lab=highb6}
N 2220 1480 2220 1560 {lab=highb7}
N 2140 1440 2180 1440 {lab=lowb7}
N 2260 1400 2260 1380 {lab=vdd}
C {lab_pin.sym} 2260 1380 0 1 {name=lvdd55 lab=vdd}
N 2260 1480 2260 1500 {lab=vss}
C {lab_pin.sym} 2260 1500 0 1 {name=lvss55 lab=vss}
N 2300 1440 2320 1440 {lab=therm55}
C {iopin.sym} 2320 1440 0 0 {name=p63 lab=therm55}

C {dskdec_inv.sym} 0 1680 0 0 {name=xline56}
N -20 1640 -20 1560 {lab=highb7}
N 20 1640 20 1620 {lab=vdd}
C {lab_pin.sym} 20 1620 0 1 {name=lvdd56 lab=vdd}
N 20 1720 20 1740 {lab=vss}
C {lab_pin.sym} 20 1740 0 1 {name=lvss56 lab=vss}
N 60 1680 80 1680 {lab=therm56}
C {iopin.sym} 80 1680 0 0 {name=p64 lab=therm56}

C {dskdec_nor.sym} 320 1680 0 0 {name=xline57}
N 300 1640 300 1560 {lab=highb7}
N 220 1680 260 1680 {lab=lowb1}
N 340 1640 340 1620 {lab=vdd}
C {lab_pin.sym} 340 1620 0 1 {name=lvdd57 lab=vdd}
N 340 1720 340 1740 {lab=vss}
C {lab_pin.sym} 340 1740 0 1 {name=lvss57 lab=vss}
N 380 1680 400 1680 {lab=therm57}
C {iopin.sym} 400 1680 0 0 {name=p65 lab=therm57}

C {dskdec_nor.sym} 640 1680 0 0 {name=xline58}
N 620 1640 620 1560 {lab=highb7}
N 540 1680 580 1680 {lab=lowb2}
N 660 1640 660 1620 {lab=vdd}
C {lab_pin.sym} 660 1620 0 1 {name=lvdd58 lab=vdd}
N 660 1720 660 1740 {lab=vss}
C {lab_pin.sym} 660 1740 0 1 {name=lvss58 lab=vss}
N 700 1680 720 1680 {lab=therm58}
C {iopin.sym} 720 1680 0 0 {name=p66 lab=therm58}

C {dskdec_nor.sym} 960 1680 0 0 {name=xline59}
N 940 1640 940 1560 {lab=highb7}
N 860 1680 900 1680 {lab=lowb3}
N 980 1640 980 1620 {lab=vdd}
C {lab_pin.sym} 980 1620 0 1 {name=lvdd59 lab=vdd}
N 980 1720 980 1740 {lab=vss}
C {lab_pin.sym} 980 1740 0 1 {name=lvss59 lab=vss}
N 1020 1680 1040 1680 {lab=therm59}
C {iopin.sym} 1040 1680 0 0 {name=p67 lab=therm59}

C {dskdec_nor.sym} 1280 1680 0 0 {name=xline60}
N 1260 1640 1260 1560 {lab=highb7}
N 1180 1680 1220 1680 {lab=lowb4}
N 1300 1640 1300 1620 {lab=vdd}
C {lab_pin.sym} 1300 1620 0 1 {name=lvdd60 lab=vdd}
N 1300 1720 1300 1740 {lab=vss}
C {lab_pin.sym} 1300 1740 0 1 {name=lvss60 lab=vss}
N 1340 1680 1360 1680 {lab=therm60}
C {iopin.sym} 1360 1680 0 0 {name=p68 lab=therm60}

C {dskdec_nor.sym} 1600 1680 0 0 {name=xline61}
N 1580 1640 1580 1560 {lab=highb7}
N 1500 1680 1540 1680 {lab=lowb5}
N 1620 1640 1620 1620 {lab=vdd}
C {lab_pin.sym} 1620 1620 0 1 {name=lvdd61 lab=vdd}
N 1620 1720 1620 1740 {lab=vss}
C {lab_pin.sym} 1620 1740 0 1 {name=lvss61 lab=vss}
N 1660 1680 1680 1680 {lab=therm61}
C {iopin.sym} 1680 1680 0 0 {name=p69 lab=therm61}

C {dskdec_nor.sym} 1920 1680 0 0 {name=xline62}
N 1900 1640 1900 1560 {lab=highb7}
N 1820 1680 1860 1680 {lab=lowb6}
N 1940 1640 1940 1620 {lab=vdd}
C {lab_pin.sym} 1940 1620 0 1 {name=lvdd62 lab=vdd}
N 1940 1720 1940 1740 {lab=vss}
C {lab_pin.sym} 1940 1740 0 1 {name=lvss62 lab=vss}
N 1980 1680 2000 1680 {lab=therm62}
C {iopin.sym} 2000 1680 0 0 {name=p70 lab=therm62}

C {dskdec_nor.sym} 2240 1680 0 0 {name=xline63}
N 2220 1640 2220 1560 {lab=highb7}
N 2140 1680 2180 1680 {lab=lowb7}
N 2260 1640 2260 1620 {lab=vdd}
C {lab_pin.sym} 2260 1620 0 1 {name=lvdd63 lab=vdd}
N 2260 1720 2260 1740 {lab=vss}
C {lab_pin.sym} 2260 1740 0 1 {name=lvss63 lab=vss}
N 2300 1680 2320 1680 {lab=therm63}
C {iopin.sym} 2320 1680 0 0 {name=p71 lab=therm63}
