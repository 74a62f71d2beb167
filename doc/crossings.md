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
| zt_100mhz | >= 50 | dBohm | 56.04 | 57.04 | 57.82 | 59.15 | met on the schematic |
| bw_3db | >= 7 | GHz | 9.619 | 10.83 | 9.091 | 10.31 | met on the schematic |
| peaking_full | <= 2 | dB | 0.277 | 0.3822 | 0.586 | 0.4229 | met on the schematic |
| peaking_reduced | <= 2 | dB | 1.458 | 1.394 | 1.84 | 1.373 | met on the schematic |
| noise_avg | <= 20 | pA/rtHz | 11.06 | 12.21 | 12.32 | 9.774 | met on the schematic |
| offset | <= 10 | mV | 0.01629 | 0.0316 | 0.04613 | 0.01208 | met on the schematic |
| startup | <= 20 | us | 0.696 | 0 | 1.754 | 2.704 | met on the schematic |
| vce_max | <= 1.5 | V | 1.691 | 1.607 | 1.868 | 1.836 | missed on the schematic |

Open rows stand in `signoff/pending`.

## Origin

Written by `tools/crossings_table.py` after `make crossings` (`signoff run signoff/crossings.toml`),
from signoff's `spec/values.csv` and `spec/table.md`. Commit e1679f1, run of
2026-12-22 22:28 UTC.
