* core: the drawn part of autia13, tia with Mg and the post-amplifier's first pair
.subckt core in colref op on vfc vagc vcas ibn vtrk vcc gnd
Xtia in col fb vfc vagc vcas ibn vtrk vcc gnd tia
Xpair col colref op on vtrk vcc gnd pa_pair
.ends core
