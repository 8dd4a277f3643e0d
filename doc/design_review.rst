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
       signal-band conversion gain. Each source's share is not printed yet, and
       the sweep over R_E and Nx was not run (``signoff/pending``).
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
     - ``trim`` on the 20 seeds flags a null outside 0 to 31 and prints the
       linearity-range leakage at the high-gain code.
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
