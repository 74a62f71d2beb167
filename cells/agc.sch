v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 20 0 0 {name=p2 lab=outn}
C {iopin.sym} -400 40 0 0 {name=p3 lab=vagc}
C {iopin.sym} -400 60 0 0 {name=p4 lab=ibn}
C {iopin.sym} -400 80 0 0 {name=p5 lab=vref}
C {iopin.sym} -400 100 0 0 {name=p6 lab=vmax}
C {iopin.sym} -400 120 0 0 {name=p7 lab=vcc}
C {iopin.sym} -400 140 0 0 {name=p8 lab=gnd}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=RHC model=rhigh body=gnd spiceprefix=X w=0.5u l=9.4u b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l1 lab=vcc}
C {lab_pin.sym} 0 130 0 1 {name=l2 lab=hc}
T {~28 kohm: ~50 uA standing current into the diode} 60 140 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 500 100 0 0 {name=QHC model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l3 lab=hd}
C {lab_pin.sym} 480 100 0 0 {name=l4 lab=hd}
C {lab_pin.sym} 520 130 0 1 {name=l5 lab=gnd}
C {lab_pin.sym} 520 100 0 1 {name=l6 lab=gnd}
T {diode: with RHL holds hc a Vbe plus 0.25-0.45 V up (R6): detector Vce <= hc - H} 560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 100 0 0 {name=RHL model=rppd body=gnd spiceprefix=X w=1u l=31u b=0 m=1}
C {lab_pin.sym} 2000 70 0 1 {name=l77 lab=hc}
C {lab_pin.sym} 2000 130 0 1 {name=l78 lab=hd}
T {8 kohm lift: the followers and the replica stay out of saturation with the outputs} 2060 140 0 0 0.15 0.15 {}
T {at 1.4 V (ff_hot, overdriven), so h follows them instead of clamping at one Vbe} 2060 160 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 100 0 0 {name=CHC model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 70 0 1 {name=l7 lab=hc}
C {lab_pin.sym} 1000 130 0 1 {name=l8 lab=gnd}
T {0.94 pF keeps hc still when the followers conduct at the peaks} 1060 140 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1500 100 0 0 {name=QDP model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l9 lab=hc}
C {lab_pin.sym} 1480 100 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 1520 130 0 1 {name=l11 lab=h}
C {lab_pin.sym} 1520 100 0 1 {name=l12 lab=gnd}
T {follower on outp, collector on the held node} 1560 140 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 360 0 0 {name=QDN model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=hc}
C {lab_pin.sym} -20 360 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 20 390 0 1 {name=l15 lab=h}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=gnd}
T {follower on outn: h follows max(outp, outn)} 60 400 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 360 0 0 {name=CH model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 500 330 0 1 {name=l17 lab=h}
C {lab_pin.sym} 500 390 0 1 {name=l18 lab=gnd}
T {1.9 pF hold cap} 560 400 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 360 0 0 {name=RH model=rhigh body=gnd spiceprefix=X w=0.5u l=84u b=0 m=1}
C {lab_pin.sym} 1000 330 0 1 {name=l19 lab=h}
C {lab_pin.sym} 1000 390 0 1 {name=l20 lab=gnd}
T {250 kohm decay: tau ~0.5 us, droop 0.2% per ns between PAM4 peaks} 1060 400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 360 0 0 {name=RCP model=rppd body=gnd spiceprefix=X w=1u l=19u b=0 m=1}
C {lab_pin.sym} 1500 330 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 1500 390 0 1 {name=l22 lab=cm}
T {5 kohm: output common mode (2% of the 100 ohm load)} 1560 400 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 620 0 0 {name=RCN model=rppd body=gnd spiceprefix=X w=1u l=19u b=0 m=1}
C {lab_pin.sym} 0 590 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 0 650 0 1 {name=l24 lab=cm}
T {5 kohm, matched} 60 660 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 620 0 0 {name=RT model=rppd body=gnd spiceprefix=X w=1u l=19u b=0 m=1}
C {lab_pin.sym} 500 590 0 1 {name=l25 lab=cm}
C {lab_pin.sym} 500 650 0 1 {name=l26 lab=b}
T {5 kohm threshold resistor} 560 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 620 0 0 {name=MPT model=sg13_hv_pmos w=1.8u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 650 0 1 {name=l27 lab=b}
C {lab_pin.sym} 980 620 0 0 {name=l28 lab=vref}
C {lab_pin.sym} 1020 590 0 1 {name=l29 lab=vcc}
C {lab_pin.sym} 1020 620 0 1 {name=l30 lab=vcc}
T {10 uA PTAT (1.8 um on vref): b = cm + 10 uA*(5k + 2.5k) = cm + 75 mV} 1060 660 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1500 620 0 0 {name=QR model=npn13G2 Nx=1 spiceprefix=X}
C {lab_pin.sym} 1520 590 0 1 {name=l31 lab=hc}
C {lab_pin.sym} 1480 620 0 0 {name=l32 lab=b}
C {lab_pin.sym} 1520 650 0 1 {name=l33 lab=r}
C {lab_pin.sym} 1520 620 0 1 {name=l34 lab=gnd}
T {replica follower, matched to the detector} 1560 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=CR model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 1 {name=l35 lab=r}
C {lab_pin.sym} 0 910 0 1 {name=l36 lab=gnd}
T {matched hold cap} 60 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 500 880 0 0 {name=RR model=rhigh body=gnd spiceprefix=X w=0.5u l=84u b=0 m=1}
C {lab_pin.sym} 500 850 0 1 {name=l37 lab=r}
C {lab_pin.sym} 500 910 0 1 {name=l38 lab=gnd}
T {matched decay resistor} 560 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 880 0 0 {name=MT model=sg13_hv_pmos w=0.72u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 910 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 980 880 0 0 {name=l40 lab=vref}
C {lab_pin.sym} 1020 850 0 1 {name=l41 lab=vcc}
C {lab_pin.sym} 1020 880 0 1 {name=l42 lab=vcc}
T {4 uA tail (PTAT): vref gives 10 uA per 1.8 um} 1060 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 880 0 0 {name=M1 model=sg13_hv_pmos w=40u l=1u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 910 0 1 {name=l43 lab=d1}
C {lab_pin.sym} 1480 880 0 0 {name=l44 lab=r}
C {lab_pin.sym} 1520 850 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 1520 880 0 1 {name=l46 lab=vcc}
T {input on r: its current sources into vagc. Weak inversion at 2 uA, so that 100 mV of} 1560 920 0 0 0.15 0.15 {}
T {h - r (ff_hot, overdriven) steers ~85% of the tail; the slope factor n is ~1.6} 1560 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1140 0 0 {name=M2 model=sg13_hv_pmos w=40u l=1u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l47 lab=d2}
C {lab_pin.sym} -20 1140 0 0 {name=l48 lab=h}
C {lab_pin.sym} 20 1110 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 20 1140 0 1 {name=l50 lab=vcc}
T {input on h: its current sinks from vagc. Matched to M1} 60 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1140 0 0 {name=M3 model=sg13_hv_nmos w=1u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1110 0 1 {name=l51 lab=d1}
C {lab_pin.sym} 480 1140 0 0 {name=l52 lab=d1}
C {lab_pin.sym} 520 1170 0 1 {name=l53 lab=gnd}
C {lab_pin.sym} 520 1140 0 1 {name=l54 lab=gnd}
T {diode} 560 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1140 0 0 {name=M4 model=sg13_hv_nmos w=1u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1110 0 1 {name=l55 lab=d2}
C {lab_pin.sym} 980 1140 0 0 {name=l56 lab=d2}
C {lab_pin.sym} 1020 1170 0 1 {name=l57 lab=gnd}
C {lab_pin.sym} 1020 1140 0 1 {name=l58 lab=gnd}
T {diode} 1060 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1140 0 0 {name=M5 model=sg13_hv_nmos w=1u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 1110 0 1 {name=l59 lab=d5}
C {lab_pin.sym} 1480 1140 0 0 {name=l60 lab=d1}
C {lab_pin.sym} 1520 1170 0 1 {name=l61 lab=gnd}
C {lab_pin.sym} 1520 1140 0 1 {name=l62 lab=gnd}
T {mirrors M1's current up to the PMOS mirror} 1560 1180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=M6 model=sg13_hv_nmos w=1u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l63 lab=vagc}
C {lab_pin.sym} -20 1400 0 0 {name=l64 lab=d2}
C {lab_pin.sym} 20 1430 0 1 {name=l65 lab=gnd}
C {lab_pin.sym} 20 1400 0 1 {name=l66 lab=gnd}
T {sinks M2's current from vagc} 60 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1400 0 0 {name=M7 model=sg13_hv_pmos w=60u l=2u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1430 0 1 {name=l67 lab=d5}
C {lab_pin.sym} 480 1400 0 0 {name=l68 lab=d5}
C {lab_pin.sym} 520 1370 0 1 {name=l69 lab=vmax}
C {lab_pin.sym} 520 1400 0 1 {name=l70 lab=vcc}
T {PMOS diode from vmax, weak inversion (60u/2u)} 560 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1400 0 0 {name=M8 model=sg13_hv_pmos w=60u l=2u ng=6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 1430 0 1 {name=l71 lab=vagc}
C {lab_pin.sym} 980 1400 0 0 {name=l72 lab=d5}
C {lab_pin.sym} 1020 1370 0 1 {name=l73 lab=vmax}
C {lab_pin.sym} 1020 1400 0 1 {name=l74 lab=vcc}
T {sources M1's current into vagc, never above vmax. Weak inversion, so that it sources} 1060 1440 0 0 0.15 0.15 {}
T {M2's leftover current with ~10 mV across it and vagc rails at vmax} 1060 1460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1400 0 0 {name=CA model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 1 {name=l75 lab=vagc}
C {lab_pin.sym} 1500 1430 0 1 {name=l76 lab=gnd}
T {10 pF integrating cap: loop crossover ~100 kHz, below the decay pole} 1560 1440 0 0 0.15 0.15 {}
T {agc: differential peak detector against a replica detector plus threshold, then a transconductance} -400 -400 0 0 0.2 0.2 {}
T {amplifier integrating on CA into vagc. vagc rises when the output's peak exceeds the threshold} -400 -380 0 0 0.2 0.2 {}
T {(0.32 to 0.48 Vpp differential from ss_cold to ff_hot, 1 GHz sine), lowering Mg's resistance} -400 -360 0 0 0.2 0.2 {}
T {across Rf. The output stage's PMOS mirror hangs from vmax, so vagc can never pass the ceiling set} -400 -340 0 0 0.2 0.2 {}
T {by the replica Mg in bias; the low rail (0.05-0.07 V) is full gain with Mg off.} -400 -320 0 0 0.2 0.2 {}
T {-- held collector node: detector HBTs that cut off between peaks see at most HC - H (< 1 V)} -400 -300 0 0 0.2 0.2 {}
T {-- peak detector} -400 -280 0 0 0.2 0.2 {}
T {-- replica detector at the output common mode plus the threshold} -400 -260 0 0 0.2 0.2 {}
T {-- transconductance amplifier: PMOS inputs (h, r sit at 0.25-0.75 V), folded to an output whose} -400 -240 0 0 0.2 0.2 {}
T {sourcing mirror hangs from vmax (the ceiling) and whose sinking mirror reaches ~0.06 V (full gain)} -400 -220 0 0 0.2 0.2 {}
