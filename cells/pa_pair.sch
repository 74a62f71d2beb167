v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_pair: single-to-differential emitter-coupled pair, gain (op - on)/col = RL/(Re + re) ~ 1.45} -220 -840 0 0 0.3 0.3 {}
T {One tail feeds both degeneration resistors, so its noise is common mode and leaves op - on alone. The tail is
an HBT on the tracking line, so the load drop tracks the vcc - col level. When the pair switches fully, the off
side's emitter falls by Ic Re and its collector rises by Ic RL, which bounds QA's Vce in a step of the average.} -220 -800 0 0 0.2 0.2 {}
T {operating points at rest (no photocurrent), min < tt < max over ss_cold, tt, ff_hot, extracted layout:
signoff sim signoff/autia13.toml op --corner tt,ss_cold,ff_hot, commit 99bb1c6} -220 -720 0 0 0.2 0.2 {layer=8}

C {iopin.sym} 80 -600 0 1 {name=p6 lab=vcc}
N 80 -600 400 -600 {lab=vcc}
C {iopin.sym} 80 120 0 1 {name=p7 lab=gnd}

C {sg13g2_pr/rppd.sym} 400 -540 0 0 {name=RCM model=rppd body=gnd spiceprefix=X w=20u l=9.23u b=0 m=1}
T {123 ohm common load: sets op and on
so that QA rests at 0.7 V of Vce, which leaves
room for a light-on step that carries full
modulation; gain unchanged} 480 -600 0 0 0.2 0.2 {}
N 400 -600 400 -570 {lab=vcc}
N 400 -510 400 -480 {lab=vl}
N 200 -480 400 -480 {lab=vl}
N 400 -480 600 -480 {lab=vl}
C {lab_wire.sym} 300 -480 0 0 {name=l31 lab=vl}
T {1.84 < 1.89 < 1.91 V} 250 -470 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 200 -420 0 0 {name=RLA model=rppd body=gnd spiceprefix=X w=8u l=3.77u b=0 m=1}
T {RL 131 ohm from vl, the gain's load} -220 -440 0 0 0.2 0.2 {}
N 200 -480 200 -450 {lab=vl}
N 200 -390 200 -350 {lab=on}
N 200 -350 200 -310 {lab=on}
N 80 -350 200 -350 {lab=on}
C {iopin.sym} 80 -350 0 1 {name=p4 lab=on}
T {1.43 < 1.56 < 1.66 V} 40 -338 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/npn13G2.sym} 180 -280 0 0 {name=QA model=npn13G2 Nx=2 spiceprefix=X}
T {col side, 1.2 mA per emitter} -220 -300 0 0 0.2 0.2 {}
T {1.73 < 2.49 < 3.48 mA} -220 -280 0 0 0.2 0.2 {layer=8}
N 80 -280 160 -280 {lab=col}
C {iopin.sym} 80 -280 0 1 {name=p1 lab=col}
T {1.68 < 1.75 < 1.81 V} 40 -268 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 200 -280 0 1 {name=l4 lab=gnd}
N 200 -250 200 -200 {lab=ea}
C {lab_wire.sym} 200 -225 3 0 {name=l3 lab=ea}
T {0.828 < 0.862 < 0.888 V} 210 -235 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 200 -170 0 0 {name=REA model=rppd body=gnd spiceprefix=X w=8u l=1.68u b=0 m=1}
T {Re 63 ohm: with re it sets the gain and
a linear range of 2 Ic (Re + re), ~0.37 V at tt} -220 -180 0 0 0.2 0.2 {}
N 200 -140 200 -110 {lab=t}
N 200 -110 400 -110 {lab=t}
N 400 -110 600 -110 {lab=t}
C {lab_wire.sym} 300 -110 0 0 {name=l13 lab=t}
T {0.626 < 0.705 < 0.77 V} 250 -100 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/npn13G2.sym} 380 -60 0 0 {name=QT model=npn13G2 Nx=12 spiceprefix=X}
T {tail: 12 units of vtrk, 5 mA at tt} 700 -90 0 0 0.2 0.2 {}
T {3.46 < 4.98 < 6.96 mA} 700 -70 0 0 0.2 0.2 {layer=8}
N 400 -110 400 -90 {lab=t}
C {lab_pin.sym} 400 -60 0 1 {name=l14 lab=gnd}
N 400 -30 400 -10 {lab=et}
C {lab_wire.sym} 400 -20 3 0 {name=l15 lab=et}
T {0.0786 < 0.104 < 0.133 V} 410 -25 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 400 20 0 0 {name=RET model=rppd body=gnd spiceprefix=X w=24u l=1.66u b=0 m=1}
T {20.8 ohm = 250/12} 700 10 0 0 0.2 0.2 {}
N 400 50 400 80 {lab=gnd}
C {lab_pin.sym} 400 80 0 1 {name=l16 lab=gnd}

N 80 -60 360 -60 {lab=vtrk}
C {iopin.sym} 80 -60 0 1 {name=p5 lab=vtrk}
T {0.925 < 0.942 < 0.952 V} 90 -50 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 600 -420 0 0 {name=RLB model=rppd body=gnd spiceprefix=X w=8u l=3.77u b=0 m=1}
T {RL, matched} 820 -440 0 0 0.2 0.2 {}
N 600 -480 600 -450 {lab=vl}
N 600 -390 600 -350 {lab=op}
N 600 -350 600 -310 {lab=op}
N 600 -350 720 -350 {lab=op}
C {iopin.sym} 720 -350 0 0 {name=p3 lab=op}
T {1.43 < 1.56 < 1.66 V} 610 -340 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/npn13G2.sym} 620 -280 0 1 {name=QB model=npn13G2 Nx=2 spiceprefix=X}
T {reference side, matched to QA} 820 -300 0 0 0.2 0.2 {}
T {1.73 < 2.49 < 3.48 mA} 820 -280 0 0 0.2 0.2 {layer=8}
N 640 -280 720 -280 {lab=colref}
C {iopin.sym} 720 -280 0 0 {name=p2 lab=colref}
T {1.68 < 1.75 < 1.81 V} 650 -270 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 600 -280 0 0 {name=l8 lab=gnd}
N 600 -250 600 -200 {lab=eb}
C {lab_wire.sym} 600 -225 3 0 {name=l7 lab=eb}
T {0.828 < 0.862 < 0.888 V} 610 -235 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 600 -170 0 0 {name=REB model=rppd body=gnd spiceprefix=X w=8u l=1.68u b=0 m=1}
T {Re, matched} 820 -180 0 0 0.2 0.2 {}
N 600 -140 600 -110 {lab=t}
