v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_out: two emitter followers into 100 ohm across and 100 fF a side, on one shared collector} -260 -840 0 0 0.3 0.3 {}
T {The load's differential current leaves the sum of the follower currents unchanged, so vfc does not move
with the signal. Separate collector resistors moved each collector by the full load current.} -260 -800 0 0 0.2 0.2 {}
T {operating points at rest (no photocurrent), min < tt < max over ss_cold, tt, ff_hot, from the schematic:
signoff sim signoff/autia13.toml op --corner tt,ss_cold,ff_hot, commit 99bb1c6} -260 -740 0 0 0.2 0.2 {layer=8}

C {iopin.sym} 40 -600 0 1 {name=p6 lab=vcc}
N 40 -600 400 -600 {lab=vcc}
C {iopin.sym} 40 80 0 1 {name=p7 lab=gnd}

C {sg13g2_pr/rppd.sym} 400 -540 0 0 {name=RCC model=rppd body=gnd spiceprefix=X w=16u l=5.07u b=0 m=1}
T {86 ohm: carries the followers' 7.5 mA and tia's Q3 (1.7 mA); vfc sits
0.15 V above op, so each follower's Vce is its Vbe plus 0.15 V and Q3's is 0.8 V.
16 um wide so that each head has the contacts for 12.7 mA at ff_hot} 480 -580 0 0 0.2 0.2 {}
N 400 -600 400 -570 {lab=vcc}
N 400 -510 400 -480 {lab=vfc}
N 200 -480 400 -480 {lab=vfc}
N 400 -480 600 -480 {lab=vfc}
N 600 -480 760 -480 {lab=vfc}
C {iopin.sym} 760 -480 0 0 {name=p8 lab=vfc}
T {from tia's Q3} 780 -500 0 0 0.2 0.2 {}
N 400 -480 400 -450 {lab=vfc}
C {lab_wire.sym} 300 -480 0 0 {name=l9 lab=vfc}
T {1.62 < 1.71 < 1.78 V} 250 -470 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/cap_cmim.sym} 400 -420 0 0 {name=CFC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {0.6 pF holds vfc
at common-mode edges} 420 -380 0 0 0.2 0.2 {}
N 400 -390 400 -360 {lab=gnd}
C {lab_pin.sym} 400 -360 0 0 {name=l12 lab=gnd}

C {sg13g2_pr/npn13G2.sym} 180 -400 0 0 {name=QOP model=npn13G2 Nx=4 spiceprefix=X}
T {follower, 0.9 mA per emitter} -260 -420 0 0 0.2 0.2 {}
T {2.59 < 3.72 < 5.2 mA} -260 -400 0 0 0.2 0.2 {layer=8}
N 200 -480 200 -430 {lab=vfc}
N 40 -400 160 -400 {lab=op}
C {iopin.sym} 40 -400 0 1 {name=p1 lab=op}
T {1.43 < 1.56 < 1.66 V} 40 -390 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 200 -400 0 1 {name=l4 lab=gnd}
N 200 -370 200 -320 {lab=outp}
N 200 -320 200 -270 {lab=outp}
N 120 -320 200 -320 {lab=outp}
N 40 -320 120 -320 {lab=outp}
C {iopin.sym} 40 -320 0 1 {name=p3 lab=outp}
T {0.597 < 0.686 < 0.757 V} -100 -310 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/npn13G2.sym} 220 -240 0 1 {name=QSP model=npn13G2 Nx=9 spiceprefix=X}
T {sink: 1.5 times the pair's tail, 3.6 mA at tt,
well above the 1.5 mA the load takes} -260 -200 0 0 0.2 0.2 {}
T {2.6 < 3.73 < 5.21 mA} -260 -160 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 200 -240 0 0 {name=l16 lab=gnd}
N 200 -210 200 -170 {lab=esp}
C {lab_wire.sym} 200 -190 3 0 {name=l15 lab=esp}
T {0.0786 < 0.104 < 0.133 V} 210 -190 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 200 -140 0 0 {name=RESP model=rppd body=gnd spiceprefix=X w=18u l=1.66u b=0 m=1}
T {24 ohm: 1.5 times the pair's tail} -260 -120 0 0 0.2 0.2 {}
N 200 -110 200 -80 {lab=gnd}
C {lab_pin.sym} 200 -80 0 1 {name=l18 lab=gnd}

N 240 -240 400 -240 {lab=vtrk}
N 400 -240 560 -240 {lab=vtrk}
N 400 -240 400 0 {lab=vtrk}
N 40 0 400 0 {lab=vtrk}
C {iopin.sym} 40 0 0 1 {name=p5 lab=vtrk}
T {0.925 < 0.942 < 0.952 V} 50 10 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/npn13G2.sym} 620 -400 0 1 {name=QON model=npn13G2 Nx=4 spiceprefix=X}
T {follower, matched} 820 -420 0 0 0.2 0.2 {}
T {2.59 < 3.72 < 5.2 mA} 820 -400 0 0 0.2 0.2 {layer=8}
N 600 -480 600 -430 {lab=vfc}
N 640 -400 760 -400 {lab=on}
C {iopin.sym} 760 -400 0 0 {name=p2 lab=on}
T {1.43 < 1.56 < 1.66 V} 650 -390 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 600 -400 0 0 {name=l8 lab=gnd}
N 600 -370 600 -320 {lab=outn}
N 600 -320 600 -270 {lab=outn}
N 600 -320 680 -320 {lab=outn}
N 680 -320 760 -320 {lab=outn}
C {iopin.sym} 760 -320 0 0 {name=p4 lab=outn}
T {0.597 < 0.686 < 0.757 V} 820 -310 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/npn13G2.sym} 580 -240 0 0 {name=QSN model=npn13G2 Nx=9 spiceprefix=X}
T {sink, matched} 820 -200 0 0 0.2 0.2 {}
T {2.59 < 3.73 < 5.21 mA} 820 -180 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 600 -240 0 1 {name=l22 lab=gnd}
N 600 -210 600 -170 {lab=esn}
C {lab_wire.sym} 600 -190 3 0 {name=l21 lab=esn}
T {0.0786 < 0.104 < 0.133 V} 610 -190 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 600 -140 0 0 {name=RESN model=rppd body=gnd spiceprefix=X w=18u l=1.66u b=0 m=1}
T {24 ohm} 820 -120 0 0 0.2 0.2 {}
N 600 -110 600 -80 {lab=gnd}
C {lab_pin.sym} 600 -80 0 1 {name=l24 lab=gnd}
