v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_ref: quarter-scale replica of tia (same densities, no input, Mg off)} -600 -820 0 0 0.3 0.3 {}
T {colr, filtered, is the post-amp's reference colref. The tracking generator makes vtrk, an HBT base line
(0.4 mA per emitter, 0.1 V of emitter degeneration) whose current follows vcc - col level:
I_t = (vcc - V_t)/Rt, V_t = Vbe(QTA) + Vbe(QTB) + 0.1 V ~ col level} -600 -780 0 0 0.2 0.2 {}
T {operating points at rest (no photocurrent), min < tt < max over ss_cold, tt, ff_hot, from the schematic:
signoff sim signoff/autia13.toml op --corner tt,ss_cold,ff_hot, commit 99bb1c6} -600 -700 0 0 0.2 0.2 {layer=8}

C {iopin.sym} -280 -600 0 1 {name=p5 lab=vcc}
N -280 -600 -160 -600 {lab=vcc}
N -160 -600 40 -600 {lab=vcc}
N 40 -600 200 -600 {lab=vcc}
N 200 -600 880 -600 {lab=vcc}
N 880 -600 1400 -600 {lab=vcc}
C {iopin.sym} -280 60 0 1 {name=p6 lab=gnd}

C {sg13g2_pr/sg13_hv_pmos.sym} -140 -520 0 1 {name=MP1R model=sg13_hv_pmos w=5u l=0.5u ng=1 m=1 spiceprefix=X}
T {PMOS diode, as in tia} -420 -560 0 0 0.2 0.2 {}
T {0.0519 < 0.0804 < 0.121 mA} -420 -530 0 0 0.2 0.2 {layer=8}
N -160 -600 -160 -550 {lab=vcc}
C {lab_pin.sym} -160 -520 0 0 {name=l20 lab=vcc}
N -120 -520 -60 -520 {lab=pinjr}
N -60 -520 0 -520 {lab=pinjr}
N -60 -520 -60 -450 {lab=pinjr}
N -160 -450 -60 -450 {lab=pinjr}
C {lab_wire.sym} -90 -450 0 0 {name=l17 lab=pinjr}
T {1.11 < 1.18 < 1.21 V} -140 -440 0 0 0.2 0.2 {layer=8}
N -160 -490 -160 -450 {lab=pinjr}
N -160 -450 -160 -410 {lab=pinjr}

C {sg13g2_pr/sg13_hv_nmos.sym} -180 -380 0 0 {name=MN1R model=sg13_hv_nmos w=10u l=0.5u ng=1 m=1 spiceprefix=X}
T {same local mirror as tia} -420 -340 0 0 0.2 0.2 {}
C {iopin.sym} -280 -380 0 1 {name=p3 lab=ibn}
N -280 -380 -200 -380 {lab=ibn}
T {0.863 < 0.879 < 0.906 V} -420 -410 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} -160 -380 0 1 {name=l16 lab=gnd}
N -160 -350 -160 -310 {lab=gnd}
C {lab_pin.sym} -160 -310 0 1 {name=l15 lab=gnd}

C {sg13g2_pr/sg13_hv_pmos.sym} 20 -520 0 0 {name=MP2R model=sg13_hv_pmos w=20u l=0.5u ng=2 m=1 spiceprefix=X}
T {x4: 0.32 mA,
1/4 of tia's injection} 50 -480 0 0 0.2 0.2 {}
T {0.203 < 0.316 < 0.476 mA} 50 -440 0 0 0.2 0.2 {layer=8}
N 40 -600 40 -550 {lab=vcc}
C {lab_pin.sym} 40 -520 0 1 {name=l24 lab=vcc}
N 40 -490 40 -300 {lab=cnr}
N 40 -300 200 -300 {lab=cnr}
C {lab_wire.sym} 100 -300 0 0 {name=l1 lab=cnr}
T {1.04 < 1.11 < 1.18 V} 50 -290 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 200 -520 0 0 {name=RCR model=rppd body=gnd spiceprefix=X w=1u l=3.73u b=0 m=1}
T {4 x Rc (1.03 kohm)} 215 -590 0 0 0.2 0.2 {}
N 200 -600 200 -550 {lab=vcc}
N 200 -490 200 -440 {lab=colr}
N 200 -440 200 -400 {lab=colr}

C {sg13g2_pr/npn13G2.sym} 180 -370 0 0 {name=Q2R model=npn13G2 Nx=1 spiceprefix=X}
T {1/4 of Q2} 300 -390 0 0 0.2 0.2 {}
T {0.499 < 0.717 < 0.996 mA} 300 -370 0 0 0.2 0.2 {layer=8}
C {iopin.sym} 120 -370 0 1 {name=p2 lab=vcas}
N 120 -370 160 -370 {lab=vcas}
C {lab_pin.sym} 200 -370 0 1 {name=l10 lab=gnd}
N 200 -340 200 -300 {lab=cnr}
N 200 -300 200 -260 {lab=cnr}

C {sg13g2_pr/npn13G2.sym} 180 -230 0 0 {name=Q1R model=npn13G2 Nx=1 spiceprefix=X}
T {1/4 of Q1} 300 -250 0 0 0.2 0.2 {}
T {0.703 < 1.03 < 1.47 mA} 300 -230 0 0 0.2 0.2 {layer=8}
N 120 -230 160 -230 {lab=inr}
C {lab_pin.sym} 200 -230 0 1 {name=l4 lab=gnd}
N 200 -200 200 -160 {lab=e1r}
C {lab_wire.sym} 200 -180 3 0 {name=l3 lab=e1r}
T {0.0303 < 0.0414 < 0.0543 V} 210 -180 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 200 -130 0 0 {name=RE1R model=rppd body=gnd spiceprefix=X w=5u l=0.5u b=0 m=1}
T {4 x Re1 (40 ohm)} 300 -140 0 0 0.2 0.2 {}
N 200 -100 200 -60 {lab=gnd}
C {lab_pin.sym} 200 -60 0 1 {name=l6 lab=gnd}

N 200 -440 300 -440 {lab=colr}
N 300 -440 460 -440 {lab=colr}
N 460 -440 840 -440 {lab=colr}
C {lab_wire.sym} 760 -440 0 0 {name=l12 lab=colr}
T {1.69 < 1.76 < 1.81 V} 620 -430 0 0 0.2 0.2 {layer=8}
N 300 -440 300 -540 {lab=colr}
N 300 -540 330 -540 {lab=colr}

C {sg13g2_pr/rppd.sym} 360 -540 3 0 {name=RFL model=rppd body=gnd spiceprefix=X w=2u l=7.45u b=0 m=1}
T {1 kohm + 5 pF: 32 MHz filter keeps
the replica's noise off the pair} 580 -590 0 0 0.2 0.2 {}
N 390 -540 480 -540 {lab=colref}
N 480 -540 600 -540 {lab=colref}
C {iopin.sym} 600 -540 0 0 {name=p1 lab=colref}
T {1.68 < 1.75 < 1.81 V} 660 -530 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/cap_cmim.sym} 480 -500 0 0 {name=CFL model=cap_cmim w=57u l=57u m=1 spiceprefix=X}
T {4.9 pF} 425 -515 0 0 0.2 0.2 {}
N 480 -540 480 -530 {lab=colref}
C {lab_pin.sym} 480 -470 0 1 {name=l40 lab=gnd}

C {sg13g2_pr/cap_cmim.sym} 460 -380 0 0 {name=CCR model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.49 pF: dominant pole of the replica's
unity loop (crossover near 2 GHz)} 540 -380 0 0 0.2 0.2 {}
N 460 -440 460 -410 {lab=colr}
N 460 -350 460 -320 {lab=gnd}
C {lab_pin.sym} 460 -320 0 1 {name=l58 lab=gnd}

C {sg13g2_pr/rppd.sym} 880 -530 0 0 {name=RC3R model=rppd body=gnd spiceprefix=X w=1u l=9.76u b=0 m=1}
T {4 x Rc3 (1.42 kohm)} 980 -550 0 0 0.2 0.2 {}
N 880 -600 880 -560 {lab=vcc}
N 880 -500 880 -470 {lab=c3r}
C {lab_wire.sym} 880 -485 3 0 {name=l25 lab=c3r}
T {1.25 < 1.42 < 1.56 V} 890 -500 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/npn13G2.sym} 860 -440 0 0 {name=Q3R model=npn13G2 Nx=1 spiceprefix=X}
T {1/4 of Q3; its emitter is inr
(fb tied to in: no input, Mg off)} 980 -450 0 0 0.2 0.2 {}
T {0.29 < 0.418 < 0.586 mA} 980 -410 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 880 -440 0 1 {name=l28 lab=gnd}
N 880 -410 880 -360 {lab=inr}
N 880 -360 880 -330 {lab=inr}
N 880 -360 760 -360 {lab=inr}
N 760 -360 760 0 {lab=inr}
N 760 0 120 0 {lab=inr}
N 120 0 120 -230 {lab=inr}
C {lab_wire.sym} 440 0 0 0 {name=l27 lab=inr}
T {0.892 < 0.919 < 0.938 V} 380 10 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/npn13G2.sym} 860 -300 0 0 {name=Q3RS model=npn13G2 Nx=1 spiceprefix=X}
T {1/4 of Q3's sink: one unit of vtrk} 980 -310 0 0 0.2 0.2 {}
T {0.289 < 0.417 < 0.585 mA} 980 -290 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 840 -300 0 0 {name=l32 lab=vtrk}
C {lab_pin.sym} 880 -300 0 1 {name=l34 lab=gnd}
N 880 -270 880 -230 {lab=e3rs}
C {lab_wire.sym} 880 -250 3 0 {name=l33 lab=e3rs}
T {0.0785 < 0.104 < 0.134 V} 890 -250 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 880 -200 0 0 {name=RE3RS model=rppd body=gnd spiceprefix=X w=2u l=1.66u b=0 m=1}
T {250 ohm, vtrk's degeneration} 980 -210 0 0 0.2 0.2 {}
N 880 -170 880 -130 {lab=gnd}
C {lab_pin.sym} 880 -130 0 1 {name=l36 lab=gnd}

C {sg13g2_pr/rppd.sym} 1400 -540 0 0 {name=RT model=rppd body=gnd spiceprefix=X w=1u l=6.02u b=0 m=1}
T {Rt ~1.63 kohm: 0.4 mA at tt} 1480 -560 0 0 0.2 0.2 {}
N 1400 -600 1400 -570 {lab=vcc}
N 1400 -510 1400 -490 {lab=t}
N 1400 -490 1400 -470 {lab=t}
N 1340 -490 1400 -490 {lab=t}
N 1340 -490 1340 -440 {lab=t}
N 1340 -440 1360 -440 {lab=t}
C {lab_wire.sym} 1370 -490 0 0 {name=l43 lab=t}
T {1.72 < 1.78 < 1.83 V} 1480 -510 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/npn13G2.sym} 1380 -440 0 0 {name=QTA model=npn13G2 Nx=1 spiceprefix=X}
T {diode 1 at Q3's density} 1480 -470 0 0 0.2 0.2 {}
T {0.309 < 0.443 < 0.614 mA} 1480 -450 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1400 -440 0 1 {name=l46 lab=gnd}
N 1400 -410 1400 -380 {lab=vtrk2}
N 1400 -380 1400 -350 {lab=vtrk2}
N 1340 -380 1400 -380 {lab=vtrk2}
N 1340 -380 1340 -320 {lab=vtrk2}
N 1340 -320 1360 -320 {lab=vtrk2}
N 1400 -380 1650 -380 {lab=vtrk2}
C {lab_wire.sym} 1560 -380 0 0 {name=l47 lab=vtrk2}
T {0.927 < 0.944 < 0.954 V} 1410 -370 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/npn13G2.sym} 1380 -320 0 0 {name=QTB model=npn13G2 Nx=1 spiceprefix=X}
T {diode 2: vtrk's reference unit} 1480 -320 0 0 0.2 0.2 {}
T {0.294 < 0.423 < 0.592 mA} 1480 -300 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 1400 -320 0 1 {name=l50 lab=gnd}
N 1400 -290 1400 -250 {lab=etb}
C {lab_wire.sym} 1400 -270 3 0 {name=l49 lab=etb}
T {0.0797 < 0.106 < 0.135 V} 1410 -270 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 1400 -220 0 0 {name=RETB model=rppd body=gnd spiceprefix=X w=2u l=1.66u b=0 m=1}
T {250 ohm: 0.1 V degeneration, so users
scale by emitters and resistors} 1500 -230 0 0 0.2 0.2 {}
N 1400 -190 1400 -150 {lab=gnd}
C {lab_pin.sym} 1400 -150 0 1 {name=l52 lab=gnd}

C {sg13g2_pr/rppd.sym} 1680 -380 3 0 {name=RBL model=rppd body=gnd spiceprefix=X w=2u l=0.5u b=0 m=1}
T {70 ohm isolation
from the decoupling} 1760 -470 0 0 0.2 0.2 {}
N 1710 -380 1800 -380 {lab=vtrk}
N 1800 -380 1900 -380 {lab=vtrk}
C {iopin.sym} 1900 -380 0 0 {name=p4 lab=vtrk}
T {0.925 < 0.942 < 0.952 V} 1720 -370 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/cap_cmim.sym} 1800 -320 0 0 {name=CTRK model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
T {0.94 pF decoupling of vtrk} 1870 -320 0 0 0.2 0.2 {}
N 1800 -380 1800 -350 {lab=vtrk}
N 1800 -290 1800 -260 {lab=gnd}
C {lab_pin.sym} 1800 -260 0 1 {name=l56 lab=gnd}
