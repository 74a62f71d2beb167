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
     - A is about 12 and Rf is 1.2 kohm. Rf_eff at full reduction is about Rf/2.5.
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
     - Split tails are npn13G2 sinks on the tracking line vtrk, with the degeneration Rd between
       the emitters. The load and Q3 collector drops carry currents that track vcc - 2Vbe (from
       tia_ref).
     - vce at every corner: DC and the 500 uApp case hold. The step case fails (R7).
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
     - vce includes a 0 to 500 uA step both ways, and startup runs at 0 and 500 uA. The bound on
       the excursion is not built. Three attempts (design notes, item 5) show a conflict with the
       THD case at the present gain plan. Row vce_max stays open at 2.21 V (ss_cold).
     - vce and startup at every corner.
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
     - The tracking line vtrk is a port from tia_ref to tia and pa_pair. The step is open (R7).
     - vce at every corner. Row vce_max is open.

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
     - Open. It blocks the bound on the step excursion (R7), see the design notes, item 5.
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
