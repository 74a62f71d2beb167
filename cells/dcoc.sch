v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcoc: offset-cancellation loop. A Miller integrator on outp - outn drives a degenerated npn sink at in,
so in up (photocurrent) moves outp - outn down, out up and the sink current up} -1200 -960 0 0 0.4 0.4 {}
T {operating points at rest: signoff sim signoff/autia13.toml op, commit 99bb1c6
written min < tt < max over ss_cold, tt and ff_hot} -1200 -860 0 0 0.25 0.25 {}

C {iopin.sym} -1200 -340 0 1 {name=p1 lab=outp}
C {iopin.sym} -1200 -260 0 1 {name=p2 lab=outn}
C {iopin.sym} -1200 -560 0 1 {name=p5 lab=vcc}
C {iopin.sym} -1200 -40 0 1 {name=p6 lab=gnd}
C {iopin.sym} -1200 -120 0 1 {name=p4 lab=ibn}
C {iopin.sym} 1100 -420 0 0 {name=p3 lab=in}
T {outp, outn 0.597 < 0.686 < 0.757 V} -1180 -240 0 0 0.2 0.2 {}
T {in 0.89 < 0.918 < 0.937 V} 980 -400 0 0 0.2 0.2 {}

N -1200 -340 -1030 -340 {lab=outp}
C {sg13g2_pr/rhigh.sym} -1000 -340 3 0 {name=RIM model=rhigh body=gnd spiceprefix=X w=0.5u l=95.6u b=0 m=1}
N -970 -340 -700 -340 {lab=vm}
N -700 -340 -640 -340 {lab=vm}
C {lab_wire.sym} -800 -340 0 0 {name=l1 lab=vm}
T {310k in each input: RC = 0.4 us puts the
loop crossover at 0.2 to 1.0 MHz over corners} -1100 -420 0 0 0.2 0.2 {}
N -700 -340 -700 -640 {lab=vm}
N -700 -640 -30 -640 {lab=vm}
C {sg13g2_pr/cap_cmim.sym} 0 -640 3 0 {name=CIM model=cap_cmim w=29.4u l=29.4u spiceprefix=X m=1}
N 30 -640 480 -640 {lab=out}
N 480 -640 480 -300 {lab=out}
T {1.3 pF integrating cap,
vm to the amplifier output} -40 -720 0 0 0.2 0.2 {}
T {vm 0.597 < 0.686 < 0.757 V} -900 -370 0 0 0.2 0.2 {}

N -1200 -260 -1030 -260 {lab=outn}
C {sg13g2_pr/rhigh.sym} -1000 -260 3 0 {name=RIP model=rhigh body=gnd spiceprefix=X w=0.5u l=95.6u b=0 m=1}
N -970 -260 -860 -260 {lab=vp}
N -860 -260 -440 -260 {lab=vp}
N -440 -260 -440 -340 {lab=vp}
N -440 -340 -400 -340 {lab=vp}
C {lab_wire.sym} -700 -260 0 0 {name=l2 lab=vp}
N -860 -260 -860 -230 {lab=vp}
C {sg13g2_pr/cap_cmim.sym} -860 -200 0 0 {name=CIP model=cap_cmim w=29.4u l=29.4u spiceprefix=X m=1}
C {lab_pin.sym} -860 -170 0 1 {name=l3 lab=gnd}
T {matched 1.3 pF to gnd:
out = (outn - outp) / sRC} -1100 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -460 -500 0 1 {name=MP1 model=sg13_hv_pmos w=40u l=1u ng=4 spiceprefix=X}
C {lab_pin.sym} -480 -530 0 0 {name=l4 lab=vcc}
C {lab_pin.sym} -480 -500 0 0 {name=l5 lab=vcc}
T {20 uA tail, low Vsd,sat: input
common mode up to 1.35 V at 2.375 V
18.3 < 23.6 < 30.9 uA} -640 -600 0 1 0.2 0.2 {}
N -480 -470 -480 -400 {lab=tail}
N -600 -400 -480 -400 {lab=tail}
N -480 -400 -360 -400 {lab=tail}
N -600 -400 -600 -370 {lab=tail}
N -360 -400 -360 -370 {lab=tail}
C {lab_wire.sym} -420 -400 0 0 {name=l6 lab=tail}
T {tail 1.66 < 1.76 < 1.83 V} -460 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -620 -340 0 0 {name=MI1 model=sg13_hv_pmos w=40u l=1u ng=4 spiceprefix=X}
C {lab_pin.sym} -600 -340 0 1 {name=l7 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -340 0 0 {name=MI2 model=sg13_hv_pmos w=40u l=1u ng=4 spiceprefix=X}
C {lab_pin.sym} -360 -340 0 1 {name=l8 lab=vcc}
T {matched inputs, 40u/1u in weak inversion:
low Vsg for headroom, 40 um2 for offset
9.14 < 11.8 < 15.5 uA each} -560 20 0 0 0.2 0.2 {}

N -600 -310 -600 -190 {lab=d1}
N -600 -190 -600 -160 {lab=d1}
N -600 -190 -560 -190 {lab=d1}
N -560 -190 -560 -130 {lab=d1}
N -560 -130 -400 -130 {lab=d1}
C {lab_wire.sym} -480 -130 0 0 {name=l9 lab=d1}
T {d1 1.09 < 1.09 < 1.11 V} -560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 -130 0 1 {name=MN1 model=sg13_hv_nmos w=2u l=2u ng=1 spiceprefix=X}
C {lab_pin.sym} -600 -130 0 0 {name=l10 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 -130 0 0 {name=MN2 model=sg13_hv_nmos w=2u l=2u ng=1 spiceprefix=X}
C {lab_pin.sym} -360 -130 0 1 {name=l11 lab=gnd}
T {2u/2u mirror, 10 uA:
L = 2u for stage-1 gain} -320 -110 0 0 0.2 0.2 {}

N -360 -310 -360 -230 {lab=o1}
N -360 -230 -360 -160 {lab=o1}
N -360 -230 0 -230 {lab=o1}
N 0 -230 0 -300 {lab=o1}
N 0 -300 70 -300 {lab=o1}
N 0 -230 0 -140 {lab=o1}
N 0 -140 300 -140 {lab=o1}
C {lab_wire.sym} -200 -230 0 0 {name=l12 lab=o1}
T {o1, cz 1.09 < 1.09 < 1.12 V} -300 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -300 3 0 {name=RZ model=rppd body=gnd spiceprefix=X w=0.5u l=6u b=0 m=1}
N 130 -300 190 -300 {lab=cz}
C {lab_wire.sym} 160 -300 0 0 {name=l13 lab=cz}
C {sg13g2_pr/cap_cmim.sym} 220 -300 3 0 {name=CC model=cap_cmim w=25.8u l=25.8u spiceprefix=X m=1}
N 250 -300 340 -300 {lab=out}
T {Rz 3.2k ~ 1/gm(MN3): the Miller zero
moves into the left half plane. Cc 1.0 pF:
GBW ~16 MHz, 15 to 20x the loop crossover} 40 -410 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -160 -500 0 0 {name=MP0 model=sg13_hv_pmos w=40u l=1u ng=4 spiceprefix=X}
C {lab_pin.sym} -140 -530 0 1 {name=l14 lab=vcc}
C {lab_pin.sym} -140 -500 0 1 {name=l15 lab=vcc}
N -440 -500 -180 -500 {lab=pb}
N -140 -470 -140 -430 {lab=pb}
N -140 -430 -180 -430 {lab=pb}
N -180 -430 -180 -500 {lab=pb}
N -140 -430 -140 -400 {lab=pb}
N -140 -430 260 -430 {lab=pb}
N 260 -430 260 -500 {lab=pb}
N 260 -500 300 -500 {lab=pb}
C {lab_wire.sym} -300 -500 0 0 {name=l16 lab=pb}
T {PMOS bias diode, W/L = 40 in weak inversion:
low Vsd,sat for the tail
pb 1.49 < 1.68 < 1.88 V} -100 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -370 0 0 {name=MB1 model=sg13_hv_nmos w=2u l=0.5u ng=1 spiceprefix=X}
C {lab_pin.sym} -180 -370 0 0 {name=l17 lab=ibn}
C {lab_pin.sym} -140 -370 0 1 {name=l18 lab=gnd}
C {lab_pin.sym} -140 -340 0 1 {name=l19 lab=gnd}
T {2 x the 10 uA unit of ibn
18.4 < 23.7 < 30.8 uA} -200 -430 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 320 -500 0 0 {name=MP2 model=sg13_hv_pmos w=80u l=1u ng=8 spiceprefix=X}
C {lab_pin.sym} 340 -530 0 1 {name=l20 lab=vcc}
C {lab_pin.sym} 340 -500 0 1 {name=l21 lab=vcc}
T {40 uA load, 2 x MP0} 380 -560 0 0 0.2 0.2 {}
N 340 -470 340 -300 {lab=out}
N 340 -300 340 -170 {lab=out}
N 340 -300 480 -300 {lab=out}
C {lab_wire.sym} 420 -300 0 0 {name=l28 lab=out}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -140 0 0 {name=MN3 model=sg13_hv_nmos w=8u l=2u ng=4 spiceprefix=X}
C {lab_pin.sym} 340 -140 0 1 {name=l22 lab=gnd}
T {second stage, 4 x MN1 at 40 uA: same
density, so o1 sits at d1 (no systematic
offset)  36.9 < 47.6 < 62.2 uA} 470 -130 0 0 0.2 0.2 {}
T {out 0.795 < 0.849 < 0.893 V} 360 -330 0 0 0.2 0.2 {}

N 480 -300 610 -300 {lab=out}
C {sg13g2_pr/rhigh.sym} 640 -300 3 0 {name=RF model=rhigh body=gnd spiceprefix=X w=0.5u l=6.1u b=0 m=1}
N 670 -300 760 -300 {lab=bs}
N 760 -300 880 -300 {lab=bs}
N 760 -300 760 -270 {lab=bs}
C {lab_wire.sym} 820 -300 0 0 {name=l23 lab=bs}
T {20k base filter: a 4 MHz pole
with CF keeps amplifier noise
off the sink, <= 25 mV drop} 560 -400 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 -240 0 0 {name=CF model=cap_cmim w=36.5u l=36.5u spiceprefix=X m=1}
N 760 -210 760 -40 {lab=gnd}
T {2.0 pF, also AC-grounds
the sink base (no Miller)
bs 0.794 < 0.847 < 0.89 V} 560 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/npn13G2.sym} 900 -300 0 0 {name=QS model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 920 -300 0 1 {name=l24 lab=gnd}
T {sink, 35 to 640 uA: one emitter
for the least Ccs, Ccb on in
78.1 < 93.5 < 115 uA} 980 -330 0 0 0.2 0.2 {}
N 920 -330 920 -420 {lab=in}
N 920 -420 920 -450 {lab=in}
N 920 -420 1100 -420 {lab=in}
C {sg13g2_pr/rppd.sym} 920 -480 0 0 {name=RPED model=rppd body=gnd spiceprefix=X w=0.5u l=30u b=0 m=1}
C {lab_pin.sym} 920 -510 0 1 {name=l25 lab=vcc}
T {15.6k pedestal, 100 uA at tt: covers
~100 mV of pairing offset at col} 980 -560 0 0 0.2 0.2 {}
N 920 -270 920 -240 {lab=es}
C {lab_wire.sym} 920 -255 3 0 {name=l26 lab=es}
C {sg13g2_pr/rppd.sym} 920 -210 0 0 {name=RE model=rppd body=gnd spiceprefix=X w=2u l=4.6u b=0 m=1}
N 920 -180 920 -40 {lab=gnd}
T {630 ohm: 0.34 V at 540 uA, Vbc <= 0.26 V
at ff_hot, shot noise cut by 1 + gm Re
es 53.6 < 58.9 < 65.9 mV} 980 -200 0 0 0.2 0.2 {}

N -640 -40 920 -40 {lab=gnd}
C {lab_pin.sym} -640 -40 0 0 {name=l27 lab=gnd}
N -600 -100 -600 -40 {lab=gnd}
N -360 -100 -360 -40 {lab=gnd}
N 340 -110 340 -40 {lab=gnd}
