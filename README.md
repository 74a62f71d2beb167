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
- `spice/` - assemblies: `core.spice` (tia + pa_pair, the drawn part), `autia13.spice` (top:
  ports `pd outp outn vcc gnd`), `lpeak.spice`; and the bench-side `pd_model.spice`.
- `layout/` - the drawn core: one Magic Tcl script for each of `tia` and `pa_pair`, and
  `extblock.py`, which adds the resistor markers that Magic leaves out of its GDS.
- `benches/` - ngspice decks and command benches, one for each row of the specification.
- `autia13/` - measurement code (THD, PAM4 eye and symbol decisions, RLM, phase margin, noise
  integration, settling) and the behavioural model (`model.py`), with their tests in `tests/`.
- `tools/` - the writers of the crossings table, the datasheet's plots, the layout pictures and
  the model's long records.
- `signoff/` - the sign-off configurations (`autia13.toml` at the specification's corners,
  `crossings.toml` at the crossings of its ranges, `core.toml` for the drawn core's DRC, LVS,
  extraction and bandwidth), the locked limits copies, and `pending`, the open items.
- `doc/` - the datasheet (`datasheet.md`, with its plots in `plots/`), the architecture
  (`architecture.md`), the review table (`design_review.rst`), the design notes, the
  crossing-corner results (`crossings.md`), the model's long records (`model_records.md`), and
  pictures of the two drawn cells and their schematics.

## Results

Every whole-circuit figure below is simulated with the drawn core (tia and pa_pair) extracted
from its layout, capacitance only, and the other blocks from their schematics. The figures come
from `signoff run signoff/autia13.toml` and `signoff run signoff/core.toml` on commit 99bb1c6,
which the datasheet (`doc/datasheet.md`) also quotes. `.ci/run` on a clean clone of commit 86b99cc
(19 minutes) gave the same figures for all three configurations, each with SIGNOFF PASS. Offset is the worst of 30 mismatch samples
at each corner. signoff's own table says "on the schematic" for these rows, because the blocks
outside the core have no layout. The rows at the four crossing corners are in `doc/crossings.md`.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| Zt at 100 MHz, full gain (dBohm) | >= 50 | 55.63 | 55.47 | 55.63 | extracted core |
| -3 dB bandwidth, full gain (GHz) | >= 7 | 11.68 | 10.03 | 13.39 | extracted core |
| core_bw, core.toml (GHz) | >= 7 | 11.68 | 10.03 | 13.39 | extracted core |
| peaking, full gain (dB) | <= 2 | 0.21 | 0.13 | 0.33 | extracted core |
| peaking, fully reduced gain (dB) | <= 2 | 1.37 | 1.34 | 1.42 | extracted core |
| input-referred noise, 0.1 to 7 GHz (pA/rtHz) | <= 20 | 11.8 | 11.1 | 12.6 | extracted core |
| THD, 1 GHz, 500 uApp on 250 uA (%) | <= 5 | 0.33 | 0.73 | 0.41 | extracted core |
| output offset, 30 samples (mV) | <= 10 | 4.9 | 4.9 | 5.0 | extracted core |
| supply power (mW) | <= 75 | 52.8 | | | extracted core |
| HBT Vce, largest (V) | <= 1.5 | 1.38 | 1.37 | 1.30 | extracted core |
| PAM4 eye at 25 Gb/s (%) | >= 50 | 96.7 | | | extracted core |
| PAM4 symbol errors | 0 | 0 | 0 | 0 | extracted core |
| TIA loop phase margin, worst crossover (deg) | >= 45 | 79.3 | 73.5 | 61.8 | extracted core |
| offset loop phase margin (deg) | >= 60 | 85.0 | 85.8 | 83.9 | extracted core |
| integrator amplifier phase margin (deg) | >= 45 | 69.0 | 69.7 | 66.9 | extracted core |
| gain-control loop phase margin (deg) | >= 60 | 84.5 | 82.9 | 86.3 | extracted core |
| start-up after a 10 us ramp (us) | <= 20 | 2.0 | 6.3 | 0.0 | extracted core |
| model bandwidth error (%) | <= 10 | 0.02 | 0.28 | 0.24 | model against extracted core |
| dynamic range (dB), stretch | >= 40 | 60.0 | 58.5 | 57.7 | model |
| RLM at 500 uApp, stretch | >= 0.95 | 0.989 | 0.977 | 0.988 | model |

Every row is met. The PAM4 eye is 95.9 % at ss_cold and 93.0 % at ff_hot. The largest HBT Vce is
QA's (Q3's at ss_cold) when light comes on already carrying 500 uApp, a case that the vce bench
runs beside the plain step of the average. The model's average input-referred noise is within
1.2 % of the transistors' at tt. At the four crossing corners (`signoff run
signoff/crossings.toml` on commit b62a44b, the same circuit) every row holds too: the largest Vce
is 1.46 V (QA, ss_hot_high_supply, light on), Zt is 53.6 dBohm or more, the bandwidth 10.5 GHz or
more, the reduced-gain peaking 1.55 dB or less and the noise 13.3 pA/rtHz or less.

The gain plan that bounds the step of the average current sets Rf at 0.6 kohm and makes up the
transimpedance in a pair whose tail noise is common mode (`doc/architecture.md`, gain plan and
step budget, and `doc/design_review.rst`, review of the gain plan). Before it, with Rf at
1.2 kohm, the step took an HBT to 2.20 V at ss_cold. The input-referred noise by device at tt
is in the datasheet. On the schematic alone, before the two cells were redrawn, the same circuit
gave 11.49 / 9.83 / 13.19 GHz of bandwidth and 0.93 / 0.82 / 1.05 dB of reduced-gain peaking
(`signoff sim signoff/autia13.toml ... --schematic` on the netlists of commit 99bb1c6).

## Layout

| cell | size (um) | DRC (kit's KLayout deck) | LVS | picture |
|---|---|---|---|---|
| tia | 76.3 x 30.8 | no violation | 18 devices, 10 ports match | `doc/layout_tia.png` |
| pa_pair | 96.8 x 57.3 | no violation | 9 devices, 7 ports match | `doc/layout_pa_pair.png` |

The results are from `signoff run signoff/core.toml` on commit 99bb1c6 (SIGNOFF PASS). Antenna
and density rules are not run on these cells. Its planted layout fault, the pair's collector
straps crossed (`tests/faults/pair_straps_crossed.patch`), is caught by LVS. The floorplans, the
matching of each cell and the current densities of its wires are described in
`doc/architecture.md`.

![tia](doc/layout_tia.png)

![pa_pair](doc/layout_pa_pair.png)

## Commands

    make sim       # the main job at typical: ac, pam4 and thd benches at tt, then the PAM4 eye plot
    make pytest    # netlists and the pytest suite of the measurement code
    make test      # netlists, the pytest suite, then signoff run on each configuration (CI runs this)
    make crossings # each block's shortest bench at the four crossing corners, tabled in doc/crossings.md
    make layout    # GDS of the drawn cells in build/gds/ (make pictures redraws their PNGs in doc/)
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
