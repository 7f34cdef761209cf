v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Three pre-driver inverters and the output inverter, pad in phase with a} -120 -600 0 0 0.3 0.3 {}
T {Pre-drivers taper about 4 and are PMOS-heavy so that the pad falls as fast as it rises} -40 -540 0 0 0.25 0.25 {}
T {Stage 1, 10 fins} -40 -480 0 0 0.25 0.25 {}
T {Stage 2, 38 fins
3.8 times stage 1} 200 -480 0 0 0.25 0.25 {}
T {Stage 3, 148 fins
3.9 times stage 2} 440 -480 0 0 0.25 0.25 {}
T {Output, 510 fins, 3.4 times stage 3
Ron 22 to 24 ohm near the rails and
37 ohm at half supply (tt, 25 C, 0.7 V)} 680 -500 0 0 0.25 0.25 {}
T {25 ohm plus Ron makes the
50 ohm source, 47 to 49 ohm
near the rails at tt} 790 -140 0 0 0.25 0.25 {}
C {iopin.sym} -120 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 -60 0 1 {name=p2 lab=vss}
C {iopin.sym} -120 -230 0 1 {name=p3 lab=a}
C {iopin.sym} 940 -170 0 0 {name=p4 lab=pad}
C {pfet.sym} 0 -300 2 1 {name=N1p model=pmos_slvt nfin=6}
C {nfet.sym} 0 -160 0 0 {name=N1n model=nmos_slvt nfin=4}
C {pfet.sym} 240 -300 2 1 {name=N3p model=pmos_slvt nfin=20}
C {nfet.sym} 240 -160 0 0 {name=N3n model=nmos_slvt nfin=18}
C {pfet.sym} 480 -300 2 1 {name=N5p model=pmos_slvt nfin=88}
C {nfet.sym} 480 -160 0 0 {name=N5n model=nmos_slvt nfin=60}
C {pfet.sym} 720 -300 2 1 {name=N7p model=pmos_slvt nfin=280}
C {nfet.sym} 720 -160 0 0 {name=N7n model=nmos_slvt nfin=230}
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
N 20 -270 20 -230 {lab=#net1}
N 20 -230 20 -190 {lab=#net1}
N 20 -160 20 -130 {lab=vss}
N 20 -130 20 -60 {lab=vss}
N 20 -230 200 -230 {lab=#net1}
N 200 -300 200 -230 {lab=#net1}
N 200 -230 200 -160 {lab=#net1}
N 200 -300 220 -300 {lab=#net1}
N 200 -160 220 -160 {lab=#net1}
N 260 -400 260 -330 {lab=vdd}
N 260 -330 260 -300 {lab=vdd}
N 260 -270 260 -230 {lab=#net2}
N 260 -230 260 -190 {lab=#net2}
N 260 -160 260 -130 {lab=vss}
N 260 -130 260 -60 {lab=vss}
N 260 -230 440 -230 {lab=#net2}
N 440 -300 440 -230 {lab=#net2}
N 440 -230 440 -160 {lab=#net2}
N 440 -300 460 -300 {lab=#net2}
N 440 -160 460 -160 {lab=#net2}
N 500 -400 500 -330 {lab=vdd}
N 500 -330 500 -300 {lab=vdd}
N 500 -270 500 -230 {lab=#net3}
N 500 -230 500 -190 {lab=#net3}
N 500 -160 500 -130 {lab=vss}
N 500 -130 500 -60 {lab=vss}
N 500 -230 680 -230 {lab=#net3}
N 680 -300 680 -230 {lab=#net3}
N 680 -230 680 -160 {lab=#net3}
N 680 -300 700 -300 {lab=#net3}
N 680 -160 700 -160 {lab=#net3}
N 740 -400 740 -330 {lab=vdd}
N 740 -330 740 -300 {lab=vdd}
N 740 -270 740 -230 {lab=#net4}
N 740 -230 740 -190 {lab=#net4}
N 740 -160 740 -130 {lab=vss}
N 740 -130 740 -60 {lab=vss}
N 740 -230 860 -230 {lab=#net4}
N 860 -170 940 -170 {lab=pad}
