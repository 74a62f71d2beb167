* fixture: what every bench puts around the IP (bench side, not part of the IP).
* The photodiode model drives pd; the IP drives 100 ohm across and 100 fF a side; the supply is {vdd}.
* Benches set the photocurrent with a source "Iph 0 j ..." (current into the photodiode node j,
* which flows out of pd into the IP).
.include ../spice/autia13.spice
.include ../spice/pd_model.spice
vcc vcc 0 {vdd}
Xdut pd outp outn vcc 0 autia13
Xpd pd j 0 pd_model
Rload outp outn 100
Cloadp outp 0 100f
Cloadn outn 0 100f
