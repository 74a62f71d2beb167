* offset: differential output offset after the offset loop, 0 to 500 uA average
.include fixture.spice
Iph 0 j dc 0
.save v(outp) v(outn) v(xdut.in) v(xdut.colref) v(xdut.xcore.col) v(xdut.xcore.fb)
.control
* the sweep runs down from 500 uA, because a mismatch sample at ff_hot found no operating point
* with no photocurrent, where the offset loop's sink is nearly off, and did with it on
dc Iph 500u 0 -25u
let vos = abs(v(outp)-v(outn))*1000
meas dc vmax max vos
echo "vos_mv = $&vmax"

* pairing offsets, at 250 uA (point 10; point 0 is 500 uA)
let out = v(outp)-v(outn)
let split = v(xdut.xcore.col)-v(xdut.colref)
let rf = v(xdut.in)-v(xdut.xcore.fb)
let level = split+rf
* take the slopes from the loop's small residual steps from 250 to 500 uA, because ac and tf
* do not match the dc slopes here (npn13G2 self-heating)
let gain = (out[0]-out[10])/(split[0]-split[10])
let droop = (level[0]-level[10])/(rf[0]-rf[10])
* pair_offset_mv: col - colref that gives zero output from pa_pair and pa_out
let pair = (split[10]-out[10]/gain)*1000
* replica_offset_mv: col - colref with no current in Rf (tia against tia_ref)
let replica = (level[10]-droop*rf[10])*1000
* the loop pays for replica - pair as current through Rf
echo "pair_offset_mv = $&pair"
echo "replica_offset_mv = $&replica"
.endc
.end
