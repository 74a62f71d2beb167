* the cells around one drawn cell: the drawn core (tia, pa_pair) from its extraction (make
* extract), every other cell from its schematic; signoff puts the configuration's own cell,
* drawn and extracted, in place of its copy here
.include ../build/extracted/tia.spice
.include ../build/extracted/pa_pair.spice
.include ../build/xschem/tia_ref.spice
.include ../build/xschem/pa_out.spice
.include ../build/xschem/dcoc.spice
.include ../build/xschem/agc.spice
.include ../build/xschem/bias.spice
