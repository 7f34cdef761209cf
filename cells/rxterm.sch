v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Matches the 50 ohm line at DC; to VDD so the line idles high} 60 -120 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=pad}
C {res.sym} 40 -80 0 0 {name=R1 value=50}
C {lab_pin.sym} 40 -110 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 40 -50 0 0 {name=l2 lab=pad}
