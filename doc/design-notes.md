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
4. **The replica's loop rang with 27 deg of phase margin.** stab_tia at tt (schematic, run of
   `signoff sim signoff/autia13.toml stab_tia --corner tt`) found the full-gain and reduced-gain
   loops at 75 deg but tia_ref's own loop at 26.7 deg with its crossover at 86 GHz. Cause: the
   replica has no Rf, so its follower closes a unity-feedback loop around a gain of about 10 with
   nothing to set its bandwidth. Fix: 0.49 pF cap_cmim (CCR) on colr makes the dominant pole. The
   replica's crossover is now 2.2 to 3.7 GHz with 96 to 98 deg, and the worst of the three loops is
   66.9 deg (reduced gain, ss_cold). colr is a DC reference, so nothing else moved.
5. **HBT Vce through a step of the average current (row vce_max, still open).** A 0 to 500 uA step
   in 27 ps puts the whole 500 uA through Rf until the offset loop catches up (0.3 us at tt), so fb
   and col fall 0.6 V. pa_pair's QA follows col down while its collector rises, reaching 1.87 V at
   tt, and Q3 reaches 1.80 V. The step back at ss_cold runs the TIA out of room (col at 2.37 V
   against 2.375 V), Q2 turns off and Q1 reaches 2.21 V. Three attempts were made on scratch copies
   of tia and tia_ref with plain transient decks of the whole circuit:
   - First cut, no bound on the excursion: 1.87 V (tt), 2.21 V (ss_cold), 1.82 V (ff_hot).
   - A clamp across Rf from two npn13G2 (Nx=1). One has its collector on in and its emitter on fb,
     with its base on a bias 0.24 V below the replica's col level. The other runs from Q3's
     collector into in, with its base 0.24 V below col. The clamp conducts with about 100 ohm of
     incremental resistance, which makes the TIA loop oscillate. At tt, in rang between 0.85 and
     0.96 V for as long as the clamp held, and the transient stalled. At ff_hot, where the run
     finished, Q3 still reached 1.69 V.
   - The same clamp with about 300 ohm of rppd in each emitter is stable. It holds in - fb to
     0.36 V and gives 1.52 V (QA) and 1.57 V (Q3) at tt. THD at tt rose from 0.81 % to 8.8 %.
   The cause is a conflict in the gain plan, not in the clamp. At 500 uApp the gain control
   settles with Mg barely conducting, because the full-gain output (725 ohm, 362 mVpp) only just
   reaches the detector's threshold. fb therefore swings ±0.30 V in the THD case, and the
   clamp has to stay off there. The step, however, must be held below about 0.3 V, because QA's
   Vce grows 1.5 V per volt of col drop from 1.0 V at rest. The fix changes the architecture:
   settle 500 uApp with about 4 dB of reduction (a lower detector threshold), so that a clamp near
   0.28 V has room, and lower the rest Vce of QA and Q3.
   - Fourth attempt, that change, on a scratch copy of every cell: clamps with 150 ohm emitters
     and a threshold from a divider across Q3's Vbe (12 %) plus a 76 uA PTAT current, a detector
     threshold current of a third, Q3's rest Vce lowered to 0.85 V and QA's to 0.85 V. The step
     gave 1.43 V (tt), 1.50 V (ss_cold) and 1.34 V (ff_hot), all Q3, and THD 2.7, 4.0 and 3.4 %.
     The review of the change (the review table, C1 to C7) found the clamps conducting 34 to
     49 uA at the settled 500 uApp signal, THD of 5.6 % with one standard deviation of pairing
     offset, and start-up at ss_cold slowed to 26.5 us by the smaller threshold. It was not
     built. The clamp's exponential needs about 0.13 V from its onset to the step's current, and
     the room between the settled signal (about ±0.15 V with offset) and the step's limit (about
     0.35 V) is not enough for that with a spread of its threshold over the corners.
     On the way, the operating point at ss_cold failed ('timestep too small', NaN in Q1's
     self-heating node) with both clamps in place and their first divider, although each clamp
     alone converged. It converged with ngspice's rshunt option, and without it once the divider
     had its final values, and the review found no second state, so it was numerical.
   The row stays open at 2.24 V (ss_cold, Q1 in the falling step). The parts of the change that
   had no finding are built: the output followers on a shared collector and the pair's common
   load (items 9 and 11), which leave the DC and signal cases at 1.37 V or below at the three
   corners and 1.42 V or below at the crossings.
   A way on is a clamp at Q1's cascode node for the falling step, which touches no signal, with a
   sharper clamp (one with gain) or a faster offset path for the rising step.
   Outcome: the row is met by a gain plan that halves the excursion instead (item 20). Rf is
   0.6 kohm, and the post-amplifier makes up the transimpedance with a pair whose tail noise is
   common mode.
6. **stab_agc read 269 deg at tt.** The bench took -i(Vh) as the current that the amplifier
   pushes into vagc, but ngspice's i(V) is already the current into the source's + node. The sign
   was reversed and gm came out as -9.1 uS. With d|Zt|/dvagc < 0, T had +90 deg at crossover, and
   the phase-margin code accepted a starting phase just under +90 deg. The "negative feedback" flag
   read Re T at 10 Hz, which the detector pole makes positive for either sign. The detector was
   also timed with a DC step, which measures the follower's small-signal constant and not the
   envelope response. Fix: the phase-margin code sets the starting phase from the loop's
   integrator count and sign, and returns a value in (-180, 180] deg. stab_agc takes each
   factor's sign from a simulation and times the detector with 1 GHz amplitude steps (attack
   24 ns, decay 59 ns at tt). It also checks the sign of T against two closed-loop drift runs.
   Result: 86.2 to 88.6 deg over the corners, and -92.5 deg at tt with the amplifier's inputs
   swapped.
7. **ac_min printed no figure at ff_hot.** With the detector overdriven by 0.4 V, vagc stopped
   0.17 V below vmax. The detector followers and the replica saturated against hc, which sat only
   one Vbe up (0.72 V), so h - r was only 54 mV. The 4u/1u PMOS pair also left 2.25 uA of its
   5.6 uA tail on M2, and M8 (2u/2u) was in triode. Fix: RHL (8 kohm in series with the hc diode)
   lifts hc by 0.25 to 0.45 V. M1/M2 go to 40u/1u and M7/M8 to 60u/2u, all in weak inversion.
   vagc now rails within 4, 1 and 10 mV of vmax at tt, ss_cold and ff_hot. The low rail at no
   signal is 0.05 to 0.07 V. The loop balances at 0.32, 0.39 and 0.48 Vpp differential output
   (ss_cold, tt, ff_hot).
8. **startup stopped at ff_hot after the agc change.** In the 500 uA case, Q1 leaves saturation
   during the supply ramp, and ngspice stopped with 'timestep too small' at 6.27 us. Up to that
   moment the agc waveforms matched those of the old cell to four digits. Fix in the bench: the
   transient step is limited to 2 ns. The result is 0.86 us at ff_hot, as before.
9. **Output follower over 1.5 V at 2.625 V.** The crossings run (``make crossings``) found QON at
   1.60 V (ff_cold_slow_passives) with a 500 uApp signal at full gain. The 100 ohm load takes up to
   1.8 mA from one follower, and each follower's own collector resistor turned that into a rise of
   its collector while its emitter fell. Lowering op and on with larger collector resistors, as
   first tried on a scratch copy, made it worse at ff_hot (1.86 V in the step), because the
   follower current and vcc both spread over the corners. Fix: both followers share one collector resistor (97 ohm,
   with a 0.6 pF cap_cmim), whose current the load does not change, and HBT sinks on vtrk set
   their current. The shared drop equals the pair's load drop, so each follower's Vce is its Vbe
   (0.83 to 0.90 V at rest). The pair's loads now hang from a common 27 ohm resistor, which lowers
   QA's rest Vce to 0.81 to 0.91 V.
10. **Offset loop out of range in one sample.** The offset bench's new pairing printout showed the
    worst sample at every corner (7.8 mV at tt) with the loop's sink fully off at no
    photocurrent: the pairing offset needed 62.7 mV across Rf, and the pedestal gave 43.7 mV.
    Fix: the pedestal is 15.6 kohm instead of 39 kohm. At ss_cold the worst of 30 samples fell from
    5.6 to 3.9 mV.
11. **THD at ss_cold rose to 4.0 % with the new followers.** Their sinks first copied the pair's
    tail (2.7 mA at tt), and the load's 1.8 mA took a follower close to cut-off. Fix: the sinks
    carry 1.5 times the tail current, and the shared resistor is two thirds of its first value.
    THD at ss_cold is 3.4 %.
12. **Two benches gave no value after the post-amplifier change** (CI run on commit fc5acca).
    stab_tia at ff_hot read a phase 281 deg past the margin window at full gain: the offset
    loop's own gain still bent |T| at 10 MHz (18 there against 11.7 from 40 MHz up), so the
    low-frequency slope counted an integrator that the TIA loop does not have. Fix: the sweep
    starts at 100 MHz. The margins are 66.7 to 78.8 deg, as before. stab_agc at ss_cold found the
    detector still moving (1.3 mV) at the end of its 0.3 us stair from 0.15 to 0.08 V: with the
    output common mode 0.15 V lower, the held node decays more slowly. Fix: 0.5 us stairs. The
    margins are 85.1 to 87.8 deg.
13. **Peaking at fully reduced gain over 2 dB on the extracted core.** With tia and pa_pair drawn
    and extracted (capacitance only), `signoff sim signoff/autia13.toml ac_min` read 2.49 dB at
    tt, 2.75 dB at ss_cold and 2.26 dB at ff_hot, where the schematic had 1.51, 1.62 and 1.43 dB.
    At fully reduced gain the TIA's input impedance is about 25 ohm, and it is the main damping of
    the resonance of the peaking inductor with the photodiode (about 17 GHz). Scratch runs at tt
    on the extracted tia with groups of its wire capacitors removed showed that no single net
    caused it: the wires on in and mid, on fb and col, on cn, and the drawn pair each added 0.1 to
    0.3 dB. Fix: Rc is 257 ohm instead of 355 ohm (l = 3.7 um), which lowers the loop's gain and
    raises the col pole. Rc of 4.2 um still left 2.18 dB at the crossing corner
    ss_hot_high_supply, and 3.2 um brought the full-gain bandwidth at ss_cold down to 7.4 GHz.
    With 3.7 um the extracted core gives 1.47 dB at ss_cold, 1.30 dB at ff_hot and 1.70 dB at
    ss_hot_high_supply, with 8.2 GHz of full-gain bandwidth at ss_cold. THD at ss_cold fell from
    3.40 % to 1.33 %. tia_ref's load is scaled with it (1.03 kohm, four times Rc), which moved
    the replica's offset at col over the 30 samples at tt (offset bench) from 2.9 to 38.6 mV
    back to -17.8 to 19.9 mV.
14. **The Vce bench stopped on the drawn pair's dummies.** The dummy npn13G2 cells at the ends of
    pa_pair's rows have collector, base and emitter on gnd, so their Vce was the constant 0 and
    the transient measure refused it. Fix: vce.py leaves out HBTs whose collector net is their
    emitter net, and prints how many it left out (four).
15. **DRC faults while drawing the core.** Each was found by the kit's KLayout deck through
    `signoff run signoff/core.toml --only drc,lvs` and fixed in the layout script: pSD.b where a
    pair row's substrate ring came 0.21 um from Rd's guard ring and Rc came too close to Q2's ring
    (rows moved by 0.1 to 0.15 um); M1.b for a 0.1 um notch between the gnd strap and a guard
    ring (filled); EXTB.b between Rc and RG (RG moved up); Cnt.c for a hand-drawn n-tap contact
    with no diffusion around it (diffusion added); and M2.b for notches at the mid via stack
    (mid is one full-width strap). Two wiring faults were also fixed before LVS matched: MN1 turned
    the wrong way, with its gate on the right, and MP1's drain tie short of the generator's
    contact metal.
16. **The gain control's acquisition was not settled in the first runs.** The settle bench first
    ran 40 us after a 100 MHz, 500 uApp tone appears (`signoff sim ... settle --corner tt`), and
    vagc was still rising at the end (0.39 V). Its equilibrium could not be taken from the short
    drift runs that the THD bench uses either: at 100 MHz the detector's hold capacitor needs more
    than the first 30 ns of a run to charge, so those runs read a drift down and put the
    equilibrium at 0.198 V, below where the long run had already gone. Fix: one 120 us run, with
    the acquisition taken to 90 % of the rise at its end and the drift over its last 10 us
    printed beside it.
17. **Operating points at ff_hot failed after the schematics were redrawn.** The CI run on commit
    1510609 stopped the thd, pam4 and vce benches at ff_hot with 'Transient op failed, timestep
    too small' at Q3S, at 250 uA average. The redraw changed only the order of the devices in
    the netlists, and with it the path that ngspice's gmin and source stepping take. Fix: every
    configuration adds rshunt=1e12 (1 Tohm from each node to ground, 1 pA at 1 V) to its
    simulator options, with which the three benches converge and give the figures of the run on
    c3a8cc7 (THD 0.50 %, Vce 1.61 V, eye 95.1 %).
18. **The agc_swap fault no longer applied after the redraw.** The CI run on commit 1510609 failed
    its faults check: the patch still named the lab_pin lines of the old agc schematic. Fix: the
    patch is written against the redrawn cell (each amplifier gate's wire taken off and labelled
    with the other input's net), and it is caught again in the run on commit 83760c7.
19. **The model's first cut missed the bandwidth by 3.6 % at tt.** Its fit of Rf with a
    capacitance at the midpoint came out negative, and the input node was a plain conductance and
    capacitance. Its first loop break (1 kH and 1 F at Q1's base) gave no operating point. Fix: Rf
    is a fitted set of poles and zeros, the input node's capacitance is lossy, and the loop is
    broken by moving Q1's base to its own node held by a source at the operating point. The
    error is 0.43 to 1.73 % over the corners.
20. **The step of the average current, bounded by the gain plan.** Shortening Rf's halves to
    0.6 kohm in all, with nothing else changed (`signoff sim` of scratch copies of the schematic
    netlists), gave 1.46 / 1.53 / 1.37 V of Vce (tt / ss_cold / ff_hot) but 16.9 / 15.3 / 18.8
    pA/rtHz of noise, because the split tails of the pair and their emitter resistors put
    5.6 and 6.2 pA/rtHz each into the output once referred through the smaller transimpedance.
    Q3 was still the worst device (1.53 V at ss_cold), because its collector resistor turned the
    0.5 mA step of its current into 0.22 V. Fix: the pair has one tail and 63 ohm of degeneration
    in each emitter, with 131 ohm loads, so the tail's noise is common mode and the pair's gain is
    about 1.45 instead of 0.9. Q3's collector sits on pa_out's shared collector vfc, whose resistor
    (86 ohm) carries the followers' current as well, so the step moves it by 43 mV. The schematic
    then gave 1.26 / 1.32 / 1.19 V, 11.1 / 10.3 / 12.0 pA/rtHz and 55.6 dBohm.
21. **A sink at Q3's collector saw 1.9 V.** Before Q3's collector moved to vfc, a sink HBT on vtrk
    was tried at c3 to carry more current through a smaller Rc3 (0.094 V for the step instead of
    0.19 V). The sink itself had c3 on its collector and 0.1 V on its emitter, and the vce bench
    read 1.87 V on it at tt. Doubling Q3 and its sink instead gave 1.40 V at ss_cold and 1.45 V at
    ss_hot_high_supply for 4.2 mW more. Fix: Q3's collector on vfc, which costs no current.
22. **A second crossover of the TIA loop at fully reduced gain.** With Rf at 0.6 kohm, stab_tia
    still printed 35 deg at tt and 29 deg at ff_hot for the reduced case, at 55 to 63 GHz. The
    loop gain falls below 1 near 15 GHz and rises above it again from 20 to 50 GHz, where the
    inductor and the photodiode's 150 fF leave the input node with its own capacitance only. The
    bench took the first crossover, so the same hump on main (40 deg at ff_hot on the
    schematic) had gone unseen. Fix: the phase margin is the worst over every crossover, and an
    80 ohm, 70 fF snubber on the input node damps the hump. Tried first: 20 fF on col (51 deg, but
    0.9 dB of peaking at full gain), 50 ohm and 50 fF on col (1.3 dB), 100 ohm in Q3's base (the
    hump stayed), and snubbers of 100 ohm with 50 fF (55 deg with Mg at full width), 70 ohm with
    50 fF (58 deg) and 60 ohm with 100 fF (76 deg, but 9.4 GHz at ss_cold).
23. **The gain control's range too narrow for stab_agc.** With Mg and Rs kept at their old sizes,
    the fully reduced Rf_eff was Rf/1.75, and stab_agc stopped at tt because the control range
    (605 to 348 ohm of Zt) could not bracket an equilibrium 1.3 times away on each side for its
    drift check. Fix: Mg twice as wide and Rs half as long, so that Rf_eff at the ceiling is
    Rf/2.5 again with the vmax replica in bias unchanged.
24. **Light that comes on already modulated took QA to 1.53 V** at ff_cold_slow_passives and
    ss_hot_high_supply (review G1), while the vce bench's separate cases read 1.34 V. The square
    between 250 and 750 uA moves fb by 0.47 V at its high level, and QA's Vce rises about 1.6 V
    for each volt that col falls. A smaller Rf (0.55 kohm) alone gave 1.49 V. Fix: QA's rest Vce
    is 0.08 V lower (RCM 123 ohm), which gives 1.44 V, and vce carries the case.
25. **The noise bench's contributors came out empty.** The bench ran its summary analysis after
    the spectrum's, and a second .noise in one ngspice session prints only the totals in its
    summary plot. Fix: the summary runs first.
26. **The model's bandwidth error rose to 3.9 % with the new feedback network.** The model bench
    (`signoff sim signoff/autia13.toml model --corner tt --schematic`) read bw_err_pct 3.91 after
    Rf went to 0.6 kohm with Mg twice as wide. Swapping each fitted block of the model for its
    simulated response showed that the fit of Rf's admittance caused it. Mg's capacitance through
    Rs and the bootstrap leaves a dip near 9 GHz, and the fit with one zero and two poles had run
    its poles out to the bound. The input node's shunt, which did not describe the snubber, was
    worth 0.6 %. Fix: Rf's admittance is fitted with two zeros and two poles, and the input node
    is a capacitance with the snubber's series R-C branch beside it. The error is 0.30, 0.69 and
    0.17 % at tt, ss_cold and ff_hot.
27. **The model's noise read 22 % low** (8.9 against 11.4 pA/rtHz at tt). It left out the offset
    loop's sink and pedestal, Re1, the snubber, the follower, Rc and MP2, and it took Q1's base
    noise from the fitted rb alone, which holds neither re nor the parasitic base resistance.
    Comparing each source's spectrum with the whole circuit's .noise by device then showed Q1's
    collector shot noise 14 % low, because that current also draws Q1's intrinsic base current,
    which the input node's impedance turns into more noise. Fix: the model bench runs two .noise
    analyses of the stage with the loop broken and groups them by device (Q1's resistances, the
    collector load, the offset loop, the rest of the input node), takes Re1 and Q1's intrinsic
    base admittance from the operating point, and refers the collector shot noise with its base
    current. The model reads 1.3 % low at tt, ss_cold and ff_hot, which is the 1.2 % by which its
    100 MHz transimpedance is high.
28. **The pair's static model clipped too late.** With QA resting at 0.7 V of Vce, the single-tail
    pair bends where its input rises past 0.15 to 0.25 V, and the model kept its tanh up to a hard
    clip at the largest op - on, 9 % high at 0.3 V at tt. A knee fitted alone to the rising side
    came out soft at ff_hot, compressed small signals and took rlm to 0.84. Fix: the knee keeps a
    fitted fraction of its slope past the bend, which follows the rising side within 0.024 V at
    ff_hot. rlm is 0.989, 0.977 and 0.989 at tt, ss_cold and ff_hot.
29. **Wires of the redrawn tia over the current limits at ff_hot.** The limits are those of the
    SG13G2 Process Specification, section 2.15 (Maximum Current Densities, at 105 °C): 1 mA/um
    of Metal1, 2 mA/um of Metal2 to Metal5, 0.36 and 0.6 mA for the narrowest lines, 0.4 mA a
    via cut and 0.3 mA a contact. Rc's 4.0 mA reached Q2's collectors through a 0.6 um metal1
    drop and the 0.24 um col line (6.7 and 8.3 times the limit). MP2's 1.9 mA crossed one via2
    cut (4.8 times) and 0.5 to 0.62 um of metal2 and metal3 (1.5 to 1.7 times), and its source
    fingers met vcc through 0.2 um of metal1 (1.3 times). Q1's collector via1s (2 cuts for 1.5
    mA), the cn column via2s (1 cut for 0.48 mA), the e1 strap (1.2 times) and Rc's 3.96 um of
    metal1 to vcc were over as well. Fix: a metal2 bus over Q2's collectors, 0.6, 1.1 and 1.7 um
    wide for 1, 2 and 3 mA, fed from Rc by a 2.7 um drop, with the col line on to Q3 and the pin
    left at 0.24 um. MP2's path to the cn strap is 1.0 to 1.27 um wide with 6 via2 cuts, metal2
    strips carry its source current, and every via has the cuts its current needs. col gained
    1.5 fF and cn 1.1 fF of wire capacitance, and the TIA loop's phase margin at ff_hot (stab_tia,
    tia extracted) went from 55.5 to 56.6 deg. Rc's heads keep 11 contacts each (3.3 mA), which
    the generator sets from Rc's 4 um width. The 2.5 um vcc and gnd straps must be fed along their
    length from above.
30. **stab_agc stopped at ss_cold after the output common mode fell.** With the new pair the
    outputs rest 0.15 V lower (0.69 V at tt), so the detector's hold node sits near 0.07 V and
    decays more slowly. `signoff sim signoff/autia13.toml stab_agc --corner ss_cold --schematic`
    found the detector still moving by 1.3 mV over the last fifth of its 0.5 us stair from 0.15 to
    0.08 V. Fix: every stair of the detector's ladder is 0.8 us, as long as its first three steps.
    The margin at ss_cold is 82.9 deg.
31. **pa_out's collector resistor had half the contacts that its current needs.** RCC carries both
    followers and tia's Q3, 12.7 mA at ff_hot, and the 8 um wide rppd gets 23 contacts a head from
    its generator (6.9 mA at 0.3 mA a contact). Fix: RCC is 16 um wide and 5.07 um long, with 47
    contacts a head (14.1 mA). A one-line ngspice op of the kit's rppd at tt gives 86.64 ohm before
    and 86.70 ohm after.
32. **Magic's cap_cmim generator clips a side to 30 um.** dcoc's CF (36.5 um) and tia_ref's CFL
    (57 um) came out smaller than drawn in the script, which LVS refuses because it also compares
    the perimeter (two smaller capacitors in parallel fail for the same reason). Fix: both are
    generated with wmax and lmax above their size.
33. **DRC faults met drawing dcoc and pa_out** (`signoff run` of each cell alone, drc only). Via
    rectangles of 0.19 um gave no cut, because Magic needs the cut plus a 5 nm border, so every via
    is 0.2 to 0.3 um. The 0.5 um rhigh and rppd heads carry Metal2 pads of 0.133 um2 (M2.d), so
    they are generated with 'vias 0' and get their own vias. rhigh rows at a 1.3 um pitch broke
    Sal.b (now 1.4 um), a top-plate tab came 1.35 um from CF's TopMetal1 (TM1.b, moved), and the
    NMOS row sat more than 20 um from a substrate tie (LU.b, a p-tap added under its gnd bar). In
    pa_out the sink emitter resistors' implant was 0.28 um from the bottom sink row's ring (pSD.b,
    moved down 0.05 um), and the gnd strap left a 0.1 um notch at each resistor's guard ring (M1.b,
    the drop widened to the ring).
34. **An offset sample at ff_hot found no operating point with dcoc drawn.** `signoff sim` of the
    whole circuit with dcoc drawn stopped ff_hot sample 24 of the offset bench at no photocurrent
    ('timestep too small' at Q3S, after 'the temperature limiting function received NaN'). The
    extracted cell renumbers its devices, so every mismatch draw moved, and this draw lost the
    offset loop's nearly-off sink in ngspice's gmin and source stepping. gmin and source steps,
    a lower rshunt and normal junction areas on the dummies all still failed, while a transient
    with a supply ramp settled (2.1 mV of output offset). Fix: the offset bench sweeps down from
    500 uA, where the sink is well on, and the same sample converges (2.06 mV worst).
35. **The noise bench's device summary read nan.** With the five cells drawn, `signoff sim
    signoff/autia13.toml noise --corner tt` stopped in its post step on 'onoise_total = -nan' for
    agc's tail PMOS (its gate and drain noise). The densities themselves were finite. That device's
    transfer to the output has a notch near 4.2 GHz, where its density falls by a factor of 1.3
    between points 10 MHz apart, and ngspice's own integration over the 691-point summary sweep
    fits a power law of slope -235 there and overflows. Fix: the noise bench and the model bench
    write the noise1 densities by device and integrate them in meas.noise_by_device, as the total
    is integrated. The whole circuit at tt gives 11.71 pA/rtHz by either sum.
36. **The floorplan shorted vcc, vtrk and vfc to gnd.** Each drawn cell was signed off alone, so
    nothing looked at the seams. Placed at the floorplan's corners, pa_pair's tapped gnd spines
    (Metal1 to both edges) touched tia's vcc strap and its vtrk, col and c3 pins and pa_out's
    vtrk pin, dcoc's vcc strap met tia_ref's gnd strap along their common edge, and on and col
    did not join at all (0.4 um apart, and Metal1 against Metal2). Fix: the spines keep 0.35 um
    inside pa_pair's edges (which also clears a 0.31 um pSD notch against the kit npn13G2 cells
    that tia and pa_out place flush with their edges), tia_ref sits 1 um above dcoc, pa_pair's on
    and tia's col meet their neighbours' tracks, and `layout/row.tcl` assembles the five cells,
    whose DRC and LVS are part of signoff/core.toml.
37. **A fast supply edge overstresses tia's cascode.** Whole-circuit runs of bb21511 with vcc
    ramped from 0 in 100 ns or 10 ns, outside the project's benches, left tia's Q2 well above
    1.5 V of Vce for tens of nanoseconds with vcc already in range. Cause: the bias has not
    started when vcc arrives, so vcas is still low and col sits at vcc through Rc. Ramps of 1 us
    and slower stay at the figure at rest. Fix: no circuit change. The datasheet's operating
    conditions require a ramp of 10 us or more, as the start-up bench runs.
38. **Offset above 10 mV with mismatch at slow transistors and 85 C.** A fixed-seed mismatch run
    of bb21511 at ss, 85 C and no light, outside CI, put a few samples above 10 mV, while the
    same corners without mismatch stay far below it. Cause: the pedestal covers less there, so
    for a large pairing offset the sink stops at zero current. Once light arrives the loop has
    its range again. Fix: none, because the row binds at the three corners of the
    specification, where every sample run there holds. The README, the datasheet and the
    architecture state it.
