* lpeak: the 0.6 nH series peaking inductor between the photodiode pad and the TIA input.
* Lumped: Q = wL/R = 2*pi*10 GHz*0.6 nH/3.77 ohm = 10.0 at 10 GHz. It stays outside the drawn core;
* the kit has no inductor model, so it is an L and an R (the specification's figures).
.subckt lpeak a b
L1 a n1 0.6n
R1 n1 b 3.77
.ends lpeak
