# bias: design notes

Ports: `ibn vcas vref vmax vcc gnd`. Source: `cells/bias.sch` (49 kit devices).
Benches in this note are scratch ngspice decks (DC op, DC op with loads, 10 us
supply-ramp transient) run on the xschem netlist of `bias.sch` at tt, ss_cold
(ss, wcs, -20 C, 2.375 V) and ff_hot (ff, bcs, 85 C, 2.625 V). No Monte Carlo,
no AC loop-gain analysis, no layout were run.

## Blocks and decisions
- **PTAT core**: Q1 (Nx=1, diode) and Q2 (Nx=8) with R1 = 2.79 kohm rppd in
  Q2's emitter, hv PMOS mirror (units of w=4u l=1u = 10 uA), 20 uA per branch
  at tt. Q2's collector sits on the PMOS diode through RC = 14.2 kohm: its drop
  is (RC/R1)·VT·ln8, a PTAT 0.28 V that holds Vce(Q2) at 1.02..1.19 V (without
  it Vce(Q2) = vcc - Vsg reaches ~1.7 V at ff_hot).
- **Start-up**: a weak PMOS (w=0.5u l=20u, 1.2 uA) pulls `sg` high; XMSU then
  takes current from the PMOS gate node into Q1's base. Once ibn runs, XMNS
  pulls `sg` to 15 mV and XMSU is off: its current is 1e-22 (tt), 3e-28
  (ss_cold), 2e-17 (ff_hot) of the core branch current. Peak 2.2 uA during the ramp.
- **ibn**: 4 PMOS units into XMNI w=4u l=0.5u ng=4 (finger 1 um), 1 pF cmim.
  40.05 uA at tt: 10 uA per 1 um. A 10 um user mirror at Vds = 1.0 V takes
  102 uA (tt).
- **vref**: 20 uA (2 units of ibn) into XMPV w=4u l=0.5u ng=2, 1 pF cmim to
  vcc. The diode carries 22.1 uA at tt (the ibn mirror sits at Vds = 1.48 V).
  **vref: 10 uA per 1.8 um of sg13_hv_pmos l=0.5u** (at Vsd = Vsg ~1.0 V); a
  2 um user mirror at Vsd = 1.5 V takes 11.2 uA.
- **vcas**: a shunt regulator instead of a passive stack, because the passive
  stack (PTAT current into R + two diodes) has ~1.7 kohm output resistance and
  would drop ~70 mV under 40 uA of base current. Stack from vcas: RCAS
  (5.8 kohm) → diode QD1 (20 uA) → base of the shunt HBT QS, whose collector
  returns to vcas through diode QX (keeps Vce(QS) <= 1.23 V). 240 uA PTAT feeds
  vcas; QS takes what the string and the load do not. RA (28.6 kohm, ca to gnd)
  adds a 2Vbe/RA CTAT current to RCAS, so the 0.43 V drop is flat over
  temperature (a PTAT-only drop gave ±35 mV error at the corners). Both diodes
  are Nx=1 at 20..120 uA, well below the 1.2 mA/emitter of the TIA devices.
- **vmax**: replica XMGR (w=12u l=0.45u ng=4, bulk gnd) + replica Rs (rppd w=2u
  l=2.9u, 410 ohm tt, 446 ss_cold, 374 ff_hot) and a reference of two rppd
  w=2u (l=2.9u + 2.7u), each fed 50 uA PTAT, both returned to node vs held at
  Vbe(1.2 mA)+60 mV by a Vbe multiplier (QV, Rx/Ry = 0.2; vs = 0.948/1.001/0.881
  V against 0.948/0.999/0.887 wanted). OTA1 (PMOS pair, NMOS mirror, NMOS
  common-source stage of the same density as the mirror, so no systematic
  offset) drives the replica gate vg; residual loop offset 0.23/0.55/0.31 mV.
  A unity buffer (NMOS pair, since vg is near vcc; PMOS output device w=40u)
  makes vmax. The reference is the same rppd as Rs (and Rf), so Ron+Rs follows
  the rppd corner (±9 %); the gain-reduction ratio Rf/(Rf||(Rs+Ron)) stays 2.5.

## Measured (op bench, xschem netlist)
| | tt | ss_cold | ff_hot |
|---|---|---|---|
| ibn diode current (uA) | 40.05 | 30.67 | 53.08 |
| vref diode current (uA) | 22.1 | 16.7 | 29.5 |
| vcas (V) / 2Vbe(1.2 mA)+0.2 (V) | 1.978 / 1.976 | 2.071 / 2.079 | 1.860 / 1.854 |
| vcas shift, 40 uA load (mV) | -10.8 | -14.0 | -8.6 |
| vmax (V) / vcc-0.2 (V) | 2.292 / 2.300 | 2.285 / 2.175 | 2.338 / 2.425 |
| vmax shift, 30 uA load (mV) | -1.3 | -3.0 | -1.1 |
| Ron+Rs, separate Mg+Rs at V_in from vmax (ohm) | 798 | 879 | 731 |
| cell supply current (uA) | 529 | 402 | 701 |
| max HBT Vce (V) | 1.17 (QS) | 1.23 (QS) | 1.19 (Q2) |
| start-up: ibn at 90 % / all outputs within 1 % (us from ramp start) | 5.6 / 9.2 | 6.6 / 10.1 | 5.5 / 9.2 |

Stability (transient): after the ramp no output rings (no extremum after
10 us). A 1 uA step into the replica node moves vmax 17..23 mV with no
overshoot, 90 % in 0.2..0.4 us. A 30 uA load step (10 ns edge) dips vmax 43..47
mV for a moment, recovering to within 3 mV; a 40 uA step dips vcas 9..14 mV.

## Failures, causes, fixes
- First vmax loop (OTA1 output stage = vmax driver): 2.5..3.7 mV loop offset
  (-15 % Ron at ff_hot). Cause: the PMOS output stage set o1 from vcc while the
  mirror diode sets oa from gnd, and at ff_hot the input pair went into triode.
  Fix: NMOS second stage matched to the mirror, and a separate buffer for the load.
- Passive vcas stack: 69 mV shift at 40 uA. Fix: shunt regulator above.
- vcas from 200 uA: -20 mV shift at ss_cold (feed PMOS in triode at 0.3 V Vsd).
  Fix: 240 uA.
- Instance name XM2 was used twice (core mirror and OTA1 stage); renamed to XMS2.

## Not met
- vmax < vcc - 0.2 V at ss_cold: 2.285 V against 2.175 V. The given Mg needs
  Vgs ~1.28 V over a 1.0 V source to reach Ron = 430 ohm at ss_cold. A wider Mg
  (e.g. w=16u) or a lower V_in would fix it; that is a TIA choice.
- Ron+Rs = 879 ohm at ss_cold is +9.9 % (inside ±10 % by 0.1 %), set by the
  rppd corner; it tracks Rf if Rf is rppd.
