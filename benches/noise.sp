* noise: output noise density and transimpedance at full gain, for benches/noise_post.py
* the default sparse solver is kept, because KLU breaks .noise
.include fixture.spice
Iph 0 j dc 0 ac 1
.control
op
let vagc0 = v(xdut.vagc)
if vagc0 < 0.4
  echo "noise: full gain (vagc $&vagc0 V)"
else
  echo "noise: vagc is not at its low rail at no signal: not full gain"
  quit 1
end
ac dec 100 1e8 7.5e9
let zt = abs(v(outp)-v(outn))
wrdata noise_zt.txt zt
* densities by device for the post step, which integrates them itself, because ngspice's own
* integration (the noise2 plot) overflows to nan where a device's transfer has a sharp notch
noise v(outp,outn) Iph dec 100 1e8 7.5e9 1
setplot noise1
wrdata noise_on.txt onoise_spectrum
set filetype=ascii
write noise_dev.raw
.endc
.end
