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
* integrated 0.1 to 7 GHz by device; a second noise run would print totals only, so this one is first
noise v(outp,outn) Iph lin 691 1e8 7e9 1
setplot noise2
print all > noise_dev.txt
noise v(outp,outn) Iph dec 100 1e8 7.5e9
setplot noise3
wrdata noise_on.txt onoise_spectrum
.endc
.end
