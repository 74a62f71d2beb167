# autia13

autia13 is a linear transimpedance front end in IHP SG13G2 for the receiver of a 25 Gb/s PAM4
short-reach optical link: 7 GHz of bandwidth at 50 dBohm or more from a 150 fF photodiode, linear
to 500 uA peak-to-peak, from one 2.5 V supply. Its technique is series inductive peaking (0.6 nH,
Q = 10) in front of a cascoded common-emitter shunt-feedback HBT stage, with gain control by an
sg13_hv NMOS across the feedback resistor, a DC offset-cancellation loop and a single-to-differential
post-amplifier.

```
 bench: PD model        IP (autia13)                                          bench load
 I_ph || 150 fF         pd                                                    100 ohm across,
 -- 50 ohm --> pd --[lpeak 0.6 nH]-- in --+--[tia]--col--+--[pa_pair]==[pa_out]== outp/outn -- 100 fF a side
                                          |   ^ vagc     |      ^ colref        |   |
                                   sink+pedestal [dcoc] <-------|---------------+   |
                                          |              |  [tia_ref] -> colref, vtrk
                                          +--- Mg+Rs <- [agc] <---------------------+
                                 [bias]: PTAT lines ibn/vref, vcas, the vagc ceiling vmax
```

## Sources

- `cells/` - the leaf cells as xschem schematics and symbols (one block a file): `tia`, `tia_ref`,
  `pa_pair`, `pa_out`, `agc`, `dcoc`, `bias`. Each device carries the reason for its size beside it.
- `spice/` - assemblies: `core.spice` (tia + pa_pair), `autia13.spice` (top: ports
  `pd outp outn vcc gnd`, with the estimated wires between the cells), `row.spice` (the five
  drawn cells as the floorplan joins them), `lpeak.spice`; and the bench-side `pd_model.spice`.
- `layout/` - the drawn cells: one Magic Tcl script for each of `tia`, `pa_pair`, `pa_out`,
  `tia_ref` and `dcoc`, `cell.tcl` with the drawing procedures they share, `row.tcl`, which
  places the five at their floorplan corners, and `extblock.py`, which adds the resistor markers
  that Magic leaves out of its GDS.
- `benches/` - ngspice decks and command benches, one for each row of the specification.
- `autia13/` - measurement code (THD, PAM4 eye and symbol decisions, RLM, phase margin, noise
  integration, settling) and the behavioural model (`model.py`), with their tests in `tests/`.
- `tools/` - the writers of the crossings table, the datasheet's plots, the layout pictures and
  the model's long records.
- `signoff/` - the sign-off configurations (`autia13.toml` at the specification's corners,
  `crossings.toml` at the crossings of its ranges, `core.toml` for the drawn core of tia and
  pa_pair and for the row of drawn cells, and `pa_out.toml`, `tia_ref.toml` and `dcoc.toml`, each of which signs off one drawn
  cell), the locked limits copies, and `pending`, the open items.
- `doc/` - the datasheet (`datasheet.md`, with its plots in `plots/`), the architecture
  (`architecture.md`), the review table (`design_review.rst`), the design notes, the
  crossing-corner results (`crossings.md`), the model's long records (`model_records.md`), and
  pictures of the five drawn cells, of their row and of the tia and pa_pair schematics.

## Results

Every whole-circuit figure below is simulated with tia, pa_pair, pa_out, tia_ref and dcoc
extracted from their layouts, capacitance only, agc and bias from their schematics, and the
estimated wires between the cells of `spice/autia13.spice`. The figures come from `signoff run`
of each configuration on commit fae21a5, which the datasheet (`doc/datasheet.md`) also quotes.
Offset is the worst of 30 mismatch samples at each corner. signoff's own table says "on the
schematic" for the whole-circuit rows, because agc and bias have no layout. agc, bias and the
whole macro are not drawn yet, although their limits are locked, so they stand in
`signoff/pending`. The rows at the four crossing corners are in `doc/crossings.md`.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| Zt at 100 MHz, full gain (dBohm) | >= 50 | 55.63 | 55.47 | 55.63 | extracted cells |
| -3 dB bandwidth, full gain (GHz) | >= 7 | 11.38 | 9.78 | 13.06 | extracted cells |
| core_bw, core.toml (GHz) | >= 7 | 11.68 | 10.03 | 13.39 | tia and pa_pair extracted |
| pa_out_bw, pa_out.toml (GHz) | >= 7 | 11.39 | 9.78 | 13.06 | pa_out, tia and pa_pair extracted |
| peaking, full gain (dB) | <= 2 | 0.18 | 0.11 | 0.29 | extracted cells |
| peaking, fully reduced gain (dB) | <= 2 | 1.21 | 1.16 | 1.28 | extracted cells |
| input-referred noise, 0.1 to 7 GHz (pA/rtHz) | <= 20 | 11.7 | 11.0 | 12.6 | extracted cells |
| THD, 1 GHz, 500 uApp on 250 uA (%) | <= 5 | 0.34 | 0.73 | 0.41 | extracted cells |
| output offset, 30 samples (mV) | <= 10 | 4.5 | 4.4 | 4.5 | extracted cells |
| tia_ref_offset, tia_ref.toml, no mismatch (mV) | <= 10 | 0.018 | 0.020 | 0.031 | tia_ref, tia and pa_pair extracted |
| dcoc_offset, dcoc.toml, no mismatch (mV) | <= 10 | 0.018 | 0.020 | 0.031 | dcoc, tia and pa_pair extracted |
| supply power (mW) | <= 75 | 52.8 | | | extracted cells |
| HBT Vce, largest, vcc within its range (V) | <= 1.5 | 1.38 | 1.37 | 1.30 | extracted cells |
| PAM4 eye at 25 Gb/s (%) | >= 50 | 96.5 | | | extracted cells |
| PAM4 symbol errors | 0 | 0 | 0 | 0 | extracted cells |
| TIA loop phase margin, worst crossover (deg) | >= 45 | 79.3 | 73.6 | 60.9 | extracted cells |
| offset loop phase margin (deg) | >= 60 | 85.0 | 85.8 | 83.8 | extracted cells |
| integrator amplifier phase margin (deg) | >= 45 | 67.4 | 68.0 | 65.4 | extracted cells |
| gain-control loop phase margin (deg) | >= 60 | 84.5 | 82.9 | 86.3 | extracted cells |
| start-up after a 10 us ramp (us) | <= 20 | 2.0 | 6.3 | 0.0 | extracted cells |
| model bandwidth error (%) | <= 10 | 0.11 | 0.49 | 0.25 | model against extracted cells |
| dynamic range (dB), stretch | >= 40 | 60.0 | 58.4 | 57.7 | model |
| RLM at 500 uApp, stretch | >= 0.95 | 0.989 | 0.977 | 0.989 | model |

Every row is met. The PAM4 eye is 95.9 % at ss_cold and 93.3 % at ff_hot. The largest HBT Vce is
QA's when light comes on already carrying 500 uApp, a case that the vce bench runs beside the
plain step of the average. At the four crossing corners (`make crossings`, that is `signoff run
signoff/crossings.toml`, on commit fae21a5) every row holds too: the largest Vce is 1.46 V (QA,
ss_hot_high_supply, light on), Zt is 53.6 dBohm or more, the bandwidth 10.2 GHz or more, the
reduced-gain peaking 1.35 dB or less and the noise 13.3 pA/rtHz or less. There the offset is
measured without mismatch. With mismatch at slow transistors and 85 C, some samples exceed 10 mV
of offset with no light.

Drawing pa_out, tia_ref and dcoc took the bandwidth from 11.68 / 10.03 / 13.39 GHz (tt / ss_cold /
ff_hot, with only tia and pa_pair drawn and pa_out's 20 fF estimate to the pad, the runs of commit 99bb1c6) to
11.39 / 9.78 / 13.07 GHz (commit 8378850), and joining the cells at their seams (commit fae21a5,
`doc/design_review.rst`, review of the drawn signal path) to 11.38 / 9.78 / 13.06 GHz. Almost all of it is pa_out's op and on routes, which are made equal in
length (`doc/architecture.md`, drawn cells). tia_ref and dcoc move no AC figure by more than
0.01 GHz or 0.01 pA/rtHz. The offset's worst sample moved from 4.96 to 4.49 mV, because the
extracted cells number their devices and the mismatch draws follow the numbering. Without
mismatch the drawn cells leave the offset unchanged (0.018 mV at tt).

The gain plan that bounds the step of the average current sets Rf at 0.6 kohm and makes up the
transimpedance in a pair whose tail noise is common mode (`doc/architecture.md`, gain plan and
step budget, and `doc/design_review.rst`, review of the gain plan). The input-referred noise by
device at tt is in the datasheet.

## Layout

| cell | size (um) | DRC (kit's KLayout deck) | LVS | picture |
|---|---|---|---|---|
| tia | 76.3 x 30.8 | no violation | 18 devices, 10 ports match | `doc/layout_tia.png` |
| pa_pair | 96.8 x 57.3 | no violation | 9 devices, 7 ports match | `doc/layout_pa_pair.png` |
| pa_out | 89.2 x 52.8 | no violation | 8 devices, 8 ports match | `doc/layout_pa_out.png` |
| tia_ref | 108.9 x 65.2 | no violation | 20 devices, 6 ports match | `doc/layout_tia_ref.png` |
| dcoc | 76.8 x 72.0 | no violation | 20 devices, 6 ports match | `doc/layout_dcoc.png` |
| row of the five | 339.1 x 140.0 | no violation | 75 devices, 11 ports match | `doc/layout_row.png` |

The results are from `signoff run` of `signoff/core.toml`, `pa_out.toml`, `tia_ref.toml` and
`dcoc.toml` on commit fae21a5, each with SIGNOFF PASS. Antenna and density rules are not run on
these cells. The row places the five cells at the floorplan's corners (`layout/row.tcl`), so that
its DRC and LVS see what meets at each seam. Three planted faults touch the layouts: the pair's
collector straps crossed (`tests/faults/pair_straps_crossed.patch`) is caught by LVS of pa_pair,
pa_pair's gnd spines drawn out to its edges (`tests/faults/spine_at_edge.patch`) by LVS of the
row, and pa_out's sink resistors a tenth
as wide in both schematic and layout (`tests/faults/sink_resistor_decade.patch`) by the THD row.
The floorplan, the matching of each cell and the current densities of its wires are described in
`doc/architecture.md`.

![tia](doc/layout_tia.png)

![pa_pair](doc/layout_pa_pair.png)

![pa_out](doc/layout_pa_out.png)

![tia_ref](doc/layout_tia_ref.png)

![dcoc](doc/layout_dcoc.png)

## Commands

    make sim       # the main job at typical: ac, pam4 and thd benches at tt, then the PAM4 eye plot
    make pytest    # netlists and the pytest suite of the measurement code
    make test      # netlists, the pytest suite, then signoff run on each configuration (CI runs this)
    make crossings # each block's shortest bench at the four crossing corners, tabled in doc/crossings.md
    make layout    # GDS of the five drawn cells in build/gds/ (make pictures redraws their PNGs in doc/)
    make model-records     # the model's long PRBS15 PAM4 records at tt, into doc/model_records.md
    make settle            # the loops' large-signal settling at the three corners, for the datasheet
    make datasheet-plots   # the datasheet's plots, from the last signoff run of autia13.toml and make settle
    make schematic-pictures  # PNGs of the tia and pa_pair schematics (needs rsvg-convert)

Each command sets itself up on a fresh machine. The first one creates the Python environment in
`build/venv` (numpy, scipy, matplotlib and pytest from PyPI) and puts it first on `PATH` for
pytest and signoff, so the command benches run with it. `make sim` leaves its runs in
`build/signoff/sim/spec/BENCH/tt` and the eye (outp - outn over two symbol periods) in
`build/pam4_eye_tt.png`. The plot is made even when a row fails, and `make sim` still fails then.
It runs two simulations at a time (`make sim JOBS=3` runs all three at once).

Tools the project needs: xschem, ngspice 45 with the IHP OSDI models, Magic, KLayout with its
Python module (`$PYTHON_EXE`, by default `/opt/eda/bin/python3`), the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with its venv module, and `signoff`, the sign-off command installed on the
machine. Only signoff's last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what
failed is all on the pending list.
