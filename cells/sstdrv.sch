v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=a}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=pad}
T {Three pre-driver inverters and the output inverter: pad follows a} -60 -520 0 0 0.25 0.25 {}
C {pfet.sym} 0 -400 0 0 {name=N1p model=pmos_slvt nfin=6}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=p1}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {Pre-driver, taper about 4; PMOS-heavy so that the pad falls as fast as it rises} -60 -470 0 0 0.25 0.25 {}
C {nfet.sym} 0 -260 0 0 {name=N1n model=nmos_slvt nfin=4}
C {lab_pin.sym} 20 -290 0 1 {name=l5 lab=p1}
C {lab_pin.sym} -20 -260 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=vss}
C {pfet.sym} 260 -400 0 0 {name=N3p model=pmos_slvt nfin=20}
C {lab_pin.sym} 280 -430 0 1 {name=l9 lab=p2}
C {lab_pin.sym} 240 -400 0 0 {name=l10 lab=p1}
C {lab_pin.sym} 280 -370 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 280 -400 0 1 {name=l12 lab=vdd}
C {nfet.sym} 260 -260 0 0 {name=N3n model=nmos_slvt nfin=18}
C {lab_pin.sym} 280 -290 0 1 {name=l13 lab=p2}
C {lab_pin.sym} 240 -260 0 0 {name=l14 lab=p1}
C {lab_pin.sym} 280 -230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 280 -260 0 1 {name=l16 lab=vss}
C {pfet.sym} 520 -400 0 0 {name=N5p model=pmos_slvt nfin=88}
C {lab_pin.sym} 540 -430 0 1 {name=l17 lab=p3}
C {lab_pin.sym} 500 -400 0 0 {name=l18 lab=p2}
C {lab_pin.sym} 540 -370 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 540 -400 0 1 {name=l20 lab=vdd}
C {nfet.sym} 520 -260 0 0 {name=N5n model=nmos_slvt nfin=60}
C {lab_pin.sym} 540 -290 0 1 {name=l21 lab=p3}
C {lab_pin.sym} 500 -260 0 0 {name=l22 lab=p2}
C {lab_pin.sym} 540 -230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 -260 0 1 {name=l24 lab=vss}
C {pfet.sym} 780 -400 0 0 {name=N7p model=pmos_slvt nfin=280}
C {lab_pin.sym} 800 -430 0 1 {name=l25 lab=drv}
C {lab_pin.sym} 760 -400 0 0 {name=l26 lab=p3}
C {lab_pin.sym} 800 -370 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 800 -400 0 1 {name=l28 lab=vdd}
T {Ron about 25 ohm: 50 ohm with the resistor at typical} 720 -470 0 0 0.25 0.25 {}
C {nfet.sym} 780 -260 0 0 {name=N7n model=nmos_slvt nfin=230}
C {lab_pin.sym} 800 -290 0 1 {name=l29 lab=drv}
C {lab_pin.sym} 760 -260 0 0 {name=l30 lab=p3}
C {lab_pin.sym} 800 -230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 800 -260 0 1 {name=l32 lab=vss}
C {res.sym} 1040 -400 0 0 {name=R1 value=25}
C {lab_pin.sym} 1040 -430 0 1 {name=l33 lab=drv}
C {lab_pin.sym} 1040 -370 0 1 {name=l34 lab=pad}
T {25 ohm plus Ron makes the 50 ohm source} 980 -470 0 0 0.25 0.25 {}
