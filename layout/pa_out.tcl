source layout/cell.tcl
load pa_out -force

# a dummy npn13G2 with collector, base and emitter shorted, tied to gnd by the caller
proc dummy {x y} {
  place npn13G2 $x $y
  rect metal1 $x-0.975 $y-1.25 $x+0.975 $y+1.25
}

# floorplan: the p half at x < 0, the n half its mirror image, rcc over cfc on the axis
set xr 44.6
set xfol {11.1 17.8 24.5 31.2}
set xfold {4.4 37.9}
set xsink {21.15 27.85 34.55}
set xsinkd {14.45 41.25}
set xtrk {17.8 37.9}
set xout {24.5 31.2}
set xres 27.85
set ygnd 5.0
set yres 6.95
set ysink {12.61 19.72 26.83}
set ytop3 [lindex $ysink 2]
set yf 35.44
set ycap 12.0
set yrcc 43.78
set yvcc 46.37
set yh 52.77

# horizontal tracks (bottom, top)
set vtrk {10.5 10.8}
set op {29.7 30.1}
set on {32.5 32.9}
set ext {34.0 34.4}
set vfc {37.39 41.19}
set oext {37.1 39.1}
set outp {46.6 48.6}
set outn {50.6 52.6}

# gnd strap on metal1 and metal2 over a substrate tap, for 10.4 mA from either end
rect psd -$xr+0.2 0.8 $xr-0.2 2.6
rect psc -$xr+0.4 1.0 $xr-0.4 2.4
rect metal1 -$xr 0 $xr $ygnd
rect metal2 -$xr 0 $xr $ygnd
rect via1 -$xr+0.3 3.0 $xr-0.3 4.7

# sink emitter resistors straight into the strap, esp pads on their top heads
set res [gen rppd w 18 l 1.66 bar 0]
foreach s {-1 1} {
  set x [expr $s*$xres]
  place $res $x $yres
  rect metal1 $x-9.64 $ygnd-0.1 $x+9.64 $yres-0.925
  rect metal2 $x-8.93 $yres+0.885 $x+8.93 $yres+2.2
}

# vtrk enters under the sink rows
rect metal1 -$xr [lindex $vtrk 0] 38.1 [lindex $vtrk 1]

# sinks: three rows of dummy, three units, dummy a side
# each unit's 0.58 mA comes along its row's collector bar from the nearer outp column
foreach s {-1 1} {
  foreach y $ysink {
    foreach x $xsink { place npn13G2 $s*$x $y }
    foreach x $xsinkd { dummy $s*$x $y }
    rect metal1 $s*17.6 $y-1.5 $s*38.1 $y-1.02
    rect metal1 $s*20.225 $y+1.01 $s*35.475 $y+1.71
    foreach x $xtrk { rect via1 $s*$x-0.1 $y-1.36 $s*$x+0.1 $y-1.16 }
    foreach x $xout { rect via1 $s*$x-0.6 $y+1.06 $s*$x+0.6 $y+1.67 }
  }
  foreach x $xsink { rect metal2 $s*$x-0.45 $yres+0.885 $s*$x+0.45 $ytop3+0.77 }
  foreach x $xtrk {
    rect metal2 $s*$x-0.2 [lindex $vtrk 0] $s*$x+0.2 $ytop3-1.02
    rect via1 $s*$x-0.1 [lindex $vtrk 0]+0.05 $s*$x+0.1 [lindex $vtrk 1]-0.05
  }
  foreach x $xout { rect metal2 $s*$x-0.7 [lindex $ysink 0]+1.01 $s*$x+0.7 $yf }
  foreach x $xsinkd { rect metal2 $s*$x-0.3 $ygnd-0.1 $s*$x+0.3 $ytop3+0.77 }
}

# followers: dummy, four units, dummy a side, collectors up to the vfc strap
foreach s {-1 1} {
  foreach x $xfol {
    place npn13G2 $s*$x $yf
    rect metal1 $s*$x-0.7 $yf+1.01 $s*$x+0.7 $yf+2.75
    rect via1 $s*$x-0.515 $yf+2.0 $s*$x+0.515 $yf+2.61
  }
  foreach x $xfold { dummy $s*$x $yf }

  # dummy ties, the outer one into the sinks' dummy column
  rect metal2 $s*4.1 $ygnd-0.1 $s*4.7 $yf
  rect metal2 $s*37.6 $ytop3 $s*38.2 $yf
  rect metal2 $s*37.6 $ytop3 $s*41.55 $ytop3+0.6

  # base line, and the emitter strap that carries the two inner units' 2.6 mA to an outp column
  rect metal1 $s*9.35 $yf-1.5 $s*32.175 $yf-1.02
  rect metal2 $s*10.175 $yf-0.785 $s*32.125 $yf+0.77
}

# vfc strap, 7.5 mA on the p side, where the port passes 2.3 mA on to tia's Q3
rect metal2 -$xr [lindex $vfc 0] $xr [lindex $vfc 1]

# collector resistor from the vcc strap down to the vfc strap
place [gen rppd w 16 l 5.07 bar 0 guard 0] 0 $yrcc

# vcc strap, 12.7 mA from either end
rect metal2 -$xr $yvcc $xr $yh

# cfc on the axis, bottom plate down to the gnd strap
place [gen cap_cmim w 20 l 20] 0 $ycap
rect metal5 -9.5 0.6 9.5 1.6
foreach layer {metal2 metal3 metal4} { rect $layer -9.5 0.6 9.5 1.6 }
foreach layer {via2 via3 via4} { rect $layer -9.3 0.75 9.3 1.45 }

# top plate up to the vfc strap on topmetal1, one strip a side
foreach s {-1 1} {
  rect metal6 $s*4.2 21.0 $s*9.8 41.6
  rect metal6 $s*4.0 39.0 $s*10.0 41.6
  foreach layer {metal3 metal4 metal5} { rect $layer $s*4.5 39.4 $s*9.5 41.0 }
  foreach layer {via2 via3 via4 via5} { rect $layer $s*4.7 39.5 $s*9.3 40.9 }
}

# op and on cross the p half to the axis, where each turns into its own half. op's riser is
# 2.8 um taller and 1.4 um further left, so both are 55.7 um long
foreach s {-1 1} {
  set x [expr $s*9.6]
  rect via1 $x-0.1 [lindex $ext 0]+0.1 $x+0.1 [lindex $ext 1]-0.1
  rect metal2 $x-0.25 [lindex $ext 0] $x+0.25 [lindex $ext 1]
  rect via2 $x-0.1 [lindex $ext 0]+0.1 $x+0.1 [lindex $ext 1]-0.1
}
rect metal3 -$xr [lindex $op 0] -1.15 [lindex $op 1]
rect metal3 -$xr [lindex $on 0] 0.25 [lindex $on 1]
rect metal3 -9.85 [lindex $ext 0] -1.15 [lindex $ext 1]
rect metal3 -0.25 [lindex $ext 0] 9.85 [lindex $ext 1]
rect metal4 -1.65 [lindex $op 0] -1.15 [lindex $ext 1]
rect metal4 -0.25 [lindex $on 0] 0.25 [lindex $ext 1]
foreach {x y} [list -1.4 [lindex $op 0] -1.4 [lindex $ext 0] 0 [lindex $on 0] 0 [lindex $ext 0]] {
  rect via3 $x-0.1 $y+0.1 $x+0.1 $y+0.3
}

# outp and outn leave each emitter strap at its inner unit and come to the axis on metal4.
# They leave on 2 um of metal5 for the load's 4 mA. outn's riser is 4 um further right and
# 4 um taller, so both are 65.2 um long
foreach s {-1 1} {
  set x [expr $s*11.1]
  foreach layer {via2 via3} { rect $layer $x-0.85 $yf-0.64 $x+0.85 $yf+0.42 }
  rect metal3 $x-1.0 $yf-0.74 $x+1.0 $yf+0.52
  rect metal4 $x-1.0 $yf-0.74 $x+1.0 [lindex $oext 1]
  rect metal4 $x+$s*1.0 [lindex $oext 0] $s*1.0 [lindex $oext 1]
}
rect metal4 -3.0 [lindex $oext 0] -1.0 [lindex $outp 1]
rect metal4 1.0 [lindex $oext 0] 3.0 [lindex $outn 1]
rect via4 -2.9 [lindex $outp 0]+0.1 -1.1 [lindex $outp 1]-0.1
rect via4 1.1 [lindex $outn 0]+0.1 2.9 [lindex $outn 1]-0.1
rect metal5 -3.0 [lindex $outp 0] $xr [lindex $outp 1]
rect metal5 1.0 [lindex $outn 0] $xr [lindex $outn 1]

# ports
pin vcc metal2 -$xr $yvcc $xr $yh
pin gnd metal1 -$xr 0 $xr $ygnd
pin op metal3 -$xr [lindex $op 0] -$xr+0.6 [lindex $op 1]
pin on metal3 -$xr [lindex $on 0] -$xr+0.6 [lindex $on 1]
pin vfc metal2 -$xr [lindex $vfc 0] -$xr+0.6 [lindex $vfc 1]
pin vtrk metal1 -$xr [lindex $vtrk 0] -$xr+0.6 [lindex $vtrk 1]
pin outp metal5 $xr-0.6 [lindex $outp 0] $xr [lindex $outp 1]
pin outn metal5 $xr-0.6 [lindex $outn 0] $xr [lindex $outn 1]

gds write build/gds/pa_out.magic.gds
quit -noprompt
