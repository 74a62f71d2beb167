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
C {iopin.sym} -400 80 0 0 {name=p5 lab=vtrk}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 120 0 0 {name=p7 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=QOP model=npn13G2 Nx=4 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=vfc}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=op}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=gnd}
T {follower, 0.9 mA per emitter} 60 140 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 100 0 0 {name=QON model=npn13G2 Nx=4 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l5 lab=vfc}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=on}
C {lab_pin.sym} 520 130 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 520 100 0 1 {name=l8 lab=gnd}
T {follower, matched} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=RCC model=rppd body=gnd spiceprefix=X w=8u l=2.98u b=0 m=1}
C {lab_pin.sym} 1000 70 0 1 {name=l9 lab=vcc}
C {lab_pin.sym} 1000 130 0 1 {name=l10 lab=vfc}
T {97 ohm = (RL/2 + Rcm)/1.5: drops what the pair's load drops, so each follower's Vce is its Vbe} 1060 140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=CFC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l11 lab=vfc}
C {lab_pin.sym} 1500 130 0 1 {name=l12 lab=gnd}
T {0.6 pF holds the shared collector at common-mode edges} 1560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 360 0 0 {name=QSP model=npn13G2 Nx=9 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=outp}
C {lab_pin.sym} -20 360 0 0 {name=l14 lab=vtrk}
C {lab_pin.sym} 20 390 0 1 {name=l15 lab=esp}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=gnd}
T {sink: 1.5 times the pair's tail, 3.6 mA at tt, well above the 1.8 mA the load takes} 60 400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 360 0 0 {name=RESP model=rppd body=gnd spiceprefix=X w=18u l=1.66u b=0 m=1}
C {lab_pin.sym} 500 330 0 1 {name=l17 lab=esp}
C {lab_pin.sym} 500 390 0 1 {name=l18 lab=gnd}
T {24 ohm: 1.5 times the pair's tail} 560 400 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1000 360 0 0 {name=QSN model=npn13G2 Nx=9 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l19 lab=outn}
C {lab_pin.sym} 980 360 0 0 {name=l20 lab=vtrk}
C {lab_pin.sym} 1020 390 0 1 {name=l21 lab=esn}
C {lab_pin.sym} 1020 360 0 1 {name=l22 lab=gnd}
T {sink, matched} 1060 400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 360 0 0 {name=RESN model=rppd body=gnd spiceprefix=X w=18u l=1.66u b=0 m=1}
C {lab_pin.sym} 1500 330 0 1 {name=l23 lab=esn}
C {lab_pin.sym} 1500 390 0 1 {name=l24 lab=gnd}
T {24 ohm} 1560 400 0 0 0.15 0.15 {}
C {capa.sym} 0 620 0 0 {name=CWOUTP value=20f}
C {lab_pin.sym} 0 590 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 0 650 0 1 {name=l26 lab=gnd}
T {estimated wire load to the pad} 60 660 0 0 0.15 0.15 {}
C {capa.sym} 500 620 0 0 {name=CWOUTN value=20f}
C {lab_pin.sym} 500 590 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 500 650 0 1 {name=l28 lab=gnd}
T {estimated wire load to the pad} 560 660 0 0 0.15 0.15 {}
T {pa_out: two emitter followers into 100 ohm across and 100 fF a side, on one shared collector.} -400 -260 0 0 0.2 0.2 {}
T {The load's differential current leaves the sum of the follower currents unchanged, so vfc does not} -400 -240 0 0 0.2 0.2 {}
T {move with the signal; separate collector resistors moved each collector by the full load current.} -400 -220 0 0 0.2 0.2 {}
