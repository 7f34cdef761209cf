v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=a}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=ab}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=y}
T {Two tail-less mirror stages with swapped inputs, a second mirror stage between them, two inverters} -60 -560 0 0 0.25 0.25 {}
C {pfet.sym} 0 -400 0 0 {name=N3 model=pmos_slvt nfin=8}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=m1}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=m1}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {8 fins: mirror level near mid-rail; o1 and o2 share it, so it cancels in the next stage} -60 -470 0 0 0.25 0.25 {}
C {nfet.sym} 0 -260 0 0 {name=N1 model=nmos_slvt nfin=4}
C {lab_pin.sym} 20 -290 0 1 {name=l5 lab=m1}
C {lab_pin.sym} -20 -260 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -260 0 1 {name=l8 lab=vss}
T {4 fins SLVT: about 100 uA a side at the CML common mode} -60 -330 0 0 0.25 0.25 {}
C {pfet.sym} 0 -120 0 0 {name=N4 model=pmos_slvt nfin=8}
C {lab_pin.sym} 20 -150 0 1 {name=l9 lab=o1}
C {lab_pin.sym} -20 -120 0 0 {name=l10 lab=m1}
C {lab_pin.sym} 20 -90 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l12 lab=vdd}
C {nfet.sym} 0 20 0 0 {name=N2 model=nmos_slvt nfin=4}
C {lab_pin.sym} 20 -10 0 1 {name=l13 lab=o1}
C {lab_pin.sym} -20 20 0 0 {name=l14 lab=ab}
C {lab_pin.sym} 20 50 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 20 0 1 {name=l16 lab=vss}
C {pfet.sym} 260 -400 0 0 {name=N7 model=pmos_slvt nfin=8}
C {lab_pin.sym} 280 -430 0 1 {name=l17 lab=m2}
C {lab_pin.sym} 240 -400 0 0 {name=l18 lab=m2}
C {lab_pin.sym} 280 -370 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 280 -400 0 1 {name=l20 lab=vdd}
C {nfet.sym} 260 -260 0 0 {name=N5 model=nmos_slvt nfin=4}
C {lab_pin.sym} 280 -290 0 1 {name=l21 lab=m2}
C {lab_pin.sym} 240 -260 0 0 {name=l22 lab=ab}
C {lab_pin.sym} 280 -230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 280 -260 0 1 {name=l24 lab=vss}
C {pfet.sym} 260 -120 0 0 {name=N8 model=pmos_slvt nfin=8}
C {lab_pin.sym} 280 -150 0 1 {name=l25 lab=o2}
C {lab_pin.sym} 240 -120 0 0 {name=l26 lab=m2}
C {lab_pin.sym} 280 -90 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 280 -120 0 1 {name=l28 lab=vdd}
C {nfet.sym} 260 20 0 0 {name=N6 model=nmos_slvt nfin=4}
C {lab_pin.sym} 280 -10 0 1 {name=l29 lab=o2}
C {lab_pin.sym} 240 20 0 0 {name=l30 lab=a}
C {lab_pin.sym} 280 50 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 280 20 0 1 {name=l32 lab=vss}
C {pfet.sym} 520 -400 0 0 {name=N11 model=pmos_slvt nfin=8}
C {lab_pin.sym} 540 -430 0 1 {name=l33 lab=m3}
C {lab_pin.sym} 500 -400 0 0 {name=l34 lab=m3}
C {lab_pin.sym} 540 -370 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 540 -400 0 1 {name=l36 lab=vdd}
T {Second stage compares o1 with o2, so the input common mode drops out} 460 -470 0 0 0.25 0.25 {}
C {nfet.sym} 520 -260 0 0 {name=N9 model=nmos_slvt nfin=4}
C {lab_pin.sym} 540 -290 0 1 {name=l37 lab=m3}
C {lab_pin.sym} 500 -260 0 0 {name=l38 lab=o1}
C {lab_pin.sym} 540 -230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 540 -260 0 1 {name=l40 lab=vss}
C {pfet.sym} 520 -120 0 0 {name=N12 model=pmos_slvt nfin=8}
C {lab_pin.sym} 540 -150 0 1 {name=l41 lab=q}
C {lab_pin.sym} 500 -120 0 0 {name=l42 lab=m3}
C {lab_pin.sym} 540 -90 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 540 -120 0 1 {name=l44 lab=vdd}
C {nfet.sym} 520 20 0 0 {name=N10 model=nmos_slvt nfin=4}
C {lab_pin.sym} 540 -10 0 1 {name=l45 lab=q}
C {lab_pin.sym} 500 20 0 0 {name=l46 lab=o2}
C {lab_pin.sym} 540 50 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 540 20 0 1 {name=l48 lab=vss}
C {pfet.sym} 780 -400 0 0 {name=N13p model=pmos_slvt nfin=4}
C {lab_pin.sym} 800 -430 0 1 {name=l49 lab=n}
C {lab_pin.sym} 760 -400 0 0 {name=l50 lab=q}
C {lab_pin.sym} 800 -370 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 800 -400 0 1 {name=l52 lab=vdd}
T {Restores full swing} 720 -470 0 0 0.25 0.25 {}
C {nfet.sym} 780 -260 0 0 {name=N13n model=nmos_slvt nfin=4}
C {lab_pin.sym} 800 -290 0 1 {name=l53 lab=n}
C {lab_pin.sym} 760 -260 0 0 {name=l54 lab=q}
C {lab_pin.sym} 800 -230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 800 -260 0 1 {name=l56 lab=vss}
C {pfet.sym} 780 -120 0 0 {name=N15p model=pmos_slvt nfin=8}
C {lab_pin.sym} 800 -150 0 1 {name=l57 lab=y}
C {lab_pin.sym} 760 -120 0 0 {name=l58 lab=n}
C {lab_pin.sym} 800 -90 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 800 -120 0 1 {name=l60 lab=vdd}
T {8 fins: drives the pre-driver or demux8} 720 -190 0 0 0.25 0.25 {}
C {nfet.sym} 780 20 0 0 {name=N15n model=nmos_slvt nfin=8}
C {lab_pin.sym} 800 -10 0 1 {name=l61 lab=y}
C {lab_pin.sym} 760 20 0 0 {name=l62 lab=n}
C {lab_pin.sym} 800 50 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 800 20 0 1 {name=l64 lab=vss}
