v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clocked-inverter latch, transparent while ck is high} -240 -360 0 0 0.3 0.3 {}
C {iopin.sym} -240 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 -260 0 1 {name=p2 lab=vss}
C {iopin.sym} -240 0 0 1 {name=p3 lab=d}
C {iopin.sym} -120 -300 0 1 {name=p4 lab=ck}
C {iopin.sym} -120 -260 0 1 {name=p5 lab=ckb}
C {iopin.sym} 820 0 0 0 {name=p6 lab=q}

C {pfet.sym} 0 -140 2 1 {name=Nip model=pmos_lvt nfin=2}
C {pfet.sym} 0 -60 2 1 {name=Nipc model=pmos_lvt nfin=2}
C {nfet.sym} 0 60 0 0 {name=Ninc model=nmos_lvt nfin=2}
C {nfet.sym} 0 140 0 0 {name=Nin model=nmos_lvt nfin=2}
T {2 fins forward for the 80 ps bit} 40 180 0 0 0.2 0.2 {}
N 20 -190 20 -170 {lab=vdd}
C {lab_pin.sym} 20 -190 0 0 {name=l1 lab=vdd}
N 20 -170 20 -140 {lab=vdd}
N 20 -110 20 -90 {lab=pi}
N 20 -60 120 -60 {lab=vdd}
C {lab_pin.sym} 120 -60 0 1 {name=l2 lab=vdd}
N 20 -30 20 0 {lab=x}
N 20 0 20 30 {lab=x}
N 20 60 120 60 {lab=vss}
C {lab_pin.sym} 120 60 0 1 {name=l3 lab=vss}
N 20 90 20 110 {lab=ni}
N 20 140 20 170 {lab=vss}
N 20 170 20 190 {lab=vss}
C {lab_pin.sym} 20 190 0 0 {name=l4 lab=vss}
N -240 0 -160 0 {lab=d}
N -160 -140 -160 0 {lab=d}
N -160 0 -160 140 {lab=d}
N -160 -140 -20 -140 {lab=d}
N -160 140 -20 140 {lab=d}
N -60 -60 -20 -60 {lab=ckb}
C {lab_pin.sym} -60 -60 0 0 {name=l5 lab=ckb}
N -60 60 -20 60 {lab=ck}
C {lab_pin.sym} -60 60 0 0 {name=l6 lab=ck}
N 20 0 320 0 {lab=x}

C {pfet.sym} 300 -140 2 1 {name=Nfp model=pmos_lvt nfin=1}
C {pfet.sym} 300 -60 2 1 {name=Nfpc model=pmos_lvt nfin=1}
C {nfet.sym} 300 60 0 0 {name=Nfnc model=nmos_lvt nfin=1}
C {nfet.sym} 300 140 0 0 {name=Nfn model=nmos_lvt nfin=1}
T {1 fin feedback only keeps the state} 340 175 0 0 0.2 0.2 {}
N 320 -190 320 -170 {lab=vdd}
C {lab_pin.sym} 320 -190 0 0 {name=l7 lab=vdd}
N 320 -170 320 -140 {lab=vdd}
N 320 -110 320 -90 {lab=pf}
N 320 -60 420 -60 {lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l8 lab=vdd}
N 320 -30 320 0 {lab=x}
N 320 0 320 30 {lab=x}
N 320 60 420 60 {lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l9 lab=vss}
N 320 90 320 110 {lab=nf}
N 320 140 320 170 {lab=vss}
N 320 170 320 190 {lab=vss}
C {lab_pin.sym} 320 190 0 0 {name=l10 lab=vss}
N 240 -60 280 -60 {lab=ck}
C {lab_pin.sym} 240 -60 0 0 {name=l11 lab=ck}
N 240 60 280 60 {lab=ckb}
C {lab_pin.sym} 240 60 0 0 {name=l12 lab=ckb}
N 240 -140 280 -140 {lab=q}
N 240 -240 240 -140 {lab=q}
N 240 -240 740 -240 {lab=q}
N 740 -240 740 0 {lab=q}
N 240 140 280 140 {lab=q}
N 240 140 240 240 {lab=q}
N 240 240 740 240 {lab=q}
N 740 0 740 240 {lab=q}
N 320 0 500 0 {lab=x}

C {pfet.sym} 560 -60 2 1 {name=Nop model=pmos_lvt nfin=2}
C {nfet.sym} 560 60 0 0 {name=Non model=nmos_lvt nfin=2}
T {2 fins forward for the 80 ps bit;
in the word latch they drive an
INVx1 load and the wire} 500 -200 0 0 0.2 0.2 {}
N 580 -110 580 -90 {lab=vdd}
C {lab_pin.sym} 580 -110 0 0 {name=l13 lab=vdd}
N 580 -90 580 -60 {lab=vdd}
N 580 -30 580 0 {lab=q}
N 580 0 580 30 {lab=q}
N 580 60 580 90 {lab=vss}
N 580 90 580 110 {lab=vss}
C {lab_pin.sym} 580 110 0 0 {name=l14 lab=vss}
N 500 -60 540 -60 {lab=x}
N 500 -60 500 0 {lab=x}
N 500 0 500 60 {lab=x}
N 500 60 540 60 {lab=x}
N 580 0 740 0 {lab=q}
N 740 0 820 0 {lab=q}
