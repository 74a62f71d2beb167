# autia13 datasheet

autia13 is a linear transimpedance amplifier (TIA) front end in IHP SG13G2 for the receiver of a
25 Gb/s PAM4 short-reach optical link. It takes the current of a 150 fF photodiode through a
0.6 nH series peaking inductor and gives a differential voltage into 100 ohm and 100 fF a side.
It has 55.5 dBohm of transimpedance and 9.8 GHz or more of bandwidth at full gain over its corners,
and it stays linear up to 500 uA peak-to-peak. It runs from one 2.5 V supply.

The signal path is a cascoded common-emitter shunt-feedback HBT stage (tia) followed by a
single-to-differential emitter-coupled pair (pa_pair) and emitter followers (pa_out). Three loops
hold its operating point:

- The gain control (agc) is a peak detector on the outputs. It drives an sg13_hv NMOS (Mg) across
  the feedback resistor when the output grows past its threshold.
- The offset loop (dcoc) is a Miller integrator on the differential output. It sinks the average
  photocurrent at the input.
- The replica (tia_ref) gives the pair's second input and the tracking bias line.

A constant-gm bias cell with a start-up path feeds every block.

```
 PD model         IP (autia13)                                          load
 I_ph || 150 fF   pd                                                    100 ohm across,
 -- 50 ohm --> pd --[lpeak 0.6 nH]-- in --+--[tia]--col--+--[pa_pair]==[pa_out]== outp/outn -- 100 fF a side
                                          |   ^ vagc     |      ^ colref        |   |
                                   sink+pedestal [dcoc] <-------|---------------+   |
                                          |              |  [tia_ref] -> colref, vtrk
                                          +--- Mg+Rs <- [agc] <---------------------+
                                 [bias]: PTAT lines ibn/vref, vcas, the vagc ceiling vmax
```

## Pins

| pin | direction | function |
|---|---|---|
| pd | input | photodiode anode, through the off-core peaking inductor to the TIA input |
| outp, outn | output | differential output, about 0.69 V common mode at tt (0.60 to 0.76 V over the corners), into 100 ohm across and 100 fF a side |
| vcc | supply | 2.375 to 2.625 V |
| gnd | supply | ground and substrate |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vcc | 2.375 | 2.5 | 2.625 | V |
| temperature | -20 | 27 | 85 | C |
| average photocurrent | 0 | | 500 | uA |
| signal photocurrent | | | 500 | uA peak-to-peak |
| photodiode | | 150 fF with 50 ohm in series | | |
| peaking inductor (off the core) | | 0.6 nH, Q of 10 at 10 GHz | | |
| load | | 100 ohm across, 100 fF a side | | |
| supply ramp, vcc from 0 to 2.375 V | 10 | | | us |

A faster rise, such as one of 100 ns, fails the largest HBT Vce row, because tia's cascode carries
nearly the whole supply until the bias starts. The same happens below vcc's range on any ramp, where
an HBT of tia or tia_ref carries nearly the whole supply before the bias starts, so the row is
stated with vcc within its range.

The three corners are tt (2.5 V, 27 C, typical models), ss_cold (2.375 V, -20 C, slow
transistors, worst-case resistors, capacitors and HBTs) and ff_hot (2.625 V, 85 C, fast
transistors, best-case passives).

## Electrical characteristics

Unless a row says otherwise, the figures are from the transistors with the five drawn cells (tia,
pa_pair, pa_out, tia_ref and dcoc) extracted from their layouts (capacitance only), agc and bias
from their schematics, and the estimated wires between the cells. They come from `signoff run`
of each configuration in `signoff/` on commit fae21a5. Min and max are over the three corners, and typ is tt. Model figures come from the model
bench of the same run (`model` in the source column). The limit column gives the specification's
bound.

| parameter | conditions | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|---|
| transimpedance | 100 MHz, full gain | 55.47 | 55.63 | 55.63 | dBohm | >= 50 | extracted cells |
| transimpedance | 100 MHz, fully reduced gain | 47.64 | 47.94 | 48.08 | dBohm | | extracted cells |
| -3 dB bandwidth | full gain | 9.78 | 11.38 | 13.06 | GHz | >= 7 | extracted cells |
| gain peaking | full gain | 0.11 | 0.18 | 0.29 | dB | <= 2 | extracted cells |
| gain peaking | fully reduced gain | 1.16 | 1.21 | 1.28 | dB | <= 2 | extracted cells |
| input-referred noise | average, 0.1 to 7 GHz, full gain | 11.0 | 11.7 | 12.6 | pA/rtHz | <= 20 | extracted cells |
| THD | 1 GHz, 500 uApp on 250 uA, gain control settled | 0.34 | 0.34 | 0.73 | % | <= 5 | extracted cells |
| output offset | after the offset loop, 0 to 500 uA, worst of 30 mismatch samples | 4.4 | 4.5 | 4.5 | mV | <= 10 | extracted cells |
| supply power | tt, worst of 0 and 500 uA | | 52.8 | | mW | <= 75 | extracted cells |
| supply current | at rest (op bench, commit 8378850, whose cells differ only in wire capacitance) | 14.6 | 21.1 | 29.6 | mA | | extracted cells |
| largest HBT Vce | vcc within its range, DC, 500 uApp signal, 0 <-> 500 uA steps, with and without 500 uApp | 1.30 | 1.38 | 1.38 | V | <= 1.5 | extracted cells |
| PAM4 eye opening | 25 Gb/s, 500 uApp on 250 uA, PRBS7 | 93.3 | 96.5 | 96.5 | % | >= 50 at tt | extracted cells |
| PAM4 symbol errors | as above | 0 | 0 | 0 | | 0 | extracted cells |
| TIA loop phase margin | worst crossover of full and reduced gain and the replica | 60.9 | 79.3 | 79.3 | deg | >= 45 | extracted cells |
| offset loop phase margin | 0 to 500 uA | 83.8 | 85.0 | 85.8 | deg | >= 60 | extracted cells |
| integrator amplifier phase margin | | 65.4 | 67.4 | 68.0 | deg | >= 45 | extracted cells |
| gain-control loop phase margin | over its control range | 82.9 | 84.5 | 86.3 | deg | >= 60 | extracted cells |
| start-up | after a 10 us supply ramp | 0.0 | 2.0 | 6.3 | us | <= 20 | extracted cells |
| model bandwidth error | against the transistors, same corner | 0.11 | 0.11 | 0.49 | % | <= 10 | model |
| dynamic range | noise floor to 5 % THD | 57.7 | 60.0 | 60.0 | dB | >= 40 (stretch) | model |
| RLM | 500 uApp, PRBS13 | 0.977 | 0.989 | 0.989 | | >= 0.95 (stretch) | model |

Each drawn cell also has a configuration of its own, with that cell and the drawn core (tia and
pa_pair) extracted and the other blocks from their schematics: core_bw (`signoff/core.toml`) is
10.03 / 11.68 / 13.39 GHz at ss_cold / tt / ff_hot, pa_out_bw (`signoff/pa_out.toml`) 9.78 /
11.39 / 13.06 GHz, and tia_ref_offset and dcoc_offset (`signoff/tia_ref.toml`, `signoff/dcoc.toml`,
without mismatch) 0.031 mV or less. The supply current is from the op bench (`signoff sim
signoff/autia13.toml op --corner tt,ss_cold,ff_hot` at commit 8378850). At 2.375 V (ss_cold) the
14.6 mA is 34.8 mW, and at 2.625 V (ff_hot) the 29.6 mA is 77.7 mW. The power row
of the specification holds at the typical corner only. At 500 uApp the differential output is
about 300 mVpp, below the gain control's threshold, so the THD row is measured with Mg off.

## Transimpedance and noise

The plots are drawn by `tools/datasheet_plots.py` and `benches/eye_plot.py` (`make
datasheet-plots`). The eye at tt below is from the signoff run of commit 8378850, whose eye figures the run of fae21a5 repeats. The other
plots are from the run of commit 99bb1c6 and the settle run below, before pa_out, tia_ref and dcoc
were drawn, which moved the bandwidth by 0.3 GHz or less and the noise by 0.05 pA/rtHz.

![transimpedance](plots/zt.png)

Transimpedance at full gain (solid) and at fully reduced gain (dashed) at the three corners.

![noise](plots/noise.png)

Input-referred noise density at full gain, the output noise over |Zt| at each frequency.

The noise bench lists its five largest devices at each corner. The extracted cells number their
resistors and MOS devices, so the list names them by instance (xdut.xdcoc.x30 is the sink's
emitter resistor RE, and x19 and x21 in tia are Rf's halves). The whole breakdown at tt, each
device's integrated output noise over 0.1 to 7 GHz referred to the input the same way as the
total, is:

| contributor | pA/rtHz |
|---|---|
| Q1 (base resistance, base and collector shot noise) | 6.1 |
| Rf, both halves | 4.9 |
| pa_pair: QA and QB 2.1 each, loads 1.8 each, degeneration 1.8 each | 4.6 |
| offset-loop sink: QS 2.4 and its emitter resistor 3.3 | 4.1 |
| photodiode series resistance (bench) | 3.5 |
| Re1 | 2.8 |
| input snubber resistor | 2.1 |
| output followers | 1.5 |
| Rc | 1.5 |
| Q3 | 1.4 |
| MP2 (Q1's current source) | 1.4 |
| pedestal | 1.0 |
| inductor series resistance | 1.0 |
| the other devices together | 1.7 |
| total | 11.7 |

## Behavioural model

The model (`autia13/model.py`) holds the photodiode and the peaking inductor as a two-port, the
input node with its snubber, the shunt-feedback stage with its amplifier's gain and poles, the
gain-control resistance, the post-amplifier and the output followers. It also has the static
compression of the stage and the pair, the gain control's equilibrium, and the noise of every
device group above 1 pA/rtHz: Rf, Q1's resistances and shot noise, Re1, Q1's collector load, the
offset loop's sink and pedestal, the rest of the input node (snubber, Q3 and its sink), the
photodiode's series resistance and the post-amplifier. Its parameters come from block
simulations at each corner (`benches/model.py`), never from the whole circuit's response. Its
bandwidth is within 0.5 % of the transistors' at every corner, and its average input-referred
noise within 0.8 % at tt (11.62 against 11.71 pA/rtHz), both on the run above.

The model's THD at 500 uApp reads 0.18 % against 0.33 % at tt, because it leaves out all dynamic
distortion, so its dynamic range is optimistic by that much (review table, M2).

![THD, model](plots/thd_model.png)

THD of a 1 GHz sine against its amplitude in the model, with the gain control at its equilibrium,
at the three corners (from the model parameters of the run above).

The long records run in the model only, at tt: one period of PRBS15 (32767 PAM4 symbols at
12.5 GBd) with seeded noise of the model's own output noise density (`make model-records`,
`doc/model_records.md`, which names its commit).

| record | RLM | eye opening | symbol errors |
|---|---|---|---|
| 500 uApp on 250 uA | 0.989 | 84.5 % | 0 of 32750 |
| sensitivity floor, 73.1 uApp | 0.998 | 4.5 % | 0 of 32750 |

![eye, model](model_eye.png)

## PAM4

![eye at tt](plots/eye_tt.png)

The 25 Gb/s PAM4 eye at tt (500 uA peak-to-peak on 250 uA average, PRBS7, gain control settled),
outp - outn over two symbol periods, from the transistors with the five drawn cells extracted.

## Loops

Both loops are slow against the signal, so a user must plan for their settling.

| behaviour | conditions | ss_cold | tt | ff_hot | unit |
|---|---|---|---|---|---|
| gain control: acquisition | 500 uApp tone at 100 MHz on 250 uA appears at full gain; to 90 % of vagc's rise | 43.7 | 3.4 | 2.0 | us |
| gain control: vagc at the end of the run | 120 us | 0.31 | 0.15 | 0.15 | V |
| offset loop: settling | average 0 -> 500 uA step, output within 10 mV | 2.78 | 1.60 | 0.85 | us |
| offset loop: settling | average 500 -> 0 uA step, output within 10 mV | 3.03 | 1.77 | 0.97 | us |

These are from `make settle` (`signoff sim signoff/autia13.toml settle --corner
tt,ss_cold,ff_hot`) at commit b62a44b, before pa_out, tia_ref and dcoc were drawn. signoff runs
no bench without a row, so this one is not part of CI. The tone stands for the 1 GHz sine of the THD row, because the peak detector holds either
and the slower tone lets the run take larger steps. vagc moves by 0.08 mV over the last 10 us at
tt, 0.81 mV at ss_cold and 0.13 mV at ff_hot. With Rf at 0.6 kohm a 500 uApp signal gives about
300 mVpp at the output, below the gain control's threshold, so vagc settles well below Mg's
threshold at every corner (0.15 to 0.31 V), as it does for the 1 GHz sine of the THD row
(0.10 to 0.13 V) and the 25 Gb/s PAM4 record (0.12 to 0.14 V). The gain control reduces the gain
only for larger signals. The offset loop settles within 3.1 us after a step of the average.

The plot shows the tt run: vagc after the tone appears, and the differential output through the
two steps of the average current.

![settling](plots/settle.png)

## Drawn cells

tia, pa_pair, pa_out, tia_ref and dcoc are drawn in Magic. Each is signed off by a configuration
of its own (`signoff/core.toml` for tia and pa_pair, and `pa_out.toml`, `tia_ref.toml` and
`dcoc.toml`), with no DRC violation in the kit's KLayout deck and an LVS match, and its
capacitance is extracted into every whole-circuit figure above. agc and bias are simulated from
their schematics. Antenna and density rules are not run on these cells. No tool here measures
current density in the wires. They are sized by hand for the process specification's limits at
ff_hot, with the exceptions listed in `doc/architecture.md` (drawn cells): the generated heads of
tia's Rc and of tia_ref's RCR, and tia's 2.5 um vcc and gnd straps, which the level above must
feed along their length. Every cell's straps must be fed at the cell, and tia_ref's gnd under its
RE1R, within 2 mV of tia's gnd under Re1. No top level is drawn. The five cells are placed in a
row at the floorplan's corners (`layout/row.tcl`, 339.1 x 140.0 um), which signoff/core.toml
checks for DRC and LVS so that the seams join only what they must. The wires between the cells
are estimates in `spice/autia13.spice`, 29 fF on each output the largest.

| cell | size (um) | devices | wire capacitance |
|---|---|---|---|
| tia | 76.3 x 30.8 | 18 | 123 fF |
| pa_pair | 96.8 x 57.3 | 9, plus 4 shorted dummies | 159 fF |
| pa_out | 89.2 x 52.8 | 8, plus 16 shorted dummies | 161 fF |
| tia_ref | 108.9 x 65.2 | 20 | 122 fF |
| dcoc | 76.8 x 72.0 | 20 | 202 fF |

![tia layout](layout_tia.png)

![pa_pair layout](layout_pa_pair.png)

![pa_out layout](layout_pa_out.png)

![tia_ref layout](layout_tia_ref.png)

![dcoc layout](layout_dcoc.png)

![the row of drawn cells](layout_row.png)

![tia schematic](schematic_tia.png)

![pa_pair schematic](schematic_pa_pair.png)

## Open items

Every row of the specification is met at the three corners and at the four crossing corners
(`doc/crossings.md`), where the offset is measured without mismatch. With mismatch at slow
transistors and 85 C, some samples exceed 10 mV of offset with no light. agc and bias have no
layout and the whole macro is not drawn, although their limits (agc_pm, bias_startup, macro_bw)
are locked. These three parts stand in `signoff/pending`.

Not checked by any tool here: antenna and density rules on the drawn cells, and current density
in their wires.
