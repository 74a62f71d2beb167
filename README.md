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

## Layout of the sources

- `cells/` - the leaf cells as xschem schematics and symbols (one block a file): `tia`, `tia_ref`,
  `pa_pair`, `pa_out`, `agc`, `dcoc`, `bias`. Each device carries the reason for its size beside it.
- `spice/` - assemblies: `core.spice` (tia + pa_pair, the part to be drawn), `autia13.spice` (top:
  ports `pd outp outn vcc gnd`), `lpeak.spice`; and the bench-side `pd_model.spice`.
- `benches/` - ngspice decks and command benches, one for each row of the specification.
- `autia13/` - measurement code (THD, PAM4 eye and symbol decisions, phase margin, noise
  integration), with its tests in `tests/`.
- `signoff/` - the sign-off configuration, the locked limits copy, and `pending`, the open items.
- `doc/` - the review table (`design_review.rst`) and the design notes.

## Results

The whole-circuit results table is filled from the signoff run once every bench is in the
configuration; until then the open rows stand in `signoff/pending`, which CI prints.

## Commands

    make sim       # the main job at typical: ac, pam4 and thd benches at tt, then the PAM4 eye plot
    make pytest    # netlists and the pytest suite of the measurement code
    make test      # netlists, the pytest suite, then signoff run on each configuration (CI runs this)

Each command sets itself up on a fresh machine. The first one creates the Python environment in
`build/venv` (numpy, scipy, matplotlib and pytest from PyPI) and puts it first on `PATH` for
pytest and signoff, so the command benches run with it. `make sim` leaves its runs in
`build/signoff/sim/spec/BENCH/tt` and the eye (outp - outn over two symbol periods) in
`build/pam4_eye_tt.png`. The plot is made even when a row fails, and `make sim` still fails then.
It runs two simulations at a time (`make sim JOBS=3` runs all three at once).

Tools the project needs: xschem, ngspice 45 with the IHP OSDI models, the IHP SG13G2 kit under
`$PDK_ROOT`, Python 3 with its venv module, and `signoff`, the sign-off command installed on the
machine. Only signoff's last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what
failed is all on the pending list.
