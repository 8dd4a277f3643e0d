Design notes
============

Each entry is a failure met while building the design, with its cause and the fix
that was made. Figures are from schematic runs at the corner named.

Range translator dead at slow_cold
----------------------------------

The first translator was a degenerated common-emitter stage driven from the RANGE
pin. At slow_cold (vddd 1.08 V, -40 C) the pin also fed the 3 kohm LO injection
resistor, so the 1 kohm source dropped it to 0.88 V, under one VBE of the input
device. The dump cascodes stayed off in the linearity range, all the core current
went through R_L (IF common mode 0.96 V) and the gain step fell to 5.4 dB
(``conv``, slow_cold).

Fix: the input is now common-base, its base on VB_BUF, so its emitter sits near
0.8 V and the pin only has to be below or above that level. The selector pair was
swapped to suit the new polarity and the injection resistor was raised to 5 kohm.
The step is 10.1 dB at slow_cold after the change.

IF follower V_CE over 1.5 V
---------------------------

With a 75 ohm collector resistor the followers reached 1.60 V at tt and 1.72 V at
fast_cold (``conv``, TRIM 11111). The IF swing and a 0.11 V ripple at 21 GHz (twice
the LO, common mode at the core outputs) add to the static 1.4 V.

Fix: 175 ohm collector resistors with 1 pF bypass, and 100 fF instead of 55 fF
across each R_L to take down the ripple. The cost is about 0.5 dB of IF gain.

Dump selector tail cascode at 1.59 V
------------------------------------

In the linearity range at fast_cold the selector's emitters sit near VCC - 0.9 V
while the tail cascode's emitter follows the lower ladder tap, which left 1.59 V
across it (``conv``, fast_cold). Fix: a 3 kohm resistor in series with the tail
takes 0.3 V off the device.

Frozen-device runs wrote nothing
--------------------------------

The pumped-stability check wrote 4,800 branch currents in one ``write`` line.
ngspice refused it with "write: too many args" and carried on, so the missing raw
file showed up only as a read error later. Fix: the whole plot is written, and the
runner in ``eismixer/ngspice.py`` now fails on that message.

Embedding sweep rejected as truncated
-------------------------------------

The check that the embedding's AC sweep reached its top frequency compared the last
point with the unrounded value, while the deck states it to six digits. Fix: the
comparison uses the value as written in the deck.

Quasi-static devices cannot close the Nyquist locus
---------------------------------------------------

A frozen HBT fitted as G + jwC has a transfer capacitance near -210 fF (gm times the
internal delays). Its jw term grows without bound, so det(Y)/det(Y0) never returns
to 1 and the locus cannot be closed. Fix: each frozen device keeps its admittance
over frequency (dispersive model), taken at each sideband's own frequency.

This is not the end of it. On the full core the determinant ratio is 1e38 to 1e44
below 20 GHz and passes within 0.012 of the origin near 600 GHz, far above the
devices' fmax, where the models are extrapolated. Below 200 GHz the locus stays
70 away from the origin. The figure is printed as computed and the two Nyquist rows
stay open (see ``signoff/pending``).

Balun drive halved by a tapped termination
------------------------------------------

A first balun took its input from a tap on the termination, halving the drive. At
-6 dBm the core bases then saw 0.17 to 0.20 V and the pair did not limit. Fix: the
pair's bases are fed from the full termination through 1 pF blocks.

Gain margin at slow_hot
-----------------------

At slow_hot the LO pair's current fundamental is 2.1 mA against 4.0 mA at tt,
because the class-AB pair follows the balun's swing (0.36 V against 0.45 V at the
LO bases) and its standing current. High-gain gain is 6.9 dB there against the 6 dB
row, and the gain step is 7.6 dB against 8 dB. Not fixed yet: a limited pumping
depth (a tail under the LO pair) or a larger balun swing are the candidates.

Trim windows taken before the DAC had settled
---------------------------------------------

The first trim bench stepped the code 16, 0, 31 inside one transient with 4 ns
between windows. The DAC's translators take about 10 ns to settle after a step (the
common-base inputs and their 26 to 29 kohm loads), so the end-code phasors were
taken half way and the solved code was wrong: seed 7 trimmed to -31.7 dBm from
-50.6 dBm untrimmed. Fix: each code is run from its own operating point. Seed 7 now
trims to -57.8 dBm in high gain.

Linearity-range null outside the DAC range
------------------------------------------

With R_B of 1 kohm (14 mV full scale) five of the 20 seeds needed an offset beyond
the DAC's range in the linearity range, and one stayed at -33.4 dBm. The linearity
range leaks more (-28 to -32 dBm untrimmed against -40 to -50 dBm in high gain)
because each quad collector current is split 1:3.3 between two cascodes whose own
area draws make the load share differ between branches, and the degenerated pairs
at three times the current need more offset for the same correction. Fix: R_B of
2 kohm doubles the full scale to 28 mV. All 20 seeds now trim to -42 dBm or less.

Planted fault crashed instead of failing
----------------------------------------

The first planted fault cut the IF buffer's sink resistors by ten. The followers then
ran about 40 mA each and ngspice stopped with "timestep too small", which the fault
check rightly counts as no catch. The planted slip is now a resistor width of 5 um
for 2 um, which runs the followers near 10 mA and fails the linearity-range power.

Tail alone did not restore the gain at slow_hot
-----------------------------------------------

The first cut of the tail-fed LO pair (R_L 200 ohm, R_E 10 ohm, load Nx = 2 and dump
Nx = 7) gave 8.3 dB high-gain gain at tt and 2.8 dB at slow_hot (prototype runs of
the conv fixture). Two causes were found by saving each HBT's collector current.
The dump cascodes conducted in high gain at slow_hot: the load row's base current
(beta near 250 there) dropped 0.13 V across the 7 kohm base resistor, leaving only
70 mV between VB_CAS and VB_DUMP. And the quad's transconductance falls with IREF,
which follows 1/rsil, so gm is 40 % lower at slow_hot while R_L rises only 30 %.
Fix: RDD 1 kohm and RCC 3.33 kohm with a 0.3 mA selector (0.3 V between the rows),
R_L 280 ohm, R_E 8 ohm, load Nx = 3 and dump Nx = 10. High gain is now 9.8 dB at
slow_hot and 13.4 dB at tt (``conv``).

Bias devices over 1.5 V
-----------------------

The first bias block of the new plan put a beta helper with its collector on VCC
(2.2 V collector to emitter at tt) and an uncascoded master (2 VBE, 1.6 to 1.7 V)
into the stack, and its cascode-offset sink saw 2.4 V. The helper's base current
turned negative from avalanche, and the operating point needed gmin stepping.
Fix: the master is cascoded from VB_LO, the helper and the linearity-range follower
take their collectors from a rail of two diodes fed by 2 kohm, and VB_CAS comes
from the resistive ladder again, its top resistor carrying the selector current in
both ranges.

Transient stopped at its first step
-----------------------------------

With the switch that pulls the linearity-range tail line down driven into deep
saturation (17 mV collector to emitter), every transient stopped with "timestep too
small" at the initial time point, on a device next to it. Fix: a diode from a ladder
tap clamps that node near 1 V, so the switch keeps 0.5 V across it.

Ladder collapsed under the selector current
-------------------------------------------

Taking the dump selector's linearity-range current from the ladder's top tap (so
that VB_CAS does not move between ranges) pulled 0.6 mA through the 1.75 kohm top
resistor: VB_CAS fell to 2.1 V and the dump cascodes conducted in high gain. Fix:
the top resistor is 600 ohm and sized with that current included.

IF buffer sink saturated at slow_cold
-------------------------------------

A diode in series with each buffer sink, added to hold its V_CE at fast_cold with
the linearity range's higher IF common mode, left the sink 0.15 V at slow_cold in
high gain. Fix: a 200 ohm resistor in place of the diode. Its drop is I*R of rsil,
0.68 V at every corner, and the sink keeps 0.45 to 1.41 V.

Trim DAC over 1.5 V after the RF bias moved
-------------------------------------------

The new stack raises VB_RF from 1.8 V to 2.4 V at tt, so the DAC's steering pairs
(collectors on the RF bias nodes) reached 1.62 V and its unit sinks 1.53 V at
fast_cold. Fix: the DAC's reference string sits higher (RTOP 12 kohm, RMID
36 kohm, RMID2 28 kohm), and the VHI follower's collector goes to VCC without its
diode, where it keeps about 1.2 V.

Linearity-range DAC scale switch stopped the transients
-------------------------------------------------------

To give the linearity range a wider trim scale, a second tail resistor was switched
onto the DAC's unit-sink emitters by an npn held in saturation from the linearity-range
tail line. With 15 uA of base drive (forced beta near 2) every linearity-range
transient at slow_cold and fast_cold stopped with "timestep too small" at its first
step, on that switch or on the LO pair. With 0.17 uA it ran, but that needs a 2 Mohm
rsil. The switch was removed. The cause of the spread was reduced instead (each load
and dump cascode split into instances whose area draws average) and the DAC's full
scale was raised 1.5 times in both ranges.

Core layout, first DRC and LVS runs
-----------------------------------

- Metal2 spacing (14 errors): a via on a base strip sat at the strip's centre and its
  pad came within 0.155 um of the emitter's Metal2. The cut now sits at the strip's far
  edge with a 0.05 um enclosure.
- KLayout swallows ``SystemExit``, so a row list that no longer matched the netlist
  wrote no GDS and still returned 0. The script raises ``RuntimeError`` instead.
- Shapes off the 5 nm grid after rows were added. Instance offsets, row heights and
  stub positions are snapped to 5 nm.
- rsil longer than 48 um is drawn as serial segments. Each further segment adds two
  heads to the simulated resistance: about +1.8 % on R_B and R_BL and +0.6 % on R_L.

Nyquist rows, three attempts
----------------------------

The two Nyquist rows ask for a least distance of 0.2 between the determinant-ratio
locus and the critical point. Three attempts are recorded here, each on the
transistors at tt.

1. The landed check (the core's HBTs pumped, the reference with only their
   transconductance off, the balun, buffer and bias HBTs active in the embedding):
   distance 0.010 with one to five counter-clockwise turns near 600 GHz. The turns
   belong to the reference, which was not passive (R1), so the figure was unsound.
2. A reference passive by construction (every HBT of the deck a device, each with its
   transconductance off and averaged over the LO period, the rest checked passive),
   on the landed circuit: no turn in either range, and the check agrees with ngspice's
   AC analysis within 0.5 % with the LO off. The least distance is 7.7e-8 (high gain,
   510 GHz) and 5.8e-8 (linearity, 556 GHz). With the LO off a single sideband's
   ratio is already 0.149 near 530 GHz, the product of the five blocks' factors
   (bias 0.59, DAC 0.90, balun 0.81, buffer 0.57, core 0.61), and nine sidebands
   compound it to about 1e-7.
3. The same check on the tail-fed design (``make stab`` at tt and slow_hot, both
   ranges, LO from -6 to +6 dBm): figures in the README.

Above about 400 GHz every frozen HBT still multiplies the determinant by a factor
below one, so the least distance measures the number of devices and sidebands more
than a margin. Shrinking the locus' frequency range or its sidebands to raise the
figure is not done. No encirclement is found, the kicked transients decay at every
corner with 0.1 ps steps after the kick, and the rows stay open in
``signoff/pending`` with these records.

Sharp kick below the numerical floor
------------------------------------

The kick that resolves the check's frequencies (0.3 ps, 0.2 ps edges) first carried
2 mA, 0.6 fC. At fast_cold in the linearity range its peak on the tail node was only
1.5 mV, while the kicked and unkicked runs, whose time steps part after the kick,
kept differing by about 0.1 mV at the LO's harmonics for the rest of the run, neither
growing nor decaying. The residual row read 0.102 against 0.1. Fix: 20 mA for the same
0.3 ps (6 fC), which lifts the response ten times over that floor.

Matched RF input
----------------

The RF pins reach the core through a reactive match at the top level
(``spice/eismixer.spice``, block RF MATCH), outside the drawn core and beside the
stabilising inductors. A series cmim in each line and a centre-tapped shunt
inductor across the core's RF pins step the core's input, about 1.5 kohm in
parallel with 75 fF, down to 100 ohm differential at 12 GHz. An rsil from each
core pin to ground lowers the loaded Q, so that the return loss holds over the
core's spread and the parts' tolerances. The centre tap goes to ground through a
second rsil.

.. list-table::
   :header-rows: 1

   * - Part
     - Instance
     - Value at tt
     - Reason
   * - series cmim, a line
     - ``xcmatchp``, ``xcmatchn``
     - 10.66 x 10.66 um, 172 fF (155 fF at cap_bcs, 189 fF at cap_wcs)
     - steps the padded node down to 50 ohm a half
   * - shunt inductor
     - ``xlmatchp``, ``xlmatchn`` (``ind_q10``, Q = 10 at 12 GHz)
     - 0.63 nH a half, 1.26 nH across the lines, +-5 %
     - tunes out the core's capacitance and leaves the node inductive
   * - padding rsil, a line
     - ``xrpadp``, ``xrpadn``
     - w 0.5 um, l 43 um: 597 ohm (409 ohm at fast_cold, 800 ohm at slow_hot)
     - loaded Q of 2.1 instead of 3.0
   * - centre-tap rsil
     - ``xrtap``
     - w 0.5 um, l 21.5 um: 300 ohm
     - common mode resistive, DC path for the nodes between the cmims
   * - wiring of the match
     - ``match_wires`` in ``spice/wire_loads.spice``
     - 10 fF a core pin
     - cmim bottom plate, run to the core and the inductor's taps (estimate)

The two lumped inductor halves carry no mutual coupling. A drawn centre-tapped
spiral couples its halves, so it must be sized for 1.26 nH between its ends, not
for 0.63 nH a half. The padding carries no DC current, because the core's 1 pF
block CRF sits between the node and the bases.

With the source's common mode left open, two shunt halves to ground would make
the bases' common-mode impedance inductive. The centre-tap rsil and the padding
make it about 305 + j37 ohm a line at 38 GHz, where the review found a negative
real part at the emitter nodes, by hand from the part values (the core and the
source's cmims left out). No stability run was made with an open common mode, because every bench
terminates the RF source in 50 ohm a side.

Spread budget
~~~~~~~~~~~~~

We centred the match on the impedance of the bare core (the core on the pins, no
match) against frequency, taken from ``make rfport-bare`` on the extracted core.
That run puts three tones of -30 dBm at 11.7, 12 and 12.75 GHz on the RF port
with the LO on, and takes each tone's voltage and current phasors over 6.67 ns
(whole periods of every tone and the LO) after 4 ns. At tt in high gain it reads
1537 ohm with 78.1 fF, against 1532 ohm with 78.2 fF from ``conv``, which takes
the same phasors at 12 GHz over four IF periods after 10 ns. ``conv`` now prints
the figures of both ranges (``rin_rf_ohm``, ``cin_rf_ff``, ``rin_rf_lin_ohm``,
``cin_rf_lin_ff``).

.. list-table:: Bare core at 12 GHz, differential R in parallel with C, pins' 10 fF wire loads included (``make rfport-bare``, extracted core)
   :header-rows: 1

   * - Corner
     - High gain, LO 0 dBm
     - C over LO -6 to +6 dBm
     - Linearity, LO 0 dBm
     - C over LO -6 to +6 dBm
   * - tt
     - 1537 ohm, 78.1 fF
     - 78.0 to 78.2 fF
     - 1825 ohm, 76.0 fF
     - 75.7 to 76.5 fF
   * - slow_cold
     - 1337 ohm, 83.9 fF
     - 83.8 to 84.0 fF
     - 1664 ohm, 80.7 fF
     - 80.2 to 81.4 fF
   * - slow_hot
     - 1271 ohm, 82.3 fF
     - 82.1 to 82.5 fF
     - 1587 ohm, 81.0 fF
     - 80.4 to 81.5 fF
   * - fast_cold
     - 1633 ohm, 73.9 fF
     - 73.9 fF
     - 1806 ohm, 71.4 fF
     - 71.3 to 71.8 fF

The table was run with ``benches/rf_port.py`` on the top level before the match went
in. ``--bare`` on the matched top level, which takes the RF MATCH block out again,
gave the same 1537.3 ohm and 78.1 fF at tt in high gain.

The core's capacitance spans 71.3 to 84.0 fF over corner, range and LO drive.
The linearity range lowers it by 2 to 3 fF and raises the resistance by 15 to
25 %. It does not add 40 fF a line, as a hand estimate of the plan assumed. The
LO drive moves the capacitance by 1.2 fF at most. Between 11.7 and 12.75 GHz the
bare return loss moves by under 0.05 dB, so the core is close to a constant R
in parallel with C over the band.

The parts move as follows:

- cap_cmim scales its area capacitance by 0.9 at cap_bcs (fast_cold) and 1.1 at
  cap_wcs (slow corners). The cmim and the core's capacitance move the same way
  with the corner, but their effects partly cancel: a larger cmim leaves the port
  inductive, a larger core capacitance leaves it capacitive.
- ``ind_q10`` has a tolerance of +-5 % (``ind_tol`` in ``spice/ind_q10.spice``),
  the figure for an EM-modelled spiral. ``ind_shift`` = -1 or +1 moves every
  ``ind_q10`` by that many tolerances, and the loss stays at its nominal.
- The padding rsil follows the sheet resistance and 3100 ppm/K: 597 ohm at tt,
  538 ohm at slow_cold, 800 ohm at slow_hot and 409 ohm at fast_cold (DC runs of
  the same geometry, ``make rfbudget``).

``make rfbudget`` (``benches/rf_budget.py``) puts the match's lumped parts, the
pins' and the node's wire loads and the corner values above on the bare core's
measured impedance. On the values of attempt C it gives 18.2, 21.0, 25.2 and
9.8 dB at the four corners in high gain, against 18.6, 20.7, 24.4 and 9.9 dB
simulated for that attempt, so the lumped half-circuit on the measured impedance
is good to about 0.8 dB. It also gives, for each case, the window: how much
differential capacitance may be added to or taken from the core with 10 dB kept
at L - 5 %, nominal and + 5 %.

Without padding the best centring (140 fF, 0.665 nH) reaches only 9.5 dB at the
worst case, so the budget does not close with the Q = 10 inductor alone. The
padding sweep of ``make rfbudget`` (``--sweep``) sets the best cmim and L for
each padding and gives the worst case at 12 GHz over the 24 cases and L at +-5 %:

.. list-table:: Padding sweep (``benches/rf_budget.py --sweep``, lumped match on the bare core's measured impedance)
   :header-rows: 1

   * - Padding at tt
     - Worst return loss
     - cmim, L a half
     - Step-up at tt
   * - none
     - 9.50 dB
     - 140 fF, 0.665 nH
     - 3.32 dB
   * - 1300 ohm
     - 11.04 dB
     - 146 fF, 0.660 nH
     - 2.46 dB
   * - 800 ohm
     - 11.74 dB
     - 162 fF, 0.640 nH
     - 1.91 dB
   * - 600 ohm
     - 12.21 dB
     - 166 fF, 0.640 nH
     - 1.54 dB
   * - 400 ohm
     - 12.99 dB
     - 186 fF, 0.625 nH
     - 0.84 dB
   * - 300 ohm
     - 13.55 dB
     - 212 fF, 0.605 nH
     - 0.22 dB

We took 600 ohm, which keeps 2 dB over the row at the worst case in the lumped
budget and costs 1.9 dB of the 3.4 dB step-up of the unpadded match. The cmim was
rounded to a 10.66 um square (172 fF) and L to 0.63 nH, which give 12.2 dB at the
worst case, nearly the sweep's best.

.. list-table:: Budget of the chosen match at 12 GHz, LO 0 dBm (``make rfbudget``)
   :header-rows: 1

   * - Corner, range
     - Return loss, L nominal
     - L - 5 % / + 5 %
     - Window on the core's C
   * - tt, high gain
     - 24.2 dB
     - 18.9 / 18.8 dB
     - -16.3 to +16.5 fF
   * - tt, linearity
     - 21.1 dB
     - 16.5 / 19.1 dB
     - -13.5 to +17.7 fF
   * - slow_cold, high gain
     - 17.5 dB
     - 22.0 / 13.8 dB
     - -26.3 to +10.4 fF
   * - slow_cold, linearity
     - 17.6 dB
     - 19.1 / 14.3 dB
     - -21.8 to +12.1 fF
   * - slow_hot, high gain
     - 15.8 dB
     - 17.7 / 13.0 dB
     - -22.2 to +9.1 fF
   * - slow_hot, linearity
     - 14.7 dB
     - 15.7 / 12.4 dB
     - -19.0 to +8.2 fF
   * - fast_cold, high gain
     - 18.0 dB
     - 13.4 / 23.3 dB
     - -8.5 to +23.3 fF
   * - fast_cold, linearity
     - 16.4 dB
     - 12.3 / 22.8 dB
     - -6.0 to +25.7 fF

The budget closes: every case keeps 10 dB with L at either end of its tolerance
and the cmim and padding at their corner values, and the core's capacitance may
still fall by 6.0 fF at fast_cold or rise by 8.2 fF at slow_hot. LO drive from -6
to +6 dBm moves no return loss of the budget by more than 0.63 dB (tt, linearity).

Loaded Q, gain and noise
~~~~~~~~~~~~~~~~~~~~~~~~

We give the loaded Q as the shunt inductor's susceptance over the node's whole
conductance (core, inductor loss and padding, doubled for the matched source). It
is 2.06 at tt in high gain, against 2.98 for attempt C. At the matched node the
available power splits between the core (1.30 mS), the inductor's loss
(2.08 mS) and the padding (1.68 mS), so the core takes 26 % of it. A lossless
match would raise the bases' voltage by 7.4 dB over the bare core, the match with
its losses by 1.5 dB (budget), and ``conv`` at tt reads 15.10 dB high-gain gain
against 13.58 dB for the bare design, +1.52 dB.

The noise figure was estimated from the shares of the bare design's output noise
at tt (noise bench, extracted core: 9.47 dB, 37.8 % RF source, 5.2 % R_B, 11.9 %
quad shot noise). The source's noise keeps its share, the padding and the
inductor's loss add 0.63 of it at the node, and the core's own noise is scaled by
the source's noise voltage at the node with and without the match. R_B and the
quad's shot noise act as currents into the node, whose impedance rises from
42 ohm to 91 ohm. Counted as voltage noise they give 9.7 dB, counted as current
noise 11.3 dB (``make rfbudget``). The same estimate gives 8.9 to 12.1 dB for
the unpadded attempt C, because its node impedance is higher. The row asks for at
most 12 dB. The model's own estimate, which takes every band that the LO folds at its
own frequency through the measured input network, reads 6.51 dB at tt and 5.94 dB at
fast_cold with the match, against 8.17 and 7.14 dB before it (``signoff sim`` of the
model bench, extracted core), so the step-up outweighs the padding's noise there and
the hand bounds above err high. The noise bench itself was not run on the match: its frozen-phase
estimate counts every band at 1.5 GHz, where the series cmims and the shunt
inductor keep the source and the padding away from the bases, so it errs low for
this input.

Results on the matched design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every run below is ``signoff sim signoff/eismixer.toml BENCH --corner C`` on the
extracted core with the other blocks as schematics, on commit 42e4907 (``model`` on
9c53458, which has the same circuit), except the two-tone test (``make iip3 CORNER=fast_cold``), which takes the schematic netlists.
The bare column repeats the CI run of commit 982830e (extracted core), and for the
two-tone test ``make iip3`` before the match.

.. list-table:: ``conv`` on the matched design (extracted core)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - ``rl_rf_db``, high gain
     - >= 10 dB (own row ``rl_rf``)
     - 23.94
     - 16.78
     - 15.34
     - 18.91
   * - ``rl_rf_lin_db``, linearity
     - >= 10 dB (own row ``rl_rf_lin``)
     - 21.60
     - 17.16
     - 14.41
     - 17.30
   * - port R, C, high gain
     - printed
     - 99.4 ohm, -16.9 fF
     - 124.4 ohm, -23.2 fF
     - 120.9 ohm, -35.0 fF
     - 95.9 ohm, 30.4 fF
   * - port R, C, linearity
     - printed
     - 92.6 ohm, -20.4 fF
     - 114.3 ohm, -30.5 fF
     - 117.3 ohm, -43.3 fF
     - 90.8 ohm, 35.9 fF
   * - high-gain gain (bare)
     - >= 6 dB
     - 15.10 (13.58)
     - 15.33 (13.97)
     - 11.78 (10.01)
     - 17.53 (16.74)
   * - linearity gain (bare)
     - >= -6 dB
     - 5.48 (3.87)
     - 4.64 (3.13)
     - 2.45 (0.52)
     - 7.05 (6.27)
   * - gain step (bare)
     - 8 to 12 dB
     - 9.62 (9.72)
     - 10.69 (10.84)
     - 9.32 (9.49)
     - 10.48 (10.47)
   * - largest V_CE (bare)
     - <= 1.5 V
     - 1.337 (1.334)
     - 1.382 (1.379)
     - 1.284 (1.282)
     - 1.409 (1.405)

The lumped budget came within 0.9 dB of these return losses (24.2, 17.5, 15.8 and
18.0 dB in high gain, 21.1, 17.6, 14.7 and 16.4 dB in the linearity range). A
negative C means that the port is inductive. The step-up is 1.5 dB at tt, 1.4 dB
at slow_cold, 1.8 dB at slow_hot and 0.8 dB at fast_cold, where the padding rsil is
lowest.

.. list-table:: Other benches on the matched design
   :header-rows: 1

   * - Figure (bench, corner, source)
     - Limit
     - Matched
     - Bare
   * - supply power, high gain / linearity (``power``, tt, extracted core)
     - <= 100 mW
     - 58.1 / 82.9 mW
     - 58.1 / 82.9 mW
   * - start-up, IF return loss (``power``, tt, extracted core)
     - <= 1000 ns, >= 10 dB
     - 0 ns, 24.86 dB
     - 0 ns, 24.9 dB
   * - kicked transient residual, high gain / linearity (``kick``, fast_cold, extracted core)
     - <= 0.1
     - 0.00015 / 0.0165
     - 0.0001 / 0.0207
   * - stability margin, high gain / linearity (``stab``, fast_cold, extracted core)
     - >= 0.2 (own rows)
     - 0.359 / 0.352 (74 MHz), no clockwise turn
     - 0.359 / 0.352, no turn
   * - whole-ratio Nyquist distance, high gain / linearity (``stab``, fast_cold)
     - >= 0.2 (out of reach, pending)
     - 2.0e-10 / 6.0e-11
     - 2.0e-10 / 6.1e-11
   * - RF pairs' transconductance difference (``pairs``, tt, extracted core)
     - <= 2 %
     - 0 %
     - 0 %
   * - IIP3, linearity range, model fitted to a compression run (``model``, tt / fast_cold, extracted core)
     - >= -5 dBm
     - -2.58 / -2.15 dBm
     - -1.45 / -1.54 dBm
   * - model gain against the transistors, worse range (``model``, tt / fast_cold)
     - <= 1 dB
     - 0.17 / 0.03 dB
     - 0.15 / 0.17 dB
   * - IIP3, linearity range, at -25 / -20 / -15 dBm a tone (two tones, fast_cold, schematic)
     - >= -5 dBm (row on the model)
     - -3.27 / -1.21 / -1.13 dBm
     - -3.21 / -1.26 / -0.60 dBm

The stability check names the same weakest loops as before the match: the bias
block's beta helper QH in high gain (return difference 0.41) and the LO pair at
74 MHz in the linearity range. The stab run took 11 min 16 s of CPU time. IIP3 at
-25 dBm a tone, the level judged, is 0.06 dB under the bare design's, against
0.88 dB under it for the unpadded attempt C.

``make rfport`` (``benches/rf_port.py``, extracted core, commit 42e4907) gives the
return loss over the band, over LO drive and with every ``ind_q10`` moved by its
tolerance (``ind_shift``), at each corner in both ranges. At 12 GHz it agrees with
``conv`` within 0.1 dB.

=========  =========  ======  =======  ========  ======  =========
Corner     Range      LO      L        11.7 GHz  12 GHz  12.75 GHz
=========  =========  ======  =======  ========  ======  =========
tt         high gain  -6 dBm  nominal  21.99     23.94   12.65
tt         high gain  +0 dBm  nominal  21.86     23.94   12.67
tt         high gain  +6 dBm  nominal  21.66     23.89   12.70
tt         high gain  +0 dBm  -5 %     15.54     20.77   16.47
tt         high gain  +0 dBm  +5 %     24.35     17.67   10.22
tt         linearity  -6 dBm  nominal  19.20     21.74   12.76
tt         linearity  +0 dBm  nominal  18.72     21.53   12.92
tt         linearity  +6 dBm  nominal  18.34     21.25   13.01
tt         linearity  +0 dBm  -5 %     13.99     17.89   16.54
tt         linearity  +0 dBm  +5 %     22.25     17.90   10.41
slow_cold  high gain  -6 dBm  nominal  22.31     16.82   10.26
slow_cold  high gain  +0 dBm  nominal  22.38     16.88   10.29
slow_cold  high gain  +6 dBm  nominal  22.40     16.92   10.31
slow_cold  high gain  +0 dBm  -5 %     23.08     22.64   12.72
slow_cold  high gain  +0 dBm  +5 %     16.64     13.18   8.59
slow_cold  linearity  -6 dBm  nominal  20.68     16.89   10.42
slow_cold  linearity  +0 dBm  nominal  20.68     17.17   10.59
slow_cold  linearity  +6 dBm  nominal  20.47     17.29   10.69
slow_cold  linearity  +0 dBm  -5 %     18.53     20.23   13.08
slow_cold  linearity  +0 dBm  +5 %     17.10     13.66   8.81
slow_hot   high gain  -6 dBm  nominal  18.51     15.35   9.80
slow_hot   high gain  +0 dBm  nominal  18.46     15.36   9.82
slow_hot   high gain  +6 dBm  nominal  18.36     15.35   9.83
slow_hot   high gain  +0 dBm  -5 %     18.42     18.55   12.06
slow_hot   high gain  +0 dBm  +5 %     15.15     12.37   8.19
slow_hot   linearity  -6 dBm  nominal  16.58     14.29   9.34
slow_hot   linearity  +0 dBm  nominal  16.56     14.40   9.44
slow_hot   linearity  +6 dBm  nominal  16.41     14.43   9.51
slow_hot   linearity  +0 dBm  -5 %     16.09     16.47   11.51
slow_hot   linearity  +0 dBm  +5 %     14.31     11.88   7.89
fast_cold  high gain  -6 dBm  nominal  14.14     18.88   18.82
fast_cold  high gain  +0 dBm  nominal  14.11     18.83   18.90
fast_cold  high gain  +6 dBm  nominal  14.12     18.84   18.86
fast_cold  high gain  +0 dBm  -5 %     10.93     13.95   27.83
fast_cold  high gain  +0 dBm  +5 %     18.62     24.37   14.22
fast_cold  linearity  -6 dBm  nominal  13.21     17.53   21.55
fast_cold  linearity  +0 dBm  nominal  13.02     17.24   22.17
fast_cold  linearity  +6 dBm  nominal  12.97     17.16   22.34
fast_cold  linearity  +0 dBm  -5 %     10.14     12.83   31.34
fast_cold  linearity  +0 dBm  +5 %     17.22     24.69   15.76
=========  =========  ======  =======  ========  ======  =========

At 12 GHz every case keeps 10 dB. The least is 11.88 dB (slow_hot, linearity range,
L + 5 %), against 12.4 dB in the lumped budget, and LO drive from -6 to +6 dBm moves
no case by more than 0.5 dB. At 11.7 GHz the least is 10.14 dB (fast_cold,
linearity range, L - 5 %). At 12.75 GHz the slow corners fall under 10 dB: 9.34 to
9.83 dB at slow_hot with L nominal, and with L + 5 % from 8.59 dB (slow_cold, high
gain) down to 7.89 dB (slow_hot, linearity range). The slow corners' larger cmim and core capacitance tune the port
below 12 GHz (the port is inductive there at 12 GHz), so the upper band edge loses
first. The own rows judge 12 GHz only, and the band edges are recorded here without
a limit. The 40 runs took 38 min of CPU time on 2 jobs, so ``make rfport`` stays
out of CI.

Not run on the matched design: ``conv`` on the schematic, ``noise`` (see above),
``trim``, ``mode``, ``model`` at slow_cold and slow_hot, ``stab``, ``kick``,
``power`` and ``pairs`` at the other corners, ``make stab`` over LO drive,
the crossings, and a stability run with the RF source's common mode left open. The
match changes the RF port at 10.5 GHz, so the LO leakage after trim is not known for
it until the trim bench runs.

Model bench stopped on the matched input
----------------------------------------

The first ``model`` run on the matched design (fast_cold) stopped after its fit and
gave no IIP3 and no gain agreement, both rows of the specification. Its report
prints, beside its own noise estimate, the figure with every band held at the IF,
and that figure asks for the source's output noise to be at least that of its
signal band. The series cmims pass 12 GHz and block 1.5 GHz (source to bases 0.009
at the IF against 0.78 at 12 GHz), so held at the IF the source puts far less noise
at the output than its own signal band, and the SSB figure does not exist. Fix: the
model's noise budget says whether it is defined, and the bench prints the held
figures as not defined for a band-pass input instead of stopping. The rerun gave
-2.15 dBm IIP3 and 0.03 dB gain error at fast_cold.

RF input match, three attempts
------------------------------

The RF input was voltage-driven when these attempts were made. Each pin reaches two quad bases (Nx = 8) through
the 1 pF block CRF, and R_B of 2 kohm ties each base to VB_RF, so nothing in the
core looks like 50 ohm a side. ``conv`` takes the differential input impedance at
12 GHz from the same voltage and current phasors as ``rl_rf_db`` and prints it as a
resistance in parallel with a capacitance (``rin_rf_ohm``, ``cin_rf_ff``). The input
is mostly capacitive, 160 to 180 ohm of reactance across 1.3 to 1.6 kohm, so the
reflection stays near 0.9 at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``rin_rf_ohm``
     - ``cin_rf_ff``
     - ``rl_rf_db``
   * - tt
     - 1521
     - 78.3
     - 0.85
   * - slow_cold
     - 1324
     - 84.2
     - 0.94
   * - slow_hot
     - 1254
     - 82.7
     - 1.00
   * - fast_cold
     - 1635
     - 74.0
     - 0.81

These come from ``signoff sim signoff/eismixer.toml conv --corner X`` with the
extracted core, high-gain range, LO on at 0 dBm and RF at -30 dBm.

Three matches were tried, each as a patch in ``doc/rf_match/`` that
``make rfmatch ATTEMPT=NAME`` applies to a copy under ``build/rf_match/``. All
three change only the hand-written top level, so the drawn core stays as it is and
``conv``, ``noise``, ``power`` and ``kick`` run with the extracted core. The
two-tone test (``benches/iip3.py``, as ``make iip3``) takes the schematic netlists.
The baseline figures come from the unchanged design. Its ``conv`` figures are those
of the impedance table above, ``noise`` and ``power`` come from
``make rfmatch ATTEMPT=baseline``, and the two-tone figures from ``make iip3``.

- A, resistive termination: a 100 ohm differential rsil across the pins. It
  nearly halves the drive at the bases, so the high-gain gain falls by 5.0 dB at
  tt and 3.8 dB at slow_hot, and the noise figure rises past 12 dB. The return
  loss drops under 10 dB at slow_hot, where rsil is high. It breaks the noise
  figure row and leaves only 0.15 dB on the 6 dB gain row at slow_hot.
- B, common-base input: one npn13G2 (Nx = 2) a side, its emitter behind a 2 pF
  block and 37 ohm of rsil so that 1/gm plus the resistor make the 50 ohm
  half-port, a 400 ohm collector load into the core's RF pin, and the base at
  0.65 VCC from a divider bypassed by a cmim. The stage runs 1.9 mA a side at tt
  and 1.2 mA at slow_hot (operating point of the schematic). Its collector load in
  parallel with about 160 fF of core input a side gives the bases less voltage than
  the open source did, and the smaller current at slow_hot lifts its input to
  193 ohm. It breaks the 6 dB gain row at slow_hot (5.9 dB), and it adds 13 mW,
  which leaves the linearity range at 96 mW.
- C, reactive match: a lumped Q = 10 inductor (``ind_q10``, Q set at 12 GHz) of
  1.37 nH across the core's input, as two 0.685 nH halves to ground, tuned past the
  input capacitance, and a 118 fF series cmim in each line. It steps the 1.5 kohm
  input down to 100 ohm, so the bases see about 3.4 dB more voltage than with the
  voltage-driven input, even after the inductor's loss. In the linearity range at
  fast_cold the IF tone rises by only 1.2 dB over the baseline's, so IIP3 falls by
  0.9 dB, to -4.1 dBm (two tones, schematic). C keeps every binding row that was
  run, at the four corners for ``conv``. Its return loss is 9.9 dB at fast_cold,
  where the input capacitance and the cmim are both at their low end, so the
  tuning is not centred.

A first version of C put one 1.37 nH inductor across the input. The nodes between
the cmims then had no DC path, and the fast_cold operating point of the two-tone
run failed (timestep too small). Its ``conv`` figures at tt and slow_hot were the
same as those of the split inductor.

.. list-table::
   :header-rows: 1

   * - Figure (run, source)
     - Baseline
     - A
     - B
     - C
   * - ``rl_rf_db``, dB (``conv``, extracted core), tt / slow_hot
     - 0.85 / 1.00
     - 11.02 / 9.39
     - 15.14 / 9.81
     - 18.64 / 24.35
   * - ``rl_rf_db``, dB (``conv``, extracted core), slow_cold / fast_cold
     - 0.94 / 0.81
     - not run
     - not run
     - 20.69 / 9.87
   * - high-gain gain, dB (``conv``, extracted core), tt / slow_hot
     - 13.54 / 9.98
     - 8.58 / 6.15
     - 11.59 / 5.91
     - 16.93 / 13.28
   * - high-gain gain, dB (``conv``, extracted core), slow_cold / fast_cold
     - 13.98 / 16.66
     - not run
     - not run
     - 17.36 / 19.62
   * - gain step, dB (``conv``, extracted core), tt / slow_hot
     - 9.71 / 9.52
     - 9.79 / 9.59
     - 9.61 / 9.51
     - 9.52 / 9.16
   * - gain step, dB (``conv``, extracted core), slow_cold / fast_cold
     - 10.75 / 10.38
     - not run
     - not run
     - 10.40 / 10.45
   * - SSB noise figure, dB, tt (``noise``, extracted core, estimate from ``.noise``, every
       band at the IF)
     - 9.51
     - 13.54
     - 21.89
     - 4.22
   * - SSB noise figure, dB, tt (``noise`` on commit f3484ed, extracted core, estimate from
       ``.noise``, each band at its own frequency)
     - 8.49
     - not run
     - not run
     - 6.47
   * - linearity-range IIP3, dBm, fast_cold, at -25 / -20 / -15 dBm a tone
       (two tones, schematic)
     - -3.21 / -1.26 / -0.60
     - 2.60 / 3.19 / 4.45
     - -4.30 / -2.09 / -3.35
     - -4.09 / -1.81 / -3.01
   * - supply power, mW, tt, high gain / linearity (``power``, extracted core)
     - 57.0 / 82.9
     - 57.0 / 82.9
     - 70.1 / 96.0
     - 57.0 / 82.9
   * - largest V_CE, V (``conv``, extracted core), tt / slow_hot
     - 1.350 / 1.309
     - 1.346 / 1.306
     - 1.348 / 1.312
     - 1.354 / 1.313
   * - largest V_CE, V (``conv``, extracted core), slow_cold / fast_cold
     - 1.382 / 1.414
     - not run
     - not run
     - 1.389 / 1.419
   * - binding row broken
     - none
     - noise figure
     - high-gain gain at slow_hot
     - none of those run

IIP3 is given at three levels, and the lowest level is the one judged, because it
is furthest from compression. The row itself asks for the model's IIP3 at the worst
corner, and the model is not built, so these two-tone runs stand in for it.

The first noise row is the frozen figure, an estimate from ``.noise`` at eight frozen
LO phases that counts noise at 1.5 GHz only, where the input networks of B and C differ
most from a 50 ohm source. The series cmims and the shunt inductor of C keep the source
and the inductor's loss away from the bases at 1.5 GHz, so its 4.2 dB is optimistic.
B's collector load sits on the bases at 1.5 GHz, so its 21.9 dB is pessimistic. A
hand estimate at 12 GHz (the source, the inductor's loss or the stage's shot and
load noise, and the core's own share scaled from the baseline by the measured gain)
gives about 7 dB for C and about 12 dB for B. The second noise row takes each band at
its own frequency (``doc/model.rst``, "The noise bench's two estimates"). It gives
6.47 dB for C, of which the source is 26 % of the noise factor and the inductors' loss
19 %. The hand estimate stands higher because it referred the core's frozen-phase
noise to the source through the pumped gain, which the frozen phases exceed (see
"Banded noise estimate, first forms" below). B was not run again.

Two further runs were made on C. The kicked transient at tt decays (``kick``,
extracted core), with residuals of 0.00077 in high gain and 0.00027 in the
linearity range. The two-tone test at slow_hot gives 1.37, -2.52 and -5.38 dBm at
-25, -20 and -15 dBm a tone, against 2.55, 3.59 and -1.34 dBm for the baseline
(schematic). At -15 dBm a tone C is already compressing there, so that level says
little about the intercept, but C has less room than the baseline at slow_hot.

Not run on any attempt: the stability check (``stab``), the trim bench, the
crossings, ``noise`` at corners other than tt, and ``conv`` on A and B at slow_cold
and fast_cold. C changes the RF port's impedance at 10.5 GHz, so the LO leakage
after trim is not known for it.

C is not taken into the design on this branch. It adds a matching inductor outside
the five blocks, which the architecture has only for the stabilising inductors, so
it needs the review that a change of architecture gets. Its fast_cold return loss
also needs the tuning centred. ``rl_rf`` stays open in ``signoff/pending``.

C was not taken in this release either, for three reasons. Its return loss at
fast_cold (9.87 dB) misses the ``rl_rf`` row that it is meant to meet, so the
tuning must be centred first. The noise row now takes the larger of the frozen
figure and the banded one, which reads 6.47 dB on C at tt, under the 12 dB limit.
The stability check and the trim were not run on it. With these open and the change of
architecture still to be reviewed, ``rl_rf`` stays open in ``signoff/pending``;
its best figure is C's 9.87 dB at the worst corner, and the design keeps the
voltage-driven input (0.81 dB at fast_cold).

The match that was taken after these attempts (Matched RF input, above) answers the
first reason with a spread budget, a padded node and a centre-tapped inductor, and
was put through the stability check at fast_cold. The noise estimate and the trim
are still open for it, as that section says.

Translator overshoot on a trim-code step
----------------------------------------

The range-change bench (``mode``) writes the linearity range's trim word mid-run,
so the DAC's bits change while the mixer runs. The first run at tt read a V_CE of
1.62 V on the translators of the two bits that fell from 1 to 0. The translator's
emitter (behind 26 kohm) reaches its low level in about 2 ns, while its collector
(29.2 kohm into the steering pair's base) takes about 3 ns to fall, so for a few
ns the device holds VHI above a low emitter. The trim bench never sees this,
because each of its codes starts from its own operating point. Fix: a cascode
(QTC, base at VREF) over each translator, which holds the translator's V_CE
under 1 V whatever the order in which its nodes settle. The same run then read
1.41 V at most, on the IF buffer.

Register output event in the transient
--------------------------------------

With the register's output delay at 50 ps, the extracted-core run at tt stopped at
11.06 ns with "timestep too small" on the linearity-range tail switch (QTU), at
the instant the register's output event reached the analog side. The schematic
run had passed the same instant. Slower output edges (200 ps) and a smaller gmin
did not help, and 20 ps or 100 ps delays passed. The bench now gives the register
a 300 ps clock-to-output delay, which lies between the routed register's fast and
slow figures (0.29 and 0.95 ns).

Overload on the way back to high gain
-------------------------------------

The review of the tail-fed LO stage (F8) expected a short overload of R_L when the
linearity range is left, because the tail line fell no faster than the dump line.
The range-change bench measured it at fast_cold: two to three ns after the clock
edge the IF nodes fell 0.8 V, and the IF buffer's follower reached a V_CE of
1.566 V and the dump cascodes 1.508 V. The tail line's control node (ux) fell at
only 0.23 V/ns, because QTU's small current discharged 0.3 pF, and the follower's
output then fell through 8 kohm into 0.3 pF and QT2's base. Fix: CUX and CX
0.1 pF, RF3 4 kohm. The same bench then read 1.489 V at fast_cold and 1.352 V at
tt, and the static figures did not move (``conv`` at fast_cold: 16.69 dB and
6.27 dB, V_CE 1.413 V).

Model block run at tt
---------------------

On the extracted core at tt, the model bench's block run of the linearity range
(LO off, current sinks on the pairs' joined emitters, a DC sweep of their current
and AC runs at 13 currents) failed to converge. The operating point from scratch
failed at two of the 13 currents (5 % and 60 % of the nominal pair current) with
"timestep too small" named on the LO balun's transistor and NaN in the node
voltages, and a failed point of the DC sweep left NaN behind for the AC runs after
it. A single operating point at 5 % also failed with self-heating switched off
in a copy of the kit's HBT cards, so that point is hard for reasons other than
temperature. Gmin, rshunt, iteration limits, gmin and source stepping
counts, noopiter, optran settings, a looser reltol, a nodeset from the converged
neighbouring state and a sweep from the nominal point did not help.

Cause, as far as the runs show, is twofold. ngspice clears a NaN in a
self-heating temperature only the first time in a process (it prints "The
temperature limiting function received NaN" once) and lets later ones through,
so in one long run a NaN met during a later analysis is not recovered, and a
failed DC point poisoned the AC operating points after it. The same deck failed
differently from one run to the next at these points. Second, the operating
point from scratch is marginal at the lowest pair currents, where a sink feeds
nearly all of the LO transistor's collector current and nothing bounds the tail
in Newton's first iterations.

Fix, in three parts:

* Each analysis of the block run is an ngspice run of its own (operating point,
  the two DC sweeps, each AC state, the IF AC).
* Each tail is clamped by two bench diodes (is 1e-14 A) to 0.2 V and 2.6 V. At
  every solution the tails sit between 0.61 V (slow_hot, linearity range, four
  times the pair current) and 1.76 V (fast_cold), so both clamps are
  reverse-biased and carry about 1e-14 A. The bench fails if any DC point comes
  within 0.1 V of a clamp.
* The DC sweep steps by 0.025 of the pair current, so that every AC state is a
  point of the sweep. An AC run whose operating point fails is run again from
  nodesets at every circuit node taken from that point. Without the nodesets the
  state at 5 % failed at slow_hot in a run of its own. With nodesets at every
  state ngspice took dynamic gmin stepping each time, and the bench used about
  150 s more CPU a corner, so they are kept for the retry only.

A first try, a smooth window on the sink's current (one between 0.6 V and 2.6 V)
instead of clamps, converged at tt but failed at the other three corners, and its
lower edge sat where the tail stands at slow_hot, so it was dropped. With the
three parts the model bench ran at all four corners (``signoff sim
signoff/eismixer.toml model --corner CORNER``, extracted core); at tt the gain
error is 0.155 dB and the IIP3 -1.46 dBm (model). The extra runs cost about
30 s of CPU a corner.

Range-change settling
---------------------

The ``mode`` bench read 5.08 ns at tt and 5.75 ns at slow_hot against the 5 ns of
the ``range_change_settle`` row, both on entering the linearity range. We had put the
last dB down to self-heating. The bench's own waveforms at slow_hot (extracted core,
every line averaged over one IF period) point to the bias lines instead.

- The load share of each quad current follows VB_DUMP - VB_CAS exponentially, about
  0.1 dB per mV near the linearity-range level. On entering the range VB_DUMP rises
  0.25 V through RDD (1 kohm) and the ladder's top into the core's 1.4 pF on the
  dump bases, with a time constant near 3 ns at slow_hot. 5.3 ns after the edge
  the difference was still 19 mV short of its final value.
- VB_CAS moves by about 15 mV between ranges through RCC (3.3 kohm) into its own
  1.4 pF, about 8 ns, so the difference overshoots and comes back over tens of ns.
- The linearity-range tail came on late, because ux rises through RU (30 kohm) into
  CUX and the devices at about 0.2 V/ns. The tail current reached 95 % of its final
  value 5.2 ns after the edge.
- Self-heating moved little over that time. From 5.3 to 8 ns after the edge the tail
  current rose 0.7 % and the dump row warmed 0.45 K against the load row, worth about
  0.8 mV against the 21 mV by which VB_DUMP - VB_CAS moved.

The bench takes its final level from the last two IF periods before the next write,
7.3 to 8 ns after the edge. At slow_hot the gain was still falling by 0.5 dB/ns
there. A copy of the bench's deck with the return write moved from 19 ns to 51 ns
(run by hand at slow_hot, extracted core) settles at 0.43 dB against the 0.67 dB of
the bench's window, and against that level the IF came within 1 dB after 6.0 ns.
The bench itself was not changed.

Two attempts were made, each on the bias block alone. The table gives the figures
of ``signoff sim signoff/eismixer.toml BENCH --corner X`` with the extracted core.
The baseline is the CI run on befc5f8, and a ``mode`` run of our own at slow_hot gave
the same 5.75 ns.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Baseline
     - 1: faster dump line
     - 2: faster dump and tail lines
   * - settle time, ns (``mode``), tt / slow_hot
     - 5.08 / 5.75
     - 3.67 / 4.75
     - 3.67 / 4.67
   * - settle time, ns (``mode``), slow_cold / fast_cold
     - 5.00 / 3.75
     - not run / 2.50
     - 3.33 / 2.42
   * - largest V_CE in the range change, V (``mode``), fast_cold
     - 1.490
     - 1.513
     - 1.490
   * - high-gain gain / gain step, dB (``conv``), slow_hot
     - 9.98 / 9.52
     - 10.02 / 9.51
     - 10.01 / 9.49
   * - high-gain gain / gain step, dB (``conv``), fast_cold
     - 16.66 / 10.38
     - 16.70 / 10.43
     - 16.74 / 10.47
   * - supply power, mW (``power``), tt, high gain / linearity
     - 57.0 / 82.9
     - 58.1 / 82.9
     - 58.1 / 82.9
   * - result
     -
     - reverted
     - kept

1. The dump selector runs 0.6 mA instead of 0.3 mA (QST, QSC, QDA and QDB at
   Nx = 6, RST and RSC halved) and RDD and RCC are halved, so VB_DUMP keeps its
   0.3 V step in high gain and the two rows keep the ratio of their base-current
   drops. R1 is 408 ohm so that tapcas stays where it was. The settling time fell
   to 4.75 ns at slow_hot, but on the way back to high gain at fast_cold the dump
   cascodes were off 1 ns after the edge while the tail still carried 12 of its
   14.5 mA. R_L took that current and the IF buffer's follower reached 1.513 V
   against the 1.5 V of the
   ``range_change_vce`` row (the case of "Overload on the way back to high gain").
2. As 1, with CUX and CX removed, so that the tail line falls as fast as the dump
   line. Its figures at the four corners:

   - ``mode``: settling time 3.67, 3.33, 4.67 and 2.42 ns, largest V_CE 1.359,
     1.376, 1.291 and 1.490 V.
   - ``conv``: high-gain gain 13.58, 13.97, 10.01 and 16.74 dB, gain step 9.72,
     10.84, 9.49 and 10.47 dB, linearity-range gain 3.87, 3.13, 0.52 and 6.27 dB,
     largest V_CE 1.334, 1.379, 1.282 and 1.405 V.
   - ``power`` at tt: 58.1 mW in high gain and 82.9 mW in the linearity range,
     start-up 0 ns, IF return loss 24.9 dB.
   - ``kick`` at tt: residuals 0.00024 in high gain and 0.00041 in the linearity range.

   The tail now comes on at about the same time as the dump cascodes at fast_cold,
   and the largest V_CE (1.490 V, the IF buffer's follower) moved to the entry into
   the linearity range, 1.1 ns after the edge. The way back reaches 1.479 V. The
   margin to the row is 10 mV, as before. The long copy of the deck at slow_hot
   settles at 0.52 dB, as ``conv`` does, and is within 1 dB of it after 4.33 ns.
   The bench's window ends in an undershoot (0.12 dB) that recovers with VB_CAS,
   so its final level is still not a settled one. Here that makes the bench's
   figure 0.33 ns longer than the settled one.

Attempt 2 is kept. Not run on it: the stability check (``stab``) and the trim bench,
``noise``, ``power`` and ``kick`` at corners other than tt, the model bench, the
``pairs`` bench, the core configuration (``signoff/mixer_core.toml``), the crossings,
the trim spread and the LO-drive sweep.

Encirclement at slow_hot
------------------------

The sign-off run after the range-change fix printed, in the stability check's log
at slow_hot in high gain, four turns of the locus about the critical point, with a
least distance of 6.8e-8 at 392 GHz and 0.002 below 200 GHz. The other three
corners and the linearity range at every corner made no turn. The same count came
from the design before the range-change fix and from a copy with CX put back.

Cause: the turns were aliased. The old sweep refined a step only when the wrapped
angle between two neighbours exceeded pi/8, but det(Y)/det(Y0) is a product of about
850 characteristic values, and its phase can step by more than a whole turn between
two grid points while each factor moves a little. Between 44 and 56 GHz the phase
climbs at up to 180 rad per e-fold of frequency (the sweep had 40 points a decade,
0.058 in ln f). On the pickled network of that corner (extracted core, high gain),
the phase rose by 6.40 rad from 47.3 to 50.1 GHz and again by 6.39 rad from 50.1 to
53.1 GHz, where the old sweep saw wrapped steps of 0.13 and 0.11 rad. It lost two
whole turns, and the mirrored negative-frequency half lost two more.

Fix: the count now follows the phase rate (``eismixer/stability.py``, ``nyquist``).
Each frequency carries d arg / df from a small forward step, and a step is accepted
only when the rate at either end moves the phase by at most pi/4 over it and the
wrapped step agrees with the trapezoid of the two rates within pi/8. The contour is
closed at both ends from the rates (a 1/f approach above the top, a linear one from
f = 0), and the embedding is now swept from 1 Hz so that the low end is read rather
than interpolated. On the same network the count is 0, with 2,809 frequencies. The
sign-off corner reruns (``signoff sim signoff/eismixer.toml stab --corner slow_hot``,
extracted core) count no turn in either range, with margins of 0.421 (high gain,
1.21 GHz) and 0.448 (linearity, 1.10 GHz).

A parametric-tank test had been written against the old sweep and expected two turns
above threshold. A closed polygon over 50,000 frequencies counts four, and so does the
new sweep, so the test now checks against that polygon (``test_parametric_oscillation_threshold``).

Nyquist figure measured the size of the model
---------------------------------------------

The whole ratio's least distance from the origin is the product of about 850
characteristic values, each between 0.85 and 1 in modulus above 200 GHz. It reads 1e-7
to 1e-10 for any design of this size, and 20 isolated stable copies of a loop lower it
further without touching that loop (``test_margin_does_not_compound_over_isolated_copies``).
The two locked Nyquist rows stay open with their records. Fix: the project's own rows
``stab_margin_hg`` and ``stab_margin_lin`` read the least modulus of the
characteristic values of Y0^-1 Y over frequency, negative when the ratio turns (see
the design review, S1 and S9 to S11).

Margin refinement stalled on V-shaped dips
------------------------------------------

The first margin search bisected each local minimum until a round lowered it by less
than the tolerance. On the pumped tank a characteristic value runs past the origin at
5 GHz, and the least modulus has a V-shaped dip there. A grid point at 4.98 GHz read
0.156, both bisection points lay on the dip's far side and read more, and the search
stopped at 0.156 where the dip's tip is 0.0525 (0.95 of threshold). Two more causes
were found on the same tank. Where two characteristic values meet, their moduli have
an infinite slope, so a Lipschitz bound taken from the steepest slope in a window
never settles. Above threshold the grid stepped over the whole tank.

Fix: a step whose chord between the least values passes nearer the origin than both
ends is split at the chord's nearest point. About each local minimum, the bound is
taken from each step's own and its neighbours' slopes and stops at a resolution of
1e-4 in ln f. The margin is also sampled at the frequencies where the whole ratio's
phase turns fastest on its local scale, which finds the tank above threshold.

LO transient of the stability check at a coarser settling step
--------------------------------------------------------------

The check's LO-only transient takes about 60 s of CPU time a run, a quarter of the
bench, because its internal step is held to a quarter of the output step over the whole
10 ns of settling. We tried settling at a 64th of the LO period and holding the fine
step over the two sampled periods only, with a free-standing pulse train whose edges
are breakpoints. On the mixer at slow_hot this ran three times faster and stayed within
0.4 mV of the fine run. It failed twice: a breakpoint at the stop time left ngspice a
step of 1e-24 s in the linearity range at slow_hot, and on the common-base test cell
the two sampled periods then differed by 3.8 % of the swing, over the check's 2 %,
because every step between breakpoints restarts the integration at first order. The
fine step over the whole run was kept.

Fine-step kick at slow_hot
--------------------------

``make kick-fine`` runs the kick bench's fixture at slow_hot in high gain with the LO at
0 dBm, on the capacitance-extracted core (``signoff extract``, 630 fF of wiring) with
the other four blocks as schematics, or on the schematic core (``KICK_CORE=schematic``).
Two pairs of runs are made, each a quiet run and a kicked run that are identical up to
the kick at 7 ns. One pair puts 20 mA for 0.3 ps into tail1 and col3, as the kick bench
does. The other puts 1 mA for 0.3 ps into IREF, the base of the beta helper QH, which
the stability check names as its weakest loop. A 10 THz sine on 1 pF makes the
truncation-error control keep every step under 10 fs (8.2 fs at most) for 1.2 ns after
the kick, and the runs go on at 0.5 ps to 10 ns. The kicked-minus-quiet difference is
band-passed by FFT with Gaussian edges into 1 to 100 GHz and 200 to 1000 GHz, and its
envelope's peak is taken in each 0.1 ns window, and for the low band in 1 ns windows
to 8 ns.

Three L-C tanks at 30, 500 and 1000 GHz, set to grow at 2/ns, read 2.00, 2.00 and
1.97/ns under the same step control, and the bench stops if one misses. A pulse train
with an edge every 10 fs, tried first, made the 1 THz tank decay at 1.1/ns, because
ngspice restarts at first order after each breakpoint. Under the kick bench's own steps
the 500 GHz and 1 THz tanks were gone within 0.3 ns, so the sign-off kick row cannot
show a growing mode above a few hundred GHz.

On the extracted core, both pairs decay:

- From the second to the last 0.1 ns window the low band falls by 28 to 39 dB at the
  core nodes and the IF outputs after the emitter kick, and by 5.5 to 9.5 dB after the
  IREF kick.
- In 1 ns windows every node falls without a rise, at 0.8 to 1.7/ns, by 42 to 86 dB
  over 8 ns. The slow part lies near 1 to 1.5 GHz, where the stability check puts its
  least margin (0.42 at 1.21 GHz).
- The high band falls by more than 100 dB within the first 0.1 ns. What is left rises
  and falls at 96 to 162 dB under the kick, at the floor of the two runs' difference.

The schematic core gives the same picture. The first version of the bench counted any
rise from one window to the next and read "grows" on both cores because of that floor.
Fix: a rise counts only in windows above 1e-4 of the kick's own difference in its first
window, and both cores read "decays" (``--reuse`` on the same runs). Each run takes
about 14 min of CPU time, 56 min for the four. Not run: the linearity range, the other
corners and LO drives, and a second kick size.

Frozen-phase noise figure blind to a band-pass input
----------------------------------------------------

The noise bench took every band that the LO folds to the IF at 1.5 GHz, because
``.noise`` of a frozen phase runs at one frequency and the circuit there has no LO.
That is close for an input that passes the IF and the RF alike. Reactive match C
passes 0.008 of the source voltage to the quad's bases at 1.5 GHz and 1.1 at 12 GHz,
so the bench saw 0.01 % of the source's noise and read 4.18 dB, while a hand estimate
gave about 7 dB.

Fix: at each frozen phase the bench also runs ``.noise`` to the quad's bases and an AC
sweep on a 1.5 GHz grid to 43.5 GHz, and folds every source ahead of the quad band by
band through the frozen phases' harmonics (``nf_ssb_banded_db``, ``doc/model.rst``).
The row reads the larger of that and the old figure, now ``nf_ssb_frozen_db``. C reads
6.47 dB, and the present design 9.475 dB (frozen, the larger) and 8.494 dB (banded) on
the extracted core at tt (``signoff sim`` of ``noise`` on commit f3484ed).

Banded noise estimate, first forms
----------------------------------

Three forms were tried before the one in ``doc/model.rst``, all on the noise runs of
the present design at tt and of match C. The figures come from the functions of
``eismixer/noise.py`` run on the same raw files.

- Every source folded through the bases. The quad's own resistances put a small
  voltage on the bases through the base divider, tied to their direct path to the
  output. Folded as a separate source it counted twice, and C's resonant base
  impedance at 12 GHz made it about 6 % of C's output noise (0.6 % on the present
  design). Fix: a source is folded only when its noise at the bases carries at least
  half of its output at the IF.
  The sources split cleanly at that line (1.000 against 0.002 or less, the quad's base
  shot noise at 0.78 to 0.87).
- Everything over the frozen phases' own 12 GHz band. This read 7.87 dB on the
  extracted core and 7.22 dB on the schematic against the model's 8.17 and 8.35 dB,
  and 5.93 dB on C. The frozen phases' conversion exceeds the transient's gain by
  0.95 dB on the extracted core and 2.1 dB on the schematic, and the quad's own noise
  and the noise after the quad do not grow with it, so the larger signal band made
  them look small.
- Everything over the transient's gain. This read 8.83 and 9.34 dB, 0.7 and 1.0 dB
  above the model, and 7.10 dB on C, because the source's noise then passes the frozen
  phases' larger conversion while the signal does not.

Fix: the noise folded through the bases is referred to the frozen phases' own signal
band, and every other part to the transient's gain. That gives 8.49 and 8.54 dB, 0.33
and 0.19 dB above the model, and moves by less than 0.03 dB with the placement of the
eight phases, where the whole-set forms moved with the pairs' crossing.

The first deck wrote the wrong plot for the base noise. A ``.noise`` sweep of more than
one point leaves the integrated noise as the current plot, so ``write`` stored totals
and no spectra. Fix: ``setplot previous`` before the ``write``, and the post script
stops when a base-noise file has no frequency sweep.

Model IIP3 fit above the small-signal gain
------------------------------------------

The model's intercept came from c1 x + c3 x^3 + c5 x^5 fitted freely to the eight
steps of the single-tone staircase. Its linear term stood 0.98 dB above the
staircase's first step at fast_cold (``signoff sim signoff/eismixer.toml model
--corner fast_cold`` on 46e9214, extracted core), because three odd terms cannot
follow a gain that rises by 0.1 to 0.2 dB up to -14 dBm and then falls by 6 dB
within 12 dB of drive. The fit made up for the high c1 with a compressive c3, and
the intercept of -1.54 dBm rested on that misfit.

Fix: the fit passes exactly through the smallest step, and the staircase has three
more steps (-25, -17 and -12 dBm) where the third-order term shows. A first version
of the fix carried odd terms to x^9 and fitted the absolute output (666265b). Its
linear term lay within 0.02 dB of the first step at every corner, but the large
steps outweighed the small ones. At -25 to -14 dBm it missed the staircase by 0.01
to 0.11 dB, about as much as the gain moves there, and it put the model's intercept
at -25 dBm a tone 3.0 to 7.5 dB above the two-tone runs on the schematic (tt 7.29,
slow_cold -0.24, slow_hot 7.37, fast_cold 2.07 dBm, ``signoff sim ... --schematic``).
Fitted by each step's relative misfit and to x^11 (9e576a5), the same staircases are
followed within 0.035 dB, and a fit to x^13 or one with any single step left out
moves the intercept at -25 dBm a tone by 0.6 dB or less (re-fits of the runs'
``compression.json`` outside the bench). The figures after the fix are in
``doc/model.rst`` (IIP3).

Intercept of a fit without a third-order term
---------------------------------------------

The first version of ``model.two_tone_iip3_dbm`` read the products of the fit's
polynomial from an FFT and returned a finite intercept for a fit with a3 and
every higher term at zero, because rounding leaves the product bins near 1e-17 of
the fundamental. ``test_two_tone_intercept_moves_with_a3`` caught it. Fix:
products under 1e-12 of the fundamental fail as "no intercept".

Model bench runs in one output folder
-------------------------------------

The model bench was run at tt and then at fast_cold with the same ``--out``
folder to measure its CPU time before the change. ``signoff sim`` clears the
folder's runs, so the tt staircase was gone when the two fits were compared.
Each corner now gets an output folder of its own. A first run in the fresh
worktree also stopped at once with "there is no file
build/layout/mixer_core.gds", because the extracted core needs ``make layout``
first.

Decks that lost their save lists
--------------------------------

The power and kick decks gave ``save`` once, ahead of a ``reset``. ngspice drops the
save list on ``reset``, so every run after the first kept every vector: 143 MB for
each kick record and 176 MB for the power bench's start-up ramp, at every corner.
Fix: each deck gives its save list again after every ``reset``. The kick bench at tt
then leaves 3.4 MB instead of 571 MB with the same residuals, in 0.96 of the CPU time.

Kick runs parting at 0.5 ps steps
---------------------------------

At fast_cold in the linearity range the kick's residual read 0.021, against 0.0002
or less elsewhere. The kicked run's difference from the quiet one fell to 4 uV by
8 ns and then rose to 0.2 mV after 10 ns, where the two runs' steps had parted. No
mode of the circuit rises after it has decayed by 67 dB. With steps held to 1 ps
the difference stays under 5 uV to the end of the run and the residual reads
0.00016, while tt reads the same as before (0.00024 and 0.00042 against 0.00024 and
0.00041). Both sets come from ``signoff sim signoff/eismixer.toml kick`` on the
extracted core. The 1 ps limit is kept, which also takes 0.62 of the CPU time.

The parting is not cured by the step. In the CI run of c3ea8d4 (matched input, 1 ps)
the two runs part by 0.2 to 0.45 mV at fast_cold in the linearity range after 10 ns
(having fallen to 6 uV by 9 ns) and at slow_cold in high gain from 7.5 ns on, and
the residuals read 0.046 and 0.033 there, against 0.0003 to 0.0004 at tt. The
residual divides each node's late deviation by that node's own peak, and the tail2
and col5 nodes peak at only 6 to 10 mV, so a floor of 0.3 mV reads 0.03 to 0.05.
The rows (at most 0.1) are met, but the bench cannot show a decay below that floor
at those corners. Not yet mended: a larger kick on those nodes, or a residual taken
against the quiet run's own step-to-step spread.

Run cost of the sign-off
------------------------

CI took 187 CPU minutes on 8aaf06a, against the 150-minute aim. The single-corner
timings below come from ``signoff sim`` at tt on the extracted core, one bench at a
time, with other runs on the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before, CPU s
     - After, CPU s
     - Change
   * - ``conv``
     - 239
     - 132
     - steps held to 1 ps instead of 0.5 ps (gains within 0.01 dB, V_CE within
       1 mV at tt and fast_cold)
   * - ``kick``
     - 278
     - 166
     - save lists given after each reset, 1 ps steps (above)
   * - ``stab``, one range
     - 335
     - 242
     - the margin over one LO period (below)
   * - ``core`` (core configuration), two corners
     - not timed
     - 76
     - 1 ps steps, gain within 0.01 dB at tt and fast_cold
   * - ``trim``, one sample
     - 76 (seed 7)
     - not timed alone
     - one run less for each sample whose high-gain code is not 10000b (the linearity
       range at the high-gain code is left to ``make trim``), and 4 ns from the
       operating point to the window instead of 5 ns (same codes, leakage within
       0.1 dB on seeds 7 and 11, schematic)
   * - ``stab``, LO transient
     - 10 ns settle
     - 6 ns settle
     - margin within 0.001 at tt and slow_cold in high gain and fast_cold in the
       linearity range (schematic), about 0.8 of the range run's CPU time
   * - ``trim``, 20 samples at tt
     - 2115
     - 1098
     - second cut (below): end codes 2 ns from the operating point, reported runs
       3.25 ns, a window of two LO periods, 1.5 ps steps; same codes on 19 of 20
       samples, worst trimmed leakage -41.18 to -41.60 dBm (a tenth of the margin
       to -35 dBm is 0.62 dB), worst untrimmed -24.59 dBm both
   * - ``stab``, four corners
     - 1683
     - 1308
     - second cut: LO transient 4 ns at 32 samples a period, frozen HBTs at 20 AC
       points a decade; margins within 0.0030 (least 0.3542 to 0.3572, fast_cold,
       linearity range, where a tenth of the margin is 0.0154)
   * - ``conv``, four corners
     - 577
     - 425
     - steps held to 1.5 ps; gains within 0.022 dB, largest V_CE within 0.4 mV
       (1.4042 to 1.4046 V at fast_cold, a tenth of the margin 0.0096 V), RF return
       loss within 0.52 dB (least 15.18 to 14.92 dB, slow_hot)
   * - ``core`` (core configuration), four corners
     - 169
     - 112
     - steps held to 1.5 ps; gain within 0.022 dB (least 11.776 to 11.778 dB)
   * - ``noise``, tt
     - 92
     - 47
     - steps held to 1.5 ps instead of 0.5 ps; noise figure 7.781 to 7.771 dB
   * - ``power``, four corners
     - 376
     - 342
     - LO-on runs held to 1.5 ps; every figure within 0.01 (mW, dB, ns)
   * - model, four corners
     - 858
     - 729
     - the conversion and staircase runs held to 1.5 ps (the LO-only runs keep 1 ps);
       model agreement within 0.011 dB (worst 0.41 to 0.408 dB, slow_hot), small-signal
       intercept within 0.067 dB; at slow_cold it reads -5.511 to -5.475 dBm, the
       missed row listed in ``signoff/pending``

The conversion matrix of a network pumped at fLO, taken at f + fLO, is the one at f
with its sidebands shifted by one, so its characteristic values repeat with fLO but
for the truncation, which is least about the centre sideband. The margin's grid and
its refinement now cover 1 Hz to fLO/2, the fastest-turning frequencies of the whole
ratio are folded into that band, and three points a decade above it join the least
value unrefined. At tt in high gain the margin reads 0.3618 at 1.852 GHz from 95
frequencies, against 0.3617 at 1.848 GHz from 227 over the whole axis, in 55 s of
CPU time instead of 151 s (the network pickled from one ``stab`` run, without the
extra frequencies). The whole ``stab`` run at tt in high gain (``python3
benches/stab.py --mode hg --corner tt``, schematic) reads 0.363 at 1.802 GHz from 103
frequencies in 242 CPU s, against 0.3617 and 335 s before. The refinement stops once
no bound lies 0.01 under the least value found, so the two readings agree as far as
it is asked to.
A check point above the band that reads under the band's least value is refined as
the band is: at fast_cold in the linearity range (schematic) the point at 11.17 GHz
read 0.3285 against 0.3615 in the band, the truncation differing away from the centre
sideband.
Tried first and dropped: the least characteristic value by subspace iteration on
(Y0^-1 Y)^-1, which had to fall back to the whole eigenvalue solve at 188 of the 227
frequencies, where the least values crowd together, and took longer in all.

Second cut, towards 90 CPU minutes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CI later took 110 min 38 s of CPU time on this machine, and we want it at 90 minutes at
most, about 80 so that the circuit can grow. The rows above marked "second cut" and
the 1.5 ps rows come from ``signoff sim signoff/eismixer.toml BENCH --corner CORNER -j 1``
(``signoff/mixer_core.toml`` for ``core``) on the extracted core, timed with
``/usr/bin/time`` (user plus system), with other simulations on the machine. The
before column is the main branch after the IF buffer's 220 ohm collector resistors,
run beside the change. Such timings move by 10 to 20 % with the machine's load, and the
main branch's ``trim`` read 2115 s here against about 1740 s in the CI run. A change
was kept only where every figure of the bench moved by less than a tenth of its margin
to its limit at every corner that the bench is judged at.

The trim settles less. One 6 ns run for each of codes 0, 16 and 31 (sample 1, high
gain) gives the leakage phasor against the end of its window:

.. list-table::
   :header-rows: 1

   * - Window end
     - Code 16, seven LO periods
     - Code 16, two LO periods
     - Solved code, two LO periods
   * - 2.0 ns
     - -0.58 dB
     - -0.42 dB
     - 16.295
   * - 2.5 ns
     - -0.31 dB
     - -0.22 dB
     - 16.307
   * - 3.0 ns
     - -0.15 dB
     - -0.10 dB
     - 16.314
   * - 3.25 ns
     - -0.10 dB
     - -0.06 dB
     - 16.316
   * - 3.5 ns
     - -0.06 dB
     - -0.03 dB
     - 16.318

The figures are against the 6 ns run (solved code 16.319). The end codes' phasors
are within 0.1 dB by 1.5 ns, and both settle together, so the solved code hardly
depends on their settling. The small phasor at midscale settles slowest. The reported
runs therefore keep 3.25 ns over two LO periods (no RF is applied, so nothing at the IF
needs a whole IF period), and the end-code runs stop at 2 ns. Steps are held to 1.5 ps,
because the truncation error already keeps them near 1.2 ps: on one reported run
the 1 ps limit took 4021 steps and 13914 iterations, 1.5 ps 3310 and 11830, within
0.004 dB. A 2 ps limit took no fewer iterations, and trapezoidal integration or a third
order under gear gave nothing either. The earlier 3 ns and 3.5 ns cut (1330 to 1167 s
at tt) is included in the trim row.

On the 20 samples the solved codes moved by 0.09 at most. Sample 18 in high gain went
from 17.48 to 17.50 and now rounds to 18, where it leaks -47.41 dBm instead of
-41.18 dBm at 17. The worst sample is then sample 20 at -41.60 dBm (-41.60 dBm before
too), and every other sample's trimmed leakage moved by 0.09 dB at most.

The stability check keeps nine sidebands and 50 embedding points a decade. Its rows
per corner, before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin high gain
     - Margin linearity
     - CPU s
   * - tt
     - 0.3643 / 0.3642
     - 0.3795 / 0.3795
     - 439 / 323
   * - fast_cold
     - 0.3599 / 0.3597
     - 0.3542 / 0.3572
     - 420 / 345
   * - slow_cold
     - 0.3676 / 0.3677
     - 0.3928 / 0.3926
     - 428 / 349
   * - slow_hot
     - 0.4205 / 0.4205
     - 0.4482 / 0.4482
     - 397 / 291

No corner turns. The whole-ratio distances of the locked Nyquist rows rose by 3 to
5 % (5.49e-9 to 5.74e-9 at tt in high gain). The stacked sideband solve committed
before gave identical figures and 448 to 439 s at tt here. What is left is mostly the
Python: about 55 s a range for the locus (some 2200 frequencies, each solved twice for
the phase rate) and 65 to 75 s for the least characteristic value (about 110
eigenvalue solves of an 846-square matrix).

Tried and dropped:

- Seven sidebands for the least characteristic value only. At tt it moved the margin by
  0.0004 and halved its time, but at fast_cold in the linearity range the least value
  at 73 MHz (0.3542) needs the fourth sidebands, and without them the margin read 0.3699
  at 2.72 GHz.
- 25 embedding points a decade. The margins moved by 0.0008 at most, but the LO-off
  cross-check (``python3 benches/stab.py --lo-off``, tt, high gain, schematic) then disagreed with
  ngspice by 9.7 in log det Y at the top of the grid (10.6 THz), and the locus of
  ngspice's own AC counted one false turn. With 50 points it reads 3.9 at 5.3 THz and
  no turn, as the main branch's settings read 3.7 at 5.3 THz. The cross-check no longer
  agrees within 0.5 % at the top of the grid on either, which is not mended here.
- Single-precision eigenvalues came within 2e-6 of the double-precision ones and were no faster.
- The kick at 4 ns instead of 7 ns (0.79 of the kick bench's time). The residuals that
  sit on the two runs' numerical floor moved over a tenth of their margin: 0.068 to
  0.077 at fast_cold in high gain and 0.0006 to 0.037 at slow_cold in the linearity
  range.
- 1.5 ps steps in ``mode`` took 101.0 s against 101.2 s at tt, with the same figures.

Not run on this cut: ``kick``, ``mode``, ``pairs``, ``ctrl`` and ``flow`` (unchanged),
the planted faults, the LO-off cross-check in the linearity range, and CI as a whole.

The rows of the table save 1824 CPU s (30.4 min) as timed here, counting the planted
fault that reruns ``power`` at tt (94 to 79 s). The same benches before the cut add up
to 120 min here (``kick`` 759 s, ``mode`` about 460 s and ``pairs`` 26 s with its fault
included), more than the whole CI run, so this machine read them 10 to 20 % high.
The CI run's folders gave ``trim`` and ``stab`` 0.82 and 0.93 of these figures.
Scaling the saving by those two ratios gives 25 to 28 min, and CI at 82 to 86 CPU
minutes. That meets the 90-minute aim with about 5 minutes of room, not the 80 that
we want, and should be confirmed by the next CI run. The largest benches left are
``trim`` (18 min as timed here), ``stab`` (22 min) and ``kick`` (13 min).

IF follower V_CE in the range change
------------------------------------

The ``mode`` bench read a largest V_CE of 1.482 V at fast_cold (extracted core),
18 mV under the 1.5 V of the ``range_change_vce`` row, and we want 1.45 V at every
corner. The device was the IF buffer's follower XQ1 (``xdut.xbuffer.xq1``) at
12.03 ns, 1.02 ns after the clock edge that writes RANGE = 1. Its collector stood
at 3.011 V, its base (if_p) at 2.445 V and its emitter at 1.529 V. The same device
reached 1.478 V 1.65 ns after the edge back to high gain, and XQ2 reached 1.451 V
1.23 ns after it.

On entering the linearity range the tail current (VB_TAILX) is fully on 1.4 ns
after the edge, while VB_DUMP, which rises through RDD into the core's 1.4 pF, is
still 60 mV under VB_CAS, so R_L carries part of the extra current for about a
nanosecond. Averaged over one IF
period, if_p fell from 2.72 V to 2.50 V 1.2 ns after the edge before rising to the
linearity range's 3.15 V. On the way back the dump cascodes turn off before the tail
current has decayed, and if_p undershoots to 2.52 V in the same way. The follower's
emitter follows its base, while its collector is held at VCC - I*RC by the 1 pF
bypass, because the follower's current is set by its sink. The whole dip, with the IF
swing and the LO ripple on top, therefore adds to the follower's static 1.12 V.

The timing of the tail and dump lines belongs to the bias block, which is being
changed for the linearity range's IIP3, so the fix was kept in the buffer. RC1 and
RC2 are 220 ohm (l = 62.19 um) instead of 200 ohm, which sets each follower's
collector about 0.07 V lower at fast_cold. The sinks still set the followers'
current, so gain, power and the IF match do not move. The cost is the same 0.07 V
in the linearity range, where the followers' V_CE is least. In the ``mode`` bench
it now falls to 0.47 V at slow_hot against 0.54 V before.

Moving CC1 and CC2 from ground to the followers' emitters was tried first. Without
the bypass the load current through RC moves the collector against the emitter, so
the peak rose to 1.537 V at fast_cold and the high-gain gain fell by 0.5 dB there and
by 3.4 dB at slow_hot. It was reverted.

With the buffer mended the largest V_CE of the range change is on the dump cascodes
(Q11 to Q14 of the core) at every corner, at the instant the dump line rises. At
fast_cold this is 1.434 V 1.15 ns after the edge, on devices whose static V_CE in
``conv`` is 1.404 V. It is the margin left to 1.45 V, and it follows the core and
the bias lines, not the buffer.

The runs are ``signoff sim signoff/eismixer.toml BENCH --corner CORNER -j 1`` with
the extracted core. The baseline is d964977.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Corner
     - RC 200 ohm
     - RC 220 ohm
   * - largest V_CE in the range change, V (``mode``)
     - tt / slow_cold
     - 1.389 / 1.376
     - 1.361 / 1.376
   * - largest V_CE in the range change, V (``mode``)
     - slow_hot / fast_cold
     - 1.293 / 1.482
     - 1.293 / 1.434
   * - the followers' own largest V_CE, V (``mode``)
     - tt / slow_cold
     - 1.389 / 1.184
     - 1.320 / 1.114
   * - the followers' own largest V_CE, V (``mode``)
     - slow_hot / fast_cold
     - 1.118 / 1.482
     - 1.052 / 1.414
   * - settle time, ns (``mode``)
     - tt / slow_cold
     - 3.583 / 3.250
     - 3.583 / 3.250
   * - settle time, ns (``mode``)
     - slow_hot / fast_cold
     - 4.667 / 2.333
     - 4.667 / 2.333
   * - high-gain gain / linearity gain / step, dB (``conv``)
     - fast_cold
     - 17.544 / 7.060 / 10.484
     - 17.538 / 7.052 / 10.487
   * - high-gain gain / linearity gain / step, dB (``conv``)
     - slow_hot
     - 11.779 / 2.447 / 9.332
     - 11.776 / 2.431 / 9.345
   * - largest V_CE, V (``conv``)
     - fast_cold / slow_hot
     - 1.409 / 1.284
     - 1.404 / 1.284
   * - supply power, high gain / linearity, mW (``power``)
     - tt
     - 58.12 / 82.93
     - 58.12 / 82.93
   * - IF return loss, dB (``power``)
     - tt
     - 24.86
     - 24.90
   * - LO leakage after trim, the worse of two samples, dBm (``trim --samples 2``)
     - tt
     - -41.98
     - -41.99

Before the change the followers also held the largest V_CE at tt (1.389 V), and at
slow_cold and slow_hot it was already on the dump cascodes. In ``conv`` at fast_cold
the largest V_CE moved from XQ1 (1.409 V) to the dump cascodes (1.404 V). The
``stab``, ``kick``, ``noise``, model and ``pairs`` benches were not run on the change.
The core is unchanged, so the core configuration was not run again.

Spec check stopped at the Nyquist rows
--------------------------------------

The locked limits file gave each Nyquist row's three attempt records as text, in
the row's ``out_of_reach`` list. ``signoff`` reads every entry of that list as the
path of a record file, so its spec check stopped at the first Nyquist row and judged
none of the rows after it. The project then judged the rest with a stand-in script
and four ``tool:`` rows in ``signoff/pending``.

Fix: the lock now names six record files (``signoff/out_of_reach/nyquist_hg_1.txt``
to ``nyquist_lin_3.txt``), locked beside the limits file and copied with it. The
stand-in, its tests, its Makefile line and the four ``tool:`` rows were removed, and
``signoff run signoff/eismixer.toml`` judges every row itself.

Linearity-range intercept at slow_cold
--------------------------------------

The linearity range's IIP3 row reads the small-signal intercept of the model's fit.
On d964977 it read -5.48 dBm at slow_cold against -5 dBm, and -1.25 to -2.30 dBm at
the other corners. Two tones 250 MHz apart at -35 dBm a tone on the extracted core
read -3.24, -6.60, -3.62 and -3.13 dBm (tt, slow_cold, slow_hot, fast_cold).

The runs below were made outside the Makefile on copies of the tree: the core's
schematic edited, then ``make netlist layout`` and ``signoff extract
signoff/mixer_core.toml``. Two tones are ``run`` of ``benches/iip3.py`` at -35 dBm a
tone, 250 MHz apart, and the small-signal intercept is ``staircase_run`` of
``benches/model.py`` with the model's own fit. Every run is on the extracted core.

Cause
~~~~~

In the linearity range at slow_cold the staircase's gain rises by 0.6 dB up to
-14 dBm before it compresses, so a3 is expansive there and at no other corner. The
IF current of the quad already carries the expansion, so it arises at the quad or
the LO pair, not in the cascodes or the load. The operating point showed the LO pair
carrying the whole 13.5 mA tail through Nx=4 (3.4 mA a Nx, past the current of peak
fT) at 0.48 V of V_CE, and each RF pair 6.75 mA through Nx=8 at 0.45 to 0.52 V. The
cascodes had 0.75 to 0.86 V and the tail 0.35 to 0.42 V. Turning self-heating off
moved neither the staircase nor two tones, so the effect is not thermal.

Levers compared
~~~~~~~~~~~~~~~

Small-signal intercept at slow_cold from the staircase, one lever at a time on the
landed design (-5.48 dBm):

.. list-table::
   :header-rows: 1

   * - Lever
     - Intercept
   * - cascode bases 0.1 or 0.2 V up, 0.1 V down
     - within 0.2 dB (0.2 V down gains only by pushing the quad into saturation)
   * - VB_RF 0.1 V up (the LO pair's V_CE)
     - -4.63 dBm
   * - VB_LO 0.1 V up
     - -7.27 dBm
   * - linearity tail about 30 % larger (RT2 9 um)
     - -8.58 dBm
   * - R_E 1.5 times larger
     - -6.05 dBm
   * - LO pair Nx 6, 8, 12
     - -3.99, -3.81, -3.88 dBm
   * - LO pair Nx 8 with quad Nx 12, 16
     - -3.07, -2.33 dBm

More current and more degeneration make slow_cold worse, and headroom alone gains
0.85 dB. Lowering the current density gains most: the LO pair at Nx=8 gives 1.7 dB
and the quad at Nx=16 another 1.5 dB, with every V_CE left where it was. We took the
density lever. The expansive term grows with current density near the
high-injection knee, and at -40 C in the slow corner the devices sit closest to it.

With the density halved, R_E sets how far the pair's own compressive a3 offsets what
is left of the expansion. Two tones at slow_cold (LO pair Nx=8, quad Nx=16) read
-0.91, -2.12, -3.09, -4.04 and -4.59 dBm for R_E of 3.1, 4.0, 5.1, 6.4 and 8 ohm. At
3.1 ohm the products rose 3.66 dB/dB from -35 to -30 dBm a tone, which is not a
third-order intercept. At the four corners:

.. list-table:: Two tones at -35 dBm a tone, LO pair Nx=8, quad Nx=16, RF match of d964977
   :header-rows: 1

   * - Variant
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - R_E 5.1 ohm
     - -0.82 dBm
     - -3.09 dBm
     - -1.53 dBm
     - +0.19 dBm
   * - R_E 4.0 ohm
     - -1.35 dBm
     - -2.16 dBm
     - -2.22 dBm
     - -0.33 dBm
   * - R_E 4.0 ohm, linearity tail 6.5 mA over the 5.4 mA instead of 8.1 mA
     - -2.53 dBm
     - -1.53 dBm
     - -3.27 dBm
     - -2.09 dBm
   * - R_E 4.0 ohm, quad Nx=8 / Nx=12 (slow_cold only)
     -
     - -4.37 / -3.52 dBm
     -
     -

R_E of 4 ohm gives the best worst corner, and there the worst corner moves from
slow_cold to slow_hot. The quad is 16 and not larger, because its input capacitance
already rises from 71 to 84 fF to 102 to 126 fF and the RF match has to follow.

Checks of the measurement
~~~~~~~~~~~~~~~~~~~~~~~~~

- Numerical floor: reltol 1e-5 instead of 1e-4 moved two tones at slow_cold by
  0.02 dB (landed design, -6.59 and -6.61 dBm) and 0.02 dB (LO pair Nx=8, quad
  Nx=16, R_E 5.1 ohm).
- Tone spacing: with R_E at 5.1 ohm the intercept at slow_cold reads -3.09, -2.59
  and -2.22 dBm at 250, 100 and 50 MHz, and on the landed design -6.59 and -7.17 dBm
  at 250 and 50 MHz. We keep 250 MHz.
- Aliasing: every two-tone figure above was read before the fix of the next section,
  whose fault lifted the upper product (2 GHz). Read again from the same records
  after the fix, the chosen design moves by -0.23, +0.01, +0.02 and +1.35 dB (tt,
  slow_cold, slow_hot, fast_cold). At slow_cold the upper product stays 19 dB over the
  lower one after the fix, so the asymmetry there belongs to the circuit.

What followed from the change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- The RF match was centred again on the new core (``make rfport-bare`` and ``make
  rfbudget`` with ``--sweep``, whose inductor range now reaches 300 pH): cmim 218 fF
  (12 um square), 0.49 nH a half and 400 ohm of padding at tt. The lumped budget gives
  a worst case of 12.5 dB at 12 GHz over corners, ranges, LO drive and L at +-5 %,
  with a step-up of 1.18 dB at tt against 1.54 dB before.
- The linearity range gained about 1.3 dB more than high gain, and the step fell to
  8.10 dB at slow_hot (``conv``). Each dump branch's last cascode went from Nx=1 to
  Nx=3, so the load share is 3/14 instead of 3/12. The step is then 9.59, 9.90, 9.23
  and 10.69 dB (``conv``, tt, slow_cold, slow_hot, fast_cold).
- The smaller load share raises the linearity range's IF level by about 0.04 V. The
  buffer's sink reached 1.448 V of V_CE at fast_cold in ``conv``, so RX1 and RX2 are
  210 ohm instead of 200 ohm (1.418 V after). In ``mode`` the follower XQ1 reached
  1.446 V at fast_cold, so RC1 and RC2 are 230 ohm instead of 220 ohm.
- In the CI run of 81dbc86 the largest V_CE of the range change is 1.4345 V at
  fast_cold, on the dump cascode of the col5 branch (Q13, ``xdut.xcore.x70`` in the
  extracted core) at 12.17 ns, 1.16 ns after the clock edge that writes RANGE = 1,
  while the dump line rises. The other corners read 1.3775 (slow_cold), 1.2931
  (slow_hot) and 1.3609 V (tt).
- Two rows are met with little margin in that run. The range change settles in
  4.917 ns at slow_hot against 5 ns (4.67 ns before the change, cause not run
  down), and the model's small-signal intercept reads -2.911 dBm at slow_hot, 0.09 dB
  over the -3 dBm aimed at here (-5 dBm is the limit).

Two-tone product at 2 GHz aliased
---------------------------------

``make iip3`` at -40 dBm a tone read the upper product (2 GHz) at fast_cold higher
than at -35 dBm, and with the RF sources at -150 dBm the IF output still showed
-95.6 dBm at 2 GHz, -73 dBm at 1 GHz and -76 dBm at 0.5 GHz. A finer step (0.25 ps,
reltol 1e-5), a step fitted to the LO period and a longer settling left those
figures as they were, and the IF output averaged over each LO period held no such
tone.

Cause: ``tones.tone_phasor`` resampled the record at 64 points a period of the tone
it measures, so at 2 GHz it sampled at 128 GHz, and the LO's 12th harmonic (126 GHz)
at the IF nodes aliased onto 2 GHz (the 6th onto 1 GHz, the 3rd onto 0.5 GHz). The
fundamentals (1.5 and 1.75 GHz) and the lower product (1.25 GHz) were clear of it.

Fix: the grid is at least as fine as the record's median step. With the LO alone the
2 GHz bin now reads -122 dBm. A test puts a 126 GHz tone 40 dB over a 2 GHz one and
asks for the 2 GHz amplitude within 2 %. The other benches take their tones at
1.5 GHz and 10.5 GHz, where no strong harmonic aliased. Their figures in the CI run
after the fix are the record.

Buffer sinks and DAC units over 1.5 V at 3.6 V and 85 C
--------------------------------------------------------

None of the four sign-off corners joins 3.6 V with 85 C. There the IF buffer's sinks
(XQ3, XQ4) and the trim DAC's unit sinks (XQU0_0 and the rest) went over 1.5 V
(``conv`` and ``mode`` with ``--at vdd=3.6 --at temp=85`` at tt, slow_hot and
fast_cold, extracted core, on 5c0872a with the new rows):

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Typical
     - Slow
     - Fast
   * - largest V_CE, LO on (``conv``)
     - 1.584 V, XQU0_0
     - 1.5807 V, XQ4
     - 1.5881 V, XQU0_0
   * - largest V_CE, LO off (``conv``, operating points)
     - 1.584 V
     - 1.5755 V
     - 1.5881 V
   * - largest V_CE in the range change (``mode``)
     - 1.6526 V, XQ4
     - 1.6438 V, XQ3
     - 1.6721 V, XQ4

Cause: each buffer sink's collector sat one 210 ohm drop under its follower's
emitter, so the sink alone held the IF output's DC level. That level runs from
1.34 V (slow_cold, high gain) to 2.39 V (3.6 V, 85 C, linearity range), because it
follows VCC, rises as the followers' V_BE falls when hot, and stands 0.33 to 0.76 V
higher in the linearity range. A range change adds its dip and overshoot. In the DAC
each bit's unit sinks sit under the steering pair's emitters, which follow
0.75 VCC - 1.5 V_BE and rise 0.27 V from -40 to 85 C, while the RF bias nodes above
the pairs hardly move with temperature. So the units took the rise and the steering
pairs kept 0.5 V.

Fix: each buffer sink has a cascode (Q5, Q6, Nx=4), and the 210 ohm resistors are
gone. The cascode bases sit on a rsil string at 0.56 VCC (RA 4.4 kohm, RB 5.6 kohm,
0.33 mA, 0.6 pF to ground), so the sink's headroom follows VCC instead of the IF level,
and the cascode takes what the IF level adds. Each DAC bit and the fixed unit have one
cascode (QK0 to QK4, QKF, Nx=1) on the units' joined collectors, their bases on VCK,
a tap 0.4 of the way from VTH to VREF on the former RMID2 (RMID2A, RMID2B). The
cascodes lose 0.13 to 0.15 % of each bit's current to their bases (operating points at
tt and slow_cold, TRIM 11111), so the bits' ratios move by under 0.02 %.

At the operating point (schematic, LO off, the op scan below) the buffer's sinks keep
0.55 V (ss, 3.0 V, -40 C, high gain) to 1.03 V (ff, 3.6 V, 85 C), and its cascodes
0.64 to 1.21 V. The DAC's units keep 0.35 V (bit 4, ss, 3.0 V, -40 C, code 00000) to
0.78 V, and its cascodes 0.30 to 0.81 V. The first tap, half way, left the bit-4
cascode 0.25 V at ss, 3.0 V, -40 C. A diode in series with each buffer sink, or a
larger RX, was not taken: the sink's V_CE already ran from 0.45 V to 1.41 V over the
four corners, so no fixed drop fits 3.6 V at 85 C as well.

After the change (extracted core, the same runs):

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Typical
     - Slow
     - Fast
   * - largest V_CE at 3.6 V, 85 C, LO on (``conv``)
     - 1.4128 V
     - 1.3698 V
     - 1.4567 V
   * - largest V_CE at 3.6 V, 85 C, LO off (``conv``)
     - 1.3334 V
     - 1.2988 V
     - 1.3608 V
   * - largest V_CE at 3.6 V, 85 C, range change (``mode``)
     - 1.4077 V
     - 1.4054 V
     - 1.4493 V

With the LO on and in the range change the largest V_CE is now on the core's dump
cascodes (Q11 to Q14), with the LO off on the bias block's bleed device QBL. At the
four sign-off corners ``conv`` gives the same gains (within 0.005 dB) and the same
largest V_CE as before (1.344, 1.391, 1.289, 1.418 V), and ``mode`` the same settling
and V_CE. The supply power at tt rose by the string's 1.1 mW to 59.27 mW in high gain
and 84.10 mW in the linearity range (``power``), and the IF return loss is 24.99 dB.

In the CI run of 3d97af3 (clean clone, empty HOME) every other row held. The moved
figures against the CI run of 81dbc86 are these. The worst trimmed leakage of the 20
samples is -36.04 dBm (sample 4) against -36.9 dBm; the new devices take mismatch
draws of their own, so the samples are not the same draws as before. The least
stability margin is 0.3505 in high gain (slow_cold) and 0.3591 in the linearity
range (fast_cold), against 0.359 and 0.368. The model's small-signal intercept at
fast_cold rose from -0.19 to 1.57 dBm, the other corners moved by 0.15 dB or less.
The kick residual at tt in the linearity range is 0.0076 against 0.0006, the others
within 0.004 of their earlier figures. CI took 127 min 53 s of CPU time against 95
to 102 minutes before: the new rows add three ``conv`` and three ``mode`` runs, and
every run carries eight more HBTs (the stability check's network too). A second
clean-clone run of the same circuit, on 0a7e359, gave the same values and took
105 min 11 s, so two runs of one circuit on this machine differed by 23 minutes.

The op scan (``op`` of the whole mixer, schematic netlists, LO off, tt, ss and ff
each with its own passives, 3.0 and 3.6 V, -40 and 85 C, both ranges, TRIM 00000,
10000 and 11111) was a script outside the project. The grid of ``make
crossings-grid`` in ``doc/crossings.rst`` covers 3.3 V and 27 C too, with the LO on.

The ``mode`` runs at 3.6 V and 85 C also gave a settling time of 5.25 ns back to high
gain with fast transistors, against 5 ns, before and after the change. That row is
judged at the four sign-off corners only, where it reads 4.917 ns at most.

RANGE driven by a standard cell
-------------------------------

Open. The control register drives RANGE and TRIM through ``sg13g2_buf_1`` cells on
vddd. With those cells, 20 fF on each pin, fast transistors and bcs passives at 3.6 V
and 85 C, the gain step reads 6.044 dB at vddd 1.08 V and 7.434 dB at 1.2 V against
8 to 12 dB (``drive``, ``signoff sim`` on 8c9ec82, extracted core). The other benches
drive the pins from an ideal level through 1 kohm.

Cause: RANGE is the emitter input of two common-base translators, QT (the dump
selector's line) and QTU (the linearity tail's line), each through 5 kohm of rsil to
the pin, their bases on VB_LO. A low pin sources their whole current into its driver:
346.85 uA at that crossing, where the cell sits at 0.446 V (vddd 1.08 V) and 0.361 V
(1.2 V), and the bench's DC sweep finds the high-gain state already moved by more than
1 % of its swing at 0.02 V. In high gain the linearity tail's base is held only at dl1,
which follows VCC. An op scan (a script outside the project: ``op`` of the whole mixer
on the schematic netlists, LO off, the pin through 1 kohm from 0 V as in the benches)
put 0.16 to 0.34 mA out of the pin and QT2's emitter at 8.7 mV at tt, 23 mV at
fast_cold and 96 mV with fast transistors at 3.6 V and 85 C: 0.38, 1.0 and 4.2 mA of
the linearity tail flowing in high gain. The signed-off high-gain figures carry that
current.

Attempts, each run with ``signoff sim`` on a working tree (extracted core) unless said
otherwise. All keep QT2 and the dump cascodes. A common-base translator QRT with its
base on a string of its own (a VBE and 0.5 to 0.7 V) takes at most 69 uA out of a low
pin through 12 kohm; its collector pulls a node vs from a ladder tap through twice that
resistance, and vs against VB_LO steers a tail set by a resistor, not by the pin.
RF3 goes to a tap of RD at 0.55 of dl1, so that QT2's base sits near 0.4 V in high
gain.

* vs's pair sent its linearity-range current to VCC through 2.5 kohm: the device, off
  in high gain, saw 2.62 V (``mode``, tt).
* The pair's linearity side drove the select line, the dump selector's collectors
  swapped: the translator's rsil (18 and 22 kohm, 1.3 and 1.6 mm) made vs too slow,
  and ``mode`` found the IF still moving at the end of its record at slow_hot. In
  rppd with RU too, the tail rose ahead of the dump line: the IF dipped 0.48 V and
  the buffer's Q1 reached 1.5116 V (tt), and QRT 1.5417 V (fast_cold) on a falling
  edge. RU back in rsil, a cascode QRTC (base VB_LO) over QRT, a clamp QCS (vs no
  lower than tapmid - VBE), vs pulled from a tap between VB_BAL and tapmid and 40 fF
  from the pin onto vs: the drive row read 8.835 dB at both vddd, the accepted low
  level 0.38 to 0.52 V and the high 0.48 to 0.66 V, the range change 4.667 ns at
  slow_hot, every V_CE 1.424 V at most. But the linearity side then held QTB and the
  select line's cascode QJ in saturation (V_BC within 0.12 V of V_BE), the IF drifted
  2.4 mV for nanoseconds after each operating point (a transient from ``op``, LO off,
  tt), and ``make iip3`` on it read 0.9 to 2.3 dB lower with the products rising 2.2
  to 2.6 dB/dB. The swapped dump selector saturated QDB in high gain (V_BC 0.59 V against
  V_BE 0.73 V, fast transistors at 3.6 V and 85 C).
* Both high-gain devices (QTS to the select line, QTU to ux) against QTB, QTB's current
  to VCC under two cascodes, select clamped at VCC - VBE, the dump selector as before:
  no drift; V_BC at least 0.19 V under V_BE in every conducting device but QRT at
  slow_cold and QCS with fast transistors at 3.6 V and 85 C (0.13 and 0.14 V, an op
  scan outside the project); the range change 4.833 ns at slow_hot. The bleed under
  QTB's cascodes, a transistor, saw 1.5565 V (fast transistors, 3.6 V, 85 C); a
  resistor in its place held 1.4365 V at most in five of the six ``mode`` runs (the
  sixth, slow transistors at 3.6 V and 85 C, ran out of its 20 minutes on a loaded
  machine). But the
  model bench's block runs of the linearity range then found no operating point at
  tt and slow_hot, not even from nodesets at every node. Each of these let them
  converge at one of the two corners and not the other: the clamp QCS's collector on
  hc, on QTB's collector or on its base, a resistor in its base or emitter, a keep-alive
  resistor under QRTC, rshunt 1e12. Without QCS they converge, but at pin 0 V QRT and
  QRTC saturate (vs 13 mV over QRTC's emitter) and the pin's level moves VB_LO by
  37 mV from 0 to 0.3 V.

The circuit stays as before until an input is found that holds every device out of
saturation and lets the model bench solve, and the row stays in ``signoff/pending``.
The datasheet lists the row among its open rows and states RANGE's level; both were
edited by hand in the generated file and in its generator, which was not run again.
