Model of the mixer
==================

The model gives the conversion gain of both ranges from a handful of block runs, the
linearity range's IIP3 from a polynomial fitted to a compression run on the transistors,
and the LO leakage against the trim code from two end-code phasors. It lives in
``eismixer/model.py``, as functions that take numbers. ``benches/model.py`` is the
command bench ``model``, which makes its own runs at the corner it is given and compares
the model's gain with its own transistor run at that corner. ``make model`` runs the
bench at the four sign-off corners, one process a corner, and prints the table.

Conversion gain
---------------

The RF pair fed by LO+ (Q3, Q4, pair A) and the pair fed by LO- (Q5, Q6, pair B) share
their bases, and their collectors cross to IFP and IFN, so the quad's IF current for a
differential base voltage v_b is

    i_IF(t) = [g_A(I_A(t)) - g_B(I_B(t))] v_b = G(t) v_b

where I_A and I_B are the pairs' pumping currents and g(I) is a pair's differential
transconductance with its R_E. The IF amplitude is |G_1| |v_b|, G_1 being the first LO
harmonic of G(t). The base voltage follows from the pins through the coupling
capacitors, v_b = T v_pin, and T also varies with the pairs' currents, so the model takes
the first harmonic of G(t) T(t) as the conversion transconductance G_c. The gain is then

    V_IF / V_s = Z_in / (Z_in + R_s) * |G_c| * k_load * |Z_T|

    gain = 10 log10( (V_IF^2 / 2 R_load) / (V_s^2 / 8 R_s) )

with V_s the source's open-circuit amplitude, R_s = 100 ohm and R_load = 100 ohm.
Z_in is the differential input impedance at the pins averaged over the LO period (the
admittances of both pairs at their instantaneous currents, with R_B, the coupling
capacitors and the wiring). k_load is the share of the quad's IF current that the load
cascodes pass to R_L, near 1 in high gain and near 0.25 in the linearity range. Z_T is
R_L with its capacitance, seen through the buffer into 100 ohm, per ampere of
differential IF current.

Every parameter comes from a run made by the bench at its corner:

* Pumping currents. An LO-only transient of 3 ns from the operating point, RF
  terminated. I_A(t) and I_B(t) are the sums of each pair's collector currents over the
  last LO period. A run of 8 ns moved their DC and fundamental by 0.3 %.
* Pair transconductance. The LO is off, and two current sources on the joined emitters
  (tail1, tail2) move both pairs' current from 5 % to 4 times the standing value. Two DC
  sweeps with a differential offset of 1 uA into the RF bias nodes give g_A(I) and
  g_B(I) from the collector currents. The table includes R_E at the corner, the
  devices' own emitter and base resistance and their temperature. Each tail is
  clamped by two bench diodes to 0.2 V and 2.6 V, which are reverse-biased at every
  point of the sweeps (the bench checks it), because the operating points at the
  lowest currents did not converge without them.
* Input network. AC at 12 GHz at 13 of those pair currents gives Z_in and T against
  the pair current. Each AC run starts from nodesets taken from the sweep's point at
  its current. The model averages the admittance over the period.
* Load share. The operating point, load-cascode collector current over quad collector
  current.
* Load and buffer. AC at 1.5 GHz with a differential current injected at the core's IF
  nodes gives Z_T, and the core's IF node voltage gives R_L and its capacitance.

The devices are found by their nets (em3 to em6, col3 to col6), because the extracted
core renumbers them. Those are transistor runs of the whole mixer, so each block is
loaded by its real neighbours.

Transistor comparison
---------------------

The bench runs the high-gain range as ``conv`` does (-30 dBm, a 10 ns start, the last
four IF periods, TRIM 10000b). The linearity range is a single transient whose RF
amplitude steps up at zero crossings of the 12 GHz tone: -30 dBm for 10 ns and two IF
periods, then -20, -14, -10, -8, -6, -4 and -2 dBm, each settled for 1 ns and measured
over one IF period. The first step is the linearity-range gain of the comparison, and
the whole staircase is the compression run of the IIP3 fit. ``gain_error_db`` is the
larger absolute difference of the two ranges.

The table was made by ``signoff sim signoff/eismixer.toml model --corner CORNER``, so the
transistor gains come from the extracted core with the other four blocks as schematics.
CPU is the bench's whole CPU time, simulators included, taken with other runs on the machine.

.. list-table::
   :header-rows: 1

   * - corner
     - high gain, model
     - high gain, extracted
     - linearity, model
     - linearity, extracted
     - gain error
     - IIP3, model fit
     - fit residual
     - CPU
   * - tt
     - 13.71 dB
     - 13.56 dB
     - 3.86 dB
     - 3.83 dB
     - 0.16 dB
     - -1.46 dBm
     - 0.015
     - 297 s
   * - slow_cold
     - 14.03 dB
     - 13.98 dB
     - 2.92 dB
     - 3.16 dB
     - 0.24 dB
     - -0.99 dBm
     - 0.020
     - 175 s
   * - slow_hot
     - 10.13 dB
     - 9.97 dB
     - 0.49 dB
     - 0.46 dB
     - 0.15 dB
     - -1.50 dBm
     - 0.012
     - 298 s
   * - fast_cold
     - 16.85 dB
     - 16.69 dB
     - 6.27 dB
     - 6.27 dB
     - 0.16 dB
     - -1.57 dBm
     - 0.017
     - 159 s

IIP3
----

The fundamental of the staircase is projected on the phase of its smallest step and
fitted with y = c1 x + c3 x^3 + c5 x^5, x being the source's open-circuit amplitude.
The memoryless polynomial behind it has a1 = c1, a3 = 4 c3 / 3 and a5 = 8 c5 / 5, and the
intercept is the available power of a tone of open-circuit amplitude sqrt(4/3 |a1/a3|).
A fit with a3 of the same sign as a1 fails, because such a curve has no compressive
intercept. The residual printed is the RMS misfit over the RMS output.

The linearity range compresses late and hard. Its gain rises by 0.05 to 0.3 dB up to
-14 dBm before it falls, so a fit that stops at -6 dBm found an expansive a3 at
slow_cold (a3/a1 = +0.34 V^-2, extracted) and the bench failed there. The staircase
therefore reaches -2 dBm, where every corner is compressed by several dB, and the fit
residual is 1.3 to 2.1 %. Two tones on the transistors (``make iip3``, schematic, 12.0
and 12.25 GHz, IIP3 from each level) compare as follows:

.. list-table::
   :header-rows: 1

   * - corner
     - two tones, -25 dBm each
     - -20 dBm each
     - -15 dBm each
     - model fit, extracted
   * - fast_cold
     - -3.21 dBm
     - -1.26 dBm
     - -0.60 dBm
     - -1.47 dBm
   * - slow_hot
     - 2.55 dBm
     - 3.59 dBm
     - -1.34 dBm
     - -1.40 dBm

The two-tone figure itself moves by 2 to 5 dB with the tone level, because the third
order product does not grow at 3 dB per dB. The fit lies within that spread at both
corners, and every figure is above the -5 dBm row. The worst fit over the four corners
is -1.47 dBm at fast_cold, so the 0 dBm stretch row is missed.

LO leakage against trim code
----------------------------

The leakage phasor at the IF output is linear in the trim code, so ``LeakageLine`` is the
straight line in the complex plane through the phasors at codes 0 and 31. Its null code
is the real code nearest zero, and its residual is the line's distance from zero there.
The bench does not run it. The trim bench measures those two phasors on its own.

Fault
-----

``tests/faults/rf_pair_emitter_resistor.patch`` draws R_E3 and R_E4 twice as wide, which
halves the degeneration of pair A. The short bench ``pairs`` prints each pair's
transconductance at its standing current (LO off, high gain) and their difference over
the mean, which the row ``pair_balance`` holds under 2 %. At tt the clean design gives
31.36 mS for both pairs and 0 %, and the patched copy 35.85 and 31.36 mS, 13.4 %
(``signoff sim signoff/eismixer.toml pairs --corner tt``, extracted core).

What was not done
-----------------

* The noise estimate with each source's share is not in the model. The pending row
  ``model`` keeps it.
* ``signoff run`` was not run, neither were the fault entries through it. The fault was
  checked with ``signoff sim`` on a patched copy at tt only.
* ``make model`` was run before the staircase reached -2 dBm and before the pair tables
  took two DC sweeps, and it stopped at slow_hot on the convergence failure that led to
  the second change. It was not run again with the final bench, whose figures above come
  from ``signoff sim`` one corner at a time.
* The ``pair_balance`` row was simulated at tt only.
