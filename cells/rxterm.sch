v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Matches the 50 ohm line at DC; to VDD so the line idles high} 80 -100 0 0 0.2 0.2 {}
C {iopin.sym} -120 -140 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 40 0 1 {name=p2 lab=vss}
C {iopin.sym} 200 -20 0 0 {name=p3 lab=pad}
C {res.sym} 40 -80 0 0 {name=R1 value=50}
N -120 -140 40 -140 {lab=vdd}
N 40 -140 40 -110 {lab=vdd}
N 40 -50 40 -20 {lab=pad}
N 40 -20 200 -20 {lab=pad}
