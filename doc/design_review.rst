Design review
=============

The plan of autia13 was reviewed before any design work by reading it against its own numbers and
the kit's model cards, and again later by reading the plan and the specification. Each finding is
a case that fails, worked through with numbers. The table gives the case, its severity, what the
design does about it, and the bench, test or run that covers it. Severity is *high* where a
binding row or the function fails, *medium* where a margin or a bench's verdict is wrong, and
*low* for budget and bookkeeping items.

Figures in the last column are from the schematic. They come from
``signoff sim signoff/autia13.toml BENCH --corner tt,ss_cold,ff_hot`` runs, unless a row says
otherwise.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A PTAT source beside Rc makes the open-loop gain about 86 (Q about 2, PM about 30 deg). At
       ss_cold a PMOS on col would need W/L of about 1900 and put 0.2 to 0.4 pF on col.
     - high
     - Q1's current is injected at the cascode node cn (1.6 mA, MP2 in tia, with more than 1 V of
       headroom). A is set by the ratio of Rc to Q1's degeneration, about 12.
     - ac (peaking 0.20 to 0.31 dB at full gain) and stab_tia (73 to 79 deg at full gain) at
       every corner.
   * - R2
     - A full-gain Q of 0.6 is out of reach at A = 20 to 30. The reduced-gain Q reaches 1.17
       (2.2 dB of peaking).
     - high
     - A is about 12 and Rf was 1.2 kohm (0.6 kohm since the gain plan, G1 to G10). Rf_eff at full
       reduction is about Rf/2.5.
     - ac, ac_min (peaking at the ceiling) and stab_tia (reduced gain, 67 to 86 deg) at every
       corner.
   * - R3
     - Mg in triode across Rf gives HD2 of 8 to 20 % at 500 uApp.
     - high
     - Rf is split in two. Mg's gate is bootstrapped to the midpoint through a 216 fF cap_cmim and
       fed from vagc through rhigh, and rppd Rs sits in series with Mg.
     - thd at every corner (0.66 to 3.0 %), which also prints Mg's Vds swing. At 500 uApp Mg
       barely conducts (see S3), so this fix is not exercised hard by that row.
   * - R4
     - If the most reduction is set by the rail of the gain-control amplifier, Rf_eff moves 2.3 to
       3 times over the corners.
     - high
     - The ceiling vmax comes from a replica Mg + Rs in bias, held by a small loop at the fully
       reduced Rf_eff. The amplifier rails at vmax.
     - ac_min at every corner (the amplifier at its ceiling).
   * - R5
     - The post-amp pair goes over 1.5 V of Vce at ff_hot's peak, its tail is in triode, and it
       saturates at ss_cold.
     - high
     - (Since the gain plan the pair has one tail and split degeneration, G8.) Split tails are
       npn13G2 sinks on the tracking line vtrk, with the degeneration Rd between
       the emitters. The load and Q3 collector drops carry currents that track vcc - 2Vbe (from
       tia_ref).
     - vce at every corner: DC and the 500 uApp case hold, and since the gain plan the steps
       too (R7).
   * - R6
     - Peak-detector followers cut off between peaks and see vcc - V_hold, 1.9 to 2.1 V.
     - medium
     - The detector collectors sit on node hc, held by a diode-connected npn13G2, rhigh and
       cap_cmim.
     - vce (its transient cases include the detector).
   * - R7
     - A step of the average current, or power-up with light present, is in no bench. A 500 uA
       step moves fb and col by about 0.6 V.
     - high
     - vce includes a 0 to 500 uA step both ways, and startup runs at 0 and 500 uA. Four attempts
       with clamps (design notes, item 5, and the review of the input clamps below) conflicted with
       the THD case and the gain control's start-up. The excursion is now bounded by the gain plan
       (Rf = 0.6 kohm, review of the gain plan below), and vce also steps the average with the
       signal present (G2).
     - vce and startup at every corner, and vce at the four crossings.
   * - R8
     - No bench proves the gain-control loop's sign. A swapped amplifier input rails vagc high, and
       ac, noise and pam4 still pass.
     - high
     - ac, noise and stab_tia print no value unless vagc is at its low rail at no signal. The thd
       and pam4 bisection accepts only a stable equilibrium. stab_agc takes each sign from a
       simulated direction.
     - The planted fault agc_swap (a patch that swaps the amplifier's inputs), caught by ac at
       every corner. stab_agc gives 86 to 89 deg on the design and -92.5 deg (tt) with the fault.
   * - R9
     - Mismatch was run only at typical.
     - medium
     - The offset row runs 30 fixed-seed samples at each of the three corners.
     - offset (90 runs, worst 8.7 mV at ff_hot).
   * - R10
     - The noise budget missed Q1's collector shot noise and understated the post-amp. An
       HBT-input integrator would put base current times 200 kohm at the output. The detector's
       hold node leaves its sinks in triode at ss_cold. Below Mg's threshold the AGC has a dead
       zone to slew through. A .dc offset bench cannot see a reversed offset loop.
     - low
     - The integrator amplifier has sg13_hv PMOS inputs. Noise is from .noise on the whole
       circuit, not from the budget. stab_agc treats attack and decay separately. startup catches
       a reversed offset loop, because the offset never settles.
     - noise (9.6 to 11.8 pA/rtHz), offset, startup, stab_agc.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - The bandwidth and transimpedance rows pass on the schematic core. Layout capacitance at in
       and col could take the extracted core below 7 GHz (8.14 GHz at ss_cold on the schematic)
       while the rows still print the schematic's figure.
     - high
     - Not built yet. The drawn core stays on the pending list (key drawn_core). When the core is
       drawn, every whole-circuit bench takes its extracted netlist through the layout keys, and
       ac measures it at every corner.
     - Pending: drawn_core.
   * - S2
     - The DC ladder puts the pair near 1.75 V of Vce at ff_hot. The 0.6 V step of col is
       missing from the budget. The tracking current had no port.
     - high
     - The tracking line vtrk is a port from tia_ref to tia and pa_pair. The step is bounded by
       the gain plan (R7).
     - vce at every corner. Row vce_max is met since the gain plan.

Findings of the work
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S3
     - At 500 uApp the gain control settles with Mg barely conducting (vagc 1.19 V at tt), because
       the full-gain output of 362 mVpp only just reaches the detector threshold. fb swings
       ±0.30 V in the THD case, which is as much as a step may move it.
     - high
     - Rf is 0.6 kohm (review of the gain plan), so fb swings ±0.15 V at 500 uApp, and a step of
       the average moves it by 0.3 V. A lower detector threshold was tried with the input clamps
       and failed start-up (C2).
     - thd (prints vagc and Mg's Vds swing), vce.
   * - S5
     - stab_agc printed 269 deg, which is not a phase margin. One sign in its loop model was wrong,
       and its feedback flag could not tell the sign.
     - medium
     - Every sign is taken from a simulated direction and checked against closed-loop drift runs.
       The phase-margin code returns a value in (-180, 180] deg, with tests for K/s of both signs.
     - stab_agc at every corner, tests/test_meas.py.
   * - S6
     - ac_min printed no figure at ff_hot. The amplifier stopped 0.17 V below its ceiling.
     - medium
     - The detector's held node was lifted, and the amplifier's pair and output mirror were moved
       into weak inversion (design notes, item 7).
     - ac_min at every corner.
   * - S4
     - tia_ref's own loop (unity feedback, no Rf) crossed at 86 GHz with 27 deg of phase margin.
     - high
     - A 0.49 pF cap_cmim on colr sets the dominant pole, giving a crossover of 2.2 to 3.7 GHz
       and 96 to 98 deg.
     - stab_tia (its worst of full, reduced and replica).
   * - S7
     - thd gave no value at any corner. It saved ``xdut.xcore.xtia.fb``, but fb is the core's net
       ``xdut.xcore.fb``.
     - medium
     - The bench probes the core's net.
     - thd at every corner (0.66 to 3.0 %).
   * - S8
     - stab_tia stopped with an undefined parameter, because the ``.param`` line stood above the
       deck's title line. stab_dcoc was listed in the configuration, but its bench did not exist.
     - medium
     - Both benches build their decks through one double-injection routine that writes the title
       line first. stab_dcoc breaks the offset loop at the sink's base, at 0, 250 and 500 uA, and
       the integrator's own loop at its capacitor.
     - stab_tia and stab_dcoc at every corner.
   * - S9
     - ``make sim`` failed on a fresh clone with an empty HOME, because only the CI script made the
       Python environment. The pending list named rows that pass and cells that exist. The project
       held a schematic writer.
     - low
     - The Makefile makes the environment for ``make sim`` and ``make test``, and ``make sim`` ends
       with the eye plot. The pending list holds only what fails or is not built. The schematic
       writer is removed.
     - ``make sim`` on a fresh clone, ``.ci/run``.
   * - S10
     - At the crossings with 2.625 V, a 500 uApp signal at full gain took the output follower QON
       to 1.60 V (ff_cold_slow_passives) and 1.55 V (ss_hot_high_supply). Each follower had its own
       collector resistor, which moved the collector by the whole load current (1.8 mA).
     - high
     - The followers share one collector resistor with a cap_cmim, and HBT sinks on vtrk at 1.5
       times the pair's tail current bias them. The load's differential current leaves the shared
       node still, and its drop tracks the pair's load drop, so each follower's Vce is its Vbe.
       The pair's loads hang from a common 27 ohm resistor, which lowers QA's rest Vce by 0.15 V
       (123 ohm since the gain plan, G1).
     - vce at every corner and at the crossings (``make crossings``).
   * - S11
     - The worst offset sample at every corner (7.8 mV at tt) was the offset loop out of range at
       no photocurrent: the pairing offset needed 62.7 mV across Rf and the pedestal covered
       43.7 mV.
     - medium
     - The pedestal is 15.6 kohm (100 uA at tt), which covers about 100 mV at 2.375 V. The offset
       bench prints each sample's pairing offsets (``pair_offset_mv``, ``replica_offset_mv``).
     - offset, 30 samples at each corner.
   * - S12
     - With the followers' sinks at the pair's tail current (2.7 mA), THD at ss_cold rose from 3.0
       to 4.0 %, because the load's 1.8 mA took each follower close to cut-off.
     - medium
     - The sinks carry 1.5 times the tail current (3.6 mA at tt).
     - thd at every corner.
   * - S13
     - After the post-amplifier change, stab_tia gave no value at ff_hot (the offset loop's gain
       at 10 MHz looked like an integrator) and stab_agc none at ss_cold (the detector's stair
       was too short for its slower decay).
     - medium
     - stab_tia sweeps from 100 MHz, and stab_agc's stairs are 0.5 us (design notes, item 12).
     - stab_tia and stab_agc at every corner.
   * - S14
     - The offset bench's pairing figures need the DC gain of pa_pair and pa_out. ``.ac`` and
       ``.tf`` give 0.624 against a DC slope of 0.676 at tt, because npn13G2 has self-heating
       (with ``selft=0`` they agree).
     - low
     - The bench takes its slopes from the loop's residual DC steps between 250 and 500 uA. Zt
       at 100 MHz is far above the thermal time constants, so the ac bench's small-signal figure
       is the one that applies to the signal.
     - offset (pairing figures checked against an open-loop sweep at the sink's base at three
       corners, within 0.04 mV).

Review of the input clamps
--------------------------

The step of the average current (R7) was to be bounded by two npn13G2 clamps across Rf, with a
threshold near 0.3 V made from a divider across Q3's Vbe and a PTAT current, and by a gain plan
that settles 500 uApp with about 4 dB of gain reduction (a smaller detector threshold current).
In scratch transient runs this held every Vce in the step below 1.52 V. The change was reviewed
by reading and short ngspice runs before it was built. The findings below stopped it, so it is
not built. The output followers, the pair's common load and the larger pedestal of that change
had no finding against them and are built (S10, S11).

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - C1
     - Each clamp carried 25 uA once the voltage across Rf reached 100 to 170 mV, well below its
       0.3 V nominal. At ss_cold with the gain control settled (165 mVpp out, ±145 mV across Rf),
       the clamps peaked at 34 and 49 uA and THD was 4.2 %, mostly HD3, against 0.3 % HD3 without
       them. With ±27 mV of pairing offset (one standard deviation), which the offset loop pays as
       current through Rf, THD reached 5.6 %.
     - high
     - Not built. An exponential clamp needs about 0.13 V from its onset to the step's current,
       and the step allows no more than about 0.35 V across Rf, so no threshold fits both.
     - Scratch runs of the review. The thd row runs without mismatch, so it would not have seen
       the offset case.
   * - C2
     - The smaller detector threshold current left only 6 to 10 mV at the gain-control
       amplifier's input at no signal. After the supply ramp vagc rose to 0.63 V and fell at
       0.01 V/us, so start-up at ss_cold with 500 uA took 26.5 us against 20 us.
     - high
     - Not built. The threshold stays as it is.
     - startup at every corner.
   * - C3
     - With a clamp conducting, the TIA loop showed 2.3 to 4.8 dB of closed-loop peaking at fb,
       against 0.04 to 0.2 dB at rest. stab_tia never measures that state.
     - medium
     - Not built. A clamp would need its conducting state in stab_tia.
     - None, the clamps are not built.
   * - C4
     - The clamps' capacitance took 0.4 GHz of bandwidth at ss_cold (7.75 GHz against 8.14 GHz).
     - medium
     - Not built.
     - ac at every corner.
   * - C5
     - The replica's threshold sink (L = 2 um) did not scale 4:1 with the main one (L = 0.5 um),
       so the two clamps' thresholds differed by 12 to 31 mV, which adds HD2.
     - medium
     - Not built. Unit devices would match them.
     - None, the clamps are not built.
   * - C6
     - The doubled pedestal covered about 83 mV at col at 2.375 V, barely three standard deviations
       of the pairing offsets.
     - medium
     - The pedestal is 2.5 times its first size (S11).
     - offset, 30 samples at each corner.
   * - C7
     - The proposed netlists were hand edits, and the architecture's Q3 rest Vce was wrong at
       ff_hot.
     - low
     - Not built. The built cells are drawn in xschem and netlisted by ``make netlists``.
     - tests/test_netlists.py.

Review of the drawn core
------------------------

Findings from drawing tia and pa_pair, from their extraction, and from reading the extracted
netlists and the kit's model cards. Figures are from the extracted core unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - L1
     - Magic writes its rppd and rhigh cells without EXTBlock (and rhigh without nSD), so the
       extracted netlist has no resistor there and LVS fails.
     - high
     - ``layout/extblock.py`` adds EXTBlock, and nSD on rhigh, over each resistor's poly and body
       marker grown by 0.18 um, as the kit's own cells draw them. ``make layout`` runs it.
     - lvs and drc of signoff/core.toml.
   * - L2
     - The drawn wires took the gain peaking at fully reduced gain to 2.49 dB at tt and 2.75 dB at
       ss_cold (design notes, item 13).
     - high
     - Rc is 257 ohm instead of 355 ohm, and tia_ref's load is four times that (1.03 kohm).
     - ac_min at every corner of signoff/autia13.toml and at every crossing corner.
   * - L3
     - The kit's npn13G2 cell has one emitter, while the schematic has Nx = 2, 4 and 6.
     - medium
     - Each device is drawn as that many kit cells in parallel. signoff's LVS merges them into one
       device with Nx emitters, so the schematic keeps its devices and names.
     - lvs of signoff/core.toml (tia 18 devices, pa_pair 9 devices, since the gain plan).
   * - L4
     - Magic extracts the body of every poly resistor as a net of its own, tied to nothing, so the
       wire capacitance to a body does not load the resistor's terminals (RG 4.4 fF, Rc 2.3 fF, the
       others 0.7 to 1.8 fF).
     - low
     - None needed. The kit's rppd and rhigh subcircuits already carry the body's capacitance to
       their bulk terminal (area and perimeter terms of the r3_cmc model), so it is counted once.
     - Read in the kit's resistor model library (subcircuit rppd).
   * - L5
     - The dummies at the ends of pa_pair's rows stopped the Vce bench (design notes, item 14).
     - medium
     - vce.py leaves out HBTs whose collector is their emitter, and prints how many.
     - vce at every corner.
   * - L6
     - No check here measures current density in the wires (electromigration).
     - medium
     - Not checked by a tool. Every wire and via that carries DC is sized by hand for the
       process specification's limits at ff_hot (1 mA/um on Metal1, 2 mA/um above, 0.4 mA a via
       cut). The redrawn tia first had Rc's 4.0 mA on a 0.24 um Metal1 line and MP2's 1.9 mA
       through one via cut (design notes, item 29). Two items stay over: Rc's generated heads
       (11 contacts, 3.3 mA, for 4.0 mA at ff_hot and 2.9 mA at tt), and tia's 2.5 um vcc and gnd
       straps, which the level above must feed along their length.
     - Read in the layout scripts and measured on the GDS (design notes, item 29). Not covered
       by a check.
   * - L7
     - Rd's guard ring in pa_pair reaches gnd only through the substrate, because every metal path
       out of it would cross a signal stub.
     - low
     - None needed. The ring carries no current, and the substrate is tied to gnd by the tap
       strips under the gnd strap and along both edges.
     - lvs of signoff/core.toml (the substrate is gnd).
   * - L8
     - A designer's slip in a layout script, such as the pair's collector straps taken to the wrong
       output tracks, must not reach a whole-circuit figure unnoticed.
     - medium
     - The planted fault tests/faults/pair_straps_crossed.patch (op and on joined).
     - faults of signoff/core.toml (caught by lvs on pa_pair).

Review of the redrawn schematics
--------------------------------

Findings from redrawing the seven leaf cells in xschem with their operating points (op bench,
commit 546c4bc). The netlists stayed device for device the same, compared as sorted device lines
before and after.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - D1
     - Some size reasons no longer matched the circuit: Q1 at 1.2 mA an emitter (1.04 mA at tt),
       the local mirrors at 100 uA (80 uA) and tia_ref's injection at 0.4 mA (0.32 mA).
     - low
     - The texts give the op bench's figures, and each branch carries its range over the three
       corners beside it.
     - op bench at every corner.
   * - D2
     - agc's ibn port connects to nothing inside the cell.
     - low
     - Not changed. The port costs nothing, and removing it changes the block's port list, which
       this redraw keeps.
     - Read in cells/agc.sch.
   * - D3
     - The redraw changed the order of the devices in the netlists, and with it which mismatch draw
       each device gets. The worst of the 30 offset samples at tt moved from 3.9 to 4.1 mV.
     - low
     - None needed. The samples are as likely as before, and the row keeps its margin.
     - offset, 30 samples at each corner.
   * - D4
     - The kit's resistor and capacitor symbols print their value formulas raw in this xschem
       (3.4.7), across neighbouring parts.
     - low
     - Texts are placed around them. ``make schematic-pictures`` removes those formulas from the
       exported pictures.
     - doc/schematic_tia.png and doc/schematic_pa_pair.png.
   * - D5
     - The gain control leaves Mg off for a 1 GHz, 500 uA peak-to-peak sine: its equilibrium is
       vagc = 0.198 V at tt, so the THD row is measured at full gain. The detector's threshold
       sits 1.5 times (b - cm) above the outputs' common mode, because the threshold current runs
       through RCP and RCN into the outputs, and a sine's short peaks charge the hold capacitor
       less than PAM4's runs (vagc settles at 1.17 V for the PAM4 record).
     - medium
     - Not changed. The THD row is met at full gain (0.68 % at tt, 1.36 % at ss_cold), and the
       gain control acts on the PAM4 signal that the IP carries.
     - thd and pam4 at every corner (their logs print the equilibrium).

Review of the behavioural model
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - M1
     - The model's integrated noise reads about 13 % low against the transistors' .noise (9.5
       against 11.0 pA/rtHz at tt): it holds Rf, Mg and Rs, Q1's shot noise and base resistance,
       the photodiode's series resistance and the post-amplifier, but not Rc, Re1, the cascode or
       the PMOS that feeds Q1's collector.
     - medium
     - The model holds every device group above 1 pA/rtHz, each taken from a .noise of the stage
       with the loop broken, grouped by device (design notes, item 27). It reads 1.2 % low at tt
       on the extracted core (11.62 against 11.75 pA/rtHz).
     - model bench at every corner, which prints both figures and their difference.
   * - M2
     - The model's distortion comes from static transfer curves only, so its THD at 500 uA
       peak-to-peak is 0.15 % against 0.68 % on the transistors at tt.
     - medium
     - Not changed. The THD row is judged on the transistors. dr_db, which uses the model's 5 %
       THD point, is optimistic by the dynamic distortion that the model leaves out.
     - model bench and thd at every corner.
   * - M3
     - The first model of the feedback network fitted a negative capacitance at Rf's midpoint,
       and its bandwidth error was 3.6 % at tt.
     - low
     - Rf is a fitted set of poles and zeros from the block simulation, and the input node's
       capacitance is lossy. The error is 0.4 to 1.7 % over the corners.
     - model bench at every corner (row model_bw).
   * - M4
     - The model's gain control stays at full gain for the 500 uA peak-to-peak PAM4 record, while
       the transistors' pam4 bench settles vagc at 1.17 V at tt. The model's detector law holds
       the outputs' peaks against the threshold, and the transistors' detector also responds to
       how long the signal stays at its peaks (design review D5).
     - medium
     - Not changed in the model. With the gain plan of Rf = 0.6 kohm the transistors' gain
       control also stays at full gain for the PAM4 record (vagc settles at 0.12 to 0.14 V), so
       the two now agree.
     - doc/model_records.md (Mg + Rs column) and the pam4 bench's log.
   * - M5
     - The venv's stamp file did not depend on the Makefile, so an existing build/venv did not
       get scikit-rf when the model added it to the install line.
     - low
     - The stamp depends on the Makefile, so a changed install line reinstalls the packages.
     - ``make venv`` after a Makefile change; CI builds a fresh venv on every run.

Review of the gain plan
-----------------------

The step of the average current (R7) is bounded by a new gain plan instead of clamps. Rf is
0.6 kohm, so a 500 uA step moves fb and col by 0.3 V. Mg is twice as wide and Rs half as long, so
the fully reduced Rf_eff is still Rf/2.5 with the same ceiling from bias. The post-amplifier's pair
has one tail and a degeneration resistor in each emitter, so the tail's noise is common mode, and
its gain of about 1.45 makes up the transimpedance. Q3's collector moves to pa_out's shared
follower collector vfc, whose 86 ohm carries 9 mA, so the step moves it by 43 mV instead of
0.19 V. An 80 ohm and 70 fF snubber on the input node damps the loop's second crossover
(G5). The change was reviewed by reading and short ngspice runs on its schematic netlists, with
the wire capacitance of the old drawn core added as an estimate, before it was built. Figures
below are from the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - G1
     - Light that comes on already modulated: the average steps from 0 to 500 uA in 27 ps with a
       1 GHz square between 250 and 750 uA (the PAM4 outer levels). fb falls by 0.47 V (750 uA
       through Rf), and QA reaches 1.523 V at ff_cold_slow_passives and 1.531 V at
       ss_hot_high_supply, 1.543 V with the old core's wires added. QA's Vce rises about 1.6 V
       for each volt that col falls.
     - high
     - QA's rest Vce is lowered by 0.08 V (the common load RCM is 123 ohm instead of 107 ohm), so
       the same case gives 1.44 V at both crossings. In the light-off case QA then saturates
       briefly (Vce down to about 0.2 V, base-collector junction forward by about 0.7 V), which
       costs nothing once the offset loop has caught up. THD at ff_hot rose from 0.18 to 0.40 %.
     - vce at every corner and at the crossings (its light-on case, G2).
   * - G2
     - The vce bench ran the step with no signal and the signal only on a steady average, so it
       read about 0.2 V below the case of G1.
     - medium
     - vce has two more cases, light on and light off, each a 0 to 500 uA step of the average
       carrying a 500 uA peak-to-peak square at 1 GHz (27 ps edges), for 0.3 us.
     - vce at every corner and at the crossings.
   * - G3
     - Some figures of the proposal came from a netlist before its last edit (offset 5.4 mV
       against 4.5 mV, stab_tia 76 and 63 deg against 74 and 61.5 deg).
     - low
     - The documents quote the runs of the built cells only.
     - README, datasheet and doc/crossings.md, from the CI run that they name.
   * - G4
     - The assemblies already passed vfc while the cells still had their old ports, so a deck of
       the working tree stopped with "Too many parameters for subcircuit type pa_out".
     - low
     - tia and pa_out get their new ports in xschem, and the assemblies land with them.
     - tests/test_netlists.py checks every instance of the project's own subcircuits against its
       port count.

Findings of the work on the gain plan
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - G5
     - stab_tia took the phase margin at the first frequency where \|T\| falls through 1. At fully
       reduced gain \|T\| rises above 1 a second time between about 20 and 50 GHz, where the input
       node's capacitance resonates with the 0.6 nH inductor and the photodiode's 150 fF. The
       design on main had 40 deg there at ff_hot (schematic), where the bench printed 93.5 deg.
       With Rf = 0.6 kohm and no snubber the second crossover was at 53 to 56 GHz with 29 to
       38 deg.
     - high
     - The phase-margin code returns the worst margin over every crossover, falling or rising,
       and refuses a sweep that ends with \|T\| at or above 1 (tests/test_meas.py has the cases,
       with the worse crossover first and last). The 80 ohm and 70 fF snubber at the input node
       damps the resonance, at a cost of about 1.5 GHz of bandwidth at ss_cold. A capacitor on
       col did the same with 0.9 dB of peaking at full gain, and an R-C on col with 1.3 dB. A
       base resistor on Q3 left the hump.
     - stab_tia at every corner, tests/test_meas.py.
   * - G6
     - ac_min, and the fully reduced cases of stab_tia and the model bench, opened the gain
       control at the detector with two ideal voltage-controlled sources between pa_out and agc.
       The detector's load on the outputs was then missing from the fully reduced figures.
     - medium
     - A bench current of 3 uA into the detector's hold node lifts it 0.3 to 1 V above the
       replica, so the amplifier rails vagc at vmax with the detector still on the outputs. The
       benches print vagc, vmax and h - r, and stab_tia refuses a reduced case that is not at
       the ceiling.
     - ac_min, stab_tia and model at every corner.
   * - G7
     - A second .noise analysis in one ngspice session prints only the totals in its summary
       plot, so the noise bench's contributors came out empty.
     - low
     - The summary analysis over 0.1 to 7 GHz runs first. The reading code refuses a summary
       without device lines or whose devices do not add up to the total.
     - noise at every corner (its log lists the five largest devices), tests/test_meas.py.
   * - G8
     - Rf alone at 0.6 kohm, with the split-tail pair kept, gave 16.9 / 15.3 / 18.8 pA/rtHz,
       because the pair's tails and their emitter resistors put 5.6 and 6.2 pA/rtHz each into the
       differential output, referred to the input through the smaller transimpedance.
     - high
     - One tail, whose noise is common mode, and emitter degeneration of 63 ohm each, with loads
       of 131 ohm. The pair now gives about 4.4 pA/rtHz in all.
     - noise at every corner.
   * - G9
     - With Mg and Rs unchanged, the fully reduced Rf_eff was Rf/1.75, and stab_agc could not
       bracket an equilibrium for its closed-loop drift check (the control range spanned only
       a factor of 1.74 in Zt).
     - medium
     - Mg is 24 um wide and Rs 200 ohm, half the impedance of bias's replica at the same gate
       drive, so the fully reduced Rf_eff is Rf/2.5 again.
     - stab_agc and ac_min at every corner.
   * - G10
     - A sink HBT at Q3's collector, tried to carry a larger current through a smaller Rc3, had
       its collector 1.8 to 1.9 V above its emitter.
     - medium
     - Not built. Q3's collector sits on vfc instead.
     - vce at every corner.

Review of the drawn signal path
-------------------------------

Findings from reading layout/pa_out.tcl, layout/tia_ref.tcl and layout/dcoc.tcl with their
extracted netlists, against doc/architecture.md, at commit 39d38bd. The review measured the GDS
with KLayout, placed the five drawn cells at the floorplan's corners to see what meets at each
seam, and made one ngspice run (tt). It also traced the current paths of the three cells against
the project's density limits, compared every device with its schematic, and checked that every
pin label lies on its shape; those found nothing beyond the rows below. It ran no DRC, LVS or
sign-off. The fixes are in commit fae21a5.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - P1
     - pa_pair's tapped gnd spines, 1 um of Metal1 on both edges, touched the Metal1 that tia and
       pa_out bring to the seams. At the floorplan's corners vtrk, col, c3 and vcc of tia and
       vtrk of pa_out joined gnd, so pa_out's sinks lost their bias and the supply was shorted.
       No check saw it, because each cell was signed off alone.
     - high
     - The spines keep 0.35 um inside pa_pair's edges. That also clears a pSD notch (0.31 um)
       with the npn13G2 cells that tia and pa_out place flush with the seams, which the row's DRC
       found. ``layout/row.tcl`` places the five cells at the floorplan's corners, and
       signoff/core.toml checks the row for DRC and LVS. On the layouts of 39d38bd the row fails
       both.
     - drc and lvs of row in signoff/core.toml; fault spine_at_edge (lvs:row).
   * - P2
     - dcoc's vcc strap (Metal1, top edge) and tia_ref's gnd strap (Metal1, bottom edge) met along
       y = 72.0 from x 44.2 to 76.8, which shorted vcc to gnd.
     - high
     - tia_ref is placed at y = 73.0, 1 um above dcoc. The wire estimates of colref and vtrk do not
       change at that scale.
     - drc and lvs of row in signoff/core.toml.
   * - P3
     - on did not join by abutment: pa_pair's narrowed on ended 0.4 um above pa_out's on track.
       col did not join either, because tia's col was Metal1 and pa_pair's Metal2 with no via at
       the seam. spice/autia13.spice and doc/architecture.md said both joined.
     - medium
     - pa_pair narrows on at the lower edge of its track, at pa_out's height, as it does op. tia
       takes col up to Metal2 at its edge through one via1 cut. pa_pair's op and on change from
       9.3 and 9.6 fF to 9.4 and 9.6 fF.
     - lvs of row in signoff/core.toml (col, op and on are inner nets of the row).
   * - P4
     - tia_ref's gnd strap was 3 um of Metal1 for 2.78 mA at ff_hot. The rise under RE1R was 1.7
       to 7.2 mV, depending on where the top level feeds the strap, and colref follows it at
       0.93 V/V (1.760440 V to 1.765085 V for 5 mV under RE1R, extracted tia_ref at tt). The
       extraction holds no resistance, so no figure included this. The pedestal's margin is
       11 mV.
     - medium
     - Metal2 doubles the strap, which halves its resistance. doc/architecture.md requires the
       strap to be fed from above under RE1R and the stacks, and tia's and tia_ref's gnd to agree
       within 2 mV at the top level.
     - The review's ngspice run only. The offset bench does not model strap resistance.
   * - P5
     - The exception table listed pa_out's followers (1.3 mA a unit) against the npn13G2 cell's
       collector contact as "the cell's own", while tia's Q1 units (1.5 mA) and tia_ref's Q1R
       (1.47 mA) pass more through the same contact and were not listed. The review counted the
       1.52 um base bar; the collector bar in the kit cell is 1.65 um by 0.16 um.
     - medium
     - doc/architecture.md counts the collector bar as the five contacts its length holds at
       minimum pitch, 1.5 mA, and lists the three loads. All three are within it, so the
       followers leave the exception table.
     - Read in the kit cell's GDS and in the three layout scripts.
   * - P6
     - op and on both cross pa_out's p half, so on couples 0.55 fF to outp while op has none to
       outn. With the follower's gain, on carries 8.6 fF and op 7.9 fF. The matching table called
       the halves mirror images without saying that their input routes are not.
     - medium
     - Not rerouted. On pa_pair's 131 ohm loads the difference is 0.09 ps of time constant, and
       it moves no DC figure. The matching table now names the devices as the mirrored part, and
       the imbalance is stated beside the wire capacitance table.
     - ac at every corner on the extracted cells.
   * - P7
     - At the seam pa_out's vcc strap meets pa_pair's over 1.57 um of Metal2 (3.1 mA) and its gnd
       strap over 3.9 um of Metal1 (3.9 mA), against the 12.7 and 10.4 mA that its comments send
       "from either end". pa_pair's gnd strap was 5 um of Metal1 (5 mA) for a 7 mA tail that its
       comment sent from one end.
     - medium
     - pa_pair's gnd strap is Metal1 and Metal2 (15 mA). doc/architecture.md requires each cell's
       straps to be fed at the cell, not through a neighbour, and pa_out's at its right end or
       from above.
     - Read in the layout scripts.
   * - P8
     - doc/architecture.md said that every port is on the edge that faces the cell it joins, but
       tia_ref's vcas and ibn are on its left edge, which faces no cell.
     - low
     - The sentence says that these pins lie on the way of the bias lines to tia's and dcoc's
       left edges. Both nets are DC, and their wire estimates allow for the route.
     - Read.
   * - P9
     - doc/architecture.md said that every resistor of tia_ref is at its tia counterpart's length,
       but RCR is 3.73 um against 3.7 um.
     - low
     - The table gives RCR's length and its reason (the kit model's width offset, which makes
       the ratio 4.01 at 3.73 um and 3.98 at 3.7 um).
     - Read.
   * - P10
     - The outputs were said to run 65.2 um on 2 um of Metal5, but only 47.6 um of outp and
       43.6 um of outn are Metal5; the rest is 2 um of Metal4.
     - low
     - The table says Metal4 and Metal5.
     - Read.
