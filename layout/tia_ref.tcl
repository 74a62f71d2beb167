source layout/cell.tcl
load tia_ref -force

# floorplan
set W 108.9
set H 65.2
set yr 32.2
set xa 17.0
set xb 26.7
set xt 35.9
set xc3 31.3
set yq1 9.3
set yq2 16.41
set yq3s 11.57
set yq3 18.68
set yre1 4.2
set yre3 4.8
set yrc 24.8
set yc3 25.9
set yrfl 27.3
set yrt 26.4
set xp2 5.6
set yp2 22.9
set xp1 11.6
set yp1 20.4
set ytrk 9.93
set yref 31.0

# devices
set re1 [gen rppd w 5 l 0.5 bar 0 guard 1]
set re3 [gen rppd w 2 l 1.66 bar 0 guard 1]
set rc [gen rppd w 1 l 3.73 bar 0 guard 0]
set rc3 [gen rppd w 1 l 9.76 bar 0 guard 0]
set rt [gen rppd w 1 l 6.02 bar 0 guard 0]
set rfl [gen rppd w 2 l 7.45 bar 0 guard 0]
set rbl [gen rppd w 2 l 0.5 bar 0 guard 0]
set mn1 [gen sg13_hv_nmos w 10 l 0.5 nf 1 topc 0 botc 1 viasrc 0 viadrn 100 viagate 0]
set mp1 [gen sg13_hv_pmos w 5 l 0.5 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set mp2 [gen sg13_hv_pmos w 10 l 0.5 nf 2 topc 0 botc 1 viasrc 0 viadrn +40 viagate 0]
set ccr [gen cap_cmim w 18 l 18]
set ctrk [gen cap_cmim w 25 l 25]
# the generator clips a cap_cmim at 30 um unless its limits are raised
set cfl [gen cap_cmim w 57 l 57 wmax 57 lmax 57]

# one kit cell over another as in tia: lower emitter down to yemit, lower collector up to the
# upper emitter through 2 x 2 via1 cuts (1.6 mA)
proc stack {x ylow yhigh yemit} {
  place npn13G2 $x $ylow
  place npn13G2 $x $yhigh
  rect metal2 $x-0.4 $yemit $x+0.4 $ylow
  rect metal1 $x-0.5 $ylow+1.01 $x+0.5 $ylow+1.8
  rect via1 $x-0.305 $ylow+1.1 $x+0.305 $ylow+1.71
  rect metal2 $x-0.5 $ylow+1.01 $x+0.5 $yhigh
}

# substrate tap under gnd, vcc rail over the core and its spine to the top strap
# metal2 doubles the gnd strap, so colr moves less with the drop along it (0.93 V/V under re1r)
rect psd 0.6 0.8 $W-0.6 2.2
rect psc 0.8 1.0 $W-0.8 2.0
rect metal2 0 0 $W 2.4
rect via1 0.3 0.2 $W-0.3 0.7
rect metal1 0 $yr 40.0 $yr+3.0
rect metal1 0 $yr+3.0 3.0 $H-3.0

# q1r over re1r, q2r over q1r
place $re1 $xa $yre1
rect metal1 $xa-2.48 2.5 $xa+2.48 $yre1-0.5
stack $xa $yq1 $yq2 $yre1+0.345
rect metal2 $xa-2.43 $yre1+0.345 $xa+2.43 $yre1+1.3
rect via2 $xa-0.4 12.6 $xa+0.4 13.4

# vcas, and inr from q3r's emitter to q1r's base
rect metal1 0 $yq2-1.26 $xa+0.975 $yq2-1.02
rect metal1 $xa-0.965 $yq1-1.26 $xa+4.9 $yq1-1.02
rect metal1 $xa+4.5 $yq1-1.26 $xa+4.9 $yq3s+1.8
rect via1 $xa+4.5 $yq3s+1.375 $xa+4.9 $yq3s+1.775
rect metal2 $xa+4.45 $yq3s+1.3 $xb $yq3s+1.8

# colr: rcr's 1.0 mA down to q2r's collector, the line on to q3r's base, a riser to ccr and rfl
place $rc $xa $yrc
rect metal1 $xa-0.6 $yq2+1.01 $xa+0.6 $yrc-1.96
rect metal1 $xa-0.6 $yrc+1.96 $xa+0.6 $yr+0.5
rect metal1 $xa+0.6 $yq2+1.01 $xb-0.965 $yq2+1.25
rect metal1 $xa+4.2 $yq2+0.9 $xa+4.9 $yq2+1.5
rect via1 $xa+4.3 $yq2+1.0 $xa+4.8 $yq2+1.4
rect metal2 $xa+4.2 $yq2+0.9 $xa+4.9 $yr+2.9
rect metal2 $xa+4.2 $yrfl-4.15 $xb+0.93 $yrfl-3.78

# q3rs over re3rs, q3r over q3rs
place $re3 $xb $yre3
rect metal1 $xb-0.98 2.5 $xb+0.98 $yre3-0.95
stack $xb $yq3s $yq3 $yre3+0.885
rect metal2 $xb-0.93 $yre3+0.885 $xb+0.93 $yre3+1.4

# c3r to rc3r beside q3r
place $rc3 $xc3 $yc3
rect metal1 $xb-0.6 $yq3+1.01 $xc3+0.6 $yq3+1.82
rect metal1 $xc3-0.6 $yq3+1.01 $xc3+0.6 $yc3-4.975
rect metal1 $xc3-0.6 $yc3+4.975 $xc3+0.6 $yr+0.5

# colref filter over q3r
place $rfl $xb $yrfl
rect via2 $xb-0.85 $yrfl+3.8 $xb+0.85 $yrfl+4.13
rect metal3 $xb-0.93 $yref $W $yref+0.5

# qtb over retb, qta over qtb, each a diode
place $re3 $xt $yre3
rect metal1 $xt-0.98 2.5 $xt+0.98 $yre3-0.95
stack $xt $yq3s $yq3 $yre3+0.885
rect metal2 $xt-0.93 $yre3+0.885 $xt+0.93 $yre3+1.4
rect metal1 $xt+0.9 $yq3s-1.26 $xt+1.4 $yq3s+1.25
rect metal1 $xt+0.9 $yq3-1.26 $xt+1.4 $yq3+1.25

# t up to rt
place $rt $xt $yrt
rect metal1 $xt-0.5 $yq3+1.01 $xt+0.5 $yrt-3.105
rect metal1 $xt-0.5 $yrt+3.105 $xt+0.5 $yr+0.5

# vtrk: rbl between the bases of qtb and q3rs, then a 1 um metal3 track to the pin
place $rbl $xc3 $yq3s-1.14 90
rect metal1 $xc3+0.345 $yq3s-1.5 $xt-0.9 $yq3s-0.7
rect metal1 $xb+0.9 $yq3s-1.5 $xc3-0.345 $yq3s-0.7
rect metal1 $xb+1.4 $ytrk $xb+2.4 $ytrk+1.0
rect via1 $xb+1.5 $ytrk+0.1 $xb+2.3 $ytrk+0.9
rect via2 $xb+1.5 $ytrk+0.1 $xb+2.3 $ytrk+0.9
rect metal3 $xb+1.4 $ytrk $W $ytrk+1.0

# mn1r on gnd, pinjr up to the mirror
place $mn1 6.6 4.5 90
rect metal1 1.7 2.9 11.5 4.0
rect metal1 0 4.285 1.485 4.715
rect metal2 10.5 4.84 13.4 5.04
rect metal2 13.0 4.84 13.4 18.0

# mp1r and mp2r in one well, tapped under the rail
place $mp2 $xp2 $yp2
place $mp1 $xp1 $yp1
rect nwell 1.0 17.1 12.85 35.0
rect hvnsubdiff 1.8 32.5 9.2 33.4
rect hvnsubdiffcont 2.0 32.7 9.0 33.2
rect metal1 $xp2-0.8 $yp1-2.825 13.4 $yp1-2.615
rect metal1 12.9 17.5 13.4 18.0
rect via1 13.05 17.6 13.35 17.95
rect metal1 $xp1-0.54 $yp1-2.7 $xp1-0.1 $yp1-2.2
rect metal1 $xp1+0.34 $yp1+2.1 $xp1+0.54 $yr+0.5

# the source finger carries 0.48 mA, more than its 0.26 um of metal1 may, so a metal2 strip
# over its top half takes the current up to the rail
rect via1 $xp2-0.1 $yp2+0.6 $xp2+0.1 $yp2+4.9
rect metal2 $xp2-0.15 $yp2+0.5 $xp2+0.15 $yr+2.8
rect via1 $xp2-0.1 $yr+1.4 $xp2+0.1 $yr+2.7

# cnr from mp2r's drains to the strap over q1r's collector, 4 via2 cuts
rect metal2 $xp2-0.98 $yp2-4.7 $xp2+0.98 $yp2-4.2
rect metal2 $xp2+0.78 12.45 $xp2+1.78 $yp2-4.2
rect via2 $xp2+0.88 12.6 $xp2+1.68 13.4
rect metal3 $xp2+0.78 12.45 $xa+0.6 13.55

# filter capacitors above the core and beside it
place $ccr 13.2 45.3
place $ctrk 36.5 48.8
place $cfl 79.3 32.6

# bottom plates joined on metal5 and taken down to gnd under cfl
rect metal5 22.7 40.0 23.5 50.0
rect metal5 49.5 40.0 50.3 58.0
rect metal5 70.0 0.6 90.0 3.6
foreach layer {metal2 metal3 metal4} { rect $layer 70.0 0.6 90.0 2.4 }
foreach layer {via1 via2 via3 via4} { rect $layer 70.1 0.7 89.9 2.3 }

# top plates: colr at ccr's corner, vtrk at ctrk's, colref at cfl's left edge
foreach layer {metal2 metal3 metal4 metal5} { rect $layer 20.9 33.9 22.1 35.1 }
foreach layer {via2 via3 via4} { rect $layer 21.0 34.0 22.0 35.0 }
rect via5 21.05 34.05 21.95 34.95
rect metal6 20.5 33.7 22.5 37.3

rect via3 44.5 $ytrk+0.1 45.5 $ytrk+0.9
rect metal4 44.5 $ytrk 45.5 35.1
rect metal5 44.4 33.9 45.6 35.1
rect via4 44.5 34.0 45.5 35.0
rect via5 44.55 34.05 45.45 34.95
rect metal6 44.0 33.7 46.0 37.3

rect metal4 48.4 30.65 49.6 31.85
rect metal5 48.4 30.65 49.6 31.85
rect via3 48.5 $yref 49.5 $yref+0.5
rect via4 48.5 30.75 49.5 31.75
rect via5 48.55 30.8 49.45 31.7
rect metal6 48.0 30.35 52.0 32.15

# ports
pin vcas metal1 0 $yq2-1.26 0.5 $yq2-1.02
pin ibn metal1 0 4.285 0.5 4.715
pin colref metal3 $W-0.6 $yref $W $yref+0.5
pin vtrk metal3 $W-0.6 $ytrk $W $ytrk+1.0
pin vcc metal1 0 $H-3.0 $W $H
pin gnd metal1 0 0 $W 3.0

gds write build/gds/tia_ref.magic.gds
quit -noprompt
