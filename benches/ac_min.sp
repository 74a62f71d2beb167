* ac_min: transimpedance, bandwidth and peaking at fully reduced gain
.include fixture.spice
* a bench current into the detector's hold node raises it above the replica, so the gain-control
* amplifier rails vagc at vmax with the detector still loading the outputs
Ihold 0 xdut.xagc.h dc 3u
Iph 0 j dc 0 ac 1
.save v(outp) v(outn) v(xdut.vagc) v(xdut.vmax) v(xdut.xagc.h) v(xdut.xagc.r)
.control
op
let va = v(xdut.vagc)
let vm = v(xdut.vmax)
let hr = v(xdut.xagc.h) - v(xdut.xagc.r)
echo "ac_min: vagc = $&va V, vmax = $&vm V, h - r = $&hr V"
ac dec 100 1e7 4e10
let zt = abs(v(outp)-v(outn))
wrdata ac_min_zt.txt zt
meas ac z100 find zt at=1e8
meas ac zpk max zt from=1e8 to=4e10
let lim = z100/sqrt(2)
meas ac f3 when zt=lim fall=1
if op1.va > op1.vm - 0.1
  let zdb = 20*log10(z100)
  let bwg = f3/1e9
  let pk = 20*log10(zpk/z100)
  echo "zt_dbohm = $&zdb"
  echo "bw_ghz = $&bwg"
  echo "peaking_db = $&pk"
else
  echo "ac_min: the AGC amplifier did not reach its ceiling: no figure"
end
.endc
.end
