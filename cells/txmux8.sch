v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=d0}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=d1}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=d2}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=d3}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=d4}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=d5}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=d6}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=d7}
C {iopin.sym} -600 0 0 0 {name=p11 lab=ph0}
C {iopin.sym} -600 40 0 0 {name=p12 lab=ph1}
C {iopin.sym} -600 80 0 0 {name=p13 lab=ph2}
C {iopin.sym} -600 120 0 0 {name=p14 lab=ph3}
C {iopin.sym} -600 160 0 0 {name=p15 lab=ph4}
C {iopin.sym} -600 200 0 0 {name=p16 lab=ph5}
C {iopin.sym} -600 240 0 0 {name=p17 lab=ph6}
C {iopin.sym} -600 280 0 0 {name=p18 lab=ph7}
C {iopin.sym} -600 320 0 0 {name=p19 lab=q}
C {iopin.sym} -600 360 0 0 {name=p20 lab=qb}
T {Latch clock complements} -360 -160 0 0 0.25 0.25 {}
C {pfet.sym} -300 0 0 0 {name=N1 model=pmos_slvt nfin=2}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=ph4b}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=ph4}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=vdd}
T {2 fins: four latch clocks} -360 -70 0 0 0.25 0.25 {}
C {nfet.sym} -300 140 0 0 {name=N2 model=nmos_slvt nfin=2}
C {lab_pin.sym} -280 110 0 1 {name=l5 lab=ph4b}
C {lab_pin.sym} -320 140 0 0 {name=l6 lab=ph4}
C {lab_pin.sym} -280 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -280 140 0 1 {name=l8 lab=vss}
C {pfet.sym} -300 280 0 0 {name=N3 model=pmos_slvt nfin=2}
C {lab_pin.sym} -280 250 0 1 {name=l9 lab=ph0b}
C {lab_pin.sym} -320 280 0 0 {name=l10 lab=ph0}
C {lab_pin.sym} -280 310 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -280 280 0 1 {name=l12 lab=vdd}
C {nfet.sym} -300 420 0 0 {name=N4 model=nmos_slvt nfin=2}
C {lab_pin.sym} -280 390 0 1 {name=l13 lab=ph0b}
C {lab_pin.sym} -320 420 0 0 {name=l14 lab=ph0}
C {lab_pin.sym} -280 450 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -280 420 0 1 {name=l16 lab=vss}
T {Retiming latches: d0-d3 open while ph4 is high, d4-d7 while ph0 is high} -60 -160 0 0 0.25 0.25 {}
C {nfet.sym} 0 0 0 0 {name=N5 model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l17 lab=d0}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=ph4}
C {lab_pin.sym} 20 30 0 1 {name=l19 lab=x0}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
T {Static latch, 1-2 fins: the data are quiet for six phases; feedback through a gate so no node floats} -60 -70 0 0 0.25 0.25 {}
C {pfet.sym} 0 140 0 0 {name=N6 model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 110 0 1 {name=l21 lab=d0}
C {lab_pin.sym} -20 140 0 0 {name=l22 lab=ph4b}
C {lab_pin.sym} 20 170 0 1 {name=l23 lab=x0}
C {lab_pin.sym} 20 140 0 1 {name=l24 lab=vdd}
C {pfet.sym} 0 280 0 0 {name=N7 model=pmos_slvt nfin=2}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=xb0}
C {lab_pin.sym} -20 280 0 0 {name=l26 lab=x0}
C {lab_pin.sym} 20 310 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l28 lab=vdd}
C {nfet.sym} 0 420 0 0 {name=N8 model=nmos_slvt nfin=2}
C {lab_pin.sym} 20 390 0 1 {name=l29 lab=xb0}
C {lab_pin.sym} -20 420 0 0 {name=l30 lab=x0}
C {lab_pin.sym} 20 450 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 420 0 1 {name=l32 lab=vss}
C {pfet.sym} 0 560 0 0 {name=N9 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 530 0 1 {name=l33 lab=f0}
C {lab_pin.sym} -20 560 0 0 {name=l34 lab=xb0}
C {lab_pin.sym} 20 590 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 560 0 1 {name=l36 lab=vdd}
C {nfet.sym} 0 700 0 0 {name=N10 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 670 0 1 {name=l37 lab=f0}
C {lab_pin.sym} -20 700 0 0 {name=l38 lab=xb0}
C {lab_pin.sym} 20 730 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l40 lab=vss}
C {nfet.sym} 0 840 0 0 {name=N11 model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 810 0 1 {name=l41 lab=f0}
C {lab_pin.sym} -20 840 0 0 {name=l42 lab=ph4b}
C {lab_pin.sym} 20 870 0 1 {name=l43 lab=x0}
C {lab_pin.sym} 20 840 0 1 {name=l44 lab=vss}
C {pfet.sym} 0 980 0 0 {name=N12 model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 950 0 1 {name=l45 lab=f0}
C {lab_pin.sym} -20 980 0 0 {name=l46 lab=ph4}
C {lab_pin.sym} 20 1010 0 1 {name=l47 lab=x0}
C {lab_pin.sym} 20 980 0 1 {name=l48 lab=vdd}
C {nfet.sym} 260 0 0 0 {name=N13 model=nmos_lvt nfin=2}
C {lab_pin.sym} 280 -30 0 1 {name=l49 lab=d1}
C {lab_pin.sym} 240 0 0 0 {name=l50 lab=ph4}
C {lab_pin.sym} 280 30 0 1 {name=l51 lab=x1}
C {lab_pin.sym} 280 0 0 1 {name=l52 lab=vss}
C {pfet.sym} 260 140 0 0 {name=N14 model=pmos_lvt nfin=2}
C {lab_pin.sym} 280 110 0 1 {name=l53 lab=d1}
C {lab_pin.sym} 240 140 0 0 {name=l54 lab=ph4b}
C {lab_pin.sym} 280 170 0 1 {name=l55 lab=x1}
C {lab_pin.sym} 280 140 0 1 {name=l56 lab=vdd}
C {pfet.sym} 260 280 0 0 {name=N15 model=pmos_slvt nfin=2}
C {lab_pin.sym} 280 250 0 1 {name=l57 lab=xb1}
C {lab_pin.sym} 240 280 0 0 {name=l58 lab=x1}
C {lab_pin.sym} 280 310 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 280 280 0 1 {name=l60 lab=vdd}
C {nfet.sym} 260 420 0 0 {name=N16 model=nmos_slvt nfin=2}
C {lab_pin.sym} 280 390 0 1 {name=l61 lab=xb1}
C {lab_pin.sym} 240 420 0 0 {name=l62 lab=x1}
C {lab_pin.sym} 280 450 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 280 420 0 1 {name=l64 lab=vss}
C {pfet.sym} 260 560 0 0 {name=N17 model=pmos_lvt nfin=1}
C {lab_pin.sym} 280 530 0 1 {name=l65 lab=f1}
C {lab_pin.sym} 240 560 0 0 {name=l66 lab=xb1}
C {lab_pin.sym} 280 590 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 280 560 0 1 {name=l68 lab=vdd}
C {nfet.sym} 260 700 0 0 {name=N18 model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 670 0 1 {name=l69 lab=f1}
C {lab_pin.sym} 240 700 0 0 {name=l70 lab=xb1}
C {lab_pin.sym} 280 730 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 280 700 0 1 {name=l72 lab=vss}
C {nfet.sym} 260 840 0 0 {name=N19 model=nmos_lvt nfin=1}
C {lab_pin.sym} 280 810 0 1 {name=l73 lab=f1}
C {lab_pin.sym} 240 840 0 0 {name=l74 lab=ph4b}
C {lab_pin.sym} 280 870 0 1 {name=l75 lab=x1}
C {lab_pin.sym} 280 840 0 1 {name=l76 lab=vss}
C {pfet.sym} 260 980 0 0 {name=N20 model=pmos_lvt nfin=1}
C {lab_pin.sym} 280 950 0 1 {name=l77 lab=f1}
C {lab_pin.sym} 240 980 0 0 {name=l78 lab=ph4}
C {lab_pin.sym} 280 1010 0 1 {name=l79 lab=x1}
C {lab_pin.sym} 280 980 0 1 {name=l80 lab=vdd}
C {nfet.sym} 520 0 0 0 {name=N21 model=nmos_lvt nfin=2}
C {lab_pin.sym} 540 -30 0 1 {name=l81 lab=d2}
C {lab_pin.sym} 500 0 0 0 {name=l82 lab=ph4}
C {lab_pin.sym} 540 30 0 1 {name=l83 lab=x2}
C {lab_pin.sym} 540 0 0 1 {name=l84 lab=vss}
C {pfet.sym} 520 140 0 0 {name=N22 model=pmos_lvt nfin=2}
C {lab_pin.sym} 540 110 0 1 {name=l85 lab=d2}
C {lab_pin.sym} 500 140 0 0 {name=l86 lab=ph4b}
C {lab_pin.sym} 540 170 0 1 {name=l87 lab=x2}
C {lab_pin.sym} 540 140 0 1 {name=l88 lab=vdd}
C {pfet.sym} 520 280 0 0 {name=N23 model=pmos_slvt nfin=2}
C {lab_pin.sym} 540 250 0 1 {name=l89 lab=xb2}
C {lab_pin.sym} 500 280 0 0 {name=l90 lab=x2}
C {lab_pin.sym} 540 310 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 540 280 0 1 {name=l92 lab=vdd}
C {nfet.sym} 520 420 0 0 {name=N24 model=nmos_slvt nfin=2}
C {lab_pin.sym} 540 390 0 1 {name=l93 lab=xb2}
C {lab_pin.sym} 500 420 0 0 {name=l94 lab=x2}
C {lab_pin.sym} 540 450 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 540 420 0 1 {name=l96 lab=vss}
C {pfet.sym} 520 560 0 0 {name=N25 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 530 0 1 {name=l97 lab=f2}
C {lab_pin.sym} 500 560 0 0 {name=l98 lab=xb2}
C {lab_pin.sym} 540 590 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 540 560 0 1 {name=l100 lab=vdd}
C {nfet.sym} 520 700 0 0 {name=N26 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 670 0 1 {name=l101 lab=f2}
C {lab_pin.sym} 500 700 0 0 {name=l102 lab=xb2}
C {lab_pin.sym} 540 730 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 540 700 0 1 {name=l104 lab=vss}
C {nfet.sym} 520 840 0 0 {name=N27 model=nmos_lvt nfin=1}
C {lab_pin.sym} 540 810 0 1 {name=l105 lab=f2}
C {lab_pin.sym} 500 840 0 0 {name=l106 lab=ph4b}
C {lab_pin.sym} 540 870 0 1 {name=l107 lab=x2}
C {lab_pin.sym} 540 840 0 1 {name=l108 lab=vss}
C {pfet.sym} 520 980 0 0 {name=N28 model=pmos_lvt nfin=1}
C {lab_pin.sym} 540 950 0 1 {name=l109 lab=f2}
C {lab_pin.sym} 500 980 0 0 {name=l110 lab=ph4}
C {lab_pin.sym} 540 1010 0 1 {name=l111 lab=x2}
C {lab_pin.sym} 540 980 0 1 {name=l112 lab=vdd}
C {nfet.sym} 780 0 0 0 {name=N29 model=nmos_lvt nfin=2}
C {lab_pin.sym} 800 -30 0 1 {name=l113 lab=d3}
C {lab_pin.sym} 760 0 0 0 {name=l114 lab=ph4}
C {lab_pin.sym} 800 30 0 1 {name=l115 lab=x3}
C {lab_pin.sym} 800 0 0 1 {name=l116 lab=vss}
C {pfet.sym} 780 140 0 0 {name=N30 model=pmos_lvt nfin=2}
C {lab_pin.sym} 800 110 0 1 {name=l117 lab=d3}
C {lab_pin.sym} 760 140 0 0 {name=l118 lab=ph4b}
C {lab_pin.sym} 800 170 0 1 {name=l119 lab=x3}
C {lab_pin.sym} 800 140 0 1 {name=l120 lab=vdd}
C {pfet.sym} 780 280 0 0 {name=N31 model=pmos_slvt nfin=2}
C {lab_pin.sym} 800 250 0 1 {name=l121 lab=xb3}
C {lab_pin.sym} 760 280 0 0 {name=l122 lab=x3}
C {lab_pin.sym} 800 310 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 800 280 0 1 {name=l124 lab=vdd}
C {nfet.sym} 780 420 0 0 {name=N32 model=nmos_slvt nfin=2}
C {lab_pin.sym} 800 390 0 1 {name=l125 lab=xb3}
C {lab_pin.sym} 760 420 0 0 {name=l126 lab=x3}
C {lab_pin.sym} 800 450 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 800 420 0 1 {name=l128 lab=vss}
C {pfet.sym} 780 560 0 0 {name=N33 model=pmos_lvt nfin=1}
C {lab_pin.sym} 800 530 0 1 {name=l129 lab=f3}
C {lab_pin.sym} 760 560 0 0 {name=l130 lab=xb3}
C {lab_pin.sym} 800 590 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 800 560 0 1 {name=l132 lab=vdd}
C {nfet.sym} 780 700 0 0 {name=N34 model=nmos_lvt nfin=1}
C {lab_pin.sym} 800 670 0 1 {name=l133 lab=f3}
C {lab_pin.sym} 760 700 0 0 {name=l134 lab=xb3}
C {lab_pin.sym} 800 730 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 800 700 0 1 {name=l136 lab=vss}
C {nfet.sym} 780 840 0 0 {name=N35 model=nmos_lvt nfin=1}
C {lab_pin.sym} 800 810 0 1 {name=l137 lab=f3}
C {lab_pin.sym} 760 840 0 0 {name=l138 lab=ph4b}
C {lab_pin.sym} 800 870 0 1 {name=l139 lab=x3}
C {lab_pin.sym} 800 840 0 1 {name=l140 lab=vss}
C {pfet.sym} 780 980 0 0 {name=N36 model=pmos_lvt nfin=1}
C {lab_pin.sym} 800 950 0 1 {name=l141 lab=f3}
C {lab_pin.sym} 760 980 0 0 {name=l142 lab=ph4}
C {lab_pin.sym} 800 1010 0 1 {name=l143 lab=x3}
C {lab_pin.sym} 800 980 0 1 {name=l144 lab=vdd}
C {nfet.sym} 1040 0 0 0 {name=N37 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1060 -30 0 1 {name=l145 lab=d4}
C {lab_pin.sym} 1020 0 0 0 {name=l146 lab=ph0}
C {lab_pin.sym} 1060 30 0 1 {name=l147 lab=x4}
C {lab_pin.sym} 1060 0 0 1 {name=l148 lab=vss}
C {pfet.sym} 1040 140 0 0 {name=N38 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1060 110 0 1 {name=l149 lab=d4}
C {lab_pin.sym} 1020 140 0 0 {name=l150 lab=ph0b}
C {lab_pin.sym} 1060 170 0 1 {name=l151 lab=x4}
C {lab_pin.sym} 1060 140 0 1 {name=l152 lab=vdd}
C {pfet.sym} 1040 280 0 0 {name=N39 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1060 250 0 1 {name=l153 lab=xb4}
C {lab_pin.sym} 1020 280 0 0 {name=l154 lab=x4}
C {lab_pin.sym} 1060 310 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1060 280 0 1 {name=l156 lab=vdd}
C {nfet.sym} 1040 420 0 0 {name=N40 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1060 390 0 1 {name=l157 lab=xb4}
C {lab_pin.sym} 1020 420 0 0 {name=l158 lab=x4}
C {lab_pin.sym} 1060 450 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1060 420 0 1 {name=l160 lab=vss}
C {pfet.sym} 1040 560 0 0 {name=N41 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 530 0 1 {name=l161 lab=f4}
C {lab_pin.sym} 1020 560 0 0 {name=l162 lab=xb4}
C {lab_pin.sym} 1060 590 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1060 560 0 1 {name=l164 lab=vdd}
C {nfet.sym} 1040 700 0 0 {name=N42 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 670 0 1 {name=l165 lab=f4}
C {lab_pin.sym} 1020 700 0 0 {name=l166 lab=xb4}
C {lab_pin.sym} 1060 730 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1060 700 0 1 {name=l168 lab=vss}
C {nfet.sym} 1040 840 0 0 {name=N43 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1060 810 0 1 {name=l169 lab=f4}
C {lab_pin.sym} 1020 840 0 0 {name=l170 lab=ph0b}
C {lab_pin.sym} 1060 870 0 1 {name=l171 lab=x4}
C {lab_pin.sym} 1060 840 0 1 {name=l172 lab=vss}
C {pfet.sym} 1040 980 0 0 {name=N44 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1060 950 0 1 {name=l173 lab=f4}
C {lab_pin.sym} 1020 980 0 0 {name=l174 lab=ph0}
C {lab_pin.sym} 1060 1010 0 1 {name=l175 lab=x4}
C {lab_pin.sym} 1060 980 0 1 {name=l176 lab=vdd}
C {nfet.sym} 1300 0 0 0 {name=N45 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1320 -30 0 1 {name=l177 lab=d5}
C {lab_pin.sym} 1280 0 0 0 {name=l178 lab=ph0}
C {lab_pin.sym} 1320 30 0 1 {name=l179 lab=x5}
C {lab_pin.sym} 1320 0 0 1 {name=l180 lab=vss}
C {pfet.sym} 1300 140 0 0 {name=N46 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1320 110 0 1 {name=l181 lab=d5}
C {lab_pin.sym} 1280 140 0 0 {name=l182 lab=ph0b}
C {lab_pin.sym} 1320 170 0 1 {name=l183 lab=x5}
C {lab_pin.sym} 1320 140 0 1 {name=l184 lab=vdd}
C {pfet.sym} 1300 280 0 0 {name=N47 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1320 250 0 1 {name=l185 lab=xb5}
C {lab_pin.sym} 1280 280 0 0 {name=l186 lab=x5}
C {lab_pin.sym} 1320 310 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1320 280 0 1 {name=l188 lab=vdd}
C {nfet.sym} 1300 420 0 0 {name=N48 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1320 390 0 1 {name=l189 lab=xb5}
C {lab_pin.sym} 1280 420 0 0 {name=l190 lab=x5}
C {lab_pin.sym} 1320 450 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1320 420 0 1 {name=l192 lab=vss}
C {pfet.sym} 1300 560 0 0 {name=N49 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1320 530 0 1 {name=l193 lab=f5}
C {lab_pin.sym} 1280 560 0 0 {name=l194 lab=xb5}
C {lab_pin.sym} 1320 590 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1320 560 0 1 {name=l196 lab=vdd}
C {nfet.sym} 1300 700 0 0 {name=N50 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1320 670 0 1 {name=l197 lab=f5}
C {lab_pin.sym} 1280 700 0 0 {name=l198 lab=xb5}
C {lab_pin.sym} 1320 730 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 1320 700 0 1 {name=l200 lab=vss}
C {nfet.sym} 1300 840 0 0 {name=N51 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1320 810 0 1 {name=l201 lab=f5}
C {lab_pin.sym} 1280 840 0 0 {name=l202 lab=ph0b}
C {lab_pin.sym} 1320 870 0 1 {name=l203 lab=x5}
C {lab_pin.sym} 1320 840 0 1 {name=l204 lab=vss}
C {pfet.sym} 1300 980 0 0 {name=N52 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1320 950 0 1 {name=l205 lab=f5}
C {lab_pin.sym} 1280 980 0 0 {name=l206 lab=ph0}
C {lab_pin.sym} 1320 1010 0 1 {name=l207 lab=x5}
C {lab_pin.sym} 1320 980 0 1 {name=l208 lab=vdd}
C {nfet.sym} 1560 0 0 0 {name=N53 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1580 -30 0 1 {name=l209 lab=d6}
C {lab_pin.sym} 1540 0 0 0 {name=l210 lab=ph0}
C {lab_pin.sym} 1580 30 0 1 {name=l211 lab=x6}
C {lab_pin.sym} 1580 0 0 1 {name=l212 lab=vss}
C {pfet.sym} 1560 140 0 0 {name=N54 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1580 110 0 1 {name=l213 lab=d6}
C {lab_pin.sym} 1540 140 0 0 {name=l214 lab=ph0b}
C {lab_pin.sym} 1580 170 0 1 {name=l215 lab=x6}
C {lab_pin.sym} 1580 140 0 1 {name=l216 lab=vdd}
C {pfet.sym} 1560 280 0 0 {name=N55 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1580 250 0 1 {name=l217 lab=xb6}
C {lab_pin.sym} 1540 280 0 0 {name=l218 lab=x6}
C {lab_pin.sym} 1580 310 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1580 280 0 1 {name=l220 lab=vdd}
C {nfet.sym} 1560 420 0 0 {name=N56 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1580 390 0 1 {name=l221 lab=xb6}
C {lab_pin.sym} 1540 420 0 0 {name=l222 lab=x6}
C {lab_pin.sym} 1580 450 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1580 420 0 1 {name=l224 lab=vss}
C {pfet.sym} 1560 560 0 0 {name=N57 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1580 530 0 1 {name=l225 lab=f6}
C {lab_pin.sym} 1540 560 0 0 {name=l226 lab=xb6}
C {lab_pin.sym} 1580 590 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 1580 560 0 1 {name=l228 lab=vdd}
C {nfet.sym} 1560 700 0 0 {name=N58 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1580 670 0 1 {name=l229 lab=f6}
C {lab_pin.sym} 1540 700 0 0 {name=l230 lab=xb6}
C {lab_pin.sym} 1580 730 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1580 700 0 1 {name=l232 lab=vss}
C {nfet.sym} 1560 840 0 0 {name=N59 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1580 810 0 1 {name=l233 lab=f6}
C {lab_pin.sym} 1540 840 0 0 {name=l234 lab=ph0b}
C {lab_pin.sym} 1580 870 0 1 {name=l235 lab=x6}
C {lab_pin.sym} 1580 840 0 1 {name=l236 lab=vss}
C {pfet.sym} 1560 980 0 0 {name=N60 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1580 950 0 1 {name=l237 lab=f6}
C {lab_pin.sym} 1540 980 0 0 {name=l238 lab=ph0}
C {lab_pin.sym} 1580 1010 0 1 {name=l239 lab=x6}
C {lab_pin.sym} 1580 980 0 1 {name=l240 lab=vdd}
C {nfet.sym} 1820 0 0 0 {name=N61 model=nmos_lvt nfin=2}
C {lab_pin.sym} 1840 -30 0 1 {name=l241 lab=d7}
C {lab_pin.sym} 1800 0 0 0 {name=l242 lab=ph0}
C {lab_pin.sym} 1840 30 0 1 {name=l243 lab=x7}
C {lab_pin.sym} 1840 0 0 1 {name=l244 lab=vss}
C {pfet.sym} 1820 140 0 0 {name=N62 model=pmos_lvt nfin=2}
C {lab_pin.sym} 1840 110 0 1 {name=l245 lab=d7}
C {lab_pin.sym} 1800 140 0 0 {name=l246 lab=ph0b}
C {lab_pin.sym} 1840 170 0 1 {name=l247 lab=x7}
C {lab_pin.sym} 1840 140 0 1 {name=l248 lab=vdd}
C {pfet.sym} 1820 280 0 0 {name=N63 model=pmos_slvt nfin=2}
C {lab_pin.sym} 1840 250 0 1 {name=l249 lab=xb7}
C {lab_pin.sym} 1800 280 0 0 {name=l250 lab=x7}
C {lab_pin.sym} 1840 310 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1840 280 0 1 {name=l252 lab=vdd}
C {nfet.sym} 1820 420 0 0 {name=N64 model=nmos_slvt nfin=2}
C {lab_pin.sym} 1840 390 0 1 {name=l253 lab=xb7}
C {lab_pin.sym} 1800 420 0 0 {name=l254 lab=x7}
C {lab_pin.sym} 1840 450 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1840 420 0 1 {name=l256 lab=vss}
C {pfet.sym} 1820 560 0 0 {name=N65 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1840 530 0 1 {name=l257 lab=f7}
C {lab_pin.sym} 1800 560 0 0 {name=l258 lab=xb7}
C {lab_pin.sym} 1840 590 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 1840 560 0 1 {name=l260 lab=vdd}
C {nfet.sym} 1820 700 0 0 {name=N66 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1840 670 0 1 {name=l261 lab=f7}
C {lab_pin.sym} 1800 700 0 0 {name=l262 lab=xb7}
C {lab_pin.sym} 1840 730 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1840 700 0 1 {name=l264 lab=vss}
C {nfet.sym} 1820 840 0 0 {name=N67 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1840 810 0 1 {name=l265 lab=f7}
C {lab_pin.sym} 1800 840 0 0 {name=l266 lab=ph0b}
C {lab_pin.sym} 1840 870 0 1 {name=l267 lab=x7}
C {lab_pin.sym} 1840 840 0 1 {name=l268 lab=vss}
C {pfet.sym} 1820 980 0 0 {name=N68 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1840 950 0 1 {name=l269 lab=f7}
C {lab_pin.sym} 1800 980 0 0 {name=l270 lab=ph0}
C {lab_pin.sym} 1840 1010 0 1 {name=l271 lab=x7}
C {lab_pin.sym} 1840 980 0 1 {name=l272 lab=vdd}
T {Phase gates: t_k low while ph_k selects a one, c_k low while it selects a zero} -60 1240 0 0 0.25 0.25 {}
T {The ph_k foot is shared, so its drain always reaches t_k or c_k and never floats} -60 1200 0 0 0.25 0.25 {}
C {pfet.sym} 0 1400 0 0 {name=N69 model=pmos_slvt nfin=4}
C {lab_pin.sym} 20 1370 0 1 {name=l273 lab=t0}
C {lab_pin.sym} -20 1400 0 0 {name=l274 lab=ph0}
C {lab_pin.sym} 20 1430 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 20 1400 0 1 {name=l276 lab=vdd}
T {4 fins: two-stack, drives one NAND4 input} -60 1330 0 0 0.25 0.25 {}
C {pfet.sym} 0 1540 0 0 {name=N70 model=pmos_slvt nfin=4}
C {lab_pin.sym} 20 1510 0 1 {name=l277 lab=t0}
C {lab_pin.sym} -20 1540 0 0 {name=l278 lab=x0}
C {lab_pin.sym} 20 1570 0 1 {name=l279 lab=vdd}
C {lab_pin.sym} 20 1540 0 1 {name=l280 lab=vdd}
C {pfet.sym} 0 1680 0 0 {name=N71 model=pmos_slvt nfin=4}
C {lab_pin.sym} 20 1650 0 1 {name=l281 lab=c0}
C {lab_pin.sym} -20 1680 0 0 {name=l282 lab=ph0}
C {lab_pin.sym} 20 1710 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 20 1680 0 1 {name=l284 lab=vdd}
C {pfet.sym} 0 1820 0 0 {name=N72 model=pmos_slvt nfin=4}
C {lab_pin.sym} 20 1790 0 1 {name=l285 lab=c0}
C {lab_pin.sym} -20 1820 0 0 {name=l286 lab=xb0}
C {lab_pin.sym} 20 1850 0 1 {name=l287 lab=vdd}
C {lab_pin.sym} 20 1820 0 1 {name=l288 lab=vdd}
C {nfet.sym} 0 1960 0 0 {name=N73 model=nmos_slvt nfin=4}
C {lab_pin.sym} 20 1930 0 1 {name=l289 lab=t0}
C {lab_pin.sym} -20 1960 0 0 {name=l290 lab=x0}
C {lab_pin.sym} 20 1990 0 1 {name=l291 lab=s0}
C {lab_pin.sym} 20 1960 0 1 {name=l292 lab=vss}
C {nfet.sym} 0 2100 0 0 {name=N74 model=nmos_slvt nfin=4}
C {lab_pin.sym} 20 2070 0 1 {name=l293 lab=c0}
C {lab_pin.sym} -20 2100 0 0 {name=l294 lab=xb0}
C {lab_pin.sym} 20 2130 0 1 {name=l295 lab=s0}
C {lab_pin.sym} 20 2100 0 1 {name=l296 lab=vss}
C {nfet.sym} 0 2240 0 0 {name=N75 model=nmos_slvt nfin=4}
C {lab_pin.sym} 20 2210 0 1 {name=l297 lab=s0}
C {lab_pin.sym} -20 2240 0 0 {name=l298 lab=ph0}
C {lab_pin.sym} 20 2270 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 20 2240 0 1 {name=l300 lab=vss}
T {4 fins: carries one path at a time} -60 2170 0 0 0.25 0.25 {}
C {pfet.sym} 260 1400 0 0 {name=N76 model=pmos_slvt nfin=4}
C {lab_pin.sym} 280 1370 0 1 {name=l301 lab=t1}
C {lab_pin.sym} 240 1400 0 0 {name=l302 lab=ph1}
C {lab_pin.sym} 280 1430 0 1 {name=l303 lab=vdd}
C {lab_pin.sym} 280 1400 0 1 {name=l304 lab=vdd}
C {pfet.sym} 260 1540 0 0 {name=N77 model=pmos_slvt nfin=4}
C {lab_pin.sym} 280 1510 0 1 {name=l305 lab=t1}
C {lab_pin.sym} 240 1540 0 0 {name=l306 lab=x1}
C {lab_pin.sym} 280 1570 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 280 1540 0 1 {name=l308 lab=vdd}
C {pfet.sym} 260 1680 0 0 {name=N78 model=pmos_slvt nfin=4}
C {lab_pin.sym} 280 1650 0 1 {name=l309 lab=c1}
C {lab_pin.sym} 240 1680 0 0 {name=l310 lab=ph1}
C {lab_pin.sym} 280 1710 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 280 1680 0 1 {name=l312 lab=vdd}
C {pfet.sym} 260 1820 0 0 {name=N79 model=pmos_slvt nfin=4}
C {lab_pin.sym} 280 1790 0 1 {name=l313 lab=c1}
C {lab_pin.sym} 240 1820 0 0 {name=l314 lab=xb1}
C {lab_pin.sym} 280 1850 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 280 1820 0 1 {name=l316 lab=vdd}
C {nfet.sym} 260 1960 0 0 {name=N80 model=nmos_slvt nfin=4}
C {lab_pin.sym} 280 1930 0 1 {name=l317 lab=t1}
C {lab_pin.sym} 240 1960 0 0 {name=l318 lab=x1}
C {lab_pin.sym} 280 1990 0 1 {name=l319 lab=s1}
C {lab_pin.sym} 280 1960 0 1 {name=l320 lab=vss}
C {nfet.sym} 260 2100 0 0 {name=N81 model=nmos_slvt nfin=4}
C {lab_pin.sym} 280 2070 0 1 {name=l321 lab=c1}
C {lab_pin.sym} 240 2100 0 0 {name=l322 lab=xb1}
C {lab_pin.sym} 280 2130 0 1 {name=l323 lab=s1}
C {lab_pin.sym} 280 2100 0 1 {name=l324 lab=vss}
C {nfet.sym} 260 2240 0 0 {name=N82 model=nmos_slvt nfin=4}
C {lab_pin.sym} 280 2210 0 1 {name=l325 lab=s1}
C {lab_pin.sym} 240 2240 0 0 {name=l326 lab=ph1}
C {lab_pin.sym} 280 2270 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 280 2240 0 1 {name=l328 lab=vss}
C {pfet.sym} 520 1400 0 0 {name=N83 model=pmos_slvt nfin=4}
C {lab_pin.sym} 540 1370 0 1 {name=l329 lab=t2}
C {lab_pin.sym} 500 1400 0 0 {name=l330 lab=ph2}
C {lab_pin.sym} 540 1430 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 540 1400 0 1 {name=l332 lab=vdd}
C {pfet.sym} 520 1540 0 0 {name=N84 model=pmos_slvt nfin=4}
C {lab_pin.sym} 540 1510 0 1 {name=l333 lab=t2}
C {lab_pin.sym} 500 1540 0 0 {name=l334 lab=x2}
C {lab_pin.sym} 540 1570 0 1 {name=l335 lab=vdd}
C {lab_pin.sym} 540 1540 0 1 {name=l336 lab=vdd}
C {pfet.sym} 520 1680 0 0 {name=N85 model=pmos_slvt nfin=4}
C {lab_pin.sym} 540 1650 0 1 {name=l337 lab=c2}
C {lab_pin.sym} 500 1680 0 0 {name=l338 lab=ph2}
C {lab_pin.sym} 540 1710 0 1 {name=l339 lab=vdd}
C {lab_pin.sym} 540 1680 0 1 {name=l340 lab=vdd}
C {pfet.sym} 520 1820 0 0 {name=N86 model=pmos_slvt nfin=4}
C {lab_pin.sym} 540 1790 0 1 {name=l341 lab=c2}
C {lab_pin.sym} 500 1820 0 0 {name=l342 lab=xb2}
C {lab_pin.sym} 540 1850 0 1 {name=l343 lab=vdd}
C {lab_pin.sym} 540 1820 0 1 {name=l344 lab=vdd}
C {nfet.sym} 520 1960 0 0 {name=N87 model=nmos_slvt nfin=4}
C {lab_pin.sym} 540 1930 0 1 {name=l345 lab=t2}
C {lab_pin.sym} 500 1960 0 0 {name=l346 lab=x2}
C {lab_pin.sym} 540 1990 0 1 {name=l347 lab=s2}
C {lab_pin.sym} 540 1960 0 1 {name=l348 lab=vss}
C {nfet.sym} 520 2100 0 0 {name=N88 model=nmos_slvt nfin=4}
C {lab_pin.sym} 540 2070 0 1 {name=l349 lab=c2}
C {lab_pin.sym} 500 2100 0 0 {name=l350 lab=xb2}
C {lab_pin.sym} 540 2130 0 1 {name=l351 lab=s2}
C {lab_pin.sym} 540 2100 0 1 {name=l352 lab=vss}
C {nfet.sym} 520 2240 0 0 {name=N89 model=nmos_slvt nfin=4}
C {lab_pin.sym} 540 2210 0 1 {name=l353 lab=s2}
C {lab_pin.sym} 500 2240 0 0 {name=l354 lab=ph2}
C {lab_pin.sym} 540 2270 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 540 2240 0 1 {name=l356 lab=vss}
C {pfet.sym} 780 1400 0 0 {name=N90 model=pmos_slvt nfin=4}
C {lab_pin.sym} 800 1370 0 1 {name=l357 lab=t3}
C {lab_pin.sym} 760 1400 0 0 {name=l358 lab=ph3}
C {lab_pin.sym} 800 1430 0 1 {name=l359 lab=vdd}
C {lab_pin.sym} 800 1400 0 1 {name=l360 lab=vdd}
C {pfet.sym} 780 1540 0 0 {name=N91 model=pmos_slvt nfin=4}
C {lab_pin.sym} 800 1510 0 1 {name=l361 lab=t3}
C {lab_pin.sym} 760 1540 0 0 {name=l362 lab=x3}
C {lab_pin.sym} 800 1570 0 1 {name=l363 lab=vdd}
C {lab_pin.sym} 800 1540 0 1 {name=l364 lab=vdd}
C {pfet.sym} 780 1680 0 0 {name=N92 model=pmos_slvt nfin=4}
C {lab_pin.sym} 800 1650 0 1 {name=l365 lab=c3}
C {lab_pin.sym} 760 1680 0 0 {name=l366 lab=ph3}
C {lab_pin.sym} 800 1710 0 1 {name=l367 lab=vdd}
C {lab_pin.sym} 800 1680 0 1 {name=l368 lab=vdd}
C {pfet.sym} 780 1820 0 0 {name=N93 model=pmos_slvt nfin=4}
C {lab_pin.sym} 800 1790 0 1 {name=l369 lab=c3}
C {lab_pin.sym} 760 1820 0 0 {name=l370 lab=xb3}
C {lab_pin.sym} 800 1850 0 1 {name=l371 lab=vdd}
C {lab_pin.sym} 800 1820 0 1 {name=l372 lab=vdd}
C {nfet.sym} 780 1960 0 0 {name=N94 model=nmos_slvt nfin=4}
C {lab_pin.sym} 800 1930 0 1 {name=l373 lab=t3}
C {lab_pin.sym} 760 1960 0 0 {name=l374 lab=x3}
C {lab_pin.sym} 800 1990 0 1 {name=l375 lab=s3}
C {lab_pin.sym} 800 1960 0 1 {name=l376 lab=vss}
C {nfet.sym} 780 2100 0 0 {name=N95 model=nmos_slvt nfin=4}
C {lab_pin.sym} 800 2070 0 1 {name=l377 lab=c3}
C {lab_pin.sym} 760 2100 0 0 {name=l378 lab=xb3}
C {lab_pin.sym} 800 2130 0 1 {name=l379 lab=s3}
C {lab_pin.sym} 800 2100 0 1 {name=l380 lab=vss}
C {nfet.sym} 780 2240 0 0 {name=N96 model=nmos_slvt nfin=4}
C {lab_pin.sym} 800 2210 0 1 {name=l381 lab=s3}
C {lab_pin.sym} 760 2240 0 0 {name=l382 lab=ph3}
C {lab_pin.sym} 800 2270 0 1 {name=l383 lab=vss}
C {lab_pin.sym} 800 2240 0 1 {name=l384 lab=vss}
C {pfet.sym} 1040 1400 0 0 {name=N97 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1060 1370 0 1 {name=l385 lab=t4}
C {lab_pin.sym} 1020 1400 0 0 {name=l386 lab=ph4}
C {lab_pin.sym} 1060 1430 0 1 {name=l387 lab=vdd}
C {lab_pin.sym} 1060 1400 0 1 {name=l388 lab=vdd}
C {pfet.sym} 1040 1540 0 0 {name=N98 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1060 1510 0 1 {name=l389 lab=t4}
C {lab_pin.sym} 1020 1540 0 0 {name=l390 lab=x4}
C {lab_pin.sym} 1060 1570 0 1 {name=l391 lab=vdd}
C {lab_pin.sym} 1060 1540 0 1 {name=l392 lab=vdd}
C {pfet.sym} 1040 1680 0 0 {name=N99 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1060 1650 0 1 {name=l393 lab=c4}
C {lab_pin.sym} 1020 1680 0 0 {name=l394 lab=ph4}
C {lab_pin.sym} 1060 1710 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 1060 1680 0 1 {name=l396 lab=vdd}
C {pfet.sym} 1040 1820 0 0 {name=N100 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1060 1790 0 1 {name=l397 lab=c4}
C {lab_pin.sym} 1020 1820 0 0 {name=l398 lab=xb4}
C {lab_pin.sym} 1060 1850 0 1 {name=l399 lab=vdd}
C {lab_pin.sym} 1060 1820 0 1 {name=l400 lab=vdd}
C {nfet.sym} 1040 1960 0 0 {name=N101 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1060 1930 0 1 {name=l401 lab=t4}
C {lab_pin.sym} 1020 1960 0 0 {name=l402 lab=x4}
C {lab_pin.sym} 1060 1990 0 1 {name=l403 lab=s4}
C {lab_pin.sym} 1060 1960 0 1 {name=l404 lab=vss}
C {nfet.sym} 1040 2100 0 0 {name=N102 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1060 2070 0 1 {name=l405 lab=c4}
C {lab_pin.sym} 1020 2100 0 0 {name=l406 lab=xb4}
C {lab_pin.sym} 1060 2130 0 1 {name=l407 lab=s4}
C {lab_pin.sym} 1060 2100 0 1 {name=l408 lab=vss}
C {nfet.sym} 1040 2240 0 0 {name=N103 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1060 2210 0 1 {name=l409 lab=s4}
C {lab_pin.sym} 1020 2240 0 0 {name=l410 lab=ph4}
C {lab_pin.sym} 1060 2270 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 1060 2240 0 1 {name=l412 lab=vss}
C {pfet.sym} 1300 1400 0 0 {name=N104 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1320 1370 0 1 {name=l413 lab=t5}
C {lab_pin.sym} 1280 1400 0 0 {name=l414 lab=ph5}
C {lab_pin.sym} 1320 1430 0 1 {name=l415 lab=vdd}
C {lab_pin.sym} 1320 1400 0 1 {name=l416 lab=vdd}
C {pfet.sym} 1300 1540 0 0 {name=N105 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1320 1510 0 1 {name=l417 lab=t5}
C {lab_pin.sym} 1280 1540 0 0 {name=l418 lab=x5}
C {lab_pin.sym} 1320 1570 0 1 {name=l419 lab=vdd}
C {lab_pin.sym} 1320 1540 0 1 {name=l420 lab=vdd}
C {pfet.sym} 1300 1680 0 0 {name=N106 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1320 1650 0 1 {name=l421 lab=c5}
C {lab_pin.sym} 1280 1680 0 0 {name=l422 lab=ph5}
C {lab_pin.sym} 1320 1710 0 1 {name=l423 lab=vdd}
C {lab_pin.sym} 1320 1680 0 1 {name=l424 lab=vdd}
C {pfet.sym} 1300 1820 0 0 {name=N107 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1320 1790 0 1 {name=l425 lab=c5}
C {lab_pin.sym} 1280 1820 0 0 {name=l426 lab=xb5}
C {lab_pin.sym} 1320 1850 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 1320 1820 0 1 {name=l428 lab=vdd}
C {nfet.sym} 1300 1960 0 0 {name=N108 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1320 1930 0 1 {name=l429 lab=t5}
C {lab_pin.sym} 1280 1960 0 0 {name=l430 lab=x5}
C {lab_pin.sym} 1320 1990 0 1 {name=l431 lab=s5}
C {lab_pin.sym} 1320 1960 0 1 {name=l432 lab=vss}
C {nfet.sym} 1300 2100 0 0 {name=N109 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1320 2070 0 1 {name=l433 lab=c5}
C {lab_pin.sym} 1280 2100 0 0 {name=l434 lab=xb5}
C {lab_pin.sym} 1320 2130 0 1 {name=l435 lab=s5}
C {lab_pin.sym} 1320 2100 0 1 {name=l436 lab=vss}
C {nfet.sym} 1300 2240 0 0 {name=N110 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1320 2210 0 1 {name=l437 lab=s5}
C {lab_pin.sym} 1280 2240 0 0 {name=l438 lab=ph5}
C {lab_pin.sym} 1320 2270 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 1320 2240 0 1 {name=l440 lab=vss}
C {pfet.sym} 1560 1400 0 0 {name=N111 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1580 1370 0 1 {name=l441 lab=t6}
C {lab_pin.sym} 1540 1400 0 0 {name=l442 lab=ph6}
C {lab_pin.sym} 1580 1430 0 1 {name=l443 lab=vdd}
C {lab_pin.sym} 1580 1400 0 1 {name=l444 lab=vdd}
C {pfet.sym} 1560 1540 0 0 {name=N112 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1580 1510 0 1 {name=l445 lab=t6}
C {lab_pin.sym} 1540 1540 0 0 {name=l446 lab=x6}
C {lab_pin.sym} 1580 1570 0 1 {name=l447 lab=vdd}
C {lab_pin.sym} 1580 1540 0 1 {name=l448 lab=vdd}
C {pfet.sym} 1560 1680 0 0 {name=N113 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1580 1650 0 1 {name=l449 lab=c6}
C {lab_pin.sym} 1540 1680 0 0 {name=l450 lab=ph6}
C {lab_pin.sym} 1580 1710 0 1 {name=l451 lab=vdd}
C {lab_pin.sym} 1580 1680 0 1 {name=l452 lab=vdd}
C {pfet.sym} 1560 1820 0 0 {name=N114 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1580 1790 0 1 {name=l453 lab=c6}
C {lab_pin.sym} 1540 1820 0 0 {name=l454 lab=xb6}
C {lab_pin.sym} 1580 1850 0 1 {name=l455 lab=vdd}
C {lab_pin.sym} 1580 1820 0 1 {name=l456 lab=vdd}
C {nfet.sym} 1560 1960 0 0 {name=N115 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1580 1930 0 1 {name=l457 lab=t6}
C {lab_pin.sym} 1540 1960 0 0 {name=l458 lab=x6}
C {lab_pin.sym} 1580 1990 0 1 {name=l459 lab=s6}
C {lab_pin.sym} 1580 1960 0 1 {name=l460 lab=vss}
C {nfet.sym} 1560 2100 0 0 {name=N116 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1580 2070 0 1 {name=l461 lab=c6}
C {lab_pin.sym} 1540 2100 0 0 {name=l462 lab=xb6}
C {lab_pin.sym} 1580 2130 0 1 {name=l463 lab=s6}
C {lab_pin.sym} 1580 2100 0 1 {name=l464 lab=vss}
C {nfet.sym} 1560 2240 0 0 {name=N117 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1580 2210 0 1 {name=l465 lab=s6}
C {lab_pin.sym} 1540 2240 0 0 {name=l466 lab=ph6}
C {lab_pin.sym} 1580 2270 0 1 {name=l467 lab=vss}
C {lab_pin.sym} 1580 2240 0 1 {name=l468 lab=vss}
C {pfet.sym} 1820 1400 0 0 {name=N118 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1840 1370 0 1 {name=l469 lab=t7}
C {lab_pin.sym} 1800 1400 0 0 {name=l470 lab=ph7}
C {lab_pin.sym} 1840 1430 0 1 {name=l471 lab=vdd}
C {lab_pin.sym} 1840 1400 0 1 {name=l472 lab=vdd}
C {pfet.sym} 1820 1540 0 0 {name=N119 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1840 1510 0 1 {name=l473 lab=t7}
C {lab_pin.sym} 1800 1540 0 0 {name=l474 lab=x7}
C {lab_pin.sym} 1840 1570 0 1 {name=l475 lab=vdd}
C {lab_pin.sym} 1840 1540 0 1 {name=l476 lab=vdd}
C {pfet.sym} 1820 1680 0 0 {name=N120 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1840 1650 0 1 {name=l477 lab=c7}
C {lab_pin.sym} 1800 1680 0 0 {name=l478 lab=ph7}
C {lab_pin.sym} 1840 1710 0 1 {name=l479 lab=vdd}
C {lab_pin.sym} 1840 1680 0 1 {name=l480 lab=vdd}
C {pfet.sym} 1820 1820 0 0 {name=N121 model=pmos_slvt nfin=4}
C {lab_pin.sym} 1840 1790 0 1 {name=l481 lab=c7}
C {lab_pin.sym} 1800 1820 0 0 {name=l482 lab=xb7}
C {lab_pin.sym} 1840 1850 0 1 {name=l483 lab=vdd}
C {lab_pin.sym} 1840 1820 0 1 {name=l484 lab=vdd}
C {nfet.sym} 1820 1960 0 0 {name=N122 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1840 1930 0 1 {name=l485 lab=t7}
C {lab_pin.sym} 1800 1960 0 0 {name=l486 lab=x7}
C {lab_pin.sym} 1840 1990 0 1 {name=l487 lab=s7}
C {lab_pin.sym} 1840 1960 0 1 {name=l488 lab=vss}
C {nfet.sym} 1820 2100 0 0 {name=N123 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1840 2070 0 1 {name=l489 lab=c7}
C {lab_pin.sym} 1800 2100 0 0 {name=l490 lab=xb7}
C {lab_pin.sym} 1840 2130 0 1 {name=l491 lab=s7}
C {lab_pin.sym} 1840 2100 0 1 {name=l492 lab=vss}
C {nfet.sym} 1820 2240 0 0 {name=N124 model=nmos_slvt nfin=4}
C {lab_pin.sym} 1840 2210 0 1 {name=l493 lab=s7}
C {lab_pin.sym} 1800 2240 0 0 {name=l494 lab=ph7}
C {lab_pin.sym} 1840 2270 0 1 {name=l495 lab=vss}
C {lab_pin.sym} 1840 2240 0 1 {name=l496 lab=vss}
T {Merge: both rails pass the same gate depth so q and qb cross together} -60 2840 0 0 0.25 0.25 {}
C {pfet.sym} 0 3000 0 0 {name=N125 model=pmos_slvt nfin=4}
C {lab_pin.sym} 20 2970 0 1 {name=l497 lab=u0}
C {lab_pin.sym} -20 3000 0 0 {name=l498 lab=t0}
C {lab_pin.sym} 20 3030 0 1 {name=l499 lab=vdd}
C {lab_pin.sym} 20 3000 0 1 {name=l500 lab=vdd}
T {8 fins in the four-stack} -60 2930 0 0 0.25 0.25 {}
C {pfet.sym} 0 3140 0 0 {name=N126 model=pmos_slvt nfin=4}
C {lab_pin.sym} 20 3110 0 1 {name=l501 lab=u0}
C {lab_pin.sym} -20 3140 0 0 {name=l502 lab=t1}
C {lab_pin.sym} 20 3170 0 1 {name=l503 lab=vdd}
C {lab_pin.sym} 20 3140 0 1 {name=l504 lab=vdd}
C {pfet.sym} 0 3280 0 0 {name=N127 model=pmos_slvt nfin=4}
C {lab_pin.sym} 20 3250 0 1 {name=l505 lab=u0}
C {lab_pin.sym} -20 3280 0 0 {name=l506 lab=t2}
C {lab_pin.sym} 20 3310 0 1 {name=l507 lab=vdd}
C {lab_pin.sym} 20 3280 0 1 {name=l508 lab=vdd}
C {pfet.sym} 0 3420 0 0 {name=N128 model=pmos_slvt nfin=4}
C {lab_pin.sym} 20 3390 0 1 {name=l509 lab=u0}
C {lab_pin.sym} -20 3420 0 0 {name=l510 lab=t3}
C {lab_pin.sym} 20 3450 0 1 {name=l511 lab=vdd}
C {lab_pin.sym} 20 3420 0 1 {name=l512 lab=vdd}
C {nfet.sym} 0 3560 0 0 {name=N129 model=nmos_slvt nfin=8}
C {lab_pin.sym} 20 3530 0 1 {name=l513 lab=u0}
C {lab_pin.sym} -20 3560 0 0 {name=l514 lab=t0}
C {lab_pin.sym} 20 3590 0 1 {name=l515 lab=u0_1}
C {lab_pin.sym} 20 3560 0 1 {name=l516 lab=vss}
C {nfet.sym} 0 3700 0 0 {name=N130 model=nmos_slvt nfin=8}
C {lab_pin.sym} 20 3670 0 1 {name=l517 lab=u0_1}
C {lab_pin.sym} -20 3700 0 0 {name=l518 lab=t1}
C {lab_pin.sym} 20 3730 0 1 {name=l519 lab=u0_2}
C {lab_pin.sym} 20 3700 0 1 {name=l520 lab=vss}
C {nfet.sym} 0 3840 0 0 {name=N131 model=nmos_slvt nfin=8}
C {lab_pin.sym} 20 3810 0 1 {name=l521 lab=u0_2}
C {lab_pin.sym} -20 3840 0 0 {name=l522 lab=t2}
C {lab_pin.sym} 20 3870 0 1 {name=l523 lab=u0_3}
C {lab_pin.sym} 20 3840 0 1 {name=l524 lab=vss}
C {nfet.sym} 0 3980 0 0 {name=N132 model=nmos_slvt nfin=8}
C {lab_pin.sym} 20 3950 0 1 {name=l525 lab=u0_3}
C {lab_pin.sym} -20 3980 0 0 {name=l526 lab=t3}
C {lab_pin.sym} 20 4010 0 1 {name=l527 lab=vss}
C {lab_pin.sym} 20 3980 0 1 {name=l528 lab=vss}
C {pfet.sym} 260 3000 0 0 {name=N133 model=pmos_slvt nfin=4}
C {lab_pin.sym} 280 2970 0 1 {name=l529 lab=u1}
C {lab_pin.sym} 240 3000 0 0 {name=l530 lab=t4}
C {lab_pin.sym} 280 3030 0 1 {name=l531 lab=vdd}
C {lab_pin.sym} 280 3000 0 1 {name=l532 lab=vdd}
C {pfet.sym} 260 3140 0 0 {name=N134 model=pmos_slvt nfin=4}
C {lab_pin.sym} 280 3110 0 1 {name=l533 lab=u1}
C {lab_pin.sym} 240 3140 0 0 {name=l534 lab=t5}
C {lab_pin.sym} 280 3170 0 1 {name=l535 lab=vdd}
C {lab_pin.sym} 280 3140 0 1 {name=l536 lab=vdd}
C {pfet.sym} 260 3280 0 0 {name=N135 model=pmos_slvt nfin=4}
C {lab_pin.sym} 280 3250 0 1 {name=l537 lab=u1}
C {lab_pin.sym} 240 3280 0 0 {name=l538 lab=t6}
C {lab_pin.sym} 280 3310 0 1 {name=l539 lab=vdd}
C {lab_pin.sym} 280 3280 0 1 {name=l540 lab=vdd}
C {pfet.sym} 260 3420 0 0 {name=N136 model=pmos_slvt nfin=4}
C {lab_pin.sym} 280 3390 0 1 {name=l541 lab=u1}
C {lab_pin.sym} 240 3420 0 0 {name=l542 lab=t7}
C {lab_pin.sym} 280 3450 0 1 {name=l543 lab=vdd}
C {lab_pin.sym} 280 3420 0 1 {name=l544 lab=vdd}
C {nfet.sym} 260 3560 0 0 {name=N137 model=nmos_slvt nfin=8}
C {lab_pin.sym} 280 3530 0 1 {name=l545 lab=u1}
C {lab_pin.sym} 240 3560 0 0 {name=l546 lab=t4}
C {lab_pin.sym} 280 3590 0 1 {name=l547 lab=u1_1}
C {lab_pin.sym} 280 3560 0 1 {name=l548 lab=vss}
C {nfet.sym} 260 3700 0 0 {name=N138 model=nmos_slvt nfin=8}
C {lab_pin.sym} 280 3670 0 1 {name=l549 lab=u1_1}
C {lab_pin.sym} 240 3700 0 0 {name=l550 lab=t5}
C {lab_pin.sym} 280 3730 0 1 {name=l551 lab=u1_2}
C {lab_pin.sym} 280 3700 0 1 {name=l552 lab=vss}
C {nfet.sym} 260 3840 0 0 {name=N139 model=nmos_slvt nfin=8}
C {lab_pin.sym} 280 3810 0 1 {name=l553 lab=u1_2}
C {lab_pin.sym} 240 3840 0 0 {name=l554 lab=t6}
C {lab_pin.sym} 280 3870 0 1 {name=l555 lab=u1_3}
C {lab_pin.sym} 280 3840 0 1 {name=l556 lab=vss}
C {nfet.sym} 260 3980 0 0 {name=N140 model=nmos_slvt nfin=8}
C {lab_pin.sym} 280 3950 0 1 {name=l557 lab=u1_3}
C {lab_pin.sym} 240 3980 0 0 {name=l558 lab=t7}
C {lab_pin.sym} 280 4010 0 1 {name=l559 lab=vss}
C {lab_pin.sym} 280 3980 0 1 {name=l560 lab=vss}
C {pfet.sym} 520 3000 0 0 {name=N141 model=pmos_slvt nfin=4}
C {lab_pin.sym} 540 2970 0 1 {name=l561 lab=v0}
C {lab_pin.sym} 500 3000 0 0 {name=l562 lab=c0}
C {lab_pin.sym} 540 3030 0 1 {name=l563 lab=vdd}
C {lab_pin.sym} 540 3000 0 1 {name=l564 lab=vdd}
C {pfet.sym} 520 3140 0 0 {name=N142 model=pmos_slvt nfin=4}
C {lab_pin.sym} 540 3110 0 1 {name=l565 lab=v0}
C {lab_pin.sym} 500 3140 0 0 {name=l566 lab=c1}
C {lab_pin.sym} 540 3170 0 1 {name=l567 lab=vdd}
C {lab_pin.sym} 540 3140 0 1 {name=l568 lab=vdd}
C {pfet.sym} 520 3280 0 0 {name=N143 model=pmos_slvt nfin=4}
C {lab_pin.sym} 540 3250 0 1 {name=l569 lab=v0}
C {lab_pin.sym} 500 3280 0 0 {name=l570 lab=c2}
C {lab_pin.sym} 540 3310 0 1 {name=l571 lab=vdd}
C {lab_pin.sym} 540 3280 0 1 {name=l572 lab=vdd}
C {pfet.sym} 520 3420 0 0 {name=N144 model=pmos_slvt nfin=4}
C {lab_pin.sym} 540 3390 0 1 {name=l573 lab=v0}
C {lab_pin.sym} 500 3420 0 0 {name=l574 lab=c3}
C {lab_pin.sym} 540 3450 0 1 {name=l575 lab=vdd}
C {lab_pin.sym} 540 3420 0 1 {name=l576 lab=vdd}
C {nfet.sym} 520 3560 0 0 {name=N145 model=nmos_slvt nfin=8}
C {lab_pin.sym} 540 3530 0 1 {name=l577 lab=v0}
C {lab_pin.sym} 500 3560 0 0 {name=l578 lab=c0}
C {lab_pin.sym} 540 3590 0 1 {name=l579 lab=v0_1}
C {lab_pin.sym} 540 3560 0 1 {name=l580 lab=vss}
C {nfet.sym} 520 3700 0 0 {name=N146 model=nmos_slvt nfin=8}
C {lab_pin.sym} 540 3670 0 1 {name=l581 lab=v0_1}
C {lab_pin.sym} 500 3700 0 0 {name=l582 lab=c1}
C {lab_pin.sym} 540 3730 0 1 {name=l583 lab=v0_2}
C {lab_pin.sym} 540 3700 0 1 {name=l584 lab=vss}
C {nfet.sym} 520 3840 0 0 {name=N147 model=nmos_slvt nfin=8}
C {lab_pin.sym} 540 3810 0 1 {name=l585 lab=v0_2}
C {lab_pin.sym} 500 3840 0 0 {name=l586 lab=c2}
C {lab_pin.sym} 540 3870 0 1 {name=l587 lab=v0_3}
C {lab_pin.sym} 540 3840 0 1 {name=l588 lab=vss}
C {nfet.sym} 520 3980 0 0 {name=N148 model=nmos_slvt nfin=8}
C {lab_pin.sym} 540 3950 0 1 {name=l589 lab=v0_3}
C {lab_pin.sym} 500 3980 0 0 {name=l590 lab=c3}
C {lab_pin.sym} 540 4010 0 1 {name=l591 lab=vss}
C {lab_pin.sym} 540 3980 0 1 {name=l592 lab=vss}
C {pfet.sym} 780 3000 0 0 {name=N149 model=pmos_slvt nfin=4}
C {lab_pin.sym} 800 2970 0 1 {name=l593 lab=v1}
C {lab_pin.sym} 760 3000 0 0 {name=l594 lab=c4}
C {lab_pin.sym} 800 3030 0 1 {name=l595 lab=vdd}
C {lab_pin.sym} 800 3000 0 1 {name=l596 lab=vdd}
C {pfet.sym} 780 3140 0 0 {name=N150 model=pmos_slvt nfin=4}
C {lab_pin.sym} 800 3110 0 1 {name=l597 lab=v1}
C {lab_pin.sym} 760 3140 0 0 {name=l598 lab=c5}
C {lab_pin.sym} 800 3170 0 1 {name=l599 lab=vdd}
C {lab_pin.sym} 800 3140 0 1 {name=l600 lab=vdd}
C {pfet.sym} 780 3280 0 0 {name=N151 model=pmos_slvt nfin=4}
C {lab_pin.sym} 800 3250 0 1 {name=l601 lab=v1}
C {lab_pin.sym} 760 3280 0 0 {name=l602 lab=c6}
C {lab_pin.sym} 800 3310 0 1 {name=l603 lab=vdd}
C {lab_pin.sym} 800 3280 0 1 {name=l604 lab=vdd}
C {pfet.sym} 780 3420 0 0 {name=N152 model=pmos_slvt nfin=4}
C {lab_pin.sym} 800 3390 0 1 {name=l605 lab=v1}
C {lab_pin.sym} 760 3420 0 0 {name=l606 lab=c7}
C {lab_pin.sym} 800 3450 0 1 {name=l607 lab=vdd}
C {lab_pin.sym} 800 3420 0 1 {name=l608 lab=vdd}
C {nfet.sym} 780 3560 0 0 {name=N153 model=nmos_slvt nfin=8}
C {lab_pin.sym} 800 3530 0 1 {name=l609 lab=v1}
C {lab_pin.sym} 760 3560 0 0 {name=l610 lab=c4}
C {lab_pin.sym} 800 3590 0 1 {name=l611 lab=v1_1}
C {lab_pin.sym} 800 3560 0 1 {name=l612 lab=vss}
C {nfet.sym} 780 3700 0 0 {name=N154 model=nmos_slvt nfin=8}
C {lab_pin.sym} 800 3670 0 1 {name=l613 lab=v1_1}
C {lab_pin.sym} 760 3700 0 0 {name=l614 lab=c5}
C {lab_pin.sym} 800 3730 0 1 {name=l615 lab=v1_2}
C {lab_pin.sym} 800 3700 0 1 {name=l616 lab=vss}
C {nfet.sym} 780 3840 0 0 {name=N155 model=nmos_slvt nfin=8}
C {lab_pin.sym} 800 3810 0 1 {name=l617 lab=v1_2}
C {lab_pin.sym} 760 3840 0 0 {name=l618 lab=c6}
C {lab_pin.sym} 800 3870 0 1 {name=l619 lab=v1_3}
C {lab_pin.sym} 800 3840 0 1 {name=l620 lab=vss}
C {nfet.sym} 780 3980 0 0 {name=N156 model=nmos_slvt nfin=8}
C {lab_pin.sym} 800 3950 0 1 {name=l621 lab=v1_3}
C {lab_pin.sym} 760 3980 0 0 {name=l622 lab=c7}
C {lab_pin.sym} 800 4010 0 1 {name=l623 lab=vss}
C {lab_pin.sym} 800 3980 0 1 {name=l624 lab=vss}
C {pfet.sym} 1040 3000 0 0 {name=N157 model=pmos_slvt nfin=12}
C {lab_pin.sym} 1060 2970 0 1 {name=l625 lab=qb_1}
C {lab_pin.sym} 1020 3000 0 0 {name=l626 lab=u0}
C {lab_pin.sym} 1060 3030 0 1 {name=l627 lab=vdd}
C {lab_pin.sym} 1060 3000 0 1 {name=l628 lab=vdd}
T {12 fins in the PMOS stack: drives the selector data gate} 980 2930 0 0 0.25 0.25 {}
C {pfet.sym} 1040 3140 0 0 {name=N158 model=pmos_slvt nfin=12}
C {lab_pin.sym} 1060 3110 0 1 {name=l629 lab=qb}
C {lab_pin.sym} 1020 3140 0 0 {name=l630 lab=u1}
C {lab_pin.sym} 1060 3170 0 1 {name=l631 lab=qb_1}
C {lab_pin.sym} 1060 3140 0 1 {name=l632 lab=vdd}
C {nfet.sym} 1040 3280 0 0 {name=N159 model=nmos_slvt nfin=6}
C {lab_pin.sym} 1060 3250 0 1 {name=l633 lab=qb}
C {lab_pin.sym} 1020 3280 0 0 {name=l634 lab=u0}
C {lab_pin.sym} 1060 3310 0 1 {name=l635 lab=vss}
C {lab_pin.sym} 1060 3280 0 1 {name=l636 lab=vss}
C {nfet.sym} 1040 3420 0 0 {name=N160 model=nmos_slvt nfin=6}
C {lab_pin.sym} 1060 3390 0 1 {name=l637 lab=qb}
C {lab_pin.sym} 1020 3420 0 0 {name=l638 lab=u1}
C {lab_pin.sym} 1060 3450 0 1 {name=l639 lab=vss}
C {lab_pin.sym} 1060 3420 0 1 {name=l640 lab=vss}
C {pfet.sym} 1300 3000 0 0 {name=N161 model=pmos_slvt nfin=12}
C {lab_pin.sym} 1320 2970 0 1 {name=l641 lab=q_1}
C {lab_pin.sym} 1280 3000 0 0 {name=l642 lab=v0}
C {lab_pin.sym} 1320 3030 0 1 {name=l643 lab=vdd}
C {lab_pin.sym} 1320 3000 0 1 {name=l644 lab=vdd}
C {pfet.sym} 1300 3140 0 0 {name=N162 model=pmos_slvt nfin=12}
C {lab_pin.sym} 1320 3110 0 1 {name=l645 lab=q}
C {lab_pin.sym} 1280 3140 0 0 {name=l646 lab=v1}
C {lab_pin.sym} 1320 3170 0 1 {name=l647 lab=q_1}
C {lab_pin.sym} 1320 3140 0 1 {name=l648 lab=vdd}
C {nfet.sym} 1300 3280 0 0 {name=N163 model=nmos_slvt nfin=6}
C {lab_pin.sym} 1320 3250 0 1 {name=l649 lab=q}
C {lab_pin.sym} 1280 3280 0 0 {name=l650 lab=v0}
C {lab_pin.sym} 1320 3310 0 1 {name=l651 lab=vss}
C {lab_pin.sym} 1320 3280 0 1 {name=l652 lab=vss}
C {nfet.sym} 1300 3420 0 0 {name=N164 model=nmos_slvt nfin=6}
C {lab_pin.sym} 1320 3390 0 1 {name=l653 lab=q}
C {lab_pin.sym} 1280 3420 0 0 {name=l654 lab=v1}
C {lab_pin.sym} 1320 3450 0 1 {name=l655 lab=vss}
C {lab_pin.sym} 1320 3420 0 1 {name=l656 lab=vss}
