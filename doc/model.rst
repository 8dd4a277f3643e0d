Model of the mixer
==================

The model gives the conversion gain of both ranges from a handful of block runs, the
linearity range's IIP3 from a polynomial fitted to a compression run on the transistors,
the LO leakage against the trim code from two end-code phasors, and the SSB noise figure
of the high-gain range with each source group's share. It lives in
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
  the pair current. An AC run whose operating point fails is repeated from nodesets
  taken from the sweep's point at its current. The model averages the admittance over the period.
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
periods, then -25, -20, -17, -14, -12, -10, -8, -6, -4 and -2 dBm, each settled for 1 ns
and measured over one IF period. The first step is the linearity-range gain of the comparison, and
the whole staircase is the compression run of the IIP3 fit. ``gain_error_db`` is the
larger absolute difference of the two ranges.

The table comes from ``signoff sim signoff/eismixer.toml model --corner CORNER`` on
commit 9e576a5, one corner at a time, so the transistor gains come from the extracted
core with the other four blocks as schematics. CPU is the bench's whole CPU time
(``cpu_s``), simulators included, with runs of other work on the same machine. The
model bench took 182 s at tt and 223 s at fast_cold before the fit changed (46e9214,
``signoff sim``), and 158 s and 202 s after it. The fit residual is the RMS of the
steps' relative misfit.

.. list-table::
   :header-rows: 1

   * - corner
     - high gain, model
     - high gain, extracted
     - linearity, model
     - linearity, extracted
     - gain error
     - IIP3, model at -25 dBm a tone
     - fit residual
     - CPU
   * - tt
     - 13.74 dB
     - 13.59 dB
     - 3.95 dB
     - 3.86 dB
     - 0.15 dB
     - 0.46 dBm
     - 0.00054
     - 158 s
   * - slow_cold
     - 14.02 dB
     - 13.98 dB
     - 2.93 dB
     - 3.13 dB
     - 0.19 dB
     - -3.53 dBm
     - 0.0020
     - 173 s
   * - slow_hot
     - 10.13 dB
     - 10.01 dB
     - 0.62 dB
     - 0.52 dB
     - 0.12 dB
     - 0.90 dBm
     - 0.00049
     - 198 s
   * - fast_cold
     - 16.92 dB
     - 16.75 dB
     - 6.30 dB
     - 6.27 dB
     - 0.17 dB
     - -0.37 dBm
     - 0.00071
     - 202 s

IIP3
----

The fundamental of the staircase is projected on the phase of its smallest step (the
phase moves by under 2 degrees up to -2 dBm) and fitted with

    y = c1 x + c3 x^3 + c5 x^5 + ... + c11 x^11

x being the source's open-circuit amplitude. The fit passes exactly through the
smallest step (-30 dBm), so c1 is the small-signal gain. The five higher terms are fitted
to the other ten steps by each step's relative misfit, so that every step's gain counts
alike. The memoryless polynomial behind it has a_n = c_n / f_n, where f_n is the
fundamental that cos^n gives (3/4, 5/8, 35/64, 63/128 and 231/512 for n = 3 to 11).

The intercept is read on that polynomial the way the two-tone bench reads the
transistors. Two tones of equal level drive it, the third-order products (2 f1 - f2
and 2 f2 - f1) are taken from an FFT of one common period with every term counted, and
the intercept follows from the mean fundamental and the larger product. A memoryless
polynomial makes both products equal. An expansive a3 (of the same sign as a1) makes
products as large as a compressive one of the same size, so it has an intercept too,
and the bench prints the sign. The bench prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``iip3_lin_dbm``
     - intercept of two tones at -25 dBm each on the fit, read by the rows ``iip3_lin``
       and ``iip3_lin_stretch``
   * - ``iip3_lin_m20_dbm``
     - the same at -20 dBm each
   * - ``iip3_lin_small_signal_dbm``
     - from a1 and a3 alone, a tone of open-circuit amplitude sqrt(4/3 |a1/a3|)
   * - ``fit_linear_db``
     - c1 as an available gain
   * - ``fit_linear_error_db``
     - ``fit_linear_db`` less the staircase's first step (``gain_lin_transistors_db``)
   * - ``fit_residual``
     - RMS of the steps' relative misfit

The linearity range compresses late and hard. Its gain rises by 0.03 to 0.5 dB up to
-14 dBm, then falls by 6 dB within 12 dB of drive. The third-order term shows only in
the small steps, where an intercept near 0 dBm moves the gain by 0.03 dB at -25 dBm
and 0.09 dB at -20 dBm, so the fit has to follow those steps to a few hundredths of a
dB. The fit before this one (c1, c3 and c5 free over eight steps) put its linear term
0.98 dB above the first step at fast_cold, and a fit to x^9 of the absolute output
missed the small steps by up to 0.11 dB and read the intercept 3 to 7.5 dB high
(``doc/design_notes.rst``, "Model IIP3 fit above the small-signal gain"). The present
fit follows every staircase within 0.035 dB. a3 comes out expansive at every corner
(a3/a1 = +1.0 to +4.7 V^-2), and a5 is compressive, so the intercept at -25 dBm a tone
lies 1.0 to 3.4 dB above the small-signal one.

Linear term of the fit against the staircase's first step (``signoff sim
signoff/eismixer.toml model --corner CORNER`` on 9e576a5, the extracted core and, with
``--schematic``, the schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - first step, extracted
     - linear term, extracted
     - first step, schematic
     - linear term, schematic
     - fit residual, extracted / schematic
   * - tt
     - 3.864 dB
     - 3.854 dB
     - 4.273 dB
     - 4.265 dB
     - 0.054 / 0.056 %
   * - slow_cold
     - 3.125 dB
     - 3.101 dB
     - 3.897 dB
     - 3.878 dB
     - 0.199 / 0.056 %
   * - slow_hot
     - 0.517 dB
     - 0.507 dB
     - 1.405 dB
     - 1.400 dB
     - 0.049 / 0.007 %
   * - fast_cold
     - 6.269 dB
     - 6.257 dB
     - 6.271 dB
     - 6.259 dB
     - 0.071 / 0.134 %

Two tones against the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make iip3 CORNER=... POWERS="-25 -20"`` runs two tones on the transistors (12.0 and
12.25 GHz, schematic, 4 ns window after 8 ns) and takes the larger of the two
products. Beside it are the model's figures from the runs of the table above.

.. list-table::
   :header-rows: 1

   * - corner
     - two tones, -25 dBm each (schematic)
     - two tones, -20 dBm each (schematic)
     - model, -25 dBm each, schematic / extracted
     - model, -20 dBm each, schematic / extracted
     - model small-signal, schematic / extracted
     - model less two tones at -25 dBm, schematic / extracted
   * - tt
     - -0.25 dBm
     - 2.19 dBm
     - 2.67 / 0.46 dBm
     - 13.46 / 4.94 dBm
     - 0.62 / -0.87 dBm
     - +2.92 / +0.71 dB
   * - slow_cold
     - -3.26 dBm
     - -0.31 dBm
     - -2.24 / -3.53 dBm
     - 1.29 / -1.08 dBm
     - -3.46 / -4.51 dBm
     - +1.02 / -0.27 dB
   * - slow_hot
     - 3.10 dBm
     - 2.98 dBm
     - 5.66 / 0.90 dBm
     - 5.12 / 7.06 dBm
     - 2.24 / -0.65 dBm
     - +2.56 / -2.20 dB
   * - fast_cold
     - -3.13 dBm
     - -1.08 dBm
     - -0.13 / -0.37 dBm
     - 5.10 / 3.20 dBm
     - -1.58 / -1.55 dBm
     - +3.00 / +2.76 dB

On the schematic, where both come from the same netlist, the model's intercept at
-25 dBm a tone stands 1.0 to 3.0 dB above the two-tone figure. On the extracted core it lies
within 2 dB of it at tt and slow_cold, 2.20 dB below it at slow_hot and 2.76 dB above
it at fast_cold. The two differ because the transistors' third-order products depend
on the tone spacing, which a fit to a single-tone staircase cannot see:

* At tt, -25 dBm a tone, the two-tone intercept is -0.25 dBm with 250 MHz between the
  tones, 1.24 dBm with 62.5 MHz and 1.62 dBm with 31.25 MHz (``benches/iip3.py
  --spacing``, schematic). The staircase holds each level for 1.7 ns at a constant
  envelope, so the fit stands for the limit of zero spacing, 2.67 dBm on the same
  schematic, 1.05 dB above the 31.25 MHz run.
* With 250 MHz between the tones the lower product is up to 8.6 dB above the upper
  one (tt), and at slow_hot -20 dBm the upper one is the larger. A memoryless
  circuit makes the two equal. With 62.5 MHz they lie 1.4 dB apart at tt, and with
  31.25 MHz 0.5 dB.
* The staircase itself is settled. Within each step the gain moves by under 0.01 dB
  from 0.2 ns to 1 ns after the edge (fast_cold, the bench's staircase on 46e9214,
  extracted core, read in windows of one IF period).

So the circuit has memory at the tone spacing. The second-order products at the
spacing meet an impedance that differs from the one at DC, and they mix back into the
third-order product. The series L-C on the RF pairs' emitter nodes (resonant at 4 GHz)
fits: it is open at DC and about 300 ohm at 250 MHz, so the emitter nodes see a
different impedance at the spacing than under a constant envelope. No run has
isolated that path.

The wiring of the extracted core (630 fF) moves the model's intercept at -25 dBm a
tone by 0.2 to 4.8 dB (2.67 to 0.46 dBm at tt), more than it moves the gain, because
a3 and a5 cancel in part. From -25 to -20 dBm a tone the model's figure moves by 0.5
to 10.8 dB, while the two-tone figure moves by 3.0 dB or less.

The rows ``iip3_lin`` and ``iip3_lin_stretch`` read the model on the extracted core,
whose worst corner is slow_cold at -3.53 dBm, so the -5 dBm row is met and the 0 dBm
stretch is missed. The two-tone runs on the schematic agree on both: -3.26 dBm at
slow_cold is their worst, and they miss the stretch at three corners of four. The
model can err by 3 dB either way against them, so a model figure within 3 dB of
either limit must be checked with ``make iip3``.

Two tones on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The subsections above describe the design before the linearity-range intercept was
mended (R_E 8 ohm, quad Nx=8, LO pair Nx=4), and their two-tone figures were read
before the aliasing fault of ``tones.tone_phasor`` was fixed, which lifted the upper
product (``doc/design_notes.rst``, "Two-tone product at 2 GHz aliased"). The
figures below are on the present design.

``make iip3`` runs two tones 250 MHz apart (12.0 and 12.25 GHz) in the linearity
range on the extracted core at the four corners, -35 and -30 dBm a tone, a 4 ns
window after 8 ns, and takes the larger product. The table comes from the run on
commit 3d97af3, the IF buffer's and the DAC's sinks cascoded. The model's small-signal
intercept comes from the model bench of the CI run of the same commit.

.. list-table::
   :header-rows: 1

   * - corner
     - two tones, -35 dBm a tone
     - two tones, -30 dBm a tone
     - products' slope
     - products at -35 dBm, lower / upper
     - model, small-signal
     - model less two tones at -35 dBm
   * - tt
     - -1.39 dBm
     - -1.22 dBm
     - 2.93 dB/dB
     - -97.9 / -95.4 dBm
     - -1.42 dBm
     - -0.03 dB
   * - slow_cold
     - -2.16 dBm
     - -1.41 dBm
     - 2.70 dB/dB
     - -112.8 / -93.6 dBm
     - +4.55 dBm
     - +6.71 dB
   * - slow_hot
     - -2.38 dBm
     - -2.48 dBm
     - 3.03 dB/dB
     - -97.5 / -96.7 dBm
     - -2.93 dBm
     - -0.55 dB
   * - fast_cold
     - 2.43 dBm
     - 3.70 dBm
     - 2.49 dB/dB
     - -102.3 / -101.1 dBm
     - +1.57 dBm
     - -0.86 dB

On commit 81dbc86, before the cascodes, the two tones read within 0.03 dB of these at
every corner, while the model's small-signal intercept at fast_cold read -0.19 dBm.

The two tones read at least -2.38 dBm at -35 dBm a tone, so the mended design clears
-3 dBm at every corner and misses the 0 dBm stretch at three corners of four. The
products rise 2.93 and 3.03 dB/dB at tt and slow_hot. At slow_cold (2.70) and
fast_cold (2.49) the bench prints its warning, so these two corners do not read a
clean third-order intercept at these levels. Lower levels do not help. At -40 dBm a
tone the products at fast_cold (-112.2 and -113.5 dBm) lie within a few dB of the
floor that the LO alone leaves in those bins (-118 to -122 dBm), and at slow_cold
the slope from -40 to -35 dBm is again 2.70 (``benches/iip3.py --corners slow_cold
fast_cold --powers -40 -35``, read after the fix, on 81dbc86).

The model lies within 1 dB of the two tones at tt, slow_hot and fast_cold but not at
slow_cold:

* At slow_cold the single-tone staircase's a3 nearly vanishes (a3/a1 = -0.60 V^-2,
  against -2.39 and -3.26 at tt and slow_hot), so its small-signal intercept stands far
  above the two tones. The two-tone products there differ by 19 dB, the upper one
  (2 f2 - f1) the larger, which a memoryless circuit cannot do. The circuit has
  memory at the tones' difference frequency, and a single tone of constant envelope
  cannot see it. The emitter nodes of the RF pairs, fed from the LO pair's
  collectors and tuned by the series L-C at 4 GHz, are the likely path, but no run
  has isolated it.
* At fast_cold the products rise only 2.49 dB/dB, so a fifth-order term already
  offsets the third at -35 dBm a tone and the two tones read high. The model's
  small-signal intercept is the lower figure there.

The row ``iip3_lin`` reads the model. Its worst corner is slow_hot, where the model
and the two tones agree within 0.6 dB, and the two tones' worst corner is slow_hot
too.

Noise figure
------------

The model gives the SSB noise figure of the high-gain range at 12 GHz RF and 1.5 GHz IF
from a 100 ohm differential source, and each source group's share of the output noise,
under the group names of the noise bench. ``nf_ssb_db`` and ``share_<group>_pct`` are the
model's own estimate. ``nf_ssb_frozen_db`` and ``frozen_share_<group>_pct`` are the same
equations evaluated the way the noise bench's frozen figure is made (below), to compare like
with like. The noise bench itself prints that frozen figure and a second one with every band
at its own frequency, and its ``nf_ssb_db`` is the larger of the two (below, "The noise
bench's two estimates").

Definition
~~~~~~~~~~

The noise factor is the whole output noise density over the part that the source's own
resistance puts there through the signal band alone::

    F = N_out / N_signal,   N_signal = 4 k T R_s |c_-1[G H(12 GHz)]|^2 |k_load Z_T|^2

The mixer has no image filter, so the image band (9 GHz), the bands of the LO harmonics
and the IF itself count as added noise, as SSB counts them. T is the circuit temperature,
as ``eismixer/noise.py`` takes it (the source resistors of the noise bench sit at the
simulation temperature): 300.15 K at tt and 358.15 K at slow_hot, not the 290 K of the
IEEE definition. The 290 K figure is F_290 = 1 + (F - 1) T / 290, 0.13 dB higher at tt
and 0.8 dB higher at slow_hot.

Equations
~~~~~~~~~

The quad's IF current is i_IF(t) = G(t) v_b(t) plus its own device noise, with
G(t) = g_A(I_A(t)) - g_B(I_B(t)) as in the gain. Every source is white over the bands
that matter. The groups are:

* Sources ahead of the quad, each a density S and a transfer X(t, f) to the bases:
  the RF source, S = 4 k T R_s with X = H, the base voltage over the source's open-circuit
  voltage; R_B, S = (4 k T / R_B + 4 k T / R_B) / 4, a differential current at the bases
  (a current into one base is half a differential current; the common half is rejected),
  with X = Z, the bases' differential impedance; the four quad bases' shot noise,
  S = 2 q (sum of I_B) / 4, with X = Z ("quad, shot"); and the trim DAC, whose unit currents
  share a stiff common tail, so that its noise only moves current between its two outputs,
  S = 2 q I_P I_N / (I_P + I_N), with X = Z.
* The quad's own devices, for each pair X of two devices at I_X / 2 each: the base
  resistance r_bx + r_bi / q_b and the emitter resistance r_e of both devices,
  2 x 4 k T_dev (r_b + r_e) g_X^2 ("quad, ohmic"); R_E, 2 x 4 k T R_E g_X^2; and the
  collector shot noise, 2 q I_X (g_X / g_m)^2 ("quad, shot"). A voltage in series with one
  device's base-emitter loop is a differential input of its pair, whose tail is a common
  node, so it comes out times the pair's g; of a collector noise current the degenerated
  pair lets g / g_m out (all of it without degeneration).
* After the quad: R_L of each side, ``4 k T / R_L`` through ``|Z_T|^2``; the IF buffer, an
  emitter follower into 50 ohm a side (both sides counted); the 100 ohm IF load, through
  the buffer's output impedance::

    buffer  = 2 [ |A|^2 (4 k T (r_b + r_e) + 2 q I_C / g_m^2 + 2 q I_B |Z_s + r_b|^2)
                  + i_sink^2 |Z_e || (R_O + 50)|^2 (50 / (R_O + 50))^2
                  + 4 k T R_O |50 / (50 + R_O + Z_e)|^2 ]
    i_sink^2 = [2 q I_sink + 4 k T (R_S + r_b + r_e) g_m^2] / (1 + g_m (R_S + r_e))^2
    Z_e     = 1 / g_m + r_e + (r_b + Z_s) / (beta + 1)
    IF load = 4 k T / 100 |Z_out || 100|^2,   Z_out = 2 (R_O + Z_e)

  with A the buffer's gain and Z_s the core's IF node impedance, from the AC at 1.5 GHz.

The quad's current reaches the output through the load cascodes (k_load) and Z_T, so
every group ahead of and inside the quad is multiplied by ``|k_load Z_T|^2``.

Folding of the image and the LO harmonics' bands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A source ahead of the quad reaches the IF from every band f = k f_LO +- f_IF. An input at
k f_LO + f_IF reaches +f_IF through exp(-j k w_LO t), the harmonic ``c_-k`` of G(t) X(t, f);
the band k f_LO - f_IF reaches -f_IF through the same harmonic. So its output is::

    S |k_load Z_T|^2 [ |c_0[G X(f_IF)]|^2 + sum over k = 1..7 of
                       ( |c_-k[G X(k f_LO - f_IF)]|^2 + |c_-k[G X(k f_LO + f_IF)]|^2 ) ]

each band through its own transfer: k = 1 gives the image (9 GHz) and the signal band
(12 GHz), k = 3 gives 30 and 33 GHz, and so on up to 72 and 75 GHz. The balanced quad has
no ``c_0`` and no even harmonics; at tt (schematic) 92 % of G(t)'s power is in its first
harmonic, 6.1 % in the third, 1.4 % in the fifth, 0.2 % in the seventh and 0.1 % above,
which the estimate leaves out. The input network passes less source voltage to the bases
the higher the band: at tt on the extracted core ``|H|`` is 0.82 at 1.5 GHz, 0.75 at 9 GHz,
0.70 at 12 GHz and 0.44 at 33 GHz.

The quad's own device noise has no frequency-selective path to the output, so its bands
all fold at once: its output is the time average over the LO period of the density at
each instant (by Parseval, the sum of ``|c_k|^2`` over every harmonic). The shot noise
follows the instantaneous current, which the average takes in.

Where the numbers come from
~~~~~~~~~~~~~~~~~~~~~~~~~~~

All from the model bench's own runs at the corner, in the high-gain range:

* G(t), I_A(t), I_B(t): the pair tables and the LO-only run of the gain.
* g_m and r_bi / q_b of a quad device (VBIC's gm and 1/gx) against the pair current: saved
  in the same DC sweeps that give the pair tables.
* r_bx and r_e: the kit's npn13G2 card as the corner sets it, printed by ngspice, scaled
  to the device temperature from the operating point (its thermal node) with the card's
  exponents xrbx and xre.
* R_E, R_B, R_L and the buffer's R_O and R_S: their geometries are found in the simulated
  netlist (R_E, R_B and R_L by their nets, as the noise bench groups them; the extracted
  core's split resistors added up segment by segment), and the kit's rsil of each
  geometry is measured on its own at the corner (a run of well under a second).
* H(t, f) at every band: the AC at each of the 13 pair currents now sweeps 1.5 to 75 GHz
  in IF steps (the 12 GHz point of the gain is one of them). The bases' admittance is a
  fixed part plus each pair's, so with the pairs at different currents
  1/H(t) = (1/H(I_A) + 1/H(I_B)) / 2. The source side is one linear network, so H/Z is the
  same at every pair current, and one AC with a differential current into the bases at
  the standing current gives Z(t, f) = H(t, f) (Z / H at the standing current).
* The base currents, the trim DAC's output currents and the buffer's currents, g_m and
  r_bi: the block run's operating point. A and Z_s: the AC at 1.5 GHz of the gain.

The signal band N_signal gives a conversion within 0.1 dB of the gain equation's (+0.08,
+0.06 and +0.07 dB at tt schematic, tt extracted and slow_hot). The two differ in the
averaging of the input network over the period (the gain takes the period's mean input
admittance and the mean of the two pairs' T, this estimate the bases' admittance at each
instant) and in the harmonic: the gain equation takes ``c_+1`` of G T, while an input at
12 GHz reaches the IF through ``c_-1`` (``test_signal_band_harmonic_sign_against_a_direct_run``
checks that against a direct quasi-static run). With H of each instant the two harmonics
differ by 0.15 dB at tt (schematic) and 0.05 dB on the extracted core. The gain equation
was left as it is.

Like the noise bench
~~~~~~~~~~~~~~~~~~~~

The noise bench holds the LO pair's bases at DC at eight LO phases (k/8), runs ``.noise``
at 1.5 GHz at each, and for its frozen figure divides the mean output noise by the source's
noise through the pumped gain of a transient. ``nf_ssb_frozen_db`` of the model does the
same with the model's equations:
a DC sweep of a differential current into the LO bases gives the pairs' currents against
the LO pair's base voltage held at DC, which the LO-only run's base voltage at the same
eight phases picks; every source ahead of the quad takes its transfer at the IF; the
denominator is the model's own signal band.

Held this way, the pairs switch fully at six of the eight phases (5.3 mA and 0 at tt),
while in the pumped circuit they do not: the pumping current of the LO-only run has a
fundamental of 2.94 mA at tt against the 3.4 mA of a square wave of the same tail. That,
and the input network at 1.5 GHz passing more source voltage than at the RF bands, is
why the frozen-phase estimate counts more noise than the model's.

The noise bench's two estimates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise bench prints two SSB noise figures of the high-gain range, both estimates from
``.noise`` at the eight frozen LO phases, because ngspice has no periodic noise analysis.
``nf_ssb_db``, which the row ``nf_ssb`` reads, is the larger of the two, so that no input
network can make the row read low:

* ``nf_ssb_frozen_db`` is the figure the bench gave before. Every band is taken at 1.5 GHz,
  and the mean output noise is divided by the source's noise through the transient's gain.
  It cannot tell an input network that passes the IF from one that passes the RF. A
  reactive match blocks 1.5 GHz and hides the source, and match C read 4.18 dB this way
  (below).
* ``nf_ssb_banded_db`` takes each band that the LO folds to the IF at its own frequency,
  as the model does: the IF, the image at 9 GHz, the signal at 12 GHz and the bands
  k f_LO +- f_IF for k = 2 to 4 (19.5, 22.5, 30, 33, 40.5 and 43.5 GHz).

At each frozen phase j (j = 0 to 7, LO phase j/8) the circuit is linear, and the bench runs:

* ``.noise`` to the output v(ifp, ifn) at 1.5 GHz, which gives each source's output
  density A_n,j (the run of the frozen figure);
* ``.noise`` to the quad's differential base voltage (``xdut.trim_p`` less
  ``xdut.trim_n``) from 1.5 to 43.5 GHz in 1.5 GHz steps, which gives each source's
  density B_n,j(f) at the bases, every band being on that grid;
* AC over the same grid, driven by ``vrfp``, which gives the input transfer H_j(f) (base
  voltage over source voltage) and the quad's transfer Q_j = V_out / V_b at 1.5 GHz.

``.noise`` gives densities without phase. A source ahead of the quad is therefore given
the phase of H_j(f): the source side of the bases is linear, and what the LO changes is the
pairs' input admittance, a divider that every source ahead of the quad shares. With the
harmonics of the frozen set, c_m[y] = (1/8) sum_j y_j exp(-j 2 pi m j / 8), such a
source's output through the bands is::

    x_n,j(f) = sqrt(B_n,j(f)) H_j(f) / |H_j(f)|

    N_n = |c_0[Q x_n(f_IF)]|^2
          + sum over k = 1..4 of w_k ( |c_+k[Q x_n*(k f_LO - f_IF)]|^2
                                     + |c_-k[Q x_n(k f_LO + f_IF)]|^2 )

with w_k = 1 for k = 1 to 3 and w_4 = 1/2. These are the model's folding equations, with Q
in place of G k_load Z_T and the eight phases in place of the pumped period. Eight samples
resolve the harmonics -3 to 4, so the two bands of k = 4 share one harmonic and count half
each. The fifth and seventh harmonics of the frozen set alias onto the third and the first,
so their noise is taken at 30 and 33 GHz or at 9 and 12 GHz. The present design's input
passes less the higher the band (``|H|`` is 0.73 at 12 GHz, 0.46 at 33 GHz, 0.32 at 54 GHz
and 0.24 at 75 GHz on the extracted core, from the sixteen-phase runs below), so there the
alias errs high. Match C was not run above 43.5 GHz. For a flat, real input network the
sum over the bands equals the mean of ``|Q_j x_n,j|^2`` over the phases, which is what the
frozen figure takes.

A source is ahead of the quad when its noise at the bases carries at least half of its
output at the IF::

    P_n = mean_j |Q_j|^2 B_n,j(f_IF) >= O_n / 2,   O_n = mean_j A_n,j

The split is clear in every run below. The RF source, R_B, the trim DAC's steering pairs
and resistors and the inductors of match C give P_n / O_n = 1.000. The quad's own base,
emitter and R_E resistances and its collector shot noise give 0.002 or less, and only the
quad's base shot noise lies between (0.78 on the present design, 0.87 with match C). The
bench stops when the RF source's P_n and O_n differ by more than 5 %, because the runs then
do not belong together.

The signal band is the RF source's own fold at 12 GHz, summed over ``rrfp`` and ``rrfn``::

    N_sig = sum over the RF source of |c_-1[Q x_n(12 GHz)]|^2

The frozen phases switch the pairs harder than the pumped circuit, so their conversion at
12 GHz, sqrt(N_sig / 4 k T R_s), is above the transient's gain g (tables below). Noise
folded through the bases is converted with the signal, so it is referred to N_sig, which
cancels that excess. The rest does not pass through the conversion (the part O_n - P_n of a
source ahead of the quad, and the whole O_n of the quad's own devices, R_L, the buffer and
the IF load), so it is referred to the source through g, as in the frozen figure::

    F_banded = sum over n ahead of the quad of N_n / N_sig
             + sum over every n of D_n / (4 k T R_s g^2)

    D_n = O_n - P_n ahead of the quad, O_n otherwise

    nf_ssb_db = max(nf_ssb_frozen_db, 10 log10 F_banded)

``banded_share_<group>_pct`` is each group's part of F_banded in percent. The frozen
figure's shares, ``share_<group>_pct``, are printed as before.

The banded figure does not depend on where the eight phases fall in the LO period. A copy
of the bench's deck with sixteen phases (the added ones half a step later) was run by
ngspice outside the sign-off tool on the netlists of the runs below and read with the
functions of ``eismixer/noise.py``. It gave 8.48 dB on the extracted core and 8.55 dB on
the schematic, and either set of eight of those phases gave 8.46 to 8.49 dB and 8.54 to
8.56 dB. The frozen figure moved from 9.48 to 9.92 dB between the two sets on the
extracted core, because one set holds two phases at the pairs' crossing and the other
none.

The added runs take 1 to 2.5 s of CPU time a phase. The bench took 73.3 and 74.9 s of
CPU time before the change and 92.3 and 83.5 s after it (user plus system time of
``signoff sim`` at tt, extraction and post script included, with other sessions' runs on
the machine).

Comparison with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs: the noise bench by ``signoff sim signoff/eismixer.toml noise --corner CORNER``
(``--schematic`` for the schematic), and the model bench by ``signoff sim
signoff/eismixer.toml model --corner CORNER`` (``--schematic`` at tt). The tt extracted
column of the model was made while the linearity range's block run still failed to
converge there, from the high-gain range's runs alone (the bench's ``range_model`` on
the noise bench's extracted netlist, called from a script outside the sign-off tool).
The bench run at tt after the convergence fix gives 8.17 dB, and 9.16 dB held at the
frozen phases, on the design with the faster dump line. The first table and the shares
below were made before the noise bench had its banded figure, so its row there is the
frozen figure.

.. list-table::
   :header-rows: 1

   * - SSB noise figure, high gain
     - tt, schematic
     - tt, extracted core
     - slow_hot, extracted core
   * - noise bench, ``.noise`` at eight frozen LO phases, every band at the IF
     - 10.07 dB
     - 9.50 dB
     - 10.78 dB
   * - model held like the noise bench (``nf_ssb_frozen_db``)
     - 9.82 dB
     - 9.19 dB
     - 10.40 dB
   * - model, the pumped quad with every band at the IF (printed, not a figure)
     - 8.91 dB
     - 8.83 dB
     - 9.88 dB
   * - model's estimate, each band at its own frequency (``nf_ssb_db``)
     - 8.34 dB
     - 8.17 dB
     - 9.41 dB

At the cold corners the model bench gives 8.22 dB (held: 9.28 dB) at slow_cold and
7.17 dB (held: 8.95 dB) at fast_cold, extracted core; the noise bench was not run there.

Shares of the output noise, in percent: noise bench / model held like it / model's
estimate:

.. list-table::
   :header-rows: 1

   * - group
     - tt, schematic
     - tt, extracted core
     - slow_hot, extracted core
   * - RF source
     - 42.9 / 44.2 / 31.8
     - 37.8 / 39.1 / 32.7
     - 33.7 / 35.3 / 24.7
   * - R_B
     - 6.0 / 6.2 / 0.9
     - 5.2 / 5.4 / 0.9
     - 3.0 / 3.1 / 0.5
   * - quad, ohmic
     - 24.8 / 22.0 / 30.1
     - 27.9 / 24.6 / 29.9
     - 28.0 / 24.3 / 28.9
   * - quad, shot
     - 10.3 / 10.4 / 16.8
     - 11.9 / 12.4 / 16.0
     - 15.8 / 16.6 / 22.1
   * - R_E
     - 9.7 / 11.0 / 15.0
     - 10.8 / 12.3 / 14.9
     - 11.4 / 13.1 / 15.6
   * - R_L
     - 2.5 / 2.5 / 3.5
     - 2.7 / 2.7 / 3.4
     - 3.7 / 3.9 / 4.9
   * - IF buffer
     - 0.9 / 0.8 / 1.1
     - 0.9 / 0.9 / 1.1
     - 1.6 / 1.5 / 1.9
   * - IF load
     - 0.4 / 0.4 / 0.6
     - 0.4 / 0.4 / 0.5
     - 1.0 / 1.0 / 1.3
   * - trim DAC
     - 2.4 / 2.5 / 0.4
     - 2.1 / 2.3 / 0.4
     - 1.2 / 1.2 / 0.2
   * - cascodes, LO pair and tail, bias, LO balun, other (not in the model)
     - 0.2 / - / -
     - 0.2 / - / -
     - 0.6 / - / -

Held like the noise bench, the model is 0.25 to 0.38 dB below it. Of that, 0.18 to 0.21 dB
is the denominator: the model's signal band is that much above the transient gain that
the noise bench divides by (2.378 against 2.328 at tt schematic, 1.615 against 1.576 at
slow_hot). The rest is within 0.2 dB, and group by group within 2 points, except the
quad's ohmic share and R_E, which differ for two reasons that partly cancel:

* ngspice's VBIC noise code puts the thermal noise of rbp, the parasitic transistor's base
  resistance, between the internal and the external emitter with rbp's conductance, the
  nodes of r_e. In ``.noise`` of one npn13G2 (Nx = 8) it comes out like a resistance of
  r_e^2 / rbp, about 4.5 ohm, in the emitter loop: 1.1 times the r_bx term. It is 5.7 %,
  6.4 % and 7.3 % of the noise bench's output noise in the three runs above (0.26 to
  0.33 dB of its figure), all in "quad, ohmic". The model leaves it out, as no current
  flows in the parasitic transistor here.
* The model takes a device's loop noise voltage as if its base were driven from a stiff
  node. The bases see 190 ohm differential at 1.5 GHz (about 75 ohm at 12 GHz), so a
  device's own base current divides that voltage: with the noise bench's eight frozen DC
  states put into the model's equations, r_b, r_e and R_E come out 12 to 14 % above the
  ``.noise`` figures (tt, schematic), while the shot noise agrees
  within 2 %.

The model's own estimate is 1.3 to 1.7 dB below the noise bench's frozen figure. The
difference is in the method, not in a missing source: holding the LO at DC switches the
pairs harder than the pumped circuit does, worth 0.4 to 0.9 dB (the held and the pumped
rows of the first table), and taking every band at the IF's transfer, where the input
passes more of the source's and R_B's noise than at 9, 12 or 33 GHz, worth another 0.5 to
0.7 dB (the pumped row against the estimate). It shows in the shares: in the estimate R_B
and the trim DAC fall from 6 and 2.5 % to under 1 %, because at the RF bands the source
side loads the bases more.

The noise bench's banded figure removes both parts: each band is taken at its own
frequency, and the noise that passes the conversion is referred to the frozen phases' own
signal band. It comes within 0.5 dB of the model at tt on both netlists:

.. list-table::
   :header-rows: 1

   * - SSB noise figure, high gain, tt
     - present design, extracted core
     - present design, schematic
     - match C, extracted core
   * - noise bench, every band at the IF (``nf_ssb_frozen_db``)
     - 9.475 dB
     - 10.055 dB
     - 4.184 dB
   * - noise bench, each band at its own frequency (``nf_ssb_banded_db``)
     - 8.494 dB
     - 8.537 dB
     - 6.468 dB
   * - noise bench, the row's figure (``nf_ssb_db``, the larger)
     - 9.475 dB
     - 10.055 dB
     - 6.468 dB
   * - model's estimate (``nf_ssb_db`` of the model bench)
     - 8.165 dB
     - 8.347 dB
     - not run
   * - model held like the frozen figure (``nf_ssb_frozen_db`` of the model bench)
     - 9.164 dB
     - 9.812 dB
     - not run
   * - banded figure less the model's estimate
     - +0.33 dB
     - +0.19 dB
     -
   * - transient's gain, frozen phases' conversion at 12 GHz (voltage ratios)
     - 2.389, 2.667
     - 2.332, 2.977
     - 3.529, 4.037

The noise bench columns come from ``signoff sim signoff/eismixer.toml noise --corner tt``
(``--schematic`` for the schematic) on commit f3484ed, and match C from the noise run of
``make rfmatch ATTEMPT=c_reactive_match`` (``benches/rf_match.py c_reactive_match --runs
noise_tt``) on the same commit. The model's extracted column comes from ``signoff sim
signoff/eismixer.toml model --corner tt``, and its schematic column from
``python3 benches/model.py --corner tt --jobs 1`` outside the sign-off tool, both on this
branch, whose model code is that of commit 46e9214. The model was not run on match C,
because it has no group for the match inductors' loss, a fifth of C's noise factor.

Group by group, on the schematic, the banded shares of the noise factor (noise bench
against model, in percent) are 30.4 against 31.7 for the RF source, 0.9 against 0.9 for
R_B, 35.2 against 30.1 for the quad's ohmic noise, 13.8 against 16.7 for its shot noise,
13.8 against 15.0 for R_E, 3.5 against 3.5 for R_L and 0.4 against 0.4 for the trim DAC.
The quad's ohmic share holds the rbp term of ngspice's VBIC noise code (above), which
the model leaves out. It is worth about 0.3 dB of either bench figure, most of the 0.19 to
0.33 dB by which the banded figure stands above the model.

Match C shows why the row takes the larger figure. Its series cmims and shunt inductor
pass 0.008 of the source voltage to the bases at 1.5 GHz against 1.1 at 12 GHz, so the
frozen figure sees almost none of the source (0.01 % of its output noise) and reads
4.18 dB. With each band at its own frequency the source is 26 % of the noise factor and
the inductors' loss 19 %, and the figure is 6.47 dB. Over the transient's gain instead of
the frozen phases' own signal band, the whole banded noise would read 7.10 dB on C, near
the hand estimate of about 7 dB in ``doc/design_notes.rst``, but 8.83 and 9.34 dB on the
present design, 0.7 and 1.0 dB above the model (``doc/design_notes.rst``, "Banded noise
estimate, first forms").

CPU
~~~

The estimate adds about 3 to 4 s of CPU time to the bench at slow_hot on the extracted
core: the block run's ngspice analysis time went from 23.0 to 26.1 s (15 % more
iterations, for the AC with a current into the bases and the held LO sweep, each with an
operating point of its own, and 687 more AC points), the resistor run takes 0.2 s, and
the Python is under 0.1 s. For the high-gain range's runs at tt (schematic) the least of
five runs each went from 16.0 to 17.6 s. The machine was shared, so the whole bench's
CPU time moved by more than that from run to run (169 and 203 s at slow_hot, before and
after, on a load average of 10).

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

* Neither the model's estimate nor the noise bench's banded figure was checked against a
  periodic noise analysis, which ngspice lacks. The two agree within 0.33 dB at tt. The
  banded figure was run at tt only (schematic, extracted core and match C), and the
  model at the other corners was not compared with it. The base loading of the quad
  devices' loop noise is left out of the model (12 to 14 % on those terms at 1.5 GHz).
  No planted fault aims at either estimate.
* The two-tone bench was run on the schematic only, so the model's extracted column is
  set beside schematic two-tone figures. The spacing runs were made at tt and -25 dBm a
  tone only, and no run has isolated the node that holds the envelope (for example
  with the emitter L-C shorted). The model bench has no way to see the envelope. A
  two-tone staircase on the transistors would give it, at about the staircase's own
  CPU time again.
* ``signoff run`` was not run, neither were the fault entries through it. The fault was
  checked with ``signoff sim`` on a patched copy at tt only.
* ``make model`` was run before the staircase reached -2 dBm and before the pair tables
  took two DC sweeps, and it stopped at slow_hot on the convergence failure that led to
  the second change. It was not run again with the final bench, whose figures above come
  from ``signoff sim`` one corner at a time.
* The ``pair_balance`` row was simulated at tt only.
