* offset: differential output offset after the offset loop, worst over 0 to 500 uA average.
* .dc sweep of the photocurrent; run with 30 fixed-seed mismatch samples at each corner.
* Printed as a magnitude in mV.
.include fixture.spice
Iph 0 j dc 0
.save v(outp) v(outn)
.control
dc Iph 0 500u 25u
let vos = abs(v(outp)-v(outn))*1000
meas dc vmax max vos
echo "vos_mv = $&vmax"
.endc
.end
