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

* wires between the cells, estimated for the floorplan in doc/architecture.md at 0.06 fF/um,
* Magic's extraction coefficients for a 0.5 um Metal5 route over the substrate (7.1 aF/um2 and
* 27.5 aF/um an edge); in, col, op and on join by abutment and carry none
* outputs back to dcoc (420 um) and to agc (70 um)
Cwoutp outp gnd 29f
Cwoutn outn gnd 29f
* c3 over pa_pair to vfc, 110 um at 1.2 um for Q3's 2.3 mA
Cwvfc vfc gnd 7f
* tracking line (170 um) and colref (80 um) from tia_ref
Cwvtrk vtrk gnd 10f
Cwcolref colref gnd 5f
* bias lines from bias and the gain control to tia, tia_ref, agc and dcoc
Cwibn ibn gnd 25f
Cwvcas vcas gnd 15f
Cwvref vref gnd 5f
Cwvmax vmax gnd 5f
Cwvagc vagc gnd 14f
.ends autia13
