# Crossings

autia13 is run at four crossings of its process, supply, temperature and passive ranges,
beyond the three corners of the specification. Each block gets its shortest bench there, and
every row below holds the limit of the matching row of the specification. The configuration
is `signoff/crossings.toml`, and CI runs it with the others.

| Bench | Blocks it exercises | Rows |
|---|---|---|
| ac | tia, pa_pair, pa_out at full gain | zt_100mhz, bw_3db, peaking_full |
| ac_min | agc at its ceiling | peaking_reduced |
| noise | the whole front end at full gain | noise_avg |
| offset | dcoc, tia_ref | offset |
| startup | bias | startup |
| vce | every HBT | vce_max |

The offset bench is a plain .dc sweep with no mismatch samples, so its figure is the
systematic offset only.

tia, pa_pair, pa_out, tia_ref and dcoc are simulated from their extracted layouts, and agc and
bias from their schematics. signoff's status reads "on the schematic" while any simulated
block has no layout.

## Corners

| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors | HBT |
|---|---|---|---|---|---|---|
| ss_cold_fast_passives | ss | 2.375 | -20 | bcs | bcs | wcs |
| ff_hot_low_supply | ff | 2.375 | 85 | bcs | bcs | bcs |
| ss_hot_high_supply | ss | 2.625 | 85 | wcs | wcs | wcs |
| ff_cold_slow_passives | ff | 2.625 | -20 | wcs | wcs | bcs |

## Results

| Row | Limit | Unit | ss_cold_fast_passives | ff_hot_low_supply | ss_hot_high_supply | ff_cold_slow_passives | Status |
|---|---|---|---|---|---|---|---|
| zt_100mhz | >= 50 | dBohm | 53.57 | 55.1 | 55.78 | 57.64 | met on the schematic |
| bw_3db | >= 7 | GHz | 11.09 | 12.65 | 10.22 | 11.56 | met on the schematic |
| peaking_full | <= 2 | dB | 0.1399 | 0.2363 | 0.2284 | 0.1392 | met on the schematic |
| peaking_reduced | <= 2 | dB | 1.198 | 1.235 | 1.352 | 1.04 | met on the schematic |
| noise_avg | <= 20 | pA/rtHz | 11.63 | 12.53 | 13.26 | 10.05 | met on the schematic |
| offset | <= 10 | mV | 0.01544 | 0.03258 | 0.05023 | 0.01097 | met on the schematic |
| startup | <= 20 | us | 1.584 | 0 | 3.386 | 3.674 | met on the schematic |
| vce_max | <= 1.5 | V | 1.332 | 1.267 | 1.462 | 1.456 | met on the schematic |

Open rows stand in `signoff/pending`.

## Origin

Written by `tools/crossings_table.py` after `make crossings` (`signoff run signoff/crossings.toml`),
from signoff's `spec/values.csv` and `spec/table.md`. Commit fae21a5 with local changes, run of
2026-12-23 16:56 UTC.
