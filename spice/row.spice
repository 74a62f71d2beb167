* row: the five drawn cells of autia13 placed as the floorplan gives them
.include ../build/xschem/dcoc.spice
.include ../build/xschem/pa_out.spice
.include ../build/xschem/tia_ref.spice
.subckt row in outp outn vfc vagc vcas ibn vtrk colref vcc gnd
Xdcoc outp outn in ibn vcc gnd dcoc
Xtia in col fb vfc vagc vcas ibn vtrk vcc gnd tia
Xpair col colref op on vtrk vcc gnd pa_pair
Xout op on outp outn vfc vtrk vcc gnd pa_out
Xref colref vcas ibn vtrk vcc gnd tia_ref
.ends row
