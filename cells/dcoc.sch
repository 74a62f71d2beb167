v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 20 0 0 {name=p2 lab=outn}
C {iopin.sym} -400 40 0 0 {name=p3 lab=in}
C {iopin.sym} -400 60 0 0 {name=p4 lab=ibn}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vcc}
C {iopin.sym} -400 100 0 0 {name=p6 lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MB1 model=sg13_hv_nmos w=2u l=0.5u ng=1 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=pb}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=ibn}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=gnd}
T {20 uA from ibn (2 x the 1u/0.5u 10 uA unit) into the PMOS bias diode} 60 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 100 0 0 {name=MP0 model=sg13_hv_pmos w=40u l=1u ng=4 spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 480 100 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 520 70 0 1 {name=l7 lab=vcc}
C {lab_pin.sym} 520 100 0 1 {name=l8 lab=vcc}
T {PMOS bias diode, 20 uA; W/L=40 weak inversion gives the tail a low Vsd,sat} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=MP1 model=sg13_hv_pmos w=40u l=1u ng=4 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 980 100 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 1020 70 0 1 {name=l11 lab=vcc}
C {lab_pin.sym} 1020 100 0 1 {name=l12 lab=vcc}
T {20 uA tail = XMP0; low Vsd,sat keeps input CM up to 1.35 V at vdd 2.375 V} 1060 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 100 0 0 {name=MP2 model=sg13_hv_pmos w=80u l=1u ng=8 spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1480 100 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1520 70 0 1 {name=l15 lab=vcc}
C {lab_pin.sym} 1520 100 0 1 {name=l16 lab=vcc}
T {40 uA second-stage load (2 x XMP0)} 1560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=MI1 model=sg13_hv_pmos w=40u l=1u ng=4 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l17 lab=d1}
C {lab_pin.sym} -20 360 0 0 {name=l18 lab=vm}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 360 0 1 {name=l20 lab=vcc}
T {inverting input, 10 uA, W/L=40 weak inversion: low Vsg for CM headroom, 40 um2 for offset} 60 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 360 0 0 {name=MI2 model=sg13_hv_pmos w=40u l=1u ng=4 spiceprefix=X}
C {lab_pin.sym} 520 390 0 1 {name=l21 lab=o1}
C {lab_pin.sym} 480 360 0 0 {name=l22 lab=vp}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 520 360 0 1 {name=l24 lab=vcc}
T {non-inverting input, matched to XMI1} 560 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 360 0 0 {name=MN1 model=sg13_hv_nmos w=2u l=2u ng=1 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l25 lab=d1}
C {lab_pin.sym} 980 360 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 1020 390 0 1 {name=l27 lab=gnd}
C {lab_pin.sym} 1020 360 0 1 {name=l28 lab=gnd}
T {mirror diode, 10 uA; L=2u for stage-1 gain} 1060 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 360 0 0 {name=MN2 model=sg13_hv_nmos w=2u l=2u ng=1 spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l29 lab=o1}
C {lab_pin.sym} 1480 360 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 1520 390 0 1 {name=l31 lab=gnd}
C {lab_pin.sym} 1520 360 0 1 {name=l32 lab=gnd}
T {mirror output, matched to XMN1} 1560 400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 620 0 0 {name=MN3 model=sg13_hv_nmos w=8u l=2u ng=4 spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l33 lab=out}
C {lab_pin.sym} -20 620 0 0 {name=l34 lab=o1}
C {lab_pin.sym} 20 650 0 1 {name=l35 lab=gnd}
C {lab_pin.sym} 20 620 0 1 {name=l36 lab=gnd}
T {second stage, 4 x XMN1 at 40 uA: same density so o1 sits at d1 (no systematic offset)} 60 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 620 0 0 {name=RZ model=rppd body=gnd spiceprefix=X w=0.5u l=6u b=0 m=1}
C {lab_pin.sym} 500 590 0 1 {name=l37 lab=o1}
C {lab_pin.sym} 500 650 0 1 {name=l38 lab=cz}
T {3.2 kohm ~ 1/gm(XMN3): moves the Miller zero into the left half plane} 560 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 620 0 0 {name=CC model=cap_cmim w=25.8u l=25.8u spiceprefix=X m=1}
C {lab_pin.sym} 1000 590 0 1 {name=l39 lab=cz}
C {lab_pin.sym} 1000 650 0 1 {name=l40 lab=out}
T {1.0 pF Miller cap: amplifier GBW ~ 16 MHz, 15-20x the DC-loop crossover} 1060 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1500 620 0 0 {name=RIM model=rhigh body=gnd spiceprefix=X w=0.5u l=95.6u b=0 m=1}
C {lab_pin.sym} 1500 590 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 1500 650 0 1 {name=l42 lab=vm}
T {310 kohm integrator input: RC = 0.4 us puts the DC-loop crossover at 0.2-1.0 MHz over corners} 1560 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 880 0 0 {name=RIP model=rhigh body=gnd spiceprefix=X w=0.5u l=95.6u b=0 m=1}
C {lab_pin.sym} 0 850 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 0 910 0 1 {name=l44 lab=vp}
T {matched 310 kohm on the non-inverting side} 60 920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 880 0 0 {name=CIM model=cap_cmim w=29.4u l=29.4u spiceprefix=X m=1}
C {lab_pin.sym} 500 850 0 1 {name=l45 lab=vm}
C {lab_pin.sym} 500 910 0 1 {name=l46 lab=out}
T {1.3 pF integrating cap, inverting input to amplifier output} 560 920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 880 0 0 {name=CIP model=cap_cmim w=29.4u l=29.4u spiceprefix=X m=1}
C {lab_pin.sym} 1000 850 0 1 {name=l47 lab=vp}
C {lab_pin.sym} 1000 910 0 1 {name=l48 lab=gnd}
T {matched 1.3 pF to gnd: out = (outn - outp)/(sRC)} 1060 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1500 880 0 0 {name=RF model=rhigh body=gnd spiceprefix=X w=0.5u l=6.1u b=0 m=1}
C {lab_pin.sym} 1500 850 0 1 {name=l49 lab=out}
C {lab_pin.sym} 1500 910 0 1 {name=l50 lab=bs}
T {20 kohm base filter: with XCF a 4 MHz pole that keeps amplifier noise off the sink; base-current drop <= 25 mV} 1560 920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1140 0 0 {name=CF model=cap_cmim w=36.5u l=36.5u spiceprefix=X m=1}
C {lab_pin.sym} 0 1110 0 1 {name=l51 lab=bs}
C {lab_pin.sym} 0 1170 0 1 {name=l52 lab=gnd}
T {2.0 pF base filter cap, also AC-grounds the sink base (Ccb to ground, no Miller)} 60 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 1140 0 0 {name=QS model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 520 1110 0 1 {name=l53 lab=in}
C {lab_pin.sym} 480 1140 0 0 {name=l54 lab=bs}
C {lab_pin.sym} 520 1170 0 1 {name=l55 lab=es}
C {lab_pin.sym} 520 1140 0 1 {name=l56 lab=gnd}
T {sink, 35-640 uA; one emitter for the least Ccs/Ccb on in} 560 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 1140 0 0 {name=RE model=rppd body=gnd spiceprefix=X w=2u l=4.6u b=0 m=1}
C {lab_pin.sym} 1000 1110 0 1 {name=l57 lab=es}
C {lab_pin.sym} 1000 1170 0 1 {name=l58 lab=gnd}
T {630 ohm degeneration: 0.34 V at 540 uA, Vbc <= 0.26 V at ff_hot; cuts collector shot noise by 1+gm*Re} 1060 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 1140 0 0 {name=RPED model=rppd body=gnd spiceprefix=X w=0.5u l=30u b=0 m=1}
C {lab_pin.sym} 1500 1110 0 1 {name=l59 lab=vcc}
C {lab_pin.sym} 1500 1170 0 1 {name=l60 lab=in}
T {15.6 kohm pedestal, 100 uA at tt: covers about 100 mV of pairing offset at col at 2.375 V} 1560 1180 0 0 0.15 0.15 {}
T {dcoc: DC offset-cancellation loop. Miller integrator on outp-outn drives a degenerated npn sink at in.} -400 -240 0 0 0.2 0.2 {}
T {Loop: in up (photocurrent) -> outp-outn down -> integrator out up -> sink current up. Amp: PMOS pair, NMOS mirror, NMOS CS second stage, Miller Cc+Rz.} -400 -220 0 0 0.2 0.2 {}
