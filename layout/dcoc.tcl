source layout/cell.tcl
load dcoc -force

# a via stack at x y from metal lo up to metal hi
proc drop {x y lo hi} {
  for {set i $lo} {$i <= $hi} {incr i} { rect metal$i $x-0.3 $y-0.3 $x+0.3 $y+0.3 }
  for {set i $lo} {$i < $hi} {incr i} { rect via$i $x-0.15 $y-0.15 $x+0.15 $y+0.15 }
}

# a top-plate tab down to a metal5 island and on down to metal lo
proc tab {x y x1 y1 x2 y2 lo} {
  rect metal6 $x1 $y1 $x2 $y2
  rect metal5 $x-0.6 $y-0.6 $x+0.6 $y+0.6
  rect via5 $x-0.45 $y-0.45 $x+0.45 $y+0.45
  drop $x $y $lo 5
}

# an off pmos half in the pair's row, gate, drains and sources on vcc
proc dummy {def x} {
  place $def $x $::yp
  rect metal1 $x-1.53 $::yp-5.23 $x-1.23 $::yp-4.7
  foreach dx {-1.38 0 1.38} { rect metal1 $x+$dx-0.13 $::yp+4.9 $x+$dx+0.13 $::H-2.4 }
}

# floorplan
set W 76.8
set H 72.0
set yp 63.0
set yn 52.0
set xm2 7.5
set xm0 17.32
set xm1 24.38
set xpair {30.06 34.36 38.66 42.96}
set xdum 47.26
set xvm 34.36
set xvp 38.66
set xrc 17.0
set rows {10.5 9.1 7.7 6.3 4.9 3.5}
set yb 12.0
set xq 72.0
set yq 13.13
set xped 76.1
set xsp 29.4

# devices
set ri [gen rhigh w 0.5 l 31.87 bar 0 guard 0 vias 0]
set rf [gen rhigh w 0.5 l 6.1 bar 0 guard 0 vias 0]
set rz [gen rppd w 0.5 l 6 bar 0 guard 0]
set re [gen rppd w 2 l 4.6 bar 0 guard 0]
set rped [gen rppd w 0.5 l 30 bar 0 guard 0 vias 0]
set ci [gen cap_cmim w 29.4 l 29.4]
set cc [gen cap_cmim w 25.8 l 25.8]
set cf [gen cap_cmim w 36.5 l 36.5 wmax 40 lmax 40]
set half [gen sg13_hv_pmos w 10 l 1 nf 2 topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 100 viagate 0]
set dum [gen sg13_hv_pmos w 10 l 1 nf 2 topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]
set p4 [gen sg13_hv_pmos w 10 l 1 nf 4 topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 100 viagate 0]
set p8 [gen sg13_hv_pmos w 10 l 1 nf 8 topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 100 viagate 0]
set mn [gen sg13_hv_nmos w 2 l 2 nf 1 topc 1 botc 0 viasrc 0 viadrn 100 viagate 0]
set mn3 [gen sg13_hv_nmos w 2 l 2 nf 4 topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 100 viagate 0]
set mb1 [gen sg13_hv_nmos w 2 l 0.5 nf 1 topc 1 botc 0 viasrc 0 viadrn 100 viagate 0]

# gnd strap over a substrate tap, vcc strap over the well tap
rect psd 0.3 0.5 $W-0.3 2.0
rect psc 0.5 0.7 $W-0.5 1.8
pin gnd metal1 0 0 $W 2.5
pin vcc metal1 0 $H-2.5 $W $H

# integrator input resistors, three straight segments each, mirrored about the middle row pair
foreach y $rows { place $ri $xrc $y 90 }
set xl [expr $xrc-16.215]
set xr [expr $xrc+16.215]
foreach {y1 y2 x} [list 9.1 10.5 $xr  7.7 9.1 $xl  3.5 4.9 $xr  4.9 6.3 $xl] {
  rect metal1 $x-0.145 $y1 $x+0.145 $y2
}
pin outp metal1 0 10.27 $xl+0.145 10.73
pin outn metal1 0 3.27 $xl+0.145 3.73

# vm and vp up to the cap islands and the pair's gates
rect metal1 $xr-0.15 7.47 $xr+0.15 7.93
rect via1 $xr-0.1 7.55 $xr+0.1 7.85
rect metal2 $xr-0.15 7.5 $xvm+0.15 7.9
rect metal2 $xvm-0.15 7.5 $xvm+0.15 55.8
rect metal1 $xr-0.15 6.07 $xr+0.15 6.53
rect via1 $xr-0.1 6.15 $xr+0.1 6.45
rect metal2 $xr-0.15 6.1 $xvp+0.15 6.5
rect metal2 $xvp-0.15 6.1 $xvp+0.15 56.8

# integrating caps side by side, their top plates out at the facing corners
set yci [expr $H-15.3]
set xcim [expr $xvm+0.85-14.5]
set xcip [expr $xvp-0.85+14.5]
place $ci $xcim $yci
place $ci $xcip $yci
tab $xvm 39.45 $xvm-0.85 38.6 $xvm+0.85 42.4 2
tab $xvp 39.45 $xvp-0.85 38.6 $xvp+0.85 42.4 2

# compensation and filter caps below them
set xcc 15.41
set ycc 24.2
set xcf 48.76
set ycf 18.85
place $cc $xcc $ycc
place $cf $xcf $ycf

# out joins cim and cc bottom plates, gnd joins cip and cf bottom plates
rect metal5 6.0 37.5 9.0 41.6
rect metal5 50.0 37.5 60.0 41.6
foreach x {40.0 52.0 64.0} { drop $x 1.25 1 5 }

# pmos row: mp2, mp0, mp1, then mi1 and mi2 as halves A B B A and a dummy
place $p8 $xm2 $yp
place $p4 $xm0 $yp
place $p4 $xm1 $yp
foreach x $xpair { place $half $x $yp }
dummy $dum $xdum
rect nwell 0.9 57.0 49.5 71.9
rect hvnsubdiff 1.8 70.2 47.5 71.1
rect hvnsubdiffcont 2.0 70.4 47.3 70.9

# mp sources up to vcc
foreach x [list [expr $xm2-4.14] [expr $xm2-1.38] [expr $xm2+1.38] [expr $xm2+4.14] \
    [expr $xm0-1.38] [expr $xm0+1.38] [expr $xm1-1.38] [expr $xm1+1.38]] {
  rect metal1 $x-0.13 $yp+4.9 $x+0.13 $H-2.4
}

# pb along the gates of mp2, mp0 and mp1, mp0's drains down onto it
rect metal1 $xm2-5.67 $yp-5.7 $xm1+2.91 $yp-5.045
foreach dx {-2.76 0 2.76} {
  set x [expr $xm0+$dx]
  rect metal2 $x-0.15 $yp-5.65 $x+0.15 $yp-4.8
  rect via1 $x-0.15 $yp-5.6 $x+0.15 $yp-5.3
}

# tail from mp1's drains to the pair's sources
rect metal2 $xm1-2.91 $yp+5.4 [lindex $xpair 3]+0.2 $yp+5.8
foreach dx {-2.76 0 2.76} {
  set x [expr $xm1+$dx]
  rect metal2 $x-0.1 $yp+4.9 $x+0.1 $yp+5.8
}
foreach x $xpair {
  rect metal1 $x-0.15 $yp+4.9 $x+0.15 $yp+5.85
  rect via1 $x-0.15 $yp+5.45 $x+0.15 $yp+5.75
}

# pair gates: vm to the outer halves, vp to the inner ones
rect metal3 [lindex $xpair 0]-0.2 55.3 [lindex $xpair 3]+0.2 55.8
rect metal3 [lindex $xpair 1]-0.2 56.3 [lindex $xpair 2]+0.2 56.8
foreach x $xpair y {55.55 56.55 56.55 55.55} {
  rect metal1 $x-0.2 $y-0.25 $x+0.2 $yp-5.1
  rect metal2 $x-0.15 $y-0.25 $x+0.15 $y+0.25
  rect via1 $x-0.15 $y-0.15 $x+0.15 $y+0.15
  rect via2 $x-0.15 $y-0.15 $x+0.15 $y+0.15
}
rect via2 $xvm-0.15 55.4 $xvm+0.15 55.7

# pair drains: d1 from the A halves, o1 from the B halves
rect metal3 27.76 63.85 [lindex $xpair 3]+1.48 64.15
rect metal3 20.7 65.35 [lindex $xpair 2]+1.48 65.65
foreach x $xpair net {d1 o1 o1 d1} {
  foreach dx {-1.38 1.38} {
    set y [expr {$net eq "d1" ? 64.0 : 65.5}]
    rect via2 $x+$dx-0.15 $y-0.15 $x+$dx+0.15 $y+0.15
  }
}

# mp2's drains (out) up to cim's bottom plate
rect metal3 $xm2-5.67 63.8 $xm2+5.67 64.2
foreach dx {-5.52 -2.76 0 2.76 5.52} {
  set x [expr $xm2+$dx]
  rect via2 $x-0.15 63.85 $x+0.15 64.15
}
drop 9.0 64.0 3 5

# nmos row: mb1, mn3, mn1 and mn2 on a gnd bar fed from the strap
place $mb1 3.0 $yn
place $mn3 10.0 $yn
place $mn 18.5 $yn
place $mn 22.0 $yn
rect metal1 3.2 49.6 $xsp+0.3 50.3
rect psd 3.4 49.65 $xsp+0.1 50.25
rect psc 3.6 49.8 $xsp-0.1 50.1
foreach x {3.44 7.62 12.38 19.69 23.19} { rect metal1 $x-0.13 50.2 $x+0.13 51.0 }
rect metal3 $xsp-0.3 0.8 $xsp+0.3 50.2
drop $xsp 1.25 1 3
drop $xsp 49.95 1 3

# ibn to mb1's gate, mb1's drain up to pb
rect metal1 0 $yn+1.045 3.23 $yn+1.345
pin ibn metal1 0 $yn+1.045 0.5 $yn+1.345
rect metal2 2.46 $yn+0.8 2.76 $yp-5.25
rect via1 2.46 $yp-5.6 2.76 $yp-5.3

# mn3's drains (out) up to cim's bottom plate
rect metal3 5.1 51.8 14.9 52.2
foreach x {5.24 10.0 14.76} { rect via2 $x-0.15 51.85 $x+0.15 52.15 }
drop 7.5 52.0 3 5

# d1: mn1 diode, both mirror gates, down from the pair
rect metal1 17.16 $yn+0.8 17.46 $yn+1.1
rect metal1 17.16 $yn+1.045 22.98 $yn+1.5
rect metal2 22.35 $yn+1.05 22.65 54.95
rect via1 22.35 $yn+1.125 22.65 $yn+1.425
rect via2 22.35 54.65 22.65 54.95
rect metal3 22.3 54.65 28.06 54.95
rect metal2 27.76 54.65 28.06 64.15
rect via2 27.76 54.65 28.06 54.95
rect via2 27.76 63.85 28.06 64.15

# o1: mn2's drain, mn3's gates, rz, up to the pair
rect metal2 20.7 48.1 21.0 65.65
rect via2 20.7 65.35 21.0 65.65
rect metal3 13.9 53.85 21.0 54.15
rect via2 20.7 53.85 21.0 54.15
rect metal1 13.9 $yn+1.045 14.4 54.2
rect metal2 13.9 53.75 14.4 54.2
rect via1 14.0 53.85 14.3 54.15
rect via2 14.0 53.85 14.3 54.15

# rz from o1 down to cc's top plate
place $rz 20.85 45.0
rect metal2 20.7 38.5 21.0 41.9
tab 20.85 38.9 19.95 36.5 21.75 40.2 2

# rf from out (cc's bottom plate) to bs
place $rf 24.0 $yb 90
drop 20.71 $yb 1 5
rect metal1 27.145 $yb-0.12 $xq-0.9 $yb+0.12

# sink at the in edge: cf's top plate to the base, re under the emitter
tab 68.81 $yb 65.9 $yb-0.85 69.7 $yb+0.85 1
place npn13G2 $xq $yq
place $re $xq 6.0
rect metal2 $xq-0.4 8.4 $xq+0.4 $yq-0.5
rect metal1 $xq-0.98 2.4 $xq+0.98 3.6

# in: collector, pedestal and pin on one short bar
rect metal1 $xq-0.975 $yq+1.01 $W $yq+1.75
place $rped $xped [expr $yq+1.38+15.24]
rect metal1 $xped-0.23 [expr $yq+1.38+30.3] $xped+0.23 $H-2.4
pin in metal1 $W-0.5 $yq+1.01 $W $yq+1.75

gds write build/gds/dcoc.magic.gds
quit -noprompt
