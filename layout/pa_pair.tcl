source layout/cell.tcl
load pa_pair -force

# a dummy npn13G2 with collector, base and emitter shorted, tied to gnd by the caller
proc dummy {x y} {
  place npn13G2 $x $y
  rect metal1 [expr {$x-0.975}] [expr {$y-1.25}] [expr {$x+0.975}] [expr {$y+1.25}]
}

# edges and rows
set xl -48.4
set xr 48.4
set ygnd 5.0
set yret 7.0
set ytail 14.2
set yre 21.6
set ypair 28.9
set yrl 37.4
set yrcm 46.7
set yvcc 52.3

# horizontal tracks (bottom, top)
set et {9.6 11.2}
set vtrk {11.8 12.4}
set t {17.6 20.705}
set ea {24.3 24.9}
set col {25.5 25.9}
set colref {27.4 27.8}
set op {30.8 32.0}
set on {33.6 34.8}

# gnd strap on metal1 and metal2 over a substrate tap, for the whole tail current (7 mA at
# ff_hot) from one end, and tapped spines on both edges
# the spines keep 0.35 um inside the edges, clear of the metal1 pins and npn13G2 cells that
# tia and pa_out abut there
rect psd -48.2 0.8 48.2 4.2
rect psc -48.0 1.0 48.0 4.0
rect metal1 $xl 0 $xr $ygnd
rect metal2 $xl 0 $xr $ygnd
rect via1 [expr {$xl+0.3}] 0.3 [expr {$xr-0.3}] 0.8
foreach {x outer inner} {-47.75 -48.05 -47.4  47.75 48.05 47.4} {
  rect psd [expr {$x-0.3}] 0.8 [expr {$x+0.3}] [expr {$yrl-1.0}]
  rect psc [expr {$x-0.15}] 1.0 [expr {$x+0.15}] [expr {$yrl-1.2}]
  rect metal1 $outer 0 $inner [expr {$yrl+0.3}]
}

# tail emitter resistor RET as two 12 um halves in parallel, same orientation
set ret [gen rppd w 12 l 1.66 bar 0]
foreach x {-13.4 13.4} {
  place $ret $x $yret
  rect metal1 [expr {$x-6.64}] [expr {$ygnd-0.1}] [expr {$x+6.64}] [expr {$yret-0.925}]
  rect metal2 [expr {$x-5.93}] [expr {$yret+0.885}] [expr {$x+5.93}] [lindex $et 1]
  rect via1 [expr {$x-5.8}] [expr {[lindex $et 0]+0.1}] [expr {$x+5.8}] [expr {[lindex $et 1]-0.1}]
}

# tail row: dummy, twelve units of QT, dummy
rect metal1 -37.25 [lindex $et 0] 37.25 [lindex $et 1]
rect metal1 -40.0 [lindex $vtrk 0] 37.25 [lindex $vtrk 1]
rect metal2 -37.25 [lindex $t 0] 37.25 [lindex $t 1]
foreach x {-36.85 -30.15 -23.45 -16.75 -10.05 -3.35 3.35 10.05 16.75 23.45 30.15 36.85} {
  place npn13G2 $x $ytail
  rect metal1 [expr {$x-0.3}] [expr {$ytail+1.02}] [expr {$x+0.3}] [expr {[lindex $t 0]+1.4}]
  rect via1 [expr {$x-0.2}] [expr {[lindex $t 0]+0.1}] [expr {$x+0.2}] [expr {[lindex $t 0]+1.3}]
  rect metal2 [expr {$x-0.4}] [lindex $et 0] [expr {$x+0.4}] $ytail
  rect via1 [expr {$x-0.3}] [expr {[lindex $et 0]+0.1}] [expr {$x+0.3}] [expr {[lindex $et 1]-0.1}]
  rect metal1 [expr {$x-0.5}] [lindex $vtrk 0] [expr {$x+0.5}] [expr {$ytail-1.1}]
}
foreach x {-43.55 43.55} {
  dummy $x $ytail
}
rect metal1 [expr {$xl+0.2}] [expr {$ytail-0.3}] -44.0 [expr {$ytail+0.3}]
rect metal1 44.0 [expr {$ytail-0.3}] [expr {$xr-0.2}] [expr {$ytail+0.3}]

# vtrk leaves on metal2 under the left dummy
rect metal2 $xl [lindex $vtrk 0] -39.3 [lindex $vtrk 1]
rect via1 -39.9 [expr {[lindex $vtrk 0]+0.1}] -39.4 [expr {[lindex $vtrk 1]-0.1}]

# degeneration as two 4 um halves a side, A B B A under the pair units, t ends on the t track
set re [gen rppd w 4 l 1.68 bar 0]
foreach x {-10.05 -3.35 3.35 10.05} {
  place $re $x $yre
}
rect metal1 [expr {$xl+1.0}] [expr {$yre-0.3}] -12.6 [expr {$yre+0.3}]
rect metal1 12.6 [expr {$yre-0.3}] [expr {$xr-1.0}] [expr {$yre+0.3}]
foreach {x1 x2} {-7.5 -5.9  -0.8 0.8  5.9 7.5} {
  rect metal1 $x1 [expr {$yre-0.3}] $x2 [expr {$yre+0.3}]
}

# emitter heads: eb joins the inner halves, ea the outer ones over a track
# each pair emitter drops straight onto its own half, so these joins carry no DC and need not match
set top [expr {$yre+0.895}]
set pad [expr {$yre+2.1}]
rect metal2 -5.28 $top 5.28 $pad
foreach x {-10.05 10.05} {
  rect metal2 [expr {$x-1.93}] $top [expr {$x+1.93}] [lindex $ea 1]
}
rect metal2 -11.98 [lindex $ea 0] 11.98 [lindex $ea 1]

# pair row: dummy, A B B A, dummy
rect metal2 $xl [lindex $col 0] 10.25 [lindex $col 1]
rect metal2 $xl [lindex $colref 0] 3.55 [lindex $colref 1]
# op and on are 1.6 um apart because their coupling counts twice in the differential load
rect metal3 -10.65 [lindex $op 0] 10.65 [lindex $op 1]
rect metal3 -10.65 [lindex $on 0] 10.65 [lindex $on 1]
foreach {x base coll} [list -10.05 $col $on  -3.35 $colref $op  3.35 $colref $op  10.05 $col $on] {
  place npn13G2 $x $ypair
  rect metal1 [expr {$x-0.2}] [lindex $base 0] [expr {$x+0.2}] [expr {$ypair-1.1}]
  rect via1 [expr {$x-0.1}] [expr {[lindex $base 0]+0.1}] [expr {$x+0.1}] [expr {[lindex $base 1]-0.1}]
  rect via2 [expr {$x-0.6}] [expr {$ypair-0.5}] [expr {$x+0.6}] [expr {$ypair+0.5}]
  rect metal3 [expr {$x-0.7}] [expr {$ypair-0.6}] [expr {$x+0.7}] [expr {$ypair+0.6}]
  rect metal3 [expr {$x-0.6}] [expr {$top+0.05}] [expr {$x+0.6}] $ypair
  rect via2 [expr {$x-0.5}] [expr {$top+0.15}] [expr {$x+0.5}] [expr {$pad-0.1}]
  rect metal1 [expr {$x-0.6}] [expr {$ypair+1.1}] [expr {$x+0.6}] [expr {$ypair+2.3}]
  rect via1 [expr {$x-0.5}] [expr {$ypair+1.5}] [expr {$x+0.5}] [expr {$ypair+2.2}]
  rect metal2 [expr {$x-0.6}] [expr {$ypair+1.4}] [expr {$x+0.6}] [lindex $coll 1]
  rect via2 [expr {$x-0.5}] [expr {[lindex $coll 0]+0.1}] [expr {$x+0.5}] [expr {[lindex $coll 1]-0.1}]
}

# outputs narrow once the collector current has left them, at the heights of pa_out's tracks
rect metal3 10.55 [lindex $op 0] $xr [expr {[lindex $op 0]+0.4}]
rect metal3 10.55 [lindex $on 0] $xr [expr {[lindex $on 0]+0.4}]
foreach x {-16.75 16.75} {
  dummy $x $ypair
}
rect metal1 [expr {$xl+0.2}] [expr {$ypair-0.3}] -17.2 [expr {$ypair+0.3}]
rect metal1 17.2 [expr {$ypair-0.3}] [expr {$xr-0.2}] [expr {$ypair+0.3}]

# loads, matched, with their guard rings on gnd
set rl [gen rppd w 8 l 3.77 bar 0]
place $rl -5.1 $yrl
place $rl 5.1 $yrl
rect metal2 -6.6 [lindex $on 0] -3.6 [expr {$yrl-1.94}]
rect via2 -6.5 [expr {[lindex $on 0]+0.1}] -3.7 [expr {[lindex $on 1]-0.1}]
rect metal2 3.6 [lindex $op 0] 6.6 [expr {$yrl-1.94}]
rect via2 3.7 [expr {[lindex $op 0]+0.1}] 6.5 [expr {[lindex $op 1]-0.1}]
rect metal1 [expr {$xl+1.0}] [expr {$yrl-0.3}] -9.7 [expr {$yrl+0.3}]
rect metal1 9.7 [expr {$yrl-0.3}] [expr {$xr-1.0}] [expr {$yrl+0.3}]
rect metal1 -0.6 [expr {$yrl-0.3}] 0.6 [expr {$yrl+0.3}]

# common load RCM from vcc, centred over the loads
place [gen rppd w 20 l 9.23 bar 0] 0 $yrcm
rect metal2 -9.03 [expr {$yrl+1.94}] 9.03 [expr {$yrcm-4.67}]
foreach {x1 x2} {-9.74 -9.14  9.14 9.74} {
  rect metal1 $x1 [expr {$yrl+2.8}] $x2 [expr {$yrcm-5.6}]
}
rect metal2 -9.93 [expr {$yrcm+4.67}] 9.93 $yvcc

# ports
pin vcc metal2 $xl $yvcc $xr [expr {$yvcc+5.0}]
pin gnd metal1 $xl 0 $xr $ygnd
pin col metal2 $xl [lindex $col 0] [expr {$xl+0.6}] [lindex $col 1]
pin colref metal2 $xl [lindex $colref 0] [expr {$xl+0.6}] [lindex $colref 1]
pin vtrk metal2 $xl [lindex $vtrk 0] [expr {$xl+0.6}] [lindex $vtrk 1]
pin op metal3 [expr {$xr-0.6}] [lindex $op 0] $xr [expr {[lindex $op 0]+0.4}]
pin on metal3 [expr {$xr-0.6}] [lindex $on 0] $xr [expr {[lindex $on 0]+0.4}]

gds write build/gds/pa_pair.magic.gds
quit -noprompt
