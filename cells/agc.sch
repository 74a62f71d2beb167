v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {agc: peak detector on outp/outn against a replica at the output common mode plus a threshold,
then a transconductance amplifier integrating on CA into vagc, which never passes vmax} -1300 -860 0 0 0.4 0.4 {}
T {operating points at rest: signoff sim signoff/autia13.toml op, commit 99bb1c6
written min < tt < max over ss_cold, tt and ff_hot} -1300 -760 0 0 0.25 0.25 {}

C {iopin.sym} -1300 -560 0 1 {name=p7 lab=vcc}
C {iopin.sym} -1300 560 0 1 {name=p8 lab=gnd}
N -1300 -560 -700 -560 {lab=vcc}
N -1300 560 1440 560 {lab=gnd}

C {iopin.sym} -1300 -60 0 1 {name=p2 lab=outn}
C {iopin.sym} -1300 60 0 1 {name=p1 lab=outp}
C {iopin.sym} -1300 300 0 1 {name=p5 lab=vref}
C {iopin.sym} -1300 360 0 1 {name=p6 lab=vmax}
C {iopin.sym} -1300 420 0 1 {name=p4 lab=ibn}
C {iopin.sym} 1640 260 0 0 {name=p3 lab=vagc}
T {outp, outn 0.597 < 0.686 < 0.757 V} -1280 80 0 0 0.2 0.2 {}
T {1.32 < 1.49 < 1.64 V} -1260 290 0 0 0.2 0.2 {}
T {2.29 < 2.29 < 2.34 V} -1260 350 0 0 0.2 0.2 {}
T {not used in this cell} -1260 410 0 0 0.2 0.2 {}

C {sg13g2_pr/rhigh.sym} -1100 -480 0 0 {name=RHC model=rhigh body=gnd spiceprefix=X w=0.5u l=9.4u b=0 m=1}
N -1100 -560 -1100 -510 {lab=vcc}
T {28k: ~50 uA
into the diode} -1140 -500 0 1 0.2 0.2 {}
N -1100 -450 -1100 -400 {lab=hc}
N -1100 -400 -960 -400 {lab=hc}
N -1100 -400 -1100 -330 {lab=hc}
C {lab_wire.sym} -1020 -400 0 0 {name=l1 lab=hc}
T {hc 1.08 < 1.12 < 1.21 V} -1140 -430 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -960 -370 0 0 {name=CHC model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} -960 -340 0 1 {name=l2 lab=gnd}
T {0.94 pF holds hc still
when the followers conduct
at the peaks} -860 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1100 -300 0 0 {name=RHL model=rppd body=gnd spiceprefix=X w=1u l=31u b=0 m=1}
T {8k lift: the followers and
the replica stay out of
saturation at 1.4 V outputs} -1140 -320 0 1 0.2 0.2 {}
N -1100 -270 -1100 -220 {lab=hd}
N -1100 -220 -1100 -190 {lab=hd}
N -1140 -220 -1100 -220 {lab=hd}
N -1140 -220 -1140 -160 {lab=hd}
C {lab_wire.sym} -1120 -220 0 0 {name=l3 lab=hd}
T {hd 0.711 < 0.767 < 0.813 V} -1160 -250 0 1 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1120 -160 0 0 {name=QHC model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} -1100 -160 0 1 {name=l4 lab=gnd}
C {lab_pin.sym} -1100 -130 0 1 {name=l5 lab=gnd}
T {diode: hc = Vbe + 0.25..0.45 V,
so a detector sees Vce <= hc - h
29.9 < 44.1 < 68.6 uA} -1180 -150 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -720 -470 0 0 {name=MPT model=sg13_hv_pmos w=1.8u l=0.5u ng=1 m=1 spiceprefix=X}
N -700 -560 -700 -500 {lab=vcc}
C {lab_pin.sym} -740 -470 0 0 {name=l6 lab=vref}
C {lab_pin.sym} -700 -470 0 1 {name=l7 lab=vcc}
T {10 uA PTAT on vref:
b = cm + 10 uA * 7.5k
7.69 < 10.2 < 13.7 uA} -620 -540 0 0 0.2 0.2 {}
N -700 -440 -700 -380 {lab=b}
N -700 -380 -700 -330 {lab=b}
N -700 -380 -460 -380 {lab=b}
C {lab_wire.sym} -560 -380 0 0 {name=l8 lab=b}
T {b 0.69 < 0.763 < 0.82 V} -620 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -300 2 0 {name=RT model=rppd body=gnd spiceprefix=X w=1u l=19u b=0 m=1}
T {5k threshold} -680 -320 0 0 0.2 0.2 {}
N -700 -270 -700 -200 {lab=cm}
N -800 -200 -700 -200 {lab=cm}
N -700 -200 -600 -200 {lab=cm}
C {lab_wire.sym} -650 -200 0 0 {name=l9 lab=cm}
T {cm 0.628 < 0.712 < 0.778 V} -680 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -800 -170 2 0 {name=RCN model=rppd body=gnd spiceprefix=X w=1u l=19u b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 -170 2 0 {name=RCP model=rppd body=gnd spiceprefix=X w=1u l=19u b=0 m=1}
T {5k each, matched: output
common mode at 2 % of
the 100 ohm load} -580 -160 0 0 0.2 0.2 {}
N -1300 -60 -800 -60 {lab=outn}
N -800 -60 -800 -140 {lab=outn}
N -1300 60 -600 60 {lab=outp}
N -600 60 -600 -140 {lab=outp}
N -600 60 -260 60 {lab=outp}

C {sg13g2_pr/npn13G2.sym} -440 -380 0 0 {name=QR model=npn13G2 Nx=1 spiceprefix=X}
N -420 -410 -420 -450 {lab=hc}
C {lab_pin.sym} -420 -450 0 1 {name=l10 lab=hc}
C {lab_pin.sym} -420 -380 0 1 {name=l11 lab=gnd}
T {replica follower,
matched to the detector
0.291 < 0.437 < 0.709 uA} -340 -470 0 0 0.2 0.2 {}
N -420 -350 -420 -300 {lab=r}
N -420 -300 -300 -300 {lab=r}
N -300 -300 -180 -300 {lab=r}
N -180 -300 300 -300 {lab=r}
N 300 -300 300 -480 {lab=r}
N 300 -480 1000 -480 {lab=r}
N 1000 -480 1000 -200 {lab=r}
N 1000 -200 980 -200 {lab=r}
C {lab_wire.sym} 100 -300 0 0 {name=l12 lab=r}
T {r 0.11 < 0.119 < 0.127 V} 60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -270 0 0 {name=CR model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} -300 -240 0 1 {name=l13 lab=gnd}
C {sg13g2_pr/rhigh.sym} -180 -270 0 0 {name=RR model=rhigh body=gnd spiceprefix=X w=0.5u l=84u b=0 m=1}
C {lab_pin.sym} -180 -240 0 1 {name=l14 lab=gnd}
T {hold cap and decay
matched to CH, RH} -60 -280 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} -240 60 0 0 {name=QDP model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} -220 60 0 1 {name=l15 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 40 60 0 0 {name=QDN model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 20 60 0 0 {name=l16 lab=outn}
C {lab_pin.sym} 60 60 0 1 {name=l17 lab=gnd}
N -220 30 -220 -40 {lab=hc}
N -220 -40 60 -40 {lab=hc}
N 60 -40 60 30 {lab=hc}
C {lab_pin.sym} -220 -40 0 0 {name=l18 lab=hc}
T {followers on outp and outn,
collectors on the held node:
h follows max(outp, outn)
95.7 < 136 < 205 nA each} -200 -160 0 0 0.2 0.2 {}
N -220 90 -220 160 {lab=h}
N -220 160 60 160 {lab=h}
N 60 90 60 160 {lab=h}
N 60 160 160 160 {lab=h}
N 160 160 260 160 {lab=h}
N 260 160 380 160 {lab=h}
N 380 160 380 -200 {lab=h}
N 380 -200 400 -200 {lab=h}
C {lab_wire.sym} -80 160 0 0 {name=l19 lab=h}
T {h 0.0726 < 0.0741 < 0.0741 V} -200 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 190 0 0 {name=CH model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 160 220 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/rhigh.sym} 260 190 0 0 {name=RH model=rhigh body=gnd spiceprefix=X w=0.5u l=84u b=0 m=1}
C {lab_pin.sym} 260 220 0 1 {name=l21 lab=gnd}
T {CH 1.9 pF hold, RH 250k decay:
tau ~0.5 us, droop 0.2 % per ns
between PAM4 peaks} 100 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 620 -390 0 0 {name=MT model=sg13_hv_pmos w=0.72u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -420 0 1 {name=l22 lab=vcc}
C {lab_pin.sym} 600 -390 0 0 {name=l23 lab=vref}
C {lab_pin.sym} 640 -390 0 1 {name=l24 lab=vcc}
T {4 uA PTAT tail
(10 uA per 1.8 um)
3.18 < 4.3 < 5.77 uA} 740 -440 0 0 0.2 0.2 {}
N 640 -360 640 -290 {lab=tail}
N 440 -290 640 -290 {lab=tail}
N 640 -290 940 -290 {lab=tail}
N 440 -290 440 -230 {lab=tail}
N 940 -290 940 -230 {lab=tail}
C {lab_wire.sym} 540 -290 0 0 {name=l25 lab=tail}
T {tail 1.19 < 1.24 < 1.27 V} 660 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -200 0 0 {name=M2 model=sg13_hv_pmos w=40u l=1u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 440 -200 0 1 {name=l26 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -200 0 1 {name=M1 model=sg13_hv_pmos w=40u l=1u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 940 -200 0 0 {name=l27 lab=vcc}
T {40u/1u pair in weak inversion
at 2 uA: 100 mV of h - r
steers ~85 % of the tail
(slope factor n ~1.6)} 560 -240 0 0 0.2 0.2 {}

N 440 -170 440 400 {lab=d2}
N 440 400 440 430 {lab=d2}
N 440 400 480 400 {lab=d2}
N 480 400 480 460 {lab=d2}
N 480 460 480 520 {lab=d2}
N 480 520 1240 520 {lab=d2}
N 1240 520 1240 460 {lab=d2}
C {lab_wire.sym} 440 300 3 0 {name=l28 lab=d2}
T {d2 0.94 < 0.942 < 0.952 V
M2, M4 2.26 < 3.06 < 4.08 uA} 460 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 460 0 1 {name=M4 model=sg13_hv_nmos w=1u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 440 460 0 0 {name=l29 lab=gnd}
N 440 490 440 560 {lab=gnd}

N 940 -170 940 400 {lab=d1}
N 940 400 940 430 {lab=d1}
N 940 400 980 400 {lab=d1}
N 980 400 980 460 {lab=d1}
N 980 460 1060 460 {lab=d1}
C {lab_wire.sym} 940 300 3 0 {name=l30 lab=d1}
T {d1 0.775 < 0.807 < 0.842 V
M1, M3 0.917 < 1.24 < 1.7 uA} 700 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 460 0 1 {name=M3 model=sg13_hv_nmos w=1u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 940 460 0 0 {name=l31 lab=gnd}
N 940 490 940 560 {lab=gnd}
T {1u/2u diodes and mirrors} 600 420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1080 460 0 0 {name=M5 model=sg13_hv_nmos w=1u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 460 0 1 {name=l32 lab=gnd}
N 1100 490 1100 560 {lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 60 0 1 {name=M7 model=sg13_hv_pmos w=60u l=2u ng=6 m=1 spiceprefix=X}
N 1100 30 1100 0 {lab=vmax}
C {lab_pin.sym} 1100 0 0 0 {name=l33 lab=vmax}
C {lab_pin.sym} 1100 60 0 0 {name=l34 lab=vcc}
N 1100 90 1100 130 {lab=d5}
N 1100 130 1140 130 {lab=d5}
N 1140 130 1140 60 {lab=d5}
N 1140 60 1240 60 {lab=d5}
N 1100 130 1100 430 {lab=d5}
C {lab_wire.sym} 1100 300 3 0 {name=l35 lab=d5}
T {d5 1.5 < 1.55 < 1.67 V
0.956 < 1.29 < 1.76 uA} 1080 200 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 60 0 0 {name=M8 model=sg13_hv_pmos w=60u l=2u ng=6 m=1 spiceprefix=X}
N 1280 30 1280 0 {lab=vmax}
C {lab_pin.sym} 1280 0 0 1 {name=l36 lab=vmax}
C {lab_pin.sym} 1280 60 0 1 {name=l37 lab=vcc}
T {60u/2u mirror from vmax, weak inversion:
M8 sources M2's leftover with ~10 mV
across it, so vagc rails at vmax} 1080 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 460 0 0 {name=M6 model=sg13_hv_nmos w=1u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 460 0 1 {name=l38 lab=gnd}
N 1280 490 1280 560 {lab=gnd}
T {M6 sinks M2's current
0.965 < 1.3 < 1.78 uA} 1300 400 0 0 0.2 0.2 {}

N 1280 90 1280 260 {lab=vagc}
N 1280 260 1280 430 {lab=vagc}
N 1280 260 1440 260 {lab=vagc}
N 1440 260 1440 320 {lab=vagc}
N 1440 260 1640 260 {lab=vagc}
C {sg13g2_pr/cap_cmim.sym} 1440 350 0 0 {name=CA model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
N 1440 380 1440 560 {lab=gnd}
T {10 pF integrating cap:
loop crossover ~100 kHz,
below the decay pole} 1460 420 0 0 0.2 0.2 {}
T {vagc 56.9 < 69.1 < 88.7 mV
(full gain at rest)} 1320 180 0 0 0.2 0.2 {}
