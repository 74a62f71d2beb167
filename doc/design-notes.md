# Design notes: failures met, with cause and fix

Each entry names the run that showed it (a scratch ngspice run of the cells at tt unless said).

1. **Post-amp peaking of 4 dB with MOS tails.** First cut: pa_pair tails were sg13_hv NMOS sinks
   (2.5 mA each, w = 250 um). The whole-circuit .ac at tt showed 4.0 dB of peaking at 5.5 GHz
   while the TIA's own col node had none. Cause: each sink's drain capacitance (~0.25 pF) shunted
   its emitter to ground, bypassing the degeneration Rd between the emitters above ~2 GHz, so the
   pair's gain rose from 0.56 to 0.9. Fix: tails are npn13G2 sinks from an HBT bias line (vtrk,
   ~3 fF of collector capacitance each); the same for the Q3 follower's sink on fb (150 fF MOS
   drain removed) and resistor sinks for the output followers. Peaking fell to 0.05 dB.
2. **Bandwidth 6.7 GHz after the fix.** With Rc = 200 ohm the loop was overdamped (col node's
   bandwidth 7.2 GHz, no peaking). Fix: Rc = 370 ohm (A ~14): 9.7 GHz, 0.3 dB peaking at full
   gain, 0.9 dB at vagc = 2.3-2.5 V (Rf reduced by ~8 dB).
3. **Output follower loses 28%.** 4 mA followers into 50 ohm a side lose to their ~16 ohm output
   resistance; the pair's gain was raised from 0.65 to 0.95 (Rd 700 -> 500 ohm) instead: Zt at
   100 MHz 57.3 dBohm.
