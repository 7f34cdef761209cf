v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -160 -120 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 -80 0 1 {name=p3 lab=ibias}
C {iopin.sym} -160 140 0 1 {name=p2 lab=vss}
C {iopin.sym} 420 -80 0 0 {name=p4 lab=vcm}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt nfin=4}
C {res.sym} 160 -80 1 0 {name=R1 value=1k}
C {cap.sym} 320 0 0 0 {name=C1 value=10p}
N -160 -80 20 -80 {lab=ibias}
N 20 -80 20 -30 {lab=ibias}
N 20 -80 130 -80 {lab=ibias}
N -40 -50 -40 0 {lab=ibias}
N -40 -50 20 -50 {lab=ibias}
N -40 0 -20 0 {lab=ibias}
N 190 -80 420 -80 {lab=vcm}
N 320 -80 320 -30 {lab=vcm}
N 20 0 60 0 {lab=vss}
N 60 0 60 140 {lab=vss}
N 20 30 20 140 {lab=vss}
N -160 140 320 140 {lab=vss}
N 320 30 320 140 {lab=vss}
T {4 fins at 50 uA: vcm near 0.42 V
at tt for the clock buffers' and
the selector's clock gates} 80 20 0 0 0.2 0.2 {}
T {1 kohm filter keeps clock kickback
on vcm off the diode node} 100 -140 0 0 0.2 0.2 {}
T {10 pF: 2.5 ohm at 12.5 GHz against
the bias resistors' kickback; vcm
feeds only gate bias resistors,
so it carries no DC} 380 -20 0 0 0.2 0.2 {}
C {iopin.sym} 580 320 0 0 {name=p5 lab=vlatch}
C {pfet.sym} 0 260 2 1 {name=N2 model=pmos_lvt nfin=4}
C {pfet.sym} 200 260 2 1 {name=N3 model=pmos_lvt nfin=4}
C {nfet.sym} 0 400 0 0 {name=N4 model=nmos_lvt nfin=4}
C {nfet.sym} 200 400 0 0 {name=N5 model=nmos_rvt nfin=8}
C {res.sym} 340 320 1 0 {name=R2 value=1k}
C {cap.sym} 480 400 0 0 {name=C2 value=10p}
T {N4 mirrors N1, so the bench current
also flows in the N2 and N3 mirror} -260 420 0 0 0.2 0.2 {}
T {8 fins RVT at 50 uA, 6.25 uA a fin: cmllatch's
0.4 mA (0.42 V on 1 kohm at tt) over its 64 clock
fins when the clock crosses, and cmlmaster's 1.6 mA
over 256, so vlatch tracks the clock FETs' RVT
threshold, not the LVT one} 250 500 0 0 0.2 0.2 {}
T {vlatch biases the latches' clock gates;
the clock buffers and the selector keep vcm} 360 240 0 0 0.2 0.2 {}
N 20 200 20 230 {lab=vdd}
N 20 200 60 200 {lab=vdd}
N 60 200 220 200 {lab=vdd}
N 220 200 260 200 {lab=vdd}
N 220 200 220 230 {lab=vdd}
N 20 260 60 260 {lab=vdd}
N 60 260 60 200 {lab=vdd}
N 220 260 260 260 {lab=vdd}
N 260 260 260 200 {lab=vdd}
N 20 290 20 320 {lab=pm}
N 20 320 20 370 {lab=pm}
N -20 260 -40 260 {lab=pm}
N -40 260 -40 320 {lab=pm}
N -40 320 20 320 {lab=pm}
N 180 260 120 260 {lab=pm}
N 120 260 120 320 {lab=pm}
N 20 320 120 320 {lab=pm}
N -40 400 -20 400 {lab=ibias}
N 220 290 220 320 {lab=rep}
N 220 320 220 370 {lab=rep}
N 180 400 160 400 {lab=rep}
N 160 400 160 320 {lab=rep}
N 160 320 220 320 {lab=rep}
N 220 320 310 320 {lab=rep}
N 370 320 480 320 {lab=vlatch}
N 480 320 480 370 {lab=vlatch}
N 480 320 580 320 {lab=vlatch}
N 20 430 20 480 {lab=vss}
N 20 400 60 400 {lab=vss}
N 60 400 60 480 {lab=vss}
N 220 430 220 480 {lab=vss}
N 220 400 260 400 {lab=vss}
N 260 400 260 480 {lab=vss}
N 480 430 480 480 {lab=vss}
N 20 480 60 480 {lab=vss}
N 60 480 220 480 {lab=vss}
N 220 480 260 480 {lab=vss}
N 260 480 480 480 {lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -40 400 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 480 0 0 {name=l3 lab=vss}
C {lab_wire.sym} 20 340 0 0 {name=l4 lab=pm}
C {lab_wire.sym} 220 340 0 0 {name=l5 lab=rep}
