gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

proc um {v} { return [expr $v]um }

# corners are sorted, so a mirrored half can be drawn with x negated
proc rect {layer x1 y1 x2 y2} {
  set xa [expr $x1]; set xb [expr $x2]; set ya [expr $y1]; set yb [expr $y2]
  box [um min($xa,$xb)] [um min($ya,$yb)] [um max($xa,$xb)] [um max($ya,$yb)]
  paint $layer
}
proc pin {name layer x1 y1 x2 y2} { rect $layer $x1 $y1 $x2 $y2; label $name FreeSans 0.3 0 0 0 c $layer; port make }
proc place {def x y {orient 0}} { box [um $x] [um $y] [um $x] [um $y]; getcell $def $orient child 0 0 }
proc gen {kind args} {
  box 0 0 0 0
  magic::gencell sg13g2::$kind tmp {*}$args
  set def [instance list celldef tmp]
  select cell tmp; delete
  return $def
}
