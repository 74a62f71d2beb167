v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: PTAT core (npn 1:8, 20 uA a branch) with start-up, the ibn and vref references, vcas = 2 Vbe + 0.2 V
from a shunt regulator, and the vagc ceiling vmax from a replica Mg + Rs loop and a unity buffer} -1750 -800 0 0 0.4 0.4 {}
T {operating points at rest: signoff sim signoff/autia13.toml op, commit 99bb1c6
written min < tt < max over ss_cold, tt and ff_hot} -1750 -700 0 0 0.25 0.25 {}

C {iopin.sym} -1750 -500 0 1 {name=p5 lab=vcc}
C {iopin.sym} -1750 500 0 1 {name=p6 lab=gnd}
N -1750 -500 2100 -500 {lab=vcc}
N -1750 500 2200 500 {lab=gnd}

T {start-up} -1660 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1620 -400 0 0 {name=MPU model=sg13_hv_pmos w=0.5u l=20u spiceprefix=X}
N -1600 -500 -1600 -430 {lab=vcc}
C {lab_pin.sym} -1640 -400 0 0 {name=l1 lab=gnd}
C {lab_pin.sym} -1600 -400 0 1 {name=l2 lab=vcc}
T {weak pull-up
1.09 < 1.19 < 1.26 uA} -1740 -330 0 0 0.2 0.2 {}
N -1600 -370 -1600 0 {lab=sg}
N -1600 0 -1600 270 {lab=sg}
N -1600 0 -1280 0 {lab=sg}
C {lab_wire.sym} -1500 0 0 0 {name=l3 lab=sg}
T {sg 14.9 < 15.3 < 15.3 mV} -1740 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1620 300 0 0 {name=MNS model=sg13_hv_nmos w=1u l=0.5u spiceprefix=X}
C {lab_pin.sym} -1640 300 0 0 {name=l4 lab=ibn}
C {lab_pin.sym} -1600 300 0 1 {name=l5 lab=gnd}
N -1600 330 -1600 500 {lab=gnd}
T {senses 10 uA of ibn,
pulls sg low after start} -1740 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1260 0 0 0 {name=MSU model=sg13_hv_nmos w=1u l=1u spiceprefix=X}
C {lab_pin.sym} -1240 0 0 1 {name=l6 lab=gnd}
N -1240 -30 -1240 -80 {lab=p}
N -1240 -80 -1120 -80 {lab=p}
N -1240 30 -1240 80 {lab=bq}
N -1240 80 -1400 80 {lab=bq}
T {injects p into bq,
off after start
3.9e-24 mA at tt} -1380 120 0 0 0.2 0.2 {}

T {PTAT core: I = VT ln(8) / R1 a branch} -1420 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1380 -400 0 1 {name=M1 model=sg13_hv_pmos w=8u l=1u ng=2 spiceprefix=X}
N -1400 -500 -1400 -430 {lab=vcc}
C {lab_pin.sym} -1400 -400 0 0 {name=l7 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -1140 -400 0 0 {name=M2 model=sg13_hv_pmos w=8u l=1u ng=2 spiceprefix=X}
N -1120 -500 -1120 -430 {lab=vcc}
C {lab_pin.sym} -1120 -400 0 1 {name=l8 lab=vcc}
T {mirror pair, 2 units of 10 uA
15.3 < 19.9 < 26.4 uA each} -1360 -480 0 0 0.2 0.2 {}
N -1360 -400 -1160 -400 {lab=p}
N -1120 -370 -1120 -330 {lab=p}
N -1120 -330 -1160 -330 {lab=p}
N -1160 -330 -1160 -400 {lab=p}
N -1120 -330 -1120 -80 {lab=p}
N -1120 -80 -1120 120 {lab=p}
C {lab_wire.sym} -1120 -200 3 0 {name=l9 lab=p}
T {p 1.3 < 1.46 < 1.6 V} -1100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1120 150 0 0 {name=RC model=rppd body=gnd spiceprefix=X w=1u l=55u b=0 m=1}
T {14k: a PTAT drop of 0.28 V
keeps Vce(Q2) < 1.4 V} -1080 60 0 0 0.2 0.2 {}
N -1120 180 -1120 270 {lab=c2}
C {lab_wire.sym} -1120 230 3 0 {name=l10 lab=c2}
T {c2 1.07 < 1.18 < 1.26 V} -1100 220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1140 300 0 0 {name=Q2 model=npn13G2 Nx=8 spiceprefix=X}
C {lab_pin.sym} -1120 300 0 1 {name=l11 lab=gnd}
T {8x area: dVbe = VT ln 8} -1060 290 0 0 0.2 0.2 {}
N -1120 330 -1120 370 {lab=e2}
C {lab_wire.sym} -1120 350 3 0 {name=l12 lab=e2}
C {sg13g2_pr/rppd.sym} -1120 400 0 0 {name=R1 model=rppd body=gnd spiceprefix=X w=1u l=10.6u b=0 m=1}
N -1120 430 -1120 500 {lab=gnd}
T {VT ln 8 / 20 uA ~ 2.7k
e2 46.6 < 55.7 < 67.2 mV} -1080 370 0 0 0.2 0.2 {}

N -1400 -370 -1400 80 {lab=bq}
N -1400 80 -1400 230 {lab=bq}
N -1400 230 -1400 270 {lab=bq}
N -1400 230 -1360 230 {lab=bq}
N -1360 230 -1360 300 {lab=bq}
N -1360 300 -1160 300 {lab=bq}
C {lab_wire.sym} -1260 300 0 0 {name=l13 lab=bq}
T {bq 0.68 < 0.745 < 0.798 V} -1340 330 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1380 300 0 1 {name=Q1 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} -1400 300 0 0 {name=l14 lab=gnd}
N -1400 330 -1400 500 {lab=gnd}
T {unit diode, 20 uA} -1560 200 0 0 0.2 0.2 {}

T {ibn and vref} -840 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 -400 0 0 {name=MPI model=sg13_hv_pmos w=16u l=1u ng=4 spiceprefix=X}
N -800 -500 -800 -430 {lab=vcc}
C {lab_pin.sym} -840 -400 0 0 {name=l15 lab=p}
C {lab_pin.sym} -800 -400 0 1 {name=l16 lab=vcc}
T {4 units = 40 uA
30.7 < 40.1 < 53.1 uA} -780 -330 0 0 0.2 0.2 {}
N -800 -370 -800 100 {lab=ibn}
N -800 100 -800 230 {lab=ibn}
N -800 230 -800 270 {lab=ibn}
N -800 230 -840 230 {lab=ibn}
N -840 230 -840 300 {lab=ibn}
N -800 100 -700 100 {lab=ibn}
N -700 100 -700 130 {lab=ibn}
N -700 100 -640 100 {lab=ibn}
C {iopin.sym} -640 100 0 0 {name=p1 lab=ibn}
T {ibn 0.863 < 0.879 < 0.906 V} -780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 160 0 0 {name=CI model=cap_cmim w=26u l=26u spiceprefix=X m=1}
N -700 190 -700 500 {lab=gnd}
T {1 pF on ibn} -680 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 300 0 0 {name=MNI model=sg13_hv_nmos w=4u l=0.5u ng=4 spiceprefix=X}
C {lab_pin.sym} -800 300 0 1 {name=l17 lab=gnd}
N -800 330 -800 500 {lab=gnd}
T {reference diode,
10 uA per um, stiff} -960 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -520 -400 0 0 {name=MPV model=sg13_hv_pmos w=4u l=0.5u ng=2 spiceprefix=X}
N -500 -500 -500 -430 {lab=vcc}
C {lab_pin.sym} -500 -400 0 1 {name=l18 lab=vcc}
N -500 -370 -500 -340 {lab=vref}
N -500 -340 -540 -340 {lab=vref}
N -540 -340 -540 -400 {lab=vref}
N -500 -340 -400 -340 {lab=vref}
N -500 -340 -500 100 {lab=vref}
N -500 100 -500 270 {lab=vref}
N -500 100 -380 100 {lab=vref}
C {iopin.sym} -380 100 0 0 {name=p3 lab=vref}
T {reference diode,
10 uA per 2 um} -480 -300 0 0 0.2 0.2 {}
T {vref 1.32 < 1.49 < 1.64 V} -480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -370 2 0 {name=CV model=cap_cmim w=26u l=26u spiceprefix=X m=1}
N -400 -400 -400 -500 {lab=vcc}
T {1 pF to vcc} -380 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -520 300 0 0 {name=MNV model=sg13_hv_nmos w=2u l=0.5u ng=2 spiceprefix=X}
C {lab_pin.sym} -540 300 0 0 {name=l19 lab=ibn}
C {lab_pin.sym} -500 300 0 1 {name=l20 lab=gnd}
N -500 330 -500 500 {lab=gnd}
T {20 uA from ibn
16.7 < 22.1 < 29.5 uA} -480 360 0 0 0.2 0.2 {}

T {vcas = 2 Vbe + drop} -240 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -400 0 0 {name=MPC model=sg13_hv_pmos w=96u l=1u ng=24 spiceprefix=X}
N -200 -500 -200 -430 {lab=vcc}
C {lab_pin.sym} -240 -400 0 0 {name=l21 lab=p}
C {lab_pin.sym} -200 -400 0 1 {name=l22 lab=vcc}
T {24 units = 240 uA PTAT: QS stays
on with 40 uA of load at ss_cold
179 < 237 < 315 uA} -140 -480 0 0 0.2 0.2 {}
N -200 -370 -200 -280 {lab=vcas}
N -200 -280 0 -280 {lab=vcas}
N 0 -280 100 -280 {lab=vcas}
N 100 -280 300 -280 {lab=vcas}
C {iopin.sym} 300 -280 0 0 {name=p2 lab=vcas}
T {vcas 1.86 < 1.98 < 2.07 V} 150 -320 0 0 0.2 0.2 {}
N -200 -280 -200 -240 {lab=vcas}
N -200 -240 -200 -210 {lab=vcas}
N -200 -240 -240 -240 {lab=vcas}
N -240 -240 -240 -180 {lab=vcas}
C {sg13g2_pr/npn13G2.sym} -220 -180 0 0 {name=QX model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} -200 -180 0 1 {name=l23 lab=gnd}
T {its diode drop keeps
Vce(QS) < 1.4 V} -380 -120 0 1 0.2 0.2 {}
N -200 -150 -200 270 {lab=cs}
C {lab_wire.sym} -200 100 3 0 {name=l24 lab=cs}
T {cs 1.11 < 1.17 < 1.23 V} -220 40 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -180 300 0 1 {name=QS model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} -200 300 0 0 {name=l25 lab=gnd}
N -200 330 -200 500 {lab=gnd}
T {shunt, the lower diode:
low Rout
107 < 157 < 228 uA} -360 360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CC model=cap_cmim w=36u l=36u spiceprefix=X m=1}
N 0 -280 0 -230 {lab=vcas}
C {lab_pin.sym} 0 -170 0 1 {name=l26 lab=gnd}
T {2 pF} -60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=RCAS model=rppd body=gnd spiceprefix=X w=1u l=22.2u b=0 m=1}
N 100 -280 100 -230 {lab=vcas}
T {0.43 V = 0.2 V + the density
deficit of the two diodes} 120 -260 0 0 0.2 0.2 {}
N 100 -170 100 -100 {lab=ca}
N 100 -100 100 -60 {lab=ca}
N 100 -60 100 -30 {lab=ca}
N 100 -100 200 -100 {lab=ca}
N 200 -100 200 -30 {lab=ca}
N 100 -60 60 -60 {lab=ca}
N 60 -60 60 0 {lab=ca}
C {lab_wire.sym} 150 -100 0 0 {name=l27 lab=ca}
T {ca 1.43 < 1.55 < 1.64 V} 220 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RA model=rppd body=gnd spiceprefix=X w=0.5u l=56u b=0 m=1}
N 200 30 200 500 {lab=gnd}
T {2 Vbe / RA ~55 uA CTAT
cancels the PTAT slope
of the drop} 240 70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 80 0 0 0 {name=QD1 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 100 0 0 1 {name=l28 lab=gnd}
T {upper diode at 20 uA,
low density vs 1.2 mA
15.2 < 19.9 < 26.2 uA} -20 120 0 1 0.2 0.2 {}
N 100 30 100 200 {lab=cb}
N 100 200 100 270 {lab=cb}
N 100 200 -160 200 {lab=cb}
N -160 200 -160 300 {lab=cb}
C {lab_wire.sym} -60 200 0 0 {name=l29 lab=cb}
T {cb 0.752 < 0.803 < 0.844 V} -140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 300 0 0 {name=MNC model=sg13_hv_nmos w=2u l=0.5u ng=2 spiceprefix=X}
C {lab_pin.sym} 60 300 0 0 {name=l30 lab=ibn}
C {lab_pin.sym} 100 300 0 1 {name=l31 lab=gnd}
N 100 330 100 500 {lab=gnd}
T {I1 = 20 uA string
15.1 < 19.7 < 26 uA} 120 360 0 0 0.2 0.2 {}

T {vmax: replica Mg + Rs against Rref, then a unity buffer} 560 -600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -400 0 0 {name=MTA model=sg13_hv_pmos w=20u l=1u ng=5 spiceprefix=X}
N 600 -500 600 -430 {lab=vcc}
C {lab_pin.sym} 560 -400 0 0 {name=l32 lab=p}
C {lab_pin.sym} 600 -400 0 1 {name=l33 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -400 0 0 {name=MTB model=sg13_hv_pmos w=20u l=1u ng=5 spiceprefix=X}
N 900 -500 900 -430 {lab=vcc}
C {lab_pin.sym} 860 -400 0 0 {name=l34 lab=p}
C {lab_pin.sym} 900 -400 0 1 {name=l35 lab=vcc}
T {50 uA test currents, replica
and reference
38.3 < 50 < 66.3 uA each} 660 -480 0 0 0.2 0.2 {}
N 600 -370 600 -340 {lab=va}
N 600 -340 600 -230 {lab=va}
N 600 -340 1360 -340 {lab=va}
N 1360 -340 1360 -260 {lab=va}
N 1360 -260 1340 -260 {lab=va}
C {lab_wire.sym} 700 -340 0 0 {name=l36 lab=va}
T {va 0.929 < 0.988 < 1.03 V} 620 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RSR model=rppd body=gnd spiceprefix=X w=2u l=2.9u b=0 m=1}
T {replica Rs} 520 -230 0 1 0.2 0.2 {}
N 600 -170 600 -130 {lab=vd}
C {lab_wire.sym} 600 -150 3 0 {name=l37 lab=vd}
T {vd 0.904 < 0.967 < 1.02 V} 520 -170 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -100 0 1 {name=MGR model=sg13_hv_nmos w=12u l=0.45u ng=4 spiceprefix=X}
C {lab_pin.sym} 640 -100 0 1 {name=l38 lab=vg}
C {lab_pin.sym} 600 -100 0 0 {name=l39 lab=gnd}
T {replica Mg} 520 -70 0 1 0.2 0.2 {}
N 600 -70 600 100 {lab=vs}
N 900 -370 900 -300 {lab=vb}
N 900 -300 900 -230 {lab=vb}
N 900 -300 1040 -300 {lab=vb}
N 1040 -300 1040 -260 {lab=vb}
N 1040 -260 1060 -260 {lab=vb}
C {lab_wire.sym} 980 -300 0 0 {name=l40 lab=vb}
T {vb 0.929 < 0.987 < 1.03 V} 920 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -200 0 0 {name=RF1 model=rppd body=gnd spiceprefix=X w=2u l=2.9u b=0 m=1}
T {Rref: part 1 has the geometry of Rs,
part 2 is trimmed to Ron + Rs = 800 ohm
at tt, so Rref tracks rppd like Rs and Rf} 700 -40 0 1 0.2 0.2 {}
N 900 -170 900 -130 {lab=vm}
C {lab_wire.sym} 900 -150 3 0 {name=l41 lab=vm}
T {vm 0.904 < 0.967 < 1.02 V} 780 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -100 0 0 {name=RF2 model=rppd body=gnd spiceprefix=X w=2u l=2.7u b=0 m=1}
N 900 -70 900 100 {lab=vs}
N 600 100 660 100 {lab=vs}
N 660 100 760 100 {lab=vs}
N 760 100 900 100 {lab=vs}
C {lab_wire.sym} 820 100 0 0 {name=l42 lab=vs}
T {vs 0.881 < 0.948 < 1 V} 780 60 0 0 0.2 0.2 {}
N 660 100 660 150 {lab=vs}
C {sg13g2_pr/rppd.sym} 660 180 0 0 {name=RX model=rppd body=gnd spiceprefix=X w=0.5u l=8.6u b=0 m=1}
N 660 210 660 250 {lab=bv}
N 660 250 660 300 {lab=bv}
N 660 250 720 250 {lab=bv}
C {lab_wire.sym} 690 250 0 0 {name=l43 lab=bv}
C {sg13g2_pr/rppd.sym} 660 330 0 0 {name=RY model=rppd body=gnd spiceprefix=X w=0.5u l=40u b=0 m=1}
N 660 360 660 500 {lab=gnd}
T {Rx / Ry = 0.2 sets vs,
Ry ~38 uA
bv 0.721 < 0.776 < 0.82 V} 640 380 0 1 0.2 0.2 {}
N 760 100 760 220 {lab=vs}
C {sg13g2_pr/npn13G2.sym} 740 250 0 0 {name=QV model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 760 250 0 1 {name=l44 lab=gnd}
N 760 280 760 500 {lab=gnd}
T {Vbe multiplier: vs = 1.2 Vbe(60 uA)
= Vbe(1.2 mA) + 60 mV
39.8 < 62 < 93.8 uA} 800 300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -400 0 0 {name=MT1 model=sg13_hv_pmos w=8u l=1u ng=2 spiceprefix=X}
N 1200 -500 1200 -430 {lab=vcc}
C {lab_pin.sym} 1160 -400 0 0 {name=l45 lab=p}
C {lab_pin.sym} 1200 -400 0 1 {name=l46 lab=vcc}
T {OTA1 tail, 20 uA
15 < 19.8 < 26.3 uA} 1240 -480 0 0 0.2 0.2 {}
N 1200 -370 1200 -320 {lab=t1}
N 1100 -320 1200 -320 {lab=t1}
N 1200 -320 1300 -320 {lab=t1}
N 1100 -320 1100 -290 {lab=t1}
N 1300 -320 1300 -290 {lab=t1}
C {lab_wire.sym} 1150 -320 0 0 {name=l47 lab=t1}
T {t1 1.78 < 1.89 < 1.99 V} 1220 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -260 0 0 {name=MA model=sg13_hv_pmos w=20u l=2u spiceprefix=X}
C {lab_pin.sym} 1100 -260 0 1 {name=l48 lab=t1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -260 0 1 {name=MB model=sg13_hv_pmos w=20u l=2u spiceprefix=X}
C {lab_pin.sym} 1300 -260 0 0 {name=l49 lab=t1}
T {OTA1 inputs: MA on the
reference, MB on the replica
7.5 < 9.88 < 13.1 uA each} 1120 -200 0 0 0.2 0.2 {}
N 1100 -230 1100 240 {lab=oa}
N 1100 240 1100 270 {lab=oa}
N 1100 240 1140 240 {lab=oa}
N 1140 240 1140 300 {lab=oa}
N 1140 300 1260 300 {lab=oa}
C {lab_wire.sym} 1100 100 3 0 {name=l50 lab=oa}
T {oa 1.18 < 1.22 < 1.29 V} 1080 60 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 300 0 1 {name=MLA model=sg13_hv_nmos w=1u l=2u spiceprefix=X}
C {lab_pin.sym} 1100 300 0 0 {name=l51 lab=gnd}
N 1100 330 1100 500 {lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 300 0 0 {name=MLB model=sg13_hv_nmos w=1u l=2u spiceprefix=X}
C {lab_pin.sym} 1300 300 0 1 {name=l52 lab=gnd}
N 1300 330 1300 500 {lab=gnd}
T {mirror load, L = 2u keeps
oa below the pair source} 1120 380 0 0 0.2 0.2 {}
N 1300 -230 1300 100 {lab=o1}
N 1300 100 1300 270 {lab=o1}
N 1300 100 1400 100 {lab=o1}
N 1400 70 1400 100 {lab=o1}
N 1400 100 1400 300 {lab=o1}
N 1400 300 1460 300 {lab=o1}
C {lab_wire.sym} 1350 100 0 0 {name=l53 lab=o1}
T {o1 1.07 < 1.18 < 1.25 V} 1320 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 40 0 0 {name=CM1 model=cap_cmim w=10u l=10u spiceprefix=X m=1}
T {0.15 pF Miller} 1420 -60 0 0 0.2 0.2 {}
N 1400 10 1400 -20 {lab=vg}
N 1400 -20 1500 -20 {lab=vg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -400 0 0 {name=MP2 model=sg13_hv_pmos w=4u l=1u spiceprefix=X}
N 1500 -500 1500 -430 {lab=vcc}
C {lab_pin.sym} 1460 -400 0 0 {name=l54 lab=p}
C {lab_pin.sym} 1500 -400 0 1 {name=l55 lab=vcc}
T {second-stage load,
10 uA PTAT} 1540 -340 0 0 0.2 0.2 {}
N 1500 -370 1500 -20 {lab=vg}
N 1500 -20 1500 270 {lab=vg}
C {lab_wire.sym} 1500 -200 3 0 {name=l56 lab=vg}
T {vg 2.29 < 2.29 < 2.34 V} 1520 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 300 0 0 {name=MS2 model=sg13_hv_nmos w=1u l=2u spiceprefix=X}
C {lab_pin.sym} 1500 300 0 1 {name=l57 lab=gnd}
N 1500 330 1500 500 {lab=gnd}
T {density of MLA, so o1 = oa
(no systematic offset)
4.65 < 8.78 < 12.1 uA} 1540 360 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -400 0 1 {name=MBLA model=sg13_hv_pmos w=8u l=1u spiceprefix=X}
N 1700 -500 1700 -430 {lab=vcc}
C {lab_pin.sym} 1700 -400 0 0 {name=l58 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -400 0 0 {name=MBLB model=sg13_hv_pmos w=8u l=1u spiceprefix=X}
N 1900 -500 1900 -430 {lab=vcc}
C {lab_pin.sym} 1900 -400 0 1 {name=l59 lab=vcc}
T {buffer mirror load
4.07 < 5.32 < 7.08 uA each} 1720 -480 0 0 0.2 0.2 {}
N 1740 -400 1860 -400 {lab=ob}
N 1700 -370 1700 -330 {lab=ob}
N 1700 -330 1740 -330 {lab=ob}
N 1740 -330 1740 -400 {lab=ob}
N 1700 -330 1700 -130 {lab=ob}
C {lab_wire.sym} 1700 -230 3 0 {name=l60 lab=ob}
T {ob 1.48 < 1.66 < 1.86 V} 1680 -270 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -100 0 0 {name=MBN model=sg13_hv_nmos w=4u l=1u spiceprefix=X}
C {lab_pin.sym} 1660 -100 0 0 {name=l61 lab=vmax}
C {lab_pin.sym} 1700 -100 0 1 {name=l62 lab=gnd}
N 1900 -370 1900 -200 {lab=o2}
N 1900 -200 1900 -130 {lab=o2}
N 1900 -200 2000 -200 {lab=o2}
N 2000 -200 2040 -200 {lab=o2}
N 2040 -200 2040 -400 {lab=o2}
N 2040 -400 2060 -400 {lab=o2}
C {lab_wire.sym} 1950 -200 0 0 {name=l63 lab=o2}
T {o2 1.47 < 1.69 < 1.9 V} 1920 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -100 0 0 {name=MBP model=sg13_hv_nmos w=4u l=1u spiceprefix=X}
C {lab_pin.sym} 1860 -100 0 0 {name=l64 lab=vg}
C {lab_pin.sym} 1900 -100 0 1 {name=l65 lab=gnd}
T {NMOS pair, because vg
sits near vcc} 1700 80 0 0 0.2 0.2 {}
N 1700 -70 1700 -20 {lab=t2}
N 1900 -70 1900 -20 {lab=t2}
N 1700 -20 1800 -20 {lab=t2}
N 1800 -20 1900 -20 {lab=t2}
N 1800 -20 1800 20 {lab=t2}
C {lab_wire.sym} 1750 -20 0 0 {name=l66 lab=t2}
T {t2 1.19 < 1.24 < 1.32 V} 1820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 50 0 0 {name=MBT model=sg13_hv_nmos w=1u l=0.5u spiceprefix=X}
C {lab_pin.sym} 1760 50 0 0 {name=l67 lab=ibn}
C {lab_pin.sym} 1800 50 0 1 {name=l68 lab=gnd}
N 1800 80 1800 500 {lab=gnd}
T {buffer tail 10 uA
8.13 < 10.7 < 14.2 uA} 1820 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -150 2 0 {name=CM2 model=cap_cmim w=20u l=20u spiceprefix=X m=1}
N 2000 -200 2000 -180 {lab=o2}
N 2000 -120 2000 -100 {lab=vmax}
N 2000 -100 2100 -100 {lab=vmax}
T {0.6 pF Miller} 1940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -400 0 0 {name=MO model=sg13_hv_pmos w=40u l=0.5u ng=8 spiceprefix=X}
N 2100 -500 2100 -430 {lab=vcc}
C {lab_pin.sym} 2100 -400 0 1 {name=l69 lab=vcc}
T {output device, sources
the 30 uA load near vcc
41.5 < 52.2 < 67.3 uA} 2140 -340 0 0 0.2 0.2 {}
N 2100 -370 2100 -100 {lab=vmax}
N 2100 -100 2100 270 {lab=vmax}
N 2100 -100 2200 -100 {lab=vmax}
N 2200 -100 2200 -30 {lab=vmax}
N 2200 -100 2320 -100 {lab=vmax}
C {iopin.sym} 2320 -100 0 0 {name=p4 lab=vmax}
T {vmax 2.29 < 2.29 < 2.34 V} 2160 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CO model=cap_cmim w=26u l=26u spiceprefix=X m=1}
N 2200 30 2200 500 {lab=gnd}
T {1 pF} 2220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 300 0 0 {name=MNO model=sg13_hv_nmos w=4u l=0.5u ng=4 spiceprefix=X}
C {lab_pin.sym} 2060 300 0 0 {name=l70 lab=ibn}
C {lab_pin.sym} 2100 300 0 1 {name=l71 lab=gnd}
N 2100 330 2100 500 {lab=gnd}
T {output sink 40 uA
39.6 < 49.6 < 63.7 uA} 2140 360 0 0 0.2 0.2 {}
