v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock chain: eight loaded stages, then one clean stage for the samplers} 0 -320 0 0 0.4 0.4 {}
T {Switched loads: unit k on stage (k-1) mod 8 + 1, both sides} 0 -270 0 0 0.4 0.4 {}

C {iopin.sym} 0 -180 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -150 0 1 {name=p2 lab=vss}
C {iopin.sym} 0 -120 0 1 {name=p3 lab=vcm}
C {iopin.sym} 0 -20 0 1 {name=p4 lab=a}
C {iopin.sym} 0 20 0 1 {name=p5 lab=ab}
C {iopin.sym} 0 140 0 1 {name=p6 lab=therm1}
C {iopin.sym} 0 160 0 1 {name=p7 lab=therm2}
C {iopin.sym} 0 180 0 1 {name=p8 lab=therm3}
C {iopin.sym} 0 200 0 1 {name=p9 lab=therm4}
C {iopin.sym} 0 220 0 1 {name=p10 lab=therm5}
C {iopin.sym} 0 240 0 1 {name=p11 lab=therm6}
C {iopin.sym} 0 260 0 1 {name=p12 lab=therm7}
C {iopin.sym} 0 280 0 1 {name=p13 lab=therm8}
C {iopin.sym} 0 300 0 1 {name=p14 lab=therm9}
C {iopin.sym} 0 320 0 1 {name=p15 lab=therm10}
C {iopin.sym} 0 340 0 1 {name=p16 lab=therm11}
C {iopin.sym} 0 360 0 1 {name=p17 lab=therm12}
C {iopin.sym} 0 380 0 1 {name=p18 lab=therm13}
C {iopin.sym} 0 400 0 1 {name=p19 lab=therm14}
C {iopin.sym} 0 420 0 1 {name=p20 lab=therm15}
C {iopin.sym} 0 440 0 1 {name=p21 lab=therm16}
C {iopin.sym} 0 460 0 1 {name=p22 lab=therm17}
C {iopin.sym} 0 480 0 1 {name=p23 lab=therm18}
C {iopin.sym} 0 500 0 1 {name=p24 lab=therm19}
C {iopin.sym} 0 520 0 1 {name=p25 lab=therm20}
C {iopin.sym} 0 540 0 1 {name=p26 lab=therm21}
C {iopin.sym} 0 560 0 1 {name=p27 lab=therm22}
C {iopin.sym} 0 580 0 1 {name=p28 lab=therm23}
C {iopin.sym} 0 600 0 1 {name=p29 lab=therm24}
C {iopin.sym} 0 620 0 1 {name=p30 lab=therm25}
C {iopin.sym} 0 640 0 1 {name=p31 lab=therm26}
C {iopin.sym} 0 660 0 1 {name=p32 lab=therm27}
C {iopin.sym} 0 680 0 1 {name=p33 lab=therm28}
C {iopin.sym} 0 700 0 1 {name=p34 lab=therm29}
C {iopin.sym} 0 720 0 1 {name=p35 lab=therm30}
C {iopin.sym} 0 740 0 1 {name=p36 lab=therm31}
C {iopin.sym} 0 760 0 1 {name=p37 lab=therm32}
C {iopin.sym} 0 780 0 1 {name=p38 lab=therm33}
C {iopin.sym} 0 800 0 1 {name=p39 lab=therm34}
C {iopin.sym} 0 820 0 1 {name=p40 lab=therm35}
C {iopin.sym} 0 840 0 1 {name=p41 lab=therm36}
C {iopin.sym} 0 860 0 1 {name=p42 lab=therm37}
C {iopin.sym} 0 880 0 1 {name=p43 lab=therm38}
C {iopin.sym} 0 900 0 1 {name=p44 lab=therm39}
C {iopin.sym} 0 920 0 1 {name=p45 lab=therm40}
C {iopin.sym} 0 940 0 1 {name=p46 lab=therm41}
C {iopin.sym} 0 960 0 1 {name=p47 lab=therm42}
C {iopin.sym} 0 980 0 1 {name=p48 lab=therm43}
C {iopin.sym} 0 1000 0 1 {name=p49 lab=therm44}
C {iopin.sym} 0 1020 0 1 {name=p50 lab=therm45}
C {iopin.sym} 0 1040 0 1 {name=p51 lab=therm46}
C {iopin.sym} 0 1060 0 1 {name=p52 lab=therm47}
C {iopin.sym} 0 1080 0 1 {name=p53 lab=therm48}
C {iopin.sym} 0 1100 0 1 {name=p54 lab=therm49}
C {iopin.sym} 0 1120 0 1 {name=p55 lab=therm50}
C {iopin.sym} 0 1140 0 1 {name=p56 lab=therm51}
C {iopin.sym} 0 1160 0 1 {name=p57 lab=therm52}
C {iopin.sym} 0 1180 0 1 {name=p58 lab=therm53}
C {iopin.sym} 0 1200 0 1 {name=p59 lab=therm54}
C {iopin.sym} 0 1220 0 1 {name=p60 lab=therm55}
C {iopin.sym} 0 1240 0 1 {name=p61 lab=therm56}
C {iopin.sym} 0 1260 0 1 {name=p62 lab=therm57}
C {iopin.sym} 0 1280 0 1 {name=p63 lab=therm58}
C {iopin.sym} 0 1300 0 1 {name=p64 lab=therm59}
C {iopin.sym} 0 1320 0 1 {name=p65 lab=therm60}
C {iopin.sym} 0 1340 0 1 {name=p66 lab=therm61}
C {iopin.sym} 0 1360 0 1 {name=p67 lab=therm62}
C {iopin.sym} 0 1380 0 1 {name=p68 lab=therm63}
C {iopin.sym} 4900 -70 0 0 {name=p69 lab=q}
C {iopin.sym} 4900 -110 0 0 {name=p70 lab=qb}

C {ckdeskew_stage.sym} 250 0 0 0 {name=x1}
C {lab_pin.sym} 250 -70 0 0 {name=ld1 lab=vdd}
C {lab_pin.sym} 230 70 0 0 {name=lc1 lab=vcm}
C {lab_pin.sym} 270 70 0 1 {name=ls1 lab=vss}
C {ckdeskew_stage.sym} 750 0 0 0 {name=x2}
C {lab_pin.sym} 750 -70 0 0 {name=ld2 lab=vdd}
C {lab_pin.sym} 730 70 0 0 {name=lc2 lab=vcm}
C {lab_pin.sym} 770 70 0 1 {name=ls2 lab=vss}
C {ckdeskew_stage.sym} 1250 0 0 0 {name=x3}
C {lab_pin.sym} 1250 -70 0 0 {name=ld3 lab=vdd}
C {lab_pin.sym} 1230 70 0 0 {name=lc3 lab=vcm}
C {lab_pin.sym} 1270 70 0 1 {name=ls3 lab=vss}
C {ckdeskew_stage.sym} 1750 0 0 0 {name=x4}
C {lab_pin.sym} 1750 -70 0 0 {name=ld4 lab=vdd}
C {lab_pin.sym} 1730 70 0 0 {name=lc4 lab=vcm}
C {lab_pin.sym} 1770 70 0 1 {name=ls4 lab=vss}
C {ckdeskew_stage.sym} 2250 0 0 0 {name=x5}
C {lab_pin.sym} 2250 -70 0 0 {name=ld5 lab=vdd}
C {lab_pin.sym} 2230 70 0 0 {name=lc5 lab=vcm}
C {lab_pin.sym} 2270 70 0 1 {name=ls5 lab=vss}
C {ckdeskew_stage.sym} 2750 0 0 0 {name=x6}
C {lab_pin.sym} 2750 -70 0 0 {name=ld6 lab=vdd}
C {lab_pin.sym} 2730 70 0 0 {name=lc6 lab=vcm}
C {lab_pin.sym} 2770 70 0 1 {name=ls6 lab=vss}
C {ckdeskew_stage.sym} 3250 0 0 0 {name=x7}
C {lab_pin.sym} 3250 -70 0 0 {name=ld7 lab=vdd}
C {lab_pin.sym} 3230 70 0 0 {name=lc7 lab=vcm}
C {lab_pin.sym} 3270 70 0 1 {name=ls7 lab=vss}
C {ckdeskew_stage.sym} 3750 0 0 0 {name=x8}
C {lab_pin.sym} 3750 -70 0 0 {name=ld8 lab=vdd}
C {lab_pin.sym} 3730 70 0 0 {name=lc8 lab=vcm}
C {lab_pin.sym} 3770 70 0 1 {name=ls8 lab=vss}

N 0 -20 150 -20 {lab=a}
N 0 20 150 20 {lab=ab}

C {lab_wire.sym} 400 -20 0 0 {name=lo1 lab=out1}
C {lab_wire.sym} 600 20 0 0 {name=lob1 lab=out1b}
N 350 -20 400 -20 {lab=out1}
N 400 -20 650 -20 {lab=out1}
N 350 20 600 20 {lab=out1b}
N 600 20 650 20 {lab=out1b}

C {lab_wire.sym} 900 -20 0 0 {name=lo2 lab=out2}
C {lab_wire.sym} 1100 20 0 0 {name=lob2 lab=out2b}
N 850 -20 900 -20 {lab=out2}
N 900 -20 1150 -20 {lab=out2}
N 850 20 1100 20 {lab=out2b}
N 1100 20 1150 20 {lab=out2b}

C {lab_wire.sym} 1400 -20 0 0 {name=lo3 lab=out3}
C {lab_wire.sym} 1600 20 0 0 {name=lob3 lab=out3b}
N 1350 -20 1400 -20 {lab=out3}
N 1400 -20 1650 -20 {lab=out3}
N 1350 20 1600 20 {lab=out3b}
N 1600 20 1650 20 {lab=out3b}

C {lab_wire.sym} 1900 -20 0 0 {name=lo4 lab=out4}
C {lab_wire.sym} 2100 20 0 0 {name=lob4 lab=out4b}
N 1850 -20 1900 -20 {lab=out4}
N 1900 -20 2150 -20 {lab=out4}
N 1850 20 2100 20 {lab=out4b}
N 2100 20 2150 20 {lab=out4b}

C {lab_wire.sym} 2400 -20 0 0 {name=lo5 lab=out5}
C {lab_wire.sym} 2600 20 0 0 {name=lob5 lab=out5b}
N 2350 -20 2400 -20 {lab=out5}
N 2400 -20 2650 -20 {lab=out5}
N 2350 20 2600 20 {lab=out5b}
N 2600 20 2650 20 {lab=out5b}

C {lab_wire.sym} 2900 -20 0 0 {name=lo6 lab=out6}
C {lab_wire.sym} 3100 20 0 0 {name=lob6 lab=out6b}
N 2850 -20 2900 -20 {lab=out6}
N 2900 -20 3150 -20 {lab=out6}
N 2850 20 3100 20 {lab=out6b}
N 3100 20 3150 20 {lab=out6b}

C {lab_wire.sym} 3400 -20 0 0 {name=lo7 lab=out7}
C {lab_wire.sym} 3600 20 0 0 {name=lob7 lab=out7b}
N 3350 -20 3400 -20 {lab=out7}
N 3400 -20 3650 -20 {lab=out7}
N 3350 20 3600 20 {lab=out7b}
N 3600 20 3650 20 {lab=out7b}

C {lab_wire.sym} 3900 -20 0 0 {name=lo8 lab=out8}
C {lab_wire.sym} 4100 20 0 0 {name=lob8 lab=out8b}
N 3850 -20 3900 -20 {lab=out8}
N 3900 -20 4240 -20 {lab=out8}
N 3850 20 4100 20 {lab=out8b}
N 4100 20 4160 20 {lab=out8b}
N 4160 20 4160 270 {lab=out8b}
N 4160 270 4820 270 {lab=out8b}
N 4820 270 4820 -20 {lab=out8b}
N 4820 -20 4740 -20 {lab=out8b}

C {cap.sym} 4240 10 0 0 {name=C17 value=48f}
C {cap.sym} 4740 10 0 0 {name=C18 value=48f}
C {res.sym} 4240 130 0 0 {name=R33 value=3.5k}
C {res.sym} 4740 130 0 0 {name=R34 value=3.5k}
T {Coupling, bias and source
resistors as in ckdeskew_stage} 4175 205 0 0 0.2 0.2 {}
C {res.sym} 4360 -20 0 0 {name=R36 value=450}
C {res.sym} 4620 -20 0 0 {name=R35 value=450}
T {450 ohm: output common mode
near 0.38 V at ss_hot} 4440 -40 0 0 0.2 0.2 {}
C {nfet.sym} 4340 70 0 0 {name=N17 model=nmos_rvt nfin=144}
C {nfet.sym} 4640 70 0 1 {name=N18 model=nmos_rvt nfin=144}
T {144 RVT fins: gain near 1.7 into the
sampler pins at ss_hot, code 63} 4505 205 0 0 0.2 0.2 {}
C {res.sym} 4490 160 0 0 {name=R45 value=50}

C {lab_pin.sym} 4360 -70 0 0 {name=ld9 lab=vdd}
C {lab_pin.sym} 4620 -70 0 1 {name=ld10 lab=vdd}
C {lab_pin.sym} 4240 180 0 0 {name=lc9 lab=vcm}
C {lab_pin.sym} 4740 180 0 0 {name=lc10 lab=vcm}
C {lab_pin.sym} 4390 70 0 1 {name=ls9 lab=vss}
C {lab_pin.sym} 4590 70 0 0 {name=ls10 lab=vss}
C {lab_pin.sym} 4490 210 0 0 {name=ls11 lab=vss}

N 4240 40 4240 70 {lab=gate9p}
N 4240 70 4320 70 {lab=gate9p}
N 4240 70 4240 100 {lab=gate9p}
N 4240 160 4240 180 {lab=vcm}
N 4740 40 4740 70 {lab=gate9n}
N 4660 70 4740 70 {lab=gate9n}
N 4740 70 4740 100 {lab=gate9n}
N 4740 160 4740 180 {lab=vcm}

N 4360 -70 4360 -50 {lab=vdd}
N 4360 10 4360 25 {lab=qb}
N 4360 25 4360 40 {lab=qb}
N 4360 25 4420 25 {lab=qb}
N 4420 25 4420 -110 {lab=qb}
N 4420 -110 4900 -110 {lab=qb}

N 4620 -70 4620 -50 {lab=vdd}
N 4620 10 4620 25 {lab=q}
N 4620 25 4620 40 {lab=q}
N 4620 25 4690 25 {lab=q}
N 4690 25 4690 -70 {lab=q}
N 4690 -70 4900 -70 {lab=q}

N 4360 70 4390 70 {lab=vss}
N 4620 70 4590 70 {lab=vss}
N 4360 100 4360 130 {lab=src9}
N 4620 100 4620 130 {lab=src9}
N 4360 130 4490 130 {lab=src9}
N 4490 130 4620 130 {lab=src9}
N 4490 190 4490 210 {lab=vss}

C {ckdeskew_load.sym} 500 140 0 0 {name=xload1}
C {lab_pin.sym} 500 90 0 0 {name=lt1 lab=therm1}
C {lab_pin.sym} 500 190 0 1 {name=lv1 lab=vss}
C {ckdeskew_load.sym} 500 280 0 0 {name=xload9}
C {lab_pin.sym} 500 230 0 0 {name=lt9 lab=therm9}
C {lab_pin.sym} 500 330 0 1 {name=lv9 lab=vss}
C {ckdeskew_load.sym} 500 420 0 0 {name=xload17}
C {lab_pin.sym} 500 370 0 0 {name=lt17 lab=therm17}
C {lab_pin.sym} 500 470 0 1 {name=lv17 lab=vss}
C {ckdeskew_load.sym} 500 560 0 0 {name=xload25}
C {lab_pin.sym} 500 510 0 0 {name=lt25 lab=therm25}
C {lab_pin.sym} 500 610 0 1 {name=lv25 lab=vss}
C {ckdeskew_load.sym} 500 700 0 0 {name=xload33}
C {lab_pin.sym} 500 650 0 0 {name=lt33 lab=therm33}
C {lab_pin.sym} 500 750 0 1 {name=lv33 lab=vss}
C {ckdeskew_load.sym} 500 840 0 0 {name=xload41}
C {lab_pin.sym} 500 790 0 0 {name=lt41 lab=therm41}
C {lab_pin.sym} 500 890 0 1 {name=lv41 lab=vss}
C {ckdeskew_load.sym} 500 980 0 0 {name=xload49}
C {lab_pin.sym} 500 930 0 0 {name=lt49 lab=therm49}
C {lab_pin.sym} 500 1030 0 1 {name=lv49 lab=vss}
C {ckdeskew_load.sym} 500 1120 0 0 {name=xload57}
C {lab_pin.sym} 500 1070 0 0 {name=lt57 lab=therm57}
C {lab_pin.sym} 500 1170 0 1 {name=lv57 lab=vss}
N 400 -20 400 140 {lab=out1}
N 400 140 400 280 {lab=out1}
N 400 280 400 420 {lab=out1}
N 400 420 400 560 {lab=out1}
N 400 560 400 700 {lab=out1}
N 400 700 400 840 {lab=out1}
N 400 840 400 980 {lab=out1}
N 400 980 400 1120 {lab=out1}
N 600 20 600 140 {lab=out1b}
N 600 140 600 280 {lab=out1b}
N 600 280 600 420 {lab=out1b}
N 600 420 600 560 {lab=out1b}
N 600 560 600 700 {lab=out1b}
N 600 700 600 840 {lab=out1b}
N 600 840 600 980 {lab=out1b}
N 600 980 600 1120 {lab=out1b}

C {ckdeskew_load.sym} 1000 140 0 0 {name=xload2}
C {lab_pin.sym} 1000 90 0 0 {name=lt2 lab=therm2}
C {lab_pin.sym} 1000 190 0 1 {name=lv2 lab=vss}
C {ckdeskew_load.sym} 1000 280 0 0 {name=xload10}
C {lab_pin.sym} 1000 230 0 0 {name=lt10 lab=therm10}
C {lab_pin.sym} 1000 330 0 1 {name=lv10 lab=vss}
C {ckdeskew_load.sym} 1000 420 0 0 {name=xload18}
C {lab_pin.sym} 1000 370 0 0 {name=lt18 lab=therm18}
C {lab_pin.sym} 1000 470 0 1 {name=lv18 lab=vss}
C {ckdeskew_load.sym} 1000 560 0 0 {name=xload26}
C {lab_pin.sym} 1000 510 0 0 {name=lt26 lab=therm26}
C {lab_pin.sym} 1000 610 0 1 {name=lv26 lab=vss}
C {ckdeskew_load.sym} 1000 700 0 0 {name=xload34}
C {lab_pin.sym} 1000 650 0 0 {name=lt34 lab=therm34}
C {lab_pin.sym} 1000 750 0 1 {name=lv34 lab=vss}
C {ckdeskew_load.sym} 1000 840 0 0 {name=xload42}
C {lab_pin.sym} 1000 790 0 0 {name=lt42 lab=therm42}
C {lab_pin.sym} 1000 890 0 1 {name=lv42 lab=vss}
C {ckdeskew_load.sym} 1000 980 0 0 {name=xload50}
C {lab_pin.sym} 1000 930 0 0 {name=lt50 lab=therm50}
C {lab_pin.sym} 1000 1030 0 1 {name=lv50 lab=vss}
C {ckdeskew_load.sym} 1000 1120 0 0 {name=xload58}
C {lab_pin.sym} 1000 1070 0 0 {name=lt58 lab=therm58}
C {lab_pin.sym} 1000 1170 0 1 {name=lv58 lab=vss}
N 900 -20 900 140 {lab=out2}
N 900 140 900 280 {lab=out2}
N 900 280 900 420 {lab=out2}
N 900 420 900 560 {lab=out2}
N 900 560 900 700 {lab=out2}
N 900 700 900 840 {lab=out2}
N 900 840 900 980 {lab=out2}
N 900 980 900 1120 {lab=out2}
N 1100 20 1100 140 {lab=out2b}
N 1100 140 1100 280 {lab=out2b}
N 1100 280 1100 420 {lab=out2b}
N 1100 420 1100 560 {lab=out2b}
N 1100 560 1100 700 {lab=out2b}
N 1100 700 1100 840 {lab=out2b}
N 1100 840 1100 980 {lab=out2b}
N 1100 980 1100 1120 {lab=out2b}

C {ckdeskew_load.sym} 1500 140 0 0 {name=xload3}
C {lab_pin.sym} 1500 90 0 0 {name=lt3 lab=therm3}
C {lab_pin.sym} 1500 190 0 1 {name=lv3 lab=vss}
C {ckdeskew_load.sym} 1500 280 0 0 {name=xload11}
C {lab_pin.sym} 1500 230 0 0 {name=lt11 lab=therm11}
C {lab_pin.sym} 1500 330 0 1 {name=lv11 lab=vss}
C {ckdeskew_load.sym} 1500 420 0 0 {name=xload19}
C {lab_pin.sym} 1500 370 0 0 {name=lt19 lab=therm19}
C {lab_pin.sym} 1500 470 0 1 {name=lv19 lab=vss}
C {ckdeskew_load.sym} 1500 560 0 0 {name=xload27}
C {lab_pin.sym} 1500 510 0 0 {name=lt27 lab=therm27}
C {lab_pin.sym} 1500 610 0 1 {name=lv27 lab=vss}
C {ckdeskew_load.sym} 1500 700 0 0 {name=xload35}
C {lab_pin.sym} 1500 650 0 0 {name=lt35 lab=therm35}
C {lab_pin.sym} 1500 750 0 1 {name=lv35 lab=vss}
C {ckdeskew_load.sym} 1500 840 0 0 {name=xload43}
C {lab_pin.sym} 1500 790 0 0 {name=lt43 lab=therm43}
C {lab_pin.sym} 1500 890 0 1 {name=lv43 lab=vss}
C {ckdeskew_load.sym} 1500 980 0 0 {name=xload51}
C {lab_pin.sym} 1500 930 0 0 {name=lt51 lab=therm51}
C {lab_pin.sym} 1500 1030 0 1 {name=lv51 lab=vss}
C {ckdeskew_load.sym} 1500 1120 0 0 {name=xload59}
C {lab_pin.sym} 1500 1070 0 0 {name=lt59 lab=therm59}
C {lab_pin.sym} 1500 1170 0 1 {name=lv59 lab=vss}
N 1400 -20 1400 140 {lab=out3}
N 1400 140 1400 280 {lab=out3}
N 1400 280 1400 420 {lab=out3}
N 1400 420 1400 560 {lab=out3}
N 1400 560 1400 700 {lab=out3}
N 1400 700 1400 840 {lab=out3}
N 1400 840 1400 980 {lab=out3}
N 1400 980 1400 1120 {lab=out3}
N 1600 20 1600 140 {lab=out3b}
N 1600 140 1600 280 {lab=out3b}
N 1600 280 1600 420 {lab=out3b}
N 1600 420 1600 560 {lab=out3b}
N 1600 560 1600 700 {lab=out3b}
N 1600 700 1600 840 {lab=out3b}
N 1600 840 1600 980 {lab=out3b}
N 1600 980 1600 1120 {lab=out3b}

C {ckdeskew_load.sym} 2000 140 0 0 {name=xload4}
C {lab_pin.sym} 2000 90 0 0 {name=lt4 lab=therm4}
C {lab_pin.sym} 2000 190 0 1 {name=lv4 lab=vss}
C {ckdeskew_load.sym} 2000 280 0 0 {name=xload12}
C {lab_pin.sym} 2000 230 0 0 {name=lt12 lab=therm12}
C {lab_pin.sym} 2000 330 0 1 {name=lv12 lab=vss}
C {ckdeskew_load.sym} 2000 420 0 0 {name=xload20}
C {lab_pin.sym} 2000 370 0 0 {name=lt20 lab=therm20}
C {lab_pin.sym} 2000 470 0 1 {name=lv20 lab=vss}
C {ckdeskew_load.sym} 2000 560 0 0 {name=xload28}
C {lab_pin.sym} 2000 510 0 0 {name=lt28 lab=therm28}
C {lab_pin.sym} 2000 610 0 1 {name=lv28 lab=vss}
C {ckdeskew_load.sym} 2000 700 0 0 {name=xload36}
C {lab_pin.sym} 2000 650 0 0 {name=lt36 lab=therm36}
C {lab_pin.sym} 2000 750 0 1 {name=lv36 lab=vss}
C {ckdeskew_load.sym} 2000 840 0 0 {name=xload44}
C {lab_pin.sym} 2000 790 0 0 {name=lt44 lab=therm44}
C {lab_pin.sym} 2000 890 0 1 {name=lv44 lab=vss}
C {ckdeskew_load.sym} 2000 980 0 0 {name=xload52}
C {lab_pin.sym} 2000 930 0 0 {name=lt52 lab=therm52}
C {lab_pin.sym} 2000 1030 0 1 {name=lv52 lab=vss}
C {ckdeskew_load.sym} 2000 1120 0 0 {name=xload60}
C {lab_pin.sym} 2000 1070 0 0 {name=lt60 lab=therm60}
C {lab_pin.sym} 2000 1170 0 1 {name=lv60 lab=vss}
N 1900 -20 1900 140 {lab=out4}
N 1900 140 1900 280 {lab=out4}
N 1900 280 1900 420 {lab=out4}
N 1900 420 1900 560 {lab=out4}
N 1900 560 1900 700 {lab=out4}
N 1900 700 1900 840 {lab=out4}
N 1900 840 1900 980 {lab=out4}
N 1900 980 1900 1120 {lab=out4}
N 2100 20 2100 140 {lab=out4b}
N 2100 140 2100 280 {lab=out4b}
N 2100 280 2100 420 {lab=out4b}
N 2100 420 2100 560 {lab=out4b}
N 2100 560 2100 700 {lab=out4b}
N 2100 700 2100 840 {lab=out4b}
N 2100 840 2100 980 {lab=out4b}
N 2100 980 2100 1120 {lab=out4b}

C {ckdeskew_load.sym} 2500 140 0 0 {name=xload5}
C {lab_pin.sym} 2500 90 0 0 {name=lt5 lab=therm5}
C {lab_pin.sym} 2500 190 0 1 {name=lv5 lab=vss}
C {ckdeskew_load.sym} 2500 280 0 0 {name=xload13}
C {lab_pin.sym} 2500 230 0 0 {name=lt13 lab=therm13}
C {lab_pin.sym} 2500 330 0 1 {name=lv13 lab=vss}
C {ckdeskew_load.sym} 2500 420 0 0 {name=xload21}
C {lab_pin.sym} 2500 370 0 0 {name=lt21 lab=therm21}
C {lab_pin.sym} 2500 470 0 1 {name=lv21 lab=vss}
C {ckdeskew_load.sym} 2500 560 0 0 {name=xload29}
C {lab_pin.sym} 2500 510 0 0 {name=lt29 lab=therm29}
C {lab_pin.sym} 2500 610 0 1 {name=lv29 lab=vss}
C {ckdeskew_load.sym} 2500 700 0 0 {name=xload37}
C {lab_pin.sym} 2500 650 0 0 {name=lt37 lab=therm37}
C {lab_pin.sym} 2500 750 0 1 {name=lv37 lab=vss}
C {ckdeskew_load.sym} 2500 840 0 0 {name=xload45}
C {lab_pin.sym} 2500 790 0 0 {name=lt45 lab=therm45}
C {lab_pin.sym} 2500 890 0 1 {name=lv45 lab=vss}
C {ckdeskew_load.sym} 2500 980 0 0 {name=xload53}
C {lab_pin.sym} 2500 930 0 0 {name=lt53 lab=therm53}
C {lab_pin.sym} 2500 1030 0 1 {name=lv53 lab=vss}
C {ckdeskew_load.sym} 2500 1120 0 0 {name=xload61}
C {lab_pin.sym} 2500 1070 0 0 {name=lt61 lab=therm61}
C {lab_pin.sym} 2500 1170 0 1 {name=lv61 lab=vss}
N 2400 -20 2400 140 {lab=out5}
N 2400 140 2400 280 {lab=out5}
N 2400 280 2400 420 {lab=out5}
N 2400 420 2400 560 {lab=out5}
N 2400 560 2400 700 {lab=out5}
N 2400 700 2400 840 {lab=out5}
N 2400 840 2400 980 {lab=out5}
N 2400 980 2400 1120 {lab=out5}
N 2600 20 2600 140 {lab=out5b}
N 2600 140 2600 280 {lab=out5b}
N 2600 280 2600 420 {lab=out5b}
N 2600 420 2600 560 {lab=out5b}
N 2600 560 2600 700 {lab=out5b}
N 2600 700 2600 840 {lab=out5b}
N 2600 840 2600 980 {lab=out5b}
N 2600 980 2600 1120 {lab=out5b}

C {ckdeskew_load.sym} 3000 140 0 0 {name=xload6}
C {lab_pin.sym} 3000 90 0 0 {name=lt6 lab=therm6}
C {lab_pin.sym} 3000 190 0 1 {name=lv6 lab=vss}
C {ckdeskew_load.sym} 3000 280 0 0 {name=xload14}
C {lab_pin.sym} 3000 230 0 0 {name=lt14 lab=therm14}
C {lab_pin.sym} 3000 330 0 1 {name=lv14 lab=vss}
C {ckdeskew_load.sym} 3000 420 0 0 {name=xload22}
C {lab_pin.sym} 3000 370 0 0 {name=lt22 lab=therm22}
C {lab_pin.sym} 3000 470 0 1 {name=lv22 lab=vss}
C {ckdeskew_load.sym} 3000 560 0 0 {name=xload30}
C {lab_pin.sym} 3000 510 0 0 {name=lt30 lab=therm30}
C {lab_pin.sym} 3000 610 0 1 {name=lv30 lab=vss}
C {ckdeskew_load.sym} 3000 700 0 0 {name=xload38}
C {lab_pin.sym} 3000 650 0 0 {name=lt38 lab=therm38}
C {lab_pin.sym} 3000 750 0 1 {name=lv38 lab=vss}
C {ckdeskew_load.sym} 3000 840 0 0 {name=xload46}
C {lab_pin.sym} 3000 790 0 0 {name=lt46 lab=therm46}
C {lab_pin.sym} 3000 890 0 1 {name=lv46 lab=vss}
C {ckdeskew_load.sym} 3000 980 0 0 {name=xload54}
C {lab_pin.sym} 3000 930 0 0 {name=lt54 lab=therm54}
C {lab_pin.sym} 3000 1030 0 1 {name=lv54 lab=vss}
C {ckdeskew_load.sym} 3000 1120 0 0 {name=xload62}
C {lab_pin.sym} 3000 1070 0 0 {name=lt62 lab=therm62}
C {lab_pin.sym} 3000 1170 0 1 {name=lv62 lab=vss}
N 2900 -20 2900 140 {lab=out6}
N 2900 140 2900 280 {lab=out6}
N 2900 280 2900 420 {lab=out6}
N 2900 420 2900 560 {lab=out6}
N 2900 560 2900 700 {lab=out6}
N 2900 700 2900 840 {lab=out6}
N 2900 840 2900 980 {lab=out6}
N 2900 980 2900 1120 {lab=out6}
N 3100 20 3100 140 {lab=out6b}
N 3100 140 3100 280 {lab=out6b}
N 3100 280 3100 420 {lab=out6b}
N 3100 420 3100 560 {lab=out6b}
N 3100 560 3100 700 {lab=out6b}
N 3100 700 3100 840 {lab=out6b}
N 3100 840 3100 980 {lab=out6b}
N 3100 980 3100 1120 {lab=out6b}

C {ckdeskew_load.sym} 3500 140 0 0 {name=xload7}
C {lab_pin.sym} 3500 90 0 0 {name=lt7 lab=therm7}
C {lab_pin.sym} 3500 190 0 1 {name=lv7 lab=vss}
C {ckdeskew_load.sym} 3500 280 0 0 {name=xload15}
C {lab_pin.sym} 3500 230 0 0 {name=lt15 lab=therm15}
C {lab_pin.sym} 3500 330 0 1 {name=lv15 lab=vss}
C {ckdeskew_load.sym} 3500 420 0 0 {name=xload23}
C {lab_pin.sym} 3500 370 0 0 {name=lt23 lab=therm23}
C {lab_pin.sym} 3500 470 0 1 {name=lv23 lab=vss}
C {ckdeskew_load.sym} 3500 560 0 0 {name=xload31}
C {lab_pin.sym} 3500 510 0 0 {name=lt31 lab=therm31}
C {lab_pin.sym} 3500 610 0 1 {name=lv31 lab=vss}
C {ckdeskew_load.sym} 3500 700 0 0 {name=xload39}
C {lab_pin.sym} 3500 650 0 0 {name=lt39 lab=therm39}
C {lab_pin.sym} 3500 750 0 1 {name=lv39 lab=vss}
C {ckdeskew_load.sym} 3500 840 0 0 {name=xload47}
C {lab_pin.sym} 3500 790 0 0 {name=lt47 lab=therm47}
C {lab_pin.sym} 3500 890 0 1 {name=lv47 lab=vss}
C {ckdeskew_load.sym} 3500 980 0 0 {name=xload55}
C {lab_pin.sym} 3500 930 0 0 {name=lt55 lab=therm55}
C {lab_pin.sym} 3500 1030 0 1 {name=lv55 lab=vss}
C {ckdeskew_load.sym} 3500 1120 0 0 {name=xload63}
C {lab_pin.sym} 3500 1070 0 0 {name=lt63 lab=therm63}
C {lab_pin.sym} 3500 1170 0 1 {name=lv63 lab=vss}
N 3400 -20 3400 140 {lab=out7}
N 3400 140 3400 280 {lab=out7}
N 3400 280 3400 420 {lab=out7}
N 3400 420 3400 560 {lab=out7}
N 3400 560 3400 700 {lab=out7}
N 3400 700 3400 840 {lab=out7}
N 3400 840 3400 980 {lab=out7}
N 3400 980 3400 1120 {lab=out7}
N 3600 20 3600 140 {lab=out7b}
N 3600 140 3600 280 {lab=out7b}
N 3600 280 3600 420 {lab=out7b}
N 3600 420 3600 560 {lab=out7b}
N 3600 560 3600 700 {lab=out7b}
N 3600 700 3600 840 {lab=out7b}
N 3600 840 3600 980 {lab=out7b}
N 3600 980 3600 1120 {lab=out7b}

C {ckdeskew_load.sym} 4000 140 0 0 {name=xload8}
C {lab_pin.sym} 4000 90 0 0 {name=lt8 lab=therm8}
C {lab_pin.sym} 4000 190 0 1 {name=lv8 lab=vss}
C {ckdeskew_load.sym} 4000 280 0 0 {name=xload16}
C {lab_pin.sym} 4000 230 0 0 {name=lt16 lab=therm16}
C {lab_pin.sym} 4000 330 0 1 {name=lv16 lab=vss}
C {ckdeskew_load.sym} 4000 420 0 0 {name=xload24}
C {lab_pin.sym} 4000 370 0 0 {name=lt24 lab=therm24}
C {lab_pin.sym} 4000 470 0 1 {name=lv24 lab=vss}
C {ckdeskew_load.sym} 4000 560 0 0 {name=xload32}
C {lab_pin.sym} 4000 510 0 0 {name=lt32 lab=therm32}
C {lab_pin.sym} 4000 610 0 1 {name=lv32 lab=vss}
C {ckdeskew_load.sym} 4000 700 0 0 {name=xload40}
C {lab_pin.sym} 4000 650 0 0 {name=lt40 lab=therm40}
C {lab_pin.sym} 4000 750 0 1 {name=lv40 lab=vss}
C {ckdeskew_load.sym} 4000 840 0 0 {name=xload48}
C {lab_pin.sym} 4000 790 0 0 {name=lt48 lab=therm48}
C {lab_pin.sym} 4000 890 0 1 {name=lv48 lab=vss}
C {ckdeskew_load.sym} 4000 980 0 0 {name=xload56}
C {lab_pin.sym} 4000 930 0 0 {name=lt56 lab=therm56}
C {lab_pin.sym} 4000 1030 0 1 {name=lv56 lab=vss}
N 3900 -20 3900 140 {lab=out8}
N 3900 140 3900 280 {lab=out8}
N 3900 280 3900 420 {lab=out8}
N 3900 420 3900 560 {lab=out8}
N 3900 560 3900 700 {lab=out8}
N 3900 700 3900 840 {lab=out8}
N 3900 840 3900 980 {lab=out8}
N 4100 20 4100 140 {lab=out8b}
N 4100 140 4100 280 {lab=out8b}
N 4100 280 4100 420 {lab=out8b}
N 4100 420 4100 560 {lab=out8b}
N 4100 560 4100 700 {lab=out8b}
N 4100 700 4100 840 {lab=out8b}
N 4100 840 4100 980 {lab=out8b}
