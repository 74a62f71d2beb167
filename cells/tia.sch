v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia: cascoded common-emitter shunt-feedback TIA, A = Rc/(Re1 + 1/gm1) ~ 12} -600 -780 0 0 0.3 0.3 {}
T {DC: in = Vbe1 + I1 Re1, fb = in once the offset loop settles, col = fb + Vbe3} -600 -740 0 0 0.2 0.2 {}
T {operating points at rest (no photocurrent), min < tt < max over ss_cold, tt, ff_hot, extracted layout:
signoff sim signoff/autia13.toml op --corner tt,ss_cold,ff_hot, commit 99bb1c6} -600 -710 0 0 0.2 0.2 {layer=8}

C {iopin.sym} -280 -600 0 1 {name=p8 lab=vcc}
N -280 -600 -160 -600 {lab=vcc}
N -160 -600 40 -600 {lab=vcc}
N 40 -600 200 -600 {lab=vcc}
C {iopin.sym} -280 380 0 1 {name=p9 lab=gnd}

C {sg13g2_pr/sg13_hv_pmos.sym} -140 -520 0 1 {name=MP1 model=sg13_hv_pmos w=5u l=0.5u ng=1 m=1 spiceprefix=X}
T {diode at high Vov (~0.55 V)
keeps the mirror small} -420 -560 0 0 0.2 0.2 {}
N -160 -600 -160 -550 {lab=vcc}
C {lab_pin.sym} -160 -520 0 0 {name=l19 lab=vcc}
N -120 -520 -60 -520 {lab=pinj}
N -60 -520 0 -520 {lab=pinj}
N -60 -520 -60 -450 {lab=pinj}
N -160 -450 -60 -450 {lab=pinj}
C {lab_wire.sym} -90 -450 0 0 {name=l17 lab=pinj}
T {1.11 < 1.18 < 1.21 V} -140 -440 0 0 0.2 0.2 {layer=8}
N -160 -490 -160 -450 {lab=pinj}
N -160 -450 -160 -410 {lab=pinj}

C {sg13g2_pr/sg13_hv_nmos.sym} -180 -380 0 0 {name=MN1 model=sg13_hv_nmos w=10u l=0.5u ng=1 m=1 spiceprefix=X}
T {80 uA from the PTAT line} -420 -340 0 0 0.2 0.2 {}
C {iopin.sym} -280 -380 0 1 {name=p6 lab=ibn}
N -280 -380 -200 -380 {lab=ibn}
T {0.863 < 0.879 < 0.906 V} -420 -410 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} -160 -380 0 1 {name=l16 lab=gnd}
N -160 -350 -160 -310 {lab=gnd}
C {lab_pin.sym} -160 -310 0 1 {name=l15 lab=gnd}

C {sg13g2_pr/sg13_hv_pmos.sym} 20 -520 0 0 {name=MP2 model=sg13_hv_pmos w=80u l=0.5u ng=8 m=1 spiceprefix=X}
T {x16 into cn,
Vsd > 1.1 V at every corner} 50 -480 0 0 0.2 0.2 {}
N 40 -600 40 -550 {lab=vcc}
C {lab_pin.sym} 40 -520 0 1 {name=l24 lab=vcc}
N 40 -490 40 -300 {lab=cn}
N 40 -300 200 -300 {lab=cn}
C {lab_wire.sym} 100 -300 0 0 {name=l1 lab=cn}
T {1.04 < 1.11 < 1.18 V} 50 -290 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 200 -520 0 0 {name=RC model=rppd body=gnd spiceprefix=X w=4u l=3.7u b=0 m=1}
T {Rc ~257 ohm: set by the reduced-gain
peaking on the extracted core} 300 -540 0 0 0.2 0.2 {}
N 200 -600 200 -550 {lab=vcc}
N 200 -490 200 -440 {lab=col}
N 200 -440 200 -400 {lab=col}

C {sg13g2_pr/npn13G2.sym} 180 -370 0 0 {name=Q2 model=npn13G2 Nx=4 spiceprefix=X}
T {cascode, Q1's density:
isolates col from Q1's Ccb} 280 -400 0 0 0.2 0.2 {}
T {2.02 < 2.89 < 4.01 mA} 280 -360 0 0 0.2 0.2 {layer=8}
C {iopin.sym} 120 -370 0 1 {name=p5 lab=vcas}
N 120 -370 160 -370 {lab=vcas}
C {lab_pin.sym} 200 -370 0 1 {name=l10 lab=gnd}
N 200 -340 200 -300 {lab=cn}
N 200 -300 200 -260 {lab=cn}

C {sg13g2_pr/npn13G2.sym} 180 -230 0 0 {name=Q1 model=npn13G2 Nx=4 spiceprefix=X}
T {4 emitters, ~1.0 mA each at tt
(near peak ft, well below ikf)} 280 -260 0 0 0.2 0.2 {}
T {2.83 < 4.16 < 5.92 mA} 280 -220 0 0 0.2 0.2 {layer=8}
C {iopin.sym} -280 -230 0 1 {name=p1 lab=in}
N -280 -230 -40 -230 {lab=in}
N -40 -230 120 -230 {lab=in}
N -40 -230 -40 -200 {lab=in}

C {sg13g2_pr/rppd.sym} -40 -170 0 0 {name=RSN model=rppd body=gnd spiceprefix=X w=4u l=1.0u b=0 m=1}
T {snubber, 80 ohm + 70 fF: damps the
antiresonance of the inductor with
the input node (30 to 50 GHz), where
the loop gain at full reduction
rises past 1 a second time} -420 -200 0 0 0.2 0.2 {}
N -40 -140 -40 -110 {lab=sn}
C {lab_wire.sym} -40 -125 3 0 {name=l48 lab=sn}
C {sg13g2_pr/cap_cmim.sym} -40 -80 0 0 {name=CSN model=cap_cmim w=6.8u l=6.8u m=1 spiceprefix=X}
N -40 -50 -40 -20 {lab=gnd}
C {lab_pin.sym} -40 -20 0 1 {name=l49 lab=gnd}
N 120 -230 160 -230 {lab=in}
T {0.89 < 0.918 < 0.937 V} -200 -220 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 200 -230 0 1 {name=l4 lab=gnd}
N 200 -200 200 -160 {lab=e1}
C {lab_wire.sym} 200 -180 3 0 {name=l3 lab=e1}

C {sg13g2_pr/rppd.sym} 200 -130 0 0 {name=RE1 model=rppd body=gnd spiceprefix=X w=20u l=0.5u b=0 m=1}
T {~10 ohm: sets A with Rc, cuts
Q1's input C by (1 + gm Re)} 300 -140 0 0 0.2 0.2 {}
T {0.0305 < 0.0417 < 0.0547 V} 210 -180 0 0 0.2 0.2 {layer=8}
N 200 -100 200 -60 {lab=gnd}
C {lab_pin.sym} 200 -60 0 1 {name=l6 lab=gnd}

N 200 -440 320 -440 {lab=col}
N 320 -440 840 -440 {lab=col}
N 320 -440 320 -480 {lab=col}
N 320 -480 360 -480 {lab=col}
C {iopin.sym} 360 -480 0 0 {name=p2 lab=col}
T {1.68 < 1.75 < 1.81 V} 560 -460 0 0 0.2 0.2 {layer=8}

N 880 -520 880 -470 {lab=c3}
N 880 -520 960 -520 {lab=c3}
C {iopin.sym} 960 -520 0 0 {name=p10 lab=c3}
T {collector on pa_out's shared collector vfc: its 86 ohm carries 9 mA,
so a 0.5 mA step of Q3's current moves c3 by 43 mV} 980 -580 0 0 0.2 0.2 {}
T {1.62 < 1.71 < 1.78 V} 890 -500 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/npn13G2.sym} 860 -440 0 0 {name=Q3 model=npn13G2 Nx=4 spiceprefix=X}
T {follower in the loop, 0.4 mA
per emitter (vtrk's density)} 980 -450 0 0 0.2 0.2 {}
T {1.15 < 1.67 < 2.34 mA} 980 -410 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 880 -440 0 1 {name=l28 lab=gnd}
N 880 -410 880 -360 {lab=fb}
N 880 -360 880 -330 {lab=fb}
N 880 -360 1280 -360 {lab=fb}
N 1280 -360 1360 -360 {lab=fb}
C {iopin.sym} 1360 -360 0 0 {name=p3 lab=fb}
T {0.89 < 0.917 < 0.936 V} 1100 -350 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/npn13G2.sym} 860 -300 0 0 {name=Q3S model=npn13G2 Nx=4 spiceprefix=X}
T {Q3's sink: 4 units of vtrk; an HBT puts
~10 fF on fb where a MOS put 150 fF} 980 -310 0 0 0.2 0.2 {}
T {1.16 < 1.67 < 2.34 mA} 980 -270 0 0 0.2 0.2 {layer=8}
C {iopin.sym} 760 -300 0 1 {name=p7 lab=vtrk}
N 760 -300 840 -300 {lab=vtrk}
T {0.925 < 0.942 < 0.952 V} 620 -290 0 0 0.2 0.2 {layer=8}
C {lab_pin.sym} 880 -300 0 1 {name=l34 lab=gnd}
N 880 -270 880 -230 {lab=e3s}
C {lab_wire.sym} 880 -250 3 0 {name=l33 lab=e3s}
T {0.0788 < 0.105 < 0.134 V} 890 -250 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 880 -200 0 0 {name=RE3S model=rppd body=gnd spiceprefix=X w=8u l=1.66u b=0 m=1}
T {62.5 ohm = 250/4, vtrk's 0.1 V} 980 -210 0 0 0.2 0.2 {}
N 880 -170 880 -130 {lab=gnd}
C {lab_pin.sym} 880 -130 0 1 {name=l36 lab=gnd}

N 120 -230 120 60 {lab=in}
N 120 60 120 300 {lab=in}
N 120 60 330 60 {lab=in}
N 120 300 330 300 {lab=in}
N 1280 -360 1280 60 {lab=fb}
N 1280 60 1280 300 {lab=fb}

C {sg13g2_pr/rppd.sym} 360 60 1 0 {name=RF2 model=rppd body=gnd spiceprefix=X w=2u l=2.08u b=0 m=1}
T {Rf second half, 300 ohm} 300 10 0 0 0.2 0.2 {}
N 390 60 760 60 {lab=mid}
N 760 60 1070 60 {lab=mid}
C {lab_wire.sym} 560 60 0 0 {name=l38 lab=mid}
T {0.89 < 0.917 < 0.936 V} 470 70 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 1100 60 1 0 {name=RF1 model=rppd body=gnd spiceprefix=X w=2u l=2.08u b=0 m=1}
T {Rf first half, 300 ohm (Rf = 0.6 kohm):
a 500 uA step moves fb by 0.3 V} 1040 -10 0 0 0.2 0.2 {}
N 1130 60 1280 60 {lab=fb}

C {sg13g2_pr/cap_cmim.sym} 760 130 2 0 {name=CB model=cap_cmim w=17u l=17u m=1 spiceprefix=X}
T {bootstrap: 433 fF >> Mg's gate C,
gate follows mid (cancels the Vds^2 term)} 440 110 0 0 0.2 0.2 {}
N 760 60 760 100 {lab=mid}
N 760 160 760 220 {lab=gmg}
N 760 220 760 260 {lab=gmg}
N 670 220 760 220 {lab=gmg}
C {lab_wire.sym} 720 220 0 0 {name=l47 lab=gmg}
T {0.0569 < 0.0691 < 0.0887 V} 770 220 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rhigh.sym} 640 220 3 0 {name=RG model=rhigh body=gnd spiceprefix=X w=0.5u l=33.7u b=0 m=1}
T {100 kohm: DC gate bias from vagc,
isolates the bootstrap} 430 240 0 0 0.2 0.2 {}
C {iopin.sym} 560 220 0 1 {name=p4 lab=vagc}
N 560 220 610 220 {lab=vagc}

C {sg13g2_pr/sg13_hv_nmos.sym} 760 280 1 0 {name=MG model=sg13_hv_nmos w=24u l=0.45u ng=8 m=1 spiceprefix=X}
T {Mg gain control: ~200 ohm at the vmax
ceiling, twice bias's replica MGR} 820 320 0 0 0.2 0.2 {}
N 790 300 1280 300 {lab=fb}
N 760 300 760 340 {lab=gnd}
C {lab_pin.sym} 760 340 0 1 {name=l44 lab=gnd}
N 390 300 730 300 {lab=xs}
C {lab_wire.sym} 560 300 0 0 {name=l43 lab=xs}
T {0.89 < 0.918 < 0.937 V} 470 310 0 0 0.2 0.2 {layer=8}

C {sg13g2_pr/rppd.sym} 360 300 1 0 {name=RS model=rppd body=gnd spiceprefix=X w=2u l=1.3u b=0 m=1}
T {Rs 200 ohm: Rf || (Rs + Ron)
= Rf/2.5 at full reduction,
halves Mg's swing} 140 235 0 0 0.2 0.2 {}
