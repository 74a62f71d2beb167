v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=op}
C {iopin.sym} -400 20 0 0 {name=p2 lab=on}
C {iopin.sym} -400 40 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 60 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 100 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=QOP model=npn13G2 Nx=4 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=cop}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=op}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=gnd}
T {follower, 1 mA per emitter} 60 140 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 100 0 0 {name=QON model=npn13G2 Nx=4 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l5 lab=con}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=on}
C {lab_pin.sym} 520 130 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 520 100 0 1 {name=l8 lab=gnd}
T {follower, matched} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RCP model=rppd body=gnd spiceprefix=X w=8u l=2.81u b=0 m=1}
C {lab_pin.sym} 1000 70 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 1000 130 0 1 {name=l10 lab=cop}
T {100 ohm collector drop (0.4 V at tt) keeps Vce <= 1.4 V at ff_hot} 1060 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=RCN model=rppd body=gnd spiceprefix=X w=8u l=2.81u b=0 m=1}
C {lab_pin.sym} 1500 70 0 1 {name=l11 lab=vcc}
C {lab_pin.sym} 1500 130 0 1 {name=l12 lab=con}
T {100 ohm collector drop} 1560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 360 0 0 {name=RSP model=rppd body=gnd spiceprefix=X w=8u l=7.43u b=0 m=1}
C {lab_pin.sym} 0 330 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 0 390 0 1 {name=l14 lab=gnd}
T {250 ohm sink: 4 mA at 1.0 V} 60 400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 360 0 0 {name=RSN model=rppd body=gnd spiceprefix=X w=8u l=7.43u b=0 m=1}
C {lab_pin.sym} 500 330 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 500 390 0 1 {name=l16 lab=gnd}
T {250 ohm sink} 560 400 0 0 0.15 0.15 {}
C {capa.sym} 1000 360 0 0 {name=CWOUTP value=20f}
C {lab_pin.sym} 1000 330 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1000 390 0 1 {name=l18 lab=gnd}
T {estimated wire load to the pad} 1060 400 0 0 0.15 0.15 {}
C {capa.sym} 1500 360 0 0 {name=CWOUTN value=20f}
C {lab_pin.sym} 1500 330 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 1500 390 0 1 {name=l20 lab=gnd}
T {estimated wire load to the pad} 1560 400 0 0 0.15 0.15 {}
T {pa_out: two emitter followers into 100 ohm across and 100 fF a side. The output common mode sits} -400 -260 0 0 0.2 0.2 {}
T {at vcc - D_pair - Vbe ~ 1.0 V at every corner, so a resistor sink gives ~4 mA everywhere with} -400 -240 0 0 0.2 0.2 {}
T {no MOS drain capacitance on the output; 4 mA covers the +-1.8 mA the load takes at full swing.} -400 -220 0 0 0.2 0.2 {}
