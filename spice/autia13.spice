* autia13: linear TIA front end, top level
.include core.spice
.include lpeak.spice
.subckt autia13 pd outp outn vcc gnd
Xl pd in lpeak
Xcore in colref op on vfc vagc vcas ibn vtrk vcc gnd core
Xref colref vcas ibn vtrk vcc gnd tia_ref
Xout op on outp outn vfc vtrk vcc gnd pa_out
Xagc outp outn vagc ibn vref vmax vcc gnd agc
Xdcoc outp outn in ibn vcc gnd dcoc
Xbias ibn vcas vref vmax vcc gnd bias
.ends autia13
