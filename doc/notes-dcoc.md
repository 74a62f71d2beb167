# dcoc: DC offset-cancellation loop

Cell: `cells/dcoc.sch` / `cells/dcoc.sym`, ports `outp outn in ibn vcc gnd`.

## What it does
A Miller integrator senses outp-outn and drives an emitter-degenerated npn13G2 sink whose
collector is the TIA input `in`. It sinks the average photocurrent (0..500 uA) plus a pedestal
(an rppd from vcc into `in`), so no DC flows in Rf.
Loop sign: more photocurrent into `in` makes outp-outn go negative, so the integrator output
goes up and the sink current rises. The integrator has outp through R to the inverting input and
outn through R to the non-inverting input, with C from the inverting input to the output and a
matched C from the non-inverting input to gnd. That gives out = (outn - outp)/(sRC).

## Decisions
- Amplifier: two stages. The first stage is a PMOS pair (XMI1/2, 40u/1u, 10 uA each, weak
  inversion) with an NMOS mirror load (2u/2u). The second stage is an NMOS common source (XMN3,
  4x the mirror, 40 uA) with a PMOS current-source load. It is Miller-compensated with Cc = 1.0 pF
  in series with Rz = 3.2 kohm rppd. A PMOS input was chosen because the inputs sit at
  0.95..1.35 V. With 2.375 V at ss_cold the tail keeps 0.12 V at CM = 1.35 V. The NMOS second
  stage runs at the mirror's current density, so o1 sits at d1 and there is no systematic offset.
- Bias: XMB1 (2u/0.5u on ibn) sinks 20 uA from the PMOS diode XMP0. That current is copied to the
  tail (20 uA) and to the second-stage load (40 uA). PMOS devices are W/L = 40 so that Vsd,sat is
  low. The measured currents are about 1.3x nominal because XMB1 sits at a higher Vds than the
  ibn diode (L = 0.5u).
- Integrator: R = 310 kohm rhigh, C = 1.3 pF cmim. The first cut used R = 200 kohm, which put
  the crossover at 1.55 MHz at ff_hot (rhigh is -25 % in bcs and -2300 ppm/K). At 310 kohm the
  worst-case crossover is 1.04 MHz (ff_hot, 500 uA).
- Sink: npn13G2 Nx=1 with 630 ohm rppd in the emitter (0.34 V at 540 uA). There is a 20 kohm /
  2 pF RC (4 MHz) between the amplifier and the base. It keeps the amplifier's and the resistor's
  noise out of `in` above a few MHz. Base-current drop is at most 24 mV (ss_cold).
- Pedestal: 15.6 kohm rppd, about 100 uA at tt. It was 38.7 kohm (40 uA at tt, 31 uA at ss_cold,
  50 uA at ff_hot) until the mismatch run showed the loop out of range at no photocurrent in one
  sample (design notes, item 10). The table below is from the 38.7 kohm version. The first
  cut used rhigh, which gave 33..64 uA, and the higher ff_hot pedestal put the noise at
  4.16 pA/rtHz. rppd tracks the corners better (+-10 %, +170 ppm/K). Its cost is about 7 fF of
  distributed parasitic on `in`, against about 1 fF for the rhigh version.

## Bench (in /tmp/dcoc, not part of the IP)
- The TIA stand-in is a noiseless 90 ohm (G element) from `in` to V_in0 (0.95 / 1.05 / 0.85 V).
  outp/outn = vcm -+ 0.5*1100/90*(v(in)-V_in0), each driven through 10 ohm (noisy=0) with 100 fF.
- ibn comes from an ideal 40 uA into an sg13_hv_nmos 4u/0.5u diode.
- The loop gain uses Tian's double-injection probe (voltage and current) at the sink base, between
  the RC filter node and the base, with the DC loop closed. The amplifier's own loop uses the same
  probe in series with the integrating cap at the amplifier output, measured twice: with the DC
  loop closed, and with the DC loop AC-opened at the base (1e9 H / 1 F).
- Decks are made by `gen.py` from the xschem netlist of `cells/dcoc.sch`; the run was
  `./runall.sh tt ss_cold ff_hot`. Headers are /tmp/hdr_*.sp.

## Results (xschem netlist of the committed schematic)
| | tt | ss_cold | ff_hot |
|---|---|---|---|
| residual offset outp-outn, 0..500 uA, CM 0.95/1.0 V | -7..+27 uV | -6..+27 uV | -5..+32 uV |
| same, CM 1.35 V | +6..+36 uV | +89..+117 uV | +2..+36 uV |
| loop crossover at 0 / 250 / 500 uA (MHz) | 0.31 / 0.53 / 0.56 | 0.19 / 0.32 / 0.34 | 0.56 / 0.97 / 1.04 |
| loop PM at 0 / 250 / 500 uA (deg) | 84.7 / 81.0 / 80.6 | 85.5 / 82.4 / 82.1 | 83.5 / 78.9 / 78.1 |
| amplifier loop: crossover, PM (DC loop closed / opened) | 16.5 MHz, 69.2 / 69.9 | 18.0 MHz, 73.9 / 74.1 | 14.6 MHz, 63.2 / 65.3 |
| amplifier output, 0..500 uA | 0.790..1.205 V | 0.837..1.286 V | 0.730..1.114 V |
| sink Vce max / Vbc max | 0.925 / 0.240 V | 1.028 / 0.212 V | 0.821 / 0.256 V |
| Vbc = 0.3 V reached at photocurrent | 585 uA | 614 uA | 567 uA |
| sink current at 0 uA (pedestal) | 40.0 uA | 31.3 uA | 50.4 uA |
| supply current beyond the sink | 105 uA | 111 uA | 102 uA |
| input noise at 0 uA: 100 MHz / 1 GHz / rms mean 10 MHz..7 GHz (pA/rtHz) | 3.43 / 3.33 / 3.36 | 3.01 / 2.97 / 2.98 | 3.96 / 3.73 / 3.80 |
| step 0->500 uA: settle to 1 mV / overshoot | 1.5 us / none | 2.6 us / none | 0.8 us / none |
| step 500->0 uA: settle to 1 mV | 2.3 us | 3.8 us | 1.2 us |

- Operating points at tt (CM 1.0 V, 0 uA): tail 1.988 V, d1 1.115 V, o1 1.122 V, out 0.790 V.
  At ss_cold: tail 2.024 V, out 0.837 V. At ff_hot: tail 1.940 V, out 0.730 V.
- Noise at 1 GHz (ff_hot) splits into: Re thermal (about 3.2 pA), sink collector shot noise
  (2.1 pA), base resistances (about 1.5 pA) and pedestal (0.9 pA). Below 10 MHz the noise rises:
  9 pA at 10 MHz and 34 pA at 1 MHz (tt). That is filter and amplifier noise through the sink,
  inside or near the loop's high-pass corner.
- Offset stays below 1 mV up to 900 uA photocurrent at all three corners, but the sink enters
  Vbc > 0.3 V above about 570 uA (ff_hot).
- MOS mismatch at tt (mos_tt_mismatch, 60 runs, MOS only): residual offset sigma 2.0 mV,
  mean -0.4 mV, range -4.9..+4.0 mV. 3 sigma is about 6 mV, against the 10 mV limit. This is
  dominated by the 2u/2u NMOS mirror.

## Failures, cause and fix
- The amplifier-PM measurement first reported the low-frequency 0 dB crossing (0.8 MHz). The
  return ratio through the cap rises at low frequency, because C is open at DC. Fix: take the
  last falling crossing and the wrapped phase.
- ff_hot crossover was 1.55 MHz with R = 200 kohm (rhigh bcs plus hot). Fix: R = 310 kohm.
- ff_hot noise was 4.16 pA/rtHz with an rhigh pedestal (64 uA there). Fix: rppd pedestal, giving
  50 uA and 3.80 pA/rtHz.
- At ss_cold with CM = 1.35 V the offset was 0.38 mV: the tail had only 0.09 V. Fix: input pair
  and PMOS bias/tail widened from 20u to 40u, giving 0.12 V and 0.12 mV.
- The .noise deck first aborted because the input source had no AC value. Fix: alter acmag=1 only
  in the noise deck, so the loop-gain probes stay clean.

## Not run
- Nothing was simulated against the real TIA, only the linear stand-in.
- No mismatch on the HBT or resistors, no ss/ff mismatch, no start-up from supply ramp, no PSRR.
- No layout or extraction.
