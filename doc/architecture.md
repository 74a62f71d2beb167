# autia13 architecture

autia13 is a shunt-feedback HBT transimpedance stage with series inductive peaking, followed by a
single-to-differential post-amplifier. Three loops hold its operating point: the offset loop
(dcoc) sinks the average photocurrent at the input, the gain control (agc) turns on an NMOS
across the feedback resistor when the output grows, and the replica (tia_ref) gives the
post-amplifier's second input and the tracking bias line vtrk. Every block runs from one supply
of 2.375 to 2.625 V.

## Blocks

| cell | function | ports |
|---|---|---|
| tia | Q1 (npn13G2, Nx=4) in common emitter with cascode Q2, follower Q3 into fb with its collector on vfc, Rf = 0.6 kohm in two halves, Mg + Rs across Rf, an 80 ohm and 70 fF snubber on the input | in col fb c3 vagc vcas ibn vtrk vcc gnd |
| tia_ref | quarter-scale copy of tia without Rf, filtered to colref; makes vtrk | colref vcas ibn vtrk vcc gnd |
| pa_pair | emitter-coupled pair QA (col) and QB (colref), one HBT tail on vtrk, 63 ohm degeneration in each emitter, loads from a common resistor | col colref op on vtrk vcc gnd |
| pa_out | emitter followers into the 100 ohm load, HBT sinks on vtrk, one shared collector resistor that also carries tia's Q3 | op on outp outn vfc vtrk vcc gnd |
| agc | peak detector on outp/outn against a replica threshold, amplifier driving vagc up to vmax | outp outn vagc ibn vref vmax vcc gnd |
| dcoc | Miller integrator on outp - outn driving the input sink, rppd pedestal into in | outp outn in ibn vcc gnd |
| bias | PTAT lines ibn and vref, the cascode line vcas, the vagc ceiling vmax | ibn vcas vref vmax vcc gnd |

The core (tia and pa_pair) is the part that is drawn. The peaking inductor stays outside it.

## Gain plan

A step of the average current is far faster than the offset loop, so the whole step first flows
in Rf and moves fb and col by the step times Rf until the loop catches up (0.3 us at tt). Rf is
therefore 0.6 kohm, so a 500 uA step moves them by 0.3 V, and light that comes on already
carrying 500 uApp moves them by up to 0.45 V. The transimpedance that the smaller Rf loses is
made up in the pair, whose gain (op - on)/col is about 1.45: Zt is 55.5 dBohm at 100 MHz.

The post-amplifier's noise is referred to the input through the TIA's transimpedance, so a smaller
Rf makes it count twice as much. The pair therefore has one tail, whose noise is common mode, and
63 ohm of degeneration in each emitter, which with re sets both the gain and a linear range of
about 0.37 V at tt (2 Ic (Re + re)). With split tails and the degeneration between the emitters,
each tail and its emitter resistor put 5.6 and 6.2 pA/rtHz into the output at Rf = 0.6 kohm.

Mg is 24 um wide and Rs 200 ohm, half the impedance of bias's replica (12 um and 400 ohm) at the
same gate drive, so the fully reduced Rf_eff is Rf/2.5 at the vmax ceiling. At 500 uApp the
output is about 300 mVpp, below the gain control's threshold, so the THD row is measured at full
gain.

At fully reduced gain the TIA loop gain falls below 1 near 15 GHz and rises above it again from
about 20 to 50 GHz, where the inductor and the photodiode leave the input node with its own
capacitance. The snubber on the input node (80 ohm rppd and 70 fF cap_cmim to ground) damps that
antiresonance. stab_tia takes the worst margin over every crossover.

## Drawn cells

tia, pa_pair, pa_out, tia_ref and dcoc are drawn in Magic, each by one Tcl script in `layout/`.
agc and bias are simulated from their schematics. The HBTs are the kit's npn13G2 cell, which has
one emitter, so a device with Nx emitters is drawn as Nx cells in parallel. LVS merges them back
into the schematic's device. MOS devices, poly resistors and the MIM capacitors come from Magic's
generators for the kit. Magic leaves EXTBlock off its poly resistors, so `layout/extblock.py` adds
it to the GDS. The generator clips a cap_cmim side to 30 um unless it is given wmax and lmax, which
dcoc's CF and tia_ref's CFL need.

| cell | size (um) | matching |
|---|---|---|
| tia | 76.3 x 30.8 | Rf's halves side by side with Mg, Rs and the bootstrap capacitor at their midpoint; Re1 straight under Q1 into the gnd strap; the snubber at the in pin |
| pa_pair | 96.8 x 57.3 | QA and QB common-centroid (A B B A) between dummies; REA and REB each drawn as two halves placed A B B A under the pair, every emitter on its own half and all four tail ends on one track; the tail's 12 units in one row between dummies, centred on that track; the loads side by side under RCM |
| pa_out | 89.2 x 52.8 | the devices of the two halves mirror images about the cell's axis, each a row of four followers over three rows of three sinks with dummies at every row end, and RESP and RESN straight under their sinks into the gnd strap; RCC and CFC on the axis; op and on each routed 55.7 um, outp and outn each 65.2 um on 2 um of Metal4 and Metal5 |
| tia_ref | 108.9 x 65.2 | Q2R over Q1R and Q3R over Q3RS as single npn13G2 cells stacked as in tia's columns; RE1R straight under Q1R into the gnd strap; every resistor at its tia counterpart's orientation with a quarter of its width and at its length, except RCR, which is 3.73 um against 3.7 um for the kit model's width offset; MP2R two of tia's 10 um fingers; CCR, CTRK and CFL beside the core |
| dcoc | 76.8 x 72.0 | MI1 and MI2 each two 20 um halves placed A B B A on one tail, with MP1 on one side and a dummy half on the other; RIM and RIP each three straight 31.9 um rhigh segments in series, mirrored about the middle; CIM and CIP side by side in one orientation; QS, RE and RPED on the right edge at the in pin |

Every cell has vcc along the top and gnd along the bottom as wide straps, and each port on the
edge that faces the cell it joins. In tia, in, vcas and ibn are on the left edge, col, c3 and vtrk
on the right edge toward pa_pair and pa_out, and vagc on the top edge. col rises to Metal2 at the
edge, where it meets pa_pair's col track. fb is labelled inside the
cell, because nothing outside it connects there. In pa_pair, col, colref and vtrk are on the left
edge and op and on, of equal length and width, on the right edge toward pa_out. pa_out takes op,
on, vfc and vtrk on its left edge and gives outp and outn on its right edge. tia_ref gives colref
and vtrk on its right edge and takes vcas and ibn on its left, where the bias lines pass on their
way to tia's and dcoc's left edges. dcoc has in on its right edge,
facing tia's in, and outp, outn and ibn on its left edge.

The straps are sized for each cell's own current and must be fed by the top level at the cell,
not through a neighbour. At the seam pa_out's vcc strap meets pa_pair's over 1.6 um only, so
pa_out is fed at its right end or from above. tia_ref's gnd strap, Metal1 and Metal2, must be fed
from above at x 17 to 36, under RE1R and the stacks, because colref follows the gnd under RE1R at
0.93 V/V. The top-level gnd at tia's Re1 and at tia_ref's RE1R must agree within 2 mV, a fifth of
the pedestal's margin (see Offset loop range).

Wires and vias that carry DC are sized for the current densities of the SG13G2 Process
Specification (section 2.15, at 105 degC) at ff_hot: 1 mA/um on Metal1, 2 mA/um on Metal2 to
Metal5, 0.4 mA a via cut and 0.3 mA a contact. These exceptions remain:

| where | current at ff_hot (tt) | capacity |
|---|---|---|
| tia, each of Rc's generated heads (11 contacts) | 4.0 mA (2.9 mA) | 3.3 mA |
| tia_ref, each of RCR's generated heads (3 contacts, 1 um wide) | 1.0 mA (0.72 mA) | 0.9 mA |
| tia, the 2.5 um vcc and gnd straps | must be fed along their length from above | |

The kit's npn13G2 cell contacts its collector through one bar of 1.65 um by 0.16 um. It is
counted here as the five contacts that its length holds at minimum pitch, 1.5 mA. tia's Q1 units
carry 1.5 mA each at ff_hot, tia_ref's Q1R 1.47 mA and pa_out's follower units 1.3 mA.

pa_out's RCC carries both followers and tia's Q3, 12.7 mA at ff_hot, so it is 16 um wide and
5.07 um long for 47 contacts a head.

Extracted wire capacitance on the fast nets, in fF, from `signoff extract` on the layouts (capacitance
only):

| net | to gnd | all wire capacitance |
|---|---|---|
| tia in | 4.3 | 6.6 |
| tia col | 6.0 | 9.7 |
| tia fb | 5.4 | 13.4 |
| tia cn | 5.4 | 18.4 |
| tia mid | 4.2 | 9.8 |
| tia c3 | 4.1 | 5.5 |
| pa_pair col, colref | 3.0, 3.3 | 7.2, 6.3 |
| pa_pair op, on | 5.5, 5.7 | 9.4, 9.6 |
| pa_pair t (tail) | 18.1 | 22.5 |
| pa_out op, on | 4.5, 4.2 | 8.3, 8.1 |
| pa_out outp, outn | 9.3, 9.7 | 25.4, 24.6 |
| pa_out vfc | 23.6 | 35.8 |
| tia_ref colref, vtrk | 21.3, 16.6 | 24.6, 21.2 |
| dcoc in | 0.7 | 0.9 |
| dcoc outp, outn | 0.2, 0.2 | 0.2, 0.2 |
| dcoc vm, vp | 8.6, 10.9 | 25.0, 23.9 |
| dcoc out, bs | 18.5, 11.6 | 44.6, 14.9 |

In all, tia has 123 fF, pa_pair 159 fF, pa_out 161 fF, tia_ref 122 fF and dcoc 202 fF of wire
capacitance. The drawn pair costs 0.2 to 0.4 GHz of bandwidth, almost all of it from the load on
op and on. The drawn pa_out costs another 0.25 GHz at ss_cold (core_bw 10.03 GHz against pa_out_bw
9.78 GHz in the runs of commit fae21a5, both with tia and pa_pair extracted), almost all of it from its op and on routes, which are made equal in length
rather than short. Both enter at pa_out's left edge and cross its p half, so on passes the
follower that drives outp and couples 0.55 fF to it, while op has no coupling to outn. With the
follower's gain of about 0.9, on carries 8.6 fF against 7.9 fF on op. On pa_pair's 131 ohm loads
that is a 0.09 ps difference in time constant. tia_ref's colref and vtrk and dcoc's vm, vp, out and bs are slow nodes with
0.3 to 4.9 pF of their own.

## Floorplan

No top level is drawn. The cells are placed in one row so that the fast nets join by abutment.
`layout/row.tcl` places the five drawn cells at these corners, and signoff/core.toml checks the
row for DRC and LVS against `spice/row.spice`, with the nets that the top level still routes as
ports in labelled pieces. The estimated wires between them are in `spice/autia13.spice`, at 0.06 fF/um, which is Magic's
extraction coefficients for a 0.5 um Metal5 route over the substrate (7.1 aF/um2 of area and
27.5 aF/um of each edge).

| cell | lower left corner (um) | joins |
|---|---|---|
| dcoc | 0, 0 | in at its right edge meets tia's in |
| tia | 76.8, 6.85 | col meets pa_pair's col on Metal2 |
| pa_pair | 153.1, -1.81 (its left edge) | op and on meet pa_out's on Metal3 |
| pa_out | 249.9, -0.71 (its left edge) | outp and outn leave on the right toward the load |
| tia_ref | 44.2, 73.0 | colref and vtrk run down the boundary with pa_pair; 1 um above dcoc, whose vcc strap faces tia_ref's gnd |
| bias, agc | above pa_pair and pa_out | |

| net | route | estimate |
|---|---|---|
| outp, outn | back under the row to dcoc's left edge (420 um) and up to agc (70 um) | 29 fF each |
| vfc | c3 over pa_pair to pa_out, 110 um at 1.2 um for Q3's 2.3 mA | 7 fF |
| vtrk, colref | tia_ref to tia, pa_pair and pa_out (170 um); colref 80 um | 10 fF, 5 fF |
| ibn, vcas | bias to tia, tia_ref, agc and dcoc (420 um); vcas 250 um | 25 fF, 15 fF |
| vref, vmax | bias to agc, 80 um each | 5 fF each |
| vagc | agc to tia's top edge, 230 um | 14 fF |

The outputs' route back to dcoc is the longest wire on a fast net, because the offset loop's sink
must sit at the input and its integrator reads the outputs. The 29 fF on each output take the
place of the 20 fF that the schematic of pa_out carried as an estimate to the pad.

## DC ladder

Node voltages at rest with no photocurrent, from the op bench (`signoff sim signoff/autia13.toml op
--corner tt,ss_cold,ff_hot` at commit 99bb1c6, a `.op` of the whole circuit with the core
extracted).

| node | ss_cold | tt | ff_hot |
|---|---|---|---|
| in, fb | 0.94 | 0.92 | 0.89 |
| col, colref | 1.81 | 1.75 | 1.68 |
| vl (the pair's common load) | 1.91 | 1.89 | 1.84 |
| vfc (Q3 and follower collectors) | 1.78 | 1.71 | 1.62 |
| op, on | 1.66 | 1.56 | 1.43 |
| outp, outn | 0.76 | 0.69 | 0.60 |
| ea, eb (pair emitters) | 0.89 | 0.86 | 0.83 |
| t (pair tail) | 0.77 | 0.70 | 0.63 |

## Step budget

Every HBT must stay within 1.5 V of Vce through the DC range of 0 to 500 uA average, a 500 uA
peak-to-peak signal before the gain control acts, a step of the average current between 0 and
500 uA in either direction, and the same step carrying a 500 uA peak-to-peak square at 1 GHz
(light that comes on or goes off with its modulation). X is fb's fall: 0.26 to 0.33 V in the plain
step and 0.39 to 0.49 V with the modulation, over the three corners and the four crossings.

| device | Vce at rest (ff_hot to ss_cold) | moves with a fall X of fb | worst case |
|---|---|---|---|
| QA (pair, col side) | 0.60 to 0.78 V | +1.6 X (emitter follows col, collector rises by half the pair's gain, then the pair switches) | light on |
| Q3 (follower) | 0.73 to 0.84 V | +1.15 X (its 0.5 mA of step current moves vfc by 43 mV) | light on |
| QOP, QON (output followers) | 0.97 to 1.07 V | +0.6 X | light on |
| QB, QT (pair, tail) | 0.49 to 0.77 V | fall slightly, rise in the falling step | falling step |
| Q2, Q3S | 0.64, 0.76 to 0.86 V | rise by about X in the falling step | falling step |
| Q1 | 1.0 to 1.1 V | held by the cascode | |

Worst Vce in each case on the extracted core (rest / plain step / light on / lowest in any step,
in V), from the vce bench of the signoff runs of `signoff/autia13.toml` on commit 99bb1c6 and of
`signoff/crossings.toml` on commit b62a44b (the same circuit):

| corner | Q3 | QA | QOP | Q2 | Q3S |
|---|---|---|---|---|---|
| tt | 0.79 / 1.13 / 1.29 / 0.46 | 0.70 / 1.20 / 1.38 / 0.26 | 1.02 / 1.20 / 1.26 / 0.83 | 0.64 / 0.91 / 0.64 / 0.21 | 0.81 / 1.09 / 0.81 / 0.37 |
| ss_cold | 0.84 / 1.20 / 1.37 / 0.49 | 0.77 / 1.27 / 1.34 / 0.29 | 1.02 / 1.16 / 1.22 / 0.82 | 0.63 / 0.91 / 0.63 / 0.17 | 0.86 / 1.15 / 0.86 / 0.39 |
| ff_hot | 0.73 / 1.04 / 1.19 / 0.42 | 0.60 / 1.08 / 1.30 / 0.23 | 1.02 / 1.20 / 1.28 / 0.84 | 0.64 / 0.89 / 0.69 / 0.24 | 0.76 / 1.01 / 0.80 / 0.35 |
| ss_cold_fast_passives | 0.84 / 1.14 / 1.28 / 0.54 | 0.78 / 1.20 / 1.33 / 0.36 | 1.02 / 1.17 / 1.21 / 0.86 | 0.65 / 0.88 / 0.65 / 0.26 | 0.87 / 1.12 / 0.87 / 0.48 |
| ff_hot_low_supply | 0.72 / 1.02 / 1.17 / 0.41 | 0.62 / 1.09 / 1.27 / 0.23 | 0.97 / 1.13 / 1.19 / 0.79 | 0.60 / 0.84 / 0.63 / 0.20 | 0.76 / 1.02 / 0.80 / 0.36 |
| ss_hot_high_supply | 0.83 / 1.19 / 1.37 / 0.47 | 0.71 / 1.27 / 1.46 / 0.27 | 1.03 / 1.21 / 1.28 / 0.83 | 0.65 / 0.94 / 0.65 / 0.21 | 0.78 / 1.08 / 0.78 / 0.31 |
| ff_cold_slow_passives | 0.81 / 1.17 / 1.35 / 0.44 | 0.68 / 1.26 / 1.45 / 0.21 | 1.07 / 1.26 / 1.34 / 0.84 | 0.65 / 0.94 / 0.65 / 0.18 | 0.82 / 1.12 / 0.82 / 0.34 |

QA, Q2 and Q3S saturate for a moment when the light goes off (their lowest Vce is 0.2 to 0.4 V),
which costs nothing once the offset loop has caught up. QA's rest Vce is set low (RCM is 123 ohm)
to leave room for the light-on case, so at ff_hot QA comes within 0.2 V of saturation at the
peaks of a 500 uApp signal, and THD there is 0.4 % instead of 0.2 %.

## Noise budget

Input-referred noise by device at tt, integrated over 0.1 to 7 GHz at full gain, in pA/rtHz, from
the noise bench of the signoff run of commit 99bb1c6 (extracted core). The shares add in
quadrature to the total.

| contributor | pA/rtHz |
|---|---|
| Q1 (base resistance, base and collector shot noise) | 6.1 |
| Rf, both halves | 4.9 |
| offset-loop sink: QS 2.4 and its emitter resistor 3.3 | 4.1 |
| pa_pair: QA and QB 2.1 each, loads 1.8 each, degeneration 1.8 each | 4.7 |
| photodiode series resistance (bench) | 3.5 |
| Re1 | 2.8 |
| snubber resistor | 2.1 |
| output followers | 1.5 |
| Rc | 1.5 |
| Q3 | 1.4 |
| MP2 (Q1's current source) | 1.4 |
| pedestal | 1.0 |
| inductor series resistance | 1.0 |
| the other devices together | 1.7 |
| total | 11.8 |

## Post-amplifier levels

The pair's loads hang from a common 123 ohm rppd, which sets op and on so that QA rests at 0.60
to 0.77 V of Vce without changing the gain. The tail is twelve units of vtrk (5 mA at tt), so the
load drop tracks the vcc - col level as before.

The output followers are biased by npn13G2 sinks on vtrk at 1.5 times the pair's tail current,
and both collectors share one 86 ohm rppd to vcc with a 0.6 pF cap_cmim to ground. That resistor
also carries tia's Q3 (1.7 mA at tt), whose collector sits on vfc. The differential current into
the 100 ohm load leaves the sum of the two follower currents unchanged, so vfc does not move with
the signal, and a 0.5 mA step of Q3's current moves it by 43 mV. vfc rests 0.15 V above op, so
each follower's Vce is 1.02 V and Q3's 0.73 to 0.84 V. The first cut had a separate resistor in
each follower's collector, which moved each collector by the full load current and took QON to
1.60 V at 2.625 V with a 500 uApp signal.

## Offset loop range

The offset loop must null the mismatch of pa_pair and of the tia/tia_ref pairing, which it pays
as current through Rf. At no photocurrent only the pedestal can push current through Rf in the
direction that the sink cannot. The pedestal (15.6 kohm rppd from vcc into in, 100 uA at tt)
covers about 50 mV at col at 2.375 V with Rf = 0.6 kohm, against pairing offsets (replica minus
pair) of 14 to 18 mV, one standard deviation over 30 mismatch samples at each corner, and 39 mV
at most. The offset bench prints both pairing figures for each sample. At slow transistors and
85 C the pedestal covers less, so with no light a few mismatch samples leave the sink at zero
current and the offset above 10 mV, and the loop regains its range once light arrives.
