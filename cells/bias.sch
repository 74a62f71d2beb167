v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ibn}
C {iopin.sym} -400 20 0 0 {name=p2 lab=vcas}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vref}
C {iopin.sym} -400 60 0 0 {name=p4 lab=vmax}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 100 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=bq}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=bq}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=gnd}
T {core unit HBT, diode, 20 uA} 60 140 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 100 0 0 {name=Q2 model=npn13G2 Nx=8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l5 lab=c2}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=bq}
C {lab_pin.sym} 520 130 0 1 {name=l7 lab=e2}
C {lab_pin.sym} 520 100 0 1 {name=l8 lab=gnd}
T {8x emitter area, DeltaVbe = VT ln8} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=R1 model=rppd body=gnd spiceprefix=X w=1u l=10.6u b=0 m=1}
C {lab_pin.sym} 1000 70 0 1 {name=l9 lab=e2}
C {lab_pin.sym} 1000 130 0 1 {name=l10 lab=gnd}
T {R = VT ln8 / 20 uA ~ 2.7 kohm sets PTAT current} 1060 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 100 0 0 {name=RC model=rppd body=gnd spiceprefix=X w=1u l=55u b=0 m=1}
C {lab_pin.sym} 1500 70 0 1 {name=l11 lab=p}
C {lab_pin.sym} 1500 130 0 1 {name=l12 lab=c2}
T {14 kohm, PTAT drop 0.28 V keeps Vce(Q2) < 1.4 V} 1560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=M1 model=sg13_hv_pmos w=8u l=1u ng=2 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l13 lab=bq}
C {lab_pin.sym} -20 360 0 0 {name=l14 lab=p}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=vcc}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=vcc}
T {core mirror, 2 units of 10 uA} 60 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 360 0 0 {name=M2 model=sg13_hv_pmos w=8u l=1u ng=2 spiceprefix=X}
C {lab_pin.sym} 520 390 0 1 {name=l17 lab=p}
C {lab_pin.sym} 480 360 0 0 {name=l18 lab=p}
C {lab_pin.sym} 520 330 0 1 {name=l19 lab=vcc}
C {lab_pin.sym} 520 360 0 1 {name=l20 lab=vcc}
T {core mirror diode, 2 units of 10 uA} 560 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 360 0 0 {name=MPU model=sg13_hv_pmos w=0.5u l=20u spiceprefix=X}
C {lab_pin.sym} 1020 390 0 1 {name=l21 lab=sg}
C {lab_pin.sym} 980 360 0 0 {name=l22 lab=gnd}
C {lab_pin.sym} 1020 330 0 1 {name=l23 lab=vcc}
C {lab_pin.sym} 1020 360 0 1 {name=l24 lab=vcc}
T {weak pull-up, ~1 uA} 1060 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 360 0 0 {name=MNS model=sg13_hv_nmos w=1u l=0.5u spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l25 lab=sg}
C {lab_pin.sym} 1480 360 0 0 {name=l26 lab=ibn}
C {lab_pin.sym} 1520 390 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 1520 360 0 1 {name=l28 lab=gnd}
T {senses 10 uA of ibn, pulls sg low after start} 1560 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 620 0 0 {name=MSU model=sg13_hv_nmos w=1u l=1u spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l29 lab=p}
C {lab_pin.sym} -20 620 0 0 {name=l30 lab=sg}
C {lab_pin.sym} 20 650 0 1 {name=l31 lab=bq}
C {lab_pin.sym} 20 620 0 1 {name=l32 lab=gnd}
T {start-up injector p->bq, off after start} 60 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 620 0 0 {name=MPI model=sg13_hv_pmos w=16u l=1u ng=4 spiceprefix=X}
C {lab_pin.sym} 520 650 0 1 {name=l33 lab=ibn}
C {lab_pin.sym} 480 620 0 0 {name=l34 lab=p}
C {lab_pin.sym} 520 590 0 1 {name=l35 lab=vcc}
C {lab_pin.sym} 520 620 0 1 {name=l36 lab=vcc}
T {4 units = 40 uA} 560 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 620 0 0 {name=MNI model=sg13_hv_nmos w=4u l=0.5u ng=4 spiceprefix=X}
C {lab_pin.sym} 1020 590 0 1 {name=l37 lab=ibn}
C {lab_pin.sym} 980 620 0 0 {name=l38 lab=ibn}
C {lab_pin.sym} 1020 650 0 1 {name=l39 lab=gnd}
C {lab_pin.sym} 1020 620 0 1 {name=l40 lab=gnd}
T {reference diode 10 uA/um, stiff} 1060 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 620 0 0 {name=CI model=cap_cmim w=26u l=26u spiceprefix=X m=1}
C {lab_pin.sym} 1500 590 0 1 {name=l41 lab=ibn}
C {lab_pin.sym} 1500 650 0 1 {name=l42 lab=gnd}
T {1 pF decoupling of ibn} 1560 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MNV model=sg13_hv_nmos w=2u l=0.5u ng=2 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l43 lab=vref}
C {lab_pin.sym} -20 880 0 0 {name=l44 lab=ibn}
C {lab_pin.sym} 20 910 0 1 {name=l45 lab=gnd}
C {lab_pin.sym} 20 880 0 1 {name=l46 lab=gnd}
T {20 uA from ibn} 60 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 880 0 0 {name=MPV model=sg13_hv_pmos w=4u l=0.5u ng=2 spiceprefix=X}
C {lab_pin.sym} 520 910 0 1 {name=l47 lab=vref}
C {lab_pin.sym} 480 880 0 0 {name=l48 lab=vref}
C {lab_pin.sym} 520 850 0 1 {name=l49 lab=vcc}
C {lab_pin.sym} 520 880 0 1 {name=l50 lab=vcc}
T {reference diode 10 uA per 2 um} 560 920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 880 0 0 {name=CV model=cap_cmim w=26u l=26u spiceprefix=X m=1}
C {lab_pin.sym} 1000 850 0 1 {name=l51 lab=vref}
C {lab_pin.sym} 1000 910 0 1 {name=l52 lab=vcc}
T {1 pF decoupling of vref to vcc} 1060 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 880 0 0 {name=MPC model=sg13_hv_pmos w=96u l=1u ng=24 spiceprefix=X}
C {lab_pin.sym} 1520 910 0 1 {name=l53 lab=vcas}
C {lab_pin.sym} 1480 880 0 0 {name=l54 lab=p}
C {lab_pin.sym} 1520 850 0 1 {name=l55 lab=vcc}
C {lab_pin.sym} 1520 880 0 1 {name=l56 lab=vcc}
T {24 units = 240 uA PTAT, keeps QS on with 40 uA load at ss_cold} 1560 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1140 0 0 {name=RCAS model=rppd body=gnd spiceprefix=X w=1u l=22.2u b=0 m=1}
C {lab_pin.sym} 0 1110 0 1 {name=l57 lab=vcas}
C {lab_pin.sym} 0 1170 0 1 {name=l58 lab=ca}
T {drop 0.43 V = 0.2 V + density deficit of the two diodes} 60 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 1140 0 0 {name=RA model=rppd body=gnd spiceprefix=X w=0.5u l=56u b=0 m=1}
C {lab_pin.sym} 500 1110 0 1 {name=l59 lab=ca}
C {lab_pin.sym} 500 1170 0 1 {name=l60 lab=gnd}
T {2Vbe/Ra ~55 uA CTAT cancels the PTAT slope of the drop} 560 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1000 1140 0 0 {name=QD1 model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1020 1110 0 1 {name=l61 lab=ca}
C {lab_pin.sym} 980 1140 0 0 {name=l62 lab=ca}
C {lab_pin.sym} 1020 1170 0 1 {name=l63 lab=cb}
C {lab_pin.sym} 1020 1140 0 1 {name=l64 lab=gnd}
T {upper diode at I1 = 20 uA, low density vs 1.2 mA} 1060 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1140 0 0 {name=MNC model=sg13_hv_nmos w=2u l=0.5u ng=2 spiceprefix=X}
C {lab_pin.sym} 1520 1110 0 1 {name=l65 lab=cb}
C {lab_pin.sym} 1480 1140 0 0 {name=l66 lab=ibn}
C {lab_pin.sym} 1520 1170 0 1 {name=l67 lab=gnd}
C {lab_pin.sym} 1520 1140 0 1 {name=l68 lab=gnd}
T {I1 = 20 uA string current} 1560 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 1400 0 0 {name=QS model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l69 lab=cs}
C {lab_pin.sym} -20 1400 0 0 {name=l70 lab=cb}
C {lab_pin.sym} 20 1430 0 1 {name=l71 lab=gnd}
C {lab_pin.sym} 20 1400 0 1 {name=l72 lab=gnd}
T {shunt device = lower diode, low Rout} 60 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 1400 0 0 {name=QX model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l73 lab=vcas}
C {lab_pin.sym} 480 1400 0 0 {name=l74 lab=vcas}
C {lab_pin.sym} 520 1430 0 1 {name=l75 lab=cs}
C {lab_pin.sym} 520 1400 0 1 {name=l76 lab=gnd}
T {diode drop keeps Vce(QS) < 1.4 V} 560 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1400 0 0 {name=CC model=cap_cmim w=36u l=36u spiceprefix=X m=1}
C {lab_pin.sym} 1000 1370 0 1 {name=l77 lab=vcas}
C {lab_pin.sym} 1000 1430 0 1 {name=l78 lab=gnd}
T {2 pF AC decoupling of vcas} 1060 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1400 0 0 {name=MTA model=sg13_hv_pmos w=20u l=1u ng=5 spiceprefix=X}
C {lab_pin.sym} 1520 1430 0 1 {name=l79 lab=va}
C {lab_pin.sym} 1480 1400 0 0 {name=l80 lab=p}
C {lab_pin.sym} 1520 1370 0 1 {name=l81 lab=vcc}
C {lab_pin.sym} 1520 1400 0 1 {name=l82 lab=vcc}
T {50 uA test current, replica} 1560 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1660 0 0 {name=MTB model=sg13_hv_pmos w=20u l=1u ng=5 spiceprefix=X}
C {lab_pin.sym} 20 1690 0 1 {name=l83 lab=vb}
C {lab_pin.sym} -20 1660 0 0 {name=l84 lab=p}
C {lab_pin.sym} 20 1630 0 1 {name=l85 lab=vcc}
C {lab_pin.sym} 20 1660 0 1 {name=l86 lab=vcc}
T {50 uA test current, reference} 60 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 1660 0 0 {name=RSR model=rppd body=gnd spiceprefix=X w=2u l=2.9u b=0 m=1}
C {lab_pin.sym} 500 1630 0 1 {name=l87 lab=va}
C {lab_pin.sym} 500 1690 0 1 {name=l88 lab=vd}
T {replica Rs} 560 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1660 0 0 {name=MGR model=sg13_hv_nmos w=12u l=0.45u ng=4 spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 1 {name=l89 lab=vd}
C {lab_pin.sym} 980 1660 0 0 {name=l90 lab=vg}
C {lab_pin.sym} 1020 1690 0 1 {name=l91 lab=vs}
C {lab_pin.sym} 1020 1660 0 1 {name=l92 lab=gnd}
T {replica Mg} 1060 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 1660 0 0 {name=RF1 model=rppd body=gnd spiceprefix=X w=2u l=2.9u b=0 m=1}
C {lab_pin.sym} 1500 1630 0 1 {name=l93 lab=vb}
C {lab_pin.sym} 1500 1690 0 1 {name=l94 lab=vm}
T {reference part 1, same geometry as Rs: Rref tracks rppd like Rs and Rf} 1560 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1920 0 0 {name=RF2 model=rppd body=gnd spiceprefix=X w=2u l=2.7u b=0 m=1}
C {lab_pin.sym} 0 1890 0 1 {name=l95 lab=vm}
C {lab_pin.sym} 0 1950 0 1 {name=l96 lab=vs}
T {reference part 2, trimmed so Ron+Rs = 800 ohm at tt} 60 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 1920 0 0 {name=QV model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 520 1890 0 1 {name=l97 lab=vs}
C {lab_pin.sym} 480 1920 0 0 {name=l98 lab=bv}
C {lab_pin.sym} 520 1950 0 1 {name=l99 lab=gnd}
C {lab_pin.sym} 520 1920 0 1 {name=l100 lab=gnd}
T {Vbe multiplier, vs = 1.2 Vbe(~60 uA) = Vbe(1.2 mA)+60 mV} 560 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 1920 0 0 {name=RX model=rppd body=gnd spiceprefix=X w=0.5u l=8.6u b=0 m=1}
C {lab_pin.sym} 1000 1890 0 1 {name=l101 lab=vs}
C {lab_pin.sym} 1000 1950 0 1 {name=l102 lab=bv}
T {multiplier top, Rx/Ry = 0.2 sets vs level} 1060 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 1920 0 0 {name=RY model=rppd body=gnd spiceprefix=X w=0.5u l=40u b=0 m=1}
C {lab_pin.sym} 1500 1890 0 1 {name=l103 lab=bv}
C {lab_pin.sym} 1500 1950 0 1 {name=l104 lab=gnd}
T {multiplier bottom, ~38 uA} 1560 1960 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2180 0 0 {name=MT1 model=sg13_hv_pmos w=8u l=1u ng=2 spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l105 lab=t1}
C {lab_pin.sym} -20 2180 0 0 {name=l106 lab=p}
C {lab_pin.sym} 20 2150 0 1 {name=l107 lab=vcc}
C {lab_pin.sym} 20 2180 0 1 {name=l108 lab=vcc}
T {OTA1 tail 20 uA} 60 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2180 0 0 {name=MA model=sg13_hv_pmos w=20u l=2u spiceprefix=X}
C {lab_pin.sym} 520 2210 0 1 {name=l109 lab=oa}
C {lab_pin.sym} 480 2180 0 0 {name=l110 lab=vb}
C {lab_pin.sym} 520 2150 0 1 {name=l111 lab=t1}
C {lab_pin.sym} 520 2180 0 1 {name=l112 lab=t1}
T {OTA1 input, reference side} 560 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2180 0 0 {name=MB model=sg13_hv_pmos w=20u l=2u spiceprefix=X}
C {lab_pin.sym} 1020 2210 0 1 {name=l113 lab=o1}
C {lab_pin.sym} 980 2180 0 0 {name=l114 lab=va}
C {lab_pin.sym} 1020 2150 0 1 {name=l115 lab=t1}
C {lab_pin.sym} 1020 2180 0 1 {name=l116 lab=t1}
T {OTA1 input, replica side} 1060 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2180 0 0 {name=MLA model=sg13_hv_nmos w=1u l=2u spiceprefix=X}
C {lab_pin.sym} 1520 2150 0 1 {name=l117 lab=oa}
C {lab_pin.sym} 1480 2180 0 0 {name=l118 lab=oa}
C {lab_pin.sym} 1520 2210 0 1 {name=l119 lab=gnd}
C {lab_pin.sym} 1520 2180 0 1 {name=l120 lab=gnd}
T {OTA1 mirror load diode, l=2u keeps oa below the pair source} 1560 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2440 0 0 {name=MLB model=sg13_hv_nmos w=1u l=2u spiceprefix=X}
C {lab_pin.sym} 20 2410 0 1 {name=l121 lab=o1}
C {lab_pin.sym} -20 2440 0 0 {name=l122 lab=oa}
C {lab_pin.sym} 20 2470 0 1 {name=l123 lab=gnd}
C {lab_pin.sym} 20 2440 0 1 {name=l124 lab=gnd}
T {OTA1 mirror load} 60 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2440 0 0 {name=MS2 model=sg13_hv_nmos w=1u l=2u spiceprefix=X}
C {lab_pin.sym} 520 2410 0 1 {name=l125 lab=vg}
C {lab_pin.sym} 480 2440 0 0 {name=l126 lab=o1}
C {lab_pin.sym} 520 2470 0 1 {name=l127 lab=gnd}
C {lab_pin.sym} 520 2440 0 1 {name=l128 lab=gnd}
T {OTA1 second stage, same density as XMLA: o1 = oa, no systematic offset} 560 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2440 0 0 {name=MP2 model=sg13_hv_pmos w=4u l=1u spiceprefix=X}
C {lab_pin.sym} 1020 2470 0 1 {name=l129 lab=vg}
C {lab_pin.sym} 980 2440 0 0 {name=l130 lab=p}
C {lab_pin.sym} 1020 2410 0 1 {name=l131 lab=vcc}
C {lab_pin.sym} 1020 2440 0 1 {name=l132 lab=vcc}
T {second stage load, 10 uA PTAT} 1060 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2440 0 0 {name=CM1 model=cap_cmim w=10u l=10u spiceprefix=X m=1}
C {lab_pin.sym} 1500 2410 0 1 {name=l133 lab=vg}
C {lab_pin.sym} 1500 2470 0 1 {name=l134 lab=o1}
T {Miller compensation 0.15 pF} 1560 2480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=MBT model=sg13_hv_nmos w=1u l=0.5u spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l135 lab=t2}
C {lab_pin.sym} -20 2700 0 0 {name=l136 lab=ibn}
C {lab_pin.sym} 20 2730 0 1 {name=l137 lab=gnd}
C {lab_pin.sym} 20 2700 0 1 {name=l138 lab=gnd}
T {buffer tail 10 uA, NMOS pair because vg sits near vcc} 60 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 2700 0 0 {name=MBP model=sg13_hv_nmos w=4u l=1u spiceprefix=X}
C {lab_pin.sym} 520 2670 0 1 {name=l139 lab=o2}
C {lab_pin.sym} 480 2700 0 0 {name=l140 lab=vg}
C {lab_pin.sym} 520 2730 0 1 {name=l141 lab=t2}
C {lab_pin.sym} 520 2700 0 1 {name=l142 lab=gnd}
T {buffer input, + side} 560 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2700 0 0 {name=MBN model=sg13_hv_nmos w=4u l=1u spiceprefix=X}
C {lab_pin.sym} 1020 2670 0 1 {name=l143 lab=ob}
C {lab_pin.sym} 980 2700 0 0 {name=l144 lab=vmax}
C {lab_pin.sym} 1020 2730 0 1 {name=l145 lab=t2}
C {lab_pin.sym} 1020 2700 0 1 {name=l146 lab=gnd}
T {buffer input, feedback side} 1060 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2700 0 0 {name=MBLA model=sg13_hv_pmos w=8u l=1u spiceprefix=X}
C {lab_pin.sym} 1520 2730 0 1 {name=l147 lab=ob}
C {lab_pin.sym} 1480 2700 0 0 {name=l148 lab=ob}
C {lab_pin.sym} 1520 2670 0 1 {name=l149 lab=vcc}
C {lab_pin.sym} 1520 2700 0 1 {name=l150 lab=vcc}
T {buffer mirror load diode} 1560 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2960 0 0 {name=MBLB model=sg13_hv_pmos w=8u l=1u spiceprefix=X}
C {lab_pin.sym} 20 2990 0 1 {name=l151 lab=o2}
C {lab_pin.sym} -20 2960 0 0 {name=l152 lab=ob}
C {lab_pin.sym} 20 2930 0 1 {name=l153 lab=vcc}
C {lab_pin.sym} 20 2960 0 1 {name=l154 lab=vcc}
T {buffer mirror load} 60 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2960 0 0 {name=MO model=sg13_hv_pmos w=40u l=0.5u ng=8 spiceprefix=X}
C {lab_pin.sym} 520 2990 0 1 {name=l155 lab=vmax}
C {lab_pin.sym} 480 2960 0 0 {name=l156 lab=o2}
C {lab_pin.sym} 520 2930 0 1 {name=l157 lab=vcc}
C {lab_pin.sym} 520 2960 0 1 {name=l158 lab=vcc}
T {output device, sources 30 uA load near vcc} 560 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2960 0 0 {name=MNO model=sg13_hv_nmos w=4u l=0.5u ng=4 spiceprefix=X}
C {lab_pin.sym} 1020 2930 0 1 {name=l159 lab=vmax}
C {lab_pin.sym} 980 2960 0 0 {name=l160 lab=ibn}
C {lab_pin.sym} 1020 2990 0 1 {name=l161 lab=gnd}
C {lab_pin.sym} 1020 2960 0 1 {name=l162 lab=gnd}
T {output sink 40 uA} 1060 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2960 0 0 {name=CM2 model=cap_cmim w=20u l=20u spiceprefix=X m=1}
C {lab_pin.sym} 1500 2930 0 1 {name=l163 lab=vmax}
C {lab_pin.sym} 1500 2990 0 1 {name=l164 lab=o2}
T {Miller compensation 0.6 pF} 1560 3000 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 3220 0 0 {name=CO model=cap_cmim w=26u l=26u spiceprefix=X m=1}
C {lab_pin.sym} 0 3190 0 1 {name=l165 lab=vmax}
C {lab_pin.sym} 0 3250 0 1 {name=l166 lab=gnd}
T {1 pF output decoupling} 60 3260 0 0 0.15 0.15 {}
T {bias: PTAT core (npn 1:8, 20 uA/branch), ibn/vref mirror references, vcas = 2Vbe+0.2 V, vmax from a replica Mg+Rs loop} -400 -340 0 0 0.2 0.2 {}
T {PTAT core: I = VT*ln(8)/R1 per branch, 20 uA at tt} -400 -320 0 0 0.2 0.2 {}
T {start-up: pulls p low while ibn is dead, off once the core runs} -400 -300 0 0 0.2 0.2 {}
T {ibn: 40 uA into a 4-finger diode (10 uA per 1 um)} -400 -280 0 0 0.2 0.2 {}
T {vref: 20 uA into a pmos diode (10 uA per 2 um at l=0.5u)} -400 -260 0 0 0.2 0.2 {}
T {vcas: shunt-regulated 2Vbe + drop; drop = Rcas*(I1 + V(ca)/Ra) mixes PTAT and CTAT so it stays ~constant} -400 -240 0 0 0.2 0.2 {}
T {vmax: replica Mg+Rs loop sets vg, then a unity buffer drives vmax} -400 -220 0 0 0.2 0.2 {}
