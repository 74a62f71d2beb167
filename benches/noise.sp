* noise: average input-referred noise from 0.1 to 7 GHz at full gain, 0 uA average.
* The deck writes the output noise density and the transimpedance; benches/noise_post.py
* integrates: irn = sqrt(integral of onoise^2 over 0.1-7 GHz) / (Zt(100 MHz) * sqrt(6.9 GHz)).
* The default sparse solver is kept (KLU breaks .noise).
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
noise v(outp,outn) Iph dec 100 1e8 7.5e9
setplot noise1
wrdata noise_on.txt onoise_spectrum
.endc
.end
