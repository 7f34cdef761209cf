v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three pre-driver inverters and the output inverter, pad in phase with a,
with four binary trim segments on the output set by the static code cal3..cal0} -120 -640 0 0 0.3 0.3 {}
T {Pre-drivers taper about 4 and are PMOS-heavy so that the pad falls as fast as it rises} -40 -560 0 0 0.25 0.25 {}
T {Stage 1, 20 fins
drives stage 2 at a taper of 3.8} -40 -500 0 0 0.25 0.25 {}
T {Stage 2, 76 fins, drives stage 3
and the trim gates' 142 input fins
(290 fins, taper 3.8)} 200 -500 0 0 0.25 0.25 {}
T {Stage 3, 148 fins, drives the
500 fins of the base output} 440 -480 0 0 0.25 0.25 {}
T {Base output, 500 fins: N7n 220 is
the pull-down at code 0, short of the
weakest corner's need (245 fins at ff_cold),
N7p 280 the pull-up at code 0} 680 -520 0 0 0.25 0.25 {}
T {25 ohm tracks the termination over corners;
the pull-down is trimmed so that it and
the channel's 3 ohm match the termination,
but not below the line's 50 ohm} 790 -140 0 0 0.25 0.25 {}
C {iopin.sym} -120 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 -60 0 1 {name=p2 lab=vss}
C {iopin.sym} -120 -230 0 1 {name=p3 lab=a}
C {iopin.sym} 940 -170 0 0 {name=p4 lab=pad}
C {pfet.sym} 0 -300 2 1 {name=N1p model=pmos_slvt nfin=12}
C {nfet.sym} 0 -160 0 0 {name=N1n model=nmos_slvt nfin=8}
C {pfet.sym} 240 -300 2 1 {name=N3p model=pmos_slvt nfin=40}
C {nfet.sym} 240 -160 0 0 {name=N3n model=nmos_slvt nfin=36}
C {pfet.sym} 480 -300 2 1 {name=N5p model=pmos_slvt nfin=88}
C {nfet.sym} 480 -160 0 0 {name=N5n model=nmos_slvt nfin=60}
C {pfet.sym} 720 -300 2 1 {name=N7p model=pmos_slvt nfin=280}
C {nfet.sym} 720 -160 0 0 {name=N7n model=nmos_slvt nfin=220}
C {res.sym} 860 -200 0 0 {name=R1 value=25}
N -120 -400 20 -400 {lab=vdd}
N 20 -400 260 -400 {lab=vdd}
N 260 -400 500 -400 {lab=vdd}
N 500 -400 740 -400 {lab=vdd}
N -120 -60 20 -60 {lab=vss}
N 20 -60 260 -60 {lab=vss}
N 260 -60 500 -60 {lab=vss}
N 500 -60 740 -60 {lab=vss}
N -120 -230 -40 -230 {lab=a}
N -40 -300 -40 -230 {lab=a}
N -40 -230 -40 -160 {lab=a}
N -40 -300 -20 -300 {lab=a}
N -40 -160 -20 -160 {lab=a}
N 20 -400 20 -330 {lab=vdd}
N 20 -330 20 -300 {lab=vdd}
N 20 -270 20 -230 {lab=stage1}
N 20 -230 20 -190 {lab=stage1}
N 20 -160 20 -130 {lab=vss}
N 20 -130 20 -60 {lab=vss}
N 20 -230 200 -230 {lab=stage1}
N 200 -300 200 -230 {lab=stage1}
N 200 -230 200 -160 {lab=stage1}
N 200 -300 220 -300 {lab=stage1}
N 200 -160 220 -160 {lab=stage1}
N 260 -400 260 -330 {lab=vdd}
N 260 -330 260 -300 {lab=vdd}
N 260 -270 260 -230 {lab=stage2}
N 260 -230 260 -190 {lab=stage2}
N 260 -160 260 -130 {lab=vss}
N 260 -130 260 -60 {lab=vss}
N 260 -230 440 -230 {lab=stage2}
N 440 -300 440 -230 {lab=stage2}
N 440 -230 440 -160 {lab=stage2}
N 440 -300 460 -300 {lab=stage2}
N 440 -160 460 -160 {lab=stage2}
N 500 -400 500 -330 {lab=vdd}
N 500 -330 500 -300 {lab=vdd}
N 500 -270 500 -230 {lab=stage3}
N 500 -230 500 -190 {lab=stage3}
N 500 -160 500 -130 {lab=vss}
N 500 -130 500 -60 {lab=vss}
N 500 -230 680 -230 {lab=stage3}
N 680 -300 680 -230 {lab=stage3}
N 680 -230 680 -160 {lab=stage3}
N 680 -300 700 -300 {lab=stage3}
N 680 -160 700 -160 {lab=stage3}
N 740 -400 740 -330 {lab=vdd}
N 740 -330 740 -300 {lab=vdd}
N 740 -270 740 -230 {lab=drain}
N 740 -230 740 -190 {lab=drain}
N 740 -160 740 -130 {lab=vss}
N 740 -130 740 -60 {lab=vss}
N 740 -230 860 -230 {lab=drain}
N 860 -170 940 -170 {lab=pad}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=stage1}
C {lab_pin.sym} 260 -230 0 1 {name=l2 lab=stage2}
C {lab_pin.sym} 500 -230 0 1 {name=l3 lab=stage3}
C {lab_pin.sym} 740 -230 0 1 {name=l4 lab=drain}
T {Trim segment k (weight 2^k) adds 8 x 2^k pull-down and 14 x 2^k pull-up fins to the base.
The code spans 220 to 340 pull-down fins in steps of 8 (about 3 mV of low level), wide enough
for 245 fins at ff_cold to 315 at ss_hot. The pull-up steps in the ratio of the fins that each
corner needs for the same impedance, so the one code holds both halves within a few ohm.
Each trim gate is a NOR2 (pull-down) or NAND2 (pull-up) on stage2, sized at stage 3's drive per
output fin with the series pair doubled, so a segment switches with the base output.
The code inputs' own devices are 1 fin because they only hold a segment off.} -120 20 0 0 0.25 0.25 {}
C {iopin.sym} -120 200 0 1 {name=p5 lab=cal0}
C {iopin.sym} -120 240 0 1 {name=p6 lab=cal1}
C {iopin.sym} -120 280 0 1 {name=p7 lab=cal2}
C {iopin.sym} -120 320 0 1 {name=p8 lab=cal3}
T {Segment 0: N13n 8 and N13p 14 fins, one code step
(about 3 mV of low level). NOR2 P pair 3 each (stage 3
drive, doubled in series), N 1; NAND2 N pair 3 each, P 2} 60 160 0 0 0.25 0.25 {}
C {pfet.sym} 60 300 2 1 {name=N10p model=pmos_slvt nfin=1}
C {nfet.sym} 60 400 0 0 {name=N10n model=nmos_slvt nfin=1}
C {lab_pin.sym} 40 300 0 0 {name=l10 lab=cal0}
C {lab_pin.sym} 40 400 0 0 {name=l11 lab=cal0}
C {lab_pin.sym} 80 270 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 80 430 0 1 {name=l13 lab=vss}
N 80 270 80 300 {lab=vdd}
N 80 400 80 430 {lab=vss}
N 80 330 80 370 {lab=calb0}
C {lab_pin.sym} 80 370 0 1 {name=l14 lab=calb0}
C {pfet.sym} 260 300 2 1 {name=N11p model=pmos_slvt nfin=3}
C {lab_pin.sym} 240 300 0 0 {name=l15 lab=calb0}
C {lab_pin.sym} 280 270 0 1 {name=l16 lab=vdd}
N 280 270 280 300 {lab=vdd}
C {pfet.sym} 260 400 2 1 {name=N12p model=pmos_slvt nfin=3}
C {lab_pin.sym} 240 400 0 0 {name=l17 lab=stage2}
C {lab_pin.sym} 280 400 0 1 {name=l18 lab=vdd}
N 280 330 280 370 {lab=pmid0}
N 280 430 280 470 {lab=gn0}
C {nfet.sym} 260 500 0 0 {name=N12n model=nmos_slvt nfin=1}
C {lab_pin.sym} 240 500 0 0 {name=l19 lab=stage2}
C {lab_pin.sym} 280 530 0 1 {name=l20 lab=vss}
N 280 500 280 530 {lab=vss}
C {nfet.sym} 380 500 0 0 {name=N11n model=nmos_slvt nfin=1}
C {lab_pin.sym} 360 500 0 0 {name=l21 lab=calb0}
C {lab_pin.sym} 400 530 0 1 {name=l22 lab=vss}
N 400 500 400 530 {lab=vss}
N 280 470 400 470 {lab=gn0}
N 400 470 480 470 {lab=gn0}
C {nfet.sym} 500 500 0 0 {name=N13n model=nmos_slvt nfin=8}
N 480 470 480 500 {lab=gn0}
C {lab_pin.sym} 520 470 0 1 {name=l23 lab=drain}
C {lab_pin.sym} 520 530 0 1 {name=l24 lab=vss}
N 520 500 520 530 {lab=vss}
C {pfet.sym} 260 640 2 1 {name=N14p model=pmos_slvt nfin=2}
C {lab_pin.sym} 240 640 0 0 {name=l25 lab=stage2}
C {lab_pin.sym} 280 610 0 1 {name=l26 lab=vdd}
N 280 610 280 640 {lab=vdd}
C {pfet.sym} 380 640 2 1 {name=N15p model=pmos_slvt nfin=1}
C {lab_pin.sym} 360 640 0 0 {name=l27 lab=cal0}
C {lab_pin.sym} 400 610 0 1 {name=l28 lab=vdd}
N 400 610 400 640 {lab=vdd}
N 280 670 280 710 {lab=gp0}
N 280 670 400 670 {lab=gp0}
C {nfet.sym} 260 740 0 0 {name=N14n model=nmos_slvt nfin=3}
C {lab_pin.sym} 240 740 0 0 {name=l29 lab=stage2}
C {lab_pin.sym} 280 740 0 1 {name=l30 lab=vss}
N 280 770 280 810 {lab=nmid0}
C {nfet.sym} 260 840 0 0 {name=N15n model=nmos_slvt nfin=3}
C {lab_pin.sym} 240 840 0 0 {name=l31 lab=cal0}
C {lab_pin.sym} 280 870 0 1 {name=l32 lab=vss}
N 280 840 280 870 {lab=vss}
N 400 670 480 670 {lab=gp0}
C {pfet.sym} 500 640 2 1 {name=N13p model=pmos_slvt nfin=14}
N 480 640 480 670 {lab=gp0}
C {lab_pin.sym} 520 610 0 1 {name=l33 lab=vdd}
N 520 610 520 640 {lab=vdd}
C {lab_pin.sym} 520 670 0 1 {name=l34 lab=drain}
T {Segment 1: N23n 16 and N23p 28 fins, twice segment 0.
NOR2 P pair 6 each, N 2; NAND2 N pair 7 each, P 5} 660 180 0 0 0.25 0.25 {}
C {pfet.sym} 660 300 2 1 {name=N20p model=pmos_slvt nfin=1}
C {nfet.sym} 660 400 0 0 {name=N20n model=nmos_slvt nfin=1}
C {lab_pin.sym} 640 300 0 0 {name=l40 lab=cal1}
C {lab_pin.sym} 640 400 0 0 {name=l41 lab=cal1}
C {lab_pin.sym} 680 270 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 680 430 0 1 {name=l43 lab=vss}
N 680 270 680 300 {lab=vdd}
N 680 400 680 430 {lab=vss}
N 680 330 680 370 {lab=calb1}
C {lab_pin.sym} 680 370 0 1 {name=l44 lab=calb1}
C {pfet.sym} 860 300 2 1 {name=N21p model=pmos_slvt nfin=6}
C {lab_pin.sym} 840 300 0 0 {name=l45 lab=calb1}
C {lab_pin.sym} 880 270 0 1 {name=l46 lab=vdd}
N 880 270 880 300 {lab=vdd}
C {pfet.sym} 860 400 2 1 {name=N22p model=pmos_slvt nfin=6}
C {lab_pin.sym} 840 400 0 0 {name=l47 lab=stage2}
C {lab_pin.sym} 880 400 0 1 {name=l48 lab=vdd}
N 880 330 880 370 {lab=pmid1}
N 880 430 880 470 {lab=gn1}
C {nfet.sym} 860 500 0 0 {name=N22n model=nmos_slvt nfin=2}
C {lab_pin.sym} 840 500 0 0 {name=l49 lab=stage2}
C {lab_pin.sym} 880 530 0 1 {name=l50 lab=vss}
N 880 500 880 530 {lab=vss}
C {nfet.sym} 980 500 0 0 {name=N21n model=nmos_slvt nfin=1}
C {lab_pin.sym} 960 500 0 0 {name=l51 lab=calb1}
C {lab_pin.sym} 1000 530 0 1 {name=l52 lab=vss}
N 1000 500 1000 530 {lab=vss}
N 880 470 1000 470 {lab=gn1}
N 1000 470 1080 470 {lab=gn1}
C {nfet.sym} 1100 500 0 0 {name=N23n model=nmos_slvt nfin=16}
N 1080 470 1080 500 {lab=gn1}
C {lab_pin.sym} 1120 470 0 1 {name=l53 lab=drain}
C {lab_pin.sym} 1120 530 0 1 {name=l54 lab=vss}
N 1120 500 1120 530 {lab=vss}
C {pfet.sym} 860 640 2 1 {name=N24p model=pmos_slvt nfin=5}
C {lab_pin.sym} 840 640 0 0 {name=l55 lab=stage2}
C {lab_pin.sym} 880 610 0 1 {name=l56 lab=vdd}
N 880 610 880 640 {lab=vdd}
C {pfet.sym} 980 640 2 1 {name=N25p model=pmos_slvt nfin=1}
C {lab_pin.sym} 960 640 0 0 {name=l57 lab=cal1}
C {lab_pin.sym} 1000 610 0 1 {name=l58 lab=vdd}
N 1000 610 1000 640 {lab=vdd}
N 880 670 880 710 {lab=gp1}
N 880 670 1000 670 {lab=gp1}
C {nfet.sym} 860 740 0 0 {name=N24n model=nmos_slvt nfin=7}
C {lab_pin.sym} 840 740 0 0 {name=l59 lab=stage2}
C {lab_pin.sym} 880 740 0 1 {name=l60 lab=vss}
N 880 770 880 810 {lab=nmid1}
C {nfet.sym} 860 840 0 0 {name=N25n model=nmos_slvt nfin=7}
C {lab_pin.sym} 840 840 0 0 {name=l61 lab=cal1}
C {lab_pin.sym} 880 870 0 1 {name=l62 lab=vss}
N 880 840 880 870 {lab=vss}
N 1000 670 1080 670 {lab=gp1}
C {pfet.sym} 1100 640 2 1 {name=N23p model=pmos_slvt nfin=28}
N 1080 640 1080 670 {lab=gp1}
C {lab_pin.sym} 1120 610 0 1 {name=l63 lab=vdd}
N 1120 610 1120 640 {lab=vdd}
C {lab_pin.sym} 1120 670 0 1 {name=l64 lab=drain}
T {Segment 2: N33n 32 and N33p 56 fins, four times segment 0.
NOR2 P pair 11 each, N 4; NAND2 N pair 13 each, P 10} 1260 180 0 0 0.25 0.25 {}
C {pfet.sym} 1260 300 2 1 {name=N30p model=pmos_slvt nfin=1}
C {nfet.sym} 1260 400 0 0 {name=N30n model=nmos_slvt nfin=1}
C {lab_pin.sym} 1240 300 0 0 {name=l70 lab=cal2}
C {lab_pin.sym} 1240 400 0 0 {name=l71 lab=cal2}
C {lab_pin.sym} 1280 270 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1280 430 0 1 {name=l73 lab=vss}
N 1280 270 1280 300 {lab=vdd}
N 1280 400 1280 430 {lab=vss}
N 1280 330 1280 370 {lab=calb2}
C {lab_pin.sym} 1280 370 0 1 {name=l74 lab=calb2}
C {pfet.sym} 1460 300 2 1 {name=N31p model=pmos_slvt nfin=11}
C {lab_pin.sym} 1440 300 0 0 {name=l75 lab=calb2}
C {lab_pin.sym} 1480 270 0 1 {name=l76 lab=vdd}
N 1480 270 1480 300 {lab=vdd}
C {pfet.sym} 1460 400 2 1 {name=N32p model=pmos_slvt nfin=11}
C {lab_pin.sym} 1440 400 0 0 {name=l77 lab=stage2}
C {lab_pin.sym} 1480 400 0 1 {name=l78 lab=vdd}
N 1480 330 1480 370 {lab=pmid2}
N 1480 430 1480 470 {lab=gn2}
C {nfet.sym} 1460 500 0 0 {name=N32n model=nmos_slvt nfin=4}
C {lab_pin.sym} 1440 500 0 0 {name=l79 lab=stage2}
C {lab_pin.sym} 1480 530 0 1 {name=l80 lab=vss}
N 1480 500 1480 530 {lab=vss}
C {nfet.sym} 1580 500 0 0 {name=N31n model=nmos_slvt nfin=1}
C {lab_pin.sym} 1560 500 0 0 {name=l81 lab=calb2}
C {lab_pin.sym} 1600 530 0 1 {name=l82 lab=vss}
N 1600 500 1600 530 {lab=vss}
N 1480 470 1600 470 {lab=gn2}
N 1600 470 1680 470 {lab=gn2}
C {nfet.sym} 1700 500 0 0 {name=N33n model=nmos_slvt nfin=32}
N 1680 470 1680 500 {lab=gn2}
C {lab_pin.sym} 1720 470 0 1 {name=l83 lab=drain}
C {lab_pin.sym} 1720 530 0 1 {name=l84 lab=vss}
N 1720 500 1720 530 {lab=vss}
C {pfet.sym} 1460 640 2 1 {name=N34p model=pmos_slvt nfin=10}
C {lab_pin.sym} 1440 640 0 0 {name=l85 lab=stage2}
C {lab_pin.sym} 1480 610 0 1 {name=l86 lab=vdd}
N 1480 610 1480 640 {lab=vdd}
C {pfet.sym} 1580 640 2 1 {name=N35p model=pmos_slvt nfin=1}
C {lab_pin.sym} 1560 640 0 0 {name=l87 lab=cal2}
C {lab_pin.sym} 1600 610 0 1 {name=l88 lab=vdd}
N 1600 610 1600 640 {lab=vdd}
N 1480 670 1480 710 {lab=gp2}
N 1480 670 1600 670 {lab=gp2}
C {nfet.sym} 1460 740 0 0 {name=N34n model=nmos_slvt nfin=13}
C {lab_pin.sym} 1440 740 0 0 {name=l89 lab=stage2}
C {lab_pin.sym} 1480 740 0 1 {name=l90 lab=vss}
N 1480 770 1480 810 {lab=nmid2}
C {nfet.sym} 1460 840 0 0 {name=N35n model=nmos_slvt nfin=13}
C {lab_pin.sym} 1440 840 0 0 {name=l91 lab=cal2}
C {lab_pin.sym} 1480 870 0 1 {name=l92 lab=vss}
N 1480 840 1480 870 {lab=vss}
N 1600 670 1680 670 {lab=gp2}
C {pfet.sym} 1700 640 2 1 {name=N33p model=pmos_slvt nfin=56}
N 1680 640 1680 670 {lab=gp2}
C {lab_pin.sym} 1720 610 0 1 {name=l93 lab=vdd}
N 1720 610 1720 640 {lab=vdd}
C {lab_pin.sym} 1720 670 0 1 {name=l94 lab=drain}
T {Segment 3: N43n 64 and N43p 112 fins, eight times segment 0.
NOR2 P pair 22 each, N 8; NAND2 N pair 26 each, P 19} 1860 180 0 0 0.25 0.25 {}
C {pfet.sym} 1860 300 2 1 {name=N40p model=pmos_slvt nfin=1}
C {nfet.sym} 1860 400 0 0 {name=N40n model=nmos_slvt nfin=1}
C {lab_pin.sym} 1840 300 0 0 {name=l100 lab=cal3}
C {lab_pin.sym} 1840 400 0 0 {name=l101 lab=cal3}
C {lab_pin.sym} 1880 270 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1880 430 0 1 {name=l103 lab=vss}
N 1880 270 1880 300 {lab=vdd}
N 1880 400 1880 430 {lab=vss}
N 1880 330 1880 370 {lab=calb3}
C {lab_pin.sym} 1880 370 0 1 {name=l104 lab=calb3}
C {pfet.sym} 2060 300 2 1 {name=N41p model=pmos_slvt nfin=22}
C {lab_pin.sym} 2040 300 0 0 {name=l105 lab=calb3}
C {lab_pin.sym} 2080 270 0 1 {name=l106 lab=vdd}
N 2080 270 2080 300 {lab=vdd}
C {pfet.sym} 2060 400 2 1 {name=N42p model=pmos_slvt nfin=22}
C {lab_pin.sym} 2040 400 0 0 {name=l107 lab=stage2}
C {lab_pin.sym} 2080 400 0 1 {name=l108 lab=vdd}
N 2080 330 2080 370 {lab=pmid3}
N 2080 430 2080 470 {lab=gn3}
C {nfet.sym} 2060 500 0 0 {name=N42n model=nmos_slvt nfin=8}
C {lab_pin.sym} 2040 500 0 0 {name=l109 lab=stage2}
C {lab_pin.sym} 2080 530 0 1 {name=l110 lab=vss}
N 2080 500 2080 530 {lab=vss}
C {nfet.sym} 2180 500 0 0 {name=N41n model=nmos_slvt nfin=1}
C {lab_pin.sym} 2160 500 0 0 {name=l111 lab=calb3}
C {lab_pin.sym} 2200 530 0 1 {name=l112 lab=vss}
N 2200 500 2200 530 {lab=vss}
N 2080 470 2200 470 {lab=gn3}
N 2200 470 2280 470 {lab=gn3}
C {nfet.sym} 2300 500 0 0 {name=N43n model=nmos_slvt nfin=64}
N 2280 470 2280 500 {lab=gn3}
C {lab_pin.sym} 2320 470 0 1 {name=l113 lab=drain}
C {lab_pin.sym} 2320 530 0 1 {name=l114 lab=vss}
N 2320 500 2320 530 {lab=vss}
C {pfet.sym} 2060 640 2 1 {name=N44p model=pmos_slvt nfin=19}
C {lab_pin.sym} 2040 640 0 0 {name=l115 lab=stage2}
C {lab_pin.sym} 2080 610 0 1 {name=l116 lab=vdd}
N 2080 610 2080 640 {lab=vdd}
C {pfet.sym} 2180 640 2 1 {name=N45p model=pmos_slvt nfin=1}
C {lab_pin.sym} 2160 640 0 0 {name=l117 lab=cal3}
C {lab_pin.sym} 2200 610 0 1 {name=l118 lab=vdd}
N 2200 610 2200 640 {lab=vdd}
N 2080 670 2080 710 {lab=gp3}
N 2080 670 2200 670 {lab=gp3}
C {nfet.sym} 2060 740 0 0 {name=N44n model=nmos_slvt nfin=26}
C {lab_pin.sym} 2040 740 0 0 {name=l119 lab=stage2}
C {lab_pin.sym} 2080 740 0 1 {name=l120 lab=vss}
N 2080 770 2080 810 {lab=nmid3}
C {nfet.sym} 2060 840 0 0 {name=N45n model=nmos_slvt nfin=26}
C {lab_pin.sym} 2040 840 0 0 {name=l121 lab=cal3}
C {lab_pin.sym} 2080 870 0 1 {name=l122 lab=vss}
N 2080 840 2080 870 {lab=vss}
N 2200 670 2280 670 {lab=gp3}
C {pfet.sym} 2300 640 2 1 {name=N43p model=pmos_slvt nfin=112}
N 2280 640 2280 670 {lab=gp3}
C {lab_pin.sym} 2320 610 0 1 {name=l123 lab=vdd}
N 2320 610 2320 640 {lab=vdd}
C {lab_pin.sym} 2320 670 0 1 {name=l124 lab=drain}
