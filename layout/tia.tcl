source layout/cell.tcl
load tia -force

# floorplan
set W 76.3
set H 30.8
set pitch 6.7
set xa 17.0
set xb 52.85
set yq1 8.8
set yq2 15.91
set yq3s 11.07
set yq3 18.18
set gx 40.5
set xrs [expr $gx+1.5]
set xrf2 [expr $gx+4.3]
set xrf1 [expr $gx+7.1]
set xmid [expr ($xrf2+$xrf1)/2]
set yrs 7.49
set yrf 7.88
set xmg [expr $gx+4.5]
set ymg 12.3
set xgmg [expr $gx+7.85]
set yfb 13.1
set ycb 10.3
set yrg 20.9
set yrc 24.3
set xp2 5.6
set yp2 22.4
set xp1 11.6
set yp1 19.9
set xsn 4.0
set ysn 6.92

# devices
set re1 [gen rppd w 20 l 0.5 bar 0 guard 1]
set re3s [gen rppd w 8 l 1.66 bar 0 guard 1]
set rcl 3.7
set rc [gen rppd w 4 l $rcl bar 0 guard 0]
set rf [gen rppd w 2 l 2.08 bar 0 guard 0]
set rs [gen rppd w 2 l 1.3 bar 0 guard 0]
set rsn [gen rppd w 4 l 1.0 bar 0 guard 0]
set rg [gen rhigh w 0.5 l 33.7 bar 0 guard 0]
set cb [gen cap_cmim w 17 l 17]
set csn [gen cap_cmim w 6.8 l 6.8]
set mg [gen sg13_hv_nmos w 3 l 0.45 nf 8 topc 1 botc 0 viasrc 0 viadrn 100 viagate 0]
set mn1 [gen sg13_hv_nmos w 10 l 0.5 nf 1 topc 0 botc 1 viasrc 0 viadrn 100 viagate 0]
set mp1 [gen sg13_hv_pmos w 5 l 0.5 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
# drain vias on the lower 40% only, so the metal2 drain strap misses the sources
set mp2 [gen sg13_hv_pmos w 10 l 0.5 nf 8 topc 0 botc 1 viasrc 0 viadrn +40 viagate 0]

# four kit cells stacked in pairs: lower emitters down to yemit, lower collectors up to the
# upper emitters, and a via2 at yvia onto the metal3 strap of that node
# each collector via1 is 2 x 2 cuts (1.6 mA) for q1's 1.5 mA, each via2 2 cuts for 0.5 mA
proc stack {x0 ylow yhigh yemit yvia} {
  foreach i {0 1 2 3} {
    set x [expr $x0 + $i*$::pitch]
    place npn13G2 $x $ylow
    place npn13G2 $x $yhigh
    rect metal2 $x-0.4 $yemit $x+0.4 $ylow
    rect metal1 $x-0.5 $ylow+1.01 $x+0.5 $ylow+1.8
    rect via1 $x-0.305 $ylow+1.1 $x+0.305 $ylow+1.71
    rect metal2 $x-0.5 $ylow+1.01 $x+0.5 $yhigh
    rect via2 $x-0.305 $yvia $x+0.305 $yvia+0.4
  }
}

# q1 over re1, q2 over q1
place $re1 $xa+10.05 3.7
rect metal1 $xa-0.93 2.0 $xa+21.03 3.2
stack $xa $yq1 $yq2 4.045 12.3
rect metal2 $xa-0.925 4.045 $xa+21.025 5.0
rect metal3 $xp2+2.35 11.95 $xa+20.6 13.05

# in, vcas, col
rect metal1 0 $yq1-1.26 $gx+0.4 $yq1-1.02
rect metal1 0 $yq2-1.26 $xa+21.075 $yq2-1.02
rect metal1 $xa+3*$pitch-0.925 $yq2+1.01 $W $yq2+1.25

# snubber at the in pin, its capacitor over mn1 with the bottom plate on gnd
place $rsn $xsn $ysn
place $csn 5.0 4.5
rect metal1 2.0 0.9 8.0 1.9
rect metal2 2.0 0.9 8.0 1.9
rect metal3 2.0 0.9 8.0 1.9
rect metal4 2.0 0.9 8.0 1.9
rect via1 2.1 1.0 7.9 1.8
rect via2 2.1 1.0 7.9 1.8
rect via3 2.1 1.0 7.9 1.8
rect via4 2.1 1.0 7.9 1.8

# sn from rsn to the top plate, beside the bottom plate
rect metal2 $xsn+1.9 $ysn-0.925 10.7 $ysn-0.555
rect metal2 9.7 5.55 10.7 6.55
rect metal3 9.7 5.55 10.7 6.55
rect metal4 9.7 5.55 10.7 6.55
rect via2 9.8 5.65 10.6 6.45
rect via3 9.8 5.65 10.6 6.45
rect via4 9.8 5.65 10.6 6.45
rect metal5 9.6 5.45 10.8 6.65
rect via5 9.75 5.6 10.65 6.5
rect metal6 7.8 5.2 11.2 6.9

# q3s over re3s, q3 over q3s
place $re3s $xb+10.05 4.3
rect metal1 $xb+6.07 2.0 $xb+14.03 3.2
stack $xb $yq3s $yq3 5.225 $yfb+0.1
rect metal2 $xb-0.925 5.225 $xb+21.025 5.8
rect metal3 $gx+8.5 $yfb $xb+20.5 $yfb+0.6

# vtrk
rect metal1 $xb-0.975 $yq3s-1.26 $W $yq3s-1.02

# c3 strap over q3's collectors, 3 um of metal1 for 2.3 mA
rect metal1 $xb-0.925 $yq3+1.01 $W $yq3+4.0

# collector load
place $rc $xa+20.1 $yrc
rect metal1 $xa+17.6 $yrc+$rcl/2+0.2 $xa+22.6 $H-2.4

# rc's 4 mA to q2's collectors on metal2 above them, 1, 2 and 3 mA between the units; the col
# line on to q3 and the pin carries no dc and stays thin
set yrb [expr $yrc-$rcl/2-0.25]
rect metal1 $xa+18.12 $yrb-1.0 $xa+22.08 $yrb+0.1
rect via1 $xa+18.85 $yrb-0.95 $xa+21.35 $yrb-0.32
rect metal2 $xa+18.75 $yq2+1.54 $xa+21.45 $yrb+0.15
foreach i {0 1 2 3} {
  set x [expr $xa + $i*$pitch]
  rect metal1 $x-0.6 $yq2+1.01 $x+0.6 $yq2+2.06
  rect via1 $x-0.51 $yq2+1.59 $x+0.51 $yq2+2.0
}
rect metal2 $xa-0.6 $yq2+1.54 $xa+$pitch $yq2+2.14
rect metal2 $xa+$pitch $yq2+1.54 $xa+2*$pitch $yq2+2.64
rect metal2 $xa+2*$pitch $yq2+1.54 $xa+3*$pitch $yq2+3.24

# feedback network between the columns
place $rs $xrs $yrs
place $rf $xrf2 $yrf
place $rf $xrf1 $yrf
place $mg $xmg $ymg
place $cb $xmg $ycb

# in to rs and rf2
rect metal1 $gx $yq1-1.26 $gx+0.4 6.745
rect metal1 $gx 6.455 $xrf2+0.98 6.745

# fb from rf1 and mg's drains to the q3 strap
rect metal2 $xrf1-0.93 $yrf-1.465 $gx+9.0 $yrf-1.095
rect metal2 $gx+8.5 $yrf-1.465 $gx+9.0 $yfb+0.6
rect metal2 $xmg-3.42 $ymg+0.8 $gx+9.0 $ymg+1.3
rect via2 $gx+8.55 $yfb+0.1 $gx+8.95 $yfb+0.5

# mid, up to the cap's bottom plate between the rf halves
rect metal1 $xrf2-0.98 $yrf+1.135 $xrf1+0.98 $yrf+1.425
rect metal2 $xrf2-0.93 $yrf+1.095 $xrf1+0.93 $yrf+1.465
rect metal1 $xmid-0.3 $yrf+1.1 $xmid+0.3 $yrf+1.8
rect metal2 $xmid-0.3 $yrf+1.1 $xmid+0.3 $yrf+1.8
rect metal3 $xmid-0.3 $yrf+1.1 $xmid+0.3 $yrf+1.8
rect metal4 $xmid-0.3 $yrf+1.1 $xmid+0.3 $yrf+1.8
rect via1 $xmid-0.2 $yrf+1.2 $xmid+0.2 $yrf+1.7
rect via2 $xmid-0.2 $yrf+1.2 $xmid+0.2 $yrf+1.7
rect via3 $xmid-0.2 $yrf+1.2 $xmid+0.2 $yrf+1.7
rect via4 $xmid-0.2 $yrf+1.2 $xmid+0.2 $yrf+1.7

# xs under mg to its sources
rect metal1 $xrs-0.2 $yrs+0.8 $xrs+0.2 $ymg-1.9
rect metal1 $xrs-0.2 $ymg-2.3 $xmg+2.62 $ymg-1.9
foreach dx {-2.49 -0.83 0.83 2.49} { rect metal1 $xmg+$dx-0.13 $ymg-2.0 $xmg+$dx+0.13 $ymg-1.4 }

# gmg from mg's gates to rg and over the cap's edge to its top plate
rect metal1 $xmg-3.13 $ymg+1.615 $xmg+3.13 $ymg+1.825
rect metal1 $xmg+2.7 $ymg+1.615 $xgmg+0.35 $ymg+2.05
rect via1 $xgmg-0.3 $ymg+1.75 $xgmg+0.25 $ymg+2.0
rect metal2 $xgmg-0.35 $ymg+1.7 $xgmg+0.35 21.5
rect metal3 $xgmg-0.45 20.2 $xgmg+0.45 21.5
rect metal4 $xgmg-0.45 20.2 $xgmg+0.45 21.5
rect via2 $xgmg-0.25 20.3 $xgmg+0.25 21.4
rect via3 $xgmg-0.25 20.3 $xgmg+0.25 21.4
rect via4 $xgmg-0.25 20.3 $xgmg+0.25 21.4
rect metal5 $xgmg-0.75 19.9 $xgmg+0.75 21.8
rect via5 $xgmg-0.45 20.3 $xgmg+0.45 21.4
rect metal6 $xgmg-1.15 18.0 $xgmg+1.15 21.9

# rg over q2, its gmg head at mg, vagc up from the far head
place $rg $xgmg-17.09 $yrg 90
rect metal2 $xgmg-34.38 $yrg-0.2 $xgmg-33.98 $H

# mn1 on ground, pinj up to the mirror
place $mn1 6.6 4.0 90
rect metal1 1.7 2.4 11.5 3.5
rect metal1 0 3.785 1.485 4.215
rect metal2 10.5 4.34 13.4 4.54
rect metal2 13.0 4.34 13.4 17.5

# mp1 and mp2 in one well, tapped under vcc
place $mp2 $xp2 $yp2
place $mp1 $xp1 $yp1
rect nwell 1.0 16.6 12.85 30.5
rect hvnsubdiff 1.8 28.6 9.2 29.5
rect hvnsubdiffcont 2.0 28.8 9.0 29.3
rect metal1 $xp2-3.22 $yp1-2.825 13.4 $yp1-2.615
rect metal1 12.9 17.0 13.4 17.5
rect via1 13.05 17.1 13.35 17.45
rect metal1 $xp1-0.54 17.2 $xp1-0.1 17.7
rect metal1 $xp1+0.34 22.0 $xp1+0.54 $H-2.4

# each source finger carries 0.48 mA, more than its 0.26 um of metal1 may, so a metal2 strip
# over its top half takes the current up to vcc
foreach dx {-2.64 -0.88 0.88 2.64} {
  set x [expr $xp2+$dx]
  rect via1 $x-0.1 23.0 $x+0.1 27.3
  rect metal2 $x-0.15 22.9 $x+0.15 29.9
  rect via1 $x-0.1 28.6 $x+0.1 29.8
}

# cn from mp2's drains, 1.9 mA down to the strap through 6 via2 cuts
rect metal2 $xp2-3.62 17.7 $xp2+3.62 18.7
rect metal2 $xp2+2.35 11.95 $xp2+3.62 18.7
rect via2 $xp2+2.47 12.2 $xp2+3.49 12.81

# col rises to metal2 at the edge, where pa_pair's col track meets it
rect metal1 $W-0.6 $yq2+0.93 $W $yq2+1.33
rect via1 $W-0.5 $yq2+1.03 $W-0.3 $yq2+1.23

# ports
pin in metal1 0 $yq1-1.26 0.5 $yq1-1.02
pin ibn metal1 0 3.785 0.5 4.215
pin vcas metal1 0 $yq2-1.26 0.5 $yq2-1.02
pin vagc metal2 $xgmg-34.38 $H-0.5 $xgmg-33.98 $H
pin col metal2 $W-0.6 $yq2+0.93 $W $yq2+1.33
pin fb metal3 $gx+8.5 $yfb $gx+9.1 $yfb+0.6
pin c3 metal1 $W-0.5 $yq3+1.01 $W $yq3+4.0
pin vtrk metal1 $W-0.5 $yq3s-1.26 $W $yq3s-1.02
pin vcc metal1 0 $H-2.5 $W $H
pin gnd metal1 0 0 $W 2.5

gds write build/gds/tia.magic.gds
quit -noprompt
