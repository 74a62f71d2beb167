* core: the part of autia13 that is drawn: the TIA (with its gain-control device Mg) and the
* post-amplifier's first pair. Ports: in (after the peaking inductor), the reference level colref,
* the pair's collectors op/on, the gain-control voltage vagc, bias lines vcas, ibn, vtrk, supplies.
.subckt core in colref op on vagc vcas ibn vtrk vcc gnd
Xtia in col fb vagc vcas ibn vtrk vcc gnd tia
Xpair col colref op on vtrk vcc gnd pa_pair
.ends core
