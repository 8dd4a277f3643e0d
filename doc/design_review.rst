Design review
=============

The faults below were found in the plan before design work, by working concrete
cases by hand from the kit's model files; nothing was simulated then. The table
keeps each fault that held for the plan, the fix taken into the plan or the design,
and the test or run that covers it in this project. A second reading of the plan
added cases 9 to 11.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two HBTs between R_L and R_EL: at fast_cold one of them sees 1.56 V before
       any LO swing, and at slow_cold the same stack saturates.
     - blocker
     - Cascode row over the quad. The cascode and quad bases come from a ladder that
       follows VCC, and the core currents come from IREF, so I*R stays put.
     - ``conv`` at every corner prints ``vce_max_v`` over every HBT with the LO on,
       and the post log names the device with the least V_CE.
   * - 2
     - The linearity range pushed 2.5 times the current through R_L: the IF common
       mode fell 0.75 V and the quad and LO transistor saturated at slow_hot.
     - blocker
     - Dump cascodes take the extra current to VCC.
     - ``conv`` prints the IF common mode of both ranges at every corner.
   * - 3
     - Gain step, high-gain gain and linearity IIP3 all hung on one R_E, and no
       value met all three.
     - blocker
     - The step is set by the load to dump device ratio (1:3). R_E is left for IIP3
       and noise.
     - ``conv`` in both ranges at every corner. The IIP3 row waits for the model.
   * - 4
     - An LO swing of four VT gives a pumping depth of 0.43 and about 2 dB of gain.
     - blocker
     - Limiting balun, at least 0.3 V a side at the LO bases from -6 to +6 dBm.
     - The balun's swing was measured at -6, 0 and +6 dBm at the four corners in a
       bench of the balun alone that the project does not keep (0.34 V or more).
       ``make stab`` sweeps the stability check over the same drive. Gain against
       LO drive is not printed yet (``signoff/pending``).
   * - 5
     - A 2 x 50 ohm shunt and the image noise give an SSB noise figure of 12.8 to
       14.9 dB.
     - blocker
     - No shunt at the RF input (R_B of 1 kohm only), R_E of 10 ohm, quad Nx = 8.
     - ``noise`` prints the figure from the phase-averaged output noise and the
       signal-band conversion gain, with each source group's share. The noise bench
       over R_E of 4, 8 and 12 ohm and quad Nx of 4, 8 and 12 (``make noise-sweep``,
       schematic, tt, estimate from ``.noise``) gives 9.56 to 11.49 dB, and 10.07 dB
       at the design point (R_E 8 ohm, Nx = 8). Nx below 8 costs about 1 dB, Nx
       above it gains 0.1 dB, and R_E of 12 ohm still gives 10.52 dB.
   * - 6
     - Off devices see the whole supply: the range and trim translators and the off
       DAC halves reach 3.6 V collector to emitter.
     - blocker
     - Every branch from VCC to ground holds each HBT under 1.5 V by a third device
       or a bleed current.
     - ``conv`` runs both ranges with TRIM 00000, 10000 and 11111 at every corner
       and prints the worst V_CE.
   * - 7
     - The trim range was set from Is alone. The area draw also moves the emitter
       resistance, so one of 20 samples falls outside a range of 8 mV.
     - major
     - Full scale of 14 mV with a 0.9 mV step, quad Nx = 8, and a code solved and
       checked in each range.
     - ``trim`` on the 20 seeds flags a null outside 0 to 31; ``make trim`` and
       ``make trim-spread`` also print the linearity-range leakage at the high-gain
       code (one more run a sample, left out of CI).
   * - 8
     - CI time: a start-up ramp with the LO on and four trim runs for each of 20
       samples take about 46 minutes on 8 cores.
     - major
     - Start-up with the LO off at coarse steps. The trim bench takes codes 16, 0
       and 31 in one run and checks the chosen code in a second.
     - ``.ci/run`` prints its wall time, which the README keeps.
   * - 9
     - The RF and IF ports are not 100 ohm. Matching late would cost up to 6 dB of
       gain and push the noise figure past 12 dB.
     - major
     - The IF followers drive the port through 25 ohm, about 65 ohm differential.
       The RF input stays voltage-driven, because the blocks have no inductor for a
       reactive match.
     - ``conv`` prints the RF input return loss with the LO on and ``power`` the IF
       output return loss, as rows of the project's own configuration. The IF
       meets 10 dB; the RF row is open (``signoff/pending``).
   * - 10
     - A bench IREF fed from 1.2 V through rsil follows 1.2 V minus VBE, so I*R is
       20 % low cold and 18 % high hot, flattering gain at slow_hot.
     - major
     - Every bench puts the full 1.2 V across the kit rsil and copies that current
       into IREF through 1 Mohm. The pin sits at 0.8 to 1.3 V.
     - Every deck and command bench of the project.
   * - 11
     - The linearity range's flatter pumping misses -5 dBm IIP3 at fast_cold, and
       this is first seen after layout.
     - major
     - The LO standing current triples in the linearity range while the LO swing
       still drives each pair to cut-off at the trough.
     - ``make iip3 CORNER=fast_cold`` runs two tones on the transistors. The IIP3
       row itself waits for the model (``signoff/pending``).

Review of the first landing
---------------------------

The landed design (whole mixer at typical) was run from a clean clone and its
netlists, logs and waveforms were read. Cases R1 to R3 were simulated for that
review, the others come from the landed sign-off run. R9 (the RF input match) is
not in this table. ``conv`` prints the input impedance for the datasheet, and three
matches are recorded in the design notes (RF input match, three attempts).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every encirclement of the stability check turned counter-clockwise: the
       reference kept the balun, buffer and bias HBTs active, so det(Y0) could have
       right-half-plane zeros. With the LO off the check reported one turn at
       657 GHz while kicked transients decayed.
     - blocker
     - Every HBT of the deck, in every block, is a device of the check, and the
       reference takes each with its transconductance off and averaged over the LO
       period; a constant shunt of at most 2.9e-5 S makes each reference device
       passive on its whole frequency grid (40 points a decade), and the rest of the
       circuit is checked passive. The locus is divided by its high-frequency limit.
     - ``tests/test_pumped.py`` (LO off against ngspice's AC of the same deck, a
       planted 500 GHz oscillator that encircles), ``benches/stab.py --lo-off``, and
       the two Nyquist rows.
   * - R2
     - A pumped capacitance alone could sustain an oscillation that cancelled in the
       ratio, because the reference kept each device's pumped C(t) and G(t).
     - major
     - The time-invariant reference of R1.
     - ``tests/test_stability.py``: a pumped-capacitor tank encircles at 1.4 times
       its 2/Q threshold and not at 0.7 times.
   * - R3
     - The kick bench (0.5 ps step, 40 ps edges) carried nothing above about 100 GHz.
     - major
     - 2 mA for 0.3 ps with 0.2 ps edges into the tail and the quad collector
       nodes, and steps of at most 100 fs for 100 ps after the kick.
     - ``kick`` at every corner; its post script prints the ringing's fall in that
       window and the largest step.
   * - R4
     - High-gain gain 12.7 dB at slow_cold and 6.6 dB at slow_hot, step 7.9 dB at
       slow_hot: the class-AB LO pair's pumping followed the balun swing and VBE.
     - blocker
     - A tail from a mirror of IREF under the LO pair (QT1, and QT2 in the
       linearity range), R_L 280 ohm, R_E 8 ohm, load 3 x Nx=1 and dump 5 x Nx=2 a
       branch. Gain is flat against LO drive (``make lodrive``).
     - ``conv`` at every corner; ``core`` with the extracted core.
   * - R5
     - 1.56 V on an off dump cascode in high gain at fast_cold.
     - blocker
     - The ladder's top resistor carries the dump selector's current in both ranges
       and holds VCC - VB_CAS near 0.35 V; every new bias device was put into the
       V_CE budget (cascoded master, diode rail for the followers).
     - ``conv`` at every corner with TRIM 00000, 10000 and 11111 (``vce_max_v``),
       and ``make crossings``.
   * - R6
     - RANGE's logic level set the linearity-range LO current, and the balun,
       buffer and DAC currents came from VCC through resistors.
     - major
     - The translators only steer. The balun tail, the buffer sinks, the DAC line
       and both LO tails are copies of the IREF master.
     - ``make crossings`` prints the linearity-range tail current at vddd 1.08 and
       1.32 V at tt.
   * - R7
     - The IF common mode stepped by 0.55 V between ranges.
     - minor
     - Not made equal. The linearity range's load share (0.23) times its tail ratio
       (2.5) leaves R_L 0.58 of its high-gain current. Equal current needs a tail
       ratio of 4.3 (about 115 mW at tt, over the 100 mW row) or make-up sinks on the
       IF nodes, which need three stacked HBTs a side to stay under 1.5 V. The step is
       now 0.32 V at tt, and the buffer sinks' V_CE is held by a 200 ohm resistor.
     - ``conv`` prints both ranges' common mode.
   * - R8
     - The locked goal on untrimmed leakage could never be measured.
     - minor
     - Goal removed from the lock.
     - ``trim`` logs print the untrimmed leakage of every sample.
   * - R10
     - Two SPICE readers.
     - minor
     - ``eismixer/netlist.py`` serves both the benches and the stability check.
     - ``tests/test_netlist.py``.
   * - R11
     - The linearity range's solved trim code spread with a standard deviation of
       about 11 codes on seeds the bench never uses, and one sample needed a null
       outside 0 to 31.
     - blocker
     - Each load and dump cascode is split into instances (3 x Nx=1 and 5 x Nx=2),
       whose independent area draws average, and the DAC's full scale is 1.5 times
       the first one in both ranges. A linearity-range scale switch was tried and
       dropped (see the design notes).
     - ``trim`` on its 20 seeds (extracted core: -58.5 to -42.9 dBm trimmed);
       ``make trim-spread`` on seeds 101 to 120 (schematic) gave a standard deviation
       of 3.71 codes in the linearity range and 0.99 in high gain, no null outside 0
       to 31.

Review of the changed LO stage
------------------------------

Before the tail-fed LO stage was built, its plan (the core as landed, a tail from a
mirror of IREF under the LO pair, every block current from IREF, RANGE only
selecting) was given with the specification alone to a reviewer who had no part in
it. The reviewer simulated a mirror and the core with ideal bias sources on the
kit's corner models and worked the rest by hand. Its findings and what became of
them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Bias devices over 1.5 V: a beta helper with its collector on VCC (1.9 to
       2.5 V), an uncascoded master (2 VBE, up to 1.72 V at slow_cold), a sink that
       sets VCC - VB_CAS (2.9 V at fast_cold), and the linearity-range tail follower
       when off.
     - blocker
     - Master cascoded from VB_LO; helper and follower collectors on a rail of two
       diodes; VB_CAS from the resistive ladder; the follower's emitter held near
       0.3 V in high gain.
     - ``conv`` ``vce_max_v`` over every HBT of every block, every corner.
   * - F2
     - Headroom at slow_cold: the LO pair's common emitter follows the LO peak, so
       the LO pair's and the tail's minima add; best worst-case V_CE 0.22 to 0.24 V.
     - blocker
     - R_EL 10 ohm, tail emitter drop 0.21 V, R_L drop 0.7 V, VB_LO a VBE plus
       0.6 V from the ladder's foot.
     - ``conv`` at slow_cold prints the least V_CE; the prototype runs gave 0.34 to
       0.45 V on the conducting core devices at slow_cold.
   * - F3
     - Inductive kick on the tail nodes at LO turn-off at fast_cold in the linearity
       range: 2.19 V peak.
     - major
     - VB_RF tracks VCC through the ladder; the largest V_CE of the LO pair at
       fast_cold in the linearity range is 1.21 V in the transistor run.
     - ``conv`` at fast_cold, both ranges.
   * - F4
     - Currents follow 1/rsil: I_T 3.9 mA at slow_hot and 8 mA at fast_cold against
       5.4 mA at tt, so the linearity range peaks near the LO pair's ikf at
       fast_cold.
     - major
     - Accepted: I*R_L stays put, and the gain loss at slow_hot was bought back by
       R_L and R_E (R4). The master's emitter resistor is 2.5 kohm.
     - ``conv`` at every corner; ``make crossings``.
   * - F5
     - The linearity range's load share depends exponentially on VB_DUMP - VB_CAS.
     - major
     - Both rows hang from one tap through RCC and RDD in the ratio of their base
       currents, so their drops cancel in the linearity range.
     - ``conv`` gain step at every corner and at the crossings.
   * - F6
     - The off dump cascode at 1.45 V at slow_cold in high gain.
     - minor
     - VCC - VB_CAS about 0.35 V.
     - ``conv`` ``vce_max_v``.
   * - F7
     - The make-up sinks for an equal IF common mode do not fit the power row, and
       the buffer's V_CE with the moving common mode was not budgeted.
     - minor
     - No make-up sinks (R7). The buffer sinks take a 200 ohm resistor in series.
     - ``conv``; ``power``.
   * - F8
     - If the linearity-range tail comes on before the dump cascodes, R_L carries
       6.75 mA and the IF node falls about 2 V.
     - minor
     - The tail line rises through 30 kohm and 0.3 pF, slower than the dump line
       (1 kohm and 1.4 pF). On the way back the tail line falls through 8 kohm and
       0.3 pF, about as fast as the dump line, so a short overload of a few ns is
       possible and is not yet measured.
     - ``mode`` (the register in Icarus through d_cosim writes RANGE and a trim word
       mid-run, every corner): the overload was there, 1.566 V on the IF buffer at
       fast_cold, and is fixed (see below, G2).

Findings of the range-change bench
----------------------------------

The ``mode`` bench runs the control register in Icarus inside ngspice and changes
RANGE and the trim word mid-run at every corner. What it found, and what became of it:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A trim bit that falls from 1 to 0 while the mixer runs: the DAC translator's
       emitter settles before its collector, 1.62 V V_CE at tt.
     - major
     - Cascode QTC over each translator, base at VREF.
     - ``mode`` ``vce_max_v``, every corner (row ``range_change_vce``).
   * - G2
     - Leaving the linearity range at fast_cold: the tail line falls slower than
       the dump line, R_L takes the linearity tail, 1.566 V on the IF buffer and
       1.508 V on the dump cascodes (F8).
     - major
     - CUX and CX 0.1 pF, RF3 4 kohm. CUX and CX were removed later with the faster
       dump line (G3).
     - ``mode`` ``vce_max_v``: 1.489 V at fast_cold after the fix, 1.479 V on this
       edge after G3.
   * - G3
     - Entering the linearity range: the IF output takes 5.1 ns at tt and 5.75 ns at
       slow_hot to come within 1 dB of its new gain, over the 5 ns of the
       ``range_change_settle`` row. The load share follows VB_DUMP - VB_CAS
       exponentially, and VB_DUMP settles through RDD into the core's 1.4 pF (near
       3 ns at slow_hot). Self-heating moves the figure little (see the design
       notes, "Range-change settling").
     - minor
     - Dump selector at 0.6 mA with RDD and RCC halved, and CUX and CX removed so
       that the tail line still falls with the faster dump line.
     - ``mode`` ``settle_ns``, every corner: 3.67, 3.33, 4.67 and 2.42 ns after the
       fix, with ``vce_max_v`` 1.490 V at fast_cold, now on entering the linearity
       range.
   * - G4
     - The ``mode`` bench takes the final level from the two IF periods that end
       at the next write, 8 ns after the edge, while the linearity-range gain still
       moves: 0.5 dB/ns at slow_hot before G3, an undershoot of 0.4 dB after it.
     - minor
     - None to the bench, whose row stays as defined. A copy of its deck with the
       return write at 51 ns gives 6.0 ns before G3 and 4.33 ns after it at
       slow_hot, against 5.75 and 4.67 ns from the bench.
     - Hand runs of that copy at slow_hot, extracted core.
   * - G5
     - The stability check of the sign-off run counts four turns of the locus at
       slow_hot in high gain, while the other corners and the linearity range make
       none. The turns build up between 200 and 1000 GHz, where the locus's
       modulus is below 1e-6. The same count comes from the design before G3, so
       the range-change fix did not bring it.
     - major, closed
     - The turns were aliased: between 47 and 53 GHz the whole ratio's phase stepped
       by more than a turn between grid points (design notes, "Encirclement at
       slow_hot"). The count now follows the phase rate and closes the contour at
       both ends (S2, S11). No circuit change.
     - ``signoff sim signoff/eismixer.toml stab --corner slow_hot``, extracted core:
       no turn in either range. The fine-step kicked transient at slow_hot
       (``make kick-fine``, see S2).

Review of the third landing
---------------------------

The landed design of the third landing was run from a clean clone and its stability
check was probed outside CI. These rows take in the faults that concern the stability
check, and S4 to S8, S12 and S13 the RF and LO ports, the noise estimate on a
band-pass input, the model's IIP3, the run cost and the trim DAC's source.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The Nyquist figure, the whole ratio's least distance from the origin, is the
       product of about 850 characteristic values, each 0.85 to 1 in modulus above
       200 GHz, so it reads 2e-10 to 7e-8 at every corner whatever the design.
     - blocker
     - The locked rows stay open as out of reach. The project's own rows
       ``stab_margin_hg`` and ``stab_margin_lin`` (at least 0.2, every corner) read
       the least modulus of the characteristic values of Y0^-1 Y over frequency,
       negative when the ratio turns, with the weakest sources by Bode's return
       difference where it is least.
     - ``test_single_loop_margin_is_least_one_plus_t``,
       ``test_margin_does_not_compound_over_isolated_copies``,
       ``test_parallel_sources_read_one_loop``, ``test_margin_holds_over_more_sidebands``;
       ``stab`` at every corner.
   * - S2
     - Four turns at slow_hot in high gain (extracted core), none on the schematic,
       while a 0.01 ps kicked transient decays. The whole ratio's phase can step by
       more than a turn between grid points.
     - major
     - The count follows the phase rate d arg / df at every frequency and refines
       until each step is small and agrees with the rates.
     - ``test_count_follows_a_phase_that_steps_over_a_turn_between_grid_points``;
       ``stab`` at slow_hot (no turn); ``make kick-fine`` at slow_hot.
   * - S3
     - A modulus alone cannot show stability: the pumped tank at twice its threshold
       stays 0.9 from the origin and turns.
     - major
     - The count stays the criterion, and the margin figure is negative whenever the
       ratio turns.
     - ``test_pumped_tank_margin_falls_to_its_threshold_and_turns_negative``.
   * - S9
     - The characteristic values of a ring of n sources are the n-th roots of its loop
       product, so the margin reads 1 - \|T\|^(1/n), not \|1 + T\|.
     - major
     - Kept as the rows' figure and written down as a common-scale margin: at the
       critical phase, raising every active term together by 1/(1 - m) brings a
       characteristic value to the origin. It errs safe on long loops. The loop is
       named by each source's return difference.
     - ``test_ring_of_three_reads_cube_root_of_the_loop`` (0.2 against a single-loop
       0.488; each source of the ring returns 1 + T).
   * - S10
     - A source's return difference reads about N times too safe when N sources carry
       one loop in parallel.
     - blocker (for a per-source figure)
     - The rows do not use a per-source figure. Instances on the same collector, base
       and emitter are merged into one source before their return difference is taken.
     - ``test_parallel_sources_read_one_loop`` (1, 2 and 4 sources read 0.1).
   * - S11
     - Each active factor reaches its limit only as gm/(wC), so a contour left open
       above the sweep can add false turns, and a dip between grid points reads too
       high.
     - major
     - The sweep goes on in octaves until the phase still to come above the top is
       under a tenth of a turn, and the phase at the low end must come back to the
       real axis. The margin is refined about each local minimum and split where a
       chord passes near the origin.
     - ``test_many_stable_cells_count_no_turn_and_one_negative_resistance_counts``
       (200 cells, fT near 300 GHz, the sweep closes above 100 THz);
       ``test_pumped_tank_margin_falls_to_its_threshold_and_turns_negative``.
   * - S4
     - The RF return loss was 0.81 to 1.0 dB. Match C kept every row run but reached
       9.87 dB at fast_cold, not centred, and never went through the trim or the
       stability check. The noise bench read C at an optimistic 4.2 dB because it took
       every band at 1.5 GHz, where C's cmims hide the source.
     - major
     - A centre-tapped, padded match at the top level, reviewed afresh (M1 to M4
       below). The noise row takes the larger of the frozen-phase figure and one with
       every folded band at its own frequency.
     - Rows ``rl_rf`` and ``rl_rf_lin`` and every binding row at the four corners in
       the CI run of c3ea8d4 (return loss 15.2 to 23.6 dB, noise 7.78 dB at tt, trim
       -41.2 dBm at worst, margin 0.354 or more); ``test_noise_bands.py``.
   * - S5
     - The LO port's return loss was never printed.
     - minor
     - Own row ``rl_lo`` at 10.5 GHz, at least 10 dB, from the ``power`` bench's LO-on
       transients, the worse range.
     - ``rl_lo`` at the four corners: 25.07, 19.77, 18.95, 13.23 dB (CI run of
       c3ea8d4). The rsil terminations needed no change.
   * - S6
     - The model's IIP3 fit had its linear term 0.9 dB above the small-signal gain
       and lay 1.7 dB over and 4 dB under the two-tone runs.
     - minor
     - The fit passes through the smallest step, goes to x^11 and weighs each step by
       its relative misfit, and the intercept is read for two tones on the fitted
       polynomial. The linear term now lies within 0.024 dB of the first step.
     - ``make iip3`` at the four corners (``doc/model.rst``, IIP3), which differ from
       the model by up to 3 dB because the products follow the tone spacing;
       ``test_fit_takes_the_smallest_step_in_any_order``,
       ``test_two_tone_intercept_moves_with_a3``.
   * - S7
     - A sign-off run left about 15 GB of waveforms, and CI took 141 to 187 CPU
       minutes against the 150-minute aim.
     - minor
     - Save lists given again after each ``reset``, 1 ps steps in ``conv``, ``kick``
       and ``core``, the margin over one LO period, shorter settles in ``stab`` and
       ``trim`` (``doc/design_notes.rst``, "Run cost of the sign-off").
     - ``.ci/run`` prints both: 130 min 47 s and 7.3 GB under ``build/signoff`` on
       c3ea8d4. ``conv`` and ``mode`` still keep every node for their V_CE figures.
   * - S8
     - ``trim_dac.sch`` was written by a script, unlike the other leaves.
     - minor
     - The schematic is the source, with its sizing notes beside the devices, and the
       generator is removed.
     - Read: ``make netlist`` builds it as before.
   * - S12
     - One centring was thought unable to hold both ranges, the linearity range
       adding about 40 fF a line.
     - major
     - The spread was measured instead: 71.3 to 84.0 fF over corner, range and LO
       drive, the linearity range 2 to 3 fF below high gain. The padding lowers the
       loaded Q to 2.1, and ``ind_q10`` has a tolerance of ±5 %.
     - ``rl_rf_lin`` at the four corners (14.3 to 21.6 dB); ``make rfport`` over LO
       drive and the inductor's tolerance (11.8 dB or more at 12 GHz).
   * - S13
     - The revised plan budgeted the LO port's return loss at 12 GHz.
     - minor
     - Read at 10.5 GHz.
     - Row ``rl_lo``.

Review of the matched RF input
------------------------------

Before the RF match was built, the changed plan (a reactive match at the top level,
beside the stabilising inductors) and the figures it starts from (the input
impedance of the extracted core at the four corners, match C as recorded) were given
with the specification alone to a reviewer who had no part in it. The reviewer
worked a lumped half-circuit of each line (R_in/2 in parallel with 2 C_in) and a
frozen common-mode half-circuit at fast_cold on the kit's models. The lumped model
disagrees with the simulated return losses by 5 to 10 fF of input capacitance, so
its return-loss figures are indicative. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The spread budget does not close with a Q = 10 inductor. The 10 dB window of
       match C is about ±14 fF of differential input capacitance around 78 fF, while
       C_in was taken to run from 74 fF (fast_cold, high gain) to about 104 fF
       (slow_cold, linearity range, by a hand estimate of 40 fF a line), and the cmim
       moves ±10 % in the same direction as the core's own capacitance.
     - major
     - The spread was measured on the bare core: 71.3 to 84.0 fF over corner, range
       and LO drive, the linearity range 2 to 3 fF below high gain. ``ind_q10`` has a
       tolerance of ±5 %. An rsil of 597 ohm from each core pin to ground, which
       carries no DC, lowers the loaded Q from 3.0 to 2.1, with a 172 fF cmim and
       0.63 nH a half.
     - ``make rfport-bare`` and ``make rfbudget`` (worst case 12.2 dB in the lumped
       budget); rows ``rl_rf`` and ``rl_rf_lin`` at the four corners; ``make rfport``
       over band, LO drive and inductor tolerance.
   * - M2
     - Two shunt halves to ground make the bases' common-mode impedance inductive
       whenever the source leaves the common mode open. At fast_cold the frozen
       common-mode half-circuit reads a Q up to 38 and a negative real part of -50
       to -124 ohm at M1 near 37 to 39 GHz (four times the LO). The benches' two
       50 ohm halves hide it.
     - major
     - One centre-tapped inductor across the lines, its tap to ground through a
       300 ohm rsil, so the common mode sees a resistance while the differential
       match is unchanged and the input nodes keep their DC path. The lumped halves
       have no mutual coupling, which the top level says.
     - ``stab`` and ``kick`` at every corner on the matched design. Every bench
       terminates the RF source in 50 ohm a side, so no run was made with an open
       common mode.
   * - M3
     - With the match the frozen-phase noise estimate is optimistic by about 2.5 dB,
       since the 118 fF cmim is -j900 ohm at 1.5 GHz against the 50 ohm source.
     - minor
     - The noise figure is the larger of the frozen-phase figure and one with every
       folded band at its own frequency. The model's figure held at the IF is
       reported as not defined for this input.
     - ``noise`` at tt on the matched design (the sign-off run); the model at every
       corner.
   * - M4
     - IIP3 in the linearity range at fast_cold has the least margin (about
       -4.3 dBm with C and the inductor at -5 %), and a model that applies the
       high-gain step-up to the linearity range reads about 0.26 dB optimistic.
     - minor
     - The padding keeps the step-up to about 1.5 dB at tt, which restores part of
       the intercept. The model takes the linearity range's own transistor runs.
     - ``make iip3 CORNER=fast_cold`` (two tones, schematic, -3.27 dBm at -25 dBm a
       tone); ``model`` at every corner.

The reviewer found sound: the operating points and the largest V_CE, which the
match does not move because the cmims block DC; the trim's range, since δ is a DC
offset across R_B; the differential and LO-mode loops, where the bases and M1, M2
are virtual grounds; the gain step (at most 0.3 dB more spread). Not worked by the
reviewer: the input capacitance over LO drive, the pumped margin and the trim on the
matched design, and the pads' capacitance.

Review of the fourth landing
----------------------------

The fourth landing (the stability margin, the matched RF input and the LO port) was
run from a clean clone with the corrected lock copied. These rows take in what that
run and the runs made beside it found, and what became of each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The locked limits file gave the Nyquist rows' ``out_of_reach`` records as
       text, while ``signoff`` reads each entry as the path of a record file. Its
       spec check stopped at that row, and a stand-in script with four ``tool:``
       rows judged the rest.
     - blocker
     - The lock names six record files, copied with it into ``signoff/``. The
       stand-in, its tests, its Makefile line and its ``tool:`` rows were removed
       (``doc/design_notes.rst``, "Spec check stopped at the Nyquist rows").
     - ``signoff run signoff/eismixer.toml`` in the CI run of 81dbc86 judged
       every row itself and ended SIGNOFF OPEN with only the two Nyquist rows
       unmet, each noted as recorded out of reach, and caught the three planted
       faults.
   * - T2
     - The linearity range's IIP3 row read the model's intercept at -25 dBm a tone,
       1.0 to 3.4 dB above its small-signal intercept. On the small-signal reading
       the row was missed at slow_cold (-5.48 dBm), and two tones on the extracted
       core read -6.60 dBm there.
     - blocker
     - The lock reads the small-signal intercept. The LO pair went from Nx=4 to 8,
       the RF quad from Nx=8 to 16 and R_E from 8 to 4 ohm, the RF match was
       centred on the new core and the dump branches were widened to keep the step
       (``doc/design_notes.rst``, "Linearity-range intercept at slow_cold").
     - ``iip3_lin`` in CI: the model's small-signal intercept is -2.911 dBm or
       more. ``make iip3`` on the extracted core at four corners: -2.38 dBm or more
       at -35 dBm a tone, with the products' slope beside it (``doc/model.rst``,
       "Two tones on the extracted core").
   * - T3
     - The largest V_CE while RANGE and TRIM change was 1.482 V at fast_cold, 18 mV
       under the 1.5 V of the row.
     - minor
     - The IF buffer's collector resistors went to 220 and then 230 ohm and its
       sink resistors to 210 ohm (``doc/design_notes.rst``, "IF follower V_CE in
       the range change").
     - ``mode`` at every corner: 1.4345 V at most, on the dump cascode Q13, 1.16 ns after the edge that writes RANGE = 1,
       at fast_cold.
   * - T4
     - The datasheet's stability plot cut its title at the left and joined unsorted
       characteristic values with lines, so the locus read as zig-zags.
     - minor
     - The locus and the magnitude are drawn as points, and the title is wrapped to
       the plot's width in three lines.
     - ``doc/datasheet/nyquist.png``, regenerated from the CI run of 81dbc86 and
       looked at: the title fits, and no line joins the points.
   * - T5
     - CI took 110 CPU minutes, trim and stab about 29 and 26 of them. Four more
       drawn blocks would take it past 150.
     - minor
     - Steps, settling and windows of trim, stab, conv, core, noise, power and
       model cut, each with runs that show the figures moved by less than a tenth
       of their margin (``doc/design_notes.rst``, "Run cost of the sign-off").
     - ``.ci/run`` prints its CPU time: 98 min 44 s, over the 90 minutes asked; the step to 90 is not yet made on 81dbc86.

Findings after the fifth landing
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - At 3.6 V and 85 C the IF buffer's sinks reached 1.67 V in a range change and
       the DAC's units 1.59 V.
     - blocker
     - A cascode over each sink and DAC bit, bases following VCC.
     - Rows ``vce_*_hot_high_supply``, ``range_change_vce_hot_high_supply``.
   * - U2
     - RANGE sourced 0.35 mA into its sg13g2_buf_1 driver, low at 0.36 to 0.45 V:
       step 6.0 dB at ff, 3.6 V, 85 C.
     - blocker
     - None yet: the rebuilt input is open (design notes).
     - Row ``gain_step_cell_drive_hot_high_supply``, in ``signoff/pending``.
