source layout/cell.tcl
gds noduplicates true
foreach cell {dcoc tia pa_pair pa_out tia_ref} { gds read build/gds/$cell.gds }
load row -force

# the floorplan's corners; pa_pair and pa_out have their origin on their axis
place dcoc 0 0
place tia 76.8 6.85
place pa_pair 201.5 -1.81
place pa_out 294.5 -0.71
place tia_ref 44.2 73.0

# ports, one label on every piece that the top level joins
pin in metal1 76.8 14.39 77.3 14.63
pin vagc metal2 90.77 37.15 91.17 37.65
foreach {layer x1 y1 x2 y2} {metal1 0 69.5 1 72  metal1 76.8 35.15 77.8 37.65
                             metal2 153.1 50.49 154.1 55.49  metal2 338.1 45.66 339.1 52.06
                             metal1 44.2 135.2 45.2 138.2} {
  pin vcc $layer $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} {0 0 1 2.5  76.8 6.85 77.8 9.35  153.1 -1.81 154.1 3.19
                       44.2 73.0 45.2 76.0} {
  pin gnd metal1 $x1 $y1 $x2 $y2
}
pin outp metal5 338.5 45.89 339.1 47.89
pin outp metal1 0 10.27 0.6 10.73
pin outn metal5 338.5 49.89 339.1 51.89
pin outn metal1 0 3.27 0.6 3.73
pin vfc metal1 152.6 26.04 153.1 29.03
pin vfc metal2 338.5 36.68 339.1 40.48
pin vtrk metal3 152.5 82.93 153.1 83.93
pin vtrk metal1 152.6 16.66 153.1 16.90
pin vtrk metal2 153.1 9.99 153.7 10.59
pin vtrk metal1 249.9 9.79 250.5 10.09
pin colref metal3 152.5 104.0 153.1 104.5
pin colref metal2 153.1 25.59 153.7 25.99
pin vcas metal1 44.2 88.15 44.7 88.39
pin vcas metal1 76.8 21.5 77.3 21.74
pin ibn metal1 44.2 77.285 44.7 77.715
pin ibn metal1 76.8 10.635 77.3 11.065
pin ibn metal1 0 53.045 0.5 53.345

gds write build/gds/row.gds
quit -noprompt
